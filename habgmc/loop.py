"""Loop gain of a feedback loop broken in place, and its phase margin.

Middlebrook's double injection (R. D. Middlebrook, "Measurement of loop gain in feedback
systems", Int. J. Electronics 38 (4), 1975; the closed form of M. Tian et al., "Striving for
small-signal stability", IEEE Circuits and Devices 17 (1), 2001). At one point of the loop,
between the driver side D and the load side L, sit a series voltage source and a shunt current
source; each is excited in its own AC analysis while the other is zero, so the operating point
and the loading on both sides are those of the closed loop.

  voltage injection (series source, + on L):  Tv = -v_D / v_L
  current injection (into the point):         Ti = -i_D / i_L
      i_D: current from the driver side into the point, i_L: from the point into the load
  loop gain:                                  T  = (Tv Ti - 1) / (Tv + Ti + 2)

T is the return ratio: the closed loop divides by 1 + T, so a negative-feedback loop has
T > 0 at low frequency (phase 0, or -90 if it integrates). The phase margin is
PM = 180 + arg T at the single frequency where |T| = 1, arg T unwrapped from its
low-frequency value.
"""

from __future__ import annotations

import math

import numpy as np

from .measure import MeasureError, _array, _axis

__all__ = ["injection_ratio", "middlebrook", "phase_margin"]

# A negative-feedback loop starts at arg T = 0 (finite DC gain) or -90 deg (integrator); the
# first point of the sweep must lie within 45 deg of that span. A positive-feedback loop
# starts near +-180 (or +90 with a pole below the sweep) and fails.
LF_PHASE_MIN_DEG = -135.0
LF_PHASE_MAX_DEG = 45.0
# Largest phase step between adjacent points that still unwraps unambiguously.
MAX_PHASE_STEP_DEG = 90.0


def injection_ratio(ret, fwd, name: str) -> np.ndarray:
    """-ret/fwd: Tv from (v_D, v_L) or Ti from (i_D, i_L); fwd must not vanish."""
    r = _array(ret, f"{name} return", allow_complex=True)
    f = _array(fwd, f"{name} forward", n=r.size, allow_complex=True)
    zero = np.flatnonzero(f == 0)
    if zero.size:
        raise MeasureError(f"{name}: forward quantity is zero at index {zero[0]}")
    return -np.asarray(r, dtype=complex) / f


def middlebrook(tv, ti) -> np.ndarray:
    """T = (Tv Ti - 1) / (Tv + Ti + 2), point by point."""
    a = np.asarray(_array(tv, "Tv", allow_complex=True), dtype=complex)
    b = np.asarray(_array(ti, "Ti", n=a.size, allow_complex=True), dtype=complex)
    den = a + b + 2.0
    zero = np.flatnonzero(den == 0)
    if zero.size:
        raise MeasureError(f"middlebrook: Tv + Ti + 2 = 0 at index {zero[0]}")
    return (a * b - 1.0) / den


def phase_margin(freq, t) -> tuple[float, float]:
    """(PM in deg, unity-gain frequency in Hz) of loop gain T over freq.

    |T| must cross 1 exactly once, from above; the crossing is interpolated linearly in log f
    against dB, and arg T (unwrapped from the first point) linearly in log f there. Errors:
    |T| <= 1 at the first point (no loop gain), a low-frequency phase outside [-135, 45] deg
    (not a negative-feedback loop), a phase step over 90 deg between points (sweep too
    coarse to unwrap), no crossing, or more than one.
    """
    f = _axis(freq, "freq")
    if f[0] <= 0:
        raise MeasureError(f"phase_margin: frequencies must be positive (first {f[0]:.6g})")
    tc = np.asarray(_array(t, "T", n=f.size, allow_complex=True), dtype=complex)
    mag = np.abs(tc)
    if np.any(mag == 0):
        raise MeasureError("phase_margin: |T| is zero at some point")
    db = 20.0 * np.log10(mag)
    if db[0] <= 0.0:
        raise MeasureError(
            f"phase_margin: |T| = {db[0]:.3g} dB at {f[0]:.6g} Hz: the loop has no gain at "
            f"low frequency (is its operating point in range?)"
        )
    ph = np.degrees(np.unwrap(np.angle(tc)))
    if not LF_PHASE_MIN_DEG <= ph[0] <= LF_PHASE_MAX_DEG:
        raise MeasureError(
            f"phase_margin: arg T = {ph[0]:.1f} deg at {f[0]:.6g} Hz is not that of a "
            f"negative-feedback loop (expected {LF_PHASE_MIN_DEG:g} to {LF_PHASE_MAX_DEG:g})"
        )
    step = np.abs(np.diff(ph))
    big = np.flatnonzero(step > MAX_PHASE_STEP_DEG)
    if big.size:
        i = big[0]
        raise MeasureError(
            f"phase_margin: arg T jumps {step[i]:.1f} deg between {f[i]:.6g} and "
            f"{f[i + 1]:.6g} Hz; the sweep is too coarse to unwrap"
        )
    above = db > 0.0
    cross = np.flatnonzero(above[:-1] != above[1:])
    if cross.size == 0:
        raise MeasureError(
            f"phase_margin: |T| never crosses 1 between {f[0]:.6g} and {f[-1]:.6g} Hz "
            f"(from {db[0]:.3g} to {db[-1]:.3g} dB)"
        )
    if cross.size > 1 or not above[cross[0]]:
        where = ", ".join(f"{f[i]:.4g}" for i in cross[:6])
        raise MeasureError(
            f"phase_margin: |T| crosses 1 {cross.size} time(s), near {where} Hz "
            f"(first from {'above' if above[cross[0]] else 'below'}); need one falling crossing"
        )
    i = cross[0]
    lf = np.log10(f)
    frac = db[i] / (db[i] - db[i + 1])
    lu = lf[i] + frac * (lf[i + 1] - lf[i])
    ph_u = ph[i] + frac * (ph[i + 1] - ph[i])
    pm = 180.0 + float(ph_u)
    if not math.isfinite(pm):
        raise MeasureError("phase_margin: non-finite phase margin")
    return pm, float(10.0 ** lu)
