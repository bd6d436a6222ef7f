"""habgmc: the output offset split by device, outside CI.

Reads one run folder of the offset bench on the schematic view (signoff sim
signoff/habgmc.toml offset --samples 0 --schematic -D view=schematic --out DIR; the folder
DIR/spec/offset/CORNER holds run.sp and cells.spice: the extracted core's devices carry Magic's
names, X0 and on, and its pair halves are single fingers, so it cannot be split by name) and
runs that deck again, once per device below, with a 1 mV source in series with the device's
gate: in one OTA at a time for the cores' devices, in the buffer for its own (P side). Each run's
offset (mean of v(outp) - v(outn) over 15 to 20 ms, as the bench's post) less the unshifted
run's is that device's sensitivity S (mV at the pins per mV of threshold). With the kit's Pelgrom
slope of the threshold (sw_mm_vth0 / sqrt(W L), the kit's mismatch form) each device's share of
the output offset's variance is S^2 sigma_vt^2; devices that the circuit's symmetry makes alike
(the four pair halves, the four mirror devices, the four output units of one OTA, the two
followers) count with their number. A follower sink is identical units in parallel (58 of
them, XMSP1 to XMSP58) under one upper (XMSPC): the units' gates are shifted together, one
unit's S is the group's over their number (they share every node), and the units of both sinks
count as alike, each with its own sigma_vt.
Each run goes through the bench's own post (benches/post/offset.py: its window, its drift check,
its log and well checks), so a run that fails there fails this script. The kit's other mismatch
terms (oxide thickness, for one) are not split here; compare the printed sum with the sampled
offset row's sigma.

    python3 tools/offset_split.py --run build/offs/spec/offset/tt [--out build/offsplit] [-j 2]
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# The kit's threshold mismatch slopes (V um), read from the model file that the decks include
KIT_GLOBAL = "libs.tech/combined/continuous/models_global.spice"

# (label, subckt, instances shifted together, how many such groups in one OTA or in the buffer,
# model). The instances of one entry are identical devices in parallel, so one device's S is the
# group's over their number, and each of them counts as alike; a pattern (re) names a group by
# the subckt's own devices, as the follower sinks' units (design review R24)
DEVICES = [
    ("pair half", "mibd_ota", ("XM1A",), 4, "pfet_01v8"),
    ("mirror lower, in", "mibd_ota", ("XNI1A",), 2, "nfet_01v8"),
    ("mirror lower, out", "mibd_ota", ("XNO1A",), 2, "nfet_01v8"),
    ("mirror upper, out", "mibd_ota", ("XNO1B",), 2, "nfet_01v8"),
    ("output unit lower", "mibd_ota", ("XP1AA",), 4, "pfet_01v8"),
    ("output unit upper", "mibd_ota", ("XP1AB",), 4, "pfet_01v8"),
    ("follower", "sf_buffer", ("XMFP",), 2, "nfet_01v8"),
    ("follower sink unit", "sf_buffer", re.compile(r"XMSP\d+"), 2, "nfet_01v8"),
    ("follower sink upper", "sf_buffer", ("XMSPC",), 2, "nfet_01v8"),
]
OTAS = ["XOTA1", "XOTA2", "XOTA3", "XOTA4", "XOTA5"]
DV = 1e-3


class SplitError(RuntimeError):
    pass


def subckt_span(lines: list[str], name: str) -> tuple[int, int]:
    start = next((i for i, ln in enumerate(lines) if ln.lower().startswith(f".subckt {name} ")),
                 None)
    if start is None:
        raise SplitError(f"cells.spice: no .subckt {name}")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise SplitError(f"cells.spice: .subckt {name} has no .ends")
    return start, end


def device_params(line: str) -> tuple[float, float]:
    w = re.search(r"\bw=([0-9.e+-]+)", line)
    l_ = re.search(r"\bl=([0-9.e+-]+)", line)
    if not (w and l_):
        raise SplitError(f"no w= and l= on: {line.strip()}")
    return float(w.group(1)), float(l_.group(1))


def shifted_cells(text: str, subckt: str, insts: tuple[str, ...],
                  value: str) -> tuple[str, float, float]:
    """cells.spice with one source of `value` in series with the gates of insts inside subckt
    (identical devices on one gate net); W and L of one of them."""
    lines = text.splitlines()
    start, end = subckt_span(lines, subckt)
    if lines[0].lower().startswith("* the cells") and any(
            ln.lower().startswith(f"* {subckt}, extracted") for ln in lines[:start]):
        raise SplitError(f"cells.spice: {subckt} is the extracted core (Magic's device names); "
                         "split an offset run of the schematic view (--schematic -D "
                         "view=schematic)")
    gate = None
    size = None
    for inst in insts:
        idx = next((i for i in range(start, end) if lines[i].split()[:1] == [inst]), None)
        if idx is None:
            raise SplitError(f"cells.spice: no device {inst} in {subckt}")
        tok = lines[idx].split()
        if gate is None:
            gate = tok[2]
            size = device_params(lines[idx])
        elif tok[2] != gate or device_params(lines[idx]) != size:
            raise SplitError(f"cells.spice: {inst} in {subckt} is not alike {insts[0]} "
                             f"(gate {tok[2]}, W L {device_params(lines[idx])})")
        tok[2] = f"{gate}_sh"
        lines[idx] = " ".join(tok)
    lines.insert(end, f"VSH_{insts[0]} {gate}_sh {gate} {value}")
    if subckt == "mibd_ota":
        lines[start] = lines[start] + " params: dv=0"
    return "\n".join(lines) + "\n", size[0], size[1]


def members(text: str, subckt: str, insts) -> tuple[str, ...]:
    """The instances of an entry: as listed, or the subckt's devices whose names match."""
    if isinstance(insts, tuple):
        return insts
    lines = text.splitlines()
    start, end = subckt_span(lines, subckt)
    found = tuple(t[0] for t in (ln.split() for ln in lines[start + 1:end])
                  if t and insts.fullmatch(t[0]))
    if not found:
        raise SplitError(f"cells.spice: no device named {insts.pattern} in {subckt}")
    return found


def kit_slopes(run_sp: str) -> dict[str, float]:
    """sw_mm_vth0 of nfet_01v8 and pfet_01v8 from the models_global.spice that run.sp includes."""
    inc = re.search(rf"^\.include\s+(\S*{re.escape(KIT_GLOBAL)})\s*$", run_sp, re.M)
    if not inc:
        raise SplitError(f"run.sp: no .include of the kit's {KIT_GLOBAL}")
    text = Path(inc.group(1)).read_text()
    slopes = {}
    for model in ("nfet_01v8", "pfet_01v8"):
        found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*([0-9.eE+-]+)", text)
        if not found:
            raise SplitError(f"{inc.group(1)}: no sw_mm_vth0 of {model}")
        slopes[model] = float(found.group(1))
    return slopes


def run_case(src: Path, out: Path, cells: str, run_sp: str) -> float:
    """One run of the deck in a fresh folder; its offset_mv from the bench's own post, in V."""
    if out.exists():
        shutil.rmtree(out)  # no raw file of an earlier run may stand in for this one
    out.mkdir(parents=True)
    (out / "cells.spice").write_text(cells)
    (out / "run.sp").write_text(run_sp)
    spiceinit = src.parents[2] / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SplitError(f"{spiceinit}: missing (the run folder's ngspice settings)")
    shutil.copy(spiceinit, out / ".spiceinit")
    with open(out / "run.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log,
                            stderr=subprocess.STDOUT, timeout=1800).returncode
    if rc != 0:
        raise SplitError(f"{out}: ngspice exit {rc} (run.log)")
    post = subprocess.run([sys.executable, str(ROOT / "benches/post/offset.py")], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(out)}, capture_output=True,
                          text=True, timeout=600)
    if post.returncode != 0:
        raise SplitError(f"{out}: the offset post failed: {post.stderr.strip()}")
    found = re.search(r"^offset_mv = (\S+)$", post.stdout, re.M)
    if not found:
        raise SplitError(f"{out}: the offset post printed no offset_mv")
    return float(found.group(1)) * 1e-3


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, type=Path)
    ap.add_argument("--out", default=Path("build/offsplit"), type=Path)
    ap.add_argument("-j", type=int, default=2)  # at most two simulations at once
    a = ap.parse_args()
    src = a.run.resolve()
    for f in ("run.sp", "cells.spice"):
        if not (src / f).is_file():
            raise SplitError(f"{src / f}: missing (a run folder of the offset bench)")
    cells0 = (src / "cells.spice").read_text()
    run0 = (src / "run.sp").read_text()
    slope = kit_slopes(run0)

    cases = {"none": (cells0, run0, None)}
    for label, sub, spec, per, model in DEVICES:
        insts = members(cells0, sub, spec)
        count = per * len(insts)
        targets = OTAS if sub == "mibd_ota" else [None]
        for ota in targets:
            if ota:
                cells, w, l_ = shifted_cells(cells0, sub, insts, "{dv}")
                pat = re.compile(rf"^({ota} .* mibd_ota)\s*$", re.M)
                if not pat.search(run0):
                    raise SplitError(f"run.sp: no instance {ota} of mibd_ota")
                run_sp = pat.sub(rf"\1 dv={DV}", run0)
            else:
                cells, w, l_ = shifted_cells(cells0, sub, insts, str(DV))
                run_sp = run0
            name = insts[0] if len(insts) == 1 else f"{insts[0]}..{insts[-1]}"
            key = f"{ota or 'XBUF'}.{name}"
            sig = slope[model] / math.sqrt(w * l_)
            cases[key] = (cells, run_sp, (label, count, sig, len(insts)))

    with ThreadPoolExecutor(max_workers=a.j) as ex:
        fut = {k: ex.submit(run_case, src, a.out / k, c, r) for k, (c, r, _) in cases.items()}
        res = {k: f.result() for k, f in fut.items()}

    base = res["none"]
    print(f"# offset split, deck {src}; unshifted offset {base * 1e3:.4g} mV")
    print("| device | instance | sigma_vt (mV) | S (mV/mV) | alike | share sigma (mV) |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    by_label: dict[str, float] = {}
    for k, (_, _, info) in cases.items():
        if info is None:
            continue
        label, count, sig, group = info
        s = (res[k] - base) / DV / group  # one device's, of `group` alike in parallel
        var = count * (s * sig) ** 2
        total += var
        by_label[label] = by_label.get(label, 0.0) + var
        print(f"| {label} | {k} | {sig * 1e3:.3g} | {s:.4g} | {count} | {math.sqrt(var) * 1e3:.3g} |")
    print()
    for label, var in by_label.items():
        print(f"{label}: {math.sqrt(var) * 1e3:.3g} mV ({100 * var / total:.1f} % of the variance)")
    print(f"threshold terms together: sigma {math.sqrt(total) * 1e3:.3g} mV")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SplitError, OSError, subprocess.TimeoutExpired) as e:
        print(f"offset_split: {e}", file=sys.stderr)
        sys.exit(1)
