"""psrr bench: differential PSRR at 100 Hz, 20 log10(A_dm / A_dd) at the output pins.

psrr.raw: plot 1 with 1 V differential on the source, plot 2 with 1 V on VDD (the deck's order).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc.bench import BenchError, emit, main, plots  # noqa: E402
from habgmc.measure import MeasureError  # noqa: E402


def diff_mag(p):
    h = abs(p.vec("v(outp)")[0] - p.vec("v(outn)")[0])
    if h <= 0:
        raise MeasureError(f"plot '{p.name}': zero differential output at 100 Hz")
    return h


def run():
    ps = plots("psrr.raw")
    if len(ps) != 2:
        raise BenchError(f"psrr.raw holds {len(ps)} plots, the deck writes 2")
    adm, add = diff_mag(ps[0]), diff_mag(ps[1])
    emit(psrr_db=20 * np.log10(adm / add), adm_db=20 * np.log10(adm), add_db=20 * np.log10(add))


main(run)
