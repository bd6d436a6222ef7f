"""offset bench: differential output offset with zero input after fast settle.

The timing is the deck's (benches/offset.sp): FSET high at t = 0, falling at 1 ms. offset_mv is
the mean of v(outp) - v(outn) over 15 to 20 ms; drift_mv that mean less the mean over 10 to
15 ms (above DRIFT_MAX_MV the ladder has not settled and the run fails: no figure); inj_mv the
mean over 1.5 to 2 ms less the value at t = 0.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import emit, main, plots  # noqa: E402

T_FALL = 1e-3
W1, W2, W3 = 10e-3, 15e-3, 20e-3
INJ = (1.5e-3, 2e-3)
N_WINDOW = 5000            # 1 us grid over each 5 ms window
DRIFT_MAX_MV = 0.1         # a fiftieth of the +-5 mV limit


def window_mean(t, y, t0, t1):
    return float(np.mean(m.resample_uniform(t, y, t0, t1, N_WINDOW)[1]))


def run():
    p = plots("offset.raw")[0]
    t = p.vec("time").real
    y = p.vec("v(outp)").real - p.vec("v(outn)").real
    fset = p.vec("v(fset)").real
    after = t >= T_FALL + 10e-6
    if not (fset[0] > 0.9 * np.max(fset) and np.any(after) and np.max(fset[after]) < 0.1 * fset[0]):
        raise m.MeasureError("offset.raw: FSET is not high at t = 0 and low after 1 ms")
    first = window_mean(t, y, W1, W2)
    second = window_mean(t, y, W2, W3)
    drift = second - first
    if abs(drift) * 1e3 > DRIFT_MAX_MV:
        raise m.MeasureError(
            f"offset: not settled, the output moved {drift * 1e3:.4g} mV from 10-15 ms to "
            f"15-20 ms (at most {DRIFT_MAX_MV} mV)")
    inj = window_mean(t, y, *INJ) - float(y[0])
    emit(offset_mv=second * 1e3, drift_mv=drift * 1e3, inj_mv=inj * 1e3)


main(run)
