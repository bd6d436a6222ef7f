"""The model's parameters from the block bench of the held ladder (benches/model.sp).

topology(): the signed unit counts n_kj of each OTA from the netlist that the run simulates.
buffer(): the buffer's gain and pole, the pins over the held node 5.
admittance(): the held ladder's ac, one excitation at a time, fitted as Y(f) = T - jwC, and on
node 5 the followers' gates that the buffer's pole bootstraps.
sweep_curve(): one OTA's swept curve from the slow triangle, its two ramps averaged.
ladder(): every parameter of model/ladder.py's equations, with the checks that tie the bench to
the netlist (a weight where the netlist has no unit, or a unit with no weight, is an error).
"""

from __future__ import annotations

import math

import numpy as np

from habgmc import spice

from .ladder import N, Curve, FitError, Ladder, fit_curve, fit_output

OTA_PORTS_USED = ("i1p", "i1n", "i2p", "i2n", "i3p", "i3n", "i4p", "i4n", "outp", "outn")

# Fit band of the held ladder's ac: above the pseudo-resistor corners (0.1 to 2.2 Hz at 70 C),
# around the -3 dB frequency.
BAND_HZ = (50.0, 1000.0)
# Largest misfit of Y(f) = T - jwC over the band, relative to the row's largest |Y|.
Y_FIT_TOL = 0.02
# Largest weight where the netlist has no unit, and largest departure of a unit's weight from
# its count, both relative to the OTA's mean unit weight.
STRAY_TOL = 0.05
UNIT_TOL = 0.05
# A c_x (the followers' bootstrapped gate capacitance, admittance()) below 0 by more than this
# share of node 5's capacitance is an error; less is the fit's rounding and is taken as 0.
CX_TOL = 1e-3


def topology(habgmc_lines: list[str], cell_lines: list[str]):
    """(n, n0): n[k][j] the signed number of OTA k+1's unit inputs on V_{j+1}, n0[k] on the input
    (SP, SN), from the XOTA1..5 lines of habgmc_core; each OTA's outputs must be node k's."""
    subs = spice.subcircuits(habgmc_lines)
    cells = spice.subcircuits(cell_lines)
    if "habgmc_core" not in subs:
        raise FitError("topology: no subcircuit habgmc_core in the top level")
    if "mibd_ota" not in cells:
        raise FitError("topology: no subcircuit mibd_ota among the cells")
    ports = cells["mibd_ota"].ports
    missing = [p for p in OTA_PORTS_USED if p not in ports]
    if missing:
        raise FitError(f"topology: mibd_ota has no port {', '.join(missing)}")
    insts = {i.name: i for i in spice.instances(spice.own_lines(subs["habgmc_core"]))}
    n = np.zeros((N, N))
    n0 = np.zeros(N)

    def node(p: str, q: str, where: str):
        """(index, sign) of the pair (p, q): -1 for the input, 0..4 for V_1..V_5."""
        for j in range(N):
            a, b = f"v{j + 1}p", f"v{j + 1}n"
            if (p, q) == (a, b):
                return j, 1
            if (p, q) == (b, a):
                return j, -1
        if (p, q) == ("sp", "sn"):
            return -1, 1
        if (p, q) == ("sn", "sp"):
            return -1, -1
        raise FitError(f"topology: {where} is on ({p}, {q}), which is no ladder node or input pair")

    for k in range(N):
        name = f"xota{k + 1}"
        if name not in insts or insts[name].subckt != "mibd_ota":
            raise FitError(f"topology: no mibd_ota instance {name} in habgmc_core")
        nets = dict(zip(ports, insts[name].nodes))
        out, s_out = node(nets["outp"], nets["outn"], f"{name}'s output")
        if out != k:
            raise FitError(f"topology: {name} drives node {out + 1}, not node {k + 1}")
        for u in range(1, 5):
            j, s = node(nets[f"i{u}p"], nets[f"i{u}n"], f"{name}'s unit {u}")
            if j < 0:
                n0[k] += s * s_out
            else:
                n[k, j] += s * s_out
    return n, n0


def admittance(plots, band=BAND_HZ, fb=math.inf):
    """Y[f, k, j]: current into held node k per volt of excitation j (0: the input, 1..5: d1..d5)
    from the six ac plots (v(n1)..v(n5) are the unit currents, 1 V per A), and its fit over the
    band: Y = T - jwC, and on node 5's own entry, with the buffer's pole fb (buffer()),

        Y_55 = T_55 - jw C_55 - jw c_x (jf/f_b) / (1 + jf/f_b),

    the followers' gates (c_f, differential) drawing c_f d(V_5 - y)/dt with y = b V_5 / (1 + jf/f_b)
    at the pins: c_x = b c_f, and C_55 holds c_f (1 - b). Returns (T, C) each (5, 6), c_x (F; 0
    with no pole), and the frequency axis, Y and each row's misfit for the log."""
    if len(plots) != N + 1:
        raise FitError(f"admittance: {len(plots)} ac plots, expected {N + 1}")
    f = plots[0].vec("frequency").real
    Y = np.empty((f.size, N, N + 1), dtype=complex)
    for j, p in enumerate(plots):
        if p.vec("frequency").real.size != f.size:
            raise FitError(f"admittance: plot {j} has another frequency axis")
        for k in range(N):
            Y[:, k, j] = p.vec(f"v(n{k + 1})")
    if not np.all(np.isfinite(Y)):
        raise FitError("admittance: non-finite currents")
    sel = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if np.count_nonzero(sel) < 5:
        raise FitError(f"admittance: {np.count_nonzero(sel)} points in the band {band} Hz")
    w = 2 * math.pi * f[sel]
    Ys = Y[sel]
    T = Ys.real.mean(axis=0)
    # -Im Y = w C: least squares through the origin
    C = -(np.tensordot(w, Ys.imag, axes=(0, 0))) / float(np.sum(w * w))
    fit = T[None] - 1j * w[:, None, None] * C[None]
    cx = 0.0
    if math.isfinite(fb):
        # node 5's own entry: T, C and c_x together, real least squares on Re and Im
        x = 1j * f[sel] / fb
        basis = np.column_stack((np.ones(w.size), -1j * w, -1j * w * x / (1 + x)))
        y55 = Ys[:, N - 1, N]
        q, *_ = np.linalg.lstsq(np.vstack((basis.real, basis.imag)),
                                np.concatenate((y55.real, y55.imag)), rcond=None)
        T[N - 1, N], C[N - 1, N], cx = (float(v) for v in q)
        fit[:, N - 1, N] = basis @ q
    scale = np.abs(Ys).max(axis=(0, 2))  # each row's largest |Y|
    err = np.abs(fit - Ys).max(axis=(0, 2)) / scale
    if np.any(err > Y_FIT_TOL):
        k = int(np.argmax(err))
        raise FitError(f"admittance: node {k + 1}'s Y(f) departs from T - jwC by {100 * err[k]:.2f} % "
                       f"of its largest entry over {band[0]:g} to {band[1]:g} Hz "
                       f"(limit {100 * Y_FIT_TOL:g} %)")
    if cx < -CX_TOL * C[N - 1, N]:
        raise FitError(f"admittance: the buffer's input on node 5 fits as {1e15 * cx:.2f} fF, "
                       "no capacitance")
    return T, C, max(cx, 0.0), f, Y, err


# Largest misfit of the buffer's b / (1 + j f / f_b) over the band, relative to b.
BUFFER_FIT_TOL = 0.01


def buffer(f, h, band=BAND_HZ) -> tuple[float, float]:
    """(b, f_b): the buffer's gain and pole from its response h(f) (the pins' differential
    voltage over the held node 5's) over the band, fitted as b / (1 + j f / f_b): 1/h is
    (1 + j f / f_b) / b, its real part 1/b and its imaginary part f / (f_b b), least squares.
    A pole that the band cannot see (no lag) is f_b = inf; a misfit over BUFFER_FIT_TOL is an
    error."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    sel = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if np.count_nonzero(sel) < 5 or not np.all(np.isfinite(h[sel])) or np.any(h[sel] == 0):
        raise FitError(f"buffer: need at least 5 finite, non-zero points in {band} Hz")
    fs, y = f[sel], 1.0 / h[sel]
    b = 1.0 / float(np.mean(y.real))
    slope = float(np.sum(fs * y.imag * b) / np.sum(fs * fs))      # 1 / f_b
    fb = 1.0 / slope if slope > 0 else math.inf
    err = float(np.max(np.abs(b / (1 + 1j * fs / fb) - h[sel]))) / abs(b)
    if not b > 0 or err > BUFFER_FIT_TOL:
        raise FitError(f"buffer: b {b:.5g}, f_b {fb:.5g} Hz misfit {100 * err:.2f} % of b "
                       f"(limit {100 * BUFFER_FIT_TOL:g} %)")
    return b, fb


def forward_source(n: np.ndarray, n0: np.ndarray, k: int) -> int:
    """The excitation that sweeps OTA k's curve: the input or the node with its most units
    (positive first), never its own node. Returns 0 for the input, j + 1 for V_{j+1}."""
    best, best_j = 0.0, None
    for j in range(-1, N):
        if j == k:
            continue
        c = n0[k] if j < 0 else n[k, j]
        key = abs(c) + (0.5 if c > 0 else 0.0)
        if c != 0 and key > best:
            best, best_j = key, j
    if best_j is None:
        raise FitError(f"OTA {k + 1} has no unit input outside its own node")
    return best_j + 1


def ramps_averaged(x, i):
    """The rising and the falling ramps of a triangle sweep x(t), each interpolated on a common
    grid and averaged: a current C dx/dt, which flips sign with the ramp, cancels."""
    x = np.asarray(x, dtype=float)
    i = np.asarray(i, dtype=float)
    dx = np.gradient(x)
    up, dn = dx > 0, dx < 0
    if np.count_nonzero(up) < 20 or np.count_nonzero(dn) < 20:
        raise FitError("sweep: the triangle has too few points on a ramp")
    lo = max(x[up].min(), x[dn].min())
    hi = min(x[up].max(), x[dn].max())
    grid = np.linspace(lo, hi, 401)
    iu = np.interp(grid, *_sorted(x[up], i[up]))
    idn = np.interp(grid, *_sorted(x[dn], i[dn]))
    return grid, 0.5 * (iu + idn)


def _sorted(x, y):
    o = np.argsort(x, kind="stable")
    return x[o], y[o]


def ladder(n, n0, T, C, b, sweeps, outputs, noise_f=None, noise_i=None, noise_out=None,
           fb=math.inf, cf=0.0):
    """The Ladder of model/ladder.py from the netlist's unit counts (n, n0), the fitted held
    ac (T, C: (5, 6), column 0 the input), the buffer's gain b and pole fb and its followers'
    gate capacitance cf on node 5 (admittance()'s c_x over b), each OTA's swept curve
    sweeps[k] = (x, i, j): swept voltage, its current at node k, the excitation j; each node's
    own sweep outputs[k] = (V_k, i_k); and the noise densities."""
    T = np.asarray(T, dtype=float)
    C = np.asarray(C, dtype=float)
    counts = np.column_stack((n0, n))          # (5, 6), as T
    G = np.empty(N)
    for k in range(N):
        off = [j for j in range(N + 1) if j != k + 1]
        units = float(np.sum(np.abs(counts[k, off])))
        if units == 0:
            raise FitError(f"OTA {k + 1} has no unit input outside its own node")
        G[k] = float(np.sum(np.abs(T[k, off]))) / units
        for j in off:
            name = "the input" if j == 0 else f"V{j}"
            if counts[k, j] == 0:
                if abs(T[k, j]) > STRAY_TOL * G[k]:
                    raise FitError(f"OTA {k + 1}: weight {T[k, j] / G[k]:+.3f} units on {name}, "
                                   "where the netlist has no unit")
            elif abs(T[k, j] / (G[k] * counts[k, j]) - 1) > UNIT_TOL:
                raise FitError(f"OTA {k + 1}: weight {T[k, j] / G[k]:+.3f} units on {name}, the "
                               f"netlist has {counts[k, j]:+.0f}")
    W = T[:, 1:] / G[:, None]
    np.fill_diagonal(W, np.diag(n))
    w0 = T[:, 0] / G
    g = G * np.diag(n) - np.diag(T[:, 1:])
    curves: list[Curve] = []
    for k in range(N):
        x, i, j = sweeps[k]
        grid, ia = ramps_averaged(x, i)
        weight = w0[k] if j == 0 else W[k, j - 1]
        e = weight * grid
        if weight < 0:
            e, ia = e[::-1], ia[::-1]
        # the swept node's own output conductance does not enter: OTA k's node is held at 0
        curves.append(fit_curve(e, ia, G[k], name=f"OTA {k + 1} curve"))
    outs = []
    for k in range(N):
        v, i = outputs[k]
        grid, ia = ramps_averaged(v, i)
        # held at V_k alone, node k draws -i: its own units' F_k(n_kk V_k), less D_k and g_k V_k
        load = curves[k](W[k, k] * grid) - ia
        outs.append(fit_output(grid, load, g[k], curves[k].i_sat, name=f"node {k + 1} output"))
    kw = {}
    if noise_f is not None:
        kw = dict(noise_f=noise_f, noise_i=noise_i, noise_out=noise_out)
    return Ladder(C[:, 1:], C[:, 0], W, w0, g, curves, b, outs=outs, fb=fb, cf=cf, **kw)
