"""How the power bench's figures become figure records (agrelle.flow._power_figs): each row is judged on
the worse of its value at the sweep's step and at half of it (least for >= rows, greatest for the
collector peak), and a figure whose re-runs moved it past the limit is marked not converged. Unequal
inputs, both orders; no simulation."""
from __future__ import annotations

import pytest

from agrelle import flow, spec, verdict
from agrelle.benches import power

KEYS = list(power.CONVERGENCE_LIMITS)


def fake_sweep(base: dict, half: dict, tight: dict | None = None) -> dict:
    tight = tight or base
    moves = {n: {k: f[k] - base[k] for k in KEYS} for n, f in (("tight", tight), ("half_step", half))}
    conv = {k: all(abs(moves[n][k]) <= power.CONVERGENCE_LIMITS[k] for n in moves) for k in KEYS}
    pw = {**base, "ip1db_dbm": base["op1db_dbm"] - 9, "ip3db_dbm": base["p3db_dbm"] - 7,
          "pae_peak_pin_dbm": 5.0, "psat_pin_dbm": 15.0, "vce_peak_pin_dbm": 16.0,
          "icmax_a": 0.105, "icc_dc_max_a": 0.040, "icc_dc_max_pin_dbm": 5.0,
          "vbc_peak_v": 0.61, "vbc_peak_pin_dbm": 16.0,
          "table": [{"pdc_w": 0.036}], "numerics": power.Numerics(), "numerics_text": power.Numerics().text(),
          "stop_rule": "test"}
    pw["convergence"] = {"limits": dict(power.CONVERGENCE_LIMITS), "converged": conv,
                         "tight": {"figures": tight, "moves": moves["tight"], "points": [-20.0, -18.0],
                                   "at": {k: 1.0 for k in power.FIGURE_AT}},
                         "half_step": {"figures": half, "moves": moves["half_step"], "points": [-20.0, -18.0, 5.0],
                                       "at": {k: 2.0 for k in power.FIGURE_AT}}}
    return pw


BASE = {"gain_ss_db": 10.50, "op1db_dbm": 12.25, "p3db_dbm": 14.59, "psat_dbm": 16.26,
        "pae_peak_pct": 32.56, "vce_peak_v": 3.21}


def recs(pw):
    return {(row or q): (v, x) for row, v, u, q, x in flow._power_figs(pw)}


@pytest.mark.parametrize("sign", [+1, -1])
def test_row_value_is_the_worse_of_step_and_half_step(sign):
    """half step moves each figure by +-0.04 (inside the limits): the judged value is the least of the two
    for >= rows and the greatest for the collector peak, whichever of the two it is."""
    half = {k: v + sign * 0.04 for k, v in BASE.items()}
    r = recs(fake_sweep(BASE, half))
    for row, key in (("gain_ss", "gain_ss_db"), ("op1db", "op1db_dbm"), ("pae", "pae_peak_pct"),
                     ("psat", "psat_dbm")):
        v, x = r[row]
        assert v == min(BASE[key], half[key]) and x["converged"] is True
        assert x["at_step"] == pytest.approx(BASE[key], abs=1e-3)
        assert x["at_half_step"] == pytest.approx(half[key], abs=1e-3)
    v, x = r["vce_peak"]
    assert v == max(BASE["vce_peak_v"], half["vce_peak_v"])
    assert x["numerics"]["step"] == "T/128"


@pytest.mark.parametrize("key,move,ok", [("op1db_dbm", 0.0499, True), ("op1db_dbm", 0.0501, False),
                                         ("op1db_dbm", -0.0501, False), ("pae_peak_pct", 0.499, True),
                                         ("pae_peak_pct", 0.501, False), ("pae_peak_pct", -0.501, False),
                                         ("vce_peak_v", 0.0501, False), ("psat_dbm", -0.0501, False)])
def test_a_move_just_past_the_limit_is_not_converged(key, move, ok):
    """Each side of each limit, by the half-step re-run and (separately) by the tighter-tolerance one;
    only the figure moved is affected."""
    for which in ("half", "tight"):
        moved = dict(BASE, **{key: BASE[key] + move})
        pw = fake_sweep(BASE, moved if which == "half" else BASE, moved if which == "tight" else None)
        r = {x_key: x for x_key, x in ((k, v[1]) for k, v in recs(pw).items())}
        row = {"op1db_dbm": "op1db", "pae_peak_pct": "pae", "vce_peak_v": "vce_peak", "psat_dbm": "psat"}[key]
        assert r[row]["converged"] is ok, (which, key, move)
        others = [k for k in ("gain_ss", "op1db", "pae", "psat", "vce_peak") if k != row]
        assert all(r[k]["converged"] for k in others)


def test_unconverged_figure_record_never_meets():
    rec = {"row": "op1db", "value": 14.0, "corner": "typ", "view": "pre", "converged": False}
    assert verdict.judge(rec, spec.row("op1db")) == "not converged"
    rec["converged"] = True
    assert verdict.judge(rec, spec.row("op1db")) == "meets"


@pytest.mark.parametrize("sense,a,b,want", [(">=", 1.0, 2.0, 1.0), (">=", 2.0, 1.0, 1.0), ("<", 1.0, 2.0, 2.0),
                                            ("<", 2.0, 1.0, 2.0), ("<=", 3.0, 3.5, 3.5), (">", 3.5, 3.0, 3.0)])
def test_worse(sense, a, b, want):
    assert flow.worse(a, b, sense) == want


def test_benches_follow_the_table(tmp_path, monkeypatch):
    """The benches' f0 and the k band are read from the specification table: a copy with other values
    is followed (spec.TABLE pointed at the copy)."""
    import json
    from agrelle.benches import Dut
    t = json.loads(spec.TABLE.read_text())
    t["frequency_ghz"] = 30
    next(r for r in t["rows"] if r["id"] == "k")["over"] = "2 to 90 GHz"
    p = tmp_path / "table.json"
    p.write_text(json.dumps(t))
    monkeypatch.setattr(spec, "TABLE", p)
    seen = {}
    monkeypatch.setattr(flow.sparam, "run_sparam", lambda dut, c, **kw: seen.setdefault("sp", kw))
    monkeypatch.setattr(flow.power, "power_sweep", lambda dut, c, **kw: seen.setdefault("pw", kw))
    monkeypatch.setattr(flow, "vce_pairs", lambda dut, probes: [("x1.col", "0")])
    monkeypatch.setattr(flow, "output_emitters", lambda dut, probes: 30)
    flow._run_sparam(None, "typ", {"vcc": 1.5, "ibias": 1e-3}, {}, "t")
    flow._run_power(None, "typ", {"vcc": 1.5, "ibias": 1e-3}, {}, "t")
    assert seen["sp"]["f0"] == 30e9 and (seen["sp"]["f_start"], seen["sp"]["f_stop"]) == (2e9, 90e9)
    assert seen["pw"]["f0"] == 30e9


def test_psat_not_reached_is_marked_and_never_met():
    """A sweep whose output still rises at its Pin cap (power_sweep: psat_reached False, Psat not converged)
    gives a Psat record marked not reached, printed as such, and never met; a reached one is not marked."""
    from agrelle import datasheet
    for reached in (False, True):
        pw = fake_sweep(BASE, BASE)
        pw["psat_reached"] = reached
        if not reached:
            pw["convergence"]["converged"]["psat_dbm"] = False
        v, x = recs(pw)["psat"]
        rec = {"row": "psat", "value": v, "corner": "fast", "view": "pre", "unit": "dBm", **x}
        if reached:
            assert "not_reached" not in x and verdict.judge(rec, spec.row("psat")) == "meets"
        else:
            assert x["not_reached"] is True and x["converged"] is False
            assert verdict.judge(rec, spec.row("psat")) == "not converged"
            assert "NOT REACHED" in datasheet.value_text(rec)


def test_missing_base_collector_peak_fails():
    """A sweep whose probes gave no base nodes (vbc_peak NaN) or no such key cannot give its records."""
    from agrelle import blocks
    for bad in (float("nan"), None):
        pw = fake_sweep(BASE, BASE)
        if bad is None:
            del pw["vbc_peak_v"]
        else:
            pw["vbc_peak_v"] = bad
        with pytest.raises(blocks.BlockError, match="base-collector"):
            flow._power_figs(pw)
