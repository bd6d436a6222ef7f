"""The stability bench's method: Middlebrook's double injection recovers a known phase margin.

A two-stage loop of ideal gm stages and RCs is broken between its driver (stage 2's output,
R2 || C2, the cmfb's diode-like output in the real loop) and its load (Rl || Cl, the gates of
the output sources). Both sides load the break point, so a plain voltage break would be wrong;
the double injection, run in ngspice with the same source arrangement as the stb bench, must
give the analytic loop gain T = gm1 Z1 gm2 (Z2 || Zl) and its phase margin within 1 deg.
"""

from __future__ import annotations

import math
import shutil
import subprocess

import numpy as np
import pytest

from habgmc.loop import injection_ratio, middlebrook, phase_margin
from habgmc.measure import MeasureError
from habgmc.rawfile import read_raw

# Stage 1: gm1 into R1 || C1 (inverting); stage 2: gm2 into the driver node (non-inverting),
# R2 || C2; load on the far side of the break: Rl || Cl.
GM1, R1, C1 = 10e-9, 10e9, 1e-12
GM2, R2, C2 = 20e-9, 70e6, 0.2e-12
RL, CL = 100e6, 2e-12

TOY_DECK = f"""* toy loop for the double-injection check
G1 n1 0 l 0 {GM1:g}
R1 n1 0 {R1:g}
C1 n1 0 {C1:g}
G2 0 d n1 0 {GM2:g}
R2 d 0 {R2:g}
C2 d 0 {C2:g}
* break: series source (+ on the load side), shunt current source, ammeter into the load
Vinj x d dc 0 ac 0
Iinj 0 x dc 0 ac 0
Vl x l dc 0
Rl l 0 {RL:g}
Cl l 0 {CL:g}
.control
set num_threads=1
alter vinj acmag = 1
ac dec 100 1 1meg
set curplottitle = "toy voltage injection"
write toy.raw v(d) v(x) i(vinj) i(vl)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 100 1 1meg
set curplottitle = "toy current injection"
set appendwrite
write toy.raw v(d) v(x) i(vinj) i(vl)
.endc
.end
"""


def t_analytic(f):
    """T(j 2 pi f) = gm1 Z1 gm2 (Z2 || Zl), the loop gain with both loads in place."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z1 = 1.0 / (1.0 / R1 + s * C1)
    zp = 1.0 / (1.0 / R2 + 1.0 / RL + s * (C2 + CL))
    return GM1 * z1 * GM2 * zp


def pm_analytic() -> tuple[float, float]:
    """Phase margin and unity-gain frequency of t_analytic, by bisection on |T| = 1."""
    lo, hi = 1.0, 1e6
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(t_analytic(mid)) > 1.0:
            lo = mid
        else:
            hi = mid
    return 180.0 + math.degrees(np.angle(t_analytic(lo))), lo


@pytest.fixture(scope="module")
def toy_plots(tmp_path_factory):
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the double-injection check needs it")
    d = tmp_path_factory.mktemp("stb_toy")
    (d / "toy.sp").write_text(TOY_DECK)
    r = subprocess.run([exe, "-b", "toy.sp"], cwd=d, capture_output=True, text=True,
                       timeout=120)
    if r.returncode != 0 or not (d / "toy.raw").exists():
        pytest.fail(f"ngspice failed on the toy loop (rc {r.returncode}):\n{r.stdout}\n{r.stderr}")
    plots = read_raw(d / "toy.raw")
    assert [p.title for p in plots] == ["toy voltage injection", "toy current injection"]
    return plots


def toy_loop(plots):
    pv, pi = plots
    f = pv.vec("frequency").real
    tv = injection_ratio(pv.vec("v(d)"), pv.vec("v(x)"), "Tv")
    # i(vinj) flows from x through the source to d: the driver's current into x is -i(vinj)
    ti = injection_ratio(-pi.vec("i(vinj)"), pi.vec("i(vl)"), "Ti")
    return f, tv, ti


def test_double_injection_recovers_analytic_pm(toy_plots):
    f, tv, ti = toy_loop(toy_plots)
    t = middlebrook(tv, ti)
    assert np.max(np.abs(t / t_analytic(f) - 1.0)) < 1e-6
    pm_a, ugf_a = pm_analytic()
    assert 40.0 < pm_a < 75.0          # a loop whose margin matters
    pm, ugf = phase_margin(f, t)
    assert abs(pm - pm_a) < 1.0
    assert abs(ugf / ugf_a - 1.0) < 0.01


def test_loading_matters_in_the_toy(toy_plots):
    """Voltage injection alone (Tv) is not the loop gain here: the toy is a real test."""
    f, tv, _ = toy_loop(toy_plots)
    pm_a, _ = pm_analytic()
    try:
        pm_v, _ = phase_margin(f, tv)
    except MeasureError:
        return
    assert abs(pm_v - pm_a) > 5.0


# ---------------------------------------------------------------- phase_margin's checks

F = np.logspace(0, 6, 601)


def two_pole(a0, p1, p2, sign=1.0):
    s = 1j * F
    return sign * a0 / ((1 + s / p1) * (1 + s / p2))


def test_two_pole_known_margin():
    t = two_pole(1000.0, 10.0, 1e4)
    pm, ugf = phase_margin(F, t)
    w = ugf
    assert abs(pm - (180 - math.degrees(math.atan(w / 10.0) + math.atan(w / 1e4)))) < 0.05
    assert abs(1000.0 / abs((1 + 1j * w / 10) * (1 + 1j * w / 1e4)) - 1) < 0.01


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="negative-feedback"):
        phase_margin(F, two_pole(1000.0, 10.0, 1e4, sign=-1.0))


def test_no_loop_gain_fails():
    with pytest.raises(MeasureError, match="no gain at low frequency"):
        phase_margin(F, two_pole(0.5, 10.0, 1e4))


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(F[:301], two_pole(1e6, 10.0, 1e4)[:301])      # sweep ends above 1


def test_coarse_sweep_fails():
    fc = np.logspace(0, 6, 7)                                      # one point a decade
    t = 1e4 / (1 + 1j * fc / 1.0) / (1 + 1j * fc / 300.0) ** 3
    with pytest.raises(MeasureError, match="too coarse"):
        phase_margin(fc, t)


def test_two_crossings_fail():
    # falls through 1 near 100 Hz, a double zero at 300 Hz lifts it above 1 again near
    # 900 Hz, three poles at 10 kHz bring it down for good near 30 kHz
    s = 1j * F
    t = 10.0 * (1 + s / 300.0) ** 2 / ((1 + s / 10.0) * (1 + s / 1e4) ** 3)
    with pytest.raises(MeasureError, match="crosses 1"):
        phase_margin(F, t)


def test_middlebrook_of_unilateral_two_port():
    """Tv = A + Zo/Zi, Ti = (1 + A) Zi/Zo give T = A Zi/(Zi + Zo)."""
    a = np.array([100.0 + 0j, 3.0 - 2.0j])
    zo, zi = np.array([2.0, 1.0 + 1.0j]), np.array([5.0, 0.5j])
    t = middlebrook(a + zo / zi, (1 + a) * zi / zo)
    assert np.allclose(t, a * zi / (zi + zo))
