"""wake bench: the filter from power-down (benches/wake.sp), judged on the ADC's held samples.

FSET's fall is read from the run (v(fset) through VDD/2). The ADC holds from k ms + 0.5 ms; the
samples read 2 us after each hold edge from 10 to 30 ms after FSET falls (20 samples, one whole
period of 50 Hz) give wake_gain_db (correlation against the source's held samples, as func) and
wake_offset_mv (their mean). gate_vq_mv: the largest distance of a summing gate, 0.1 ms after
FSI falls (the gate switches open), from VQ's level (its mean over the last 5 ms of the run)."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import BenchError, emit, main, plots  # noqa: E402
from habgmc.fset import check_pulse  # noqa: E402
from habgmc.qfnodes import OTAS  # noqa: E402

F_SIG = 50.0
READ_DELAY = 2e-6
AFTER = (10e-3, 30e-3)
RELEASE_DELAY = -1e-6


def one_fall(t, x, level, what):
    falls = m.falling_edges(t, x, level)
    if falls.size != 1:
        raise BenchError(f"wake: {what} falls {falls.size} times through {level:.3g} V, not once")
    return float(falls[0])


def run():
    p = plots("wake.raw")[0]
    t = p.vec("time").real
    vdd = float(np.max(p.vec("v(fset)").real))
    t_fall = one_fall(t, p.vec("v(fset)").real, 0.5 * vdd, "FSET")
    t_rise = one_rise(t, p.vec("v(fset)").real, 0.5 * vdd)
    check_pulse(t_rise, t_fall, "wake.raw")
    t_fsi = one_fall(t, p.vec("v(x1.xcore.fsi)").real, 0.5 * vdd, "FSI")
    k0 = int(np.ceil((t_fall + AFTER[0] - 0.5e-3) / 1e-3))
    edges = (k0 + np.arange(20)) * 1e-3 + 0.5e-3 + 10e-9
    if edges[-1] > t_fall + AFTER[1]:
        raise BenchError("wake: the sampling window runs past 30 ms after FSET falls")
    ys = m.held_samples(t, p.vec("v(sp)").real - p.vec("v(sn)").real, edges, READ_DELAY)
    xs = m.held_samples(t, p.vec("v(pdiff)").real, edges, READ_DELAY)
    ts = edges + READ_DELAY
    gates = {f"ota{k}.g{s}": p.vec(f"v(x1.xcore.xota{k}.g{s})").real
             for k in range(1, OTAS + 1) for s in "pn"}
    dist = m.release_distance_v(t, gates, p.vec("v(x1.xcore.vq)").real, t_fsi + RELEASE_DELAY,
                                (t[-1] - 5e-3, t[-1]))
    emit(wake_gain_db=m.correlation_gain_db(ts, ys, xs, F_SIG),
         wake_offset_mv=float(np.mean(ys)) * 1e3, gate_vq_mv=dist * 1e3,
         t_fset_ms=(t_fall - t_rise) * 1e3)


def one_rise(t, x, level):
    return one_fall(t, -np.asarray(x), -level, "FSET (rising)")


main(run)
