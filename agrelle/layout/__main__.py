"""Draw blocks' layouts (the venv side):

    PDK=ihp-sg13g2 python -m agrelle.layout [--block <name>[,<name>...]] [--out DIR]

Without --block: every block whose description (blocks/<block>/block.json) lists the layout step;
a named block must list it. --out only with one block.

Runs agrelle/layout/draw.py under `klayout -zz` with the kit's technology (KLAYOUT_PATH set from the
kit), which writes DIR/<block>.gds, routes.json and layout.json (default DIR:
build/<block>/layout/, build = $AGRELLE_BUILD or build/) from the design records
build/<block>/design.json of the block and every block under it. The klayout output goes to
DIR/klayout_draw.log. Exit 0 when drawn, 2 when it could not be drawn (klayout missing, the wrong
kit, a failed self-check: the message says which). Sign-off is a separate command:
python -m agrelle.signoff.cli {drc,lvs,ring} --block <name>.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import LayoutError

DRAW = Path(__file__).resolve().parent / "draw.py"
OUTPUTS = ("{block}.gds", "routes.json", "layout.json")


def out_dir(block: str) -> Path:
    from agrelle.paths import BUILD
    return BUILD / block / "layout"


def draw_with_klayout(block: str, out: Path | str | None = None, timeout_s: int = 600) -> float:
    """Draw `block` into `out` under klayout -zz. Returns seconds. Raises LayoutError when klayout is
    missing or the drawing fails (its log's tail in the message)."""
    from agrelle import blocks
    from agrelle.paths import BUILD, kit_root, private_home
    blocks.desc(block)
    blocks.module(block, "layout")           # fails here when the block has no generator
    exe = shutil.which("klayout")
    if exe is None:
        raise LayoutError("klayout is not on PATH: the layout needs the kit's PCells inside KLayout")
    out = Path(out) if out else out_dir(block)
    out.mkdir(parents=True, exist_ok=True)
    # KLayout's own HOME and temp folder (paths.private_home) beside the output folder (not in it:
    # the folder holds the outputs only)
    env = dict(private_home(out.parent / f".{out.name}_klayout"), KLAYOUT_PATH=str(kit_root() / "libs.tech" / "klayout"))
    files = [out / f.format(block=block) for f in OUTPUTS]
    for p in files:
        if p.exists():
            p.unlink()
    t0 = time.time()
    try:
        p = subprocess.run([exe, "-zz", "-n", "sg13g2", "-r", str(DRAW), "-rd", f"block={block}",
                            "-rd", f"out={out.resolve()}", "-rd", f"build={Path(BUILD).resolve()}"],
                           capture_output=True, text=True, env=env, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"klayout drawing of {block} timed out after {timeout_s} s") from None
    (out / "klayout_draw.log").write_text(p.stdout + p.stderr)
    missing = [f.name for f in files if not f.is_file()]
    if p.returncode != 0 or missing:
        raise LayoutError(f"klayout drawing of {block} failed (exit {p.returncode}, missing {missing}):\n"
                          f"{(p.stdout + p.stderr)[-3000:]}")
    return round(time.time() - t0, 1)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m agrelle.layout", description=__doc__.split("\n")[0])
    ap.add_argument("--block", default=None, help="block name(s), comma-separated (default: every block "
                                                   "whose description lists the layout step)")
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    try:
        from agrelle import blocks
        names = blocks.select("layout", a.block)
        if not names:
            raise LayoutError("no block lists the layout step")
        if a.out and len(names) != 1:
            raise LayoutError(f"--out with {len(names)} blocks ({', '.join(names)}): name one block")
    except Exception as e:                   # noqa: BLE001 (every failure to draw is exit 2)
        print(f"LAYOUT CANNOT BE DRAWN: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    rc = 0
    for name in names:
        try:
            out = a.out or out_dir(name)
            s = draw_with_klayout(name, out)
        except Exception as e:               # noqa: BLE001
            print(f"LAYOUT OF {name} CANNOT BE DRAWN: {type(e).__name__}: {e}", file=sys.stderr)
            rc = 2
            continue
        print(f"drew {name} in {s} s -> {out}")
    return rc


if __name__ == "__main__":
    from .. import cli as _cli
    sys.exit(_cli.guarded("LAYOUT", main))
