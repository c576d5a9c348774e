"""Unit tests of agrelle.spiral: formulas, resistance, drawn geometry vs LVS line, input checks.

Fast (klayout.db regions only, about 2 s).  The kit's DRC and LVS runs are not here:
they are in probes/spiral_probe/probe.py (results in build/spiral/probe_results.json).
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import klayout.db as db
import pytest

from agrelle import spiral as S
from agrelle.spiral import Spiral, SpiralError

CASES = Path(__file__).parent / "cases"

GEOMS = [(1, 6, 3, 50), (1.5, 6, 3, 40), (2, 6, 3, 50), (2.5, 6, 3, 50), (3, 4, 2.5, 40),
         (3.5, 4, 2.5, 40), (4, 10, 3, 100), (2, 2, 2, 20)]


# ------------------------------------------------------------------ inductance
@pytest.mark.parametrize("n,w,s,d", GEOMS)
def test_mohan_expressions_agree_within_5pct(n, w, s, d):
    sp = Spiral(n, w, s, d)
    cs = sp.L_coil("current_sheet")
    for f in ("wheeler", "monomial"):
        assert abs(sp.L_coil(f) / cs - 1) < 0.05, f
    # thin-bar partial-inductance sum (Greenhouse, t -> 0) describes the same thin sheet
    thin = S.L_greenhouse(sp.filaments(leads=False), t_um=0.0)
    assert abs(thin / cs - 1) < 0.05
    # the 3 um thick TopMetal2 lowers L: thick-bar sum 0..25 % below the sheet formulas
    thick = sp.L_coil("greenhouse")
    assert 0.75 * cs < thick < cs


def test_current_sheet_by_hand():
    # n=2, d_out=80, d_in=50: d_avg=65 um, rho=30/130; Mohan eq. (3), square Table II.
    rho = 30 / 130
    ref = 4e-7 * math.pi * 4 * 65e-6 * 1.27 / 2 * (math.log(2.07 / rho) + 0.18 * rho + 0.13 * rho ** 2)
    assert S.L_current_sheet(2, 80, 50) == pytest.approx(ref, rel=1e-12)
    assert S.L_current_sheet(2, 80, 50) == pytest.approx(465.2e-12, rel=1e-3)
    ref_w = 2.34 * 4e-7 * math.pi * 4 * 65e-6 / (1 + 2.75 * rho)
    assert S.L_wheeler(2, 80, 50) == pytest.approx(ref_w, rel=1e-12)


def test_greenhouse_square_loop_against_grover():
    """Closed square loop, side a (centre line), bar w x t: Grover's / Rosa's expression
    L = 2 mu0 a / pi (ln(a/(w+t)) + 0.2235 (w+t)/a + 0.726) (F. W. Grover, Inductance
    Calculations, 1946).  Independent check of the partial-inductance code."""
    a, w, t = 100.0, 6.0, 3.0
    bars = [(0, 0, 0, a, w), (0, a, a, a, w), (a, a, a, 0, w), (a, 0, 0, 0, w)]
    ref = 2 * S.MU0 * a * 1e-6 / math.pi * (math.log(a / (w + t)) + 0.2235 * (w + t) / a + 0.726)
    assert S.L_greenhouse(bars, t) == pytest.approx(ref, rel=0.01)


def test_kit_pcell_estimate_octagon():
    """The kit's inductor2 PCell lists lEstim = 33.303 pH for its default (octagon, one
    turn, w 2, d 15.48 um).  A kit figure of unknown origin, not a paper: loose check."""
    L = S.L_current_sheet(1, 15.48 + 4, 15.48, "octagonal")
    assert L == pytest.approx(33.303e-12, rel=0.10)


def test_model_L_default_is_thick_greenhouse_with_leads():
    sp = Spiral(2, 6, 3, 50)
    assert S.DEFAULT_FORMULA == "greenhouse"
    assert sp.L() == pytest.approx(S.L_greenhouse(sp.filaments(leads=True)))
    assert sp.L("current_sheet") == pytest.approx(sp.L_coil("current_sheet") + sp.L_leads())
    c = sp.compare()
    assert set(c) >= {"current_sheet", "wheeler", "monomial", "greenhouse", "spread_pct"}


# ------------------------------------------------------------------ resistance
def test_R_is_sheet_times_squares():
    for n, w, s, d in GEOMS:
        sp = Spiral(n, w, s, d)
        ln, r = sp.lengths(), sp.R_parts(0.0)
        assert r["TopMetal2"] == pytest.approx(S.RS_TM2 * ln["TopMetal2"] / w)
        assert r["TopMetal1"] == pytest.approx(S.RS_TM1 * ln["TopMetal1"] / w)
        if n > 1:
            assert r["TopVia2"] == pytest.approx(2 * S.R_TV2 / sp.n_vias)
        else:
            assert r["TopVia2"] == 0 and ln["TopMetal1"] == 0


def test_R_doubles_with_length():
    # a winding twice as long (same w) has twice the TopMetal2 resistance
    a = Spiral(2, 6, 3, 50)
    la = a.lengths()["TopMetal2"]
    # find an inner diameter giving twice the length at the same turns
    target = 2 * la
    d = 50 + (target - la) / 8          # 2 turns: each um of d adds 8 um of centre line
    b = Spiral(2, 6, 3, round(d, 2))
    assert b.lengths()["TopMetal2"] == pytest.approx(target, abs=0.1)
    assert b.R_parts(0)["TopMetal2"] / a.R_parts(0)["TopMetal2"] == pytest.approx(2, rel=1e-3)


def test_skin_effect():
    rho = S.RS_TM2 * S.T_TM2                       # 33 nohm m
    delta = math.sqrt(rho / (math.pi * 28e9 * 4e-7 * math.pi))
    assert delta == pytest.approx(0.5465e-6, rel=2e-3)
    x = S.T_TM2 / delta
    assert S.skin_factor(S.RS_TM2, S.T_TM2, 28e9) == pytest.approx(x / (1 - math.exp(-x)))
    assert S.skin_factor(S.RS_TM2, S.T_TM2, 1e6) == pytest.approx(1.0, abs=0.02)
    assert S.skin_factor(S.RS_TM2, S.T_TM2, 0) == 1.0
    # t >> delta: factor grows as sqrt(f)
    r = S.skin_factor(S.RS_TM2, S.T_TM2, 4 * 28e9) / S.skin_factor(S.RS_TM2, S.T_TM2, 28e9)
    assert r == pytest.approx(2.0, rel=0.01)
    sp = Spiral(2, 6, 3, 50)
    assert sp.R_ac(28e9) > 4 * sp.R_dc()


def test_subckt_series_branch_exact_at_f0_and_dc():
    sp = Spiral(2, 6, 3, 50)
    e = sp.elements()
    w0 = 2 * math.pi * e["f0"]
    z = e["Rdc"] + 1j * w0 * e["L1"] + 1 / (1 / e["R2"] + 1 / (1j * w0 * e["L2"]))
    assert z.real == pytest.approx(sp.R_ac(e["f0"]), rel=1e-9)
    assert z.imag == pytest.approx(w0 * sp.L(), rel=1e-9)
    text = sp.subckt("lx")
    assert ".subckt lx a b sub" in text and ".ends lx" in text
    assert "no field solver" in text
    for tok in ("Rdc a spi_n1", "L1 spi_n1 spi_n2", "Cs a b", "Coxa a spi_xa", "Csib spi_xb sub", "Rsib spi_xb sub"):
        assert tok in text
    assert 0 < sp.Q() < sp.Q_series() < 30
    assert sp.srf() > 56e9


def test_caps_by_hand():
    sp = Spiral(2, 6, 3, 50)
    c = sp.caps()
    assert sp.areas()["crossing"] == pytest.approx(36.0)       # one 6 x 6 crossing
    assert c["Cs"] == pytest.approx(36 * 13e-18)
    assert S.H_TM2 == pytest.approx(11.23e-6) and S.H_TM1 == pytest.approx(6.43e-6)
    assert c["Csi"] * c["Rsi"] == pytest.approx(S.EPS0 * S.EPS_R_SI * S.RHO_SUB)


# ------------------------------------------------------------------ drawn geometry vs LVS line
def _min_is(check, region, v_um):
    """True when the least width/space of region is v_um (to 0.01 um)."""
    lo, hi = round((v_um - 0.01) * 1000), round((v_um + 0.01) * 1000)
    return check(region, lo).is_empty() and not check(region, hi).is_empty()


def _gap_through(region, x_um, y_um, horizontal):
    """Length of the free run of `region` through (x, y) along one axis (um)."""
    big = 10_000_000
    x, y = round(x_um * 1000), round(y_um * 1000)
    line = db.Region(db.Box(-big, y - 1, big, y + 1) if horizontal else db.Box(x - 1, -big, x + 1, big))
    free = line - region
    for p in free.each():
        b = p.bbox()
        if b.contains(db.Point(x, y)):
            return (b.width() if horizontal else b.height()) / 1000
    raise AssertionError("point not free")


@pytest.mark.parametrize("n,w,s,d", GEOMS)
def test_lvs_params_match_drawn_geometry(n, w, s, d):
    sp = Spiral(n, w, s, d)
    r = sp.regions()
    tm2_in = r["TopMetal2"] & r["IND"]
    p = sp.lvs_params_closed_form()
    # width and space measured on the drawn TopMetal2 inside IND (plain Euclidian checks)
    assert _min_is(lambda g, v: g.width_check(v), tm2_in, p["w"])
    assert _min_is(lambda g, v: g.space_check(v), tm2_in, p["s"])
    assert p["w"] == w and p["s"] == s
    # drawn opening: free run of the winding through the coil centre, both axes
    winding = db.Region()
    for b in sp.boxes()["TopMetal2"][:-2]:
        winding.insert(db.Box(*b))
    c = sp.outer / 2
    assert _gap_through(winding, c, c, True) == pytest.approx(d)
    assert _gap_through(winding, c, c, False) == pytest.approx(d)
    # nr_r: separate TopMetal2 pieces inside IND
    assert tm2_in.merged().count() == p["nr_r"]
    # d as the deck computes it: equals the drawn opening for 1 and 2 turns
    assert p["d"] == pytest.approx(d + 2 * (n - 2) * (w + s) if n > 1 else d)
    # the deck's own steps on the drawn regions give the same numbers
    m = sp.lvs_params()
    for k in ("w", "s", "d"):
        assert m[k] == pytest.approx(p[k], abs=1e-9)
    assert m["nr_r"] == p["nr_r"]


def test_lvs_line_text_and_order():
    sp = Spiral(2, 6, 3, 50)
    assert sp.lvs_line() == "L1 a b sub inductor w=6u s=3u d=50u nr_r=2"
    assert sp.lvs_line("x", "n1", "n2", "gnd") == "Lx n1 n2 gnd inductor w=6u s=3u d=50u nr_r=2"
    # rotated 180 deg and mirrored inside its cell: LB's pin comes first (kit sorts by x)
    assert sp.lvs_line(placement=(0, 0, 2, True)).startswith("L1 b a sub")
    sp2 = Spiral(2.5, 5, 2.5, 40)
    assert "d=47.5u" in sp2.lvs_line()


def test_deck_replica_needs_two_ports():
    sp = Spiral(2, 6, 3, 50)
    r = sp.regions()
    pins = sp.boxes()["IND.pin"]
    r["IND.pin"] = db.Region(db.Box(*pins[0]))
    with pytest.raises(SpiralError):
        S.measure_like_kit(r)


def test_draw_leads_and_markers():
    sp = Spiral(1.5, 6, 3, 40)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    leads = sp.draw(ly, top, 10.0, 20.0, rot=1)
    tm2 = db.Region(top.begin_shapes_rec(ly.layer(134, 0)))
    ind = db.Region(top.begin_shapes_rec(ly.layer(27, 0)))
    for ld in leads.values():
        assert ld.layer == (134, 0) and ld.width == 6.0
        p = db.Point(round(ld.x * 1000), round(ld.y * 1000))
        # end point sits on the lead's end edge, outside IND, lead leaving the coil
        assert not tm2.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty()
        assert ind.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty()
        assert ld.direction == (1, 0)        # rot 90: local -y becomes +x
    # TEXT inductor2 inside IND; pins cross the IND edge; labels inside the pins
    texts = list(top.shapes(ly.layer(63, 0)).each())
    assert len(texts) == 1 and texts[0].text.string == "inductor2"
    assert ind.bbox().contains(texts[0].text.trans.disp.to_p())
    pins = db.Region(top.begin_shapes_rec(ly.layer(27, 2)))
    assert pins.count() == 2
    assert (pins & ind).count() == 2 and (pins - ind).count() == 2
    for t in top.shapes(ly.layer(27, 25)).each():
        assert pins.interacting(db.Region(db.Box(t.text.trans.disp.to_p(), t.text.trans.disp.to_p())
                                          .enlarged(1, 1))).count() == 1
    # no TopMetal1/TopMetal2 touches the IND edge other than the two leads
    assert (tm2.interacting(ind.edges()) - ind).count() == 2


def test_on_grid_and_via_enclosure():
    for n, w, s, d in GEOMS + [(2, 6.01, 2.03, 33.33)]:
        sp = Spiral(n, w, s, d)
        bx = sp.boxes()
        for k, v in bx.items():
            if k == "labels":
                continue
            for b in v:
                assert all(c % S.GRID_NM == 0 for c in b), (k, b)
        r = sp.regions()
        if n > 1:
            v = r["TopVia2"]
            assert v.count() == 2 * sp.n_vias
            assert (v.sized(500) - r["TopMetal2"]).is_empty()     # TV2.d
            assert (v.sized(500) - r["TopMetal1"]).is_empty()     # TV2.c
            assert v.space_check(1060).is_empty()                  # TV2.b
            assert all(p.bbox().width() == p.bbox().height() == 900 for p in v.each())


# ------------------------------------------------------------------ input checks
def test_from_dict_and_coil_read_provisional_design():
    from designs import circuits
    n = 0
    for b in circuits().values():
        for dv in b.devs:
            if dv.kind != "spiral":
                continue
            g = {k: getattr(dv.size, k) for k in Spiral.KEYS}
            assert Spiral.from_dict(g).to_dict() == {k: float(g[k]) for k in Spiral.KEYS}
            assert Spiral.from_coil(dv.size).to_coil() == dv.size
            n += 1
    assert n == 4


@pytest.mark.parametrize("bad", [
    {"turns": 2, "width": 6, "spacing": 3},                       # missing inner
    {"turns": 2, "width": -6, "spacing": 3, "inner": 50},         # negative width
    {"turns": 2, "width": 6, "spacing": 3, "inner": "50"},        # not a number
    {"turns": 2, "width": 6, "spacing": 3, "inner": float("nan")},
    {"turns": 2, "width": 6, "spacing": 3, "inner": 50, "widht": 6},   # unknown key
    {"turns": 1.25, "width": 6, "spacing": 3, "inner": 50},       # not a half turn
    {"turns": 0.5, "width": 6, "spacing": 3, "inner": 50},
    {"turns": 2, "width": 1.9, "spacing": 3, "inner": 50},        # below TM2.a
    {"turns": 2, "width": 30, "spacing": 3, "inner": 50},         # Slt.c
    {"turns": 2, "width": 6, "spacing": 1.9, "inner": 50},        # below TM2.b
    {"turns": 2, "width": 6, "spacing": 3, "inner": 8},           # no room for the end
    {"turns": 2, "width": 6.005, "spacing": 3, "inner": 50},      # off the 0.01 um grid
    {"turns": 2, "width": 6, "spacing": 3, "inner": 50, "metal": "TopMetal1"},
    {"turns": True, "width": 6, "spacing": 3, "inner": 50},
    [2, 6, 3, 50],
])
def test_garbled_geometry_raises(bad):
    with pytest.raises(SpiralError):
        Spiral.from_dict(bad)


def test_solve_for_L():
    for target in (150e-12, 300e-12, 600e-12):
        sp = Spiral.solve_for_L(target, 6.0, 3.0)
        assert sp.L() == pytest.approx(target, rel=0.005)
    sp = Spiral.solve_for_L(400e-12, 6.0, 3.0, turns=2)
    assert sp.turns == 2 and sp.L() == pytest.approx(400e-12, rel=0.005)
    sp = Spiral.solve_for_L(400e-12, 6.0, 3.0, turns=2, formula="current_sheet")
    assert sp.L("current_sheet") == pytest.approx(400e-12, rel=0.005)
    with pytest.raises(SpiralError):
        Spiral.solve_for_L(5e-9, 6.0, 3.0, turns=1)
    with pytest.raises(SpiralError):
        Spiral.solve_for_L(-1e-9, 6.0, 3.0)
