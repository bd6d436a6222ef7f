"""ac bench: gain at 10 Hz, attenuation at 2.5 kHz, peaking and f-3dB of the whole filter, and
alias_db, the least attenuation from 750 Hz to 10 kHz: the band that folds onto 0 to 250 Hz at
the ADC's 1 kS/s (design review R16). Attenuations and peaking are relative to the 10 Hz gain.
The stopband's shape (design review R28): shortfall_db, the largest shortfall of |H| below the
ideal fifth-order Butterworth at the run's own f-3dB and 10 Hz gain, over 2 to 4 times f-3dB;
atten_deep_db, the least attenuation from 2.5 kHz to 100 kHz.

H(f) = (v(outp) - v(outn)) / (v(psp) - v(psn)): differential output at the pins (ADC in track)
over the preamplifier's differential source voltage.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import emit, main, plots  # noqa: E402


def run():
    p = plots("ac.raw")[0]
    f = p.vec("frequency").real
    h = (p.vec("v(outp)") - p.vec("v(outn)")) / (p.vec("v(psp)") - p.vec("v(psn)"))
    emit(gain_db=m.gain_db_at(f, h, 10.0), atten_db=m.atten_db(f, h, 2500.0, 10.0),
         peak_db=m.peak_db(f, h, 10.0), f3db_hz=m.f3db(f, h, 10.0),
         alias_db=m.alias_db(f, h, 750.0, 10e3, 10.0),
         shortfall_db=m.shortfall_db(f, h, 2.0, 4.0, 10.0),
         atten_deep_db=m.least_atten_db(f, h, 2500.0, 100e3, 10.0))


main(run)
