#!/usr/bin/env python3
"""The datasheet of habgmc at one trim code, typical corner: doc/datasheet.md and its plots.

Usage (what `make datasheet CODE=N` runs, after the ac, power, noise, trim, model, pd and wake
benches, each in its own run folder build/datasheet/BENCH):

    python3 tools/datasheet.py --code N --ac DIR --power DIR --noise DIR --trim DIR --model DIR \
        --pd DIR --wake DIR --out doc

Each DIR is the spec folder of a `signoff sim ... --corner tt --out build/datasheet/BENCH` run
(at code=N; the trim search runs every code at 27 C, 1.8 V):

    DIR/values.csv                 row, where, value, unit, netlist of the run's spec rows
    DIR/<bench>/<run>/post.log     the post script's `name = value` lines (a command bench's
                                   are in its command.log)
    DIR/<bench>/<run>/cells.spice  the cells as simulated: which are extracted from the layout
    DIR/<bench>/<run>/run.sp       the deck as run; its title names corner, supply, temperature
    DIR/ac/<run>/ac.raw            the ac bench's sweep (for the response plot)
    DIR/noise/<run>/noise_spectrum.csv   the output noise density (for the noise plot)
    DIR/trim/<run>/trim_search.csv       f-3dB of every code (for the trim table)
    DIR/model/<run>/model_params.json    the fitted ladder model (THD against amplitude)

and doc/blocker_sweep.md (--blocker), which `make blocker-sweep` writes: the 2.5 kHz tone that
costs 0.1 dB of 50 Hz gain.

The pin table is checked against the port list of `.subckt habgmc` in netlist/habgmc.sp; FSET's
length in the pin and timing tables is the one that benches/inc/fset.sp states (.param t_fset,
read by habgmc/fset.py), and the wake run must have held FSET for that length.
Every figure in the datasheet is read from these files, but for the fixed words of PD_ENTRY
and LOAD, which name their sources. A missing folder, file, figure or
vector, a line that is not `name = number`, a run at another code or corner: a message on
stderr, exit status 1, and nothing is written.
"""

from __future__ import annotations

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from habgmc import measure as m  # noqa: E402
from habgmc.rawfile import RawFileError, plot_named, read_raw  # noqa: E402

CORNER = "tt"                    # the datasheet is the typical corner's
CODE_MAX = 15                    # four trim pins t0..t3
F_LO, F_HI = 1.0, 10e3           # plotted span of the response, Hz
F_REF, F_EDGE, F_STOP = 10.0, 250.0, 2500.0   # gain reference, band edge, stop-band mark
AGREE_REL = 1e-3                 # ac.raw against post.log: same run, same numbers

# The figures each bench must print, in the datasheet's order: name, label, unit.
FIGURES = {
    "ac": [
        ("gain_db", "Passband gain at 10 Hz", "dB"),
        ("f3db_hz", "-3 dB frequency (3.01 dB below the 10 Hz gain)", "Hz"),
        ("atten_db", "Attenuation at 2.5 kHz, relative to the 10 Hz gain", "dB"),
        ("peak_db", "Peaking above the 10 Hz gain", "dB"),
    ],
    "power": [
        ("supply_na", "Supply current (mean over 10-20 ms of a transient)", "nA"),
        ("power_nw", "Power", "nW"),
    ],
    "noise": [
        ("vn_uvrms", "Differential output noise, 1-250 Hz", "uVrms"),
        ("vn_bsim_uvrms", "of which BSIM4 devices (.noise)", "uVrms"),
        ("vn_pr_uvrms", "of which pseudo-resistor junctions", "uVrms"),
    ],
}
# The model bench's figures (a command bench: its figures are in command.log). Every one is the
# model's, except f3db_ac_hz, the transistors' ac in the same command.
MODEL_FIGURES = [
    ("f3db_hz", "-3 dB frequency (model)", "Hz"),
    ("f3db_err_pct", "against the transistors' ac in the same run (model_agree)", "%"),
    ("gain_db", "Passband gain at 10 Hz (model)", "dB"),
    ("thd_pct", "THD at 100 mVpp, 10 Hz (model)", "%"),
    ("a_thd1_mvpp", "Input amplitude of 1 % THD at 10 Hz (model)", "mVpp"),
    ("vn_uvrms", "Output noise, 1-250 Hz, BSIM4 devices only (model)", "uVrms"),
    ("dr_db", "Dynamic range: 1 %-THD output over that noise (model)", "dB"),
]
# The power-down and wake-up section: the pd bench (PD high from the operating point) and the
# wake bench (PD falls, FSET for its stated length, recording from 10 ms after FSET falls).
PD_WAKE_FIGURES = {
    "pd": [
        ("pd_na", "Supply current, PD high: the larger of 1 ms with FSET low and 1 ms with FSET "
         "high, IREF on", "nA"),
        ("pin_leak_pa", "Current that INP or INN draws from the preamplifier's 1 MOhm, PD high "
         "(the larger)", "pA"),
        ("out_mv", "OUTP, OUTN from VSS, PD high (the larger)", "mV"),
        ("vcm_mv", "VCM from VSS, PD high", "mV"),
    ],
    "wake": [
        ("wake_gain_db", "50 Hz gain at wake, from the ADC's held samples 10 to 30 ms after FSET "
         "falls", "dB"),
        ("wake_offset_mv", "Output offset at wake, the same samples", "mV"),
        ("gate_vq_mv", "Summing gates at FSET's end: the largest distance from VQ's settled level",
         "mV"),
    ],
}
# Each bench's figures that read_run requires: the datasheet's, and for wake the FSET length that
# the run held (checked against the stated one).
REQUIRED = {**{b: [k for k, _, _ in rows] for b, rows in FIGURES.items()},
            "pd": [k for k, _, _ in PD_WAKE_FIGURES["pd"]],
            "wake": [k for k, _, _ in PD_WAKE_FIGURES["wake"]] + ["t_fset_ms"]}
FSET_DECK = ROOT / "benches" / "inc" / "fset.sp"
WAKE_RECORD_MS = 10.0            # the wake and overload benches record from 10 ms after FSET falls
# Entering power-down, from a scratch run (doc/notes.md, "Entering power-down"): not a bench of
# this datasheet, so its words are fixed here with the run that made them.
PD_ENTRY = ("OUTP, OUTN and VCM at VSS within 1 us; the supply current below 1 nA within 20 us "
            "and below 0.1 nA within 0.2 ms (a scratch run of the pd bench's deck with PD rising "
            "at 1 ms, tt, code 8, extracted mibd_ota, commit 2b576b4: doc/notes.md)")
GENERATED = ("doc/datasheet.md", "doc/response_code*.png", "doc/noise_code*.png",
             "doc/thd_code*.png")
NOISE_AGREE_REL = 2e-2           # noise_spectrum.csv integrated against post.log (20 points a decade)
TRIM_CODES = 16
TRIM_TARGET_HZ = 250.0

# The pins of habgmc, in the order of `.subckt habgmc`: name, kind, what the SoC connects.
# FSET's row is written by pins() with the stated length.
PINS = [
    ("VDD", "supply", "1.62 to 1.98 V, shared with the radio and the microcontroller"),
    ("VSS", "supply", "ground"),
    ("INP", "analog in", "preamplifier output, positive side; common mode at VCM"),
    ("INN", "analog in", "preamplifier output, negative side"),
    ("OUTP", "analog out", "to the SAR ADC, positive side (2 pF sampling capacitor, which must "
     "track for 0.5 ms of each 1 ms sample)"),
    ("OUTN", "analog out", "to the SAR ADC, negative side"),
    ("VCM", "analog out", "the filter's input common mode, for the preamplifier's output stage"),
    ("IREF", "bias in", "2 nA PTAT reference current (at 27 C), sunk by the filter"),
    ("T0", "digital in", "trim code bit 0 (CODE = 8 T3 + 4 T2 + 2 T1 + T0), static CMOS level"),
    ("T1", "digital in", "trim code bit 1"),
    ("T2", "digital in", "trim code bit 2"),
    ("T3", "digital in", "trim code bit 3"),
    ("FSET", "digital in", None),
    ("PD", "digital in", "power-down, high = off: every branch of the bias, the OTAs, the cmfbs "
     "and the followers off; OUTP, OUTN and VCM at VSS; OTA1's inputs parted from INP, INN, which "
     "then draw only leakage; static CMOS level"),
]
# The load under the pin table: the ADC's track and reset as the func bench clocks them
# (benches/func.sp: CLK high 0.5 ms of each 1 ms, reset to 0.75 V from 0.9 to 0.99 ms) and the
# followers' time constant from the design description (doc/design.md, sf_buffer: tau = 22 pF / gm).
# Not read from a run of this datasheet, so fixed here with their sources.
LOAD = ("The 10 pF across OUTP and OUTN sets the followers' settling (tau about 0.13 ms, 22 pF "
        "over the followers' gm by hand: doc/design.md, sf_buffer), so the gain row holds with "
        "the ADC tracking 0.5 ms of each sample, as the func bench runs it, with its capacitors "
        "reset to its common mode late in hold; a 50 us track fails the gain row.")


def fset_length_s(deck: Path = FSET_DECK) -> float:
    """FSET's stated length (s), .param t_fset of benches/inc/fset.sp, through habgmc/fset.py.
    A missing or unreadable value is an error: the datasheet states no default."""
    from habgmc import fset
    from habgmc.spice import SpiceError
    try:
        return fset.stated_s(deck)
    except m.MeasureError as e:
        raise DatasheetError(str(e)) from None
    except SpiceError as e:   # a value that does not evaluate escapes stated_s as SpiceError
        raise DatasheetError(f"FSET length: cannot read .param t_fset in {deck}: {e}") from None


def ms(t_s: float) -> str:
    """A length in seconds as the datasheet writes it: '10 ms'."""
    return f"{1e3 * t_s:g} ms"


def pins(t_fset: float) -> list[tuple[str, str, str]]:
    """The pin table with FSET's stated length."""
    fset = ("fast settle, static CMOS level: high for " + ms(t_fset) + " (benches/inc/fset.sp) "
            "after power-up once IREF is valid, at wake-up and after an input overload (Timing "
            "below); while high, OTA1's inputs are parted from the pins and joined, every "
            "pseudo-resistor conducts and the summing gates are held at VQ")
    return [(n, k, fset if n == "FSET" else w) for n, k, w in PINS]


_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")
_TITLE = re.compile(r"^\*\s*run at (\S+), ([0-9.]+) V, (-?[0-9.]+) C\s*$", re.IGNORECASE)


class DatasheetError(RuntimeError):
    """An input of the datasheet is missing or cannot be read."""


@dataclass
class Run:
    """One bench run: where it ran and what its post script printed."""

    bench: str
    folder: Path                 # DIR/<bench>/<run>
    corner: str
    code: float
    netlist: str
    vdd: float
    temp: float
    figures: dict[str, float] = field(default_factory=dict)


# ---------------------------------------------------------------- reading

def parse_post_log(path: Path, required: list[str], notes: bool = False) -> dict[str, float]:
    """The `name = value` lines of a post.log; every line must be one, every required name there.
    With notes, lines of the form 'note: ...' or 'BENCH: note: ...' (a command's stderr) are
    passed over."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no post.log (did the bench's post script run?)")
    figures: dict[str, float] = {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or (notes and re.match(r"^(\w+: )?note: ", text)):
            continue
        hit = _LINE.match(text)
        if hit is None:
            raise DatasheetError(f"{path}:{n}: not a 'name = value' line: {text!r}")
        name, tok = hit.groups()
        try:
            value = float(tok)
        except ValueError:
            raise DatasheetError(f"{path}:{n}: {name}: {tok!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{n}: {name} is not finite ({tok})")
        if name in figures:
            raise DatasheetError(f"{path}:{n}: {name} is printed twice")
        figures[name] = value
    missing = [k for k in required if k not in figures]
    if missing:
        raise DatasheetError(f"{path}: missing figure(s) {', '.join(missing)}; it has: "
                             + (", ".join(figures) or "none"))
    return figures


def parse_where(where: str, path: Path) -> tuple[str, dict[str, str]]:
    """'tt code=8.0' -> ('tt', {'code': '8.0'})."""
    words = where.split()
    if not words or "=" in words[0]:
        raise DatasheetError(f"{path}: 'where' {where!r} does not start with a corner")
    params = {}
    for w in words[1:]:
        key, eq, val = w.partition("=")
        if not eq or not key or not val:
            raise DatasheetError(f"{path}: 'where' {where!r}: {w!r} is not name=value")
        params[key] = val
    return words[0], params


def read_values(path: Path) -> tuple[str, str]:
    """The one 'where' and one netlist of a single run's values.csv."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no values.csv")
    with path.open(newline="") as fh:
        reader = csv.DictReader(fh)
        cols = reader.fieldnames or []
        for col in ("where", "netlist"):
            if col not in cols:
                raise DatasheetError(f"{path}: no '{col}' column (columns: {', '.join(cols)})")
        rows = list(reader)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    wheres = {(r["where"] or "").strip() for r in rows}
    nets = {(r["netlist"] or "").strip() for r in rows}
    if len(wheres) != 1:
        raise DatasheetError(f"{path}: rows from several runs ({', '.join(sorted(wheres))}); "
                             "the datasheet takes one run per bench")
    if len(nets) != 1 or "" in nets:
        raise DatasheetError(f"{path}: no single netlist ({', '.join(sorted(nets)) or 'empty'})")
    return wheres.pop(), nets.pop()


def read_title(path: Path) -> tuple[str, float, float]:
    """Corner, supply and temperature from the title line of the deck as run."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no run.sp (the deck as run)")
    with path.open(errors="replace") as fh:
        first = fh.readline().strip()
    hit = _TITLE.match(first)
    if hit is None:
        raise DatasheetError(f"{path}:1: title {first!r} is not '* run at CORNER, V V, T C'")
    return hit.group(1), float(hit.group(2)), float(hit.group(3))


_EXTRACTED = re.compile(r"^\*\s*(\w+), extracted by Magic\s*$")


def netlist_label(folder: Path) -> str:
    """Which netlists the run simulated, from its cells.spice: signoff's values.csv says
    'schematic' while any block is one, so the drawn cells are named here."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: no cells.spice (the cells that the run simulated)")
    drawn = []
    for line in path.read_text(errors="replace").splitlines():
        hit = _EXTRACTED.match(line.strip())
        if hit:
            drawn.append(hit.group(1))
    if not drawn:
        return "schematic"
    return "extracted " + ", ".join(drawn) + ", other blocks schematic"


def read_run(spec_dir: Path, bench: str, code: int) -> Run:
    """The single run of `bench` in a copied spec folder, checked to be at CORNER and `code`."""
    if not spec_dir.is_dir():
        raise DatasheetError(f"{spec_dir}: no such folder (the {bench} bench's spec copy)")
    if (spec_dir / "spec").is_dir():
        raise DatasheetError(f"{spec_dir}: holds a nested 'spec' folder, a second copy over an "
                             f"old one; remove {spec_dir} and run the {bench} bench again")
    where, netlist = read_values(spec_dir / "values.csv")
    corner, params = parse_where(where, spec_dir / "values.csv")
    if corner != CORNER:
        raise DatasheetError(f"{spec_dir}: run at corner {corner}, the datasheet is at {CORNER}")
    if "code" not in params:
        raise DatasheetError(f"{spec_dir}: run '{where}' names no code")
    try:
        run_code = float(params["code"])
    except ValueError:
        raise DatasheetError(f"{spec_dir}: code {params['code']!r} is not a number") from None
    if run_code != code:
        raise DatasheetError(f"{spec_dir}: run at code {params['code']}, asked for code {code}")
    bench_dir = spec_dir / bench
    if not bench_dir.is_dir():
        raise DatasheetError(f"{bench_dir}: no such folder (not a spec folder of the {bench} bench)")
    name = where.replace(" ", "_").replace("=", "_")
    runs = sorted(p.name for p in bench_dir.iterdir() if p.is_dir())
    if runs != [name]:
        raise DatasheetError(f"{bench_dir}: expected the one run folder {name}, found: "
                             + (", ".join(runs) or "none"))
    folder = bench_dir / name
    t_corner, vdd, temp = read_title(folder / "run.sp")
    if t_corner != corner:
        raise DatasheetError(f"{folder}/run.sp: ran at {t_corner}, values.csv says {corner}")
    if bench not in REQUIRED:
        raise DatasheetError(f"{bench}: not a bench of the datasheet")
    figures = parse_post_log(folder / "post.log", REQUIRED[bench], notes=True)
    return Run(bench, folder, corner, run_code, netlist_label(folder), vdd, temp, figures)


def read_response(ac: Run) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and |H| in dB from ac.raw, H = (v(outp)-v(outn))/(v(psp)-v(psn))."""
    path = ac.folder / "ac.raw"
    try:
        p = plot_named(read_raw(path), "AC Analysis")
        f = p.vec("frequency").real
        den = p.vec("v(psp)") - p.vec("v(psn)")
        num = p.vec("v(outp)") - p.vec("v(outn)")
    except RawFileError as e:
        raise DatasheetError(str(e)) from None
    if np.any(den == 0):
        raise DatasheetError(f"{path}: v(psp) - v(psn) is zero at some frequency")
    h = num / den
    if f[0] > F_LO * (1 + 1e-9) or f[-1] < F_HI * (1 - 1e-9):
        raise DatasheetError(f"{path}: sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not span "
                             f"{F_LO:g} Hz to {F_HI:g} Hz")
    db = 20 * np.log10(np.abs(h))
    # The same run as post.log: its figures again from this file.
    try:
        again = {"gain_db": m.gain_db_at(f, h, F_REF), "f3db_hz": m.f3db(f, h, F_REF),
                 "atten_db": m.atten_db(f, h, F_STOP, F_REF)}
    except m.MeasureError as e:
        raise DatasheetError(f"{path}: {e}") from None
    for k, v in again.items():
        printed = ac.figures[k]
        if abs(v - printed) > AGREE_REL * max(abs(printed), 1e-3):
            raise DatasheetError(f"{path}: {k} from ac.raw is {v:.6g}, post.log says "
                                 f"{printed:.6g}: not the same run")
    return f, db


def read_spectrum(noise: Run) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency and the two output densities (V/rtHz) of noise_spectrum.csv, checked against
    the integrated figure of the same run's post.log."""
    path = noise.folder / "noise_spectrum.csv"
    rows = read_csv_table(path, ["freq_hz", "bsim_v_rthz", "junctions_v_rthz"])
    f, a, b = (np.array(c) for c in zip(*rows))
    try:
        total = m.integrate_noise_vrms(f, a ** 2 + b ** 2, f_lo=1.0, f_hi=250.0)
    except m.MeasureError as e:
        raise DatasheetError(f"{path}: {e}") from None
    printed = noise.figures["vn_uvrms"]
    if abs(1e6 * total - printed) > NOISE_AGREE_REL * printed:
        raise DatasheetError(f"{path}: integrates to {1e6 * total:.4g} uVrms, post.log says "
                             f"{printed:.4g}: not the same run")
    return f, a, b


def read_csv_table(path: Path, columns: list[str]) -> list[list[float]]:
    """The numeric rows of a CSV whose first lines are '#' comments and then a header."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [ln for ln in path.read_text(errors="replace").splitlines()
             if ln.strip() and not ln.startswith("#")]
    if not lines or lines[0].split(",") != columns:
        raise DatasheetError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for n, ln in enumerate(lines[1:], 2):
        cells = ln.split(",")
        try:
            vals = [float(c) for c in cells]
        except ValueError:
            raise DatasheetError(f"{path}: row {n}: {ln!r} is not numbers") from None
        if len(vals) != len(columns) or not all(math.isfinite(v) for v in vals):
            raise DatasheetError(f"{path}: row {n}: {ln!r} is not {len(columns)} finite numbers")
        rows.append(vals)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_trim(spec_dir: Path) -> tuple[Run, list[float]]:
    """The trim search's run at CORNER: its chosen code and f-3dB of every code at 27 C."""
    if not spec_dir.is_dir():
        raise DatasheetError(f"{spec_dir}: no such folder (the trim bench's spec copy)")
    where, netlist = read_values(spec_dir / "values.csv")
    corner, _ = parse_where(where, spec_dir / "values.csv")
    if corner != CORNER:
        raise DatasheetError(f"{spec_dir}: run at corner {corner}, the datasheet is at {CORNER}")
    runs = sorted(p for p in (spec_dir / "trim").glob("*") if p.is_dir())
    if len(runs) != 1:
        raise DatasheetError(f"{spec_dir / 'trim'}: expected one run folder, found {len(runs)}")
    folder = runs[0]
    figures = parse_post_log(folder / "command.log", ["code", "f3db_27_hz", "f3db_hz"],
                             notes=True)
    rows = read_csv_table(folder / "trim_search.csv", ["code", "f3db_hz"])
    if [int(r[0]) for r in rows] != list(range(TRIM_CODES)):
        raise DatasheetError(f"{folder / 'trim_search.csv'}: codes are not 0..{TRIM_CODES - 1}")
    f3 = [r[1] for r in rows]
    code = int(figures["code"])
    if abs(f3[code] - figures["f3db_27_hz"]) > AGREE_REL * figures["f3db_27_hz"]:
        raise DatasheetError(f"{folder}: trim_search.csv and run.log disagree at code {code}")
    vdd, temp = read_header(folder / "header.spice")
    return Run("trim", folder, corner, code, netlist_label(folder), vdd, temp, figures), f3


_TEMP = re.compile(r"^\.temp\s+(-?[0-9.eE+-]+)\s*$", re.IGNORECASE)
_VDD = re.compile(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", re.IGNORECASE)


def read_header(path: Path) -> tuple[float, float]:
    """Supply and temperature of a command bench's run, from the header signoff wrote for it."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no header.spice (the command bench's models and corner)")
    temp = vdd = None
    for line in path.read_text(errors="replace").splitlines():
        t, v = _TEMP.match(line.strip()), _VDD.match(line.strip())
        temp = float(t.group(1)) if t else temp
        vdd = float(v.group(1)) if v else vdd
    if temp is None or vdd is None:
        raise DatasheetError(f"{path}: no .temp or no .param vdd")
    return vdd, temp


def read_model(spec_dir: Path, code: int) -> tuple[Run, Path]:
    """The model bench's run at CORNER and `code`: its figures and its model_params.json."""
    if not spec_dir.is_dir():
        raise DatasheetError(f"{spec_dir}: no such folder (the model bench's spec copy)")
    where, _ = read_values(spec_dir / "values.csv")
    corner, params = parse_where(where, spec_dir / "values.csv")
    if corner != CORNER:
        raise DatasheetError(f"{spec_dir}: run at corner {corner}, the datasheet is at {CORNER}")
    if params.get("code") is None or float(params["code"]) != code:
        raise DatasheetError(f"{spec_dir}: run '{where}' is not at code {code}")
    folder = spec_dir / "model" / where.replace(" ", "_").replace("=", "_")
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    figures = parse_post_log(folder / "command.log", [k for k, _, _ in MODEL_FIGURES] +
                             ["f3db_ac_hz"], notes=True)
    vdd, temp = read_header(folder / "header.spice")
    net = "model fitted on " + netlist_label(folder)
    jpath = folder / "model_params.json"
    if not jpath.is_file():
        raise DatasheetError(f"{jpath}: no model_params.json (the fitted model)")
    return Run("model", folder, corner, float(code), net, vdd, temp, figures), jpath


def thd_curves(jpath: Path, run: Run):
    """THD against amplitude at 10, 50 and 100 Hz on the fitted model (tools/thd_sweep.py's
    sweep), checked against the model bench's own THD at 100 mVpp, 10 Hz."""
    from model.ladder import FitError, Ladder, ModelError
    sys.path.insert(0, str(ROOT / "tools"))
    import thd_sweep
    try:
        lad = Ladder.from_json(jpath.read_text())
        again = lad.thd_pct(0.05, 10.0)
        table, one = thd_sweep.sweep(lad)
    except (FitError, ModelError, m.MeasureError, ValueError, KeyError) as e:
        raise DatasheetError(f"{jpath}: {e}") from None
    printed = run.figures["thd_pct"]
    if abs(again - printed) > 1e-2 * printed:
        raise DatasheetError(f"{jpath}: THD at 100 mVpp is {again:.4g} %, command.log says "
                             f"{printed:.4g} %: not the same run")
    return table, one


def read_pins(netlist: Path) -> list[str]:
    """The ports of `.subckt habgmc` in the top-level netlist."""
    from habgmc.spice import SpiceError, read
    try:
        lines = read(netlist)
    except SpiceError as e:
        raise DatasheetError(str(e)) from None
    for ln in lines:
        words = ln.split()
        if words[:2] == [".subckt", "habgmc"]:
            return [w.upper() for w in words[2:]]
    raise DatasheetError(f"{netlist}: no .subckt habgmc")


# ---------------------------------------------------------------- provenance

def git_commit() -> str:
    """Short commit of the sources, '+changes' if tracked files differ from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)

    inside = git("rev-parse", "--is-inside-work-tree")
    if inside.returncode != 0 or inside.stdout.strip() != "true":
        raise DatasheetError(f"{ROOT}: not a git work tree: {inside.stderr.strip()}")
    head = git("rev-parse", "--short", "--verify", "-q", "HEAD")
    commit = head.stdout.strip() if head.returncode == 0 else "no commit yet"
    # Tracked changes, leaving out this tool's own outputs.
    status = git("status", "--porcelain", "--", ".", *[f":(exclude,glob){g}" for g in GENERATED])
    if status.returncode != 0:
        raise DatasheetError(f"git status failed: {status.stderr.strip()}")
    changed = [ln for ln in status.stdout.splitlines() if ln and not ln.startswith("??")]
    return commit + ("+changes" if changed else "")


# ---------------------------------------------------------------- a large tone out of band

BLOCKER_SWEEP = ROOT / "doc" / "blocker_sweep.md"


def blocker_section(path: Path, code: int) -> list[str]:
    """The datasheet's section on a large tone out of band: the 2.5 kHz tone that costs 0.1 dB
    of 50 Hz gain, read from the blocker sweep's document (tools/blocker_sweep.py, which reads
    it back and interpolates its table again). A missing or malformed file, or a sweep at
    another code, is an error."""
    sys.path.insert(0, str(ROOT / "tools"))
    import blocker_sweep as bs
    try:
        points, a01, sweep_code, commit, netlist = bs.read_doc(path)
    except bs.SweepError as e:
        raise DatasheetError(str(e)) from None
    if sweep_code != code:
        raise DatasheetError(f"{path}: the sweep ran at code {sweep_code}, the datasheet is at "
                             f"code {code} (make blocker-sweep CODE={code})")
    name = path.name if path.parent == ROOT / "doc" else str(path)
    lines = [
        "",
        "## A large tone out of band",
        "",
        f"A differential 2.5 kHz tone of **{1e3 * a01:.0f} mVpp** at the input costs "
        f"{bs.TARGET_DB:g} dB of the 50 Hz gain, while the ADC sees the tone itself only as far "
        "down as the attenuation at 2.5 kHz above: out of band OTA1's loop error is the input "
        "itself, and its subthreshold pair compresses. Run: blocker sweep "
        f"(tools/blocker_sweep.py, `make blocker-sweep`, [{path.name}]({name})), blocker bench at "
        f"{bs.CORNER} (1.8 V, 27 C), code {sweep_code}, {netlist}, commit {commit}; the 50 Hz "
        "gain from the ADC's held samples with the tone and without it.",
        "",
        "| Tone (mVpp) | Loss of 50 Hz gain (dB) |",
        "|---:|---:|",
    ]
    lines += [f"| {1e3 * v:g} | {d:.3f} |" for v, d in points]
    return lines + [""]


# ---------------------------------------------------------------- power-down and wake-up

def check_wake_fset(wake: Run, t_fset: float) -> None:
    """The wake run held FSET for the stated length (its post reads it from the waveform)."""
    from habgmc.fset import TOL
    held = wake.figures["t_fset_ms"]
    if abs(held - 1e3 * t_fset) > 1e3 * TOL:
        raise DatasheetError(f"{wake.folder / 'post.log'}: the wake run held FSET for {held:g} ms, "
                             f"benches/inc/fset.sp states {ms(t_fset)}: not a run of this FSET "
                             "length")


def figure_rows(runs: dict[str, Run], table: dict, commit: str) -> list[str]:
    """The rows of a figure table: each figure with the run that made it."""
    lines = []
    for bench, rows in table.items():
        r = runs[bench]
        for key, label, unit in rows:
            lines.append(f"| {label} | {fmt(r.figures[key])} | {unit} | {bench} | "
                         f"{r.corner} ({r.vdd:g} V, {r.temp:g} C) | {r.netlist} | "
                         f"{r.code:g} | {commit} |")
    return lines


TABLE_HEAD = ["| Figure | Value | Unit | Bench | Corner | Netlist | Code | Commit |",
              "|---|---|---|---|---|---|---|---|"]


def timing_section(t_fset: float, wake: Run, commit: str) -> list[str]:
    """What the SoC does on FSET and PD at each event, and what the filter gives then."""
    L = ms(t_fset)
    g, o = fmt(wake.figures["wake_gain_db"]), fmt(wake.figures["wake_offset_mv"])
    return [
        "",
        "## Timing",
        "",
        f"FSET's length, {L}, is the pin table's (benches/inc/fset.sp); every bench that raises "
        "FSET holds it that long. PD and FSET are static CMOS levels from the SoC.",
        "",
        "| Event | What the SoC does | What the filter gives | As run by |",
        "|---|---|---|---|",
        "| Power-up | VDD ramps (1 ms in the func bench); IREF valid 5 ms after the ramp starts; FSET "
        f"high from 1 ms after IREF is valid, for {L}; PD low | the gain and offset rows from the "
        "ADC's held samples after FSET falls (rows func, offset, fast_settle) | func bench "
        "(benches/func.sp), not a run of this datasheet |",
        f"| Wake | PD falls with IREF valid; FSET high for {L} from PD's fall | recording from "
        f"{WAKE_RECORD_MS:g} ms after FSET falls: 50 Hz gain {g} dB, offset {o} mV "
        f"(Power-down and wake-up below) | wake bench, {wake.corner}, code {wake.code:g}, "
        f"{wake.netlist}, commit {commit} |",
        f"| After an input overload | FSET high for {L} once the overload is over "
        "(doc/overload.md) | back within the offset row's +-5 mV and the gain row's 0 +- 0.5 dB "
        f"from {WAKE_RECORD_MS:g} ms after FSET falls (rows overload_offset, overload_gain) | "
        "overload bench (benches/overload.sp), not a run of this datasheet |",
        f"| Entering power-down | PD high, at any time | {PD_ENTRY}; the filter's state (the "
        "charge of its quasi-floating gates, wells and pseudo-resistor nodes) is lost: leave "
        "power-down by the wake sequence | pd bench for the level (below); the step in a scratch "
        "run |",
    ]


def pd_wake_section(runs: dict[str, Run], commit: str) -> list[str]:
    """The figures of the pd and wake runs, each with its run."""
    pd, wake = runs["pd"], runs["wake"]
    return [
        "",
        "## Power-down and wake-up",
        "",
        f"pd: the filter from its operating point with PD high, IREF on and the trim pins at "
        f"code {pd.code:g}, FSET low for 2 ms then high for 2 ms; the ADC's 2 pF in track, the "
        "preamplifier's 100 mVpp 50 Hz tone through its 1 MOhm a side (benches/pd.sp). wake: from "
        "the operating point with PD high, PD falls and IREF turns on at 0.4 ms, FSET high for "
        f"{fmt(wake.figures['t_fset_ms'])} ms from then; gain and offset from the ADC's held "
        f"samples, one whole 50 Hz period from {WAKE_RECORD_MS:g} ms after FSET falls "
        "(benches/wake.sp). The same columns as the table above.",
        "",
        *TABLE_HEAD,
        *figure_rows(runs, PD_WAKE_FIGURES, commit),
        "",
    ]


# ---------------------------------------------------------------- writing

def plot_ideal(ax, f, g: float, f3: float, label: bool = True) -> None:
    """The ideal fifth-order Butterworth at the run's own f-3dB and 10 Hz gain, beside the
    measured curve (design review R28: the stopband against the ideal)."""
    ideal = g + m.butterworth_db(f, f3) - float(m.butterworth_db(F_REF, f3))
    ax.semilogx(f, ideal, color="0.35", ls=(0, (4, 3)), lw=1.0, zorder=1,
                label=f"ideal 5th-order Butterworth, {f3:.1f} Hz" if label else None)


def plot_response(f, db, ac: Run, code: int, out: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    g = ac.figures["gain_db"]
    f3 = ac.figures["f3db_hz"]
    keep = (f >= F_LO * (1 - 1e-9)) & (f <= F_HI * (1 + 1e-9))
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    ax.semilogx(f[keep], db[keep], color="C0", lw=1.6, label="|H|")
    plot_ideal(ax, f[keep], g, f3)
    try:
        at_edge = m.gain_db_at(f, 10 ** (db / 20), F_EDGE)
    except m.MeasureError as e:
        raise DatasheetError(f"{ac.folder / 'ac.raw'}: {e}") from None
    at_stop = g - ac.figures["atten_db"]
    ax.axvline(F_EDGE, color="0.45", ls="--", lw=0.9)
    ax.axvline(F_STOP, color="0.45", ls="--", lw=0.9)
    ax.plot([f3], [g - m.HALF_POWER_DB], "D", mfc="none", mec="C1", mew=1.6, ms=9,
            label=f"-3 dB: {f3:.1f} Hz")
    ax.plot([F_EDGE], [at_edge], "o", color="C2", ms=4, zorder=5,
            label=f"250 Hz: {at_edge:.2f} dB")
    ax.plot([F_STOP], [at_stop], "s", color="C3", ms=5, zorder=5,
            label=f"2.5 kHz: {at_stop:.1f} dB ({ac.figures['atten_db']:.1f} dB below 10 Hz)")
    # Inset: the pass band to just past the edge, where peaking and the -3 dB point show.
    band = (f >= F_REF * (1 - 1e-9)) & (f <= 2 * F_EDGE)
    ins = ax.inset_axes([0.08, 0.38, 0.42, 0.4])
    ins.semilogx(f[band], db[band], color="C0", lw=1.4)
    plot_ideal(ins, f[band], g, f3, label=False)
    ins.plot([f3], [g - m.HALF_POWER_DB], "D", mfc="none", mec="C1", mew=1.4, ms=7)
    ins.plot([F_EDGE], [at_edge], "o", color="C2", ms=4, zorder=5)
    ins.axhline(g - m.HALF_POWER_DB, color="C1", ls=":", lw=0.9)
    ins.axvline(F_EDGE, color="0.45", ls="--", lw=0.9)
    ins.set_xlim(F_REF, 2 * F_EDGE)
    ins.set_ylim(g - 6.0, g + max(1.0, ac.figures["peak_db"] + 0.5))
    ins.set_title(f"pass band (peaking {ac.figures['peak_db']:.2f} dB)", fontsize=8)
    ins.tick_params(labelsize=7)
    ins.grid(True, which="both", color="0.88", lw=0.5)
    ax.set_xlim(F_LO, F_HI)
    lo = max(float(np.min(db[keep])), g - 160.0)
    ax.set_ylim(10 * math.floor((lo - 5) / 10), 10 * math.ceil((g + 5) / 10))
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("|H| (dB)")
    ax.set_title(f"habgmc response, code {code}, {ac.corner} {ac.vdd:g} V {ac.temp:g} C "
                 f"({ac.netlist})")
    ax.grid(True, which="major", color="0.8", lw=0.7)
    ax.grid(True, which="minor", color="0.92", lw=0.5)
    ax.legend(loc="lower left", fontsize=9)
    save(fig, out)


def save(fig, out: Path) -> None:
    import matplotlib.pyplot as plt
    fig.tight_layout()
    tmp = out.with_name(out.name + ".tmp")
    fig.savefig(tmp, format="png", dpi=100)
    plt.close(fig)
    os.replace(tmp, out)


def plot_noise(f, a, b, noise: Run, code: int, out: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 4), dpi=100)
    ax.loglog(f, 1e9 * np.hypot(a, b), color="C0", lw=1.8,
              label=f"total: {noise.figures['vn_uvrms']:.1f} uVrms, 1-250 Hz")
    ax.loglog(f, 1e9 * a, color="C1", lw=1.0, ls="--",
              label=f"BSIM4 devices (.noise): {noise.figures['vn_bsim_uvrms']:.1f} uVrms")
    ax.loglog(f, 1e9 * b, color="C2", lw=1.0, ls=":",
              label=f"pseudo-resistor junctions: {noise.figures['vn_pr_uvrms']:.1f} uVrms")
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("Output noise density (nV/rtHz)")
    ax.set_title(f"habgmc output noise, code {code}, {noise.corner} {noise.vdd:g} V "
                 f"{noise.temp:g} C ({noise.netlist})", fontsize=10)
    ax.grid(True, which="both", color="0.88", lw=0.5)
    ax.legend(loc="lower left", fontsize=8)
    save(fig, out)


def fmt(v: float) -> str:
    return f"{v:.4g}"


def datasheet_md(code: int, runs: dict[str, Run], commit: str, plots: dict[str, str],
                 trim: tuple[Run, list[float]], ports: list[str], thd, t_fset: float) -> str:
    ac = runs["ac"]
    lines = [
        f"Generated by tools/datasheet.py from `make datasheet CODE={code}`: do not edit by hand.",
        "",
        f"# habgmc datasheet: trim code {code}, typical corner",
        "",
        "Fully differential fifth-order Butterworth anti-alias low-pass filter, 250 Hz, on SKY130. "
        f"Each figure is from its bench's run at trim code {code}, corner {ac.corner} "
        f"({ac.vdd:g} V, {ac.temp:g} C), the ADC's sampling capacitors in track; "
        "each row names the run and its netlist (the drawn core extracted from its layout in all "
        "five OTAs, the other blocks as schematics).",
        "",
        *TABLE_HEAD,
        *figure_rows(runs, {**FIGURES, "model": MODEL_FIGURES}, commit),
    ]
    noise = runs["noise"]
    mod = runs["model"]
    table, one = thd
    t_run, f3 = trim
    lines += [
        "",
        "The output noise is sqrt(BSIM4^2 + pseudo-resistor^2): .noise leaves out the junction "
        "noise of the pseudo-resistors, which the noise bench adds (habgmc design review, R7).",
        "",
        "## Response",
        "",
        f"![Differential response at code {code}]({plots['response']})",
        "",
        "`H = (v(outp) - v(outn)) / (v(psp) - v(psn))`, 1 Hz to 10 kHz: the 250 Hz band edge, "
        "the 2.5 kHz attenuation mark and the -3 dB point; the inset is the pass band. "
        f"Run: ac, {ac.corner}, code {code}, {ac.netlist}, commit {commit}.",
        "",
        "## Noise spectrum",
        "",
        f"![Output noise density at code {code}]({plots['noise']})",
        "",
        "Differential output noise density from .noise (BSIM4 devices and the kit's diodes) and "
        "the pseudo-resistors' junction shot noise that the noise bench adds, 1 to 250 Hz. "
        f"Run: noise, {noise.corner}, code {code}, {noise.netlist}, commit {commit}.",
        "",
        "## THD against amplitude (model)",
        "",
        f"![THD against input amplitude at code {code}]({plots['thd']})",
        "",
        "The ladder model (doc/model.md) fitted by the model bench at "
        f"{mod.corner}, code {code}, on the {mod.netlist[len('model fitted on '):]} (commit "
        f"{commit}); not the transistors. Input: the preamplifier's differential source voltage, "
        "a sine; THD of the differential output, harmonics 2 to 9. Each curve ends where a node's "
        "swing or an OTA's loop error would leave the range that the block bench swept.",
        "",
        "| Tone | THD at 100 mVpp (%) | Amplitude of 1 % THD (mVpp) |",
        "|---|---|---|",
    ]
    for f in sorted(table):
        amps, thd_pct = table[f]
        at100 = float(np.exp(np.interp(np.log(0.05), np.log(amps), np.log(thd_pct))))
        a1 = f"{2e3 * one[f]:.0f}" if one[f] else "not reached in the swept range"
        lines.append(f"| {f:g} Hz | {at100:.3g} | {a1} |")
    lines += [
        "",
        "In the pass band each OTA's loop error grows with frequency (it drives the integrating "
        "capacitor: e = w C V / G), so THD rises from 10 Hz to the band edge; the thd row is taken "
        "at 10 Hz. The model's noise is the BSIM4 devices' only (no junction noise), so dr_db "
        "reads a little high where the junctions count (ff_hot).",
        "",
        "## Trim",
        "",
        f"f-3dB at each code, {t_run.corner}, 27 C, 1.8 V (run: trim, {t_run.netlist}, commit "
        f"{commit}). The trim search picks the code nearest {TRIM_TARGET_HZ:g} Hz: code "
        f"{t_run.code:g} at this corner.",
        "",
        "| Code | T3 T2 T1 T0 | f-3dB (Hz) | Step (%) |",
        "|---|---|---|---|",
    ]
    for c, f in enumerate(f3):
        step = "" if c == 0 else f"{100 * (f / f3[c - 1] - 1):+.2f}"
        mark = " (chosen)" if c == int(t_run.code) else ""
        lines.append(f"| {c}{mark} | {c >> 3 & 1} {c >> 2 & 1} {c >> 1 & 1} {c & 1} | "
                     f"{f:.1f} | {step} |")
    lines += [
        "",
        "## Pins",
        "",
        "Ports of `.subckt habgmc` (netlist/habgmc.sp), in order.",
        "",
        "| Pin | Kind | Connects to |",
        "|---|---|---|",
    ]
    table = pins(t_fset)
    for name, kind, what in table:
        lines.append(f"| {name} | {kind} | {what} |")
    if [p for p, _, _ in table] != ports:
        raise DatasheetError("the pin table is not the port list of .subckt habgmc: "
                             + " ".join(ports))
    lines += ["", LOAD]
    lines += timing_section(t_fset, runs["wake"], commit)
    lines += pd_wake_section(runs, commit)
    return "\n".join(lines)


def build(code: int, dirs: dict[str, Path], out: Path,
          blocker: Path = BLOCKER_SWEEP, fset_deck: Path = FSET_DECK) -> tuple[Path, ...]:
    if not 0 <= code <= CODE_MAX:
        raise DatasheetError(f"code {code} is outside 0..{CODE_MAX} (four trim pins)")
    blocker_lines = blocker_section(blocker, code)
    for bench in ("ac", "power", "noise", "trim", "model", "pd", "wake"):
        if dirs.get(bench) is None:
            raise DatasheetError(f"no {bench} run: give its spec folder with --{bench}")
    t_fset = fset_length_s(fset_deck)
    runs = {bench: read_run(dirs[bench], bench, code) for bench in [*PD_WAKE_FIGURES, *FIGURES]}
    check_wake_fset(runs["wake"], t_fset)
    f, db = read_response(runs["ac"])
    fn, a, b = read_spectrum(runs["noise"])
    trim = read_trim(dirs["trim"])
    runs["model"], jpath = read_model(dirs["model"], code)
    thd = thd_curves(jpath, runs["model"])
    ports = read_pins(ROOT / "netlist" / "habgmc.sp")
    commit = git_commit()
    if not out.is_dir():
        raise DatasheetError(f"{out}: no such folder for the datasheet")
    plots = {"response": f"response_code{code}.png", "noise": f"noise_code{code}.png",
             "thd": f"thd_code{code}.png"}
    text = datasheet_md(code, runs, commit, plots, trim, ports, thd, t_fset) + \
        "\n".join(blocker_lines)
    md = out / "datasheet.md"
    plot_response(f, db, runs["ac"], code, out / plots["response"])
    plot_noise(fn, a, b, runs["noise"], code, out / plots["noise"])
    import thd_sweep
    tmp_png = out / (plots["thd"] + ".tmp.png")
    thd_sweep.write_plot(tmp_png, runs["model"].corner, *thd, code=code)
    os.replace(tmp_png, out / plots["thd"])
    tmp = md.with_name(md.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, md)
    return (md, *(out / p for p in plots.values()))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--code", type=int, required=True, help="trim code of the runs")
    ap.add_argument("--ac", type=Path, required=True, help="spec folder of the ac run")
    ap.add_argument("--power", type=Path, required=True, help="spec folder of the power run")
    ap.add_argument("--noise", type=Path, required=True, help="spec folder of the noise run")
    ap.add_argument("--trim", type=Path, required=True, help="spec folder of the trim run")
    ap.add_argument("--model", type=Path, required=True, help="spec folder of the model run")
    # pd and wake are checked in build(), after the blocker sweep, with the same message style
    ap.add_argument("--pd", type=Path, help="spec folder of the pd run (power-down)")
    ap.add_argument("--wake", type=Path, help="spec folder of the wake run")
    ap.add_argument("--out", type=Path, required=True, help="folder for datasheet.md and plots")
    ap.add_argument("--blocker", type=Path, default=BLOCKER_SWEEP,
                    help="the blocker sweep's document (make blocker-sweep)")
    a = ap.parse_args(argv)
    try:
        written = build(a.code, {"ac": a.ac, "power": a.power, "noise": a.noise,
                                 "trim": a.trim, "model": a.model, "pd": a.pd, "wake": a.wake},
                        a.out, a.blocker)
    except DatasheetError as e:
        print(f"datasheet: error: {e}", file=sys.stderr)
        return 1
    print("datasheet: wrote " + ", ".join(str(p) for p in written))
    return 0


if __name__ == "__main__":
    sys.exit(main())
