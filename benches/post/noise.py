"""noise bench: BSIM4's .noise plus the pseudo-resistor junction noise it leaves out (R7).

noise_bsim.raw: vn_bsim (V rms, 1-250 Hz). noise_op.raw: per OTA k (1-5) and side s (p, n) the
conductance g and current i of each junction: bulk pseudo-resistors gb{i}{s}{k}, ib{i}{s}{k}
(i = 1-4, input to well), gate chain ga/ia (gate-side device), gc/ic (VQ-side device).
noise_h.raw: 20 AC plots, the transfer impedance h to the differential output of a current
injected at wp, wn, gp, gn of OTA 1, then OTA 2, ... (the deck's loop order).
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import BenchError, emit, main, plots  # noqa: E402

K_B = 1.380649e-23


def junction_psd(g, i, kt):
    """S = 2 q |I| + 4 k T g (A^2/Hz) for one junction."""
    return 2 * m.Q_E * abs(i) + 4 * kt * g


def run():
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise BenchError("SIGNOFF_TEMP is not set")
    kt = K_B * (float(temp) + 273.15)
    vn_bsim = float(plots("noise_bsim.raw")[0].vec("v(vn_bsim)").real[0])
    op = plots("noise_op.raw")[0]

    def v(name):
        return float(op.vec(name).real[0])

    hs = plots("noise_h.raw")
    if len(hs) != 20:
        raise BenchError(f"noise_h.raw holds {len(hs)} plots, the deck writes 20")
    freq = hs[0].vec("frequency").real
    currents, gains = [], []
    idx = 0
    for k in range(1, 6):
        for node in ("wp", "wn", "gp", "gn"):
            s = node[1]
            if node[0] == "w":
                psd = sum(junction_psd(v(f"gb{i}{s}{k}"), v(f"ib{i}{s}{k}"), kt) for i in range(1, 5))
            else:
                g1, g2 = v(f"ga{s}{k}"), v(f"gc{s}{k}")
                s1 = junction_psd(g1, v(f"ia{s}{k}"), kt)
                s2 = junction_psd(g2, v(f"ic{s}{k}"), kt)
                psd = (s1 * g2 ** 2 + s2 * g1 ** 2) / (g1 + g2) ** 2
            h = hs[idx].vec("h")
            idx += 1
            # shot_noise_vrms takes a current I with S = 2 q I; express psd as such a current
            currents.append(psd / (2 * m.Q_E))
            gains.append(np.abs(h))
    vn_pr = m.shot_noise_vrms(freq, currents, gains, f_lo=1.0, f_hi=250.0)
    emit(vn_uvrms=1e6 * float(np.hypot(vn_bsim, vn_pr)), vn_bsim_uvrms=1e6 * vn_bsim,
         vn_pr_uvrms=1e6 * vn_pr)


main(run)
