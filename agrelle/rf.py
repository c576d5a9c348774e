"""RF arithmetic shared by the benches: power units, stability factors, Fourier extraction.

Stability (own formulas, two-port S-parameters, any reference impedance):
  Delta = S11*S22 - S12*S21
  K     = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12*S21|)          (Rollett)
  mu    = (1 - |S11|^2) / (|S22 - Delta*conj(S11)| + |S12*S21|)         (Edwards-Sinsky, load side)
  mu'   = (1 - |S22|^2) / (|S11 - Delta*conj(S22)| + |S12*S21|)         (source side)
Unconditionally stable at a frequency iff K > 1 and |Delta| < 1, or iff mu > 1.

Fourier extraction works on uniformly sampled data that spans whole periods exactly;
anything else raises, because a window that is not whole periods leaks and biases the
fundamental without any visible sign.
"""
from __future__ import annotations

import math
import numpy as np


class RFError(ValueError):
    """Input that the RF helpers cannot turn into a trustworthy number."""


# ---------------------------------------------------------------- units

def dbm_to_w(p_dbm):
    return 1e-3 * 10.0 ** (np.asarray(p_dbm, dtype=float) / 10.0)


def w_to_dbm(p_w):
    p = np.asarray(p_w, dtype=float)
    if np.any(p <= 0):
        raise RFError(f"power must be > 0 W to express in dBm, got {p_w}")
    return 10.0 * np.log10(p / 1e-3)


def db20(x):
    return 20.0 * np.log10(np.abs(x))


def source_amplitude(p_avail_w: float, r: float = 50.0) -> float:
    """Peak open-circuit amplitude of a source of resistance r with available power p_avail_w."""
    return float(np.sqrt(8.0 * r * p_avail_w))


def s_from_z(z, z0: float = 50.0):
    """Reflection coefficient of impedance z in a z0 system."""
    z = np.asarray(z, dtype=complex)
    return (z - z0) / (z + z0)


# ---------------------------------------------------------------- stability

def stability(s) -> dict:
    """K, Delta, |Delta|, mu, mu' at every frequency of s with shape (n, 2, 2) or (2, 2).

    Returns arrays (numpy) under keys K, delta, delta_abs, mu, mu_prime.
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = s[None]
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise RFError(f"S-parameters must have shape (n,2,2), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise RFError("S-parameters hold NaN or inf")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    p = np.abs(s12 * s21)
    if np.any(p == 0):
        raise RFError("|S12*S21| is zero at some frequency: K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * p)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + p)
    mu_p = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + p)
    return {"K": k, "delta": delta, "delta_abs": np.abs(delta), "mu": mu, "mu_prime": mu_p}


def extreme_over(freq, values, mode: str = "min") -> tuple[float, float]:
    """(worst value, frequency where it occurs) of values over freq; mode 'min' or 'max'.

    Works for any order of freq; a tie returns the lowest frequency among the tied.
    """
    f = np.asarray(freq, dtype=float)
    v = np.asarray(values, dtype=float)
    if f.shape != v.shape or f.ndim != 1 or f.size == 0:
        raise RFError(f"freq and values must be equal non-empty 1-D arrays, got {f.shape} {v.shape}")
    if not np.all(np.isfinite(v)):
        raise RFError("values hold NaN or inf")
    if mode == "min":
        best = v.min()
    elif mode == "max":
        best = v.max()
    else:
        raise RFError(f"mode must be 'min' or 'max', not {mode!r}")
    idx = np.flatnonzero(v == best)
    i = idx[np.argmin(f[idx])]
    return float(v[i]), float(f[i])


def worst_over_corners(results: dict, key: str, mode: str = "min") -> tuple[float, str]:
    """(worst value, corner name) of results[corner][key] over corners; mode 'min' or 'max'."""
    if not results:
        raise RFError("no corner results to compare")
    items = [(float(r[key]), name) for name, r in results.items()]
    if any(not np.isfinite(v) for v, _ in items):
        raise RFError(f"{key} is not finite in some corner")
    pick = min if mode == "min" else max if mode == "max" else None
    if pick is None:
        raise RFError(f"mode must be 'min' or 'max', not {mode!r}")
    v = pick(v for v, _ in items)
    return v, sorted(n for x, n in items if x == v)[0]


# ---------------------------------------------------------------- Fourier

def check_whole_periods(t, f0: float, rtol: float = 1e-6) -> tuple[int, int]:
    """Check t is uniform and spans whole periods of f0 (N samples, last one excluded).

    Returns (n_periods, samples_per_period). Raises RFError otherwise.
    """
    t = np.asarray(t, dtype=float)
    n = t.size
    if n < 4:
        raise RFError("too few samples for a Fourier window")
    dt = np.diff(t)
    step = (t[-1] - t[0]) / (n - 1)
    if np.max(np.abs(dt - step)) > rtol * step * 10 + 1e-21:
        raise RFError(f"time samples are not uniform (step spread {np.ptp(dt):.3g} s on {step:.3g} s)")
    period = 1.0 / f0
    span = n * step  # window length: N samples of a periodic signal
    n_per = span / period
    k = int(round(n_per))
    if k < 1 or abs(n_per - k) > 1e-4:
        raise RFError(f"window of {n} samples is {n_per:.6f} periods, not a whole number")
    if n % k:
        raise RFError(f"{n} samples do not split into {k} equal periods")
    return k, n // k


def harmonics(t, x, f0: float) -> np.ndarray:
    """Complex peak amplitudes at DC, f0, 2 f0, ... (index = harmonic) of x over whole periods.

    Index 0 is the mean (a real DC value); index h >= 1 is the peak phasor of harmonic h,
    so x(t) = Re(sum_h a_h exp(j 2 pi h f0 (t - t[0]))). Harmonics at or above the Nyquist
    rate are not returned.
    """
    k, m = check_whole_periods(t, f0)
    x = np.asarray(x, dtype=float)
    if x.shape != np.shape(t):
        raise RFError("t and x differ in length")
    if not np.all(np.isfinite(x)):
        raise RFError("waveform holds NaN or inf")
    n = x.size
    spec = np.fft.rfft(x) / n
    nh = (m - 1) // 2  # strictly below Nyquist
    out = np.empty(nh + 1, dtype=complex)
    out[0] = spec[0].real
    out[1:] = 2.0 * spec[k * np.arange(1, nh + 1)]
    return out


def dft_at(t, x, f: float, f0: float | None = None) -> complex:
    """Peak phasor of x at frequency f by a direct DFT sum over whole periods of f0 (default f).

    Independent of numpy's FFT; used to cross-check harmonics().
    """
    check_whole_periods(t, f0 or f)
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    return complex(2.0 / x.size * np.sum(x * np.exp(-2j * np.pi * f * (t - t[0]))))


def time_mean(t, y, t0: float, t1: float) -> float:
    """Mean of y over [t0, t1] by the trapezoid rule on possibly non-uniform samples.

    The end points are linearly interpolated; t must cover [t0, t1].
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t[0] > t0 + 1e-21 or t[-1] < t1 - 1e-21:
        raise RFError(f"samples span [{t[0]:.4g}, {t[-1]:.4g}] s, not [{t0:.4g}, {t1:.4g}] s")
    if np.any(np.diff(t) < 0):
        raise RFError("time samples go backwards")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def max_gain_db(s) -> tuple[float, str]:
    """Maximum available gain of a two-port at one frequency (s: 2x2) when it is unconditionally
    stable (K > 1 and |Delta| < 1): MAG = |S21/S12| (K - sqrt(K^2 - 1)); otherwise the maximum stable
    gain MSG = |S21/S12|. Returns (dB, "MAG" or "MSG")."""
    s = np.asarray(s, dtype=complex)
    if s.shape != (2, 2) or not np.all(np.isfinite(s)):
        raise RFError(f"max_gain_db needs one finite 2x2 S matrix, got shape {s.shape}")
    st = stability(s)
    k, d = float(st["K"][0]), float(st["delta_abs"][0])
    ratio = abs(s[1, 0] / s[0, 1])
    if k > 1 and d < 1:
        return 10 * math.log10(ratio * (k - math.sqrt(k * k - 1))), "MAG"
    return 10 * math.log10(ratio), "MSG"


def unilateral_gain_db(s) -> float:
    """Mason's unilateral power gain U of a two-port at one frequency (s: 2x2), from its S-parameters:
    U = |S21/S12 - 1|^2 / (2 K |S21/S12| - 2 Re(S21/S12)). U does not change when lossless reciprocal
    networks are added around the two-port, so the drop of U when a part is added is that part's
    loss (a gain budget that also holds where the part is not unconditionally stable)."""
    s = np.asarray(s, dtype=complex)
    if s.shape != (2, 2) or not np.all(np.isfinite(s)):
        raise RFError(f"unilateral_gain_db needs one finite 2x2 S matrix, got shape {s.shape}")
    k = float(stability(s)["K"][0])
    r = s[1, 0] / s[0, 1]
    den = 2 * k * abs(r) - 2 * r.real
    if not den > 0:
        raise RFError(f"U undefined (denominator {den:.3g})")
    return 10 * math.log10(abs(r - 1) ** 2 / den)
