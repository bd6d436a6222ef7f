"""FSET's one length (benches/inc/fset.sp, .param t_fset): the length that the pin table states
and that every bench raising FSET uses. A post checks each FSET pulse of its run against it; the
func and wake posts read the summing gates against VQ's level as FSI falls (row fset_release)."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from . import measure as m
from . import spice
from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "inc" / "fset.sp"
TOL = 20e-6  # the pin's 1 kOhm edge and the reading of a crossing between samples
RELEASE = -1e-6  # the gates are read 1 us before FSI crosses VDD/2 (their switches open)
LEVEL_WINDOW = 5e-3  # VQ's level: its mean over the run's last 5 ms, FSET low


def stated_s(deck: Path = DECK) -> float:
    """t_fset in seconds, from the include."""
    try:
        scope = spice.params(spice.read(deck))
    except (OSError, spice.SpiceError) as e:
        raise MeasureError(f"FSET length: cannot read {deck}: {e}") from e
    if "t_fset" not in scope:
        raise MeasureError(f"FSET length: no .param t_fset in {deck}")
    t = spice.value(scope["t_fset"], scope)
    if not t > 0:
        raise MeasureError(f"FSET length: t_fset = {t!r} in {deck} is not positive")
    return t


def check_pulse(rise: float, fall: float, what: str) -> None:
    """A pulse of FSET from `rise` to `fall` (s) must last the stated length."""
    t = stated_s()
    if abs((fall - rise) - t) > TOL:
        raise MeasureError(f"{what}: FSET high for {(fall - rise) * 1e3:.4g} ms, not the stated "
                           f"{t * 1e3:.4g} ms (benches/inc/fset.sp)")


def one_pulse(t, fset, what: str) -> tuple[float, float]:
    """The run's one FSET pulse, (rise, fall) in s at half its high level, of the stated length."""
    x = np.asarray(fset)
    level = 0.5 * float(np.max(x))
    rises = m.falling_edges(t, -x, -level)
    falls = m.falling_edges(t, x, level)
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"{what}: FSET rises {rises.size} and falls {falls.size} times, not once each")
    check_pulse(float(rises[0]), float(falls[0]), what)
    return float(rises[0]), float(falls[0])


def gate_release_mv(t, gates: dict, vq, fsi, what: str) -> float:
    """The largest distance of a summing gate from VQ's level as FSI falls, in mV (design review
    R27): FSI must fall once, through half its high level."""
    x = np.asarray(fsi)
    falls = m.falling_edges(t, x, 0.5 * float(np.max(x)))
    if falls.size != 1:
        raise MeasureError(f"{what}: FSI falls {falls.size} times, not once")
    return 1e3 * m.release_distance_v(t, gates, vq, float(falls[0]) + RELEASE,
                                      (t[-1] - LEVEL_WINDOW, t[-1]))
