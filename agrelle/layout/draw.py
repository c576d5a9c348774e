"""The klayout side of drawing a block: run under `klayout -zz` with the kit's technology (the kit's
autorun registers the SG13_dev PCells), never from the venv:

    PDK=ihp-sg13g2 KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
      klayout -zz -n sg13g2 -r agrelle/layout/draw.py -rd block=<name> -rd out=<dir> [-rd build=<dir>]

Reads the design records of the block and everything under it (agrelle.blocks.load_designs: each
<build>/<block>/design.json; `build` defaults to $AGRELLE_BUILD or build/) and of the top blocks that
hold it (their records carry the currents the wires are sized for), runs the block's
generator (blocks/<block>/layout.py, class Layout) as the top cell, and writes into `out`:
<block>.gds, routes.json (agrelle.layout.wires), layout.json (the block's facts: ports, extents,
interface values, devices, spirals, net labels, pins, size). `python -m agrelle.layout --block <name>`
is the venv side that launches this.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))


def draw(block: str, out: Path, build: Path | None = None) -> dict:
    from agrelle import blocks
    from agrelle.layout import kitcells
    records = blocks.load_designs(block, build)
    from agrelle import design as _design
    from agrelle.layout import routes
    for t in routes.tops_holding(block):          # the tops' records carry the currents wires are sized for
        if t not in records:
            records[t] = _design.load(blocks.design_class(t), blocks.design_path(t, build))
    gen_cls = blocks.module(block, "layout").Layout
    ly = kitcells.new_layout()
    gen = gen_cls(ly, records).build(as_top=True)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{block}.gds"
    ly.write(str(gds))
    (out / "routes.json").write_text(json.dumps(gen.records(), indent=1))
    info = gen.layout_info()
    info["design"] = {n: str(blocks.design_path(n, build)) for n in blocks.under(block)}
    info["gds"] = str(gds)
    (out / "layout.json").write_text(json.dumps(info, indent=1))
    return info


def _main_klayout() -> None:
    g = globals()
    block = g.get("block")
    if not block:
        raise SystemExit("no block: run with -rd block=<name>")
    from agrelle.paths import BUILD
    build = Path(g["build"]) if g.get("build") else BUILD
    out = Path(g.get("out") or (build / block / "layout"))
    info = draw(block, out, build)
    print(f"wrote {info['gds']} ({info['size_um'][0]} x {info['size_um'][1]} um)")


if __name__ == "__main__":
    _main_klayout()
