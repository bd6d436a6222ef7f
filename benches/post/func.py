"""func bench: the main function from power-up, judged on the ADC's held samples (R9).

The timing below is the deck's (benches/func.sp): sampling edges at k ms + 0.5 ms, read 2 us
after the edge; the window 40 to 80 ms holds two whole periods of 50 Hz.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import emit, main, plots, run_dir  # noqa: E402
from habgmc.fset import gate_release_mv, one_pulse  # noqa: E402
from habgmc.qfnodes import GMIN_RATIO_MAX, OTAS, Run  # noqa: E402

F_SIG, F_INT = 50.0, 2500.0
T0, T1 = 40e-3, 80e-3
EDGES = np.arange(40, 80) * 1e-3 + 0.5e-3 + 10e-9
READ_DELAY = 2e-6
SETTLE_TOL = 5e-3


def run():
    p = plots("func.raw")[0]
    t = p.vec("time").real
    ys = m.held_samples(t, p.vec("v(sp)").real - p.vec("v(sn)").real, EDGES, READ_DELAY)
    xs = m.held_samples(t, p.vec("v(pdiff)").real, EDGES, READ_DELAY)
    ts = EDGES + READ_DELAY
    gain_db = m.correlation_gain_db(ts, ys, xs, F_SIG)
    # residual of the held samples against offset + 50 Hz fit, over the fitted amplitude
    y1 = m.tone(ts, ys, F_SIG, ts[0], 2)
    fit = np.mean(ys) + np.real(y1 * np.exp(2j * np.pi * F_SIG * ts))
    settle_err_pct = 100.0 * np.sqrt(np.mean((ys - fit) ** 2)) / abs(y1)
    yo = p.vec("v(outp)").real - p.vec("v(outn)").real
    x = p.vec("v(pdiff)").real
    n_int = round((T1 - T0) * F_INT)
    reject_db = 20 * np.log10(abs(m.tone(t, x, F_INT, T0, n_int)) / abs(m.tone(t, yo, F_INT, T0, n_int)))
    nodes = [f"v(x1.xcore.xota{k}.{n}{s})" for k in range(1, 6) for n in "gw" for s in "pn"]
    traces = {n: p.vec(n).real for n in nodes}
    t_settle = m.settle_time(t, traces, t_end_window=20e-3, tol=SETTLE_TOL, avg_window=20e-3)
    dc = settle_dc(t, traces)
    one_pulse(t, p.vec("v(fset)").real, "func.raw")
    gate_vq_mv = gate_release_mv(t, {n: x for n, x in traces.items() if ".g" in n},
                                 p.vec("v(x1.xcore.vq)").real, p.vec("v(x1.xcore.fsi)").real, "func.raw")
    cm = 0.5 * (p.vec("v(outp)").real + p.vec("v(outn)").real)
    out_cm_v = float(np.mean(m.resample_uniform(t, cm, T0, T1, 8000)[1]))
    emit(gain_db=gain_db, reject_db=reject_db, t_settle_ms=t_settle * 1e3,
         settle_err_pct=settle_err_pct, offset_mv=float(np.mean(ys)) * 1e3, out_cm_v=out_cm_v,
         gate_vq_mv=gate_vq_mv, **dc)


def settle_dc(t, traces):
    """The gates' and wells' distance from their DC levels (func_op.raw: FSET low, no input) at
    the end of the run, where the kit's junctions hold those levels: gmin_ratio, the largest of
    the twenty nodes (Run.gmin_ratio), always; settle_dc_mv (the largest distance of a node's mean
    over the last 20 ms from its DC level) only where gmin_ratio <= GMIN_RATIO_MAX."""
    op = plots("func_op.raw")[0]
    cell = Run(run_dir() / "run.sp")
    ratio, dist = 0.0, 0.0
    t1 = t[-1]
    for k in range(1, OTAS + 1):
        for n in ("g", "w"):
            for s in ("p", "n"):
                node = f"{n}{s}"
                ratio = max(ratio, cell.gmin_ratio(k, op, node))
                level = cell.volts(k, op, (node,))[node]
                tr = traces[f"v(x1.xcore.xota{k}.{node})"]
                _, late = m.resample_uniform(t, tr, t1 - 20e-3, t1, 4000)
                dist = max(dist, abs(float(np.mean(late)) - level))
    if ratio > GMIN_RATIO_MAX:
        return {"gmin_ratio": ratio}
    return {"gmin_ratio": ratio, "settle_dc_mv": dist * 1e3}


main(run)
