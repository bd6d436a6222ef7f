"""Drain and source junctions of the kit's MOS devices, from labelled node voltages (R20, R21).

The benches reach a junction through the nets at its two ends, never through a device's path:
the cell's netlist (schematic or extracted, as the run simulates it) gives each device's nets and
geometry, the kit's model files (the run's corner) give its junction parameters, and ngspice's
operating point gives the voltages. The arithmetic is BSIM4's with dioMod = 1, as ngspice
evaluates it (b4temp.c, b4ld.c), for a junction at forward voltage V (p side less n side):

    Is   = Aseff Js(T) + Pseff Jsw(T) + Weffcj NF Jswg(T)
    J(T) = J(Tnom) exp([Eg(Tnom)/Vt(Tnom) - Eg(T)/Vt(T) + XTI ln(T/Tnom)] / N)
    Eg(T) = 1.16 - 7.02e-4 T^2 / (T + 1108),   Vt = k T / q
    Pseff = PS - Weffcj NF (perMod = 1: PS includes the gate edge),  Weffcj = W/NF + XW - 2 DWJ
    I = Is (exp(V/(N Vt)) - 1),    g = (I + Is) / (N Vt)
    S = 2 q (I + 2 Is) = 2 q Is (exp(V/(N Vt)) + 1)     (A^2/Hz, the two opposing carrier flows)

ngspice adds gmin across every junction, in I and g but not in the noise; junction_op does the
same when it is given the run's gmin. Beyond ngspice's limits (V/(N Vt) < -34, or I above
IJTHFWD) it follows ngspice's clamped forms.

A series chain of junctions between a node and a fixed net (an input, VQ, VSS, the pair's source)
passes the noise current of junction j to the node as i_j G/g_j, G the chain's series
conductance: S_chain = sum S_j (G/g_j)^2 (chain_psd).
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

from . import spice
from .spice import SpiceError

Q_E = 1.602176634e-19   # elementary charge, C
KBOQ = 8.617087e-5      # k/q as ngspice's BSIM4 takes it, V/K
T0C = 273.15
EXP_THRESHOLD = 34.0    # ngspice BSIM4: below -34 the exponential is clamped
MIN_EXP = 1.713908431e-15


class JunctionError(SpiceError):
    """A device, model, bin, parameter or net that the junction arithmetic cannot place."""


# BSIM4 model parameters read here, with their defaults (ngspice b4set.c; None: another's value)
_DEFAULTS = {
    "jss": 1e-4, "jsws": 0.0, "jswgs": 0.0, "njs": 1.0, "xtis": 3.0,
    "jsd": None, "jswd": None, "jswgd": None, "njd": None, "xtid": None,
    "ijthsfwd": 0.1, "ijthdfwd": None, "tnom": 27.0, "diomod": 1.0, "permod": 1.0,
    "mtrlmod": 0.0, "wint": 0.0, "dwc": None, "dwj": None, "xw": 0.0, "xl": 0.0,
    "wl": 0.0, "ww": 0.0, "wwl": 0.0, "wlc": None, "wwc": None, "wwlc": None,
    "wln": 1.0, "wwn": 1.0,
}
_ALIASES = {"js": "jss", "jsw": "jsws", "jswg": "jswgs", "nj": "njs", "xti": "xtis"}
# trap-assisted tunnelling currents, which this arithmetic leaves out: they must be absent or 0
_UNSUPPORTED = ("jtss", "jtsd", "jtssws", "jtsswd", "jtsswgs", "jtsswgd")


@dataclass(frozen=True)
class Side:
    """Junction parameters of one side (source or drain) of a model card, at its Tnom."""
    js: float       # A/m^2
    jsw: float      # A/m
    jswg: float     # A/m
    n: float
    xti: float
    ijth: float     # A


@dataclass(frozen=True)
class Card:
    """What the junction arithmetic takes from one binned BSIM4 card."""
    name: str
    polarity: int   # +1 nmos, -1 pmos
    tnom_c: float
    source: Side
    drain: Side
    permod: int
    weffcj: float   # m, per finger


def eg(t_k: float) -> float:
    return 1.16 - 7.02e-4 * t_k * t_k / (t_k + 1108.0)


def density_factor(side: Side, temp_c: float, tnom_c: float) -> float:
    """J(T)/J(Tnom), BSIM4's temperature law of the saturation current densities."""
    t, tn = temp_c + T0C, tnom_c + T0C
    if t == tn:
        return 1.0
    x = eg(tn) / (KBOQ * tn) - eg(t) / (KBOQ * t) + side.xti * math.log(t / tn)
    return math.exp(x / side.n)


def sat_current(side: Side, area: float, perim: float, weffcj: float, nf: float,
                temp_c: float, tnom_c: float) -> float:
    """Is (A) of one junction: area (m^2) and perimeter (m) as given on the instance."""
    f = density_factor(side, temp_c, tnom_c)
    if area <= 0.0 and perim <= 0.0:
        return 0.0
    return max(area, 0.0) * side.js * f + max(perim, 0.0) * side.jsw * f + weffcj * nf * side.jswg * f


def junction_op(isat: float, n: float, v: float, temp_c: float, ijth: float = 0.1,
                gmin: float = 0.0) -> tuple[float, float, float]:
    """(I, g, S) of a junction at forward voltage v: current (A), conductance (S) with gmin as
    ngspice adds it, shot noise S = 2 q (I + 2 Is) (A^2/Hz, gmin noiseless)."""
    if isat < 0 or n <= 0:
        raise JunctionError(f"saturation current {isat} A, emission coefficient {n}")
    nvt = n * KBOQ * (temp_c + T0C)
    if isat == 0.0:
        return gmin * v, gmin, 0.0
    x = v / nvt
    vjsm = nvt * math.log(1.0 + ijth / isat)
    if x < -EXP_THRESHOLD:
        i, g = isat * (MIN_EXP - 1.0), 0.0
    elif v <= vjsm:
        e = math.exp(x)
        i, g = isat * (e - 1.0), isat * e / nvt
    else:
        ivjsm = isat * math.exp(vjsm / nvt)
        g = ivjsm / nvt
        i = ivjsm - isat + g * (v - vjsm)
    return i + gmin * v, g + gmin, 2.0 * Q_E * (i + 2.0 * isat)


def chain_psd(branches: list[tuple[float, float]]) -> float:
    """Norton noise (A^2/Hz) at the end of a series chain [(g_j, S_j), ...] whose other end is
    held: S = sum S_j (G/g_j)^2, G = 1/sum(1/g_j)."""
    if not branches or any(g <= 0 for g, _ in branches):
        raise JunctionError(f"a chain needs junctions of positive conductance: {branches}")
    g_chain = 1.0 / sum(1.0 / g for g, _ in branches)
    return sum(s * (g_chain / g) ** 2 for g, s in branches)


def chain_conductance(branches: list[tuple[float, float]]) -> float:
    return 1.0 / sum(1.0 / g for g, _ in branches)


class Kit:
    """The kit's MOS models as the run loads them: its deck's lines (models, params, options)."""

    def __init__(self, lines: list[str]):
        self.lines = lines
        self.subckts = spice.subcircuits(lines)
        self.params = spice.params(lines)
        scale = spice.option(lines, "scale")
        self.scale = 1.0 if scale is None else scale
        self._cards: dict[str, list[tuple[str, dict[str, str]]]] = {}

    def is_mos(self, subckt: str) -> bool:
        return self._device_line(subckt) is not None

    def _device_line(self, subckt: str):
        sub = self.subckts.get(subckt)
        if sub is None:
            return None
        ms = [ln for ln in spice.own_lines(sub) if ln[0] == "m"]
        return ms[0] if len(ms) == 1 else None

    def _model_cards(self, sub: spice.Subckt, base: str) -> list[tuple[str, dict[str, str]]]:
        key = f"{sub.name}/{base}"
        if key not in self._cards:
            cards = []
            for ln in sub.body + spice.top_level(self.lines):
                if ln.startswith(".model"):
                    toks = spice.positional(ln)
                    if len(toks) >= 3 and (toks[1] == base or re.fullmatch(re.escape(base) + r"\.\d+", toks[1])):
                        cards.append((toks[1], {**spice.assignments(ln), "_type": toks[2]}))
            self._cards[key] = cards
        return self._cards[key]

    def card(self, subckt: str, l_um: float, w_um: float, nf: float) -> Card:
        """The BSIM4 card that ngspice bins this size into (W/NF, as in HSPICE mode, which the
        kit's ngspice start-up file sets), with its junction parameters."""
        sub = self.subckts.get(subckt)
        mline = self._device_line(subckt)
        if sub is None or mline is None:
            raise JunctionError(f"unknown model {subckt}: no kit subcircuit with one MOS device")
        toks = spice.positional(mline)
        if len(toks) < 6:
            raise JunctionError(f"{subckt}: cannot read its device line {mline}")
        base = toks[5]
        passed = spice.assignments(mline)
        for k in ("l", "w", "nf", "ad", "as", "pd", "ps"):
            if passed.get(k, "").replace(" ", "") != "{" + k + "}":
                raise JunctionError(f"{subckt}: its device line does not pass {k} through as given")
        cards = self._model_cards(sub, base)
        if not cards:
            raise JunctionError(f"{subckt}: no .model {base} or {base}.N")
        l_m, w_m = l_um * self.scale, w_um / nf * self.scale
        chosen = None
        for name, p in cards:
            if all(k in p for k in ("lmin", "lmax", "wmin", "wmax")):
                lmin, lmax, wmin, wmax = (self.num(p[k], name) for k in ("lmin", "lmax", "wmin", "wmax"))
                if _in_bin(l_m, lmin, lmax) and _in_bin(w_m, wmin, wmax):
                    chosen = (name, p)
                    break
            elif len(cards) == 1:
                chosen = (name, p)
        if chosen is None:
            raise JunctionError(f"{subckt}: no bin of {base} holds L = {l_um} um, W/NF = {w_um / nf} um")
        return self._junction_card(*chosen, l_m=l_m, w_m=w_m)

    def num(self, text: str, where: str) -> float:
        """A parameter value of the kit or an instance, in the kit's .param scope."""
        scope = {**self.params}
        try:
            return spice.value(text, scope)
        except SpiceError as e:
            raise JunctionError(f"{where}: {e}") from None

    def _junction_card(self, name: str, p: dict[str, str], l_m: float, w_m: float) -> Card:
        level = self.num(p.get("level", "0"), name)
        if level not in (14.0, 54.0):
            raise JunctionError(f"{name}: level {level:g}, not BSIM4")
        q = {_ALIASES.get(k, k): v for k, v in p.items()}
        for k in _UNSUPPORTED:
            if k in q and self.num(q[k], name) != 0.0:
                raise JunctionError(f"{name}: {k} is not 0 (tunnelling current, not modelled here)")

        def get(k):
            if k in q:
                return self.num(q[k], name)
            d = _DEFAULTS[k]
            if d is None:
                fallback = {"jsd": "jss", "jswd": "jsws", "jswgd": "jswgs", "njd": "njs",
                            "xtid": "xtis", "ijthdfwd": "ijthsfwd", "dwc": "wint", "dwj": "dwc",
                            "wlc": "wl", "wwc": "ww", "wwlc": "wwl"}[k]
                return get(fallback)
            return d

        if get("diomod") != 1.0:
            raise JunctionError(f"{name}: dioMod {get('diomod'):g}; this arithmetic is dioMod 1's")
        if get("mtrlmod") != 0.0:
            raise JunctionError(f"{name}: mtrlMod {get('mtrlmod'):g}; this arithmetic is mtrlMod 0's")
        l_new, w_new = l_m + get("xl"), w_m + get("xw")
        t2, t3 = l_new ** get("wln"), w_new ** get("wwn")
        dwj = get("dwj") + get("wlc") / t2 + get("wwc") / t3 + get("wwlc") / (t2 * t3)
        weffcj = w_new - 2.0 * dwj
        if weffcj <= 0:
            raise JunctionError(f"{name}: effective junction width {weffcj} m")
        side = {s: Side(get(f"js{s}"), get(f"jsw{s}"), get(f"jswg{s}"), get(f"nj{s}"),
                        get(f"xti{s}"), get(f"ijth{s}fwd")) for s in "sd"}
        polarity = {"nmos": 1, "pmos": -1}.get(q["_type"])
        if polarity is None:
            raise JunctionError(f"{name}: type {q['_type']}, not nmos or pmos")
        return Card(name, polarity, get("tnom"), side["s"], side["d"], int(get("permod")), weffcj)


def _in_bin(x: float, lo: float, hi: float) -> bool:
    """lo <= x < hi, with ngspice's tolerance at the edges (1e-9 relative)."""
    tol = 1e-9 * max(abs(lo), abs(hi))
    return lo - tol <= x < hi - tol


@dataclass(frozen=True)
class Junction:
    """One drain or source junction of a device, between two nets: p (anode) and n (cathode)."""
    device: str
    terminal: str   # "d" or "s"
    p: str
    n: str
    isat: float     # A, at the run's temperature
    ncoef: float
    ijth: float

    def op(self, volts: dict[str, float], temp_c: float, gmin: float = 0.0):
        """(I, g, S) at the voltages of its nets (forward: I from p to n)."""
        for net in (self.p, self.n):
            if net not in volts:
                raise JunctionError(f"{self.device}: no voltage for net {net}")
        return junction_op(self.isat, self.ncoef, volts[self.p] - volts[self.n], temp_c,
                           self.ijth, gmin)


def cell_junctions(lines: list[str], cell: str, kit: Kit, temp_c: float) -> list[Junction]:
    """Every drain and source junction of the kit MOS devices in `cell`, by its nets."""
    subs = spice.subcircuits(lines)
    if cell not in subs:
        raise JunctionError(f"the netlist has no subcircuit {cell}")
    out = []
    for line in spice.own_lines(subs[cell]):
        if line[0] == "m":
            raise JunctionError(f"{cell}: a bare MOS line ({line.split()[0]}): the kit's devices are subcircuits")
        if line[0] != "x":
            continue
        inst = spice.Instance.parse(line)
        if inst.subckt not in kit.subckts:
            raise JunctionError(f"{cell}: {inst.name}: unknown model {inst.subckt}")
        if not kit.is_mos(inst.subckt):
            inner = spice.own_lines(kit.subckts[inst.subckt])
            if any(ln[0] in "xm" for ln in inner):
                raise JunctionError(f"{cell}: {inst.name} is an instance of {inst.subckt}, which holds "
                                    "devices of its own: a flat cell is needed")
            continue  # a kit element with no MOS junction (a MIM capacitor, a diode)
        if len(inst.nodes) != 4:
            raise JunctionError(f"{cell}: {inst.name} has {len(inst.nodes)} nodes, a MOS has 4")
        if "mult" in inst.params:
            raise JunctionError(f"{cell}: {inst.name} sets mult, which the kit takes for mismatch only")
        p = {k: kit.num(inst.params.get(k, "0"), inst.name) for k in ("ad", "as", "pd", "ps")}
        w = kit.num(inst.params["w"], inst.name) if "w" in inst.params else None
        l_ = kit.num(inst.params["l"], inst.name) if "l" in inst.params else None
        if w is None or l_ is None:
            raise JunctionError(f"{cell}: {inst.name} gives no w or l")
        nf = kit.num(inst.params.get("nf", "1"), inst.name)
        m = kit.num(inst.params.get("m", "1"), inst.name)
        card = kit.card(inst.subckt, l_, w, nf)
        d, _, s, b = inst.nodes
        s2, s1 = kit.scale ** 2, kit.scale
        for term, net, area, perim, side in (("d", d, p["ad"], p["pd"], card.drain),
                                              ("s", s, p["as"], p["ps"], card.source)):
            if net == b:
                continue
            perim_m = perim * s1
            if card.permod == 1 and perim_m > 0:
                perim_m = max(perim_m - card.weffcj * nf, 0.0)
            isat = m * sat_current(side, area * s2, perim_m, card.weffcj, nf, temp_c, card.tnom_c)
            pn, nn = (b, net) if card.polarity > 0 else (net, b)
            out.append(Junction(inst.name, term, pn, nn, isat, side.n, side.ijth))
    return out


@dataclass(frozen=True)
class Branch:
    """The junctions in parallel between two nets, one link of a chain."""
    a: str
    b: str
    junctions: tuple[Junction, ...]

    def op(self, volts: dict[str, float], temp_c: float, gmin: float = 0.0):
        """(g, S) of the link: conductances and noise of its junctions added."""
        ops = [j.op(volts, temp_c, gmin) for j in self.junctions]
        return sum(o[1] for o in ops), sum(o[2] for o in ops)


def chains(junctions: list[Junction], start: str, middles: set[str]) -> list[tuple[list[Branch], str]]:
    """Every series chain of junctions from net `start`: through middle nets (each joined to two
    links only) to a fixed net. Returns [(links from start outwards, the fixed net), ...]."""
    links: dict[frozenset, list[Junction]] = {}
    for j in junctions:
        links.setdefault(frozenset((j.p, j.n)), []).append(j)

    def branches_at(net):
        return [Branch(net, next(iter(pair - {net})), tuple(js)) for pair, js in links.items() if net in pair]

    out = []
    for first in branches_at(start):
        path, prev, cur = [first], start, first.b
        while cur in middles:
            onward = [b for b in branches_at(cur) if b.b != prev]
            if len(onward) != 1:
                raise JunctionError(f"net {cur}, in a chain from {start}, joins {len(onward) + 1} "
                                    "links: a chain's middle joins two")
            path.append(onward[0])
            prev, cur = cur, onward[0].b
            if cur == start or len(path) > len(middles) + 1:
                raise JunctionError(f"the chain from {start} through {prev} closes on itself")
        out.append((path, cur))
    return out
