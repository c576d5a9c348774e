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
    return routes.check_routes(recs, gen.terminal_nets(), gen.classify, gen.currents())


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
        assert gen.classify(t) in routes.CLASSES, t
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
    (dict(width_um=4.0), "capacity"),                      # 70.6 mA on 4 um TopMetal2 = 64 mA
    (dict(layer="Metal5", width_um=10.0), "capacity"),     # 20 mA on Metal5
    (dict(carries=["LP.A", "CS.MINUS"]), "carries CS.MINUS of net RFOUT"),
])
def test_check_routes_rejects(gen, bad, why):
    probs = check(gen, [rec(**bad)])
    assert probs and any(why in p for p in probs), probs


def test_parallel_group_adds_up(gen):
    a = [rec(terminal="CDEC.MINUS", net="GND", layer=m, width_um=12.0, parallel="p1")
         for m in ("Metal3", "Metal4", "Metal5")]
    assert check(gen, a) == []                             # 3 x 24 mA >= 70.6 mA
    assert check(gen, a[:2])                               # 48 mA < 70.6 mA


def test_currents_come_from_the_design_file(gen, build):
    """The classes' currents are the top design's fields (provisional pa_ab.json), in mA."""
    d = json.loads((PROV / "pa_ab.json").read_text())
    cur = gen.currents()
    assert cur["core"] == pytest.approx((1e3 * d["i_core_peak"], 1e3 * d["i_core_dc"]))
    assert cur["rf_out"] == pytest.approx((1e3 * d["i_core_peak"], 0.0))
    assert cur["input"] == pytest.approx((1e3 * d["i_input_peak"], 0.0))
    assert cur["bias"] == pytest.approx((1e3 * d["i_bias_dc"], 1e3 * d["i_bias_dc"]))
    # a record one 0.01 um step short of the core peak on TopMetal2 fails, at it passes
    need = cur["core"][0] / 16.0
    w_ok = float(f"{need + 0.005:.2f}") if float(f"{need:.2f}") < need else float(f"{need:.2f}")
    assert check(gen, [rec(width_um=w_ok)]) == []
    assert check(gen, [rec(width_um=round(w_ok - 0.01, 2))])


@pytest.mark.parametrize("rev", [False, True])
def test_shared_block_takes_the_greatest_current_of_its_tops(rev):
    """A block under two tops is sized for the greater of each current (unequal inputs, both orders)."""
    from types import SimpleNamespace as NS
    a = NS(i_core_peak=0.070, i_core_dc=0.030, i_input_peak=0.020, i_bias_dc=0.001)
    b = NS(i_core_peak=0.090, i_core_dc=0.020, i_input_peak=0.025, i_bias_dc=0.0005)
    recs = {"nokit_a": a, "nokit_b": b, "child": NS(w=1.0)}
    if rev:
        recs = dict(reversed(list(recs.items())))
    cur = routes.class_currents(recs)
    assert cur["core"] == pytest.approx((90.0, 30.0))
    assert cur["input"] == pytest.approx((25.0, 0.0)) and cur["bias"] == pytest.approx((1.0, 1.0))


def test_no_or_bad_currents_fail():
    from types import SimpleNamespace as NS
    with pytest.raises(ValueError, match="no design record carries"):
        routes.class_currents({"child": NS(w=1.0)})
    with pytest.raises(ValueError, match="not positive"):
        routes.class_currents({"t": NS(i_core_peak=0.07, i_core_dc=0.0, i_input_peak=0.02, i_bias_dc=0.001)})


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


# The geometry this generator draws for the provisional design (designs_provisional/): per layer/datatype,
# sha256 (first 16 hex) of the sorted merged polygons of the flattened cell and its texts (string@x,y in
# dbu); routes.json: sha256 of its sorted records (keys sorted). Until issue 6 these equalled what the
# whole-cell generator it replaced (agrelle/layout/pa.py at commit bcc5bd9) drew; issue 6 widened
# pa_core's BASE bus from 8 to 16 um (the BASE link from CB's bottom plate carries the input current
# of the design file) and the values below were recomputed from this generator's output then
# (klayout.db 0.30.12). A change of the drawn geometry must change these on purpose.
RECORDED_GEOMETRY = {
    "1/0": "2cbce0d4ea4eece5", "1/20": "c0c86d82a20829e6", "5/0": "7c3a2c7fee5be9e4",
    "6/0": "21441c9ad3457308", "7/21": "f5bb592b04e959c0", "8/0": "2f06c6498f807759",
    "8/2": "915f5e83ba12f1a2", "10/0": "643f7e3c99cc8243", "10/2": "2fff81ffa1da8a47",
    "14/0": "3e688ccf8e01025a", "19/0": "5b67c677f220ba5f", "26/0": "874f983d503b741d",
    "27/0": "d599e604fa519c4d", "27/2": "ec72ba5eff402fe1", "27/25": "99587a1a662cd644",
    "28/0": "d62ebf268ef5a5da", "29/0": "bb1732ca32468a10", "30/0": "e5f75a587f6c9425",
    "33/0": "3245c908c134b6db", "36/0": "383731543d4f6ac8", "46/21": "d599e604fa519c4d",
    "49/0": "db479c232929ceec", "50/0": "a3f1735f560b0c64", "51/0": "ab9eea62cde7470e",
    "52/0": "1df5b0c1a0a42c56", "63/0": "6eddd4d5a684df01", "66/0": "5dbc38e374f22bbf",
    "67/0": "a93ec35ac9c8708b", "111/0": "bada96051fe068fe", "125/0": "62563ddaa98ecd62",
    "126/0": "bc8e3808c5f111a7", "128/0": "2ea18b0375c671cd", "129/0": "51b370c9dd2a8060",
    "133/0": "f4a178b79b3da172", "134/0": "13fc0e5b66f2b1c7", "134/2": "7960a855c0410458",
    "134/25": "3949599d39f1f34d",
}
RECORDED_ROUTES = ("d834274972c8f9fc", 58)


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


def test_geometry_is_the_recorded_one(drawn):
    out, ly = drawn
    got = geometry_digest(ly)
    assert set(got) == set(RECORDED_GEOMETRY)
    assert {k: v for k, v in got.items() if RECORDED_GEOMETRY[k] != v} == {}
    recs = [json.dumps(r, sort_keys=True) for r in json.loads((out / "routes.json").read_text())]
    assert (hashlib.sha256("\n".join(sorted(recs)).encode()).hexdigest()[:16], len(recs)) == RECORDED_ROUTES
