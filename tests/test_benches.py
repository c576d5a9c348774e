"""Bench tests on the bench test DUTs in tests/cases/benches/, typ corner only.

What runs: the S-parameter bench (one `.sp` + one `.ac` run) on ce_dut.cir, on ce_dut_pins.cir (the
same circuit with other pin names in another order) and on two copies of it with two ports swapped
in the subcircuit line; one power sweep at 28 GHz on ce_dut_fastbias.cir (ce_dut with a faster bias node;
ce_dut.cir itself is shown to fail the settling cap when driven hard) (its plan: 2 dB, then 0.5 dB, then
1 dB steps until the output stops rising, 3 points at a time) with its convergence re-runs; single
transient points on each pin-order variant; one deck with a typed (wrong) pin order;
and error paths. What does not: the slow and fast corners (the corner table and the temperature
read-back are unit-tested in test_rf.py). The runner and the raw reader on their own are tested in
test_ngspice_run.py and test_ngspice_raw.py.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest
import skrf

from agrelle import circuit, corners, ngspice, rf
from agrelle.benches import BenchError, Dut, power, read_results, sparam
from agrelle.paths import KitError, run_dir

CASES = Path(__file__).parent / "cases" / "benches"
PINS = {"rf_in": "RFIN", "rf_out": "RFOUT", "vcc": "VCC", "ibias": "IBIAS", "gnd": "GND"}
DUT = Dut(CASES / "ce_dut.cir", "ce_dut", PINS)
# the power sweep runs on a copy whose bias settles within the bench's cap (its file says why)
DUT_FAST = Dut(CASES / "ce_dut_fastbias.cir", "ce_dut_fastbias", PINS)
VCC, IBIAS = 1.5, 0.5e-3
# ce_dut_pins.cir: subcircuit line `.subckt ce_pins VSS IREF OUT IN VDD`
PIN_FILE = CASES / "ce_dut_pins.cir"
PIN_MAP = {"rf_in": "IN", "rf_out": "OUT", "vcc": "VDD", "ibias": "IREF", "gnd": "VSS"}
ROLE_NODE = {"IN": "in", "OUT": "out", "VDD": "vcc", "IREF": "ib", "VSS": "0"}   # pin -> bench node
SWAPS = [("IN", "OUT"), ("IREF", "VDD")]


# The benches need PDK=ihp-sg13g2 (the shell default may name another kit); PDK_ROOT
# must come from the environment: without it kit_root() raises and these tests fail.
@pytest.fixture(autouse=True)
def _kit_env(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture(scope="module")
def sp():
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("PDK", "ihp-sg13g2")
        yield sparam.run_sparam(DUT, "typ", vcc=VCC, ibias=IBIAS, tag="test_sparam")


@pytest.fixture(scope="module")
def sweep():
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("PDK", "ihp-sg13g2")
        yield power.power_sweep(DUT_FAST, "typ", vcc=VCC, ibias=IBIAS, tag="test_power", workers=3)


@pytest.fixture(scope="module")
def sp_fast():
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("PDK", "ihp-sg13g2")
        yield sparam.run_sparam(DUT_FAST, "typ", vcc=VCC, ibias=IBIAS, tag="test_sparam_fast")


# ---------------------------------------------------------------- S-parameters

def test_touchstone_grid(sp):
    net = skrf.Network(str(sp["touchstone"]))
    f = net.f
    assert f[0] == pytest.approx(1e9) and f[-1] == pytest.approx(100e9)
    assert np.max(np.diff(f)) <= 0.25e9 * (1 + 1e-9)
    assert np.min(np.abs(f - 28e9)) < 1.0
    assert np.all(net.z0 == 50)
    np.testing.assert_allclose(net.s, sp["s"], atol=1e-9)


def test_k_own_vs_scikit_rf(sp):
    net = skrf.Network(str(sp["touchstone"]))
    np.testing.assert_allclose(sp["K"], net.stability, rtol=1e-6)
    k_min, f_min = rf.extreme_over(net.f, net.stability, "min")
    assert k_min == pytest.approx(sp["k_min"], rel=1e-6)
    assert f_min == pytest.approx(sp["k_min_freq"])


def test_s11_sp_vs_zin_ac(sp):
    s11_db_from_z = float(rf.db20(rf.s_from_z(sp["zin_f0"])))
    assert abs(s11_db_from_z - sp["s11_db_f0"]) <= 0.3
    assert abs(sp["s11_from_zin_f0"] - sp["s11_f0"]) < 0.01
    assert abs(sp["s21_check_db"]) <= 0.3


def test_sparam_report_is_finite(sp):
    for k in ("s11_db_f0", "s21_db_f0", "k_min", "delta_abs_max", "mu_min", "mu_prime_min"):
        assert np.isfinite(sp[k]), k
    assert sp["K"].shape == sp["freq"].shape == sp["mu"].shape
    # this test DUT is not unconditionally stable (its own doc says so); mu < 1 somewhere
    assert sp["mu_min"] < 1 and not sp["unconditionally_stable"]


# ---------------------------------------------------------------- power sweep

def test_s21_vs_low_drive_gain(sp_fast, sweep):
    assert abs(sweep["gain_ss_db"] - sp_fast["s21_db_f0"]) <= 0.5
    assert not sweep["flags"], sweep["flags"]


def test_sweep_reaches_compression_and_figures(sweep):
    assert sweep["compression_top_db"] >= 3.0
    t = sweep["table"]
    pin = [p["pin_dbm"] for p in t]
    gain = [p["gain_db"] for p in t]
    assert pin[0] == -20.0 and pin[1] == -18.0            # coarse 2 dB steps at small signal
    ip1, op1 = power.compression_point(pin, gain, sweep["gain_ss_db"])
    assert (ip1, op1) == (sweep["ip1db_dbm"], sweep["op1db_dbm"])
    for drop in (1.0, 3.0):                                # at most 0.5 dB between the points read
        i, j = power.bracket(pin, gain, gain[0], drop)
        assert pin[j] - pin[i] <= power.FINE_DB + 1e-9
    # driven until the output stops rising: the 1 dB step that ends at the stop Pin adds less than 0.05 dB
    assert sweep["psat_reached"]
    k = pin.index(sweep["stop_pin_dbm"])
    assert pin[k] - pin[k - 1] == pytest.approx(power.SAT_DB)
    assert t[k]["pout_dbm"] - t[k - 1]["pout_dbm"] < power.STOP_RISE_DB
    assert all(b["pout_dbm"] - a["pout_dbm"] >= power.STOP_RISE_DB for a, b in zip(t[:k], t[1:k])
               if b["pin_dbm"] - a["pin_dbm"] >= power.SAT_DB - 1e-9 and gain[0] - a["gain_db"] >= 3.0)
    assert sweep["psat_dbm"] == max(p["pout_dbm"] for p in t) >= sweep["p3db_dbm"] >= sweep["op1db_dbm"]
    assert sweep["vce_peak_v"] == max(p["vce_peak_v"] for p in t) > VCC
    assert 0 < sweep["pae_peak_pct"] < 100
    assert all(p["pdc_w"] > 0 for p in t)
    assert all(p["periods_run"] in (40, 80, 160) for p in t)


def test_sweep_convergence_reruns(sweep):
    """The points the figures are read from were run again with RELTOL/10 and twice the periods, and with
    half the step cap; every figure carries both and whether it converged."""
    c = sweep["convergence"]
    assert set(c["converged"]) == set(power.CONVERGENCE_LIMITS)
    for name, n in (("tight", sweep["numerics"].tighter()), ("half_step", sweep["numerics"].half_step())):
        assert c[name]["numerics"] == n.text()
        for k in power.CONVERGENCE_LIMITS:
            assert c[name]["moves"][k] == pytest.approx(c[name]["figures"][k] - sweep[k])
    assert sweep["numerics"].tighter().reltol == pytest.approx(sweep["numerics"].reltol / 10)
    assert sweep["numerics"].half_step().steps_per_period == 2 * sweep["numerics"].steps_per_period


def test_fft_pout_vs_time_domain(sweep):
    for p in sweep["table"]:
        assert p["pout_harmonic_sum_w"] == pytest.approx(p["pout_time_domain_w"], rel=0.01)
        assert p["pdc_w"] == pytest.approx(p["pdc_time_domain_w"], rel=0.01)
        assert p["pout_w"] <= p["pout_harmonic_sum_w"]


def test_power_sweep_point_limit_fails():
    with pytest.raises(BenchError, match="no 3 dB of compression"):
        power.power_sweep(DUT, "typ", vcc=VCC, ibias=IBIAS, tag="test_power_limit",
                          max_points=4, workers=2, check=False)


def test_slow_bias_dut_is_not_settled_by_the_cap():
    """ce_dut.cir's bias node settles through 2 kohm and 2 pF (4 ns, about 112 periods): driven hard
    (Pin 11 dBm) its last two windows still differ by more than 0.5 % in PDC at 160 periods, and the
    bench fails the point rather than use it."""
    with pytest.raises(BenchError, match="not settled within the cap of 160 periods"):
        power.run_point(DUT, "typ", vcc=VCC, ibias=IBIAS, pin_dbm=11.0, index=0, tag="test_power_slowbias")


def test_point_not_settled_by_the_cap_fails(monkeypatch):
    """Past the cap of periods a point fails; it is never used as it is."""
    monkeypatch.setattr(power, "settled", lambda *a, **k: False)
    num = power.Numerics(min_periods=10, cap_periods=20)
    with pytest.raises(BenchError, match="not settled within the cap of 20 periods"):
        power.run_point(DUT, "typ", vcc=VCC, ibias=IBIAS, pin_dbm=-20, index=0, num=num,
                        tag="test_power_cap")


@pytest.mark.parametrize("d_db,d_pdc,ok", [
    (0.0199, 0.0, True), (-0.0199, 0.0, True), (0.0201, 0.0, False), (-0.0201, 0.0, False),
    (0.0, 0.00499, True), (0.0, -0.00499, True), (0.0, 0.00501, False), (0.0, -0.00501, False),
    (0.0201, 0.00501, False)])
def test_stop_rule_limits_each_side(d_db, d_pdc, ok):
    """Two windows agree within 0.02 dB in Pout and 0.5 % in PDC: just inside passes, just past fails,
    on each side and for each term."""
    num = power.Numerics()
    pa, pdc_b = 0.05, 0.08
    pb = pa * 10 ** (d_db / 10)
    pdc_a = pdc_b * (1 - d_pdc) if d_pdc else pdc_b
    assert power.settled(pa, pdc_a, pb, pdc_b, num) is ok
    assert power.settled(0.0, pdc_a, pb, pdc_b, num) is False


def test_power_bench_wrong_collector_node_fails():
    # ngspice prints "vector x1.nosuchnode is not available", "Error during 'write'" and "Error: no
    # such vector" (linearize) and exits 0: the runner must raise
    with pytest.raises(ngspice.SimError, match="not available.*no such vector"):
        power.run_point(DUT, "typ", vcc=VCC, ibias=IBIAS, pin_dbm=-20, index=0,
                        col_node="nosuchnode", tag="test_power_badnode", num=power.Numerics(min_periods=10))


def test_wrong_kit_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError):
        sparam.run_sparam(DUT, "typ", vcc=VCC, ibias=IBIAS, tag="test_nokit")


# ---------------------------------------------------------------- analyse_point without ngspice

def _synthetic_point(f0=28e9, settle=15, periods=5, m=64, a_out=0.4, i0=0.01, vib=0.85):
    T = 1 / f0
    w = 2 * np.pi * f0
    t_lin = np.arange((settle + periods) * m + 1) * T / m
    rng = np.random.default_rng(7)
    t_raw = np.sort(np.concatenate((t_lin[::2], rng.uniform(0, t_lin[-1], 4000))))

    def wave(t):
        return {
            "v(out)": a_out * np.cos(w * t) + 0.05 * np.cos(2 * w * t + 0.3),
            "v(vcc)": np.full_like(t, 1.5),
            "i(vcc)": -(i0 + 0.004 * np.cos(w * t) + 0.002 * np.cos(2 * w * t)),
            "v(ib)": vib + 0.01 * np.cos(w * t),
            "v(in)": 0.05 * np.cos(w * t),
            "i(vs)": -0.001 * np.cos(w * t),
            "v(x1.col)": 1.5 + 0.9 * np.cos(w * t),
        }
    kw = dict(pin_dbm=-10.0, f0=f0, ibias=0.5e-3, settle_periods=settle, periods=periods,
              samples_per_period=m, col_key="v(x1.col)")
    return t_raw, wave(t_raw), t_lin, wave(t_lin), kw


def test_analyse_point_synthetic_values():
    t_raw, raw, t_lin, lin, kw = _synthetic_point()
    r = power.analyse_point(t_raw, raw, t_lin, lin, **kw)
    assert r["pout_w"] == pytest.approx(0.4 ** 2 / 100, rel=1e-9)
    assert r["pdc_w"] == pytest.approx(1.5 * 0.01 + 0.5e-3 * 0.85, rel=1e-9)
    assert r["pin_delivered_dbm"] == pytest.approx(float(rf.w_to_dbm(0.5 * 0.05 * 0.001)), abs=1e-6)
    assert r["vce_peak_v"] == pytest.approx(2.4, abs=1e-3)
    assert r["pae_pct"] == pytest.approx(100 * (r["pout_w"] - 1e-4) / r["pdc_w"])


@pytest.mark.parametrize("vec,scale", [("v(out)", np.sqrt(2)), ("i(vcc)", 2.0), ("v(out)", np.sqrt(0.5))])
def test_analyse_point_catches_factor_two(vec, scale):
    t_raw, raw, t_lin, lin, kw = _synthetic_point()
    raw[vec] = raw[vec] * scale
    with pytest.raises(BenchError, match="disagree"):
        power.analyse_point(t_raw, raw, t_lin, lin, **kw)


# ---------------------------------------------------------------- raw files of the benches

def test_bench_raw_files_damaged_or_short_fail(sp, sweep, tmp_path):
    """read_results turns every refusal of read_raw into BenchError, on the benches' own files."""
    blob = (sp["run_dirs"][0] / "sp_data.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-16])
    with pytest.raises(BenchError, match="truncated"):
        read_results(tmp_path / "cut.raw", sparam.S_NAMES, plots=1)
    with pytest.raises(BenchError, match="no vector S_3_1"):
        read_results(sp["run_dirs"][0] / "sp_data.raw", sparam.S_NAMES + ["S_3_1"], plots=1)
    tran = sweep["table"][0]["run_dir"] / "tran_data.raw"
    with pytest.raises(BenchError, match="2 plots"):
        read_results(tran, power.RAW_VECS, plots=1)
    native, uniform = read_results(tran, power.RAW_VECS + ["v(x1.col)"], plots=2)
    assert (native.name, uniform.name) == ("Transient Analysis", "Transient Analysis (linearized)")
    assert not native.is_complex and not uniform.is_complex
    assert uniform.npoints == 40 * 64 + 1 and native.npoints > uniform.npoints
    np.testing.assert_allclose(np.diff(uniform.scale), 1 / 28e9 / 64, rtol=1e-6)


# ---------------------------------------------------------------- pin order from the subcircuit line

def swapped_copy(folder: Path, a: str, b: str, extra: str = "") -> Path:
    """A copy of ce_dut_pins.cir with pins a and b swapped on its .subckt line (and `extra` pins
    appended); every other line is the same (checked)."""
    lines = PIN_FILE.read_text().splitlines()
    k = [i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    assert len(k) == 1
    t = lines[k[0]].split()
    i, j = t.index(a), t.index(b)
    t[i], t[j] = t[j], t[i]
    new = lines[:k[0]] + [" ".join(t + extra.split())] + lines[k[0] + 1:]
    assert sum(x != y for x, y in zip(lines, new)) == 1 and len(new) == len(lines)
    p = folder / f"ce_dut_pins_{a}_{b}{'_' + extra if extra else ''}.cir"
    p.write_text("\n".join(new) + "\n")
    return p


@pytest.fixture(scope="module")
def pin_duts():
    """The pin-order DUT and its swapped copies (in a run folder of the build)."""
    folder = run_dir("tests", "pin_order")
    out = {"as written": Dut(PIN_FILE, "ce_pins", PIN_MAP)}
    for a, b in SWAPS:
        out[f"{a}<->{b}"] = Dut(swapped_copy(folder, a, b), "ce_pins", PIN_MAP)
    return out


def _decks(dut: Dut) -> dict:
    c = corners.get("typ")
    return {"sp": sparam.sp_deck(dut, c, VCC, IBIAS, sparam.freq_grid()),
            "ac": sparam.ac_deck(dut, c, VCC, IBIAS, 28e9),
            "tran": power.point_deck(dut, c, VCC, IBIAS, -10.0, 28e9, 15, 5, 64, "col", 50.0, 50.0)}


def _x1(deck: str) -> list[str]:
    (line,) = [ln for ln in deck.splitlines() if ln.startswith("X1 ")]
    return line.split()


def test_decks_follow_the_subcircuit_line(pin_duts):
    ref = _decks(pin_duts["as written"])
    for name, dut in pin_duts.items():
        pins = circuit.subckt_pins(dut.include.read_text(), "ce_pins")
        for kind, deck in _decks(dut).items():
            x1 = _x1(deck)
            assert x1[-1] == "ce_pins" and len(x1) == len(pins) + 2
            # the node on each position of X1 is the bench node of the pin on that position of the
            # .subckt line: the same node reaches the same pin (so the same internal net) in every copy
            assert dict(zip(pins, x1[1:-1])) == ROLE_NODE, (name, kind)
            if name != "as written":
                assert x1 != _x1(ref[kind]), (name, kind)      # the line did change with the swap
                other = [ln for ln in deck.splitlines() if not ln.startswith(("X1 ", ".include"))]
                assert other == [ln for ln in ref[kind].splitlines()
                                 if not ln.startswith(("X1 ", ".include"))]
    assert _x1(ref["sp"])[1:-1] == ["0", "ib", "out", "in", "vcc"]


@pytest.fixture(scope="module")
def pin_results(pin_duts):
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("PDK", "ihp-sg13g2")
        res = {}
        for k, (name, dut) in enumerate(pin_duts.items()):
            s = sparam.run_sparam(dut, "typ", vcc=VCC, ibias=IBIAS, tag=f"test_pins_{k}")
            pts = [power.run_point(dut, "typ", vcc=VCC, ibias=IBIAS, pin_dbm=p, index=i,
                                   tag=f"test_pins_{k}") for i, p in enumerate((-20.0, 0.0))]
            res[name] = (s, pts)
        yield res


def test_swapped_copies_simulate_the_same(pin_results, sp):
    s0, p0 = pin_results["as written"]
    # the pin-order DUT is ce_dut with other pin names in another order: the same figures
    np.testing.assert_allclose(s0["s"], sp["s"], rtol=0, atol=1e-9)
    for name, (s, pts) in pin_results.items():
        np.testing.assert_allclose(s["s"], s0["s"], rtol=0, atol=1e-9, err_msg=name)
        assert s["s21_db_f0"] == pytest.approx(s0["s21_db_f0"], abs=1e-6)
        for a, b in zip(pts, p0):
            for key in ("gain_db", "pout_dbm", "pdc_w", "pae_pct", "vce_peak_v"):
                assert a[key] == pytest.approx(b[key], rel=1e-6, abs=1e-9), (name, a["pin_dbm"], key)
    assert p0[1]["gain_db"] < p0[0]["gain_db"] - 0.05     # the 0 dBm point is a large-signal point


def test_typed_pin_order_would_be_caught(pin_duts, pin_results):
    """The swap is not a no-op: the deck of the file as written (its X1 line typed for that order) run
    on the copy with IN and OUT swapped drives the amplifier backwards, S21 far from the right one."""
    good = pin_results["as written"][0]
    deck = _decks(pin_duts["as written"])["sp"].replace(
        str(pin_duts["as written"].include), str(pin_duts["IN<->OUT"].include))
    assert str(pin_duts["IN<->OUT"].include) in deck
    rd = run_dir("tests", "pin_order_typed")
    ngspice.run(deck, rd, "sp", outputs=("sp_data.raw",))
    (pl,) = ngspice.read_raw(rd / "sp_data.raw", names=sparam.S_NAMES, plots=1)
    i0 = sparam.grid_index(pl.scale, 28e9)
    s21_typed = float(rf.db20(pl.vec("S_2_1")[i0]))
    assert abs(s21_typed - good["s21_db_f0"]) > 10.0
    assert s21_typed == pytest.approx(good["s12_db_f0"], abs=1e-6)   # it is the reverse gain


def test_subckt_pin_missing_from_the_map_fails_naming_it(tmp_path):
    extra = swapped_copy(tmp_path, "IN", "IN", extra="SUBX")
    with pytest.raises(BenchError, match="SUBX"):
        Dut(extra, "ce_pins", PIN_MAP)


def test_map_pin_missing_from_the_subckt_fails_naming_it():
    with pytest.raises(BenchError, match="VCCX"):
        Dut(PIN_FILE, "ce_pins", {**PIN_MAP, "vcc": "VCCX"})
    with pytest.raises(BenchError, match="pins it lacks: \\['VCCX'\\]"):
        Dut(PIN_FILE, "ce_pins", {**PIN_MAP, "vcc": "VCCX"})


def test_bad_pin_maps_fail():
    with pytest.raises(BenchError, match="roles without a pin \\['gnd'\\]"):
        Dut(PIN_FILE, "ce_pins", {k: v for k, v in PIN_MAP.items() if k != "gnd"})
    with pytest.raises(BenchError, match="unknown roles \\['sub'\\]"):
        Dut(PIN_FILE, "ce_pins", {**PIN_MAP, "sub": "VSS"})
    with pytest.raises(BenchError, match="both name pin VDD"):
        Dut(PIN_FILE, "ce_pins", {**PIN_MAP, "ibias": "VDD"})
    with pytest.raises(BenchError, match="0 subcircuit lines"):
        Dut(PIN_FILE, "ce_nosuch", PIN_MAP)
