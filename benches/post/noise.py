"""noise bench: BSIM4's .noise plus the pseudo-resistor junction noise it leaves out (R7).

noise_bsim.raw: vn_bsim (V rms, 1-250 Hz). noise_op.raw: 5 plots, one per OTA k (1-5), each with,
per side s (p, n), the conductance g and current i of every junction that conducts between a
summing node and its DC source: bulk pseudo-resistor chains gb{d}{i}{s}, ib{d}{i}{s} (input
i = 1-4; d = a, the input-side device, b, the well-side device), gate chain gg{d}{s}, ig{d}{s}
(d = a, the gate-side device, b, c, towards VQ).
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
    """S = 2 q |I| + 4 k T g (A^2/Hz) for one junction: an estimate, 1/n of the exact
    2 q (I + 2 Is) at zero bias and above it under forward bias (benches/noise.sp)."""
    return 2 * m.Q_E * abs(i) + 4 * kt * g


def chain_psd(junctions, kt):
    """Norton noise at the end of a series chain of junctions [(g, i), ...] (A^2/Hz).

    Junction j's noise current, in parallel with its conductance g_j, reaches the node as
    i_j G / g_j, with G the series conductance of the chain: S = sum S_j (G / g_j)^2.
    """
    g_chain = 1.0 / sum(1.0 / g for g, _ in junctions)
    return sum(junction_psd(g, i, kt) * (g_chain / g) ** 2 for g, i in junctions)


def run():
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise BenchError("SIGNOFF_TEMP is not set")
    kt = K_B * (float(temp) + 273.15)
    vn_bsim = float(plots("noise_bsim.raw")[0].vec("v(vn_bsim)").real[0])
    ops = plots("noise_op.raw")
    if len(ops) != 5:
        raise BenchError(f"noise_op.raw holds {len(ops)} plots, the deck writes 5")
    hs = plots("noise_h.raw")
    if len(hs) != 20:
        raise BenchError(f"noise_h.raw holds {len(hs)} plots, the deck writes 20")
    freq = hs[0].vec("frequency").real
    currents, gains = [], []
    idx = 0
    for k in range(1, 6):
        op = ops[k - 1]
        v = {name: float(op.vec(name).real[0]) for name in op.vectors}
        for node in ("wp", "wn", "gp", "gn"):
            s = node[1]
            if node[0] == "w":
                psd = sum(chain_psd([(v[f"gb{d}{i}{s}"], v[f"ib{d}{i}{s}"]) for d in "ab"], kt)
                          for i in range(1, 5))
            else:
                psd = chain_psd([(v[f"gg{d}{s}"], v[f"ig{d}{s}"]) for d in "abc"], kt)
            h = hs[idx].vec("h")
            idx += 1
            # shot_noise_vrms takes a current I with S = 2 q I; express psd as such a current
            currents.append(psd / (2 * m.Q_E))
            gains.append(np.abs(h))
    vn_pr = m.shot_noise_vrms(freq, currents, gains, f_lo=1.0, f_hi=250.0)
    emit(vn_uvrms=1e6 * float(np.hypot(vn_bsim, vn_pr)), vn_bsim_uvrms=1e6 * vn_bsim,
         vn_pr_uvrms=1e6 * vn_pr)


main(run)
