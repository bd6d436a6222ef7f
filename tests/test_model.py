"""The ladder model (model/ladder.py) and its fit to the block bench (model/fit.py)."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from habgmc import spice
from model import fit
from model.ladder import (LEAPFROG, N, Curve, FitError, Ladder, ModelError, OutputCurve,
                          fit_curve, fit_output, ideal)

ROOT = Path(__file__).resolve().parents[1]
FC = 250.0


def butterworth_db(f, fc=FC, order=5):
    return -10 * np.log10(1 + (np.asarray(f) / fc) ** (2 * order))


def linear_ladder(**kw):
    """The designed leapfrog with exact weights and curves that stay linear over any test tone."""
    return ideal(G=3.9e-9, fc=FC, v=1e4, e_max=1e5, **kw)


# ---------------------------------------------------------------- the linear ladder

def test_ideal_ladder_is_the_fifth_order_butterworth():
    lad = linear_ladder()
    f = np.logspace(0, 4, 81)
    h = lad.response(f)
    # the g values are given to 6 digits: 1e-4 dB over the passband and the stopband
    assert np.max(np.abs(20 * np.log10(np.abs(h)) - butterworth_db(f))) < 1e-4
    assert lad.gain_db() == pytest.approx(0.0, abs=1e-9)
    assert lad.f3db_hz() == pytest.approx(FC, rel=2e-4)
    assert lad.peak_db() == pytest.approx(0.0, abs=1e-6)


def test_butterworth_holds_at_another_unit_weight_and_corner():
    lad = ideal(G=2.1e-9, fc=180.0, v=1e4, e_max=1e5)
    f = np.array([10.0, 100.0, 180.0, 400.0, 2500.0])
    assert np.allclose(20 * np.log10(np.abs(lad.response(f))), butterworth_db(f, 180.0), atol=1e-4)


def test_state_space_matches_the_nodal_equations_with_bridges():
    """A, B, Cy, D (the state x = V + C^-1 c0 u) give the same H as solving (jwC - J) V = j0 -
    jw c0 directly, with bridges and an input coupling present."""
    lad = linear_ladder()
    C = lad.C.copy()
    C[0, 2] = C[2, 0] = 0.2e-12
    C[1, 3] = 0.1e-12
    c0 = np.array([0.25e-12, -0.1e-12, 0, 0, 0])
    lad2 = Ladder(C, c0, lad.W, lad.w0, lad.g + 3e-12, lad.curves, 0.99)
    for f in (10.0, 250.0, 3000.0):
        w = 2 * math.pi * f
        V = np.linalg.solve(1j * w * lad2.C - lad2.J, lad2.j0 - 1j * w * lad2.c0)
        assert lad2.response(f)[0] == pytest.approx(0.99 * V[-1], rel=1e-9)


def buffered_ladder(b=0.994, fb=1050.0, cf=85e-15):
    """The designed leapfrog with bridges, an input coupling, the buffer's pole and the
    followers' gates on node 5."""
    lad = linear_ladder()
    C = lad.C.copy()
    C[0, 2] = C[2, 0] = 0.2e-12
    c0 = np.array([0.25e-12, -0.1e-12, 0, 0, 0])
    return Ladder(C, c0, lad.W, lad.w0, lad.g + 3e-12, lad.curves, b, fb=fb, cf=cf)


def test_buffer_and_followers_match_the_nodal_equations():
    """The sixth state (the pins, y) gives the H of the nodal equations with the followers'
    gates drawing jw c_f (V_5 - y) from node 5, of which C_55 already holds jw c_f (1 - b) V_5,
    and y = b V_5 / (1 + jf/f_b); and the state space (A, B, Cy, D) the same."""
    b, fb, cf = 0.994, 1050.0, 85e-15
    lad = buffered_ladder(b, fb, cf)
    A, B, Cy, D = lad.abcd()
    for f in (10.0, 250.0, 1000.0, 3000.0):
        w = 2 * math.pi * f
        p = b / (1 + 1j * f / fb)
        Yn = 1j * w * lad.C - lad.J
        Yn[4, 4] += 1j * w * cf * ((1 - p) - (1 - b))
        V = np.linalg.solve(Yn, lad.j0 - 1j * w * lad.c0)
        assert lad.response(f)[0] == pytest.approx(p * V[-1], rel=1e-9)
        x = np.linalg.solve(1j * w * np.eye(A.shape[0]) - A, B)
        assert Cy @ x + D == pytest.approx(p * V[-1], rel=1e-9)
    # with no gate capacitance the pole alone multiplies the response
    plain = buffered_ladder(b, fb, 0.0)
    bare = Ladder(plain.C, plain.c0, plain.W, plain.w0, plain.g, plain.curves, b)
    f = np.array([10.0, 250.0, 2500.0])
    assert plain.response(f) == pytest.approx(bare.response(f) / (1 + 1j * f / fb), rel=1e-9)


def test_tone_carries_the_buffer():
    """The time-domain solution of a linear ladder gives, at the tone, the linear response with
    the buffer's pole and the followers' load (the pole at 300 Hz, so that it shows at 100 Hz)."""
    lad = buffered_ladder(0.99, 300.0, 0.3e-12)
    amp, f0 = 0.1, 100.0
    t, y, _ = lad.tone(amp, f0)
    t, y = t[:-1], y[:-1]                   # one whole period, its end left out
    c = 2 * np.mean(y * np.exp(-2j * math.pi * f0 * t))   # A e^{j(phi - pi/2)} for A sin(wt + phi)
    assert 1j * c / amp == pytest.approx(lad.response(f0)[0], rel=1e-6)


def test_linear_model_has_no_distortion():
    lad = linear_ladder()
    assert lad.thd_pct(0.05, 10.0) < 1e-6
    assert lad.thd_pct(1.0, 10.0) < 1e-6


def test_thd_rises_with_amplitude_and_one_percent_is_found():
    curves = [Curve(3.9e-9, 0.26, 0.03, 0.0, 3.0) for _ in range(N)]
    base = linear_ladder()
    lad = Ladder(base.C, base.c0, base.W, base.w0, base.g, curves, 1.0)
    t1, t2 = lad.thd_pct(0.05), lad.thd_pct(0.5)
    assert 0 < t1 < t2 < 1.0
    a = lad.amplitude_at_thd(1.0)
    assert lad.thd_pct(a) == pytest.approx(1.0, rel=1e-3)


def test_a_tone_beyond_the_swept_range_is_an_error():
    curves = [Curve(3.9e-9, 0.26, 0.0, 0.0, 0.05) for _ in range(N)]
    base = linear_ladder()
    lad = Ladder(base.C, base.c0, base.W, base.w0, base.g, curves, 1.0)
    with pytest.raises(ModelError):
        lad.thd_pct(2.0)


def test_noise_of_one_white_node_current():
    """A white current density S at node 5 alone gives |Z_55|^2 S at the output, Z = (jwC - J)^-1;
    at the lowest frequency Z is nearly -J^-1."""
    lad = linear_ladder()
    f = np.logspace(0, math.log10(300), 60)
    S = 1e-28
    noise_i = np.zeros((N, f.size))
    noise_i[4] = S
    lad2 = Ladder(lad.C, lad.c0, lad.W, lad.w0, lad.g, lad.curves, 1.0, f, noise_i, np.zeros(f.size))
    _, psd = lad2.noise_psd()
    Z = np.linalg.inv(-lad.J)[-1, -1]
    assert psd[0] == pytest.approx(abs(Z) ** 2 * S, rel=1e-3)
    assert lad2.noise_vrms(1.0, 250.0) > 0


def test_json_round_trip():
    lad = linear_ladder()
    lad.outs = [OutputCurve(1.2, 5e-10, 1.1, 0.05) for _ in range(N)]
    back = Ladder.from_json(lad.to_json())
    assert np.allclose(back.C, lad.C) and np.allclose(back.W, lad.W)
    assert back.outs[2].v_k == 1.1
    assert back.response(250.0)[0] == pytest.approx(lad.response(250.0)[0])
    lad = buffered_ladder()
    back = Ladder.from_json(lad.to_json())
    assert (back.fb, back.cf) == (lad.fb, lad.cf)
    assert back.response(700.0)[0] == pytest.approx(lad.response(700.0)[0])


def test_ladder_refuses_a_negative_gate_capacitance():
    lad = linear_ladder()
    with pytest.raises(FitError, match="not a capacitance"):
        Ladder(lad.C, lad.c0, lad.W, lad.w0, lad.g, lad.curves, 1.0, fb=1e3, cf=-1e-15)


def test_ladder_refuses_a_capacitance_that_is_not_positive():
    lad = linear_ladder()
    C = lad.C.copy()
    C[2, 2] = -1e-12
    with pytest.raises(FitError):
        Ladder(C, lad.c0, lad.W, lad.w0, lad.g, lad.curves, 1.0)


# ---------------------------------------------------------------- fits

def tanh_data(G=3.8e-9, v=0.26, e_max=2.0, n=400):
    e = np.linspace(-e_max, e_max, n)
    return e, G * v * np.tanh(e / v + 0.03 * (e / v) ** 3)


def test_curve_fit_recovers_a_tanh():
    e, i = tanh_data()
    c = fit_curve(e, i)
    assert c.G == pytest.approx(3.8e-9, rel=1e-3)
    assert c.v == pytest.approx(0.26, rel=1e-2)
    assert c.fit_rms < 1e-3


def test_curve_fit_takes_the_ac_slope_when_it_agrees():
    e, i = tanh_data()
    assert fit_curve(e, i, G=3.85e-9).G == 3.85e-9
    with pytest.raises(FitError):
        fit_curve(e, i, G=4.5e-9)


@pytest.mark.parametrize("case", ["noise", "nan", "short", "even", "flat", "one_sided", "kinked"])
def test_curve_fit_fails_on_garbage(case):
    rng = np.random.default_rng(1)
    e, i = tanh_data()
    if case == "noise":
        i = rng.normal(0, 1e-9, e.size)
    elif case == "nan":
        i = i.copy()
        i[17] = np.nan
    elif case == "short":
        e, i = e[:10], i[:10]
    elif case == "even":
        i = 1e-9 * np.tanh((e / 0.3) ** 2)
    elif case == "flat":
        i = np.zeros_like(e)
    elif case == "one_sided":
        e = np.abs(e) + 0.1
    elif case == "kinked":
        i = i + 0.2e-9 * np.sign(e) * (np.abs(e) > 1.0)
    with pytest.raises(FitError):
        fit_curve(e, i)


def test_output_fit_recovers_a_knee_and_fails_on_garbage():
    v = np.linspace(-1.2, 1.2, 300)
    g = 4e-12
    knee = OutputCurve(1.2, 4.8e-10, 1.05, 0.046)
    i = g * v + knee(v)
    c = fit_output(v, i, g, 1e-9)
    assert c.v_k == pytest.approx(1.05, rel=1e-2)
    assert c(1.0) == pytest.approx(knee(1.0), rel=5e-2)
    rng = np.random.default_rng(2)
    with pytest.raises(FitError):
        fit_output(v, rng.normal(0, 2e-10, v.size), g, 1e-9)


# ---------------------------------------------------------------- the bench's data

def test_topology_of_the_netlist_is_the_designed_leapfrog():
    n, n0 = fit.topology(spice.read(ROOT / "netlist" / "habgmc.sp"),
                         spice.read(ROOT / "netlist" / "mibd_ota.sp"))
    assert np.array_equal(n, np.array(LEAPFROG[0]))
    assert np.array_equal(n0, np.array(LEAPFROG[1]))


def test_topology_follows_a_slip_in_the_netlist(tmp_path):
    """The planted fault's slip (tests/faults/ota5_termination_sign.patch): OTA5's fourth unit on
    V5P V5N cancels its termination."""
    text = (ROOT / "netlist" / "habgmc.sp").read_text()
    good = "XOTA5 VDD VSS V4P V4N V4P V4N V5N V5P V5N V5P V5P V5N"
    assert good in text
    bad = tmp_path / "habgmc.sp"
    bad.write_text(text.replace(good, "XOTA5 VDD VSS V4P V4N V4P V4N V5N V5P V5P V5N V5P V5N"))
    n, _ = fit.topology(spice.read(bad), spice.read(ROOT / "netlist" / "mibd_ota.sp"))
    assert n[4, 4] == 0 and n[4, 3] == 2
    lad = ideal(v=1e4, e_max=1e5, unit_counts=(n, LEAPFROG[1]))
    assert lad.gain_db() == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_topology_refuses_a_unit_on_no_node(tmp_path):
    text = (ROOT / "netlist" / "habgmc.sp").read_text()
    bad = tmp_path / "habgmc.sp"
    bad.write_text(text.replace("XOTA3 VDD VSS V2P V2N V2P V2N", "XOTA3 VDD VSS V2P V3N V2P V2N"))
    with pytest.raises(FitError):
        fit.topology(spice.read(bad), spice.read(ROOT / "netlist" / "mibd_ota.sp"))


def held_admittance(G=3.85e-9, g=4e-12, bridges=True):
    """(T, C), (5, 6) each, column 0 the input, of a held ladder with the designed units."""
    n, n0 = np.array(LEAPFROG[0], float), np.array(LEAPFROG[1], float)
    T = G * np.column_stack((n0, n)) - np.column_stack((np.zeros(N), g * np.eye(N)))
    C = np.column_stack((np.zeros(N), np.diag([1.7, 8.9, 10.9, 8.8, 3.2]) * 1e-12))
    if bridges:
        C[0, 3] = C[2, 1] = 0.32e-12
    return n, n0, T, C


def sweeps_for(G, n, n0):
    x = np.concatenate((np.linspace(0, 1, 50), np.linspace(1, -1, 100), np.linspace(-1, 0, 50)))
    out = []
    for k in range(N):
        j = fit.forward_source(n, n0, k)
        units = n0[k] if j == 0 else n[k, j - 1]
        out.append((x, G * 0.26 * np.tanh(units * x / 0.26), j))
    return out


def outputs_for(G, g, n):
    x = np.concatenate((np.linspace(0, 1.2, 60), np.linspace(1.2, -1.2, 120), np.linspace(-1.2, 0, 60)))
    knee = OutputCurve(1.2, 4.8e-10, 1.05, 0.046)
    return [(x, G * 0.26 * np.tanh(n[k, k] * x / 0.26) - g * x - knee(x)) for k in range(N)]


def test_ladder_from_bench_data():
    G, g = 3.85e-9, 4e-12
    n, n0, T, C = held_admittance(G, g)
    lad = fit.ladder(n, n0, T, C, 0.992, sweeps_for(G, n, n0), outputs_for(G, g, n))
    assert np.allclose(lad.G, G)
    assert np.allclose(lad.g, g)
    assert np.allclose(lad.W, n)
    assert lad.C[2, 0] == pytest.approx(0.32e-12)
    assert lad.outs[2].v_k == pytest.approx(1.05, rel=1e-2)


def test_ladder_refuses_a_weight_where_the_netlist_has_no_unit():
    G, g = 3.85e-9, 4e-12
    n, n0, T, C = held_admittance(G, g)
    T[2, 1] = 0.5 * G          # OTA3 answers V1, where it has no unit
    with pytest.raises(FitError):
        fit.ladder(n, n0, T, C, 0.992, sweeps_for(G, n, n0), outputs_for(G, g, n))


def test_ladder_refuses_a_unit_with_the_wrong_weight():
    G, g = 3.85e-9, 4e-12
    n, n0, T, C = held_admittance(G, g)
    T[1, 3] = -1.5 * G         # OTA2's two -V3 units answer as one and a half
    with pytest.raises(FitError):
        fit.ladder(n, n0, T, C, 0.992, sweeps_for(G, n, n0), outputs_for(G, g, n))


class FakePlot:
    def __init__(self, f, cols):
        self.v = {"frequency": f, **{f"v(n{k + 1})": c for k, c in enumerate(cols)}}

    def vec(self, name):
        return self.v[name]


def test_admittance_fit_and_its_misfit():
    n, n0, T, C = held_admittance()
    f = np.logspace(1, 3, 21)
    w = 2 * np.pi * f
    plots = [FakePlot(f, [T[k, j] - 1j * w * C[k, j] for k in range(N)]) for j in range(N + 1)]
    T2, C2, *_ = fit.admittance(plots)
    assert np.allclose(T2, T, atol=1e-15) and np.allclose(C2, C, atol=1e-18)
    # a node whose admittance is no capacitance (a pole in the band) fails
    bad = [FakePlot(f, [(T[k, j] - 1j * w * C[k, j]) * (1 if k != 2 else 1 / (1 + 1j * f / 300))
                        for k in range(N)]) for j in range(N + 1)]
    with pytest.raises(FitError):
        fit.admittance(bad)


def test_admittance_fits_the_followers_on_node_5():
    """Node 5's own entry with the followers' gates that the buffer's pole bootstraps:
    Y_55 = T_55 - jw C_55 - jw c_x (jf/f_b)/(1 + jf/f_b). With f_b the fit finds T_55, C_55 and
    c_x; taken as T - jwC alone, the real part that grows as f^2 lands in T_55 (the node's
    conductance, g_5 = G n_55 - T_55) by about as much as g_5 itself."""
    n, n0, T, C = held_admittance()
    fb, cx = 1050.0, 85e-15
    f = np.logspace(1, 3, 21)
    w = 2 * np.pi * f
    x = 1j * f / fb
    plots = []
    for j in range(N + 1):
        cols = [T[k, j] - 1j * w * C[k, j] for k in range(N)]
        if j == N:
            cols[N - 1] = cols[N - 1] - 1j * w * cx * x / (1 + x)
        plots.append(FakePlot(f, cols))
    T2, C2, cx2, *_ = fit.admittance(plots, fb=fb)
    assert np.allclose(T2, T, atol=1e-16) and np.allclose(C2, C, atol=1e-19)
    assert cx2 == pytest.approx(cx, rel=1e-6)
    T3, _, cx3, *_ = fit.admittance(plots)
    assert cx3 == 0.0
    assert abs(T3[N - 1, N] - T[N - 1, N]) > 10e-12       # 4 pS of g_5 in the test's ladder
    neg = [FakePlot(f, [p.vec(f"v(n{k + 1})") + (1j * w * 2 * cx * x / (1 + x) if (j, k) == (N, N - 1)
                        else 0) for k in range(N)]) for j, p in enumerate(plots)]
    with pytest.raises(FitError, match="no capacitance"):
        fit.admittance(neg, fb=fb)
