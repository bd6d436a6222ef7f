"""The ladder's capacitors sized on the model: the summing-node bridges cancelled, the node
capacitors re-sized for a Butterworth response (design review R28, R2).

The held ladder's capacitance (model/ladder.py: C, 5 x 5, and c_0 from the input) is linear in
every capacitor between its held nets, and a capacitor between two held nets changes nothing
else that the bench measures. So one model run gives, exactly, the matrix of any other set of
top-level capacitors: take out the stamps of the MIM capacitors that the run simulated, put in
the new ones.

Stamp of a capacitance c between net (k, s) and net (j, t), k, j the node (0: the input SP/SN,
1..5: V1..V5), s, t = +1 on P and -1 on N, in the held bench's differential currents
i_k = (i_kP - i_kN)/2 (i = -jw C V):

    C_kk += c/4, C_jj += c/4, C_kj += -s t c/4, C_jk += -s t c/4

so a P-to-P and N-to-N pair of c each adds c/2 to both diagonals and -c/2 between them, a
cross-coupled pair +c/2, and the floating capacitor of a node (P to N, two halves) its whole
value to the diagonal.

What a model run measured between two nodes is

    C_kj = tau_k T_kj + B_kj

tau_k T_kj the excess phase of OTA k's unit on node j (all units of one OTA share its summing
nodes, so one tau_k an OTA; T its fitted real weight), and B_kj = B_jk the bridge: the
capacitive path from node j to node k through the summing gate and well of an OTA that reads
both. Every pair of nets that one OTA's units read is a bridge (the netlist's topology); tau and
B are found together by least squares over every entry off the diagonal. A bridge B > 0 (through
a summing node, P of one node meets N of the other) is cancelled by a P-to-P and N-to-N pair of
2 B each; B < 0 by a cross-coupled pair of 2 |B| each.

The node capacitors then take what the diagonal lacks: their five values are fitted so that the
linear model's |H|, the buffer's pole included, is the fifth-order Butterworth at fc (f-3dB) from
10 Hz to fc, and nowhere above it from fc to 3 fc: the pole (about 4 fc) adds attenuation there
that the ladder need not take back.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from habgmc import measure as m
from habgmc import spice

from .ladder import BUTTERWORTH5, N, FitError, Ladder

MIM = "sky130_fd_pr__cap_mim_m3_1"
# Nets of habgmc_core that a ladder or cancellation capacitor may join: the input (node 0) and
# the five ladder nodes, each side.
NETS = {"sp": (0, 1), "sn": (0, -1)}
NETS.update({f"v{k}{p}": (k, s) for k in range(1, N + 1) for p, s in (("p", 1), ("n", -1))})


@dataclass
class Mim:
    """One cap_mim_m3_1 of habgmc_core: its instance name, its two nets (c0 top, c1), w, l (um)."""
    name: str
    a: str
    b: str
    w: float
    l: float


@dataclass
class MimLaw:
    """The kit's cap_mim_m3_1 at a corner: C = ca (w + dw)(l + dw), ca in F/um2, dw in um
    (the combined library's model: area only, each side widened by dw)."""
    ca: float
    dw: float

    def cap(self, w: float, l: float) -> float:
        return self.ca * (w + self.dw) * (l + self.dw)

    def side(self, c: float, grid: float = 0.01) -> float:
        """The side (um, on the grid) of the square whose capacitance is nearest c."""
        if not c > 0:
            raise FitError(f"a capacitor of {1e12 * c:.4f} pF cannot be drawn")
        return round((math.sqrt(c / self.ca) - self.dw) / grid) * grid


_CORNER_PARAM = re.compile(r"\{\s*([-+0-9.e]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.e]+)\s*\}", re.I)


def mim_law(header: Path) -> MimLaw:
    """The MIM law of a run from its header.spice: the capacitor parameters file that it
    includes (parameters_cap_*.spice) and its corner_factor."""
    try:
        head = header.read_text()
    except OSError as e:
        raise FitError(f"cannot read {header}: {e}") from None
    inc = re.findall(r"(?mi)^\.include\s+(\S*parameters_cap_\w+\.spice)", head)
    cf = re.findall(r"(?mi)^\.param\s+corner_factor\s*=\s*([-+0-9.e]+)", head)
    if len(inc) != 1 or len(cf) != 1:
        raise FitError(f"{header}: expected one parameters_cap_*.spice include and one "
                       f"corner_factor, found {len(inc)} and {len(cf)}")
    path = Path(inc[0].strip("\"'"))
    try:
        text = path.read_text()
    except OSError as e:
        raise FitError(f"cannot read {path}: {e}") from None
    vals = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        mt = re.search(rf"(?mi)^\.param\s+{name}\s*=\s*(.+)$", text)
        nom = _CORNER_PARAM.search(mt.group(1)) if mt else None
        if not nom:
            raise FitError(f"{path}: no {name} of the form {{a+corner_factor*b}}")
        vals[name] = float(nom.group(1)) + float(cf[0]) * float(nom.group(2))
    # ca per m2 -> per um2; dw in m -> um
    return MimLaw(vals["sw_cap_mim_ca"], vals["sw_cap_mim_dw"] * 1e6)


def mims(habgmc_lines: list[str]) -> list[Mim]:
    """Every cap_mim_m3_1 instance of habgmc_core; each must join two of NETS."""
    subs = spice.subcircuits(habgmc_lines)
    if "habgmc_core" not in subs:
        raise FitError("no subcircuit habgmc_core in the top level")
    out = []
    for inst in spice.instances(spice.own_lines(subs["habgmc_core"])):
        if inst.subckt != MIM:
            continue
        if len(inst.nodes) != 2 or any(n not in NETS for n in inst.nodes):
            raise FitError(f"{inst.name} joins {inst.nodes}: a MIM of the ladder joins two of "
                           f"{', '.join(sorted(NETS))}")
        try:
            w, l = spice.number(inst.params["w"]), spice.number(inst.params["l"])
        except KeyError as e:
            raise FitError(f"{inst.name}: no {e.args[0]}=") from None
        out.append(Mim(inst.name, inst.nodes[0], inst.nodes[1], w, l))
    return out


def stamp(M: np.ndarray, a: str, b: str, c: float) -> None:
    """Add a capacitance c between nets a and b to the extended matrix M (6 x 6, row and
    column 0 the input) in place."""
    (k, s), (j, t) = NETS[a], NETS[b]
    M[k, k] += c / 4
    M[j, j] += c / 4
    M[k, j] -= s * t * c / 4
    M[j, k] -= s * t * c / 4


def extended(C, c0) -> np.ndarray:
    """The 6 x 6 matrix of the nodes and the input (its row 0 is not used)."""
    M = np.zeros((N + 1, N + 1))
    M[1:, 1:] = C
    M[1:, 0] = c0
    return M


def bridge_pairs(n, n0) -> list[tuple[int, int]]:
    """Every pair of nets (0: input, 1..5) that one OTA's units read, sorted."""
    pairs = set()
    for k in range(N):
        read = [0] if n0[k] else []
        read += [j + 1 for j in range(N) if n[k][j]]
        pairs |= {(a, b) for a in read for b in read if a < b}
    return sorted(pairs)


def bridges(M: np.ndarray, T: np.ndarray, pairs) -> tuple[dict, np.ndarray, float]:
    """B (pair -> bridge, F) and tau (5, s) from C_kj = tau_k T_kj + B_kj over every entry off
    the diagonal (rows 1..5, columns 0..5), least squares; and the largest misfit (F)."""
    rows, rhs = [], []
    nb = len(pairs)
    for k in range(1, N + 1):
        for j in range(N + 1):
            if j == k:
                continue
            r = np.zeros(N + nb)
            r[k - 1] = T[k, j]
            key = (min(j, k), max(j, k))
            if key in pairs:
                r[N + pairs.index(key)] = 1.0
            rows.append(r)
            rhs.append(M[k, j])
    A, y = np.array(rows), np.array(rhs)
    scale = np.maximum(np.abs(A).max(axis=0), 1e-30)
    x, *_ = np.linalg.lstsq(A / scale, y, rcond=None)
    x = x / scale
    misfit = float(np.max(np.abs(A @ x - y)))
    return {p: float(x[N + i]) for i, p in enumerate(pairs)}, x[:N], misfit


def weights(lad: Ladder) -> np.ndarray:
    """T (6 x 6, row 0 unused): the fitted real weights, T_kj = G_k W_kj, T_k0 = G_k w0_k."""
    T = np.zeros((N + 1, N + 1))
    T[1:, 1:] = lad.G[:, None] * lad.W
    T[1:, 0] = lad.G * lad.w0
    return T


@dataclass
class Sizing:
    """The result of size(): the cancellation pairs ((j, k) -> (kind, c per side, F)), the five
    node capacitors (F: the whole floating MIM of each node), the capacitance that each node
    carries besides it (its loads, F), the linear model with them, the bridges and OTA excess
    phases found, and the largest misfit of that decomposition (F)."""
    cancel: dict
    nodes: np.ndarray
    loads: np.ndarray
    ladder: Ladder
    bridges: dict
    tau: np.ndarray
    misfit: float


# Fit of the node capacitors: |H| against the Butterworth from F_FIT[0] Hz to F_FIT[1] times fc
# (above fc only where |H| lies above it).
F_FIT = (10.0, 3.0)
# Starts of the fit of C_2, C_3, C_4 (times their prototypes): with the stopband free to fall
# faster, the fit has a second basin with C_2 and C_4 traded against each other; the best of the
# fits from these starts is taken.
INNER_STARTS = ((1.0, 1.0, 1.0), (1.1, 1.0, 0.75), (0.75, 1.0, 1.1))
# Largest departure of the fitted |H| from the Butterworth at fc, 10 Hz to 0.8 fc, that the
# search along the valley (see size()) may spend, dB.
PASS_TOL_DB = 0.03
# Ranges of C_1 and C_5 over their prototype values (g_k G_k / wc, 2 g_k G_k / wc) that the
# search covers.
C1_RANGE = (0.7, 2.0)
R5_RANGE = (0.4, 1.6)


def cancelled(lad: Ladder, run_mims: list[Mim], law: MimLaw, n, n0, cancel: bool = True):
    """The extended matrix (6 x 6) with the run's MIMs taken out and every bridge's cancellation
    pair put in, the pairs, the bridges, tau and the misfit."""
    M = extended(lad.C, lad.c0)
    for c in run_mims:
        stamp(M, c.a, c.b, -law.cap(c.w, c.l))           # the run's MIMs out
    B, tau, misfit = bridges(M, weights(lad), bridge_pairs(n, n0))
    pairs = {}
    if cancel:
        for (j, k), b in B.items():
            kind = "direct" if b > 0 else "cross"
            pairs[(j, k)] = (kind, 2 * abs(b))
            for a, z in pair_nets(j, k, kind):
                stamp(M, a, z, 2 * abs(b))
    return M, pairs, B, tau, misfit


def pair_nets(j: int, k: int, kind: str) -> list[tuple[str, str]]:
    """The two (net, net) of a cancellation pair between nodes j < k: P to P and N to N
    (direct), or P to N and N to P (cross)."""
    jp, jn = _nets(j)
    kp, kn = _nets(k)
    return [(jp, kp), (jn, kn)] if kind == "direct" else [(jp, kn), (jn, kp)]


def with_nodes(lad: Ladder, M: np.ndarray, x) -> Ladder:
    """The linear model of lad with the capacitance M (extended) and node capacitors x added."""
    Mx = M.copy()
    Mx[np.arange(1, N + 1), np.arange(1, N + 1)] += x
    return Ladder(Mx[1:, 1:], Mx[1:, 0], lad.W, lad.w0, lad.g, lad.curves, lad.b, outs=lad.outs,
                  fb=lad.fb, cf=lad.cf)


def size(lad: Ladder, run_mims: list[Mim], law: MimLaw, n, n0, fc: float = 250.0,
         cancel: bool = True, c1: float | None = None) -> Sizing:
    """Cancel every bridge (cancel=True) and fit the five node capacitors for a Butterworth
    response at fc, from a model run (lad) that simulated run_mims.

    The doubly terminated ladder is symmetric (g_1 = g_5, g_2 = g_4, equal terminations), and a
    reciprocal symmetric two-port's |H| does not change to first order when its elements change
    antisymmetrically (C_1 up and C_5 down, C_2 and C_4 the other way): the fit of |H| leaves a
    valley along which the passband moves by hundredths of a dB. So C_1 and C_5 are chosen, and
    C_2, C_3, C_4 fitted (from INNER_STARTS, the best) to the Butterworth at fc, the buffer's
    pole included: |H| on it from 10 Hz to fc, and not above it from fc to 3 fc. For each C_1
    on a grid, the C_5 that fits best (the valley's floor); of those, the C_1 whose least node
    MIM is largest with the passband within PASS_TOL_DB of the Butterworth to 0.8 fc. C_1 and
    C_5 are the small nodes that the unit inputs and the cancellation pairs load. c1 (F): C_1's
    whole capacitance fixed instead of searched."""
    M, pairs, B, tau, misfit = cancelled(lad, run_mims, law, n, n0, cancel)
    loads = np.diag(M)[1:].copy()
    wc = 2 * math.pi * fc
    units = [1] + [max(1, abs(int(n[k][k - 1]))) for k in range(1, N)]  # the prototype's scale
    proto = np.array([BUTTERWORTH5[k] * lad.G[k] * units[k] / wc for k in range(N)])
    f = np.geomspace(F_FIT[0], F_FIT[1] * fc, 120)
    ideal = m.butterworth_db(f, fc) - m.butterworth_db(F_FIT[0], fc)

    above = f > fc

    def resid(total):
        try:
            h = with_nodes(lad, M, total - loads).response(f)
        except FitError:
            return np.full(f.size, 1e3)     # a node capacitance left no positive definite C
        r = 20 * np.log10(np.abs(h / h[0])) - ideal
        # above fc the stopband may fall faster than the Butterworth's, never slower
        return np.where(above, np.maximum(r, 0.0), r)

    def inner(r1, r5):
        """(cost, totals): C_2..C_4 fitted with C_1, C_5 at r1, r5 times their prototypes."""
        ends = (r1 * proto[0], r5 * proto[4])
        best = None
        for start in INNER_STARTS:
            sol = least_squares(lambda lx: resid(np.array([ends[0], *np.exp(lx), ends[1]])),
                                np.log(proto[1:4] * np.array(start)), ftol=1e-12, xtol=1e-12,
                                gtol=1e-12)
            if best is None or sol.cost < best.cost:
                best = sol
        return best.cost, np.array([ends[0], *np.exp(best.x), ends[1]])

    def floor(r1):
        """The valley's floor at r1: (least node MIM, passband departure, totals)."""
        opt = minimize_scalar(lambda r5: inner(r1, r5)[0], bounds=R5_RANGE, method="bounded",
                              options={"xatol": 1e-4})
        total = inner(r1, float(opt.x))[1]
        try:
            dev = pass_dev_db(with_nodes(lad, M, total - loads))
        except (FitError, m.MeasureError):
            dev = math.inf
        return float(np.min(total - loads)), dev, total

    if c1 is not None:
        least, dev, total = floor(c1 / proto[0])
    else:
        grid = np.linspace(C1_RANGE[0], C1_RANGE[1], 27)
        found = [(floor(r), r) for r in grid]
        ok = [(fl[0], r) for fl, r in found if fl[1] <= PASS_TOL_DB]
        if not ok:
            raise FitError(f"node capacitors: no C_1 from {C1_RANGE[0]:g} to {C1_RANGE[1]:g} times "
                           f"its prototype keeps the passband within {PASS_TOL_DB:g} dB")
        r_best = max(ok)[1]
        step = grid[1] - grid[0]

        def neg(r):
            fl = floor(r)
            return -fl[0] if fl[1] <= PASS_TOL_DB else math.inf

        opt = minimize_scalar(neg, bounds=(r_best - step, r_best + step), method="bounded",
                              options={"xatol": 1e-3})
        r = float(opt.x) if math.isfinite(opt.fun) and -opt.fun >= max(ok)[0] else r_best
        least, dev, total = floor(r)
    if dev > PASS_TOL_DB:
        raise FitError(f"node capacitors: the passband misses the Butterworth by {dev:.3f} dB "
                       f"(limit {PASS_TOL_DB:g} dB)")
    nodes = total - loads
    return Sizing(pairs, nodes, loads, with_nodes(lad, M, nodes), B, tau, misfit)


def pass_dev_db(lad: Ladder, upto: float = 0.8) -> float:
    """Largest departure of the linear model's |H| (relative to 10 Hz) from the fifth-order
    Butterworth at the model's own f-3dB, from 10 Hz to upto times it, dB."""
    f = np.logspace(0, 4, 401)
    f3 = m.f3db(f, lad.response(f), 10.0)
    pb = np.geomspace(10.0, upto * f3, 60)
    h = lad.response(np.concatenate(([10.0], pb)))
    dev = 20 * np.log10(np.abs(h[1:] / h[0])) - (m.butterworth_db(pb, f3)
                                                 - m.butterworth_db(10.0, f3))
    return float(np.max(np.abs(dev)))


def _nets(k: int) -> tuple[str, str]:
    return ("sp", "sn") if k == 0 else (f"v{k}p", f"v{k}n")


def figures(lad: Ladder, fc_band=(2.0, 4.0)) -> dict[str, float]:
    """The linear model's figures as the ac bench prints them (the model's, not the
    transistors'), from 1 Hz to 100 kHz, 50 points a decade."""
    f = np.logspace(0, 5, 251)
    h = lad.response(f)
    return {"f3db_hz": m.f3db(f, h, 10.0), "gain_db": m.gain_db_at(f, h, 10.0),
            "pass_dev_db": pass_dev_db(lad), "peak_db": m.peak_db(f, h, 10.0),
            "atten_db": m.atten_db(f, h, 2500.0, 10.0), "alias_db": m.alias_db(f, h, 750.0, 10e3),
            "shortfall_db": m.shortfall_db(f, h, *fc_band),
            "atten_deep_db": m.least_atten_db(f, h, 2500.0, 100e3)}
