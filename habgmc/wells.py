"""The well check: every diode node of core_wells sits on a real well (design review R22).

The decks place core_wells (benches/inc/core_parasitics_<view>.sp) on hierarchical net names
(benches/inc/core_wells.sp); a misspelt name makes ngspice create a new node, on which the diode
and the wire load float at 0 V. Each deck writes the vectors of $wells at its operating point
(func: at the end of its run, after the supply ramp) to wells.raw: v(vcm), v(<root>.vq) and the
16 diode nodes of each of the five OTAs. A real pair well or bulk chain middle sits near VCM
(about 1.1 V), a real summing gate or gate chain middle near VQ (0.14 to 0.2 V; the gates 0.6 of
VQ at 27 and 70 C, and at 0 C, where gmin outweighs the junctions, down to 0.13 of it); a created
node sits at 0 V exactly (its diode and gmin carry no current there). A node below FLOOR of its
level fails.
"""

from __future__ import annotations

from pathlib import Path

from .bench import BenchError
from .rawfile import read_raw

NETS = ("wp", "wn", "rb1p", "rb2p", "rb3p", "rb4p", "rb1n", "rb2n", "rb3n", "rb4n",
        "gp", "gn", "rg1p", "rg2p", "rg1n", "rg2n")
GATE_NETS = ("gp", "gn", "rg1p", "rg2p", "rg1n", "rg2n")
OTAS = 5
FLOOR = 0.02


def check(path: str | Path) -> dict[str, float]:
    """Read wells.raw; fail unless every diode node is a real well. Returns the figures
    wells_min_v (least diode-node voltage, V) and wells_min_ratio (least ratio of a node's
    voltage to its level, VCM or VQ)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck must write $wells at its operating point "
                         "(benches/inc/core_wells.sp)")
    plot = read_raw(path)[-1]
    names = {n.lower(): n for n in plot.vectors}
    roots = {n[2:-4] for n in names if n.startswith("v(") and n.endswith(".vq)")}
    if len(roots) != 1 or "v(vcm)" not in names:
        raise BenchError(f"{path}: expected v(vcm) and one v(<root>.vq), found {sorted(names)[:6]}...")
    root = roots.pop()

    def last(name: str) -> float:
        if name not in names:
            raise BenchError(f"{path}: no vector {name}")
        return float(plot.vec(names[name]).real[-1])

    vcm, vq = last("v(vcm)"), last(f"v({root}.vq)")
    if vcm <= 0.0 or vq <= 0.0:
        raise BenchError(f"{path}: VCM {vcm:.4g} V, VQ {vq:.4g} V: the bias is not up")
    v_min, r_min = float("inf"), float("inf")
    for k in range(1, OTAS + 1):
        for net in NETS:
            v = last(f"v({root}.xota{k}.{net})")
            level = vq if net in GATE_NETS else vcm
            if v < FLOOR * level:
                raise BenchError(f"{root}.xota{k}.{net} is at {v:.4g} V, its level {level:.4g} V: "
                                 "a diode of core_wells is not on a real well")
            v_min, r_min = min(v_min, v), min(r_min, v / level)
    return {"wells_min_v": v_min, "wells_min_ratio": r_min}
