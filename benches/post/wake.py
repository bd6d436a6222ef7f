"""wake bench: the filter from power-down (benches/wake.sp), judged on the ADC's held samples.

FSET's fall is read from the run (v(fset) through VDD/2). The ADC holds from k ms + 0.5 ms; the
samples read 2 us after each hold edge from 10 to 30 ms after FSET falls (20 samples, one whole
period of 50 Hz) give wake_gain_db (correlation against the source's held samples, as func) and
wake_offset_mv (their mean). gate_vq_mv: the largest distance of a summing gate, 1 us before FSI
falls through VDD/2 (its gate switches open), from VQ's level (its mean over the last 5 ms of the
run), as the func bench reads it (habgmc/fset.py)."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import BenchError, emit, main, plots  # noqa: E402
from habgmc.fset import gate_release_mv, one_pulse  # noqa: E402
from habgmc.qfnodes import OTAS  # noqa: E402

F_SIG = 50.0
READ_DELAY = 2e-6
AFTER = (10e-3, 30e-3)


def run():
    p = plots("wake.raw")[0]
    t = p.vec("time").real
    t_rise, t_fall = one_pulse(t, p.vec("v(fset)").real, "wake.raw")
    k0 = int(np.ceil((t_fall + AFTER[0] - 0.5e-3) / 1e-3))
    edges = (k0 + np.arange(20)) * 1e-3 + 0.5e-3 + 10e-9
    if edges[-1] > t_fall + AFTER[1]:
        raise BenchError("wake: the sampling window runs past 30 ms after FSET falls")
    ys = m.held_samples(t, p.vec("v(sp)").real - p.vec("v(sn)").real, edges, READ_DELAY)
    xs = m.held_samples(t, p.vec("v(pdiff)").real, edges, READ_DELAY)
    ts = edges + READ_DELAY
    gates = {f"ota{k}.g{s}": p.vec(f"v(x1.xcore.xota{k}.g{s})").real
             for k in range(1, OTAS + 1) for s in "pn"}
    gate_vq_mv = gate_release_mv(t, gates, p.vec("v(x1.xcore.vq)").real,
                                 p.vec("v(x1.xcore.fsi)").real, "wake.raw")
    emit(wake_gain_db=m.correlation_gain_db(ts, ys, xs, F_SIG),
         wake_offset_mv=float(np.mean(ys)) * 1e3, gate_vq_mv=gate_vq_mv,
         t_fset_ms=(t_fall - t_rise) * 1e3)


main(run)
