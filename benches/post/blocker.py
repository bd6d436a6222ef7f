"""blocker bench: the 50 Hz gain from the ADC's held samples beside a large 2.5 kHz tone (R26).

Two transients of one deck (benches/blocker.sp), from one operating point: blocker.raw with the
tone, blocker_clean.raw without it. Each gives the 50 Hz gain as the func bench takes it (held
samples of the ADC's capacitors over the source at the same instants, correlated at 50 Hz over
whole periods: habgmc/measure.py). The sampling edges are benches/inc/adc_clock.sp's, k ms +
0.5 ms, read 2 us after the edge; at 1 kS/s the 2.5 kHz tone folds onto 500 Hz, which whole 50 Hz
periods of held samples do not see.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import emit, main, plots  # noqa: E402

F_SIG, F_BLK = 50.0, 2500.0
T_TONE = 2e-3                  # the deck's tones start here, 1 ms after FSET falls
T0, T1 = 22e-3, 42e-3          # the judged window: one whole 50 Hz period, from one period on
EDGES = np.arange(round(T0 * 1e3), round(T1 * 1e3)) * 1e-3 + 0.5e-3 + 10e-9
READ_DELAY = 2e-6
CLEAN_MAX_V = 1e-4             # 2.5 kHz left in the clean transient's source (a fit's leak: ~1 uV)


def held_gain(name):
    """50 Hz gain (dB) of the held samples over the source, and the source's 2.5 kHz amplitude
    (V, differential peak) over the window."""
    p = plots(name)[0]
    t = p.vec("time").real
    x = p.vec("v(pdiff)").real
    ys = m.held_samples(t, p.vec("v(sp)").real - p.vec("v(sn)").real, EDGES, READ_DELAY)
    xs = m.held_samples(t, x, EDGES, READ_DELAY)
    gain = m.correlation_gain_db(EDGES + READ_DELAY, ys, xs, F_SIG)
    blk = abs(m.tone(t, x, F_BLK, T0, round((T1 - T0) * F_BLK)))
    return gain, blk


def run():
    gain, blk = held_gain("blocker.raw")
    clean, rest = held_gain("blocker_clean.raw")
    if rest > CLEAN_MAX_V:
        raise m.MeasureError(f"blocker_clean.raw: the source still carries {1e3 * rest:.4g} mV of "
                             "2.5 kHz: the deck's second transient did not switch the tone off")
    emit(gain_db=gain, gain_clean_db=clean, loss_db=clean - gain, blocker_mvpp=2e3 * blk)


main(run)
