"""The ladder's MIM capacitors from a run of the model bench: every summing-node bridge cancelled
by a capacitor pair, the five node capacitors re-sized for the Butterworth at 250 Hz (design
review R28, R2; model/sizing.py has the method).

    signoff sim signoff/habgmc.toml model --corner tt          (the model bench, code 8)
    python3 tools/size_ladder.py build/signoff/habgmc.sim.model/spec/model/tt
    python3 tools/size_ladder.py RUN --write                    (netlist/habgmc.sp rewritten)

RUN is the model bench's run folder: model_params.json (the fitted model), habgmc_top.sp (the
top level that the run simulated: its MIMs are taken out of the fitted matrix), cells.spice
(the OTAs' ports), header.spice (the kit's MIM law at the run's corner). The tool prints the
bridges, the capacitors and the model's figures with the sizes drawn on a 0.01 um grid; with
--write it replaces the two capacitor sections of netlist/habgmc.sp (from the line
'* ---- floating integrating capacitors' to the line before '* ---- output buffer'). Rerun the
model bench after --write: the bridges it then finds are what the pairs leave. Exit status 1,
with a message, on any file or fit it cannot use.
"""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from habgmc import spice  # noqa: E402
from model import fit, sizing  # noqa: E402
from model.ladder import N, FitError, Ladder, ModelError  # noqa: E402
from habgmc.measure import MeasureError  # noqa: E402

NETLIST = ROOT / "netlist" / "habgmc.sp"
# The planted fault in the cancellation (signoff/habgmc.toml, [[fault]] bridge_cancel_cross): its
# lines carry the pair's sizes, so --write regenerates it from the netlist it writes.
FAULT = ROOT / "tests" / "faults" / "bridge_cancel_cross.patch"
FAULT_PAIR = "XK13"
FAULT_HEAD = """deliberate test bug: the V1-V3 cancellation pair wired cross-coupled (V1P to V3N and V1N to
V3P), the way the bridge through OTA2's summing gate and well runs, not P to P and N to N: a slip
in the top level that reads "the same capacitance cross-coupled" as P to N. The pair then doubles
the bridge instead of taking it back, and the stopband falls short of the Butterworth between 2
and 4 times f-3dB (spec:stopband_shape).

"""
BEGIN = "* ---- floating integrating capacitors"
END = "* ---- output buffer"
NODE = ["SP/SN"] + [f"V{k}" for k in range(1, N + 1)]


def _pf(c: float) -> str:
    return f"{1e12 * c:.3f} pF"


def readers(n, n0, j: int, k: int) -> str:
    """The OTAs whose units read both nets j and k (0: the input)."""
    out = []
    for o in range(N):
        reads = {0} if n0[o] else set()
        reads |= {i + 1 for i in range(N) if n[o][i]}
        if {j, k} <= reads:
            out.append(f"OTA{o + 1}")
    return " and ".join(out)


def block(s: sizing.Sizing, law: sizing.MimLaw, n, n0, fc: float):
    """The netlist lines of both capacitor sections, the node capacitors as drawn (F) and the
    cancellation pairs as drawn ((j, k) -> (kind, c per side))."""
    lines = [f"{BEGIN}, C_k less the node's own load, two anti-parallel halves ----",
             f"* sized on the model for a Butterworth at {fc:g} Hz (tools/size_ladder.py, doc/model.md):",
             "* C_k is the node's whole capacitance; its load is every other capacitance that the model",
             "* measures at the node (unit inputs, cancellation pairs, OTA output, cmfb, buffer, wires)"]
    drawn = np.zeros(N)
    for k in range(N):
        half = s.nodes[k] / 2
        w = law.side(half)
        drawn[k] = 2 * law.cap(w, w)
        lines.append(f"* C{k + 1}: {_pf(s.nodes[k] + s.loads[k])} node, {_pf(s.loads[k])} of loads -> "
                     f"{_pf(s.nodes[k])}: 2 x {_pf(half)}, {w:.2f} um square")
        lines.append(f"XC{k + 1}A V{k + 1}P V{k + 1}N {sizing.MIM} w={w:.2f} l={w:.2f}")
        lines.append(f"XC{k + 1}B V{k + 1}N V{k + 1}P {sizing.MIM} w={w:.2f} l={w:.2f}")
    lines += ["",
              "* ---- bridge cancellation (design review R28): each OTA's summing gate and well join the",
              "*      nets its units read; the same capacitance the other way round takes the bridge back",
              "*      in the differential mode; each side two anti-parallel halves ----"]
    pairs = {}
    for (j, k), (kind, c) in sorted(s.cancel.items()):
        half = c / 2
        w = law.side(half)
        pairs[(j, k)] = (kind, 2 * law.cap(w, w))
        tag = ("S" if j == 0 else str(j)) + str(k)
        (a1, b1), (a2, b2) = sizing.pair_nets(j, k, kind)
        # the bridge joins the nets that the pair does not: P of one node to N of the other
        # (a direct pair takes it back), or P to P (a cross-coupled pair)
        joins = "P to N" if kind == "direct" else "P to P"
        # a bridge of B in the differential matrix is 2 |B| a side, as its pair
        lines.append(f"* {NODE[j]}-{NODE[k]} through {readers(n, n0, j, k)}: bridge "
                     f"{_pf(c)} a side ({joins}) -> {a1.upper()}-{b1.upper()} and "
                     f"{a2.upper()}-{b2.upper()}, {_pf(c)} each: 2 x {_pf(half)}, {w:.2f} um square")
        for side, (a, b) in zip("PN", ((a1, b1), (a2, b2))):
            lines.append(f"XK{tag}{side}A {a.upper()} {b.upper()} {sizing.MIM} w={w:.2f} l={w:.2f}")
            lines.append(f"XK{tag}{side}B {b.upper()} {a.upper()} {sizing.MIM} w={w:.2f} l={w:.2f}")
    lines.append("")
    return lines, drawn, pairs


def drawn_model(lad: Ladder, run_mims, law, n, n0, drawn, pairs) -> Ladder:
    """The model with the capacitors as drawn (their sizes on the grid)."""
    M = sizing.extended(lad.C, lad.c0)
    for c in run_mims:
        sizing.stamp(M, c.a, c.b, -law.cap(c.w, c.l))
    for (j, k), (kind, c) in pairs.items():
        for a, b in sizing.pair_nets(j, k, kind):
            sizing.stamp(M, a, b, c)
    return sizing.with_nodes(lad, M, drawn)


def write(lines: list[str], path: Path = NETLIST) -> None:
    text = path.read_text().splitlines()
    starts = [i for i, t in enumerate(text) if t.startswith(BEGIN)]
    ends = [i for i, t in enumerate(text) if t.startswith(END)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise FitError(f"{path}: expected one line starting '{BEGIN}' before one starting '{END}'")
    new = text[:starts[0]] + lines + text[ends[0]:]
    path.write_text("\n".join(new) + "\n")


def fault_patch(text: str) -> str:
    """The planted fault as a unified diff of the netlist text: every half of the FAULT_PAIR
    pair with its V3 side swapped (V3P for V3N and back)."""
    import difflib
    lines = text.splitlines(keepends=True)
    out, hits = [], 0
    for ln in lines:
        if ln.startswith(FAULT_PAIR) and " V3" in ln:
            hits += 1
            ln = ln.replace(" V3P ", " V3@ ").replace(" V3N ", " V3P ").replace(" V3@ ", " V3N ")
        out.append(ln)
    if hits != 4:
        raise FitError(f"{NETLIST}: {hits} lines of the pair {FAULT_PAIR}, expected 4")
    diff = difflib.unified_diff(lines, out, "a/netlist/habgmc.sp", "b/netlist/habgmc.sp", n=3)
    return FAULT_HEAD + "".join(diff)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("run", type=Path, help="the model bench's run folder")
    ap.add_argument("--fc", type=float, default=250.0, help="f-3dB of the Butterworth, Hz")
    ap.add_argument("--c1", type=float, help="node 1's whole capacitance, pF (default: searched)")
    ap.add_argument("--write", action="store_true", help="rewrite netlist/habgmc.sp's capacitors")
    a = ap.parse_args(argv)
    try:
        run = a.run
        for name in ("model_params.json", "habgmc_top.sp", "cells.spice", "header.spice"):
            if not (run / name).is_file():
                raise FitError(f"{run}: no {name} (a run folder of the model bench is needed)")
        lad = Ladder.from_json((run / "model_params.json").read_text())
        law = sizing.mim_law(run / "header.spice")
        top = spice.read(run / "habgmc_top.sp")
        n, n0 = fit.topology(top, spice.read(run / "cells.spice"))
        run_mims = sizing.mims(top)
        s = sizing.size(lad, run_mims, law, n, n0, a.fc,
                        c1=None if a.c1 is None else a.c1 * 1e-12)
        lines, drawn, pairs = block(s, law, n, n0, a.fc)
        final = drawn_model(lad, run_mims, law, n, n0, drawn, pairs)
        before = sizing.figures(lad)
        after = sizing.figures(final)
    except (FitError, ModelError, MeasureError, spice.SpiceError, OSError, ValueError) as e:
        print(f"size_ladder: error: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print(f"run: {run} ({(run / 'header.spice').read_text().splitlines()[0].lstrip('* ')}); "
          f"MIM {law.ca * 1e15:g} fF/um2, sides + {law.dw:g} um")
    print("bridges found (C_kj = tau_k T_kj + B_kj), pF: "
          + ", ".join(f"{NODE[j]}-{NODE[k]} {1e12 * b:+.4f}" for (j, k), b in sorted(s.bridges.items()))
          + f"; OTA excess phase tau (us): {np.array2string(1e6 * s.tau, precision=2)}; "
          f"misfit {1e15 * s.misfit:.3g} fF")
    print("node loads (pF): " + np.array2string(1e12 * s.loads, precision=4)
          + "; node MIM (pF): " + np.array2string(1e12 * drawn, precision=4))
    for label, fig in (("the run's model", before), ("with these capacitors", after)):
        print(f"{label}: " + ", ".join(f"{k} = {v:.4g}" for k, v in fig.items()))
    print()
    print("\n".join(lines))
    if a.write:
        try:
            write(lines)
            FAULT.write_text(fault_patch(NETLIST.read_text()))
        except (FitError, OSError) as e:
            print(f"size_ladder: error: {type(e).__name__}: {e}", file=sys.stderr)
            return 1
        print(f"written: {NETLIST.relative_to(ROOT)} and {FAULT.relative_to(ROOT)} (rerun the "
              "model bench to check the bridges)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
