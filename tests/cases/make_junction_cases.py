#!/usr/bin/env python3
"""Generate junction_ngspice.csv: ngspice's own operating point of single kit devices' junctions.

Usage: python3 tests/cases/make_junction_cases.py [OUTDIR]   (default: this folder; needs ngspice
and the kit under $PDK_ROOT)

For each corner and temperature below, one deck holds one device per size and drain bias: the
pair's four-finger half (pfet_01v8 W 5 L 2 NF 4), the minimum pseudo-resistor (pfet_01v8 W 0.42
L 1), the pair at one finger (W 5 NF 1: another bin), and the fast-settle switch (nfet_g5v0d10v5
W 0.42 L 4). Body at 1.0 V (pfet) or 0 V (nfet), gate on the body, the drain's junction at a
forward voltage from +0.2 to -1.2 V, the source's at -0.5 V. ngspice prints each device's ibd,
gbd, ibs, gbs ([ibd]: forward current of the drain junction) with gmin = 1e-15, as the project
runs, and its start-up in HSPICE mode (set ngbehavior=hsa, as the kit's spinit). The rows also
name the model bin that ngspice chose. test_junction.py computes the same junctions with
habgmc.junction from the same kit files and compares.
"""

from __future__ import annotations

import csv
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
GMIN = 1e-15
# (corner, process, temperature C): the typical corner at 27 and 70 C, the fast one at 70 C
RUNS = [("tt", "tt", 27.0), ("tt", "tt", 70.0), ("ff", "ff", 70.0)]
DEVICES = [  # name, subcircuit, polarity, w, l, nf, ad, as, pd, ps
    ("pair_half", "sky130_fd_pr__pfet_01v8", -1, 5, 2, 4, 0.725, 1.0875, 6.16, 9.24),
    ("pair_1f", "sky130_fd_pr__pfet_01v8", -1, 5, 2, 1, 1.45, 1.45, 10.58, 10.58),
    ("pr_min", "sky130_fd_pr__pfet_01v8", -1, 0.42, 1, 1, 0.12, 0.12, 1.42, 1.42),
    ("fset_sw", "sky130_fd_pr__nfet_g5v0d10v5", 1, 0.42, 4, 1, 0.12, 0.12, 1.42, 1.42),
]
V_DRAIN = [0.2, 0.1, 0.0, -0.3, -1.2]
V_SOURCE = -0.5


def header(process: str) -> list[str]:
    """The kit's model files as signoff's header includes them (relative to $PDK_ROOT)."""
    c = "sky130A/libs.tech/combined"
    return [f"{c}/continuous/parameters_fet_{process}.spice", f"{c}/continuous/parameters_res_nom.spice",
            f"{c}/continuous/parameters_cap_nom.spice", f"{c}/continuous/models_global.spice",
            f"{c}/continuous/models_fet.spice", f"{c}/corners/{process}.spice"]


def deck(process: str, temp: float, pdk: str) -> tuple[str, list[dict]]:
    lines = ["* junction cases", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {pdk}/{f}" for f in header(process)]
    lines += [f".option gmin={GMIN:g}", f".temp {temp:g}", "Vbp bp 0 1.0"]
    rows, probes = [], []
    for di, (name, sub, pol, w, l, nf, ad, as_, pd, ps) in enumerate(DEVICES):
        body = 1.0 if pol < 0 else 0.0
        for i, vf in enumerate(V_DRAIN):
            inst = f"x{chr(97 + di)}{i}"  # short: `show` cuts names at 21 characters
            # forward voltage: p side less n side; a pfet's diffusion is its p side
            vd = body + vf if pol < 0 else body - vf
            vs = body + V_SOURCE if pol < 0 else body - V_SOURCE
            b = "bp" if pol < 0 else "0"
            lines += [f"Vd{name}{i} d{name}{i} 0 {vd:g}", f"Vs{name}{i} s{name}{i} 0 {vs:g}",
                      f"{inst} d{name}{i} {b} s{name}{i} {b} {sub} w={w} l={l} nf={nf} "
                      f"ad={ad} as={as_} pd={pd} ps={ps}"]
            dev = f"@m.{inst}.m{sub}"
            probes.append((inst, dev))
            rows.append({"device": name, "subckt": sub, "w": w, "l": l, "nf": nf, "ad": ad,
                         "as": as_, "pd": pd, "ps": ps, "v_drain": vf, "v_source": V_SOURCE,
                         "inst": inst})
    lines += [".control", "set numdgt=15", "op"]
    for inst, dev in probes:
        lines.append(f"print {dev}[ibd] {dev}[gbd] {dev}[ibs] {dev}[gbs]")
    lines += ["show m : model", ".endc", ".end"]
    return "\n".join(lines) + "\n", rows


def run(process: str, temp: float, pdk: str) -> list[dict]:
    text, rows = deck(process, temp, pdk)
    with tempfile.TemporaryDirectory() as d:
        Path(d, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        Path(d, "cases.sp").write_text(text)
        r = subprocess.run(["ngspice", "-b", "cases.sp"], cwd=d, capture_output=True, text=True)
    out = r.stdout + r.stderr
    if r.returncode != 0 or re.search(r"(?mi)^\s*error", out):
        raise SystemExit(f"ngspice failed (exit {r.returncode}):\n{out[-2000:]}")
    values = {m.group(1).lower(): float(m.group(2))
              for m in re.finditer(r"(@m\.\S+\[\w+\])\s*=\s*(\S+)", out)}
    # `show m : model` names each device's card as <instance>:<card> (the names may be cut short)
    bins = {m.group(1).lower(): m.group(2).lower()
            for m in re.finditer(r"\b(x\w+):(\w+\.\d+)", out)}
    for row in rows:
        inst = row.pop("inst")
        dev = f"@m.{inst}.m{row['subckt']}"
        for q in ("ibd", "gbd", "ibs", "gbs"):
            key = f"{dev}[{q}]"
            if key not in values:
                raise SystemExit(f"ngspice printed no {key}")
            row[q] = values[key]
        if inst not in bins:
            raise SystemExit(f"`show` names no model bin for {inst}")
        row["bin"] = bins[inst]
        row.update(corner=process, temp_c=temp, gmin=GMIN)
    return rows


def main() -> None:
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    rows = [r for _, process, temp in RUNS for r in run(process, temp, pdk)]
    cols = ["corner", "temp_c", "gmin", "device", "subckt", "w", "l", "nf", "ad", "as", "pd", "ps",
            "v_drain", "v_source", "bin", "ibd", "gbd", "ibs", "gbs"]
    with open(out / "junction_ngspice.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=cols, lineterminator="\n")
        w.writeheader()
        for r in rows:
            w.writerow({k: (repr(v) if isinstance(v, float) else v) for k, v in r.items()})
    print(f"{len(rows)} cases written to {out / 'junction_ngspice.csv'}")


if __name__ == "__main__":
    main()
