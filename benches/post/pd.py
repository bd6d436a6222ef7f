"""pd bench: supply current with PD high (benches/pd.sp), as the power bench takes it: the mean of
each supply over a window, here 1 to 2 ms (FSET low) and 3 to 4 ms (FSET high); pd_na is the
larger total. Also the output levels and the current that the input pins draw from the
preamplifier's 1 MOhm sources in power-down (the leakage the pin table states)."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import emit, main, plots  # noqa: E402

WINDOWS = {"fset_low": (1e-3, 2e-3), "fset_high": (3e-3, 4e-3)}
R_SOURCE = 1e6


def mean_over(t, x, t0, t1):
    return float(np.mean(m.resample_uniform(t, x, t0, t1, 4000)[1]))


def run():
    p = plots("pd.raw")[0]
    t = p.vec("time").real
    out = {}
    worst = None
    for name, (t0, t1) in WINDOWS.items():
        i_ota = -mean_over(t, p.vec("i(vdd)").real, t0, t1)
        i_bias = -mean_over(t, p.vec("i(vddb)").real, t0, t1)
        i_buf = -mean_over(t, p.vec("i(vddf)").real, t0, t1)
        total = i_ota + i_bias + i_buf
        out[f"pd_na_{name}"] = total * 1e9
        if worst is None or total > worst[0]:
            worst = (total, i_ota, i_bias, i_buf)
    total, i_ota, i_bias, i_buf = worst
    t0, t1 = 1e-3, 4e-3
    i_in = max(abs(mean_over(t, (p.vec(f"v(ps{s})").real - p.vec(f"v(in{s})").real) / R_SOURCE, t0, t1))
               for s in "pn")
    v_out = max(abs(mean_over(t, p.vec(n).real, t0, t1)) for n in ("v(outp)", "v(outn)"))
    emit(pd_na=total * 1e9, pd_bias_na=i_bias * 1e9, pd_buffer_na=i_buf * 1e9,
         pd_ota_cmfb_na=i_ota * 1e9, pin_leak_pa=i_in * 1e12, out_mv=v_out * 1e3,
         vcm_mv=abs(mean_over(t, p.vec("v(vcm)").real, t0, t1)) * 1e3, **out)


main(run)
