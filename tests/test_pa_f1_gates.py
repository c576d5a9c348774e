"""Gates and closed forms of the inverse class-F stage (pa_f1) and its load (pa_f1_load), with the shared
code they brought: the thesis numbers, the lossless parallel network, the VCC choice, ICMAX and the
inverse class-F currents, the harmonic comparison and targets, MAG/MSG and Mason's U, a figure's own
target, sized_by and the faults that run on each top, and the output emitters the ICMAX limit scales
by. No ngspice. Each gate has a case just past its limit on each side; a check over several items has
one planted failing item among passing ones; a removed or garbled input must fail."""
from __future__ import annotations

import copy
import math
import sys

from pathlib import Path
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))   # the repository (blocks/ is imported as a package)

from agrelle import blocks, check, flow, lumped, rf  # noqa: E402
from agrelle.benches import Dut  # noqa: E402
from blocks.pa_f1 import analysis as an  # noqa: E402
from blocks.pa_f1_load import analysis as la  # noqa: E402

F0 = 28e9
W0 = 2 * math.pi * F0
SQ3 = math.sqrt(3)


# ---------------------------------------------------------------- 1. thesis numbers
def test_eta_limit_is_the_thesis_value():
    assert an.eta_limit(2.3, 0.4) == pytest.approx(0.674, abs=0.002)          # thesis: 67.4 %
    assert an.eta_limit(2.3, 0.4) == pytest.approx(0.816 * (1 - 0.4 / 2.3), rel=1e-12)
    assert an.ETA_F1 == pytest.approx(0.5 * (2 / SQ3) * math.sqrt(2), abs=1e-3)


@pytest.mark.parametrize("vcc, vk", [(1.2, 0.232), (2.3, 0.4), (1.5, 0.3)])
def test_f1_peak_closed_form(vcc, vk):
    assert an.f1_peak(vcc, vk) == pytest.approx(vcc + (vcc - vk) * (math.sqrt(2) + 0.5), rel=1e-12)


def test_ropt_gives_the_power_it_was_solved_for():
    vcc, vk, p = 1.2, 0.232, 0.1
    r = an.ropt_f1(vcc, vk, p)
    v1 = math.sqrt(2) * (vcc - vk)
    assert v1 ** 2 / (2 * r) == pytest.approx(p, rel=1e-12)


# ---------------------------------------------------------------- 2. lossless parallel network
@pytest.mark.parametrize("cp, a, b", [(60e-15, 1.5, 2.5), (150e-15, 1.2, 2.9), (30e-15, 1.9, 2.1),
                                      (90e-15, 1.05, 2.95)])
def test_lossless_parallel_meets_3_19_to_3_21(cp, a, b):
    v = la.lossless_parallel(cp, F0, a, b)
    assert la.branch_x(v, F0) == pytest.approx(1 / (W0 * cp), rel=1e-9, abs=1e-9)
    assert la.branch_x(v, 2 * F0) == pytest.approx(1 / (2 * W0 * cp), rel=1e-9, abs=1e-9)
    assert la.branch_x(v, 3 * F0) == pytest.approx(0.0, abs=1e-9)
    assert 1 / math.sqrt(v["lp1"] * v["cp1"]) == pytest.approx(a * W0, rel=1e-9)
    assert 1 / math.sqrt(v["lp2"] * v["cp2"]) == pytest.approx(b * W0, rel=1e-9)


@pytest.mark.parametrize("a, b", [(2.0, 2.5), (1.0, 2.5), (1.5, 3.0), (1.5, 2.0), (2.01, 2.5), (0.99, 2.5),
                                  (1.5, 3.01), (1.5, 1.99), (float("nan"), 2.5), (1.5, float("nan"))])
def test_lossless_parallel_resonances_outside_their_octaves_fail(a, b):
    with pytest.raises(la.LoadError):
        la.lossless_parallel(60e-15, F0, a, b)


def test_tank_x_against_the_nodal_analysis():
    L, C = 200e-12, 100e-15
    for f in (10e9, 28e9, 56e9):
        z = lumped.Network().l("n", "0", L).c("n", "0", C).z_at("n", f)
        assert z.imag == pytest.approx(la.tank_x(2 * math.pi * f, L, C), rel=1e-9)
        assert abs(z.real) < 1e-9 * abs(z.imag)


def test_lossless_network_opens_at_f0_and_2f0_and_shorts_at_3f0_by_nodal_analysis():
    cp = 60e-15
    v = la.lossless_parallel(cp, F0, 1.5, 2.5)
    n = (lumped.Network().c("col", "0", cp).l("col", "p1", v["lp1"]).c("col", "p1", v["cp1"])
         .l("p1", "p2", v["lp2"]).c("p1", "p2", v["cp2"]).l("p2", "vcc", v["lp3"]))
    for k in (1, 2):
        for d in (1 - 1e-4, 1 + 1e-4):
            assert abs(n.z_at("col", k * F0 * d, ("0", "vcc"))) > 1e4
    assert abs(n.z_at("col", 3 * F0, ("0", "vcc"))) < 1e-6


# ---------------------------------------------------------------- 3. VCC from the breakdown limit
VK, FAST = 0.232, 1.05


def _need(v: float) -> float:
    return an.f1_peak(v * FAST, VK) * (1 + 0.15)


def test_choose_vcc_is_the_greatest_on_the_grid_under_the_limit():
    v = an.choose_vcc(VK, FAST, 3.8, 0.15)
    assert _need(v) <= 3.8
    assert _need(v + 0.05) > 3.8
    assert abs(v / 0.05 - round(v / 0.05)) < 1e-9                           # on the grid


def test_choose_vcc_limit_just_under_the_requirement_gives_a_lower_vcc():
    v = an.choose_vcc(VK, FAST, 3.8, 0.15)
    assert an.choose_vcc(VK, FAST, _need(v) - 1e-6, 0.15) == pytest.approx(v - 0.05, abs=1e-9)


def test_choose_vcc_limit_exactly_at_the_requirement_keeps_the_vcc():
    v = an.choose_vcc(VK, FAST, 3.8, 0.15)
    assert an.choose_vcc(VK, FAST, _need(v), 0.15) == v


@pytest.mark.parametrize("vk", [float("nan"), 3.8, 5.0])
def test_choose_vcc_without_a_usable_knee_fails(vk):
    with pytest.raises(an.AnalysisError):
        an.choose_vcc(vk, FAST, 3.8, 0.15)


# ---------------------------------------------------------------- 4. ICMAX and the inverse class-F currents
def test_icmax_scales_by_emitter_length():
    assert an.icmax(30) == pytest.approx(0.105, rel=1e-12)                  # 27 um: 3.5 mA per 0.9 um
    assert an.icmax(30) == pytest.approx(flow.ICMAX_PER_EMITTER_A * 30, rel=1e-12)
    assert an.icmax(1) == pytest.approx(3.5e-3, rel=1e-12)


@pytest.mark.parametrize("p, r", [(0.1, 10.0), (0.0316, 7.3), (0.2, 25.0)])
def test_ipk_and_idc_of_the_inverse_class_f_current(p, r):
    i1 = math.sqrt(2 * p / r)
    idc = i1 * SQ3 / 2
    ratio = 1 + 2 / SQ3 + 1 / (3 * SQ3)
    assert an.idc_f1(p, r) == pytest.approx(idc, rel=1e-9)
    assert an.ipk_f1(p, r) == pytest.approx(idc * ratio, rel=1e-9)
    assert an.ipk_f1(p, r) / an.idc_f1(p, r) == pytest.approx(ratio, rel=1e-9)


# ---------------------------------------------------------------- 5. closed form against the AC run
CORNERS = ("typ", "slow", "fast")
VIEWS = ("whole", "terminal", "parallel")


def _zs():
    base = {1: complex(100, 50), 2: complex(20, -30), 3: complex(3, 1)}
    return {c: {v: dict(base) for v in VIEWS} for c in CORNERS}


def test_compare_harmonics_all_equal():
    assert an.compare_harmonics(_zs(), _zs(), tol=0.05) == []


@pytest.mark.parametrize("c", CORNERS)
@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("k", (1, 2, 3))
def test_compare_harmonics_one_item_just_past_the_tolerance(c, view, k):
    for scale in (1.049, 0.951):
        closed = _zs()
        closed[c][view][k] *= scale
        assert an.compare_harmonics(_zs(), closed, tol=0.05) == []
        ac = _zs()
        ac[c][view][k] /= scale
        assert an.compare_harmonics(ac, _zs(), tol=0.05) == []
    for scale in (1.051, 0.949):
        closed = _zs()
        closed[c][view][k] *= scale
        bad = an.compare_harmonics(_zs(), closed, tol=0.05)
        assert len(bad) == 1
        assert bad[0].startswith(f"{c} {view} {k}f0:")
        # the same item off in the AC run instead (the tolerance is relative to the AC run's |Z|)
        ac = _zs()
        ac[c][view][k] /= scale
        bad = an.compare_harmonics(ac, _zs(), tol=0.05)
        assert len(bad) == 1 and bad[0].startswith(f"{c} {view} {k}f0:")


def test_compare_harmonics_missing_harmonic_in_closed_form_raises():
    closed = _zs()
    del closed["slow"]["terminal"][2]
    with pytest.raises((KeyError, an.AnalysisError)):
        an.compare_harmonics(_zs(), closed)


def test_compare_harmonics_missing_item_in_ac_run_fails():
    ac = _zs()
    del ac["slow"]["terminal"][2]
    try:
        bad = an.compare_harmonics(ac, _zs())
    except (KeyError, an.AnalysisError):
        return
    assert bad, "an AC run missing a harmonic was judged in agreement"


@pytest.mark.parametrize("side", ["closed", "ac"])
def test_compare_harmonics_nan_fails(side):
    d = {"closed": _zs(), "ac": _zs()}
    d[side]["fast"]["whole"][3] = complex(float("nan"), 0.0)
    try:
        bad = an.compare_harmonics(d["ac"], d["closed"])
    except (ValueError, an.AnalysisError):
        return
    assert bad, "a NaN impedance was judged in agreement"


# ---------------------------------------------------------------- 6. section 3.6.5.1 targets
def _z_met():
    return {"parallel": {1: complex(600), 2: complex(200), 3: complex(5)},
            "whole": {1: complex(30, 5), 2: complex(200), 3: complex(5)}}


def test_load_targets_are_the_sections():
    assert la.TARGETS == {"parallel": {1: (">", 500.0), 2: (">", 150.0), 3: ("<", 10.0)},
                          "whole": {2: (">=", 150.0), 3: ("<=", 10.0)}}


def test_judge_targets_all_met():
    t = an.judge_targets(_z_met())
    assert len(t) == 5 and all(x["met"] for x in t)


@pytest.mark.parametrize("view, k, passing, failing", [
    ("parallel", 1, 500.01, 500.0), ("parallel", 2, 150.01, 150.0), ("parallel", 3, 9.99, 10.0),
    ("whole", 2, 150.0, 149.99), ("whole", 3, 10.0, 10.01)])
def test_judge_targets_one_just_past_its_limit(view, k, passing, failing):
    for phase in (1, 1j, -1):                                    # |Z| is judged, not its real part
        z = _z_met()
        z[view][k] = passing * phase
        assert all(x["met"] for x in an.judge_targets(z))
        z[view][k] = failing * phase
        missed = [x for x in an.judge_targets(z) if not x["met"]]
        assert [(x["view"], x["harmonic"]) for x in missed] == [(view, k)]
        assert missed[0]["value"] == pytest.approx(failing, rel=1e-12)


def test_judge_targets_removed_or_nan_impedance_fails():
    z = _z_met()
    del z["whole"][3]
    with pytest.raises(KeyError):
        an.judge_targets(z)
    z = _z_met()
    del z["parallel"]
    with pytest.raises(KeyError):
        an.judge_targets(z)
    z = _z_met()
    z["parallel"][2] = complex(float("nan"))
    missed = [x for x in an.judge_targets(z) if not x["met"]]
    assert [(x["view"], x["harmonic"]) for x in missed] == [("parallel", 2)]


@pytest.mark.parametrize("least", [1, 2, 3])
def test_load_margin_is_the_least_of_the_three(least):
    m = {1: 1.5, 2: 1.3, 3: 1.2}
    m = {k: (1.1 if k == least else m[k]) for k in m}             # a different target is the least each time
    z = {1: complex(500 * m[1]), 2: complex(150 * m[2]), 3: complex(10 / m[3])}
    assert la.margin(z) == pytest.approx(math.log(1.1), rel=1e-12)
    z[least] = complex(500 if least == 1 else 150 if least == 2 else 10)
    assert la.margin(z) == pytest.approx(0.0, abs=1e-12)


# ---------------------------------------------------------------- 7. MAG / MSG and Mason's U
def _k(s):
    return float(rf.stability(s)["K"][0])


def test_max_gain_mag_when_unconditionally_stable():
    s = np.array([[0.1, 0.05], [2.0, 0.1]])
    k = _k(s)
    assert k > 1 and abs(s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]) < 1
    g, label = rf.max_gain_db(s)
    assert label == "MAG"
    assert g == pytest.approx(10 * math.log10(abs(s[1, 0] / s[0, 1]) * (k - math.sqrt(k * k - 1))), abs=1e-12)


def test_max_gain_msg_when_not_stable():
    s = np.array([[0.9, 0.3], [3.0, 0.9]])
    assert _k(s) < 1
    g, label = rf.max_gain_db(s)
    assert label == "MSG" and g == pytest.approx(10 * math.log10(10.0), abs=1e-12)


def test_max_gain_k_gate_just_past_one_on_each_side():
    # s11 = s22 = 0.5, s12 = 0.05: K = 1 at s21 = 5 (|Delta| = 0 there)
    for s21, label in ((5 * (1 - 1e-6), "MAG"), (5 * (1 + 1e-6), "MSG")):
        s = np.array([[0.5, 0.05], [s21, 0.5]])
        assert (_k(s) > 1) == (label == "MAG")
        assert rf.max_gain_db(s)[1] == label


def test_max_gain_delta_gate_just_past_one_on_each_side():
    # s11 = s22 = 0: K = (1 + p^2) / 2p > 1 for p = |s12 s21| != 1, |Delta| = p
    for p, label in ((1 - 1e-4, "MAG"), (1 + 1e-4, "MSG")):
        s = np.array([[0.0, 0.1], [10 * p, 0.0]])
        assert _k(s) > 1
        assert rf.max_gain_db(s)[1] == label


@pytest.mark.parametrize("bad", [np.array([[0.1, 0.05], [np.nan, 0.1]]), np.eye(3) * 0.1,
                                 np.array([[0.1, 0.0], [2.0, 0.1]])])
def test_gains_of_a_garbled_matrix_fail(bad):
    with pytest.raises(rf.RFError):
        rf.max_gain_db(bad)
    with pytest.raises(rf.RFError):
        rf.unilateral_gain_db(bad)


def _s_to_z(s, z0=50.0):
    i = np.eye(2)
    return z0 * (i + s) @ np.linalg.inv(i - s)


def _z_to_s(z, z0=50.0):
    i = np.eye(2)
    return (z - z0 * i) @ np.linalg.inv(z + z0 * i)


def _u_from_y(s, z0=50.0):
    y = np.linalg.inv(_s_to_z(s, z0))
    return abs(y[1, 0] - y[0, 1]) ** 2 / (4 * (y[0, 0].real * y[1, 1].real - y[0, 1].real * y[1, 0].real))


def test_unilateral_gain_of_a_nearly_unilateral_two_port():
    s = np.array([[0.3 + 0.2j, 1e-4], [3 - 1j, 0.4 - 0.1j]])
    gtu = abs(s[1, 0]) ** 2 / ((1 - abs(s[0, 0]) ** 2) * (1 - abs(s[1, 1]) ** 2))
    assert rf.unilateral_gain_db(s) == pytest.approx(10 * math.log10(gtu), abs=0.05)


def _polar(m, deg):
    return m * np.exp(1j * math.radians(deg))


# an HBT-like two-port at 28 GHz (K < 1: MSG, yet U is defined)
S_DEV = np.array([[_polar(0.7, -120), _polar(0.08, 40)], [_polar(3.0, 100), _polar(0.5, -60)]])


def test_unilateral_gain_against_the_y_parameter_form():
    assert rf.unilateral_gain_db(S_DEV) == pytest.approx(10 * math.log10(_u_from_y(S_DEV)), abs=1e-9)


@pytest.mark.parametrize("x", [-30.0, 12.0, 80.0])
def test_unilateral_gain_unchanged_by_a_lossless_series_reactance(x):
    z = _s_to_z(S_DEV)
    z[0, 0] += 1j * x
    u0, u1 = rf.unilateral_gain_db(S_DEV), rf.unilateral_gain_db(_z_to_s(z))
    assert u1 == pytest.approx(u0, abs=1e-6)
    assert not np.allclose(_z_to_s(z), S_DEV)                    # the embedding did change S


@pytest.mark.parametrize("r", [0.5, 5.0])
def test_unilateral_gain_lowered_by_a_series_resistor(r):
    z = _s_to_z(S_DEV)
    z[0, 0] += r
    assert rf.unilateral_gain_db(_z_to_s(z)) < rf.unilateral_gain_db(S_DEV) - 1e-3


# ---------------------------------------------------------------- 8. a figure's own target
def _fig(v, sense=">", limit=500, q="q"):
    return {"block": "pa_f1", "view": "analysis", "corner": "typ", "quantity": q, "value": v, "unit": "ohm",
            "target": {"sense": sense, "limit": limit, "source": "s"}}


@pytest.mark.parametrize("sense, met, missed", [(">", 500.01, 500.0), (">=", 500.0, 499.99),
                                                ("<", 499.99, 500.0), ("<=", 500.0, 500.01)])
def test_judge_target_just_past_the_limit(sense, met, missed):
    assert check.judge_target(_fig(met, sense)) is True
    assert check.judge_target(_fig(missed, sense)) is False


@pytest.mark.parametrize("garble", ["no limit", "nan value", "inf value", "no value", "str value", "no sense",
                                    "bad sense", "str limit", "no target"])
def test_judge_target_garbled_raises(garble):
    f = _fig(600.0)
    if garble == "no limit":
        del f["target"]["limit"]
    elif garble == "nan value":
        f["value"] = float("nan")
    elif garble == "inf value":
        f["value"] = float("inf")
    elif garble == "no value":
        del f["value"]
    elif garble == "str value":
        f["value"] = "600"
    elif garble == "no sense":
        del f["target"]["sense"]
    elif garble == "bad sense":
        f["target"]["sense"] = "=>"
    elif garble == "str limit":
        f["target"]["limit"] = "500"
    elif garble == "no target":
        f["target"] = None
    with pytest.raises(check.CheckInputError):
        check.judge_target(f)


@pytest.mark.parametrize("rev", [False, True])
def test_target_lines_list_only_the_missed(rev):
    figs = [_fig(500.0, q="missed one"), _fig(500.01, q="met one"),
            {"block": "pa_f1", "view": "analysis", "corner": "typ", "quantity": "no target", "value": 1.0,
             "unit": "V"}]
    if rev:
        figs = figs[::-1]
    lines = check.target_lines(figs)
    assert len(lines) == 1
    assert "missed one" in lines[0] and "MISSED" in lines[0] and "pa_f1 (analysis, typ)" in lines[0]


def test_target_lines_garbled_figure_raises():
    with pytest.raises(check.CheckInputError):
        check.target_lines([_fig(600.0), _fig(float("nan"))])


# ---------------------------------------------------------------- 9. sized_by and the faults of each top
def test_pa_f1_is_sized_by_pa_ab():
    assert blocks.desc("pa_f1")["sized_by"] == {"pa_in": "pa_ab", "pa_bias": "pa_ab", "pa_core": "pa_ab"}
    assert blocks.sized_by("pa_f1") == {"pa_in": "pa_ab", "pa_bias": "pa_ab", "pa_core": "pa_ab"}
    assert blocks.sized_by("pa_ab") == {}


@pytest.mark.parametrize("names", [["pa_f1", "pa_ab"], ["pa_ab", "pa_f1"]])
def test_analysis_order_puts_the_owner_first(names):
    assert blocks.analysis_order(names) == ["pa_ab", "pa_f1"]


def test_analysis_order_keeps_only_the_tops_asked_for():
    assert blocks.analysis_order(["pa_f1"]) == ["pa_f1"]


def test_analysis_order_cycle_fails(monkeypatch):
    owners = {"x": {"c": "y"}, "y": {"d": "x"}}
    monkeypatch.setattr(blocks, "sized_by", lambda n: owners[n])
    with pytest.raises(blocks.BlockError):
        blocks.analysis_order(["x", "y"])


def test_validate_accepts_pa_f1_as_described():
    blocks.validate(copy.deepcopy(blocks.desc("pa_f1")), "pa_f1")


@pytest.mark.parametrize("child, owner", [("pa_ab_load", "pa_ab"), ("pa_f1", "pa_ab"), ("pa_in", "pa_f1")])
def test_validate_sized_by_not_a_child_or_owned_by_itself_fails(child, owner):
    d = copy.deepcopy(blocks.desc("pa_f1"))
    d["sized_by"][child] = owner
    with pytest.raises(blocks.BlockError):
        blocks.validate(d, "pa_f1")


def test_validate_misspelt_sized_by_key_fails():
    d = copy.deepcopy(blocks.desc("pa_f1"))
    d["sized_bye"] = d.pop("sized_by")
    with pytest.raises(blocks.BlockError):
        blocks.validate(d, "pa_f1")


def _names(fs):
    return {f["name"] for _, f in fs}


def test_pa_f1_runs_no_signoff_fault_and_lists_those_not_run():
    run = blocks.faults_for("pa_f1")
    assert not [f["name"] for _, f in run if f["check"] in ("lvs", "drc", "ring")]
    not_run = blocks.faults_not_run("pa_f1")
    assert {"lvs_open", "lvs_short", "drc_spacing", "ring_deleted"} <= _names(not_run)
    assert ("pa_in", "lvs_open") in {(o, f["name"]) for o, f in not_run}
    assert all(f["check"] in ("lvs", "drc", "ring") for _, f in not_run)
    assert not _names(run) & _names(not_run)
    assert blocks.faults_not_run("pa_ab") == []


@pytest.mark.parametrize("order", [("pa_f1", "pa_ab"), ("pa_ab", "pa_f1")])
def test_fault_says_names_the_top_it_runs_on(order):
    for top in order:
        says = [f["says"] for _, f in blocks.faults_for(top) if f["name"] == "rb_shorted"]
        assert len(says) == 1
        assert f"({top}, pre)" in says[0] and "{top}" not in says[0]
    assert "{top}" in [f for f in blocks.desc("pa_bias")["faults"] if f["name"] == "rb_shorted"][0]["says"]


def test_faults_with_tops_run_only_there():
    assert "emitter_halved" in _names(blocks.faults_for("pa_ab"))
    assert "emitter_halved" not in _names(blocks.faults_for("pa_f1"))
    assert "emitter_halved_f1" in _names(blocks.faults_for("pa_f1"))
    assert "emitter_halved_f1" not in _names(blocks.faults_for("pa_ab"))
    assert "emitter_halved" not in _names(blocks.faults_not_run("pa_f1"))


# ---------------------------------------------------------------- 10. output emitters for ICMAX
PINS = {"rf_in": "RFIN", "rf_out": "RFOUT", "vcc": "VCC", "ibias": "IBIAS", "gnd": "GND"}


def _dut(tmp_path, lines):
    f = tmp_path / "top.spice"
    f.write_text(".subckt top RFIN RFOUT VCC IBIAS GND\n" + "\n".join(lines) + "\n.ends top\n")
    return Dut(f, "top", PINS)


PRE = ["XQ1 COL BASE GND GND npn13G2 Nx=10", "XQ2 COL BASE GND GND npn13G2 Nx=10",
       "XQ3 COL BASE GND GND npn13G2 Nx=8", "XQREF IBIAS IBIAS GND GND npn13G2 Nx=1"]


def test_output_emitters_counts_nx(tmp_path):
    assert flow.output_emitters(_dut(tmp_path, PRE), {"output_devices": ["Q1", "Q2", "Q3"]}) == 28


def test_output_emitters_post_layout_names_and_m(tmp_path):
    lines = ["XQ_Q1 COL_t BASE_j1 GND_t GND npn13G2 Nx=10 m=3", "XQ_Q2 c b e GND npn13G2 Nx=10",
             "XQ_Q3 c b e GND npn13G2 Nx=8"]
    dut = _dut(tmp_path, lines)
    assert flow.output_emitters(dut, {"output_devices": ["Q1"]}) == 30
    assert flow.output_emitters(dut, {"output_devices": ["Q1", "Q2", "Q3"]}) == 48


def test_output_emitters_q1_is_not_q10(tmp_path):
    dut = _dut(tmp_path, PRE + ["XQ10 COL BASE GND GND npn13G2 Nx=5"])
    assert flow.output_emitters(dut, {"output_devices": ["Q1"]}) == 10
    assert flow.output_emitters(dut, {"output_devices": ["Q10"]}) == 5


@pytest.mark.parametrize("lines, names", [
    (PRE, ["Q1", "Q2", "Q4"]),                                               # a device missing
    (PRE[:1] + PRE[2:], ["Q1", "Q2", "Q3"]),                                 # a line removed
    (PRE + ["XQ_Q1 c b e GND npn13G2 Nx=10"], ["Q1"]),                       # found twice
    (["XQ1 COL BASE GND GND npn13G2"] + PRE[1:], ["Q1", "Q2", "Q3"]),        # no Nx
    (["XQ1 COL BASE GND GND npn13G2 m=2"] + PRE[1:], ["Q1"]),                # m but no Nx
])
def test_output_emitters_garbled_fails(tmp_path, lines, names):
    with pytest.raises(blocks.BlockError):
        flow.output_emitters(_dut(tmp_path, lines), {"output_devices": names})
