"""Single-tone power sweep at f0 by transient analysis (ngspice 45 has no harmonic balance).

One ngspice process per input-power point, each in its own run folder
build/benches/<tag>/<corner>/pinNNN, at most 3 at a time, one thread each.

Per point: source `VS src 0 sin(0 A f0)` behind `RS` 50 ohm into RFIN, A = sqrt(8*50*Pavail)
so Pin is the available power of the source; RFOUT loaded by `RL` 50 ohm (the DUT carries
its own output DC block). `.options reltol=...` and `.tran tstep tstop 0 tmax` with tstep =
T/samples_per_period (the output grid) and tmax = T/steps_per_period (the time-step cap); the run covers
whole periods from the DC operating point. ngspice writes the native time points as the first plot of
the binary raw file tran_data.raw, then `linearize` puts the same vectors on the uniform tstep grid and
`write` (with `set appendwrite`) adds them as its second plot; read_raw reads both (exactly two plots,
every vector named, no NaN/inf).

Settling (Numerics): by count of periods with a stop rule. A point first runs min_periods (40) periods;
the last two windows of 5 periods must agree within 0.02 dB in Pout and 0.5 % in PDC; otherwise it is
run again twice as long, up to cap_periods (160); past the cap the point fails (BenchError). The
figures of a point come from its last window.

Figures of a point:
  Pout  = fundamental power in RL, |V1|^2/(2 RL), from the FFT of v(out) over the window
  PDC   = VCC * mean(-i(VCC)) + IBIAS * mean(v(ib)) (every supply), means from FFT bin 0
  gain  = Pout/Pavail (transducer gain, 50-ohm source and load), PAE = (Pout-Pavail)/PDC
  Vce_peak = the greatest over the output devices of max(v(collector) - v(emitter)) over the window
           on the native time points, at the devices' own terminals (vce_pairs; after extraction the
           emitter terminal is not ground)
  Pin_del = power actually delivered into RFIN at f0 (must not exceed Pavail)
Independent checks (raise BenchError beyond rel. tolerance `tol`, default 1 %):
  sum of harmonic powers (FFT, uniform grid) == mean(v(out)^2)/RL (trapezoid, native points)
  PDC from FFT DC bins (uniform grid) == mean(v*i) of both supplies (trapezoid, native points)
  the fundamental from numpy's FFT == a direct DFT sum at f0
Self-heating: the kit default selft=1 is left on every npn13G2.

Sweep (power_sweep): 2 dB steps from -20 dBm while the gain is within 0.25 dB of the first point's,
0.5 dB steps until 3 dB of compression, then 1 dB steps until one step adds less than 0.05 dB of
output; the points around OP1dB and P3dB are made at most 0.5 dB apart. Psat is the greatest Pout of
the sweep, P3dB the output 3 dB into compression, the collector peak the greatest over every point.
Convergence (convergence): the points the figures are read from are run again with RELTOL ten times
tighter and twice the periods, and with half the time-step cap; each re-run is widened (rerun_search)
until every figure of it is read from, and bracketed by, points all run with its numerics, and its
figures come from those points alone (sweep_figures refuses a table that mixes numerics); each
figure's moves are compared with CONVERGENCE_LIMITS (0.05 dB, 0.5 PAE points, 0.05 V).
The npn13G2 model is the kit's with qco = 0 (agrelle.models says why).
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import astuple, dataclass, replace

import numpy as np

from .. import corners as _corners
from .. import ngspice, rf
from ..paths import run_dir
from . import BenchError, as_dut, header, read_results
from .sweepfigs import (CONVERGENCE_LIMITS, FIGURE_AT, GREATEST_KEYS, NEAR_TARGET_DB,  # noqa: F401 (re-exported)
                        bracket, compression_point, convergence, format_convergence, read_points, rerun_search,
                        sweep_figures, widen)

MAX_WORKERS = 3  # parallel ngspice processes allowed on the shared machine

RAW_VECS = ["v(out)", "v(vcc)", "i(vcc)", "v(ib)", "v(in)", "i(vs)"]


def probe_vectors(vce_pairs) -> list[str]:
    """The node-voltage vectors the collector-emitter probes need (ground is not a vector)."""
    out = []
    for pair in vce_pairs:
        for n in pair:
            v = f"v({n})"
            if n != "0" and v not in out:
                out.append(v)
    return out


def point_deck(dut, corner, vcc: float, ibias: float, pin_dbm: float, f0: float,
               settle_periods: int, periods: int, samples_per_period: int,
               col_node: str, rs: float, rl: float, reltol: float = 1e-4,
               steps_per_period: int = 128, vce_pairs=None) -> str:
    """One transient point. vce_pairs: (collector node, emitter node[, base node]) of each output device as
    the bench sees them (x1.<path>.<node>, or 0); default: (x1.<col_node>, 0)."""
    period = 1.0 / f0
    tstep = period / samples_per_period
    tmax = period / steps_per_period
    tstop = (settle_periods + periods) * period
    amp = rf.source_amplitude(float(rf.dbm_to_w(pin_dbm)), rs)
    vecs = " ".join(RAW_VECS + probe_vectors(vce_pairs or [(f"x1.{col_node}", "0")]))
    return (
        header(f"agrelle power bench point Pin={pin_dbm:g} dBm available", dut, corner, vcc, ibias)
        + f"VS src 0 dc 0 sin(0 {amp:.12g} {f0:.12g} 0 0 0)\n"
        + f"RS src in {rs:.9g}\n"
        + f"RL out 0 {rl:.9g}\n"
        + f".options reltol={reltol:.6g}\n"
        + f".tran {tstep:.15g} {tstop:.15g} 0 {tmax:.15g}\n"
        + ".control\nset filetype=binary\nrun\n"
        + "write tran_data.raw " + vecs + "\n"
        + "linearize " + vecs + "\n"
        + "set appendwrite\n"
        + "write tran_data.raw " + vecs + "\n"
        + "quit\n.endc\n.end\n"
    )


def analyse_point(t_raw, raw: dict, t_lin, lin: dict, *, pin_dbm: float, f0: float, ibias: float,
                  settle_periods: int, periods: int, samples_per_period: int, col_key=None,
                  rs: float = 50.0, rl: float = 50.0, tol: float = 0.01, vce_pairs=None) -> dict:
    """Figures of one point from native (raw) and linearized (lin) waveforms; see module doc."""
    period = 1.0 / f0
    t0, t1 = settle_periods * period, (settle_periods + periods) * period
    i0 = settle_periods * samples_per_period
    i1 = i0 + periods * samples_per_period
    t_lin = np.asarray(t_lin)
    if t_lin.size < i1 or abs(t_lin[i0] - t0) > 1e-3 * period / samples_per_period:
        raise BenchError(f"uniform grid has {t_lin.size} points; window {i0}:{i1} "
                         f"does not start at {t0:.6g} s")
    tw = t_lin[i0:i1]
    hv = rf.harmonics(tw, lin["v(out)"][i0:i1], f0)
    a1_dft = rf.dft_at(tw, lin["v(out)"][i0:i1], f0)
    if abs(a1_dft - hv[1]) > 1e-6 * max(abs(hv[1]), 1e-12):
        raise BenchError("direct DFT and FFT disagree on the fundamental")
    pout = abs(hv[1]) ** 2 / (2 * rl)
    p_harm = hv[0].real ** 2 / rl + float(np.sum(np.abs(hv[1:]) ** 2)) / (2 * rl)
    p_td = rf.time_mean(t_raw, raw["v(out)"] ** 2, t0, t1) / rl

    vcc_dc = rf.harmonics(tw, lin["v(vcc)"][i0:i1], f0)[0].real
    icc_dc = -rf.harmonics(tw, lin["i(vcc)"][i0:i1], f0)[0].real
    vib_dc = rf.harmonics(tw, lin["v(ib)"][i0:i1], f0)[0].real
    pdc_vcc, pdc_ib = vcc_dc * icc_dc, ibias * vib_dc
    pdc = pdc_vcc + pdc_ib
    pdc_td = (rf.time_mean(t_raw, -raw["v(vcc)"] * raw["i(vcc)"], t0, t1)
              + ibias * rf.time_mean(t_raw, raw["v(ib)"], t0, t1))

    for what, a, b in (("output power (harmonic sum vs time-domain v^2/R)", p_harm, p_td),
                       ("PDC (FFT DC bins vs time-domain mean v*i)", pdc, pdc_td)):
        if not (a > 0 and b > 0) or abs(a - b) > tol * max(a, b):
            raise BenchError(f"Pin {pin_dbm:g} dBm: {what} disagree: {a:.6g} W vs {b:.6g} W")

    vin1 = rf.harmonics(tw, lin["v(in)"][i0:i1], f0)[1]
    iin1 = -rf.harmonics(tw, lin["i(vs)"][i0:i1], f0)[1]
    pin_del = 0.5 * (vin1 * np.conj(iin1)).real
    pav = float(rf.dbm_to_w(pin_dbm))
    if pin_del > pav * (1 + tol):
        raise BenchError(f"Pin {pin_dbm:g} dBm: delivered input power {pin_del:.4g} W exceeds "
                         f"the available {pav:.4g} W: source or probe is wrong")
    win = (t_raw >= t0 - 1e-18) & (t_raw <= t1 + 1e-18)
    if not np.any(win):
        raise BenchError("no native time points in the analysed window")
    pairs = vce_pairs or [(col_key[2:-1], "0")]

    def v(n):
        return raw[f"v({n})"][win] if n != "0" else 0.0
    vce_peak = max(float(np.max(v(p[0]) - v(p[1]))) for p in pairs)
    # with a base node given (collector, emitter, base): the greatest base-collector voltage at the terminals
    bases = [p for p in pairs if len(p) > 2]
    vbc_peak = max(float(np.max(v(p[2]) - v(p[0]))) for p in bases) if bases else float("nan")
    pout_dbm = float(rf.w_to_dbm(pout))
    return {
        "pin_dbm": pin_dbm, "pavail_w": pav, "pout_w": pout, "pout_dbm": pout_dbm,
        "gain_db": pout_dbm - pin_dbm, "pdc_w": pdc, "pdc_vcc_w": pdc_vcc, "pdc_ibias_w": pdc_ib,
        "icc_dc_a": icc_dc,
        "pae_pct": 100.0 * (pout - pav) / pdc, "vce_peak_v": vce_peak, "vbc_peak_v": vbc_peak,
        "pin_delivered_dbm": float(rf.w_to_dbm(pin_del)) if pin_del > 0 else float("-inf"),
        "pout_harmonic_sum_w": p_harm, "pout_time_domain_w": p_td, "pdc_time_domain_w": pdc_td,
        "h2_dbc": float(rf.db20(hv[2] / hv[1])) if hv.size > 2 else float("nan"),
    }


@dataclass(frozen=True)
class Numerics:
    """How a transient point is run and when it counts as settled.

    reltol: ngspice RELTOL. steps_per_period: the time-step cap is T/steps_per_period.
    Settling by count of periods with a stop rule: the run is first `min_periods` long; the last two
    windows of `window` periods must agree within `pout_tol_db` in Pout and `pdc_tol` (relative) in
    PDC; if not, the run is repeated twice as long, up to `cap_periods`; past the cap the point fails
    (BenchError), it is never used as it is. The figures come from the last window.
    """
    reltol: float = 1e-5     # 1e-4 left OP1dB moving by up to 0.33 dB at half step (issue 16)
    steps_per_period: int = 128
    min_periods: int = 40
    cap_periods: int = 160
    window: int = 5
    pout_tol_db: float = 0.02
    pdc_tol: float = 0.005

    def tighter(self) -> "Numerics":
        """Tolerance ten times tighter and twice the periods (start and cap)."""
        return replace(self, reltol=self.reltol / 10, min_periods=2 * self.min_periods,
                       cap_periods=2 * self.cap_periods)

    def key(self) -> tuple:
        """The numerics as a hashable value: points with equal keys were run alike."""
        return astuple(self)

    def half_step(self) -> "Numerics":
        """The time-step cap halved."""
        return replace(self, steps_per_period=2 * self.steps_per_period)

    def text(self) -> str:
        return (f"RELTOL {self.reltol:g}, step cap T/{self.steps_per_period}, settled when two successive "
                f"{self.window}-period windows agree within {self.pout_tol_db:g} dB (Pout) and "
                f"{100 * self.pdc_tol:g} % (PDC), runs of {self.min_periods} periods doubled up to "
                f"{self.cap_periods}")


def _window_pout_pdc(t_lin, lin: dict, i0: int, i1: int, f0: float, ibias: float, rl: float) -> tuple[float, float]:
    tw = t_lin[i0:i1]
    hv = rf.harmonics(tw, lin["v(out)"][i0:i1], f0)
    pout = abs(hv[1]) ** 2 / (2 * rl)
    vdc = rf.harmonics(tw, lin["v(vcc)"][i0:i1], f0)[0].real
    idc = -rf.harmonics(tw, lin["i(vcc)"][i0:i1], f0)[0].real
    vib = rf.harmonics(tw, lin["v(ib)"][i0:i1], f0)[0].real
    return pout, vdc * idc + ibias * vib


def settled(pout_a: float, pdc_a: float, pout_b: float, pdc_b: float, num: Numerics) -> bool:
    """True when two successive windows (a, then b) agree within the stop rule's limits."""
    if not (pout_a > 0 and pout_b > 0 and pdc_a > 0 and pdc_b > 0):
        return False
    d_db = abs(10 * np.log10(pout_b / pout_a))
    d_pdc = abs(pdc_b - pdc_a) / pdc_b
    return bool(d_db <= num.pout_tol_db and d_pdc <= num.pdc_tol)


def run_point(dut, corner: str, *, vcc: float, ibias: float, pin_dbm: float, index: int,
              f0: float = 28e9, num: Numerics = Numerics(), samples_per_period: int = 64,
              col_node: str = "col", rs: float = 50.0, rl: float = 50.0, tag: str = "power",
              tol: float = 0.01, vce_pairs=None) -> dict:
    """Run and analyse one Pin point (vcc already corner-scaled), settled by the stop rule of `num`.
    The peak collector-emitter voltage is the greatest over the output devices of
    v(collector) - v(emitter) (vce_pairs, see point_deck)."""
    dut = as_dut(dut)
    c = _corners.get(corner)
    w = num.window
    if num.min_periods < 2 * w or num.cap_periods < num.min_periods or samples_per_period < 8 \
            or num.steps_per_period < samples_per_period:
        raise BenchError("need min_periods >= 2 windows, cap_periods >= min_periods, samples_per_period "
                         ">= 8 and a step cap no coarser than the output grid")
    rd = run_dir("benches", tag, c.name, f"pin{index:03d}")
    pairs = list(vce_pairs or [(f"x1.{col_node}", "0")])
    names = RAW_VECS + probe_vectors(pairs)
    t_start = time.perf_counter()
    total = num.min_periods
    history = []
    while True:
        deck = point_deck(dut, c, vcc, ibias, pin_dbm, f0, total - w, w, samples_per_period,
                          col_node, rs, rl, reltol=num.reltol, steps_per_period=num.steps_per_period,
                          vce_pairs=pairs)
        log = ngspice.run(deck, rd, "tran", outputs=("tran_data.raw",))
        _corners.check_temp_in_log(log, c)
        native, uniform = read_results(rd / "tran_data.raw", names, plots=2)
        if (native.name, uniform.name) != ("Transient Analysis", "Transient Analysis (linearized)"):
            raise BenchError(f"{rd / 'tran_data.raw'}: plots {native.name!r}, {uniform.name!r}, not the "
                             f"transient and its linearized copy")
        t_lin, lin = uniform.scale, {n: uniform.vec(n) for n in names}
        n_lin = total * samples_per_period + 1
        if t_lin.size != n_lin:
            raise BenchError(f"{rd}: linearized run has {t_lin.size} points, expected {n_lin}")
        m = samples_per_period
        a = _window_pout_pdc(t_lin, lin, (total - 2 * w) * m, (total - w) * m, f0, ibias, rl)
        b = _window_pout_pdc(t_lin, lin, (total - w) * m, total * m, f0, ibias, rl)
        history.append((total, a, b))
        if settled(*a, *b, num):
            break
        if 2 * total > num.cap_periods:
            d_db = 10 * np.log10(b[0] / a[0]) if a[0] > 0 and b[0] > 0 else float("nan")
            raise BenchError(f"corner {c.name}, Pin {pin_dbm:g} dBm: not settled within the cap of "
                             f"{num.cap_periods} periods (last two {w}-period windows differ by "
                             f"{d_db:+.3f} dB in Pout and {100 * (b[1] - a[1]) / b[1]:+.2f} % in PDC)")
        total *= 2
    t_raw, raw = native.scale, {n: native.vec(n) for n in names}
    res = analyse_point(t_raw, raw, t_lin, lin, pin_dbm=pin_dbm, f0=f0, ibias=ibias,
                        settle_periods=total - w, periods=w, samples_per_period=samples_per_period,
                        rs=rs, rl=rl, tol=tol, vce_pairs=pairs)
    res["periods_run"] = total
    res["numerics"] = num.key()
    res["settle_history"] = [(n, float(rf.w_to_dbm(a[0])), a[1], float(rf.w_to_dbm(b[0])), b[1])
                             for n, a, b in history]
    res["run_dir"] = rd
    res["seconds"] = time.perf_counter() - t_start
    return res


# Sweep plan (Pin in dBm): coarse steps while the gain is within COARSE_UNTIL_DB of the first
# point's, FINE steps until 3 dB of compression, then SAT steps until the output stops rising.
COARSE_DB, FINE_DB, SAT_DB = 2.0, 0.5, 1.0
COARSE_UNTIL_DB = 0.25
STOP_RISE_DB = 0.05     # the output "stops rising": one SAT step (1 dB more drive) adds less than this


def power_sweep(dut, corner: str = "typ", *, vcc: float, ibias: float, f0: float = 28e9,
                pin_start_dbm: float = -20.0, pin_cap_dbm: float = 20.0, max_points: int = 80,
                workers: int = 2, num: Numerics = Numerics(), samples_per_period: int = 64,
                col_node: str = "col", rs: float = 50.0, rl: float = 50.0, tag: str = "power",
                tol: float = 0.01, ss_tol_db: float = 0.1, check: bool = True, vce_pairs=None) -> dict:
    """Sweep Pin for one corner until the output stops rising; return the figures.

    vcc is the nominal supply (scaled here by the corner). Plan: from pin_start_dbm in COARSE_DB steps
    while the gain is within COARSE_UNTIL_DB of the first point's, then FINE_DB steps until 3 dB of
    compression, then SAT_DB steps until one step adds less than STOP_RISE_DB of output (or the
    output falls): Psat is the greatest Pout of the whole sweep. Past pin_cap_dbm or max_points
    without that, the sweep fails. The two points around OP1dB and around P3dB are then made at most
    FINE_DB apart (points filled in where a coarse step jumped past). Points run in batches of
    `workers` (<= 3) ngspice processes. With check=True, convergence() re-runs the points the figures
    are read from with the tolerance ten times tighter and twice the periods, and with half the time
    step (key "convergence").
    """
    if not 1 <= workers <= MAX_WORKERS:
        raise BenchError(f"workers must be 1..{MAX_WORKERS}, not {workers}")
    if max_points < 3:
        raise BenchError("need max_points >= 3")
    dut = as_dut(dut)
    c = _corners.get(corner)
    v = c.vcc(vcc)
    kw = dict(vcc=v, ibias=ibias, f0=f0, samples_per_period=samples_per_period, col_node=col_node,
              rs=rs, rl=rl, tag=tag, tol=tol, vce_pairs=vce_pairs)
    t_start = time.perf_counter()
    pts: dict[float, dict] = {}
    index = iter(range(10 ** 6))

    def run_many(pins, pool):
        futs = [pool.submit(run_point, dut, c.name, pin_dbm=p, index=next(index), num=num, **kw)
                for p in pins]
        for p, fu in zip(pins, futs):
            pts[p] = fu.result()

    def phase(t):
        g0 = t[0]["gain_db"]
        comp = g0 - t[-1]["gain_db"]
        if comp < COARSE_UNTIL_DB:
            return "coarse"
        if comp < 3.0:
            return "fine"
        return "sat"

    stop = None
    capped = False
    with ThreadPoolExecutor(max_workers=workers) as pool:
        nxt = [pin_start_dbm + i * COARSE_DB for i in range(max(workers, 2))]
        while stop is None:
            if len(pts) + len(nxt) > max_points or max(nxt) > pin_cap_dbm + 1e-9:
                t = [pts[p] for p in sorted(pts)]
                if phase(t) != "sat":
                    raise BenchError(
                        f"corner {c.name}: no 3 dB of compression by Pin {t[-1]['pin_dbm']:g} dBm after "
                        f"{len(t)} points (cap Pin {pin_cap_dbm:g} dBm, {max_points} points; gain "
                        f"{t[0]['gain_db']:.2f} -> {t[-1]['gain_db']:.2f} dB)")
                capped = True      # the output still rises at the cap: Psat is not reached (see below)
                break
            run_many(nxt, pool)
            t = [pts[p] for p in sorted(pts)]
            ph = phase(t)
            if ph == "sat":
                sat = [p for p in t if p["gain_db"] <= t[0]["gain_db"] - 3.0]
                # one SAT step after 3 dB of compression at least, then stop when the output stops rising
                for a, b in zip(sat, sat[1:]):
                    if b["pin_dbm"] - a["pin_dbm"] >= SAT_DB - 1e-9 and b["pout_dbm"] - a["pout_dbm"] < STOP_RISE_DB:
                        stop = b["pin_dbm"]
                        break
            step = {"coarse": COARSE_DB, "fine": FINE_DB, "sat": SAT_DB}[ph]
            top = t[-1]["pin_dbm"]
            nxt = [top + (i + 1) * step for i in range(workers)]
        # fill in around OP1dB and P3dB so that the bracketing points are at most FINE_DB apart
        for drop in (1.0, 3.0):
            while True:
                t = [pts[p] for p in sorted(pts)]
                i, j = bracket([p["pin_dbm"] for p in t], [p["gain_db"] for p in t], t[0]["gain_db"], drop)
                a, b = t[i]["pin_dbm"], t[j]["pin_dbm"]
                if b - a <= FINE_DB + 1e-9:
                    break
                n = int(np.ceil((b - a) / FINE_DB - 1e-9))
                run_many([a + k * (b - a) / n for k in range(1, n)], pool)
    table = [pts[p] for p in sorted(pts)]
    out = {"corner": c.name, "vcc": v, "ibias": ibias, "f0": f0, **sweep_figures(table, ss_tol_db),
           "table": table, "points": len(table), "numerics": num, "numerics_text": num.text(),
           "samples_per_period": samples_per_period, "stop_pin_dbm": stop, "psat_reached": not capped,
           "stop_rule": (f"Pin raised in {SAT_DB:g} dB steps past 3 dB of compression until one step adds "
                         f"less than {STOP_RISE_DB:g} dB of output: "
                         + (f"stopped at Pin {stop:g} dBm" if not capped else
                            f"NOT REACHED: the output still rises at the cap, Pin {table[-1]['pin_dbm']:g} dBm "
                            f"(+{table[-1]['pout_dbm'] - table[-2]['pout_dbm']:.3f} dB over the last step); "
                            f"Psat is not a figure of this sweep"))}
    out["sweep_seconds"] = time.perf_counter() - t_start
    if check:
        t_conv = time.perf_counter()
        rkw = {k: v for k, v in kw.items() if k != "tag"}

        def rerun(pin, i, n2, name):
            return run_point(dut, c.name, pin_dbm=pin, index=i, num=n2, tag=f"{tag}_{name}", **rkw)
        out["convergence"] = convergence(table, num, rerun, ss_tol_db=ss_tol_db, workers=workers)
        out["convergence"]["seconds"] = time.perf_counter() - t_conv
        if capped:
            out["convergence"]["converged"]["psat_dbm"] = False
    out["seconds"] = time.perf_counter() - t_start
    return out


def format_table(res: dict) -> str:
    """The per-point table as text: Pin, Pout, gain, PDC, PAE, Vce_peak, periods run."""
    rows = [f"{'Pin dBm':>8} {'Pout dBm':>9} {'gain dB':>8} {'PDC mW':>8} {'PAE %':>7} {'Vce_pk V':>8} {'periods':>7}"]
    for p in res["table"]:
        rows.append(f"{p['pin_dbm']:8.2f} {p['pout_dbm']:9.3f} {p['gain_db']:8.3f} "
                    f"{1e3 * p['pdc_w']:8.3f} {p['pae_pct']:7.2f} {p['vce_peak_v']:8.3f} {p.get('periods_run', 0):7d}")
    if "numerics_text" in res:
        rows.append(f"numerics: {res['numerics_text']}")
        rows.append(f"sweep: {res['stop_rule']}")
    return "\n".join(rows)
