"""Half-step (and tighter-tolerance) figures are read from points all run at those numerics
(agrelle.benches.power.rerun_search / convergence): the points first re-run are widened until each
greatest value and each compression bracket of the re-run points is bracketed by re-run points; a table
that mixes numerics is refused. Synthetic tables, no simulation: the re-run is a function of Pin whose
maximum sits elsewhere than the sweep's, on either side, in both orders. The independent calculation is
the same function evaluated on every point of the grid (a whole sweep at the re-run's numerics)."""
from __future__ import annotations

import math

import pytest

from agrelle.benches import BenchError
from agrelle.benches import power
from agrelle.benches.power import Numerics, convergence, read_points, rerun_search, sweep_figures

NUM = Numerics()
PINS = [-20.0 + 2 * i for i in range(10)] + [0.5 + 0.5 * i for i in range(12)] + [7.0 + i for i in range(6)]


def point(pin, num_key, peak_pin=5.0, pae_peak_pin=3.0, vce_peak_pin=8.0, gain_drop_at=2.0, scale=1.0):
    """A smooth synthetic point: gain 10 dB falling by (Pin - gain_drop_at)^2/8 dB above gain_drop_at
    (1 dB at gain_drop_at + 2.83 dB), Pout with a single maximum at peak_pin, PAE and Vce with single
    maxima at their own Pin."""
    comp = max(0.0, pin - gain_drop_at) ** 2 / 8.0 * scale
    g = 10.0 - comp
    return {"pin_dbm": pin, "gain_db": g, "pout_dbm": 14.0 - 0.05 * (pin - peak_pin) ** 2,
            "pae_pct": 30.0 - 0.3 * (pin - pae_peak_pin) ** 2, "vce_peak_v": 3.0 - 0.01 * (pin - vce_peak_pin) ** 2,
            "icc_dc_a": 0.03, "numerics": num_key}


def sweep(**kw):
    return [point(p, NUM.key(), **kw) for p in PINS]


def runner_for(**kw):
    calls = []

    def runner(pin, i, num, name):
        calls.append(i)
        return point(pin, num.key(), **kw)
    return runner, calls


def full_at(num, **kw):
    """The independent figures: every grid point at the re-run's numerics."""
    return sweep_figures([point(p, num.key(), **kw) for p in PINS])


KEY_OF = {"psat_dbm": "pout_dbm", "pae_peak_pct": "pae_pct", "vce_peak_v": "vce_peak_v"}


@pytest.mark.parametrize("side,which", [(+1, "near"), (-1, "near"), (+1, "far"), (-1, "far")])
@pytest.mark.parametrize("key,arg", [("psat_dbm", "peak_pin"), ("pae_peak_pct", "pae_peak_pin"),
                                     ("vce_peak_v", "vce_peak_pin")])
def test_half_step_maximum_outside_the_first_set_is_found(key, arg, side, which):
    """The sweep's maximum sits at one Pin; at half step it sits at a grid point outside the first re-run
    set, above or below (the nearest such point two or more steps away, or the farthest): the search
    walks to it and brackets it by re-run points."""
    base = sweep()
    k0 = max(range(len(PINS)), key=lambda i: base[i][KEY_OF[key]])
    first = read_points(base)
    cands = [i for i in range(1, len(PINS) - 1) if i not in first and side * (i - k0) >= 2]
    assert cands, "the synthetic grid leaves no point outside the first set on this side"
    k1 = min(cands, key=lambda i: abs(i - k0)) if which == "near" else max(cands, key=lambda i: abs(i - k0))
    half_kw = {arg: PINS[k1]}
    runner, calls = runner_for(**half_kw)
    conv = convergence(base, NUM, runner, workers=1)
    want = full_at(NUM.half_step(), **half_kw)
    assert conv["half_step"]["figures"][key] == pytest.approx(want[key], abs=1e-12)
    assert conv["half_step"]["at"][key] == PINS[k1]
    got_pins = conv["half_step"]["points"]
    assert PINS[k1 - 1] in got_pins and PINS[k1] in got_pins and PINS[k1 + 1] in got_pins
    assert len(got_pins) < len(PINS)          # the search did not simply re-run everything


@pytest.mark.parametrize("first_side", ["low", "high"])
def test_two_candidate_maxima_both_orders(first_side):
    """Unequal inputs, both orders: the re-run's values at the sweep's argmax and at a neighbour are
    unequal; the figure is the greater wherever it sits (min and max swapped would fail)."""
    base = sweep()
    k0 = int(max(range(len(PINS)), key=lambda i: base[i]["pout_dbm"]))
    peak = PINS[k0 - 1] if first_side == "low" else PINS[k0 + 1]
    runner, _ = runner_for(peak_pin=peak)
    conv = convergence(base, NUM, runner, workers=1)
    assert conv["half_step"]["at"]["psat_dbm"] == peak
    assert conv["half_step"]["figures"]["psat_dbm"] == pytest.approx(14.0)


@pytest.mark.parametrize("dx", [+1.7, -1.2])
def test_compression_bracket_moves_and_is_rebracketed(dx):
    """At half step the gain falls earlier or later (by more than one grid step): OP1dB is read between
    two re-run points adjacent on the grid, and equals the figure of a whole half-step sweep."""
    base = sweep()
    runner, _ = runner_for(gain_drop_at=2.0 + dx)
    conv = convergence(base, NUM, runner, workers=1)
    want = full_at(NUM.half_step(), gain_drop_at=2.0 + dx)
    assert conv["half_step"]["figures"]["op1db_dbm"] == pytest.approx(want["op1db_dbm"], abs=1e-12)
    assert conv["half_step"]["figures"]["p3db_dbm"] == pytest.approx(want["p3db_dbm"], abs=1e-12)
    assert conv["tight"]["figures"]["op1db_dbm"] == pytest.approx(want["op1db_dbm"], abs=1e-12)


def test_every_figure_equals_a_whole_sweep_at_the_rerun_numerics():
    kw = dict(peak_pin=9.0, pae_peak_pin=1.0, vce_peak_pin=11.0, gain_drop_at=3.0, scale=1.3)
    runner, _ = runner_for(**kw)
    conv = convergence(sweep(), NUM, runner, workers=1)
    for name, n2 in (("half_step", NUM.half_step()), ("tight", NUM.tighter())):
        want = full_at(n2, **kw)
        for k in power.CONVERGENCE_LIMITS:
            a, b = conv[name]["figures"][k], want[k]
            assert (math.isnan(a) and math.isnan(b)) or a == pytest.approx(b, abs=1e-12), (name, k)


def test_moves_and_verdict_from_the_rerun_points():
    """A half-step peak 0.06 dB above the sweep's: moved past the 0.05 dB limit, so not converged;
    0.04 dB: converged. The move is read from half-step points only."""
    for lift, ok in ((0.06, False), (0.04, True)):
        base = sweep()

        def runner(pin, i, num, name, lift=lift):
            p = point(pin, num.key())
            if num == NUM.half_step():
                p["pout_dbm"] += lift
            return p
        conv = convergence(base, NUM, runner, workers=1)
        assert conv["half_step"]["moves"]["psat_dbm"] == pytest.approx(lift)
        assert conv["converged"]["psat_dbm"] is ok


def test_mixed_numerics_table_is_refused():
    t = sweep()
    t[5] = dict(t[5], numerics=NUM.half_step().key())
    with pytest.raises(BenchError, match="mixes"):
        sweep_figures(t)
    t2 = [dict(p) for p in sweep()]
    del t2[3]["numerics"]
    with pytest.raises(BenchError, match="mixes"):
        sweep_figures(t2)


def test_rerun_points_all_carry_the_rerun_numerics():
    seen = []

    def runner(pin, i, num, name):
        seen.append((num, name))
        return point(pin, num.key())
    convergence(sweep(), NUM, runner, workers=1)
    assert set(seen) == {(NUM.half_step(), "half_step"), (NUM.tighter(), "tight")}


def test_runner_that_returns_the_wrong_points_fails():
    with pytest.raises(BenchError, match="re-run returned"):
        rerun_search(sweep(), [0, 1, 2], lambda idx: {i + 1: None for i in idx})


def test_search_that_never_closes_fails():
    """A re-run whose maximum moves to the top re-run point every round (a runner that never settles)
    is refused after max_rounds."""
    base = sweep()
    state = {"n": 0}

    def run(idx):
        state["n"] += 1
        return {i: point(PINS[i], NUM.key(), peak_pin=PINS[i] if i == max(idx) else -99.0) for i in idx}
    with pytest.raises(BenchError, match="did not close"):
        rerun_search(base, read_points(base), run, max_rounds=2)


@pytest.mark.parametrize("dx", [+3.5, +1.0])
def test_compression_later_at_half_step_walks_up(dx):
    """At half step the gain falls later than at the sweep's step, beyond every first re-run point: the
    search walks up the grid until the re-run points bracket the 1 dB point."""
    base = sweep()
    runner, _ = runner_for(gain_drop_at=2.0 + dx)
    conv = convergence(base, NUM, runner, workers=1)
    want = full_at(NUM.half_step(), gain_drop_at=2.0 + dx)
    assert conv["half_step"]["figures"]["op1db_dbm"] == pytest.approx(want["op1db_dbm"], abs=1e-12)
