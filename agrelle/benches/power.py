"""Single-tone power sweep at f0 (28 GHz) by transient analysis (ngspice 45 has no harmonic balance).

One ngspice process per input-power point, each in its own run folder
build/benches/<tag>/<corner>/pinNNN, at most 3 at a time, one thread each.

Per point: source `VS src 0 sin(0 A f0)` behind `RS` 50 ohm into RFIN, A = sqrt(8*50*Pavail)
so Pin is the available power of the source; RFOUT loaded by `RL` 50 ohm (the DUT carries
its own output DC block). `.tran tstep tstop 0 tmax` with tstep = T/samples_per_period and
tmax = tstep/2; the run covers settle_periods + periods whole periods from the DC operating
point. ngspice writes the native time points as the first plot of the binary raw file
tran_data.raw, then `linearize` puts the same vectors on the uniform tstep grid and `write` (with
`set appendwrite`) adds them as its second plot; read_raw reads both (exactly two plots, every
vector named, no NaN/inf). The analysed window is the last `periods` periods.

Figures of a point:
  Pout  = fundamental power in RL, |V1|^2/(2 RL), from the FFT of v(out) over the window
  PDC   = VCC * mean(-i(VCC)) + IBIAS * mean(v(ib)) (every supply), means from FFT bin 0
  gain  = Pout/Pavail (transducer gain, 50-ohm source and load), PAE = (Pout-Pavail)/PDC
  Vce_peak = max v(x1.<col_node>) over the window on the native time points (emitter at 0)
  Pin_del = power actually delivered into RFIN at f0 (must not exceed Pavail)
Independent checks (raise BenchError beyond rel. tolerance `tol`, default 1 %):
  sum of harmonic powers (FFT, uniform grid) == mean(v(out)^2)/RL (trapezoid, native points)
  PDC from FFT DC bins (uniform grid) == mean(v*i) of both supplies (trapezoid, native points)
  the fundamental from numpy's FFT == a direct DFT sum at f0
Self-heating: the kit default selft=1 is left on every npn13G2; the thermal node hardly
moves within the ~0.7 ns of a run, so the transient sees the quiescent-point temperature.

Sweep: Pin = pin_start, pin_start+step, ... until transducer gain is at least
compression_db below the small-signal gain (= gain of the first point; the first two
points must agree within ss_tol_db or a flag is raised), or fails after max_points points.
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import corners as _corners
from .. import ngspice, rf
from ..paths import run_dir
from . import BenchError, as_dut, header, read_results

MAX_WORKERS = 3  # parallel ngspice processes allowed on the shared machine

RAW_VECS = ["v(out)", "v(vcc)", "i(vcc)", "v(ib)", "v(in)", "i(vs)"]


def point_deck(dut, corner, vcc: float, ibias: float, pin_dbm: float, f0: float,
               settle_periods: int, periods: int, samples_per_period: int,
               col_node: str, rs: float, rl: float) -> str:
    period = 1.0 / f0
    tstep = period / samples_per_period
    tstop = (settle_periods + periods) * period
    amp = rf.source_amplitude(float(rf.dbm_to_w(pin_dbm)), rs)
    col = f"v(x1.{col_node})"
    return (
        header(f"agrelle power bench point Pin={pin_dbm:g} dBm available", dut, corner, vcc, ibias)
        + f"VS src 0 dc 0 sin(0 {amp:.12g} {f0:.12g} 0 0 0)\n"
        + f"RS src in {rs:.9g}\n"
        + f"RL out 0 {rl:.9g}\n"
        + f".tran {tstep:.15g} {tstop:.15g} 0 {tstep / 2:.15g}\n"
        + ".control\nset filetype=binary\nrun\n"
        + "write tran_data.raw " + " ".join(RAW_VECS + [col]) + "\n"
        + "linearize " + " ".join(RAW_VECS + [col]) + "\n"
        + "set appendwrite\n"
        + "write tran_data.raw " + " ".join(RAW_VECS + [col]) + "\n"
        + "quit\n.endc\n.end\n"
    )


def analyse_point(t_raw, raw: dict, t_lin, lin: dict, *, pin_dbm: float, f0: float, ibias: float,
                  settle_periods: int, periods: int, samples_per_period: int, col_key: str,
                  rs: float = 50.0, rl: float = 50.0, tol: float = 0.01) -> dict:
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
    vce_peak = float(np.max(raw[col_key][win]))
    pout_dbm = float(rf.w_to_dbm(pout))
    return {
        "pin_dbm": pin_dbm, "pavail_w": pav, "pout_w": pout, "pout_dbm": pout_dbm,
        "gain_db": pout_dbm - pin_dbm, "pdc_w": pdc, "pdc_vcc_w": pdc_vcc, "pdc_ibias_w": pdc_ib,
        "pae_pct": 100.0 * (pout - pav) / pdc, "vce_peak_v": vce_peak,
        "pin_delivered_dbm": float(rf.w_to_dbm(pin_del)) if pin_del > 0 else float("-inf"),
        "pout_harmonic_sum_w": p_harm, "pout_time_domain_w": p_td, "pdc_time_domain_w": pdc_td,
        "h2_dbc": float(rf.db20(hv[2] / hv[1])) if hv.size > 2 else float("nan"),
    }


def run_point(dut, corner: str, *, vcc: float, ibias: float, pin_dbm: float, index: int,
              f0: float = 28e9, settle_periods: int = 15, periods: int = 5,
              samples_per_period: int = 64, col_node: str = "col", rs: float = 50.0,
              rl: float = 50.0, tag: str = "power", tol: float = 0.01) -> dict:
    """Run and analyse one Pin point of the sweep (vcc already corner-scaled)."""
    dut = as_dut(dut)
    c = _corners.get(corner)
    if settle_periods < 0 or periods < 1 or samples_per_period < 8:
        raise BenchError("need settle_periods >= 0, periods >= 1, samples_per_period >= 8")
    rd = run_dir("benches", tag, c.name, f"pin{index:03d}")
    deck = point_deck(dut, c, vcc, ibias, pin_dbm, f0, settle_periods, periods,
                      samples_per_period, col_node, rs, rl)
    t_start = time.perf_counter()
    log = ngspice.run(deck, rd, "tran", outputs=("tran_data.raw",))
    _corners.check_temp_in_log(log, c)
    col_key = f"v(x1.{col_node})"
    names = RAW_VECS + [col_key]
    native, uniform = read_results(rd / "tran_data.raw", names, plots=2)
    if (native.name, uniform.name) != ("Transient Analysis", "Transient Analysis (linearized)"):
        raise BenchError(f"{rd / 'tran_data.raw'}: plots {native.name!r}, {uniform.name!r}, not the "
                         f"transient and its linearized copy")
    t_raw, raw = native.scale, {n: native.vec(n) for n in names}
    t_lin, lin = uniform.scale, {n: uniform.vec(n) for n in names}
    n_lin = (settle_periods + periods) * samples_per_period + 1
    if t_lin.size != n_lin:
        raise BenchError(f"{rd}: linearized run has {t_lin.size} points, expected {n_lin}")
    res = analyse_point(t_raw, raw, t_lin, lin, pin_dbm=pin_dbm, f0=f0, ibias=ibias,
                        settle_periods=settle_periods, periods=periods,
                        samples_per_period=samples_per_period, col_key=col_key,
                        rs=rs, rl=rl, tol=tol)
    res["run_dir"] = rd
    res["seconds"] = time.perf_counter() - t_start
    return res


def compression_point(pin_dbm, gain_db, gain_ss_db: float, drop_db: float = 1.0) -> tuple[float, float]:
    """(input, output) power in dBm where gain first falls drop_db below gain_ss_db.

    Linear interpolation of gain against Pin between the last point above and the first
    point below the target; Pout = Pin + gain there. pin_dbm must be ascending. Raises
    BenchError when the gain never falls that far or is already below it at the first point.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    if pin.ndim != 1 or pin.shape != g.shape or pin.size < 2:
        raise BenchError("need at least two (Pin, gain) points of equal length")
    if np.any(np.diff(pin) <= 0):
        raise BenchError("Pin must be strictly ascending")
    target = gain_ss_db - drop_db
    below = np.flatnonzero(g <= target)
    if below.size == 0:
        raise BenchError(f"gain never falls {drop_db} dB below {gain_ss_db:.3f} dB "
                         f"(lowest {g.min():.3f} dB at Pin {pin[np.argmin(g)]:g} dBm)")
    i = int(below[0])
    if i == 0:
        raise BenchError(f"gain at the first point is already {drop_db} dB below {gain_ss_db:.3f} dB")
    if g[i] == target:
        p = pin[i]
    else:
        frac = (g[i - 1] - target) / (g[i - 1] - g[i])
        p = pin[i - 1] + frac * (pin[i] - pin[i - 1])
    return float(p), float(p + target)


def power_sweep(dut, corner: str = "typ", *, vcc: float, ibias: float, f0: float = 28e9,
                pin_start_dbm: float = -20.0, pin_step_db: float = 1.0, max_points: int = 40,
                compression_db: float = 3.0, workers: int = 3, settle_periods: int = 15,
                periods: int = 5, samples_per_period: int = 64, col_node: str = "col",
                rs: float = 50.0, rl: float = 50.0, tag: str = "power", tol: float = 0.01,
                ss_tol_db: float = 0.1) -> dict:
    """Sweep Pin for one corner until compression_db of compression; return the figures.

    vcc is the nominal supply (scaled here by the corner). Points run in batches of
    `workers` (<= 3) parallel ngspice processes; points of the last batch beyond the one
    that reached compression are kept in the table. Returned keys:
      corner, vcc, ibias, f0, gain_ss_db, ss_delta_db, flags (list of str),
      ip1db_dbm, op1db_dbm, psat_dbm, psat_pin_dbm, pin_top_dbm, compression_top_db,
      pae_peak_pct, pae_peak_pin_dbm, vce_peak_v, vce_peak_pin_dbm, table (list of point
      dicts: pin_dbm, pout_dbm, gain_db, pdc_w, pae_pct, vce_peak_v and the check values),
      points, settle_periods, periods, samples_per_period, seconds.
    """
    if not 1 <= workers <= MAX_WORKERS:
        raise BenchError(f"workers must be 1..{MAX_WORKERS}, not {workers}")
    if max_points < 2 or pin_step_db <= 0:
        raise BenchError("need max_points >= 2 and a positive Pin step")
    dut = as_dut(dut)
    c = _corners.get(corner)
    v = c.vcc(vcc)
    kw = dict(vcc=v, ibias=ibias, f0=f0, settle_periods=settle_periods, periods=periods,
              samples_per_period=samples_per_period, col_node=col_node, rs=rs, rl=rl,
              tag=tag, tol=tol)
    t_start = time.perf_counter()
    table: list[dict] = []
    done = False
    with ThreadPoolExecutor(max_workers=workers) as pool:
        k = 0
        while k < max_points and not done:
            batch = list(range(k, min(k + workers, max_points)))
            futs = [pool.submit(run_point, dut, c.name, pin_dbm=pin_start_dbm + i * pin_step_db,
                                index=i, **kw) for i in batch]
            table.extend(f.result() for f in futs)
            k = batch[-1] + 1
            g_ss = table[0]["gain_db"]
            done = any(p["gain_db"] <= g_ss - compression_db for p in table)
    if not done:
        g = [p["gain_db"] for p in table]
        raise BenchError(f"corner {c.name}: no {compression_db} dB compression within {max_points} "
                         f"points up to Pin {table[-1]['pin_dbm']:g} dBm (gain {g[0]:.2f} -> {g[-1]:.2f} dB)")
    return {"corner": c.name, "vcc": v, "ibias": ibias, "f0": f0, **sweep_figures(table, ss_tol_db),
        "table": table, "points": len(table), "settle_periods": settle_periods,
        "periods": periods, "samples_per_period": samples_per_period,
        "seconds": time.perf_counter() - t_start,
    }


def sweep_figures(table: list[dict], ss_tol_db: float = 0.1) -> dict:
    """The judged figures of a sweep table: small-signal gain (the lowest Pin's), OP1dB, Psat (the
    greatest Pout), peak PAE (the greatest PAE) and the peak collector voltage (the greatest), each
    with the Pin where it occurs. Greatest values are taken over every point, wherever they sit."""
    if len(table) < 2:
        raise BenchError("a sweep needs at least two points")
    pin = np.array([p["pin_dbm"] for p in table])
    if np.any(np.diff(pin) <= 0):
        raise BenchError("sweep points are not in rising Pin order")
    gain = np.array([p["gain_db"] for p in table])
    pout = np.array([p["pout_dbm"] for p in table])
    g_ss = float(gain[0])
    flags = []
    ss_delta = float(gain[1] - gain[0])
    if abs(ss_delta) > ss_tol_db:
        flags.append(f"small-signal gain not settled: first two points differ by {ss_delta:+.3f} dB "
                     f"(> {ss_tol_db} dB); start the sweep lower")
    ip1, op1 = compression_point(pin, gain, g_ss, 1.0)
    i_sat = int(np.argmax(pout))
    i_pae = int(np.argmax([p["pae_pct"] for p in table]))
    i_vce = int(np.argmax([p["vce_peak_v"] for p in table]))
    return {
        "gain_ss_db": g_ss, "ss_delta_db": ss_delta, "flags": flags,
        "ip1db_dbm": ip1, "op1db_dbm": op1,
        "psat_dbm": float(pout[i_sat]), "psat_pin_dbm": float(pin[i_sat]),
        "pin_top_dbm": float(pin[-1]), "compression_top_db": float(g_ss - gain[-1]),
        "pae_peak_pct": float(table[i_pae]["pae_pct"]), "pae_peak_pin_dbm": float(pin[i_pae]),
        "vce_peak_v": float(table[i_vce]["vce_peak_v"]), "vce_peak_pin_dbm": float(pin[i_vce]),
    }


def format_table(res: dict) -> str:
    """The per-point table as text: Pin, Pout, gain, PDC, PAE, Vce_peak."""
    rows = [f"{'Pin dBm':>8} {'Pout dBm':>9} {'gain dB':>8} {'PDC mW':>8} {'PAE %':>7} {'Vce_pk V':>8}"]
    for p in res["table"]:
        rows.append(f"{p['pin_dbm']:8.2f} {p['pout_dbm']:9.3f} {p['gain_db']:8.3f} "
                    f"{1e3 * p['pdc_w']:8.3f} {p['pae_pct']:7.2f} {p['vce_peak_v']:8.3f}")
    return "\n".join(rows)

