"""Known-answer tests of the measurement library."""

from __future__ import annotations

import math

import numpy as np
import pytest

from habgmc.measure import (
    Q_E,
    MeasureError,
    atten_db,
    correlation_gain_db,
    f3db,
    gain_db_at,
    held_samples,
    integrate_noise_vrms,
    peak_db,
    resample_uniform,
    ripple_shift_uv,
    settle_time,
    shot_noise_vrms,
    thd_pct,
    tone,
)

FC = 250.0
FREQ = np.logspace(0, 4, 401)           # 1 Hz .. 10 kHz, 100 points a decade


def butter5_mag(f):
    """|H| = 1 / sqrt(1 + (f/fc)^10)."""
    return 1.0 / np.sqrt(1.0 + (f / FC) ** 10)


def butter5_complex(f):
    """H(s) = 1 / prod_k (s/wc - p_k), p_k = exp(j pi (2k + 4)/10), k = 0..4."""
    s = 1j * f / FC
    h = np.ones_like(s)
    for k in range(5):
        h = h / (s - np.exp(1j * math.pi * (2 * k + 6) / 10))
    return h


def jittered_grid(t_end, step, seed):
    """Non-uniform time axis: steps of step * U(0.4, 1.6), fixed seed."""
    rng = np.random.default_rng(seed)
    dt = step * rng.uniform(0.4, 1.6, int(1.2 * t_end / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return t[t <= t_end]


# ---------------------------------------------------------------- AC figures

@pytest.mark.parametrize("h", [butter5_mag(FREQ), butter5_complex(FREQ)],
                         ids=["magnitude", "complex"])
def test_butterworth5(h):
    assert f3db(FREQ, h) == pytest.approx(250.0, rel=1e-3)
    assert atten_db(FREQ, h, 2500.0) == pytest.approx(10 * math.log10(1 + 1e10), abs=0.05)
    assert peak_db(FREQ, h) == 0.0
    # linear interpolation in log f at the knee, 100 points a decade: ~5 mdB
    assert gain_db_at(FREQ, h, 250.0) == pytest.approx(-10 * math.log10(2), abs=0.01)
    assert gain_db_at(FREQ, h, 10.0) == pytest.approx(0.0, abs=1e-9)


def test_complex_butterworth_is_the_magnitude_formula():
    assert np.abs(butter5_complex(FREQ)) == pytest.approx(butter5_mag(FREQ), rel=1e-12)


def test_second_order_peaking_q2():
    q, f0 = 2.0, 1000.0
    f = np.logspace(0, 5, 1001)
    x = f / f0
    h = 1.0 / (1.0 - x ** 2 + 1j * x / q)
    h_ref = abs(1.0 / (1.0 - (10 / f0) ** 2 + 1j * (10 / f0) / q))
    want = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))) - 20 * math.log10(h_ref)
    assert peak_db(f, h) == pytest.approx(want, abs=1e-3)
    # a coarse grid (10 a decade) still lands within 0.1 dB thanks to the parabola
    fc = np.logspace(0, 5, 51)
    xc = fc / f0
    assert peak_db(fc, 1.0 / (1.0 - xc ** 2 + 1j * xc / q)) == pytest.approx(want, abs=0.1)


def test_first_order_f3db_reference_point():
    f = np.logspace(-1, 4, 251)
    h = 1.0 / (1 + 1j * f / 159.155)
    # the exact -3.0103 dB point relative to |H(1 Hz)| (not to DC)
    href2 = 1 / (1 + (1 / 159.155) ** 2)
    want = 159.155 * math.sqrt(2 / href2 - 1)
    assert f3db(f, h, ref=1.0) == pytest.approx(want, rel=2e-4)


def test_ac_errors():
    with pytest.raises(MeasureError, match="never falls"):
        f3db(FREQ, np.ones_like(FREQ))
    with pytest.raises(MeasureError, match="outside the sweep"):
        f3db(FREQ, butter5_mag(FREQ), ref=0.5)
    with pytest.raises(MeasureError, match="outside the sweep"):
        atten_db(FREQ, butter5_mag(FREQ), f=20e3)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        f3db(FREQ[::-1], butter5_mag(FREQ))
    bad = butter5_mag(FREQ).copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError, match="non-finite value at index 7"):
        gain_db_at(FREQ, bad, 100.0)
    with pytest.raises(MeasureError, match="need at least 2"):
        gain_db_at([10.0], [1.0], 10.0)
    with pytest.raises(MeasureError, match="points, axis has"):
        f3db(FREQ, butter5_mag(FREQ)[:-1])
    with pytest.raises(MeasureError, match="still rising"):
        peak_db(FREQ, FREQ)


# ---------------------------------------------------------------- transients

def test_resample_uniform_is_exact_on_a_line():
    t = jittered_grid(1e-3, 1e-5, seed=1)
    tk, xk = resample_uniform(t, 3.0 * t - 1.0, 1e-4, 9e-4, 80)
    assert tk.size == 80 and tk[0] == 1e-4 and tk[-1] == pytest.approx(9e-4 - 1e-5)
    assert xk == pytest.approx(3.0 * tk - 1.0, abs=1e-12)
    with pytest.raises(MeasureError, match="not inside the data"):
        resample_uniform(t, t, 0.0, 2e-3, 10)


F0 = 1000.0
A2, A3 = 0.02, 0.01
THD_WANT = 100 * math.sqrt(A2 ** 2 + A3 ** 2)     # 2.2360680 %


def distorted(t):
    """0.3 + sin(wt + 0.2) + A2 sin(2wt + 0.5) + A3 cos(3wt), w = 2 pi F0."""
    w = 2 * math.pi * F0
    return 0.3 + np.sin(w * t + 0.2) + A2 * np.sin(2 * w * t + 0.5) + A3 * np.cos(3 * w * t)


def test_thd_on_non_uniform_grid():
    t = jittered_grid(5e-3, 1 / F0 / 2000, seed=2)
    assert thd_pct(t, distorted(t), F0, 1e-3, 3) == pytest.approx(THD_WANT, rel=1e-3)
    assert thd_pct(t, distorted(t), F0, 1e-3, 3, n_harm=2) == pytest.approx(
        100 * A2, rel=1e-3)


def test_thd_errors():
    t = jittered_grid(5e-3, 1 / F0 / 2000, seed=2)
    with pytest.raises(MeasureError, match="whole number of periods"):
        thd_pct(t, distorted(t), F0, 1e-3, 2.5)
    with pytest.raises(MeasureError, match="not inside the data"):
        thd_pct(t, distorted(t), F0, 1e-3, 5)
    coarse = np.linspace(0, 5e-3, 60)
    with pytest.raises(MeasureError, match="need .* for 9 harmonics"):
        thd_pct(coarse, distorted(coarse), F0, 1e-3, 3)


def test_tone_amplitude_and_phase_non_uniform():
    t = jittered_grid(5e-3, 1 / F0 / 500, seed=3)
    a = tone(t, distorted(t), F0, 1e-3, 2)
    # sin(wt + 0.2) = Re(exp(j(0.2 - pi/2)) exp(jwt))
    assert abs(a) == pytest.approx(1.0, abs=2e-5)
    assert np.angle(a) == pytest.approx(0.2 - math.pi / 2, abs=2e-5)
    a2 = tone(t, distorted(t), 2 * F0, 1e-3, 4)
    assert abs(a2) == pytest.approx(A2, abs=2e-5)


def test_tone_on_held_samples():
    ts = 2e-3 + np.arange(32) / (16 * F0)            # 16 per period, 2 periods
    a = tone(ts, distorted(ts), F0, ts[0], 2)
    assert abs(a) == pytest.approx(1.0, abs=1e-12)
    assert np.angle(a) == pytest.approx(0.2 - math.pi / 2, abs=1e-12)


def test_tone_errors():
    t = jittered_grid(5e-3, 1 / F0 / 500, seed=3)
    x = distorted(t)
    with pytest.raises(MeasureError, match="whole number of periods"):
        tone(t, x, F0, 1e-3, 1.5)
    with pytest.raises(MeasureError, match="do not cover the window"):
        tone(t, x, F0, 3e-3, 3)
    x[100] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        tone(t, x, F0, 1e-3, 2)
    with pytest.raises(MeasureError, match="cannot separate"):
        ts = np.arange(4) / F0                       # all at the same phase
        tone(ts, np.ones(4), F0, 0.0, 4)


def test_held_samples():
    t = jittered_grid(10e-3, 1e-5, seed=4)
    edges = np.arange(1, 9) * 1e-3
    v = held_samples(t, 2.0 * t + 1.0, edges, 2e-6)
    assert v == pytest.approx(2.0 * (edges + 2e-6) + 1.0, abs=1e-12)
    with pytest.raises(MeasureError, match="edge 1 \\+ delay"):
        held_samples(t, t, [5e-3, 20e-3], 0.0)


def test_correlation_gain():
    fs, f = 1000.0, 50.0
    ts = 0.1 + np.arange(40) / fs                    # 2 periods of 50 Hz
    w = 2 * math.pi * f
    xs = 0.9 + 0.1 * np.sin(w * ts)
    ys = 0.9 + 0.05 * np.sin(w * ts + 0.3) + 0.002 * np.sin(3 * w * ts)
    assert correlation_gain_db(ts, ys, xs, f) == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    with pytest.raises(MeasureError, match="whole number of periods"):
        correlation_gain_db(ts[:30], ys[:30], xs[:30], f)    # 1.5 periods


def test_ripple_shift():
    # two runs on their own non-uniform axes; the ripple adds 10 uV DC, a
    # 5 uV-peak 50 Hz term (in band) and 1 mV at 1 kHz (above f_keep)
    def sig(t):
        return 0.9 + 0.1 * np.sin(2 * math.pi * 50 * t)
    t_wo = jittered_grid(0.12, 5e-6, seed=5)
    t_w = jittered_grid(0.12, 5e-6, seed=6)
    y_wo = sig(t_wo)
    y_w = (sig(t_w) + 10e-6 + 5e-6 * np.sin(2 * math.pi * 50 * t_w)
           + 1e-3 * np.sin(2 * math.pi * 1000 * t_w))
    mean, rms = ripple_shift_uv((t_w, t_wo), y_w, y_wo, 0.01, 0.11, f_ripple=1000.0)
    assert mean == pytest.approx(10.0, abs=0.05)
    assert rms == pytest.approx(math.sqrt(10.0 ** 2 + 5.0 ** 2 / 2), abs=0.05)
    # one shared axis
    mean1, _ = ripple_shift_uv(t_w, y_w, sig(t_w), 0.01, 0.11, f_ripple=1000.0)
    assert mean1 == pytest.approx(10.0, abs=1e-3)
    with pytest.raises(MeasureError, match="whole number of periods"):
        ripple_shift_uv(t_w, y_w, sig(t_w), 0.01, 0.1105, f_ripple=1000.0)


def test_settle_time_exponential_plus_sine():
    t = jittered_grid(0.5, 2e-5, seed=7)
    w50 = 2 * math.pi * 50
    W, te, tol = 0.02, 0.1, 5e-3
    amp, tau = (0.2, -0.1), (0.03, 0.02)
    traces = {f"x{k}": 0.6 + amp[k] * np.exp(-t / tau[k]) + 0.05 * np.sin(w50 * t + k)
              for k in range(2)}

    def answer(a, ta):
        # m(t) - V0 = a ta/W e^{-t/ta} (e^{W/ta} - 1); r - V0 over [t_end - te, t_end]
        r = a * ta / te * (math.exp(-(t[-1] - te) / ta) - math.exp(-t[-1] / ta))
        return -ta * math.log((tol * math.copysign(1, a) + r) * W
                              / (a * ta * (math.exp(W / ta) - 1)))

    want = max(answer(amp[k], tau[k]) for k in range(2))
    assert want == pytest.approx(0.1212, abs=1e-3)      # trace x0 sets it
    got = settle_time(t, traces, te, tol, W)
    assert got == pytest.approx(want, abs=2e-5)
    assert settle_time(t, [traces["x1"]], te, tol, W) == pytest.approx(
        answer(amp[1], tau[1]), abs=2e-5)


def test_settle_time_errors():
    t = np.linspace(0, 0.5, 5001)
    with pytest.raises(MeasureError, match="trace ramp never settles"):
        settle_time(t, {"ramp": 0.1 * t}, 0.1, 1e-3, 0.02)
    with pytest.raises(MeasureError, match="shorter than the windows"):
        settle_time(t, [t], 0.1, 1e-3, 0.6)


# ---------------------------------------------------------------- noise

def test_shot_noise_flat_transfer():
    f1, f2, i_dc, r = 1.0, 250.0, 2e-12, 1e9
    f = np.linspace(f1, f2, 50)
    want = math.sqrt(2 * Q_E * i_dc * r ** 2 * (f2 - f1))
    assert shot_noise_vrms(f, [i_dc], [np.full(f.size, r)]) == pytest.approx(want, rel=1e-12)
    # two junctions, one carrying negative current, complex transfer: powers add
    h2 = r * np.exp(1j * f / 100) / 2
    want2 = math.sqrt(want ** 2 + 2 * Q_E * 3e-12 * (r / 2) ** 2 * (f2 - f1))
    assert shot_noise_vrms(f, [i_dc, -3e-12], [np.full(f.size, r), h2]) == pytest.approx(
        want2, rel=1e-12)
    with pytest.raises(MeasureError, match="2 currents but 1 transfer"):
        shot_noise_vrms(f, [1e-12, 1e-12], [np.ones(f.size)])


def test_integrate_noise():
    f = np.logspace(0, math.log10(250), 2001)
    assert integrate_noise_vrms(f, np.full(f.size, 4e-12)) == pytest.approx(
        math.sqrt(4e-12 * 249), rel=1e-12)
    k = 1e-10
    assert integrate_noise_vrms(f, k / f) == pytest.approx(
        math.sqrt(k * math.log(250)), rel=1e-5)
    fw = np.linspace(0.1, 1000, 10000)
    assert integrate_noise_vrms(fw, np.full(fw.size, 1e-12), 1.0, 250.0) == pytest.approx(
        math.sqrt(1e-12 * 249), rel=1e-12)
    with pytest.raises(MeasureError, match="negative"):
        integrate_noise_vrms(f, -np.ones(f.size))
    with pytest.raises(MeasureError, match="not inside the data"):
        integrate_noise_vrms(f, np.ones(f.size), 0.5, 10.0)
