"""power bench: mean supply currents over 10 to 20 ms of a transient, and the power they give.

The OTA line (i(vdd)) also feeds the two input switches, which draw only leakage."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import emit, main, plots  # noqa: E402


def mean_over(t, x, t0, t1):
    return float(np.mean(m.resample_uniform(t, x, t0, t1, 10000)[1]))


def run():
    p = plots("power.raw")[0]
    t = p.vec("time").real
    i_ota = -mean_over(t, p.vec("i(vdd)").real, 10e-3, 20e-3)
    i_bias = -mean_over(t, p.vec("i(vddb)").real, 10e-3, 20e-3)
    i_buf = -mean_over(t, p.vec("i(vddf)").real, 10e-3, 20e-3)
    v_dd = mean_over(t, p.vec("v(vdd)").real, 10e-3, 20e-3)
    i_dd = i_ota + i_bias + i_buf
    emit(supply_na=i_dd * 1e9, power_nw=i_dd * v_dd * 1e9, bias_na=i_bias * 1e9,
         buffer_na=i_buf * 1e9, ota_cmfb_na=i_ota * 1e9, ota_cmfb_each_na=i_ota * 1e9 / 5)


main(run)
