"""The ladder's capacitors sized on the model (model/sizing.py, tools/size_ladder.py) and the
buffer's pole in the model (model/fit.py buffer())."""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from habgmc import measure as m
from model import fit, sizing
from model.ladder import LEAPFROG, N, FitError, Ladder, ideal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import size_ladder  # noqa: E402

G = 3.9e-9
LAW = sizing.MimLaw(2e-15, 0.15)


# ---------------------------------------------------------------- stamps and the MIM law

def test_stamps_of_the_three_kinds_of_capacitor():
    c = 1e-12
    M = np.zeros((N + 1, N + 1))
    sizing.stamp(M, "v1p", "v1n", c)           # a node's floating capacitor: its whole value
    assert M[1, 1] == pytest.approx(c) and np.count_nonzero(M) == 1
    M = np.zeros((N + 1, N + 1))
    for a, b in sizing.pair_nets(1, 3, "direct"):
        sizing.stamp(M, a, b, c)
    assert (M[1, 1], M[3, 3], M[1, 3], M[3, 1]) == pytest.approx((c / 2, c / 2, -c / 2, -c / 2))
    M = np.zeros((N + 1, N + 1))
    for a, b in sizing.pair_nets(1, 3, "cross"):
        sizing.stamp(M, a, b, c)
    assert (M[1, 1], M[3, 3], M[1, 3], M[3, 1]) == pytest.approx((c / 2, c / 2, c / 2, c / 2))
    M = np.zeros((N + 1, N + 1))
    for a, b in sizing.pair_nets(0, 2, "direct"):  # from the input: column 0 is c_0
        sizing.stamp(M, a, b, c)
    assert (M[2, 2], M[2, 0]) == pytest.approx((c / 2, -c / 2))


def test_a_direct_pair_takes_back_a_bridge_through_a_summing_node():
    # a summing node joined to V1P and V3N by C each, and to ground by Cp: the bridge V1P-V3N
    # is C^2/(2C + Cp) (star to delta); its stamp, and a direct pair of the same value, cancel
    C, Cp = 0.5e-12, 0.1e-12
    cb = C * C / (2 * C + Cp)
    M = np.zeros((N + 1, N + 1))
    sizing.stamp(M, "v1p", "v3n", cb)
    sizing.stamp(M, "v1n", "v3p", cb)
    assert M[1, 3] == pytest.approx(cb / 2)          # a positive bridge
    pair = 2 * M[1, 3]
    for a, b in sizing.pair_nets(1, 3, "direct"):
        sizing.stamp(M, a, b, pair)
    assert M[1, 3] == pytest.approx(0.0, abs=1e-30)
    assert M[1, 1] == pytest.approx(cb / 2 + pair / 2)   # and both load node 1


def test_mim_law_and_sides():
    assert LAW.cap(13.4, 13.4) == pytest.approx(2e-15 * 13.55 ** 2)
    for c in (0.1e-12, 0.55e-12, 5.3e-12):
        w = LAW.side(c)
        assert LAW.cap(w, w) == pytest.approx(c, rel=2e-3)
    with pytest.raises(FitError, match="cannot be drawn"):
        LAW.side(-1e-15)


def test_mim_law_read_from_a_runs_header(tmp_path):
    par = tmp_path / "parameters_cap_high.spice"
    par.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*x\n"
                   ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + y\n")
    head = tmp_path / "header.spice"
    head.write_text(f"* ss\n.param corner_factor=1\n.include {par}\n")
    law = sizing.mim_law(head)
    assert law.ca == pytest.approx(2.23e-15) and law.dw == pytest.approx(0.15)
    head.write_text("* ss\n.param corner_factor=1\n")
    with pytest.raises(FitError, match="parameters_cap"):
        sizing.mim_law(head)
    par.write_text(".param sw_cap_mim_ca = 2e-15\n")
    head.write_text(f"* ss\n.param corner_factor=1\n.include {par}\n")
    with pytest.raises(FitError, match="corner_factor"):
        sizing.mim_law(head)


def test_the_netlists_mims_are_read_and_checked():
    from habgmc import spice
    lines = spice.read(ROOT / "netlist" / "habgmc.sp")
    found = sizing.mims(lines)
    names = {c.name for c in found}
    assert {"xc1a", "xc5b", "xk13pa", "xk45nb"} <= names
    assert all(c.a in sizing.NETS and c.b in sizing.NETS for c in found)
    bad = [".subckt habgmc_core a b", "xc1a v1p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2", ".ends"]
    with pytest.raises(FitError, match="joins"):
        sizing.mims(bad)
    with pytest.raises(FitError, match="no subcircuit"):
        sizing.mims(["xc1a v1p v1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2"])


# ---------------------------------------------------------------- bridges and the sizing

def bridged(tau=0.0, bridges=None, loads=0.3):
    """The ideal ladder with part of each node's capacitance as load, OTA excess phase tau and
    bridges B (pair -> F) on the pairs that the netlist's OTAs share."""
    lad = ideal(G=G, v=1e4, e_max=1e5)
    n, n0 = (np.array(x, dtype=float) for x in LEAPFROG)
    M = sizing.extended(loads * lad.C, lad.c0)
    T = sizing.weights(lad)
    for k in range(1, N + 1):
        for j in range(N + 1):
            if j != k:
                M[k, j] += tau * T[k, j]
    for (j, k), b in (bridges or {}).items():
        M[k, j] += b
        if j:
            M[j, k] += b
    out = Ladder(M[1:, 1:], M[1:, 0], lad.W, lad.w0, lad.g, lad.curves, 1.0)
    return out, n, n0


BRIDGES = {(0, 1): 0.26e-12, (0, 2): 0.25e-12, (1, 2): -0.12e-12, (1, 3): 0.49e-12,
           (2, 4): 0.49e-12, (3, 5): 0.49e-12, (4, 5): 0.49e-12}


def test_bridges_and_excess_phase_are_found():
    lad, n, n0 = bridged(tau=12e-6, bridges=BRIDGES)
    pairs = sizing.bridge_pairs(n, n0)
    assert pairs == sorted(BRIDGES)
    B, tau, misfit = sizing.bridges(sizing.extended(lad.C, lad.c0), sizing.weights(lad), pairs)
    assert tau == pytest.approx(np.full(N, 12e-6), rel=1e-9)
    for p, b in BRIDGES.items():
        assert B[p] == pytest.approx(b, rel=1e-9)
    assert misfit < 1e-25


def test_cancelled_and_resized_the_ladder_is_the_butterworth_again():
    lad, n, n0 = bridged(bridges=BRIDGES)
    f = np.logspace(0, 5, 251)
    assert m.shortfall_db(f, lad.response(f)) > 10          # the bridges as they are
    c1 = 1.2 * 0.618034 * G / (2 * math.pi * 250)             # along the valley, fixed
    s = sizing.size(lad, [], LAW, n, n0, c1=c1)
    fig = sizing.figures(s.ladder)
    assert fig["pass_dev_db"] <= sizing.PASS_TOL_DB
    assert fig["f3db_hz"] == pytest.approx(250.0, rel=5e-3)
    assert abs(fig["shortfall_db"]) < 0.1
    assert fig["atten_deep_db"] > 99
    assert s.nodes[0] + s.loads[0] == pytest.approx(c1)
    M = sizing.extended(s.ladder.C, s.ladder.c0)
    B, _, _ = sizing.bridges(M, sizing.weights(s.ladder), sizing.bridge_pairs(n, n0))
    assert max(abs(b) for b in B.values()) < 1e-18          # every bridge taken back
    kinds = {p: k for p, (k, _) in s.cancel.items()}
    assert kinds[(1, 3)] == "direct" and kinds[(1, 2)] == "cross"
    assert s.cancel[(1, 3)][1] == pytest.approx(2 * BRIDGES[(1, 3)])


def test_with_the_buffers_pole_the_passband_is_the_butterworth_and_the_stopband_no_shallower():
    """The buffer's pole near 4 fc: the sized ladder's |H|, pole included, keeps the passband on
    the Butterworth and f-3dB at fc, and its stopband falls faster (the pole's share is not
    taken back, which would cost node 5 its capacitor). With the OTAs' excess phase, as the
    bench finds it (14 us at tt); without it the ladder cannot lift its passband against the
    pole's droop, and the fit misses by 0.057 dB."""
    lad, n, n0 = bridged(tau=14e-6, bridges=BRIDGES)
    poled = Ladder(lad.C, lad.c0, lad.W, lad.w0, lad.g, lad.curves, 0.994, fb=1050.0, cf=85e-15)
    c1 = 1.2 * 0.618034 * G / (2 * math.pi * 250)
    s = sizing.size(poled, [], LAW, n, n0, c1=c1)
    fig = sizing.figures(s.ladder)
    assert fig["pass_dev_db"] <= sizing.PASS_TOL_DB
    assert fig["f3db_hz"] == pytest.approx(250.0, rel=1e-2)
    assert fig["shortfall_db"] < 0
    assert s.ladder.fb == 1050.0 and s.ladder.cf == 85e-15
    f = np.geomspace(250.0, 750.0, 40)
    h = s.ladder.response(np.concatenate(([10.0], f)))
    above = 20 * np.log10(np.abs(h[1:] / h[0])) - (m.butterworth_db(f, 250.0)
                                                   - m.butterworth_db(10.0, 250.0))
    assert np.max(above[1:]) < 0.05


def test_the_runs_own_mims_are_taken_out_first():
    # a run that already had C1's MIM: the same result as one without it
    lad, n, n0 = bridged(bridges=BRIDGES)
    mim = sizing.Mim("xc1a", "v1p", "v1n", 10.0, 10.0)
    M = sizing.extended(lad.C, lad.c0)
    sizing.stamp(M, "v1p", "v1n", LAW.cap(10.0, 10.0))
    with_mim = Ladder(M[1:, 1:], M[1:, 0], lad.W, lad.w0, lad.g, lad.curves, 1.0)
    c1 = 1.2 * 0.618034 * G / (2 * math.pi * 250)
    a = sizing.size(lad, [], LAW, n, n0, c1=c1)
    b = sizing.size(with_mim, [mim], LAW, n, n0, c1=c1)
    assert b.loads == pytest.approx(a.loads, rel=1e-12)
    assert b.nodes == pytest.approx(a.nodes, rel=1e-6)


def test_the_planted_fault_swaps_the_v3_side_of_one_pair():
    text = (ROOT / "netlist" / "habgmc.sp").read_text()
    patch = size_ladder.fault_patch(text)
    assert patch.startswith("deliberate test bug")
    minus = [ln for ln in patch.splitlines() if ln.startswith("-X")]
    plus = [ln for ln in patch.splitlines() if ln.startswith("+X")]
    assert len(minus) == len(plus) == 4
    assert all(ln.startswith("+XK13") for ln in plus)
    flip = {"V3P": "V3N", "V3N": "V3P"}
    for a, b in zip(minus, plus):
        was, now = a[1:].split(), b[1:].split()
        assert now == [flip.get(t, t) for t in was] and was != now
    assert patch == (ROOT / "tests" / "faults" / "bridge_cancel_cross.patch").read_text()
    with pytest.raises(FitError, match="expected 4"):
        size_ladder.fault_patch(text.replace("XK13", "XQ13"))


# ---------------------------------------------------------------- the buffer's pole

def test_buffer_gain_and_pole_known_answer():
    f = np.logspace(1, 3, 21)
    b, fb = fit.buffer(f, 0.993 / (1 + 1j * f / 11.6e3))
    assert b == pytest.approx(0.993, rel=1e-9) and fb == pytest.approx(11.6e3, rel=1e-9)
    b, fb = fit.buffer(f, np.full(f.size, 0.99 + 0j))
    assert b == pytest.approx(0.99) and math.isinf(fb)


def test_buffer_errors():
    f = np.logspace(1, 3, 21)
    with pytest.raises(FitError, match="misfit"):
        fit.buffer(f, 0.99 / (1 + 1j * f / 2e3) ** 3)          # not one pole
    with pytest.raises(FitError, match="at least 5"):
        fit.buffer(f[:3], np.ones(3))
    h = np.ones(f.size, dtype=complex)
    h[15] = np.nan
    with pytest.raises(FitError, match="at least 5"):
        fit.buffer(f, h)


def test_the_pole_enters_the_response_and_the_json():
    lad = ideal(G=G, v=1e4, e_max=1e5)
    poled = Ladder(lad.C, lad.c0, lad.W, lad.w0, lad.g, lad.curves, 1.0, fb=1000.0)
    f = np.array([10.0, 250.0, 2500.0])
    assert poled.response(f) == pytest.approx(lad.response(f) / (1 + 1j * f / 1000.0))
    again = Ladder.from_json(poled.to_json())
    assert again.fb == 1000.0
    assert math.isinf(Ladder.from_json(lad.to_json()).fb)
    with pytest.raises(FitError, match="not positive"):
        Ladder(lad.C, lad.c0, lad.W, lad.w0, lad.g, lad.curves, 1.0, fb=-1.0)
