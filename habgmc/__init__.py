"""habgmc: measurement library for the habgmc filter benches.

rawfile: read ngspice raw files (binary and ASCII) into Plot objects.
measure: figures from AC sweeps, transients and noise spectra.
"""

from .rawfile import Plot, RawFileError, plot_named, read_raw
from .measure import (
    MeasureError,
    atten_db,
    correlation_gain_db,
    f3db,
    gain_db_at,
    held_samples,
    integrate_noise_vrms,
    peak_db,
    resample_uniform,
    ripple_shift_uv,
    settle_time,
    shot_noise_vrms,
    thd_pct,
    tone,
)

__all__ = [
    "Plot", "RawFileError", "plot_named", "read_raw",
    "MeasureError", "atten_db", "correlation_gain_db", "f3db", "gain_db_at",
    "held_samples", "integrate_noise_vrms", "peak_db", "resample_uniform",
    "ripple_shift_uv", "settle_time", "shot_noise_vrms", "thd_pct", "tone",
]
