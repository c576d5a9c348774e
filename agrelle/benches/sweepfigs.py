"""Figures of a power sweep and their convergence re-runs (split from agrelle.benches.power, which
re-exports every name here).

compression_point, bracket   where the gain first falls a given drop below the small-signal gain
sweep_figures                the judged figures of one table (refuses a table that mixes numerics)
read_points, widen, rerun_search, convergence
                             the re-runs with RELTOL ten times tighter and twice the periods, and with half
                             the time-step cap, each widened until its figures are read from, and bracketed
                             by, points all run with its numerics
format_convergence           the re-runs as text
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import BenchError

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


def bracket(pin_dbm, gain_db, gain_ss_db: float, drop_db: float) -> tuple[int, int]:
    """Indices of the last point above and the first point at or below gain_ss_db - drop_db."""
    g = np.asarray(gain_db, dtype=float)
    below = np.flatnonzero(g <= gain_ss_db - drop_db)
    if below.size == 0 or below[0] == 0:
        raise BenchError(f"no bracket of {drop_db} dB compression")
    return int(below[0]) - 1, int(below[0])



# Figures of a sweep that convergence() checks, with their limits: ten times tighter tolerance and twice
# the periods, or half the time step, may move a figure by at most this much.
CONVERGENCE_LIMITS = {"gain_ss_db": 0.05, "op1db_dbm": 0.05, "p3db_dbm": 0.05, "psat_dbm": 0.05,
                      "pae_peak_pct": 0.5, "vce_peak_v": 0.05}


def read_points(table: list[dict], ss_tol_db: float = 0.1) -> list[int]:
    """Indices of the points the judged figures are read from: the first two (small-signal gain and its
    settling check), the two around OP1dB and around P3dB, and the points of the greatest Pout, PAE and
    Vce with their two neighbours (so that a re-run in which a neighbour overtakes is seen)."""
    pin = [p["pin_dbm"] for p in table]
    gain = [p["gain_db"] for p in table]
    idx = {0, 1} if len(table) > 1 else {0}
    for drop in (1.0, 3.0):
        try:
            idx |= set(bracket(pin, gain, gain[0], drop))
        except BenchError:
            if drop == 1.0:
                raise
    for key in GREATEST_KEYS:
        k = int(np.argmax([p[key] for p in table]))
        idx |= {j for j in (k - 1, k, k + 1) if 0 <= j < len(table)}   # a neighbour may take the lead
    return sorted(idx)


GREATEST_KEYS = ("pout_dbm", "pae_pct", "vce_peak_v")   # Psat, peak PAE, collector peak: greatest over a sweep
NEAR_TARGET_DB = 0.5   # a point below a compression bracket whose gain lies this close to the target is re-run too


def widen(table: list[dict], runs: dict[int, dict], ss_tol_db: float = 0.1) -> list[int]:
    """Indices (of the sweep `table`) still to re-run so that every figure of the re-run points alone is
    read from re-run points only and bracketed by them:
      - each greatest value (Psat, peak PAE, collector peak) of the re-run points sits at index k whose
        grid neighbours k-1 and k+1 (where the sweep has them) are re-run too: the re-run maximum is
        bracketed by re-run points, wherever the re-run moved it;
      - each compression figure (1 dB, 3 dB) is read between two re-run points adjacent on the sweep's grid
        (every grid point between a non-adjacent pair is added), and a grid point below that pair whose gain
        at the sweep's step lies within NEAR_TARGET_DB of the re-run target is re-run as well; when the
        re-run points never fall to the target, the grid point above the highest re-run one is added (past
        the grid's end that is a failure for 1 dB; P3dB is then not a figure of the re-run, NaN, and its
        move is never within its limit).
    Grid points not re-run that lie further away are not judged at the re-run's numerics (a far second
    maximum or a far dip below the target would go unseen; the sweeps' Pout, PAE and Vce rise to one
    maximum and their gain falls monotonically past the first points, as the sweep tables show)."""
    if not runs:
        return [0, 1]
    sub_idx = sorted(runs)
    sub = [runs[i] for i in sub_idx]
    want: set[int] = set()
    n = len(table)
    for key in GREATEST_KEYS:
        k = sub_idx[int(np.argmax([p[key] for p in sub]))]
        want |= {j for j in (k - 1, k + 1) if 0 <= j < n}
    pin = [p["pin_dbm"] for p in sub]
    gain = [p["gain_db"] for p in sub]
    for drop in (1.0, 3.0):
        try:
            a, b = bracket(pin, gain, gain[0], drop)
        except BenchError:
            # the re-run points never fall to the target: walk up the grid past the highest re-run point
            if sub_idx[-1] + 1 < n:
                want.add(sub_idx[-1] + 1)
            elif drop == 1.0:
                raise BenchError(f"no {drop:g} dB compression among the re-run points, the whole grid re-run")
            continue
        ia, ib = sub_idx[a], sub_idx[b]
        want |= set(range(ia + 1, ib))
        target = gain[0] - drop
        want |= {j for j in range(1, ia) if abs(table[j]["gain_db"] - target) <= NEAR_TARGET_DB}
    return sorted(want - set(runs))


def rerun_search(table: list[dict], first: list[int], run, max_rounds: int = 20) -> dict[int, dict]:
    """Re-run `first` (indices of `table`) with run(indices) -> {index: point}, then widen() until
    nothing is left to add; returns every re-run point by index. Fails past max_rounds."""
    runs: dict[int, dict] = {}
    todo = sorted(set(first))
    for _ in range(max_rounds):
        if not todo:
            return runs
        got = run(todo)
        if set(got) != set(todo):
            raise BenchError(f"re-run returned points {sorted(got)} for {todo}")
        runs.update(got)
        todo = widen(table, runs)
    raise BenchError(f"re-run search did not close in {max_rounds} rounds ({len(runs)} points re-run)")


def convergence(table: list[dict], num, runner, *, ss_tol_db: float = 0.1, workers: int = 2) -> dict:
    """Re-run the points the figures are read from (read_points) with num.tighter() and with
    num.half_step(), widened (rerun_search) until each figure of each re-run is read from, and bracketed
    by, points all run with that re-run's numerics; the figures of those points alone, their moves
    against the sweep's own, and per figure whether both moves are within CONVERGENCE_LIMITS.
    runner(pin_dbm, index, numerics, name) -> point runs one point ("tight" or "half_step" in name);
    power_sweep passes one that runs power.run_point, tests a synthetic one."""
    base = sweep_figures(table, ss_tol_db)
    first = read_points(table, ss_tol_db)
    out = {"points": [table[i]["pin_dbm"] for i in first], "limits": dict(CONVERGENCE_LIMITS)}
    for name, n2 in (("tight", num.tighter()), ("half_step", num.half_step())):
        def run(idx, n2=n2, name=name):
            with ThreadPoolExecutor(max_workers=workers) as pool:
                futs = {i: pool.submit(runner, table[i]["pin_dbm"], i, n2, name) for i in idx}
                return {i: f.result() for i, f in futs.items()}
        runs = rerun_search(table, first, run)
        t2 = [runs[i] for i in sorted(runs)]
        f2 = sweep_figures(t2, ss_tol_db)
        out[name] = {"numerics": n2.text(), "points": [p["pin_dbm"] for p in t2],
                     "figures": {k: f2[k] for k in CONVERGENCE_LIMITS},
                     "at": {k: f2[a] for k, a in FIGURE_AT.items()},
                     "moves": {k: f2[k] - base[k] for k in CONVERGENCE_LIMITS}}
    out["converged"] = {k: all(abs(out[n]["moves"][k]) <= lim for n in ("tight", "half_step"))
                        for k, lim in CONVERGENCE_LIMITS.items()}
    return out


FIGURE_AT = {"psat_dbm": "psat_pin_dbm", "pae_peak_pct": "pae_peak_pin_dbm", "vce_peak_v": "vce_peak_pin_dbm",
             "op1db_dbm": "ip1db_dbm", "p3db_dbm": "ip3db_dbm"}


def sweep_figures(table: list[dict], ss_tol_db: float = 0.1) -> dict:
    """The judged figures of a sweep table: small-signal gain (the lowest Pin's), OP1dB, P3dB, Psat (the
    greatest Pout), peak PAE (the greatest PAE) and the peak collector voltage (the greatest), each
    with the Pin where it occurs. Greatest values are taken over every point, wherever they sit."""
    if len(table) < 2:
        raise BenchError("a sweep needs at least two points")
    pin = np.array([p["pin_dbm"] for p in table])
    if np.any(np.diff(pin) <= 0):
        raise BenchError("sweep points are not in rising Pin order")
    kinds = {p.get("numerics") for p in table}
    if len(kinds) != 1:
        raise BenchError(f"sweep table mixes points run with different numerics ({len(kinds)} kinds, e.g. "
                         f"{sorted(map(str, kinds))[:2]}): a figure is read from points of one kind only")
    gain = np.array([p["gain_db"] for p in table])
    pout = np.array([p["pout_dbm"] for p in table])
    g_ss = float(gain[0])
    flags = []
    ss_delta = float(gain[1] - gain[0])
    if abs(ss_delta) > ss_tol_db:
        flags.append(f"small-signal gain not settled: first two points differ by {ss_delta:+.3f} dB "
                     f"(> {ss_tol_db} dB); start the sweep lower")
    ip1, op1 = compression_point(pin, gain, g_ss, 1.0)
    try:
        ip3, op3 = compression_point(pin, gain, g_ss, 3.0)
    except BenchError:
        ip3 = op3 = float("nan")
    i_sat = int(np.argmax(pout))
    i_pae = int(np.argmax([p["pae_pct"] for p in table]))
    i_vce = int(np.argmax([p["vce_peak_v"] for p in table]))
    i_icc = int(np.argmax([p["icc_dc_a"] for p in table]))
    vbc = [p.get("vbc_peak_v", float("nan")) for p in table]
    i_vbc = int(np.nanargmax(vbc)) if not all(np.isnan(vbc)) else 0
    return {
        "icc_dc_max_a": float(table[i_icc]["icc_dc_a"]), "icc_dc_max_pin_dbm": float(pin[i_icc]),
        "gain_ss_db": g_ss, "ss_delta_db": ss_delta, "flags": flags,
        "ip1db_dbm": ip1, "op1db_dbm": op1, "ip3db_dbm": ip3, "p3db_dbm": op3,
        "psat_dbm": float(pout[i_sat]), "psat_pin_dbm": float(pin[i_sat]),
        "pin_top_dbm": float(pin[-1]), "compression_top_db": float(g_ss - gain[-1]),
        "pae_peak_pct": float(table[i_pae]["pae_pct"]), "pae_peak_pin_dbm": float(pin[i_pae]),
        "vce_peak_v": float(table[i_vce]["vce_peak_v"]), "vce_peak_pin_dbm": float(pin[i_vce]),
        "vbc_peak_v": float(vbc[i_vbc]), "vbc_peak_pin_dbm": float(pin[i_vbc]),
    }


def format_convergence(res: dict) -> str:
    """The convergence re-runs as text: each figure at the sweep's step, its moves, converged or not."""
    c = res.get("convergence")
    if not c:
        return "convergence: not checked"
    rows = [f"convergence: points re-run at Pin {', '.join(f'{p:g}' for p in c['points'])} dBm "
            f"({c.get('seconds', float('nan')):.0f} s; the sweep itself {res.get('sweep_seconds', float('nan')):.0f} s)",
            f"  tight: {c['tight']['numerics']}", f"  half_step: {c['half_step']['numerics']}",
            f"{'figure':>14} {'at step':>9} {'tight':>9} {'half step':>9} {'limit':>6}  converged"]
    for k, lim in c["limits"].items():
        rows.append(f"{k:>14} {res[k]:9.3f} {c['tight']['figures'][k]:9.3f} {c['half_step']['figures'][k]:9.3f} "
                    f"{lim:6.2f}  {'yes' if c['converged'][k] else 'NO'}")
    return "\n".join(rows)
