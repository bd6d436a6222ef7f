"""qfg bench: corners of the pseudo-resistor networks, well margins and DC input weights.

qfg_op.raw: vws{s}{k} (V_well - V_S) and gpr{s}{k} (conductance of the four bulk pseudo-resistor
chains, S) for OTA k = 1-5, side s = p, n. qfg_z.raw: 10 AC plots, zp and zn (V per A injected in
common mode into both nodes) at the wells, then at the gates, of OTA 1, then OTA 2, ... (the deck's
loop order).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc.bench import BenchError, emit, main, plots  # noqa: E402
from habgmc.measure import MeasureError  # noqa: E402


def corner_hz(freq, z):
    """First frequency where the phase of Z falls through -45 deg (G = wC), log interpolation."""
    ph = np.degrees(np.unwrap(np.angle(z)))
    if ph[0] < -45.0:
        raise MeasureError(f"phase of Z is {ph[0]:.1f} deg at {freq[0]:g} Hz: corner below the sweep")
    idx = np.flatnonzero((ph[:-1] >= -45.0) & (ph[1:] < -45.0))
    if idx.size == 0:
        raise MeasureError("phase of Z never crosses -45 deg: no corner in the sweep")
    i = idx[0]
    lf = np.log10(freq[i:i + 2])
    return float(10 ** np.interp(-45.0, ph[i:i + 2][::-1], lf[::-1]))


def run():
    op = plots("qfg_op.raw")[0]
    zs = plots("qfg_z.raw")
    if len(zs) != 10:
        raise BenchError(f"qfg_z.raw holds {len(zs)} plots, the deck writes 10")
    vws, eta, f_bulk, f_gate = [], [], [], []
    idx = 0
    for k in range(1, 6):
        for net in ("w", "g"):
            p = zs[idx]
            idx += 1
            f = p.vec("frequency").real
            for s in ("p", "n"):
                z = p.vec(f"v(z{s})" if f"v(z{s})" in p.vectors else f"z{s}")
                fc = corner_hz(f, z)
                if net == "w":
                    f_bulk.append(fc)
                    vws.append(float(op.vec(f"vws{s}{k}").real[0]))
                    eta.append(float(op.vec(f"gpr{s}{k}").real[0]) * float(z[0].real))
                else:
                    f_gate.append(fc)
    emit(f_low_hz=max(max(f_bulk), max(f_gate)), f_gate_hz=max(f_gate), f_bulk_hz=max(f_bulk),
         vws_min_mv=1e3 * min(vws), eta=min(eta))


main(run)
