"""Figures of merit from ngspice vectors.

Every function checks its input and raises MeasureError (a ValueError) when it
cannot judge it: too few points, a non-increasing axis, NaN or inf, no
crossing, a window that is not whole periods or lies outside the data.
Frequencies in Hz, times in s, voltages in V, currents in A.
"""

from __future__ import annotations

import math
from collections.abc import Mapping, Sequence

import numpy as np

__all__ = [
    "MeasureError", "gain_db_at", "f3db", "peak_db", "atten_db", "alias_db",
    "butterworth_db", "shortfall_db", "least_atten_db",
    "resample_uniform", "tone", "thd_pct", "held_samples",
    "correlation_gain_db", "ripple_shift_uv", "settle_time",
    "shot_noise_vrms", "integrate_noise_vrms",
]

Q_E = 1.602176634e-19     # elementary charge, C (exact, SI 2019)
HALF_POWER_DB = 10.0 * math.log10(2.0)   # 3.0103 dB
_PERIOD_TOL = 1e-6        # allowed error of a "whole" period count, in periods


class MeasureError(ValueError):
    """The input cannot be judged (see the function's checks)."""


# ---------------------------------------------------------------- checks

def _array(x, name: str, n: int | None = None, min_len: int = 1,
           allow_complex: bool = False) -> np.ndarray:
    """x as a finite 1-D array (length n if given, at least min_len)."""
    try:
        a = np.asarray(x, dtype=complex if allow_complex else float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a numeric array") from None
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if allow_complex and not np.any(a.imag):
        a = a.real
    if n is not None and a.size != n:
        raise MeasureError(f"{name}: {a.size} points, axis has {n}")
    if a.size < min_len:
        raise MeasureError(f"{name}: {a.size} points, need at least {min_len}")
    bad = np.flatnonzero(~np.isfinite(a))
    if bad.size:
        raise MeasureError(f"{name}: non-finite value at index {bad[0]}")
    return a


def _axis(x, name: str, min_len: int = 2) -> np.ndarray:
    """x as a finite, strictly increasing 1-D array."""
    a = _array(x, name, min_len=min_len)
    step = np.diff(a)
    bad = np.flatnonzero(step <= 0)
    if bad.size:
        i = bad[0]
        raise MeasureError(
            f"{name}: not strictly increasing at index {i + 1} "
            f"({a[i]:.9g} -> {a[i + 1]:.9g})"
        )
    return a


def _whole(n_periods, what: str) -> int:
    """n_periods as a positive integer, if it is one within _PERIOD_TOL."""
    n = float(n_periods)
    k = round(n)
    if not math.isfinite(n) or k < 1 or abs(n - k) > _PERIOD_TOL * max(1, k):
        raise MeasureError(
            f"{what}: {n:.9g} periods is not a whole number of periods (>= 1)"
        )
    return int(k)


def _mag_db(freq, h, name: str = "h") -> tuple[np.ndarray, np.ndarray]:
    """(log10 f, 20 log10 |H|) for a positive frequency axis."""
    f = _axis(freq, "freq")
    if f[0] <= 0:
        raise MeasureError(f"freq: must be positive for a log axis, starts at {f[0]:.9g}")
    m = np.abs(_array(h, name, n=f.size, allow_complex=True))
    zero = np.flatnonzero(m <= 0)
    if zero.size:
        raise MeasureError(f"{name}: |H| is zero at {f[zero[0]]:.9g} Hz")
    return np.log10(f), 20.0 * np.log10(m)


def _db_at(lf, db, f: float, what: str) -> float:
    """20 log10 |H(f)|, linear in log f between the bracketing points."""
    if not (f > 0 and math.isfinite(f)):
        raise MeasureError(f"{what}: frequency {f!r} must be positive")
    x = math.log10(f)
    span = abs(lf[-1]) * 1e-12 + 1e-15
    if x < lf[0] - span or x > lf[-1] + span:
        raise MeasureError(
            f"{what}: {f:.9g} Hz is outside the sweep "
            f"{10 ** lf[0]:.9g} .. {10 ** lf[-1]:.9g} Hz"
        )
    return float(np.interp(x, lf, db))


def _trapz(x: np.ndarray, y: np.ndarray) -> float:
    """Trapezoid integral: sum (x[i+1] - x[i]) (y[i] + y[i+1]) / 2."""
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) * 0.5))


def _in_window(t: np.ndarray, t0: float, t1: float, what: str) -> None:
    tol = 1e-12 * max(abs(t[0]), abs(t[-1]), t1 - t0)
    if t0 < t[0] - tol or t1 > t[-1] + tol:
        raise MeasureError(
            f"{what}: window [{t0:.9g}, {t1:.9g}] s is not inside the data "
            f"[{t[0]:.9g}, {t[-1]:.9g}] s"
        )


# ---------------------------------------------------------------- AC sweeps

def gain_db_at(freq, h, f: float) -> float:
    """G(f) = 20 log10 |H(f)|, interpolated linearly in log f (h complex or |H|)."""
    lf, db = _mag_db(freq, h)
    return _db_at(lf, db, f, "gain_db_at")


def f3db(freq, h, ref: float = 10.0) -> float:
    """f-3dB: the first f > ref with 20 log10(|H(f)|/|H(ref)|) = -10 log10 2 (-3.0103 dB).

    Between the bracketing points log f is interpolated linearly in dB (a
    straight line on a log-log plot); the point at ref itself opens the search.
    """
    lf, db = _mag_db(freq, h)
    d_ref = _db_at(lf, db, ref, "f3db ref")
    target = d_ref - HALF_POWER_DB
    above = lf > math.log10(ref)
    x = np.concatenate(([math.log10(ref)], lf[above]))
    d = np.concatenate(([d_ref], db[above]))
    below = np.flatnonzero(d < target)
    if below.size == 0:
        raise MeasureError(
            f"f3db: |H| never falls 3.0103 dB below |H({ref:.9g} Hz)| up to "
            f"{10 ** lf[-1]:.9g} Hz (min {np.min(d) - d_ref:.4g} dB)"
        )
    i = below[0]
    frac = (d[i - 1] - target) / (d[i - 1] - d[i])
    return float(10 ** (x[i - 1] + frac * (x[i] - x[i - 1])))


def peak_db(freq, h, ref: float = 10.0) -> float:
    """Peaking P = max over f >= ref of 20 log10(|H(f)|/|H(ref)|), 0 if |H| never rises.

    The grid maximum is refined by a parabola in log f through it and its two
    neighbours.  A maximum at the last point (still rising) is an error.
    """
    lf, db = _mag_db(freq, h)
    d_ref = _db_at(lf, db, ref, "peak_db ref")
    above = lf > math.log10(ref)
    x = np.concatenate(([math.log10(ref)], lf[above]))
    d = np.concatenate(([d_ref], db[above])) - d_ref
    i = int(np.argmax(d))
    if d[i] <= 0.0:
        return 0.0
    if i == d.size - 1:
        raise MeasureError(
            f"peak_db: |H| still rising at the end of the sweep ({10 ** x[i]:.9g} Hz)"
        )
    c2, c1, c0 = np.polyfit(x[i - 1:i + 2] - x[i], d[i - 1:i + 2], 2)
    best = d[i]
    if c2 < 0:
        xv = min(max(-c1 / (2 * c2), x[i - 1] - x[i]), x[i + 1] - x[i])
        best = max(best, c2 * xv * xv + c1 * xv + c0)
    return float(best)


def atten_db(freq, h, f: float = 2500.0, ref: float = 10.0) -> float:
    """Attenuation A = 20 log10(|H(ref)|/|H(f)|), both interpolated in log f."""
    lf, db = _mag_db(freq, h)
    return _db_at(lf, db, ref, "atten_db ref") - _db_at(lf, db, f, "atten_db")


def alias_db(freq, h, f_lo: float = 750.0, f_hi: float = 10e3, ref: float = 10.0,
             min_per_decade: float = 10.0) -> float:
    """Least attenuation in a band: A = min over f_lo <= f <= f_hi of 20 log10(|H(ref)|/|H(f)|).

    For the anti-alias filter the band is the one that folds onto the passband at the ADC's
    rate (750 Hz to 10 kHz at 1 kS/s and 250 Hz).  |H| in dB is taken linear in log f between
    points, so the least attenuation lies at a sweep point inside the band or at a band edge
    (interpolated).  The sweep must cover [f_lo, f_hi] with at least min_per_decade points a
    decade, or a peak inside the band could fall between two points.
    """
    if not (f_lo > 0 and math.isfinite(f_lo) and math.isfinite(f_hi) and f_hi > f_lo):
        raise MeasureError(f"alias_db: band [{f_lo!r}, {f_hi!r}] Hz must be positive and not empty")
    lf, db = _mag_db(freq, h)
    d_ref = _db_at(lf, db, ref, "alias_db ref")
    d_lo = _db_at(lf, db, f_lo, "alias_db band")
    d_hi = _db_at(lf, db, f_hi, "alias_db band")
    inner = _band_points(lf, math.log10(f_lo), math.log10(f_hi), min_per_decade, "alias_db")
    worst = max(d_lo, d_hi, float(np.max(db[inner])) if np.any(inner) else -math.inf)
    return d_ref - worst


def butterworth_db(f, fc: float, order: int = 5):
    """20 log10 |B(f)| of the ideal Butterworth low-pass of that order, f-3dB = fc:
    -10 log10(1 + (f/fc)^(2 order))."""
    x = np.asarray(f, dtype=float) / fc
    return -10.0 * np.log10(1.0 + x ** (2 * order))


def _band_points(lf, x_lo: float, x_hi: float, min_per_decade: float, what: str) -> np.ndarray:
    """The sweep points strictly inside [10^x_lo, 10^x_hi]; fewer than min_per_decade a decade
    is an error (a peak or a notch could fall between two points)."""
    inner = (lf > x_lo) & (lf < x_hi)
    need = min_per_decade * (x_hi - x_lo)
    if np.count_nonzero(inner) + 1 < need:
        raise MeasureError(
            f"{what}: {np.count_nonzero(inner)} sweep points inside {10 ** x_lo:.9g} .. "
            f"{10 ** x_hi:.9g} Hz, need {min_per_decade:g} a decade ({math.ceil(need) - 1})"
        )
    return inner


def shortfall_db(freq, h, lo: float = 2.0, hi: float = 4.0, ref: float = 10.0,
                 order: int = 5, min_per_decade: float = 20.0) -> float:
    """Largest shortfall of a low-pass response below the ideal Butterworth of that order at the
    response's own f-3dB and gain (design review R28), over lo to hi times its f-3dB:

        S = max over lo fc <= f <= hi fc of [20 log10(|H(f)|/|H(ref)|) - (B(f) - B(ref))]

    fc = f3db(freq, h, ref), B = butterworth_db(., fc, order). S > 0 where |H| stands above the
    ideal (attenuation missing), S < 0 where the response falls faster. |H| in dB is linear in log
    f between sweep points, so S is taken at the points inside the band and at its two edges.
    """
    if not (math.isfinite(lo) and math.isfinite(hi) and 1.0 < lo < hi):
        raise MeasureError(f"shortfall_db: band {lo!r} to {hi!r} times f-3dB must be above 1 "
                           "and not empty")
    if int(order) != order or order < 1:
        raise MeasureError(f"shortfall_db: order {order!r} must be a positive integer")
    fc = f3db(freq, h, ref)
    lf, db = _mag_db(freq, h)
    d_ref = _db_at(lf, db, ref, "shortfall_db ref")
    b_ref = float(butterworth_db(ref, fc, order))
    f_lo, f_hi = lo * fc, hi * fc
    d_lo = _db_at(lf, db, f_lo, "shortfall_db band")
    d_hi = _db_at(lf, db, f_hi, "shortfall_db band")
    inner = _band_points(lf, math.log10(f_lo), math.log10(f_hi), min_per_decade, "shortfall_db")
    f_in = 10 ** lf[inner]
    short = np.concatenate((
        [d_lo - d_ref - (float(butterworth_db(f_lo, fc, order)) - b_ref),
         d_hi - d_ref - (float(butterworth_db(f_hi, fc, order)) - b_ref)],
        db[inner] - d_ref - (butterworth_db(f_in, fc, order) - b_ref)))
    return float(np.max(short))


def least_atten_db(freq, h, f_lo: float = 2500.0, f_hi: float = 100e3, ref: float = 10.0,
                   min_per_decade: float = 10.0) -> float:
    """Least attenuation over a band of the stopband, relative to the gain at ref:

        A = min over f_lo <= f <= f_hi of 20 log10(|H(ref)|/|H(f)|)

    (design review R28: 2.5 kHz to 100 kHz, where a flat floor or a feedthrough would show).
    |H| in dB is linear in log f between points: A lies at a point inside the band or at an edge.
    """
    if not (f_lo > 0 and math.isfinite(f_lo) and math.isfinite(f_hi) and f_hi > f_lo):
        raise MeasureError(f"least_atten_db: band [{f_lo!r}, {f_hi!r}] Hz must be positive and "
                           "not empty")
    lf, db = _mag_db(freq, h)
    d_ref = _db_at(lf, db, ref, "least_atten_db ref")
    d_lo = _db_at(lf, db, f_lo, "least_atten_db band")
    d_hi = _db_at(lf, db, f_hi, "least_atten_db band")
    inner = _band_points(lf, math.log10(f_lo), math.log10(f_hi), min_per_decade,
                         "least_atten_db")
    worst = max(d_lo, d_hi, float(np.max(db[inner])) if np.any(inner) else -math.inf)
    return d_ref - worst


# ---------------------------------------------------------------- transients

def resample_uniform(t, x, t0: float, t1: float, n: int) -> tuple[np.ndarray, np.ndarray]:
    """x on the uniform grid t_k = t0 + k (t1 - t0)/n, k = 0..n-1 (linear interpolation).

    Returns (t_k, x(t_k)); [t0, t1] must lie inside t.
    """
    ta = _axis(t, "t")
    xa = _array(x, "x", n=ta.size)
    if int(n) != n or n < 2:
        raise MeasureError(f"resample_uniform: n = {n!r}, need an integer >= 2")
    if not t1 > t0:
        raise MeasureError(f"resample_uniform: t1 = {t1:.9g} must exceed t0 = {t0:.9g}")
    _in_window(ta, t0, t1, "resample_uniform")
    tk = t0 + (t1 - t0) * np.arange(int(n)) / int(n)
    return tk, np.interp(tk, ta, xa)


def tone(t, x, f: float, t0: float, n_periods) -> complex:
    """Complex amplitude A of the tone at f over [t0, t0 + n_periods/f).

    Weighted least squares  min sum_i w_i (x_i - a cos wt_i - b sin wt_i - c)^2,
    w = 2 pi f, over the samples in the window; A = a - j b, so that
    x(t) ~ Re(A e^{jwt}) + c, |A| is the amplitude and arg A the phase at t = 0.
    w_i = (t_{i+1} - t_{i-1})/2 taken cyclically over the window (the
    periodic trapezoid rule): equal weights for uniform samples, such as one
    held sample per clock, where the fit equals the DFT bin.

    The samples must cover the window: neither end may leave a gap wider
    than the largest step between samples.
    """
    ta = _axis(t, "t", min_len=3)
    xa = _array(x, "x", n=ta.size)
    if not (f > 0 and math.isfinite(f)):
        raise MeasureError(f"tone: frequency {f!r} must be positive")
    n = _whole(n_periods, "tone")
    span = n / f
    t1 = t0 + span
    tol = 1e-9 * span
    sel = (ta >= t0 - tol) & (ta < t1 - tol)
    ts, xs = ta[sel], xa[sel]
    if ts.size < 3:
        raise MeasureError(
            f"tone: {ts.size} samples in [{t0:.9g}, {t1:.9g}) s, need at least 3"
        )
    gap = float(np.max(np.diff(ts)))
    if ts[0] - t0 > gap + tol or t1 - ts[-1] > gap + tol:
        raise MeasureError(
            f"tone: samples [{ts[0]:.9g}, {ts[-1]:.9g}] s do not cover the window "
            f"[{t0:.9g}, {t1:.9g}) s of {n} periods at {f:.9g} Hz"
        )
    prev = np.concatenate(([ts[-1] - span], ts[:-1]))
    nxt = np.concatenate((ts[1:], [ts[0] + span]))
    sw = np.sqrt(0.5 * (nxt - prev))
    th = 2 * math.pi * f * (ts - t0)
    m = np.column_stack((np.cos(th), np.sin(th), np.ones_like(th))) * sw[:, None]
    coef, _, rank, sv = np.linalg.lstsq(m, xs * sw, rcond=None)
    if rank < 3 or sv[-1] < 1e-9 * sv[0]:
        raise MeasureError(
            "tone: the samples cannot separate sine, cosine and offset "
            f"({ts.size} samples at {f:.9g} Hz)"
        )
    a, b = coef[0], coef[1]
    return complex(a - 1j * b) * complex(np.exp(-2j * math.pi * f * t0))


def thd_pct(t, x, f0: float, t0: float, n_periods, n_harm: int = 9) -> float:
    """THD = 100 sqrt(sum_{k=2..n_harm} A_k^2) / A_1  in %.

    A_k from the DFT of x resampled uniformly over n_periods whole periods of
    f0 from t0, with max(256, 4 n_harm) points per period (bin k n_periods
    holds harmonic k).  The data must have 2 n_harm + 1 samples per period
    on average in the window.
    """
    if int(n_harm) != n_harm or n_harm < 2:
        raise MeasureError(f"thd_pct: n_harm = {n_harm!r}, need an integer >= 2")
    if not (f0 > 0 and math.isfinite(f0)):
        raise MeasureError(f"thd_pct: frequency {f0!r} must be positive")
    n = _whole(n_periods, "thd_pct")
    ta = _axis(t, "t")
    t1 = t0 + n / f0
    _in_window(ta, t0, t1, "thd_pct")
    have = int(np.count_nonzero((ta >= t0) & (ta <= t1)))
    if have < (2 * n_harm + 1) * n:
        raise MeasureError(
            f"thd_pct: {have} samples in {n} periods, need {(2 * n_harm + 1) * n} "
            f"for {n_harm} harmonics"
        )
    ppp = max(256, 4 * int(n_harm))
    _, xu = resample_uniform(ta, x, t0, t1, n * ppp)
    spec = np.abs(np.fft.rfft(xu))
    amp = spec[n * np.arange(1, int(n_harm) + 1)]
    if amp[0] <= 0:
        raise MeasureError(f"thd_pct: no fundamental at {f0:.9g} Hz")
    return float(100.0 * math.sqrt(float(np.sum(amp[1:] ** 2))) / amp[0])


def held_samples(t, v, edges, delay: float) -> np.ndarray:
    """v(e_k + delay) for every edge e_k, linear interpolation in t."""
    ta = _axis(t, "t")
    va = _array(v, "v", n=ta.size)
    te = _array(edges, "edges") + delay
    out = np.flatnonzero((te < ta[0]) | (te > ta[-1]))
    if out.size:
        k = out[0]
        raise MeasureError(
            f"held_samples: edge {k} + delay = {te[k]:.9g} s is outside the data "
            f"[{ta[0]:.9g}, {ta[-1]:.9g}] s"
        )
    return np.interp(te, ta, va)


def correlation_gain_db(ts, ys, xs, f: float) -> float:
    """G = 20 log10(|Y| / |X|), Y and X the tone() amplitudes of ys and xs at f.

    ys and xs are taken at the same instants ts; the N samples stand for the
    window [ts_0, ts_0 + N dt), dt = (ts_{N-1} - ts_0)/(N - 1), which must be
    whole periods of f.
    """
    ta = _axis(ts, "ts", min_len=3)
    ya = _array(ys, "ys", n=ta.size)
    xa = _array(xs, "xs", n=ta.size)
    if not (f > 0 and math.isfinite(f)):
        raise MeasureError(f"correlation_gain_db: frequency {f!r} must be positive")
    dt = (ta[-1] - ta[0]) / (ta.size - 1)
    n = _whole(ta.size * dt * f, "correlation_gain_db: samples span")
    y = tone(ta, ya, f, ta[0], n)
    x = tone(ta, xa, f, ta[0], n)
    if abs(x) == 0 or abs(y) == 0:
        raise MeasureError("correlation_gain_db: no tone at f in the "
                           + ("input" if abs(x) == 0 else "output"))
    return float(20.0 * math.log10(abs(y) / abs(x)))


def ripple_shift_uv(t, y_with, y_without, t0: float, t1: float,
                    f_keep: float = 250.0, *, f_ripple: float) -> tuple[float, float]:
    """In-band output shift caused by supply ripple, in uV: (mean, rms).

    d = y_with - y_without after resampling both runs onto one uniform grid of
    [t0, t1), which must be whole periods of f_ripple.  t is one time axis for
    both, or a pair (t_with, t_without) when the runs have their own axes.
      mean = 1e6 * (1/N) sum d_k
      rms  = 1e6 * sqrt(D_0^2 + sum_{0 < k/(t1-t0) <= f_keep} 2 |D_k|^2),  D = DFT(d)/N
    (the rms includes the mean, i.e. all of d below f_keep).
    """
    if isinstance(t, (tuple, list)) and len(t) == 2 and np.ndim(t[0]) == 1:
        t_w, t_wo = _axis(t[0], "t_with"), _axis(t[1], "t_without")
    else:
        t_w = t_wo = _axis(t, "t")
    yw = _array(y_with, "y_with", n=t_w.size)
    ywo = _array(y_without, "y_without", n=t_wo.size)
    if not (f_ripple > 0 and math.isfinite(f_ripple)):
        raise MeasureError(f"ripple_shift_uv: f_ripple {f_ripple!r} must be positive")
    if not (f_keep > 0):
        raise MeasureError(f"ripple_shift_uv: f_keep {f_keep!r} must be positive")
    if not t1 > t0:
        raise MeasureError(f"ripple_shift_uv: t1 = {t1:.9g} must exceed t0 = {t0:.9g}")
    n_rip = _whole((t1 - t0) * f_ripple, "ripple_shift_uv: window")
    _in_window(t_w, t0, t1, "ripple_shift_uv (with ripple)")
    _in_window(t_wo, t0, t1, "ripple_shift_uv (without ripple)")
    dense = max(np.count_nonzero((t_w >= t0) & (t_w < t1)),
                np.count_nonzero((t_wo >= t0) & (t_wo < t1)))
    n = int(max(2 * dense, 32 * n_rip, 1024))
    _, a = resample_uniform(t_w, yw, t0, t1, n)
    _, b = resample_uniform(t_wo, ywo, t0, t1, n)
    d = a - b
    spec = np.fft.rfft(d) / n
    fk = np.arange(spec.size) / (t1 - t0)
    keep = (fk > 0) & (fk <= f_keep) & (np.arange(spec.size) < n / 2)
    power = spec[0].real ** 2 + 2.0 * float(np.sum(np.abs(spec[keep]) ** 2))
    return float(1e6 * np.mean(d)), float(1e6 * math.sqrt(power))


def settle_time(t, traces, t_end_window: float, tol: float, avg_window: float) -> float:
    """t_settle = max_k of the first time after which trace k stays settled.

    m_k(t) = (1/W) int_{t-W}^{t} x_k dt' (sliding mean, W = avg_window) and
    r_k = (1/T_e) int_{t_end-T_e}^{t_end} x_k dt' (T_e = t_end_window);
    trace k is settled from the last crossing of |m_k - r_k| = tol onwards
    (linear interpolation between samples), or from t_0 + W if always within.
    Integrals are exact for the piecewise-linear trace.  traces: one array, a
    sequence of arrays, or a mapping name -> array.
    """
    ta = _axis(t, "t", min_len=3)
    if not (avg_window > 0 and t_end_window > 0 and tol > 0):
        raise MeasureError("settle_time: avg_window, t_end_window and tol must be > 0")
    span = ta[-1] - ta[0]
    if avg_window >= span or t_end_window > span:
        raise MeasureError(
            f"settle_time: data span {span:.9g} s is shorter than the windows "
            f"(avg {avg_window:.9g} s, end {t_end_window:.9g} s)"
        )
    if isinstance(traces, Mapping):
        items = list(traces.items())
    elif isinstance(traces, np.ndarray) and traces.ndim == 1:
        items = [("0", traces)]
    elif isinstance(traces, (Sequence, np.ndarray)):
        items = [(str(k), tr) for k, tr in enumerate(traces)]
    else:
        raise MeasureError("settle_time: traces must be an array, a sequence or a mapping")
    if not items:
        raise MeasureError("settle_time: no traces")
    first = int(np.searchsorted(ta, ta[0] + avg_window))
    tv = ta[first:]
    worst = -math.inf
    for name, tr in items:
        x = _array(tr, f"trace {name}", n=ta.size)
        cum = np.concatenate(([0.0], np.cumsum(np.diff(ta) * (x[1:] + x[:-1]) * 0.5)))
        m = (cum[first:] - _cumint(ta, x, cum, tv - avg_window)) / avg_window
        t_e0 = ta[-1] - t_end_window
        r = (cum[-1] - _cumint(ta, x, cum, np.array([t_e0]))[0]) / t_end_window
        dev = np.abs(m - r) - tol
        if dev[-1] > 0:
            raise MeasureError(
                f"settle_time: trace {name} never settles: its sliding mean at the "
                f"end is {dev[-1] + tol:.4g} from its final mean, tol {tol:.4g}"
            )
        bad = np.flatnonzero(dev > 0)
        if bad.size == 0:
            ts_k = tv[0]
        else:
            j = bad[-1]
            ts_k = tv[j] + (tv[j + 1] - tv[j]) * dev[j] / (dev[j] - dev[j + 1])
        worst = max(worst, float(ts_k))
    return worst


def _cumint(t: np.ndarray, x: np.ndarray, cum: np.ndarray, tau: np.ndarray) -> np.ndarray:
    """int_{t_0}^{tau} x dt' for the piecewise-linear x (cum = its values at t)."""
    k = np.clip(np.searchsorted(t, tau, side="right") - 1, 0, t.size - 2)
    dt = tau - t[k]
    xt = x[k] + (x[k + 1] - x[k]) * dt / (t[k + 1] - t[k])
    return cum[k] + dt * (x[k] + xt) * 0.5


# ---------------------------------------------------------------- noise

def integrate_noise_vrms(freq, psd, f_lo: float | None = None,
                         f_hi: float | None = None) -> float:
    """V_rms = sqrt( int S(f) df ), trapezoid rule over freq (S in V^2/Hz).

    f_lo / f_hi (optional) clip the band; S is interpolated linearly there.
    """
    f = _axis(freq, "freq")
    s = _array(psd, "psd", n=f.size)
    neg = np.flatnonzero(s < 0)
    if neg.size:
        raise MeasureError(f"psd: negative at {f[neg[0]]:.9g} Hz")
    lo = f[0] if f_lo is None else float(f_lo)
    hi = f[-1] if f_hi is None else float(f_hi)
    if not hi > lo:
        raise MeasureError(f"integrate_noise_vrms: band [{lo:.9g}, {hi:.9g}] Hz is empty")
    _in_window(f, lo, hi, "integrate_noise_vrms band")
    inner = (f > lo) & (f < hi)
    fb = np.concatenate(([lo], f[inner], [hi]))
    sb = np.concatenate(([np.interp(lo, f, s)], s[inner], [np.interp(hi, f, s)]))
    return math.sqrt(_trapz(fb, sb))


def shot_noise_vrms(freq, currents, gains, f_lo: float | None = None,
                    f_hi: float | None = None) -> float:
    """Shot noise that BSIM4 omits for junction currents, as output V_rms
    (habgmc design review, row R7).

    S(f) = sum_k 2 q |I_k| |H_k(f)|^2,  V_rms = sqrt( int S df )  (trapezoid),
    I_k the DC current of junction k, H_k(f) the transfer impedance (V/A) from
    a current injected at junction k to the output, on the axis freq.
    """
    f = _axis(freq, "freq")
    cur = _array(currents, "currents")
    if len(gains) != cur.size:
        raise MeasureError(
            f"shot_noise_vrms: {cur.size} currents but {len(gains)} transfer functions"
        )
    psd = np.zeros(f.size)
    for k, h in enumerate(gains):
        hk = _array(h, f"gains[{k}]", n=f.size, allow_complex=True)
        psd += 2.0 * Q_E * abs(cur[k]) * np.abs(hk) ** 2
    return integrate_noise_vrms(f, psd, f_lo, f_hi)


# ---------------------------------------------------------------- sampled noise

__all__ += ["folded_noise_vrms"]


def folded_noise_vrms(freq, psd, fs: float = 1e3, f_lo: float = 1.0, f_hi: float = 250.0,
                      f_max: float = 100e3, min_per_decade: float = 10.0,
                      images_only: bool = False) -> float:
    """In-band rms of a noise density after sampling at fs: S(f) on [f_lo, f_max] folded onto
    [0, fs/2] and integrated over [f_lo, f_hi] (V^2/Hz in, V rms out); with images_only, what
    folds in from above fs/2 alone (the band [f_lo, f_hi] itself left out).

    A sample taken at fs sees S(f) at every |f - m fs|, m = 0, 1, 2, ...; so
      V^2 = int_{f_lo}^{f_max} S(f) [f_lo <= |f - m(f) fs| <= f_hi] df,  m(f) = round(f/fs),
    the bands [m fs - f_hi, m fs - f_lo] and [m fs + f_lo, m fs + f_hi] of every image m >= 1
    that lie below f_max, beside [f_lo, f_hi] itself (f_hi < fs/2: the bands do not overlap).
    No hold (sinc) weighting: the converter's samples are the figure, not a held waveform.
    Between points S is a power law (straight in log S against log f), integrated exactly, so a
    white density or a single pole's 1/f^2 tail costs no error between points. The density must
    be positive and finite, start at or below f_lo, reach f_max, and hold at least
    min_per_decade points a decade from f_lo to f_max (a sweep with a gap, where the power law
    between two far points would stand for what was not simulated, is an error).
    """
    f = _axis(freq, "freq")
    s = _array(psd, "psd", n=f.size)
    for name, v in (("fs", fs), ("f_lo", f_lo), ("f_hi", f_hi), ("f_max", f_max),
                    ("min_per_decade", min_per_decade)):
        if not (math.isfinite(v) and v > 0):
            raise MeasureError(f"folded_noise_vrms: {name} = {v!r} must be positive and finite")
    if not f_lo < f_hi < fs / 2:
        raise MeasureError(f"folded_noise_vrms: need f_lo < f_hi < fs/2, got {f_lo:.9g}, "
                           f"{f_hi:.9g}, fs {fs:.9g} Hz")
    if not f_max > f_hi:
        raise MeasureError(f"folded_noise_vrms: f_max {f_max:.9g} Hz must exceed f_hi {f_hi:.9g} Hz")
    tol = 1e-9
    if f[0] > f_lo * (1 + tol):
        raise MeasureError(f"folded_noise_vrms: the density starts at {f[0]:.9g} Hz, above "
                           f"f_lo {f_lo:.9g} Hz")
    if f[-1] < f_max * (1 - tol):
        raise MeasureError(f"folded_noise_vrms: the density ends at {f[-1]:.9g} Hz, below "
                           f"f_max {f_max:.9g} Hz")
    bad = np.flatnonzero(s <= 0)
    if bad.size:
        raise MeasureError(f"psd: not positive at {f[bad[0]]:.9g} Hz ({s[bad[0]]:.4g})")
    lf, ls = np.log(f), np.log(s)
    step = np.diff(lf) / math.log(10.0)
    seg = (f[1:] > f_lo) & (f[:-1] < f_max)
    wide = np.flatnonzero(seg & (step > 1.0 / min_per_decade * (1 + 1e-9)))
    if wide.size:
        i = wide[0]
        raise MeasureError(f"folded_noise_vrms: a gap from {f[i]:.9g} to {f[i + 1]:.9g} Hz "
                           f"(fewer than {min_per_decade:g} points a decade)")
    # the exact integral of each power-law segment, and the running sum at each point
    a = np.diff(ls) / np.diff(lf)

    def part(k: np.ndarray, x: np.ndarray) -> np.ndarray:
        """int from f[k] to x (f[k] <= x <= f[k+1]) of segment k's power law."""
        p = a[k] + 1.0
        r = np.log(x / f[k])
        small = np.abs(p * r) < 1e-8
        with np.errstate(over="ignore", invalid="ignore"):
            body = np.where(small, r * (1 + 0.5 * p * r), np.expm1(p * r) / np.where(small, 1, p))
        return s[k] * f[k] * body

    cum = np.concatenate(([0.0], np.cumsum(part(np.arange(f.size - 1), f[1:]))))

    def primitive(x: np.ndarray) -> np.ndarray:
        k = np.clip(np.searchsorted(f, x, side="right") - 1, 0, f.size - 2)
        return cum[k] + part(k, x)

    m = np.arange(1, int(math.floor((f_max + f_hi) / fs)) + 1)
    base = [] if images_only else [f_lo]
    lo = np.concatenate((base, m * fs - f_hi, m * fs + f_lo))
    hi = np.minimum(np.concatenate(([] if images_only else [f_hi], m * fs - f_lo, m * fs + f_hi)),
                    f_max)
    keep = hi > lo
    power = float(np.sum(primitive(hi[keep]) - primitive(lo[keep])))
    return math.sqrt(power)


def falling_edges(t, x, level: float) -> np.ndarray:
    """Times at which x falls through `level` (linear interpolation between samples)."""
    ta = _axis(t, "t")
    xa = _array(x, "x", n=ta.size)
    k = np.flatnonzero((xa[:-1] >= level) & (xa[1:] < level))
    if not k.size:
        return np.empty(0)
    x0, x1 = xa[k], xa[k + 1]
    return ta[k] + (x0 - level) / (x0 - x1) * (ta[k + 1] - ta[k])


def release_distance_v(t, gates, vq, t_release: float, level_window) -> float:
    """Largest |gate(t_release) - VQ's level| over the traces in `gates` (a dict of arrays on t),
    VQ's level being its mean over level_window = (t0, t1), a stretch with FSET low."""
    ta = _axis(t, "t")
    t0, t1 = level_window
    _in_window(ta, t0, t1, "release_distance_v: VQ level window")
    _in_window(ta, t_release, t_release, "release_distance_v: release")
    level = float(np.mean(resample_uniform(ta, vq, t0, t1, 2000)[1]))
    if not gates:
        raise MeasureError("release_distance_v: no gate traces")
    return max(abs(float(np.interp(t_release, ta, _array(g, name, n=ta.size))) - level)
               for name, g in gates.items())
