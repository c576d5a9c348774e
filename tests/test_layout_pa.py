"""Layout of pa_ab drawn from its blocks (blocks/<block>/layout.py on agrelle.layout).

Fast checks of the pure parts from the venv (current classes, the routes.json checker, design records
required), and drawing tests that run `python -m agrelle.layout --block pa_ab` (klayout -zz with the
kit, about 5 s) on the provisional design records (tests/cases/designs_provisional/) and check the GDS
hierarchy, pins, net labels, routes.json against the drawn metal, the RF path lengths, that each
child's port lands on its neighbour's port, and that the geometry is still the one the whole-cell
generator (agrelle/layout/pa.py, removed) drew for the same design. The drawing tests fail (not skip)
when klayout or the kit is missing. The kit's DRC/LVS are not run here (minutes): they run through
`python -m agrelle.signoff.cli {drc,lvs,ring} --block pa_ab`; blocks/pa_ab/layout.md says what was run.
"""
from __future__ import annotations

import hashlib
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from agrelle import blocks
from agrelle.layout import routes
from agrelle.layout.layers import L

REPO = Path(__file__).resolve().parents[1]
PROV = REPO / "tests" / "cases" / "designs_provisional"
CHILDREN = {"XIN": "pa_in", "XBIAS": "pa_bias", "XCORE": "pa_core", "XLOAD": "pa_ab_load"}


def stage_designs(build: Path, top: str = "pa_ab", leave_out: str | None = None) -> Path:
    """build/<block>/design.json for top and every block under it, from tests/cases/designs_provisional."""
    for b in blocks.under(top):
        src = PROV / f"{b}.json"
        if not src.is_file():
            pytest.fail(f"fixture missing: {src}")
        if b == leave_out:
            continue
        (build / b).mkdir(parents=True, exist_ok=True)
        shutil.copy(src, build / b / "design.json")
    return build


def draw(build: Path, block: str, out: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, PDK="ihp-sg13g2", AGRELLE_BUILD=str(build))
    return subprocess.run([sys.executable, "-m", "agrelle.layout", "--block", block, "--out", str(out)],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return stage_designs(tmp_path_factory.mktemp("designs"))


@pytest.fixture(scope="module")
def gen(build):
    """pa_ab's generator on a plain layout (no kit needed until it plans): circuits and classes."""
    records = blocks.load_designs("pa_ab", build)
    return blocks.module("pa_ab", "layout").Layout(db.Layout(), records)


def rec(**kw):
    r = {"net": "COL", "block": "pa_ab_load", "terminal": "LP.A", "layer": "TopMetal2",
         "length_um": 20.0, "width_um": 6.0, "points": [0.0, 0.0, 0.0, 20.0]}
    r.update(kw)
    return r


def check(gen, recs):
    return routes.check_routes(recs, gen.terminal_nets(), gen.classify)


def test_every_terminal_has_a_current_class(gen):
    """Every terminal a route can name (each device's terminals but its substrate one, each pin) has a
    current class in the block that owns it."""
    from agrelle import devices
    tn = gen.terminal_nets()
    named = [f"PIN.{p}" for p in gen.desc["pins"]]
    for g in gen.leaves():
        for dv in g.circuit.devs:
            k = devices.kind(dv.kind)
            named += [f"{dv.name}.{t}" for t in k.terminals if t != k.substrate]
    assert set(named) <= set(tn)
    for t in named:
        assert gen.classify(t) in routes.I_CLASS_MA, t
    assert tn["LP.A"] == "COL" and tn["LP.B"] == "VCC"        # spiral A = first net
    assert tn["CDC.PLUS"] == "RFIN" and tn["CDC.MINUS"] == "N1"
    assert tn["QREF.C"] == tn["QREF.B"] == "IBIAS"
    assert gen.classify("Q1.C") == "core" and gen.classify("Q2.B") == "input"
    assert gen.classify("LBB.A") == "bias" and gen.classify("LBB.B") == "input"
    assert gen.classify("PIN.RFOUT") == "rf_out" and gen.classify("PIN.VCC") == "core"


def test_check_routes_accepts_a_sane_record(gen):
    assert check(gen, [rec()]) == []


@pytest.mark.parametrize("bad, why", [
    (dict(terminal="LP.X"), "unknown terminal"),
    (dict(net="VCC"), "is on COL"),
    (dict(length_um=4.0, points=[0, 0, 0, 4.0]), "<= 5 um"),
    (dict(layer="Activ"), "not a metal"),
    (dict(length_um=30.0), "points give"),
    (dict(width_um=4.0), "capacity"),                      # 70 mA on 4 um TopMetal2 = 64 mA
    (dict(layer="Metal5", width_um=10.0), "capacity"),     # 20 mA on Metal5
    (dict(carries=["LP.A", "CS.MINUS"]), "carries CS.MINUS of net RFOUT"),
])
def test_check_routes_rejects(gen, bad, why):
    probs = check(gen, [rec(**bad)])
    assert probs and any(why in p for p in probs), probs


def test_parallel_group_adds_up(gen):
    a = [rec(terminal="CDEC.MINUS", net="GND", layer=m, width_um=12.0, parallel="p1")
         for m in ("Metal3", "Metal4", "Metal5")]
    assert check(gen, a) == []                             # 3 x 24 mA >= 70 mA
    assert check(gen, a[:2])                               # 48 mA < 70 mA


def test_design_records_are_required(tmp_path):
    """No design record, no layout: exit 2 naming the missing file (no fallback values)."""
    b = stage_designs(tmp_path / "b", leave_out="pa_ab_load")
    p = draw(b, "pa_ab", tmp_path / "out")
    assert p.returncode == 2, p.stdout + p.stderr
    assert "pa_ab_load" in p.stderr and "design file missing" in p.stderr, p.stderr
    assert not (tmp_path / "out" / "pa_ab.gds").exists()
    p = draw(b, "nokit_block", tmp_path / "out2")
    assert p.returncode == 2 and "no block" in p.stderr, p.stderr
    p = draw(b, "pa_in,pa_core", tmp_path / "out3")
    assert p.returncode == 2 and "name one block" in p.stderr, p.stderr


def test_wrong_kit_cannot_draw(tmp_path, build):
    env = dict(os.environ, PDK="nokit", AGRELLE_BUILD=str(build))
    p = subprocess.run([sys.executable, "-m", "agrelle.layout", "--block", "pa_ab", "--out", str(tmp_path)],
                       cwd=REPO, env=env, capture_output=True, text=True, timeout=120)
    assert p.returncode == 2 and "nokit" in p.stderr, p.stderr


# ------------------------------------------------------------------ drawn (klayout -zz)

@pytest.fixture(scope="module")
def drawn(build, tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH: the layout generator cannot be checked")
    out = tmp_path_factory.mktemp("pa_layout")
    p = draw(build, "pa_ab", out)
    assert p.returncode == 0, p.stdout + p.stderr
    ly = db.Layout()
    ly.read(str(out / "pa_ab.gds"))
    return out, ly


def _flat(ly, cell, name, trans=None):
    ln, dt = L[name]
    li = ly.find_layer(ln, dt)
    r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
    if trans is not None:
        r = r.transformed(trans)
    r.merge()
    return r


def _texts(ly, cell, name, rec=True):
    ln, dt = L[name]
    li = ly.find_layer(ln, dt)
    out = []
    if li is None:
        return out
    if rec:
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                out.append((s.text.string, s.text.transformed(it.trans()).to_dtype(ly.dbu)))
            it.next()
    else:
        for s in cell.shapes(li).each():
            if s.is_text():
                out.append((s.text.string, s.dtext))
    return out


def _insts(ly):
    return {ly.cell(i.cell_index).name: i for i in ly.top_cell().each_inst()}


def _box(r):
    x0, y0, x1, y1 = r["points"]
    h = r["width_um"] / 2
    return db.DBox(min(x0, x1) - (h if x0 == x1 else 0), min(y0, y1) - (h if y0 == y1 else 0),
                   max(x0, x1) + (h if x0 == x1 else 0), max(y0, y1) + (h if y0 == y1 else 0))


def test_hierarchy_and_outputs(drawn):
    out, ly = drawn
    top = ly.top_cell()
    assert top.name == "pa_ab"
    insts = _insts(ly)
    assert set(insts) == set(CHILDREN.values())
    assert len(list(top.each_inst())) == 4
    for name, i in insts.items():                          # only pa_core is mirrored (top-bottom), none turned
        assert i.dcplx_trans.is_mirror() == (name == "pa_core") and i.dcplx_trans.angle == 0, (name, i.dcplx_trans)
    names = {c.name for c in ly.each_cell()}
    assert {"pa_in_LIM", "pa_bias_LBB", "pa_ab_load_LP", "pa_ab_load_LO"} <= names
    assert not any("pa_load" in n for n in names)
    info = json.loads((out / "layout.json").read_text())
    assert info["size_um"][0] > 100 and info["size_um"][1] > 100
    assert info["bbox"][:2] == [0.0, 0.0]
    assert set(info["children"]) == set(CHILDREN) and set(info["interfaces"]) == set(CHILDREN)
    assert sorted(p.name for p in out.iterdir()) == ["klayout_draw.log", "layout.json", "pa_ab.gds", "routes.json"]


def test_pins_at_the_edge_and_net_labels(drawn, gen):
    out, ly = drawn
    top = ly.top_cell()
    bb = top.dbbox()
    own = {s: t for s, t in _texts(ly, top, "TopMetal2.text", rec=False)}
    assert set(own) == set(gen.desc["pins"])               # only the five pins at the top level
    # RFIN, VCC and GND (the rail's west end) on the west edge, RFOUT east, IBIAS on the top edge
    edge = {"RFIN": bb.left, "RFOUT": bb.right, "VCC": bb.left, "IBIAS": bb.top, "GND": bb.left}
    for p, t in own.items():
        dist = min(abs(t.x - bb.left), abs(t.x - bb.right), abs(t.y - bb.top), abs(t.y - bb.bottom))
        assert dist <= 1.5, (p, t, bb)
        v = t.y if p == "IBIAS" else t.x
        assert abs(v - edge[p]) <= 1.5, (p, t)
    # net labels of the internal nets sit inside the block cells, on that block's own TopMetal2
    where = {"N1": "pa_in", "MIN": "pa_in", "BASE": "pa_bias", "NF": "pa_bias", "COL": "pa_core"}
    for net, blk in where.items():
        cell = ly.cell(blk)
        own_t = [t for s, t in _texts(ly, cell, "TopMetal2.text", rec=False) if s == net]
        assert len(own_t) == 1, (net, blk)
        m = _flat(ly, cell, "TopMetal2")
        assert m.interacting(db.Region(db.DBox(own_t[0].x - 0.01, own_t[0].y - 0.01, own_t[0].x + 0.01,
                                               own_t[0].y + 0.01).to_itype(ly.dbu))).count() == 1, net
    allt = {s for s, _ in _texts(ly, top, "TopMetal2.text")}
    assert set(where) <= allt


def test_routes_are_drawn_and_sane(drawn, gen):
    """routes.json is sane, every spiral lead and every core terminal is routed, and each record lies
    on the drawn metal of the block its `block` field names."""
    out, ly = drawn
    recs = json.loads((out / "routes.json").read_text())
    assert check(gen, recs) == []
    terms = {r["terminal"] for r in recs}
    for sp in ("LIM", "LBB", "LP", "LO"):
        assert {f"{sp}.A", f"{sp}.B"} <= terms
    for q in ("Q1", "Q2", "Q3"):
        assert {f"{q}.B", f"{q}.C", f"{q}.E"} <= terms
    assert {r["block"] for r in recs} == set(CHILDREN.values())
    insts = _insts(ly)
    flat = {}
    for r in recs:
        key = (r["block"], r["layer"])
        if key not in flat:
            i = insts[r["block"]]
            flat[key] = _flat(ly, ly.cell(i.cell_index), r["layer"], i.cplx_trans)
        miss = db.Region(_box(r).to_itype(ly.dbu)) - flat[key]
        assert miss.is_empty(), (r, miss.bbox())


def test_rf_path_is_short(drawn, gen):
    """What the floorplan is for: LIM's lead wires only cross the spiral keep-out, LO's lead lands on
    CS's bottom-plate pick-up (no CS.MINUS wire), the bases are fed on TopMetal2 only."""
    out, ly = drawn
    recs = json.loads((out / "routes.json").read_text())
    lay = blocks.module("pa_in", "layout")
    from agrelle.layout.spirals import CLEAR_IND
    g = gen.designs["pa_in"].lim
    most = CLEAR_IND - (g.spacing + g.width + 5.0) + 1.0 + lay.W_IN / 2 + 0.01
    lim = [r for r in recs if r["terminal"] in ("LIM.A", "LIM.B")]
    assert len(lim) == 2 and all(r["length_um"] <= most for r in lim), (lim, most)
    assert not [r for r in recs if r["terminal"] == "CS.MINUS"]
    assert {r["layer"] for r in recs if r["terminal"] in ("Q1.B", "Q2.B", "Q3.B")} == {"TopMetal2"}


PLACED = [("XBIAS", "MIN", "XIN", "MIN"), ("XCORE", "BASE", "XBIAS", "BASE"), ("XLOAD", "COL", "XCORE", "COL")]


@pytest.mark.parametrize("child, port, target, tport", PLACED)
def test_child_port_lands_on_its_neighbours_port(drawn, child, port, target, tport):
    """pa_ab places pa_bias, pa_core and pa_ab_load by their ports: in the top frame each one's port
    point is its neighbour's, the two leave in opposite directions on one metal, and both blocks'
    own metal covers the landing (their wires join there)."""
    out, ly = drawn
    info = json.loads((out / "layout.json").read_text())
    a, b = info["child_ports"][child][port], info["child_ports"][target][tport]
    assert a["point"] == b["point"], (a, b)
    assert {a["direction"], b["direction"]} in ({"n", "s"}, {"e", "w"}), (a, b)
    assert a["layer"] == b["layer"] and a["net"] == b["net"]
    land = db.DBox(*a["box"]) & db.DBox(*b["box"])
    assert not land.empty() and land.width() > 0 and land.height() > 0
    insts = _insts(ly)
    for inst in (child, target):
        i = insts[CHILDREN[inst]]
        m = _flat(ly, ly.cell(i.cell_index), a["layer"], i.cplx_trans)
        assert (db.Region(land.to_itype(ly.dbu)) - m).is_empty(), (inst, land)
    # the interface values handed down are in the child's own frame and the placement is exact
    t = info["children"][child]["trans"]
    assert t["rot_deg"] == 0 and t["mirror_x"] == (child == "XCORE")


# The whole-cell generator this layout replaced (agrelle/layout/pa.py at commit bcc5bd9) drew the same
# provisional design (tests/cases/design_provisional.json of that commit = designs_provisional/) into
# these shapes: per layer/datatype, sha256 (first 16 hex) of the sorted merged polygons of the
# flattened cell and its texts (string@x,y in dbu); routes.json: sha256 of its sorted records (keys
# sorted; block pa_load written pa_ab_load). Computed on 2026-12-17 with klayout.db 0.30.12 from both
# outputs (equal); a change of the drawn geometry must change these on purpose.
OLD_GEOMETRY = {
    "129/0": "51b370c9dd2a8060", "36/0": "383731543d4f6ac8", "67/0": "ab8d45904bcb1ff3",
    "126/0": "c3ad48486b19d2e4", "63/0": "79f4622efd179b76", "134/0": "d68dea0614c77001",
    "133/0": "cc0f7a6f77d2cfd5", "27/0": "d599e604fa519c4d", "27/2": "ec72ba5eff402fe1",
    "46/21": "d599e604fa519c4d", "27/25": "99587a1a662cd644", "19/0": "aa415daeeed78a7d",
    "8/0": "f9314edf893df328", "6/0": "8ab802343848d550", "33/0": "2e379c2af6a1f42d",
    "51/0": "dd1acbf2f617cdf4", "1/20": "37e59d9a592337ab", "1/0": "c52ccc1d08b680b0",
    "7/21": "c8fc61bc7aae7e77", "10/0": "786f7a1b23d9cf2b", "26/0": "c883d5be13e08b8b",
    "14/0": "4a49dc9b9b931db2", "8/2": "02dacd870c26c333", "10/2": "64d30dac3448406e",
    "28/0": "d62ebf268ef5a5da", "5/0": "7c3a2c7fee5be9e4", "128/0": "2ea18b0375c671cd",
    "111/0": "bada96051fe068fe", "52/0": "1df5b0c1a0a42c56", "125/0": "2e3cd1ff7d0015e5",
    "30/0": "d8bdacc3c68d5d14", "50/0": "f282f7d4d21a3c8c", "29/0": "29e7d8dfef1417e2",
    "49/0": "34f14ca1764e4809", "66/0": "9662eee48be843e7", "134/25": "94655b4728c91cea",
    "134/2": "7960a855c0410458",
}
OLD_ROUTES = ("02726ae7b3d3fa6b", 58)


def geometry_digest(ly) -> dict:
    top = ly.top_cell()
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        r = db.Region(top.begin_shapes_rec(li))
        r.merge()
        items = sorted(str(p) for p in r.each())
        it, tx = top.begin_shapes_rec(li), []
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                tx.append(f"{t.string}@{t.x},{t.y}")
            it.next()
        items += sorted(tx)
        if items:
            out[f"{info.layer}/{info.datatype}"] = hashlib.sha256("\n".join(items).encode()).hexdigest()[:16]
    return out


def test_geometry_is_the_whole_cell_generators(drawn):
    out, ly = drawn
    got = geometry_digest(ly)
    assert set(got) == set(OLD_GEOMETRY)
    assert {k: v for k, v in got.items() if OLD_GEOMETRY[k] != v} == {}
    recs = [json.dumps(r, sort_keys=True) for r in json.loads((out / "routes.json").read_text())]
    assert (hashlib.sha256("\n".join(sorted(recs)).encode()).hexdigest()[:16], len(recs)) == OLD_ROUTES
