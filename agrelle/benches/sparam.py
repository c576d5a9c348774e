"""S-parameter bench: ngspice `.sp` with two 50-ohm ports, plus an independent AC check.

Run 1 (`.sp`): ports `V1 in 0 dc 0 ac 1 portnum 1 z0 50` and `V2 out 0 dc 0 ac 0 portnum 2
z0 50`; the VCC and IBIAS supplies are ordinary sources, not ports. The sweep is linear,
f_start..f_stop with step f_step (default 1-100 GHz, 0.25 GHz, 397 points), and f0
(28 GHz) must be a grid point: the bench raises otherwise rather than interpolate.
ngspice 45 names the results S_1_1, S_1_2, S_2_1, S_2_2 (complex, also Y_i_j, Z_i_j);
they are written to the binary raw file sp_data.raw (`write`, one "SP Analysis" plot) and read
back by name with agrelle.ngspice.read_raw (spicelib RawRead); a missing vector, a plot count
other than one, a wrong frequency grid, or any NaN/inf fails the bench.

Run 2 (`.ac`, a separate ngspice process and run folder): a 50-ohm source `VS` (ac 1)
through `RS` 50 ohm drives RFIN, RFOUT is loaded by a 50-ohm resistor; at f0 only.
Zin = V(in) / I into RFIN, S11 from Zin = (Zin-50)/(Zin+50), and S21 = 2 V(out) / 1 V.
Both must agree with the `.sp` values (|dS| <= s_tol and |d dB| <= db_tol) or the bench
raises. The DC conditions of both runs are the same (0 V behind 50 ohm on both RF pins).

A Touchstone .s2p (scikit-rf, 50 ohm, Hz) is written per corner into the corner's run folder.
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from .. import corners as _corners
from .. import ngspice, rf
from ..paths import run_dir
from . import BenchError, as_dut, header, read_results

S_NAMES = ["S_1_1", "S_1_2", "S_2_1", "S_2_2"]
AC_NAMES = ["v(in)", "i(vs)", "v(out)"]


def freq_grid(f_start: float = 1e9, f_stop: float = 100e9, f_step: float = 0.25e9,
              must_include: tuple[float, ...] = (28e9,)) -> np.ndarray:
    """The linear grid f_start..f_stop (inclusive) with step f_step; each must_include on it."""
    n_steps = (f_stop - f_start) / f_step
    n = int(round(n_steps))
    if n < 1 or abs(n_steps - n) > 1e-9 * max(1.0, n_steps):
        raise BenchError(f"{f_start:g}..{f_stop:g} Hz is not a whole number of {f_step:g} Hz steps")
    f = f_start + f_step * np.arange(n + 1)
    for g in must_include:
        k = (g - f_start) / f_step
        if abs(k - round(k)) > 1e-9 * max(1.0, k) or not (0 <= round(k) <= n):
            raise BenchError(f"{g:g} Hz is not a point of the grid {f_start:g}:{f_step:g}:{f_stop:g}")
    return f


def grid_index(freq: np.ndarray, f: float) -> int:
    i = int(np.argmin(np.abs(freq - f)))
    if abs(freq[i] - f) > 1e-9 * f:
        raise BenchError(f"{f:g} Hz is not on the simulated grid (nearest {freq[i]:g} Hz)")
    return i


def sp_deck(dut, corner, vcc: float, ibias: float, grid: np.ndarray) -> str:
    return (
        header("agrelle S-parameter bench (.sp, two 50-ohm ports)", dut, corner, vcc, ibias)
        + "V1 in 0 dc 0 ac 1 portnum 1 z0 50\n"
        + "V2 out 0 dc 0 ac 0 portnum 2 z0 50\n"
        + ".control\n"
        + "set filetype=binary\n"
        + f"sp lin {grid.size} {grid[0]:.12g} {grid[-1]:.12g} 0\n"
        + "write sp_data.raw " + " ".join(S_NAMES) + "\n"
        + "quit\n.endc\n.end\n"
    )


def ac_deck(dut, corner, vcc: float, ibias: float, f0: float) -> str:
    return (
        header("agrelle input-impedance bench (.ac, 50-ohm source and load)", dut, corner, vcc, ibias)
        + "VS src 0 dc 0 ac 1\n"
        + "RS src in 50\n"
        + "RL out 0 50\n"
        + ".control\n"
        + "set filetype=binary\n"
        + f"ac lin 1 {f0:.12g} {f0:.12g}\n"
        + "write zin_data.raw " + " ".join(AC_NAMES) + "\n"
        + "quit\n.endc\n.end\n"
    )


def run_sparam(dut, corner: str = "typ", *, vcc: float, ibias: float, f0: float = 28e9,
               f_start: float = 1e9, f_stop: float = 100e9, f_step: float = 0.25e9,
               tag: str = "sparam", s_tol: float = 0.01, db_tol: float = 0.3) -> dict:
    """Run the S-parameter and Zin benches for one corner; return the figures.

    vcc is the nominal supply (scaled here by the corner); ibias the IBIAS current (A).
    Returned keys:
      corner, vcc, ibias, f0, touchstone (Path), freq (Hz array), s (n,2,2 complex),
      s11_f0, s21_f0 (complex), s11_db_f0, s21_db_f0, s22_db_f0, s12_db_f0,
      K, delta_abs, mu, mu_prime (arrays over freq),
      k_min, k_min_freq, delta_abs_max, delta_abs_max_freq, mu_min, mu_min_freq,
      mu_prime_min, mu_prime_min_freq, unconditionally_stable (mu > 1 at every frequency),
      zin_f0 (complex ohm), s11_from_zin_f0, s21_from_ac_f0 (complex),
      s11_check_db, s21_check_db (dB differences AC minus .sp), run_dirs, seconds.
    """
    if f_step > 0.25e9 + 1e-3:
        raise BenchError(f"frequency step {f_step:g} Hz is coarser than 0.25 GHz")
    dut = as_dut(dut)
    c = _corners.get(corner)
    v = c.vcc(vcc)
    grid = freq_grid(f_start, f_stop, f_step, must_include=(f0,))
    t_start = time.perf_counter()

    rd_sp = run_dir("benches", tag, c.name, "sp")
    log = ngspice.run(sp_deck(dut, c, v, ibias, grid), rd_sp, "sp", outputs=("sp_data.raw",))
    _corners.check_temp_in_log(log, c)
    (pl,) = read_results(rd_sp / "sp_data.raw", S_NAMES, plots=1)
    if pl.name != "SP Analysis" or not pl.is_complex:
        raise BenchError(f"{rd_sp / 'sp_data.raw'}: plot {pl.name!r} is not a complex SP Analysis")
    freq = pl.scale
    if freq.size != grid.size or np.max(np.abs(freq - grid)) > 1e-6 * grid[-1]:
        raise BenchError(f".sp returned {freq.size} points, not the {grid.size}-point grid asked for")
    freq = grid  # exact grid values; checked equal above
    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1] = pl.vec("S_1_1"), pl.vec("S_1_2")
    s[:, 1, 0], s[:, 1, 1] = pl.vec("S_2_1"), pl.vec("S_2_2")

    rd_ac = run_dir("benches", tag, c.name, "zin")
    log = ngspice.run(ac_deck(dut, c, v, ibias, f0), rd_ac, "zin", outputs=("zin_data.raw",))
    _corners.check_temp_in_log(log, c)
    (pa,) = read_results(rd_ac / "zin_data.raw", AC_NAMES, plots=1)
    fac = pa.scale
    if pa.name != "AC Analysis" or not pa.is_complex or fac.size != 1 or abs(fac[0] - f0) > 1e-9 * f0:
        raise BenchError(f"AC run returned frequencies {fac} ({pa.name}), not {f0:g} Hz")
    acv = {n: pa.vec(n) for n in AC_NAMES}
    i_in = -acv["i(vs)"][0]          # ngspice i(vs) flows + to - inside the source
    zin = complex(acv["v(in)"][0] / i_in)
    s11_z = complex(rf.s_from_z(zin, 50.0))
    s21_ac = complex(2.0 * acv["v(out)"][0] / 1.0)

    i0 = grid_index(freq, f0)
    st = rf.stability(s)
    k_min, k_f = rf.extreme_over(freq, st["K"], "min")
    d_max, d_f = rf.extreme_over(freq, st["delta_abs"], "max")
    mu_min, mu_f = rf.extreme_over(freq, st["mu"], "min")
    mup_min, mup_f = rf.extreme_over(freq, st["mu_prime"], "min")

    s11, s21 = complex(s[i0, 0, 0]), complex(s[i0, 1, 0])
    chk11 = float(rf.db20(s11_z) - rf.db20(s11))
    chk21 = float(rf.db20(s21_ac) - rf.db20(s21))
    if abs(s11_z - s11) > s_tol or abs(chk11) > db_tol:
        raise BenchError(f"S11 at {f0:g} Hz: .sp {s11:.5f} vs from Zin {s11_z:.5f} ({chk11:+.3f} dB)")
    if abs(s21_ac - s21) > s_tol * max(1.0, abs(s21)) or abs(chk21) > db_tol:
        raise BenchError(f"S21 at {f0:g} Hz: .sp {s21:.5f} vs AC {s21_ac:.5f} ({chk21:+.3f} dB)")

    ts = write_touchstone(freq, s, rd_sp, f"{tag}_{c.name}")
    return {
        "corner": c.name, "vcc": v, "ibias": ibias, "f0": f0, "touchstone": ts,
        "freq": freq, "s": s,
        "s11_f0": s11, "s21_f0": s21,
        "s11_db_f0": float(rf.db20(s11)), "s21_db_f0": float(rf.db20(s21)),
        "s12_db_f0": float(rf.db20(s[i0, 0, 1])), "s22_db_f0": float(rf.db20(s[i0, 1, 1])),
        "K": st["K"], "delta_abs": st["delta_abs"], "mu": st["mu"], "mu_prime": st["mu_prime"],
        "k_min": k_min, "k_min_freq": k_f, "delta_abs_max": d_max, "delta_abs_max_freq": d_f,
        "mu_min": mu_min, "mu_min_freq": mu_f, "mu_prime_min": mup_min, "mu_prime_min_freq": mup_f,
        "unconditionally_stable": bool(np.all(st["mu"] > 1.0)),
        "zin_f0": zin, "s11_from_zin_f0": s11_z, "s21_from_ac_f0": s21_ac,
        "s11_check_db": chk11, "s21_check_db": chk21,
        "run_dirs": [rd_sp, rd_ac], "seconds": time.perf_counter() - t_start,
    }


def write_touchstone(freq: np.ndarray, s: np.ndarray, folder: Path, name: str) -> Path:
    """Write a 50-ohm .s2p with scikit-rf; return its path."""
    import skrf

    net = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50.0, name=name)
    net.write_touchstone(filename=name, dir=str(folder), form="ri")
    p = Path(folder) / f"{name}.s2p"
    if not p.is_file():
        raise BenchError(f"scikit-rf did not write {p}")
    return p

