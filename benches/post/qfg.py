"""qfg bench: corners of the pseudo-resistor networks, well margins and DC input weights.

qfg_op.raw: the operating point (every node voltage). qfg_z.raw: 10 AC plots, zp and zn (V per A
injected in common mode into both nodes) at the wells, then at the gates, of OTA 1, then OTA 2,
... (the deck's loop order). qfg_ramp.raw: the power-up transient at gmin 1e-17 S (wp, wn, s, gp,
gn of each OTA). Margins from the labelled nets wp, wn, s; the bulk chains' DC conductance to the
inputs from their junctions at their bias (habgmc/qfnodes.py, from the run's deck copy run.sp).

The operating point's margin counts only where the junctions hold every well: the current that
gmin carries out of a well (across each junction on it, and each n-well diode) must stay within
GMIN_RATIO_MAX of the well's leakage in the kit's junctions (Run.gmin_ratio; gmin pulls a well
down, so the margin read is, if anything, low: at 70 C, ratio 0.14, by about 10 mV). At 0 C gmin
carries hundreds of times the leakage, at 27 C a dozen times (design review R15): the wells' level
is then the simulator's, and only the transient's margin, at gmin 1e-17 S, counts. Figures:
f_low_hz, f_gate_hz, f_bulk_hz, eta; vws_ramp_mv (end of the transient), vws_op_mv (the operating
point, whether it counts or not), gmin_ratio (the largest of ten), vws_min_mv (the row: the least
of the margins that count).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc.bench import BenchError, emit, main, plots, run_dir  # noqa: E402
from habgmc.measure import MeasureError  # noqa: E402
from habgmc.qfnodes import GMIN_RATIO_MAX, OTAS, Run  # noqa: E402

RAMP_END = 40e-3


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
    if len(zs) != 2 * OTAS:
        raise BenchError(f"qfg_z.raw holds {len(zs)} plots, the deck writes {2 * OTAS}")
    cell = Run(run_dir() / "run.sp")
    ramp = plots("qfg_ramp.raw")[0]
    t = ramp.vec("time").real
    if t[-1] < RAMP_END * (1 - 1e-9):
        raise BenchError(f"qfg_ramp.raw ends at {t[-1]:g} s, the deck runs to {RAMP_END:g} s")
    vws, vws_ramp, ratio, eta, f_bulk, f_gate = [], [], [], [], [], []
    idx = 0
    for k in range(1, OTAS + 1):
        for net in ("w", "g"):
            p = zs[idx]
            idx += 1
            f = p.vec("frequency").real
            for s in ("p", "n"):
                z = p.vec(f"v(z{s})" if f"v(z{s})" in p.vectors else f"z{s}")
                fc = corner_hz(f, z)
                if net == "g":
                    f_gate.append(fc)
                    continue
                f_bulk.append(fc)
                v = cell.volts(k, op, (f"w{s}", "s"))
                vws.append(v[f"w{s}"] - v["s"])
                vr = cell.volts(k, ramp, (f"w{s}", "s"), index=-1)
                vws_ramp.append(vr[f"w{s}"] - vr["s"])
                ratio.append(cell.gmin_ratio(k, op, f"w{s}"))
                g_pr = sum(ch.g for ch in cell.chains(k, op, f"w{s}") if ch.kind == "bulk")
                if g_pr <= 0:
                    raise BenchError(f"OTA {k} w{s}: no bulk pseudo-resistor chain to the inputs")
                eta.append(g_pr * float(z[0].real))
    counted = vws_ramp + (vws if max(ratio) <= GMIN_RATIO_MAX else [])
    emit(f_low_hz=max(max(f_bulk), max(f_gate)), f_gate_hz=max(f_gate), f_bulk_hz=max(f_bulk),
         vws_ramp_mv=1e3 * min(vws_ramp), vws_op_mv=1e3 * min(vws), gmin_ratio=max(ratio),
         vws_min_mv=1e3 * min(counted), eta=min(eta))


main(run)
