"""The state-space model of habgmc's ladder: five OTA integrators with their fitted unit curves,
and the buffer into the ADC with its pole.

State: the differential voltages V_1..V_5 of the ladder nodes and y, the buffer's output at the
pins; input: the preamplifier's differential source voltage u. Node k, and the buffer:

    sum_j C_kj dV_j/dt + c_k0 du/dt + [k = 5] c_f d(b V_5 - y)/dt
                                         = F_k(e_k) - g_k V_k - D_k(V_k) + i_n,k              (1)
    e_k = sum_j w_kj V_j + w_k0 u                                                           (2)
    F_k(e) = G_k v_k tanh(p_k(e / v_k)),   p_k(x) = x + a3_k x^3 + a5_k x^5                 (3)
    dy/dt = 2 pi f_b (b V_5 - y)                                                            (4)

C (5 x 5) is the capacitance of the held ladder nodes: the diagonal the whole differential
capacitance of node k, the rest the bridges between nodes through the OTAs' summing gates and
wells; c_0 the bridges from the input. e_k is OTA k's loop error: its four unit inputs summed
with their weights w_kj (signed unit counts of the netlist, about +-1 and +-2, each unit's weight
relative to the OTA's mean unit as measured). G_k is the OTA's unit weight (the short-circuit
current out of OUTP per volt on one unit input), F_k its large-signal curve with F_k'(0) = G_k,
g_k its output conductance with every load of node k, D_k(V) what node k's output characteristic
adds to g_k V at large swings (a knee at V_k as a side of the node nears a rail, OutputCurve),
i_n,k its current noise.

The buffer (4): the two followers into the ADC's sampling capacitors and the capacitor across the
pins, gain b and pole f_b. The followers' gates (c_f, differential) sit on node 5 and their
sources and bodies on the pins, so they draw c_f d(V_5 - y)/dt; C_55 holds the part c_f (1 - b)
that does not move with the pole, and the term in (1) the rest: at low frequency nothing, near
and above f_b a conductance that grows as f^2 and c_f b more capacitance. With f_b infinite,
y = b V_5 and the term is 0.

Linearised (F_k(e) -> G_k e), in z = (V, y) (z = V, y = b V_5 with no pole):

    E dz/dt = J_z z + j_0 u - c_0 du/dt,   y = e_y^T z
    E = [[C + b c_f e_5 e_5^T, -c_f e_5], [0, 1]],
    J_z = [[diag(G) W - diag(g), 0], [2 pi f_b b e_5^T, -2 pi f_b]]

(j_0 = diag(G) w_0 and c_0 padded with 0), and with x = z + E^-1 c_0 u, which takes the input's
derivative out:

    dx/dt = A x + B u,  y = Cy x + D u,
    A = E^-1 J_z,  B = E^-1 (j_0 - J_z E^-1 c_0),  Cy = e_y^T,  D = -e_y^T E^-1 c_0.

Every parameter comes from the block bench of the held ladder (benches/model.sp, through
benches/model.py); none is typed in. doc/model.md describes the equations and the benches.
"""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

from habgmc import measure as m

N = 5                       # ladder nodes
THD_HARMONICS = 9           # harmonics 2 to 9, as the thd bench
PERIODS_SETTLE = 1          # whole periods simulated before the one that is judged


class FitError(ValueError):
    """Bench data that the model cannot be fitted to, or a fit that does not hold the data."""


class ModelError(ValueError):
    """The model cannot give a figure (a solver failure, an amplitude outside the curves)."""


# ------------------------------------------------------------------------------ unit curves

@dataclass
class Curve:
    """F(e) = G v tanh(p(e/v)), p(x) = x + a3 x^3 + a5 x^5: the OTA's output current against its
    loop error. G: slope at 0 (S); v: G v is the current it saturates at (V); e_max: the largest
    loop error that the bench swept, beyond which the curve is not known (V)."""
    G: float
    v: float
    a3: float
    a5: float
    e_max: float

    def __call__(self, e):
        x = np.asarray(e) / self.v
        return self.G * self.v * np.tanh(x + self.a3 * x ** 3 + self.a5 * x ** 5)

    @property
    def i_sat(self) -> float:
        return self.G * self.v


# Fit limits: the RMS residual over the sweep, and the worst point, relative to the saturation
# current; the slope of the swept curve at 0 against the ac's G.
CURVE_RMS_TOL = 0.01
CURVE_MAX_TOL = 0.03
CURVE_SLOPE_TOL = 0.05
OFFSET_TOL = 0.1


def _symmetric(x, y, points: int, name: str):
    """A swept curve y(x) checked (1-D, at least 20 finite points, crossing 0) and sorted, with
    its largest range +-x_max symmetric about 0 and y on `points` grid points across it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 20:
        raise FitError(f"{name}: need two 1-D arrays of at least 20 points, got {x.shape}, {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name}: non-finite data")
    order = np.argsort(x)
    x, y = x[order], y[order]
    x_max = min(-x[0], x[-1])
    if not x_max > 0:
        raise FitError(f"{name}: the sweep does not cross 0 V ({x[0]:.4g} to {x[-1]:.4g} V)")
    grid = np.linspace(-x_max, x_max, points)
    return x, y, x_max, grid, np.interp(grid, x, y)


def fit_curve(e, i, G: float | None = None, name: str = "curve") -> Curve:
    """Fit i = G v tanh(p((e - e_os)/v)) + i_os to a swept curve (e in V, i in A).

    e_os and i_os, an offset of the curve that the sweep shows (at 70 C the quasi-floating wells
    shift while the triangle runs), are fitted with it and left out of the model, which is of the
    differential signal; each must stay within OFFSET_TOL of the sweep's range and current. The
    residual (rms and worst, relative to the saturation current) must stay within CURVE_RMS_TOL
    and CURVE_MAX_TOL, and p must rise over the sweep. With G (the ac's unit weight), the fitted
    slope at 0 must agree within CURVE_SLOPE_TOL, and the curve is returned with slope G (its
    saturation current scaled by the same small ratio). A fit that misses raises FitError, never
    returns a number."""
    e, i, e_max, grid, ig = _symmetric(e, i, 201, name)
    i_top = 0.5 * float(np.max(ig) - np.min(ig))
    if not i_top > 0:
        raise FitError(f"{name}: no current moves with the loop error")
    inner = np.abs(grid) <= 0.1 * e_max
    slope0 = float(np.polyfit(grid[inner], ig[inner], 1)[0])
    if not slope0 > 0:
        raise FitError(f"{name}: the curve's slope at 0 is not positive ({slope0:.4g} S)")

    def shape(q, x):
        return Curve(q[0], q[1], q[2], q[3], e_max)(x - q[4]) + q[5]

    def resid(q):
        return (shape(q, grid) - ig) / i_top

    q0 = [slope0, i_top / slope0, 0.0, 0.0, 0.0, float(np.mean(ig))]
    sol = least_squares(resid, q0, x_scale=[slope0, q0[1], 1.0, 1.0, 0.01 * e_max, 0.01 * i_top],
                        bounds=([0, 1e-6, -10, 0, -e_max, -np.inf], [np.inf, 10, 10, 10, e_max, np.inf]))
    if not sol.success:
        raise FitError(f"{name}: the fit did not converge ({sol.message})")
    G_fit, v, a3, a5, e_os, i_os = (float(z) for z in sol.x)
    c = Curve(G_fit, v, a3, a5, e_max)
    r = resid(sol.x)
    rms, worst = float(np.sqrt(np.mean(r ** 2))), float(np.max(np.abs(r)))
    if rms > CURVE_RMS_TOL or worst > CURVE_MAX_TOL:
        raise FitError(f"{name}: residual {100 * rms:.2f} % rms, {100 * worst:.2f} % worst of the "
                       f"saturation current (limits {100 * CURVE_RMS_TOL:g}, {100 * CURVE_MAX_TOL:g} %)")
    if abs(e_os) > OFFSET_TOL * e_max or abs(i_os) > OFFSET_TOL * c.i_sat:
        raise FitError(f"{name}: offset {1e3 * e_os:.1f} mV, {1e12 * i_os:.1f} pA, over "
                       f"{100 * OFFSET_TOL:g} % of the sweep's {e_max:.3g} V or {c.i_sat:.3g} A")
    # the curve must rise everywhere it was swept (p' > 0)
    x = grid[grid > 0] / c.v
    if np.any(1 + 3 * c.a3 * x ** 2 + 5 * c.a5 * x ** 4 <= 0):
        raise FitError(f"{name}: the fitted curve is not monotonic over the sweep")
    if G is not None:
        if abs(c.G / G - 1) > CURVE_SLOPE_TOL:
            raise FitError(f"{name}: slope {c.G:.4g} S of the swept curve against {G:.4g} S of the ac "
                           f"({100 * (c.G / G - 1):+.2f} %, limit {100 * CURVE_SLOPE_TOL:g} %)")
        c = Curve(G, c.v, c.a3, c.a5, e_max)
    c.fit_rms, c.e_os, c.i_os, c.slope_ratio = rms, e_os, i_os, G_fit / (G or G_fit)  # for the log
    return c


# ------------------------------------------------------------------------------ output curves

@dataclass
class OutputCurve:
    """D(V) = sgn(V) I_k [ln(1 + e^((|V| - V_k)/V_s)) - ln(1 + e^(-V_k/V_s))]: the current that node
    k's loads draw beyond g V when the node swings V (differential). A knee at V_k, exponential
    below it (the output stage leaving saturation as a side nears its rail) and straight above
    it (slope I_k / V_s); v_max: the range that the model may use."""
    v_max: float
    i_k: float = 0.0
    v_k: float = 1.0
    v_s: float = 0.05

    def __call__(self, V):
        V = np.asarray(V)
        a = np.abs(V)
        return np.sign(V) * self.i_k * (np.logaddexp(0.0, (a - self.v_k) / self.v_s)
                                        - np.logaddexp(0.0, -self.v_k / self.v_s))

    @property
    def d_max(self) -> float:
        return float(self(self.v_max))


OUTPUT_RMS_TOL = 0.01
OUTPUT_MAX_TOL = 0.03
OUTPUT_RANGE = 1.0


def fit_output(v, i, g: float, i_ref: float, name: str = "output") -> OutputCurve:
    """Fit D(V) to a node's swept output characteristic: i(V), the current that the node's
    loads draw when it is held at V (A, V), less g V, its odd part. The range ends where the
    loads draw OUTPUT_RANGE times i_ref (the OTA's saturation current): no OTA holds its node
    beyond that, and the model does not go there. The residual (rms and worst) relative to
    i_ref must stay within OUTPUT_RMS_TOL and OUTPUT_MAX_TOL, or FitError."""
    v, i, v_max, grid, ig = _symmetric(v, i, 401, name)
    odd = 0.5 * (ig - ig[::-1])
    over = np.flatnonzero((grid > 0) & (np.abs(odd) > OUTPUT_RANGE * i_ref))
    if over.size:
        v_max = float(grid[over[0] - 1])
        if not v_max > 0.1 * grid[-1]:
            raise FitError(f"{name}: the loads draw {OUTPUT_RANGE:g} times {i_ref:.3g} A already at "
                           f"{v_max:.3g} V")
        keep = np.abs(grid) <= v_max
        grid, odd = grid[keep], odd[keep]
    odd = odd - g * grid

    def curve(q):
        return OutputCurve(float(v_max), float(math.exp(q[0])), float(q[1]), float(q[2]))

    def resid(q):
        return (curve(q)(grid) - odd) / i_ref

    sol = least_squares(resid, [math.log(i_ref), 0.8 * v_max, 0.05], x_scale=[1.0, 0.01, 0.01],
                        bounds=([math.log(1e-18), 0.0, 0.003], [math.log(100 * i_ref), 3.0, 1.0]))
    if not sol.success:
        raise FitError(f"{name}: the fit did not converge ({sol.message})")
    c = curve(sol.x)
    r = resid(sol.x)
    rms, worst = float(np.sqrt(np.mean(r ** 2))), float(np.max(np.abs(r)))
    if rms > OUTPUT_RMS_TOL or worst > OUTPUT_MAX_TOL:
        raise FitError(f"{name}: residual {100 * rms:.2f} % rms, {100 * worst:.2f} % worst of "
                       f"{i_ref:.3g} A (limits {100 * OUTPUT_RMS_TOL:g}, {100 * OUTPUT_MAX_TOL:g} %)")
    c.fit_rms = rms
    return c


# ------------------------------------------------------------------------------ the ladder

@dataclass
class Ladder:
    """The parameters of equations (1) to (3), each from the block bench."""
    C: np.ndarray            # (5, 5) F: capacitance of the held nodes
    c0: np.ndarray           # (5,) F: bridges from the input
    W: np.ndarray            # (5, 5): unit weights of the loop errors (signed unit counts)
    w0: np.ndarray           # (5,): unit weights of the input
    g: np.ndarray            # (5,) S: output conductance of each node
    curves: list[Curve]      # F_1 .. F_5
    b: float                 # the buffer's gain, V_5 to the pins
    noise_f: np.ndarray = field(default_factory=lambda: np.zeros(0))    # Hz
    noise_i: np.ndarray = field(default_factory=lambda: np.zeros((N, 0)))  # A^2/Hz at each node
    noise_out: np.ndarray = field(default_factory=lambda: np.zeros(0))  # V^2/Hz, buffer and load
    outs: list = None        # D_1 .. D_5 (OutputCurve); None: none (an ideal ladder)
    fb: float = math.inf     # Hz: the buffer's pole (inf: none)
    cf: float = 0.0          # F: the followers' gates to their sources, differential, on node 5

    def __post_init__(self):
        self.C = np.asarray(self.C, dtype=float)
        self.c0 = np.asarray(self.c0, dtype=float)
        self.W = np.asarray(self.W, dtype=float)
        self.w0 = np.asarray(self.w0, dtype=float)
        self.g = np.asarray(self.g, dtype=float)
        self.noise_f = np.asarray(self.noise_f, dtype=float)
        self.noise_i = np.asarray(self.noise_i, dtype=float).reshape(N, -1)
        self.noise_out = np.asarray(self.noise_out, dtype=float)
        shapes = {"C": (N, N), "c0": (N,), "W": (N, N), "w0": (N,), "g": (N,)}
        for k, s in shapes.items():
            if getattr(self, k).shape != s:
                raise FitError(f"ladder: {k} has shape {getattr(self, k).shape}, expected {s}")
        if len(self.curves) != N:
            raise FitError(f"ladder: {len(self.curves)} curves, expected {N}")
        for k, v in {"C": self.C, "c0": self.c0, "W": self.W, "w0": self.w0, "g": self.g}.items():
            if not np.all(np.isfinite(v)):
                raise FitError(f"ladder: {k} is not finite")
        if np.any(np.linalg.eigvalsh(0.5 * (self.C + self.C.T)) <= 0):
            raise FitError("ladder: the capacitance matrix is not positive definite")
        if self.outs is None:
            self.outs = [OutputCurve(math.inf) for _ in range(N)]
        if len(self.outs) != N:
            raise FitError(f"ladder: {len(self.outs)} output curves, expected {N}")
        self.fb = float(self.fb)
        if not self.fb > 0:
            raise FitError(f"ladder: the buffer's pole {self.fb!r} Hz is not positive")
        self.cf = float(self.cf)
        if not (math.isfinite(self.cf) and self.cf >= 0):
            raise FitError(f"ladder: the followers' gate capacitance {self.cf!r} F is not a "
                           "capacitance")
        self.G = np.array([c.G for c in self.curves])
        self.E, self.Jz, self.j0z, self.c0z, self.ey = self.system()
        self.Einv = np.linalg.inv(self.E)

    @property
    def pole(self) -> bool:
        """Whether the buffer carries a pole (a sixth state, y)."""
        return math.isfinite(self.fb)

    # ---- linear ----
    @property
    def J(self) -> np.ndarray:
        """Linearised conductance: J = diag(G) W - diag(g)."""
        return np.diag(self.G) @ self.W - np.diag(self.g)

    @property
    def j0(self) -> np.ndarray:
        return self.G * self.w0

    def system(self):
        """(E, J_z, j_0, c_0, e_y) of the linearised ladder with its buffer in z = (V, y):
        E dz/dt = J_z z + j_0 u - c_0 du/dt, y = e_y^T z. With no pole, z = V and e_y = b e_5."""
        if not self.pole:
            ey = np.zeros(N)
            ey[-1] = self.b
            return self.C, self.J, self.j0, self.c0, ey
        wb = 2 * math.pi * self.fb
        E = np.zeros((N + 1, N + 1))
        E[:N, :N] = self.C
        E[N - 1, N - 1] += self.b * self.cf
        E[N - 1, N] = -self.cf
        E[N, N] = 1.0
        Jz = np.zeros((N + 1, N + 1))
        Jz[:N, :N] = self.J
        Jz[N, N - 1] = wb * self.b
        Jz[N, N] = -wb
        ey = np.zeros(N + 1)
        ey[N] = 1.0
        return E, Jz, np.append(self.j0, 0.0), np.append(self.c0, 0.0), ey

    def abcd(self):
        """The linearised state space (A, B, Cy, D) in x = z + E^-1 c_0 u."""
        k0 = self.Einv @ self.c0z
        A = self.Einv @ self.Jz
        B = self.Einv @ (self.j0z - self.Jz @ k0)
        return A, B, self.ey.copy(), float(-self.ey @ k0)

    def phasors(self, f) -> np.ndarray:
        """z per volt of u at each f (len(f), 5 or 6): (jw E - J_z)^-1 (j_0 - jw c_0)."""
        jw = 2j * math.pi * np.atleast_1d(np.asarray(f, dtype=float))
        lhs = jw[:, None, None] * self.E - self.Jz
        rhs = self.j0z - jw[:, None] * self.c0z
        return np.linalg.solve(lhs, rhs[:, :, None])[:, :, 0]

    def response(self, f) -> np.ndarray:
        """H(f) = y/u of the linearised model, the buffer's pole and the followers' load on
        node 5 included."""
        return self.phasors(f) @ self.ey

    def transimpedance(self, f) -> np.ndarray:
        """Z (len(f), N): output voltage per unit current injected at node k (V/A)."""
        jw = 2j * math.pi * np.atleast_1d(np.asarray(f, dtype=float))
        # (jw E - J_z) z = i_n at the nodes  ->  y = e_y^T (jw E - J_z)^-1 i_n
        Zm = np.linalg.inv(jw[:, None, None] * self.E - self.Jz)
        return (self.ey @ Zm)[:, :N]

    def sweep(self, f_lo=1.0, f_hi=10e3, per_decade=200):
        f = np.logspace(math.log10(f_lo), math.log10(f_hi),
                        int(round(per_decade * math.log10(f_hi / f_lo))) + 1)
        return f, self.response(f)

    def f3db_hz(self) -> float:
        f, h = self.sweep()
        return m.f3db(f, h, 10.0)

    def gain_db(self) -> float:
        return 20 * math.log10(abs(self.response(10.0)[0]))

    def peak_db(self) -> float:
        f, h = self.sweep()
        return m.peak_db(f, h, 10.0)

    # ---- noise ----
    def noise_psd(self) -> tuple[np.ndarray, np.ndarray]:
        """Output noise density (V^2/Hz): sum_k |Z_k|^2 S_k + the buffer's, on the bench's axis.
        The nodes' noise currents are taken as uncorrelated."""
        if self.noise_f.size < 2:
            raise ModelError("noise: the ladder has no noise densities")
        Z = self.transimpedance(self.noise_f)
        return self.noise_f, np.sum(np.abs(Z) ** 2 * self.noise_i.T, axis=1) + self.noise_out

    def noise_vrms(self, f_lo=1.0, f_hi=250.0) -> float:
        f, s = self.noise_psd()
        return m.integrate_noise_vrms(f, s, f_lo, f_hi)

    # ---- nonlinear, in time ----
    def currents(self, V, u):
        """Right side of (1) without the input's derivative: F_k(e_k) - g_k V_k - D_k(V_k)."""
        e = self.W @ V + self.w0 * u
        return (np.array([c(x) - d(v) for c, d, x, v in zip(self.curves, self.outs, e, V)])
                - self.g * V, e)

    def tone(self, amp: float, f0: float, points: int = 1024):
        """Steady-state response to u = amp sin(2 pi f0 t): (t, y, reach) over the judged
        period, after PERIODS_SETTLE periods from the linear steady state; reach: the worst of
        |e_k| / e_max,k and |V_k| / V_max,k, the share of the swept ranges that it uses."""
        w = 2 * math.pi * f0
        # start on the linear steady state: u = amp sin(wt) = Im(amp e^{jwt}), z(0) = Im(z_ph)
        z0 = (self.phasors(f0)[0] * amp).imag
        e_max = np.array([c.e_max for c in self.curves])
        wb = 2 * math.pi * self.fb

        def rhs(t, z):
            u = amp * math.sin(w * t)
            du = amp * w * math.cos(w * t)
            i, _ = self.currents(z[:N], u)
            if self.pole:
                i = np.append(i, wb * (self.b * z[N - 1] - z[N]))
            return self.Einv @ (i - self.c0z * du)

        T = 1.0 / f0
        t_end = (PERIODS_SETTLE + 1) * T
        t_eval = PERIODS_SETTLE * T + T * np.arange(points + 1) / points
        sol = solve_ivp(rhs, (0.0, t_end), z0, method="DOP853", t_eval=t_eval,
                        rtol=1e-10, atol=1e-12 * max(amp, 1e-3))
        if not sol.success:
            raise ModelError(f"tone {amp:.4g} V at {f0:g} Hz: the solver failed ({sol.message})")
        V = sol.y[:N]
        u = amp * np.sin(w * sol.t)
        e = self.W @ V + np.outer(self.w0, u)
        v_max = np.array([d.v_max for d in self.outs])
        reach = float(max(np.max(np.abs(e).max(axis=1) / e_max),
                          np.max(np.abs(V).max(axis=1) / v_max)))
        y = self.ey @ sol.y
        return sol.t, y, reach

    def thd_pct(self, amp: float, f0: float = 10.0) -> float:
        """THD (%) of the output at u = amp sin(2 pi f0 t), harmonics 2 to 9 (as the thd bench),
        over one whole period in steady state. An amplitude whose loop errors leave the swept
        range of a curve is an error."""
        t, y, reach = self.tone(amp, f0)
        if reach > 1.0:
            raise ModelError(f"tone {amp:.4g} V at {f0:g} Hz: a loop error or a node reaches "
                             f"{reach:.2f} of its swept range")
        return m.thd_pct(t, y, f0, t[0], 1, n_harm=THD_HARMONICS)

    def amplitude_at_thd(self, target_pct: float = 1.0, f0: float = 10.0,
                         lo: float = 0.01, hi: float | None = None) -> float:
        """The input amplitude (V, differential, peak) at which THD reaches target_pct: the
        first crossing from below on a grid in log amplitude, then refined (Brent)."""
        if hi is None:
            hi = self.max_amplitude(f0)
        grid = np.geomspace(lo, hi, 13)
        prev = None
        for a in grid:
            d = self.thd_pct(a, f0)
            if d >= target_pct:
                if prev is None:
                    raise ModelError(f"THD {d:.3g} % already at {a:.4g} V")
                a0 = prev
                return brentq(lambda x: self.thd_pct(x, f0) - target_pct, a0, a, xtol=1e-4 * a,
                              rtol=1e-6)
            prev = a
        raise ModelError(f"THD stays under {target_pct:g} % up to {hi:.4g} V at {f0:g} Hz, where "
                         "the curves' swept range ends")

    def max_amplitude(self, f0: float = 10.0) -> float:
        """The largest input amplitude whose linear loop errors and node swings stay within
        every swept range (an upper bound for the THD search)."""
        V_ph = self.phasors(f0)[0][:N]
        e_ph = self.W @ V_ph + self.w0
        e_max = np.array([c.e_max for c in self.curves])
        v_max = np.array([d.v_max for d in self.outs])
        return float(min(np.min(e_max / np.abs(e_ph)), np.min(v_max / np.abs(V_ph))))

    # ---- storage ----
    def to_json(self) -> str:
        d = {"C": self.C.tolist(), "c0": self.c0.tolist(), "W": self.W.tolist(),
             "w0": self.w0.tolist(), "g": self.g.tolist(), "b": self.b,
             "curves": [{k: v for k, v in asdict(c).items()} for c in self.curves],
             "noise_f": self.noise_f.tolist(), "noise_i": self.noise_i.tolist(),
             "noise_out": self.noise_out.tolist(),
             "outs": [asdict(d) for d in self.outs],
             "fb": None if math.isinf(self.fb) else self.fb, "cf": self.cf}
        return json.dumps(d, indent=1)

    @classmethod
    def from_json(cls, text: str) -> "Ladder":
        try:
            d = json.loads(text)
            curves = [Curve(**c) for c in d["curves"]]
            outs = [OutputCurve(**o) for o in d["outs"]]
            fb = d.get("fb")   # absent or null: no pole (a file written before it was fitted)
            return cls(d["C"], d["c0"], d["W"], d["w0"], d["g"], curves, d["b"],
                       d["noise_f"], d["noise_i"], d["noise_out"], outs,
                       math.inf if fb is None else fb, d.get("cf", 0.0))
        except (KeyError, TypeError, ValueError) as e:
            raise FitError(f"ladder parameters: {e}") from None


# ------------------------------------------------------------------------------ ideal ladder

BUTTERWORTH5 = (0.618034, 1.618034, 2.0, 1.618034, 0.618034)


def ideal(G: float = 3.9e-9, fc: float = 250.0, v: float = 1.0, e_max: float = 10.0,
          unit_counts=None) -> Ladder:
    """The leapfrog ladder of netlist/habgmc.sp with exact weights, no bridges, no output
    conductance and unit buffer: C_1 = g_1 G/wc, C_k = 2 g_k G/wc (k = 2..5). With v large the
    curves are linear over any tone that a test uses."""
    n, n0 = unit_counts if unit_counts is not None else LEAPFROG
    wc = 2 * math.pi * fc
    caps = [BUTTERWORTH5[0] * G / wc] + [2 * gk * G / wc for gk in BUTTERWORTH5[1:]]
    curves = [Curve(G, v, 0.0, 0.0, e_max) for _ in range(N)]
    return Ladder(np.diag(caps), np.zeros(N), np.array(n, dtype=float),
                  np.array(n0, dtype=float), np.zeros(N), curves, 1.0)


# The signed unit counts of netlist/habgmc.sp as designed (row k: OTA k's units on V_1..V_5),
# for the ideal ladder of the tests; the bench reads them from the netlist it simulates.
LEAPFROG = ([[-1, -1, 0, 0, 0],
             [2, 0, -2, 0, 0],
             [0, 2, 0, -2, 0],
             [0, 0, 2, 0, -2],
             [0, 0, 0, 2, -2]],
            [2, 0, 0, 0, 0])
