"""FSET's one length (benches/inc/fset.sp, .param t_fset): the length that the pin table states
and that every bench raising FSET uses. A post checks each FSET pulse of its run against it."""

from __future__ import annotations

from pathlib import Path

from . import spice
from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "inc" / "fset.sp"
TOL = 20e-6  # the pin's 1 kOhm edge and the reading of a crossing between samples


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
