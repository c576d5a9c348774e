"""One rule for every command line of the project: an unexpected exception is exit 2 ("could not
run"), printed with its type and message, never a traceback that a caller could read as a verdict.
SystemExit (argparse's usage errors are exit 2 already) and KeyboardInterrupt pass through."""
from __future__ import annotations

import sys
import traceback


def guarded(name: str, main, argv=None) -> int:
    """main(argv), with every unexpected exception mapped to exit 2 and printed as
    "<NAME> CANNOT RUN: <type>: <message>" on stderr (the traceback follows it, for the log)."""
    try:
        rc = main(argv)
    except (SystemExit, KeyboardInterrupt):
        raise
    except Exception as e:  # noqa: BLE001 (the point of this function)
        print(f"{name} CANNOT RUN: {type(e).__name__}: {e}", file=sys.stderr)
        traceback.print_exc(file=sys.stderr)
        return 2
    if not isinstance(rc, int) or isinstance(rc, bool):
        print(f"{name} CANNOT RUN: its main returned {rc!r}, not an exit code", file=sys.stderr)
        return 2
    return rc
