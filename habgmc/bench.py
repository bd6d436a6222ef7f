"""What the bench post-processors share: find the run's raw file, print figures.

A post-processor runs after its deck in the project's root with SIGNOFF_DIR set to the run
folder (signoff's contract). It prints `name = value` lines, which signoff judges. Any failure
(no run folder, a missing or damaged raw file, a measure that cannot be judged) ends it with a
message on stderr and exit status 1, so that the run fails instead of printing a number.
"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

from .measure import MeasureError
from .rawfile import RawFileError, read_raw
from .spice import SpiceError


class BenchError(RuntimeError):
    """The bench's own contract is broken (no run folder, a vector missing)."""


def run_dir() -> Path:
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise BenchError("SIGNOFF_DIR is not set: run this through signoff (post = ...)")
    p = Path(d)
    if not p.is_dir():
        raise BenchError(f"SIGNOFF_DIR {d} is not a folder")
    return p


def check_log() -> None:
    """Fail on a run whose operating point ngspice could not find by Newton, gmin or source
    stepping: it then falls back on a transient 'op', which can leave the circuit anywhere."""
    log = run_dir() / "run.log"
    if not log.is_file():
        return  # a command bench writes its own logs and checks them itself
    for line in log.read_text(errors="replace").splitlines():
        low = line.lower()
        if "transient op" in low or "operating point could not" in low:
            raise BenchError(f"{log}: {line.strip()}")


def check_wells() -> None:
    """Every plain deck of the whole filter places core_wells: print the well check's figures,
    or fail where a diode node is not a real well (habgmc/wells.py)."""
    if not (run_dir() / "run.log").is_file():
        return  # a command bench runs its own decks and checks them itself
    from .wells import check  # wells imports this module
    emit(**check(run_dir() / "wells.raw"))


def plots(name: str):
    """The plots of raw file `name` in the run folder."""
    return read_raw(run_dir() / name)


def emit(**figures: float) -> None:
    """Print each figure as `name = value`; a non-finite value is an error, not a figure."""
    for k, v in figures.items():
        if not math.isfinite(v):
            raise MeasureError(f"{k} is not finite ({v})")
        print(f"{k} = {v:.6g}")


def main(fn) -> None:
    """Run fn(); turn every known failure into a clear message and exit status 1."""
    try:
        check_log()
        check_wells()
        fn()
    except (BenchError, RawFileError, MeasureError, SpiceError, KeyError) as e:
        print(f"error: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
