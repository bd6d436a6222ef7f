"""The quasi-floating nodes of the five mibd_ota in a run of the whole filter (noise, qfg).

From the run's deck copy ($SIGNOFF_DIR/run.sp, which includes the cells' netlists that the run
simulates, schematic or extracted, and the kit's model files of the corner) and an operating
point written by the deck (every node voltage), this gives for each OTA k and each summing node
(wp, wn: pair wells; gp, gn: summing gates) the series chains of junctions that join it to a
fixed net, each link with its conductance and noise at its bias (habgmc/junction.py).

Nets by their labels in mibd_ota: middles of the chains rb<i><s> (bulk) and rg<1,2><s> (gate);
a chain ends at an input i<i><s> (bulk pseudo-resistor), at vq (gate pseudo-resistor), at the
pair's source s or drains d1, d2 (its junctions on the well), or at vss (the fast-settle
switch's drain junction on the gate). Each chain's far end is taken as held (AC ground): the
Norton noise current at the node.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import junction as J
from . import spice
from .rawfile import Plot

CELL = "mibd_ota"
OTAS = 5
SUMMING = ("wp", "wn", "gp", "gn")
MIDDLES = frozenset([f"rb{i}{s}" for i in range(1, 5) for s in "pn"]
                    + [f"rg{i}{s}" for i in (1, 2) for s in "pn"])
NGSPICE_GMIN = 1e-12
# Largest Run.gmin_ratio at which an operating point's level of a quasi-floating node is taken as
# the circuit's (gmin then lowers it by at most 2 n UT ln 1.25, ~18 mV at 70 C)
GMIN_RATIO_MAX = 0.25


def kind(far: str) -> str:
    """What a chain that ends at net `far` is."""
    if far[:1] == "i" and far[1:2].isdigit():
        return "bulk"
    if far == "vq":
        return "gate"
    if far in ("s", "d1", "d2"):
        return "pair"
    if far in ("vss", "0"):
        return "fset"
    raise J.JunctionError(f"a chain ends at net {far}, which is no input, vq, pair terminal or vss")


@dataclass
class Link:
    g: float    # S
    psd: float  # A^2/Hz


@dataclass
class Chain:
    node: str
    far: str
    kind: str
    links: list[Link]

    @property
    def g(self) -> float:
        return J.chain_conductance([(x.g, x.psd) for x in self.links])

    @property
    def psd(self) -> float:
        return J.chain_psd([(x.g, x.psd) for x in self.links])


class Run:
    """The run's netlist, temperature, gmin and junctions of mibd_ota."""

    def __init__(self, deck: str | Path, top: str = "x1.xcore"):
        self.lines = spice.read(deck)
        self.subs = spice.subcircuits(self.lines)
        self.temp = spice.temperature(self.lines)
        gmin = spice.option(self.lines, "gmin")
        self.gmin = NGSPICE_GMIN if gmin is None else gmin
        self.kit = J.Kit(self.lines)
        self.junctions = J.cell_junctions(self.lines, CELL, self.kit, self.temp)
        self.top = top

    def volts(self, k: int, op: Plot, nets, index: int = 0) -> dict[str, float]:
        """Voltage of each cell net of OTA k, by its hierarchical name, at point `index` of the
        plot (an operating point's only point by default; -1, a transient's last)."""
        names = {n.lower(): n for n in op.vectors}
        out = {}
        for net in nets:
            path = spice.net_path(self.lines, f"{self.top}.xota{k}", net, self.subs)
            if path == "0":
                out[net] = 0.0
                continue
            for name in (f"v({path})", path):
                if name in names:
                    out[net] = float(op.vec(names[name]).real[index])
                    break
            else:
                raise J.JunctionError(f"the operating point holds no voltage of {path} (net {net} of OTA {k})")
        return out

    def chains(self, k: int, op: Plot, node: str) -> list[Chain]:
        """The chains of OTA k's summing node, each link at its bias."""
        found = J.chains(self.junctions, node, MIDDLES)
        if not found:
            raise J.JunctionError(f"no junction of {CELL} reaches net {node}")
        nets = {n for path, far in found for b in path for n in (b.a, b.b)}
        v = self.volts(k, op, nets)
        out = []
        for path, far in found:
            links = [Link(*b.op(v, self.temp, self.gmin)) for b in path]
            out.append(Chain(node, far, kind(far), links))
        return out

    def gmin_ratio(self, k: int, op: Plot, node: str) -> float:
        """Current that gmin carries out of OTA k's node at the operating point, across each MOS
        junction on the node and each n-well diode of the decks' core_wells on it, over the
        node's leakage in the kit's junctions (the junction currents without gmin, of the
        junctions biased to draw from the node). Well above 1, gmin and not the circuit sets the
        node's DC level (design review R15); gmin pulls a well or gate down, never up."""
        js = [j for j in self.junctions if node in (j.p, j.n)]
        if not js:
            raise J.JunctionError(f"no junction of {CELL} reaches net {node}")
        v = self.volts(k, op, {j.p for j in js} | {j.n for j in js} | {node})
        subs = self.subs.get("core_wells")
        if subs is None:
            raise J.JunctionError("the run's deck holds no core_wells (benches/inc/core_wells.sp)")
        # the n-well diodes: D lines (extracted view) or the kit's diode subcircuit (schematic
        # view), anode on VSS, cathode on the node
        diodes = sum(1 for line in spice.own_lines(subs)
                     if line[0] in "dx" and line.split()[2] == node)
        i_gmin = sum(self.gmin * abs(v[j.p] - v[j.n]) for j in js) + diodes * self.gmin * abs(v[node])
        leak = 0.0
        for j in js:
            i = j.op(v, self.temp, 0.0)[0]
            if (j.n == node and i < 0) or (j.p == node and i > 0):
                leak += abs(i)
        if leak <= 0:
            raise J.JunctionError(f"OTA {k} {node}: no junction draws from the node at the operating point")
        return i_gmin / leak
