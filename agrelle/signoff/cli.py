"""Sign-off of one block's layout, each step failing (exit 1) on a miss and (exit 2) when it can't run.

  python -m agrelle.signoff.cli drc  [--block <name>[,<name>...]] [--gds G] [--mp N]
  python -m agrelle.signoff.cli lvs  [--block <name>[,<name>...]] [--gds G] [--netlist N]
  python -m agrelle.signoff.cli ring [--block <name>[,<name>...]] [--gds G]

Without --block: every block whose description (blocks/<block>/block.json) lists the step; a named
block must list it; --gds and --netlist only with one block. The top cell checked is the block's
cell (its name). Defaults: build/<block>/layout/<block>.gds (from
`python -m agrelle.layout --block <name>`) and the LVS reference netlist
build/<block>/netlist/<block>.lvs.spice. The kit's run folders go to build/<block>/signoff/<step>/,
the reports to build/reports/<block>/<step>.txt and <step>.json (build = $AGRELLE_BUILD or build/).
This is the only sign-off driver: the layout code draws, it does not sign off.

Exit codes: 0 the check passed (for every block), 1 it failed, 2 it could not run (for any block). Every exception (a missing tool or
file, the wrong kit, a crash or time-out of the kit's script, an output the readers cannot trust)
is exit 2 with its message: a check that cannot run is never a pass.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

DRC_NOTE = ("Density and fill are not run because this cell is not a finished tile "
            "(run_drc.py --no_density; no fill script). Every other default rule table of the kit's deck is run.")


def default_gds(block: str) -> Path:
    from ..paths import BUILD
    return BUILD / block / "layout" / f"{block}.gds"


def default_netlist(block: str) -> Path:
    from ..paths import BUILD
    return BUILD / block / "netlist" / f"{block}.lvs.spice"


def do_drc(block: str, gds: Path, mp: int) -> tuple[bool, str]:
    from ..paths import run_dir
    from . import drc
    r = drc.run(gds, block, run_dir(block, "signoff", "drc"), mp=mp)
    text = f"DRC of {gds.name} ({block}), kit run_drc.py --mp={mp}: {r.summary()}\n{DRC_NOTE}\n"
    return r.clean, text


def do_lvs(block: str, gds: Path, net: Path) -> tuple[bool, str]:
    from ..paths import run_dir
    from . import lvs
    r = lvs.run(gds, net, block, run_dir(block, "signoff", "lvs"))
    says = lvs.MATCH if r.log_says == "match" else lvs.NOMATCH
    text = (f"LVS of {gds.name} ({block}) against {net.name} (kit run_lvs.py --run_mode=deep, strict top "
            f"ports): {r.summary()}\nthe kit's log says: \"{says}\"\n")
    return r.match, text


def schematic_names(gds: Path) -> dict:
    """{device: box} from the layout.json written with `gds` (same folder, naming this very file), to
    name the circuit's device of a layout position; empty when there is none."""
    info = gds.parent / "layout.json"
    try:
        d = json.loads(info.read_text())
        if Path(d.get("gds", "")).resolve() != gds.resolve():
            return {}
        return {k: tuple(v) for k, v in d.get("device_boxes", {}).items()}
    except (OSError, ValueError, TypeError):
        return {}


def do_ring(block: str, gds: Path) -> tuple[bool, str]:
    from . import ring
    res = ring.check(gds, block)
    if not res:
        return False, f"ring rule on {gds.name} ({block}): no npn13G2 found in the layout (nothing was checked)\n"
    boxes = schematic_names(gds)
    lines = [f"ring rule on {gds.name} ({block}): {len(res)} npn13G2"
             + ("" if boxes else " (no layout.json beside it: devices named by cell and position only)")]
    for d in res:
        cx, cy = (d.bbox[0] + d.bbox[2]) / 2, (d.bbox[1] + d.bbox[3]) / 2
        hit = [n for n, b in boxes.items() if b[0] <= cx <= b[2] and b[1] <= cy <= b[3]]
        who = f" ({', '.join(hit)})" if hit else ""
        lines.append(f"  {d.name}{who}: {'ok' if d.ok else '; '.join(d.violations)}")
    return all(d.ok for d in res), "\n".join(lines) + "\n"


def run_step(step: str, block: str, gds: Path | None, netlist: Path | None, mp: int) -> int:
    try:
        from ..paths import run_dir
        gds = gds or default_gds(block)
        if step == "drc":
            ok, text = do_drc(block, gds, mp)
        elif step == "lvs":
            ok, text = do_lvs(block, gds, netlist or default_netlist(block))
        else:
            ok, text = do_ring(block, gds)
        out = run_dir("reports", block)
        (out / f"{step}.txt").write_text(text)
        (out / f"{step}.json").write_text(json.dumps({"step": step, "block": block, "gds": str(gds),
                                                      "pass": ok}) + "\n")
    except Exception as e:                            # noqa: BLE001 (every failure to run is exit 2)
        print(f"{step.upper()} OF {block} CANNOT RUN: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    print(text, end="")
    print(f"{step.upper()} of {block}: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m agrelle.signoff.cli")
    ap.add_argument("step", choices=["drc", "lvs", "ring"])
    ap.add_argument("--block", default=None, help="block name(s), comma-separated (default: every block "
                                                   "whose description lists the step)")
    ap.add_argument("--gds", type=Path, default=None)
    ap.add_argument("--netlist", type=Path, default=None)
    ap.add_argument("--mp", type=int, default=4)
    a = ap.parse_args(argv)
    try:
        from .. import blocks
        names = blocks.select(a.step, a.block)        # an unknown block, or one without the step, fails
        if not names:
            raise ValueError(f"no block lists the {a.step} step")
        if (a.gds or a.netlist) and len(names) != 1:
            raise ValueError(f"--gds/--netlist with {len(names)} blocks ({', '.join(names)}): name one block")
    except Exception as e:                            # noqa: BLE001
        print(f"{a.step.upper()} CANNOT RUN: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    codes = [run_step(a.step, n, a.gds, a.netlist, a.mp) for n in names]
    return 2 if 2 in codes else max(codes)


if __name__ == "__main__":
    from .. import cli as _cli
    sys.exit(_cli.guarded("SIGNOFF", main))
