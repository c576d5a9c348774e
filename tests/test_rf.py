"""Unit tests of agrelle.rf and of the pure parts of the benches (figures, grids, deck text); no
ngspice is run here."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest
import skrf

from agrelle import corners, rf
from agrelle.benches import BenchError, Dut, as_dut, power, sparam

PA_AB_PINS = {"rf_in": "RFIN", "rf_out": "RFOUT", "vcc": "VCC", "ibias": "IBIAS", "gnd": "GND"}   # ce_dut's pins

CE_DUT = Path(__file__).parent / "cases" / "benches" / "ce_dut.cir"

RNG = np.random.default_rng(20240)  # fixed seed


def random_s(n: int) -> np.ndarray:
    return RNG.uniform(0.05, 1.3, (n, 2, 2)) * np.exp(1j * RNG.uniform(-np.pi, np.pi, (n, 2, 2)))


# ---------------------------------------------------------------- units

def test_dbm_roundtrip_and_source_amplitude():
    assert rf.dbm_to_w(0.0) == pytest.approx(1e-3)
    assert rf.dbm_to_w(30.0) == pytest.approx(1.0)
    assert rf.w_to_dbm(2e-3) == pytest.approx(3.0103, abs=1e-4)
    a = rf.source_amplitude(1e-3, 50.0)
    assert a == pytest.approx(np.sqrt(0.4))
    # a matched 50-ohm load sees half the open-circuit amplitude and the available power
    assert (a / 2) ** 2 / (2 * 50.0) == pytest.approx(1e-3)
    with pytest.raises(rf.RFError):
        rf.w_to_dbm(0.0)


def test_s_from_z():
    assert rf.s_from_z(50.0) == 0
    assert rf.s_from_z(25.0) == pytest.approx(-1 / 3)


# ---------------------------------------------------------------- stability

def test_k_matches_scikit_rf_on_random_data():
    s = random_s(300)
    f = np.linspace(1e9, 100e9, s.shape[0])
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)
    ours = rf.stability(s)
    np.testing.assert_allclose(ours["K"], net.stability, rtol=1e-10)


def test_mu_criterion_equivalent_to_k_and_delta():
    # Edwards-Sinsky: mu > 1  <=>  K > 1 and |Delta| < 1 (same for mu')
    s = random_s(4000) * 0.8
    st = rf.stability(s)
    rollett = (st["K"] > 1) & (st["delta_abs"] < 1)
    assert rollett.any() and (~rollett).any()
    np.testing.assert_array_equal(st["mu"] > 1, rollett)
    np.testing.assert_array_equal(st["mu_prime"] > 1, rollett)


def test_stability_known_values():
    # unilateral-ish matched amplifier: S11 = S22 = 0, S21 = 2, S12 = 0.1 -> Delta = -0.2, K = 1.04/0.4
    s = np.array([[0, 0.1], [2, 0]], dtype=complex)
    st = rf.stability(s)
    assert st["delta_abs"][0] == pytest.approx(0.2)
    assert st["K"][0] == pytest.approx((1 + 0.04) / 0.4)
    assert st["mu"][0] == pytest.approx(1 / (0 + 0.2))


def test_stability_rejects_bad_input():
    with pytest.raises(rf.RFError):
        rf.stability(np.full((3, 2, 2), np.nan))
    with pytest.raises(rf.RFError):
        rf.stability(np.zeros((3, 3, 3)))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_case_over_frequency_both_orders(reverse):
    f = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    k = np.array([3.0, 1.2, 0.7, 2.0, 0.9])      # unequal, minimum inside
    d = np.array([0.1, 0.5, 0.3, 0.95, 0.2])
    if reverse:
        f, k, d = f[::-1], k[::-1], d[::-1]
    assert rf.extreme_over(f, k, "min") == (0.7, 3e9)
    assert rf.extreme_over(f, d, "max") == (0.95, 4e9)
    # minimum at an end of the array, in either order
    k2 = np.array([0.5, 1.2, 0.7, 2.0, 0.9])
    f2 = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    if reverse:
        f2, k2 = f2[::-1], k2[::-1]
    assert rf.extreme_over(f2, k2, "min") == (0.5, 1e9)


@pytest.mark.parametrize("order", [("typ", "slow", "fast"), ("fast", "slow", "typ")])
def test_worst_case_over_corners_both_orders(order):
    vals = {"typ": {"k_min": 1.8}, "slow": {"k_min": 1.1}, "fast": {"k_min": 2.5}}
    res = {c: vals[c] for c in order}
    assert rf.worst_over_corners(res, "k_min", "min") == (1.1, "slow")
    assert rf.worst_over_corners(res, "k_min", "max") == (2.5, "fast")


# ---------------------------------------------------------------- Fourier

def synth(f0=28e9, n_per=5, m=64, t0=0.0):
    t = t0 + np.arange(n_per * m) / (m * f0)
    w = 2 * np.pi * f0
    x = 0.3 + 1.5 * np.cos(w * (t - t0) + 0.4) + 0.2 * np.cos(2 * w * (t - t0) - 1.0) + 0.05 * np.sin(3 * w * (t - t0))
    return t, x


def test_harmonics_known_signal_and_parseval():
    t, x = synth(t0=15 / 28e9)
    h = rf.harmonics(t, x, 28e9)
    assert h[0] == pytest.approx(0.3)
    assert h[1] == pytest.approx(1.5 * np.exp(0.4j))
    assert h[2] == pytest.approx(0.2 * np.exp(-1.0j))
    assert abs(h[3]) == pytest.approx(0.05)
    assert rf.dft_at(t, x, 28e9) == pytest.approx(h[1])
    # mean square = DC^2 + sum |a_h|^2 / 2
    assert np.mean(x ** 2) == pytest.approx(h[0].real ** 2 + np.sum(np.abs(h[1:]) ** 2) / 2)


def test_harmonics_refuses_partial_periods_and_nonuniform_time():
    t, x = synth()
    with pytest.raises(rf.RFError):
        rf.harmonics(t[:-10], x[:-10], 28e9)
    t2 = t.copy()
    t2[5] += 0.3 * (t[1] - t[0])
    with pytest.raises(rf.RFError):
        rf.harmonics(t2, x, 28e9)


def test_time_mean_nonuniform():
    f0 = 28e9
    t = np.sort(np.concatenate(([0.0, 3 / f0], RNG.uniform(0, 3 / f0, 5000))))
    y = np.sin(2 * np.pi * f0 * t) ** 2
    assert rf.time_mean(t, y, 1 / f0, 3 / f0) == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(rf.RFError):
        rf.time_mean(t, y, 0.0, 4 / f0)


# ---------------------------------------------------------------- compression point

def test_op1db_crossing_between_points():
    pin = np.arange(-10.0, 0.0, 1.0)
    gain = np.array([10.0, 10.0, 9.95, 9.8, 9.5, 8.6, 7.9, 7.0, 6.5, 6.0])
    ip1, op1 = power.compression_point(pin, gain, 10.0, 1.0)
    # target 9.0 lies between Pin -6 (9.5) and -5 (8.6): frac 0.5/0.9
    assert ip1 == pytest.approx(-6 + 0.5 / 0.9)
    assert op1 == pytest.approx(ip1 + 9.0)


def test_op1db_exact_at_point_and_with_gain_expansion():
    pin = np.array([-20.0, -18.0, -16.0, -14.0])
    gain = np.array([12.0, 12.4, 11.0, 9.0])   # expansion, then exactly -1 dB at -16
    assert power.compression_point(pin, gain, 12.0) == (-16.0, -16.0 + 11.0)


def test_op1db_not_reached_or_bad_input_raises():
    with pytest.raises(BenchError):
        power.compression_point([-10.0, -9.0, -8.0], [10.0, 9.9, 9.5], 10.0)
    with pytest.raises(BenchError):
        power.compression_point([-10.0, -11.0], [10.0, 8.0], 10.0)


# ---------------------------------------------------------------- corners and grids

def test_corner_table_exact():
    """The kit's sections and temperatures; the HBT lines name the qco = 0 copy (absolute path) by default
    and the kit's own cornerHBT.lib when asked for the model as issued."""
    from agrelle import models
    assert corners.deck_lines("typ", hbt="kit") == (
        ".lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"
        ".lib cornerMOSlv.lib mos_tt\n.temp 27\n")
    assert corners.deck_lines("typ") == (
        f".lib {models.hbt_corner_lib()} hbt_typ\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"
        ".lib cornerMOSlv.lib mos_tt\n.temp 27\n")
    assert models.hbt_corner_lib().is_absolute()
    with pytest.raises(ValueError):
        corners.deck_lines("typ", hbt="nokit")
    s, f = corners.get("slow"), corners.get("fast")
    assert [x for _, x in s.libs] == ["hbt_wcs", "res_wcs", "cap_wcs", "mos_ss"]
    assert (s.temp, s.vcc(1.5)) == (85.0, pytest.approx(1.425))
    assert [x for _, x in f.libs] == ["hbt_bcs", "res_bcs", "cap_bcs", "mos_ff"]
    assert (f.temp, f.vcc(1.5)) == (-40.0, pytest.approx(1.575))
    with pytest.raises(KeyError):
        corners.get("nokit")


def test_temperature_read_back_from_log():
    corners.check_temp_in_log("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", "fast")
    with pytest.raises(RuntimeError):
        corners.check_temp_in_log("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "slow")
    with pytest.raises(RuntimeError):
        corners.check_temp_in_log("no analysis here", "typ")


def test_frequency_grid():
    g = sparam.freq_grid()
    assert g.size == 397 and g[0] == 1e9 and g[-1] == 100e9
    assert np.max(np.diff(g)) <= 0.25e9 + 1
    assert np.min(np.abs(g - 28e9)) == 0
    with pytest.raises(BenchError):
        sparam.freq_grid(1e9, 100e9, 0.4e9)          # not a whole number of steps
    with pytest.raises(BenchError):
        sparam.freq_grid(1e9, 100e9, 0.22e9)         # 450 steps, but 28 GHz falls between
    with pytest.raises(BenchError):
        sparam.freq_grid(1.1e9, 100.1e9, 0.25e9)     # 28 GHz not on grid


# ---------------------------------------------------------------- deck text

def test_bench_decks_write_binary_raw_files_and_quit():
    dut = Dut(CE_DUT, "ce_dut", PA_AB_PINS)
    c = corners.get("typ")
    decks = {"sp": sparam.sp_deck(dut, c, 1.5, 5e-4, sparam.freq_grid()),
             "ac": sparam.ac_deck(dut, c, 1.5, 5e-4, 28e9),
             "tran": power.point_deck(dut, c, 1.5, 5e-4, -10.0, 28e9, 15, 5, 64, "col", 50.0, 50.0)}
    for name, deck in decks.items():
        assert "wrdata" not in deck, name
        assert "\nX1 in out vcc ib 0 ce_dut\n" in deck, name
        body = deck[deck.index(".control\n"):]
        assert body.startswith(".control\nset filetype=binary\n"), name
        # quit ends ngspice before the second pass that spicelib's `-r <deck>.raw` would start
        assert body.endswith("\nquit\n.endc\n.end\n"), name
    assert "\nwrite sp_data.raw S_1_1 S_1_2 S_2_1 S_2_2\n" in decks["sp"]
    assert "\nwrite zin_data.raw v(in) i(vs) v(out)\n" in decks["ac"]
    t = decks["tran"]
    vecs = " ".join(power.RAW_VECS + ["v(x1.col)"])
    assert t.count(f"\nwrite tran_data.raw {vecs}\n") == 2
    assert t.index("run\n") < t.index("write") < t.index("linearize") < t.index("set appendwrite") \
        < t.rindex("write")


def test_dut_from_tuples():
    with pytest.raises(BenchError, match="never assumed"):
        as_dut((CE_DUT, "ce_dut"))
    other = {**PA_AB_PINS, "rf_in": "RFOUT", "rf_out": "RFIN"}
    assert as_dut((CE_DUT, "ce_dut", other)).instance_line() == "X1 out in vcc ib 0 ce_dut"
    with pytest.raises(BenchError, match="does not exist"):
        Dut(CE_DUT.with_name("none.cir"), "ce_dut", PA_AB_PINS)
