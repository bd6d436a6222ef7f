"""ripple bench: mean in-band shift of the differential output caused by the VDD ripple."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import emit, main, plots  # noqa: E402


def diff_out(name):
    p = plots(name)[0]
    return p.vec("time").real, p.vec("v(outp)").real - p.vec("v(outn)").real


def run():
    tw, yw = diff_out("ripple_with.raw")
    to, yo = diff_out("ripple_without.raw")
    mean_uv, rms_uv = m.ripple_shift_uv((tw, to), yw, yo, 7e-3, 12e-3, 250.0, f_ripple=32e3)
    emit(shift_uv=abs(mean_uv), inband_uv=rms_uv)


main(run)
