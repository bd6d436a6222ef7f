"""thd bench: THD in % of the differential output at the pins, 10 Hz, two whole periods."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import emit, main, plots  # noqa: E402


def run():
    p = plots("thd.raw")[0]
    t = p.vec("time").real
    y = p.vec("v(outp)").real - p.vec("v(outn)").real
    emit(thd_pct=m.thd_pct(t, y, 10.0, 0.1, 2, n_harm=9))


main(run)
