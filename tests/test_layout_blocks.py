"""Each child of pa_ab drawn alone (`python -m agrelle.layout --block <child>`, klayout -zz with the
kit, about 4 s each) with the interface defaults its generator documents (blocks/<child>/layout.py,
Iface), on the provisional design records. Checks: the drawing passes the generator's own checks
(spiral keep-out, routes.json against the block's circuit), the top cell is the block, the block's
pins are at its top level on drawn metal, the records' points lie on the block's metal, and
layout.json carries the interface values used and the ports. Fails (not skips) without klayout.
The kit's DRC/LVS are not run on the children here (see each child's notes.md).
"""
from __future__ import annotations

import json
import shutil

import klayout.db as db
import pytest

from agrelle import blocks
from agrelle.layout.layers import L

from test_layout_pa import _box, _flat, _texts, draw, stage_designs

CHILDREN = ["pa_in", "pa_bias", "pa_core", "pa_ab_load"]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return stage_designs(tmp_path_factory.mktemp("designs"))


@pytest.mark.parametrize("block", CHILDREN)
def test_child_drawn_alone(build, tmp_path, block):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH: the layout generator cannot be checked")
    p = draw(build, block, tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    ly = db.Layout()
    ly.read(str(tmp_path / f"{block}.gds"))
    top = ly.top_cell()
    assert top.name == block
    pins = blocks.desc(block)["pins"]
    info = json.loads((tmp_path / "layout.json").read_text())
    assert set(pins) <= set(info["ports"]) and info["interface"] is not None
    for pin in pins:
        port = info["ports"][pin]
        box = db.DBox(*port["box"])
        own = [t for s, t in _texts(ly, top, f"{port['layer']}.text", rec=False)
               if s == pin and box.contains(db.DPoint(t.x, t.y))]
        assert len(own) == 1, (block, pin)            # the pin text on its port (a net label may be elsewhere)
        metal = _flat(ly, top, port["layer"])
        assert (db.Region(box.to_itype(ly.dbu)) - metal).is_empty(), (block, pin)
    recs = json.loads((tmp_path / "routes.json").read_text())
    assert recs and {r["block"] for r in recs} == {block}
    for r in recs:
        assert r["layer"] in L
        miss = db.Region(_box(r).to_itype(ly.dbu)) - _flat(ly, top, r["layer"])
        assert miss.is_empty(), (r, miss.bbox())
