"""The 2.5 kHz tone that costs 0.1 dB of 50 Hz gain (make blocker-sweep).

Runs the blocker bench (benches/blocker.sp) at tt and trim code CODE at a handful of tone
amplitudes, each in its own run folder (signoff sim ... --at blocker_vpp=A --out DIR), at most
--jobs side by side; reads each run's figures from its post.log, interpolates the amplitude whose
loss is 0.1 dB, and writes doc/blocker_sweep.md (generated: the table, the figure, the runs and
the commit). A failed run, a missing or malformed figure, or a loss that the amplitudes do not
bracket: a message on stderr, exit status 1, and nothing is written.
"""

from __future__ import annotations

import argparse
import csv
import datetime as dt
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CORNER = "tt"
AMPLITUDES = (0.2, 0.3, 0.4, 0.5, 0.7, 1.0)   # differential Vpp of the 2.5 kHz tone
TARGET_DB = 0.1
JOBS_MAX = 4                  # at most four runs side by side (one ngspice thread each)
TONE_REL = 1e-2               # the tone measured at the source against the one asked for
FIGURES = ("gain_db", "gain_clean_db", "loss_db", "blocker_mvpp")
DOC_NAME = "blocker_sweep.md"
FIGURE_LINE = re.compile(r"^Tone amplitude of ([0-9.]+) dB loss: ([0-9.eE+-]+) mVpp")
_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


class SweepError(RuntimeError):
    """A run failed, a figure is missing or malformed, or the losses do not bracket the target."""


@dataclass
class Point:
    vpp: float                 # the tone asked for (--at blocker_vpp), V differential
    figures: dict[str, float]  # the bench's post.log
    folder: str                # the run folder, relative to the project's root


# ---------------------------------------------------------------- the figure

def loss_amplitude(vpp, loss_db, target_db: float = TARGET_DB) -> float:
    """The tone amplitude whose loss is target_db, interpolated linearly against the amplitude
    squared between the two points that bracket it (a cubic compression loses gain as the
    tone's amplitude squared, so this is exact for that law).

    vpp must be positive and strictly increasing, loss_db finite, target_db positive; the losses
    must cross target_db exactly once (from below to at or above it): no extrapolation, and a
    loss that falls back below the target after crossing it is an error.
    """
    a = [float(v) for v in vpp]
    d = [float(v) for v in loss_db]
    if len(a) != len(d):
        raise SweepError(f"{len(a)} amplitudes against {len(d)} losses")
    if len(a) < 2:
        raise SweepError(f"{len(a)} point(s): the interpolation needs at least two")
    if not (math.isfinite(target_db) and target_db > 0):
        raise SweepError(f"target loss {target_db!r} dB must be positive")
    for k, (x, y) in enumerate(zip(a, d)):
        if not (math.isfinite(x) and x > 0):
            raise SweepError(f"amplitude {k} ({x!r}) is not a positive number")
        if not math.isfinite(y):
            raise SweepError(f"loss {k} at {1e3 * x:g} mVpp is not finite ({y!r})")
    for k in range(1, len(a)):
        if not a[k] > a[k - 1]:
            raise SweepError(f"amplitudes not strictly increasing at {k} "
                             f"({1e3 * a[k - 1]:g} -> {1e3 * a[k]:g} mVpp)")
    above = [y >= target_db for y in d]
    ups = [k for k in range(1, len(a)) if above[k] and not above[k - 1]]
    downs = [k for k in range(1, len(a)) if above[k - 1] and not above[k]]
    if above[0]:
        raise SweepError(f"the smallest tone, {1e3 * a[0]:g} mVpp, already loses {d[0]:.4g} dB "
                         f">= {target_db:g} dB: add smaller amplitudes")
    if not ups:
        raise SweepError(f"the largest tone, {1e3 * a[-1]:g} mVpp, loses {d[-1]:.4g} dB "
                         f"< {target_db:g} dB: add larger amplitudes")
    if len(ups) > 1 or downs:
        raise SweepError("the loss crosses " + f"{target_db:g} dB more than once: "
                         + ", ".join(f"{1e3 * x:g} mVpp {y:.4g} dB" for x, y in zip(a, d)))
    k = ups[0]
    x0, x1, y0, y1 = a[k - 1] ** 2, a[k] ** 2, d[k - 1], d[k]
    return math.sqrt(x0 + (target_db - y0) * (x1 - x0) / (y1 - y0))


# ---------------------------------------------------------------- the runs

def parse_post_log(path: Path) -> dict[str, float]:
    """The bench's figures from its post.log: every line `name = number`, each of FIGURES there."""
    if not path.is_file():
        raise SweepError(f"{path}: no post.log (did the bench's post script run?)")
    figures: dict[str, float] = {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        hit = _LINE.match(text)
        if hit is None:
            raise SweepError(f"{path}:{n}: not a 'name = value' line: {text!r}")
        try:
            value = float(hit.group(2))
        except ValueError:
            raise SweepError(f"{path}:{n}: {hit.group(1)}: {hit.group(2)!r} is not a number"
                             ) from None
        if not math.isfinite(value):
            raise SweepError(f"{path}:{n}: {hit.group(1)} is not finite")
        figures[hit.group(1)] = value
    missing = [k for k in FIGURES if k not in figures]
    if missing:
        raise SweepError(f"{path}: missing figure(s) {', '.join(missing)}")
    return figures


def run_one(config: str, vpp: float, code: int, out: Path) -> Point:
    """One run of the blocker bench at CORNER, in its own folder `out`."""
    cmd = ["signoff", "sim", config, "blocker", "--corner", CORNER, "--at", f"blocker_vpp={vpp:g}",
           "--at", f"code={code}", "--out", str(out)]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    tail = " | ".join((r.stdout + r.stderr).strip().splitlines()[-4:])
    spec = out / "spec"
    values = spec / "values.csv"
    if not values.is_file():
        raise SweepError(f"blocker at {1e3 * vpp:g} mVpp: no {values} (exit {r.returncode}): "
                         + tail)
    with values.open(newline="") as fh:
        wheres = {(row.get("where") or "").strip() for row in csv.DictReader(fh)}
    if len(wheres) != 1:
        raise SweepError(f"{values}: expected one run, found {sorted(wheres)}")
    where = wheres.pop()
    words = where.split()
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    if words[:1] != [CORNER] or float(params.get("blocker_vpp", "nan")) != vpp \
            or float(params.get("code", "nan")) != code:
        raise SweepError(f"{values}: run '{where}' is not {CORNER} at blocker_vpp={vpp:g}, "
                         f"code={code}")
    folder = spec / "blocker" / where.replace(" ", "_").replace("=", "_")
    # a missed row is not a failed run (the large tones may leave the blocker row's band): the
    # run's own figures decide, and a failed run leaves none
    try:
        figures = parse_post_log(folder / "post.log")
    except SweepError as e:
        raise SweepError(f"{e} (signoff: {tail})") from None
    got = figures["blocker_mvpp"]
    if abs(got - 1e3 * vpp) > TONE_REL * 1e3 * vpp:
        raise SweepError(f"{folder}: the source's tone is {got:.4g} mVpp, asked {1e3 * vpp:g}")
    return Point(vpp, figures, str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT)
                 else str(folder))


def netlist_label(folder: Path) -> str:
    """Which cells the run simulated extracted (cells.spice names them), as the datasheet says."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise SweepError(f"{path}: no cells.spice")
    drawn = re.findall(r"^\*\s*(\w+), extracted by Magic\s*$", path.read_text(errors="replace"),
                       flags=re.M)
    return ("extracted " + ", ".join(drawn) + ", other blocks schematic") if drawn else "schematic"


# ---------------------------------------------------------------- the document

def write_doc(path: Path, points: list[Point], a01: float, code: int, commit: str, when: str,
              netlist: str) -> None:
    rows = [
        "# A large tone out of band: the 2.5 kHz tone that costs 0.1 dB (blocker sweep)",
        "",
        f"Generated by tools/blocker_sweep.py (`make blocker-sweep CODE={code}`) on {when}, at "
        f"commit {commit}: do not edit by hand. Each row is one run of the blocker bench "
        f"(benches/blocker.sp, doc/benches.md) at {CORNER} (1.8 V, 27 C), trim code {code}, "
        f"{netlist}: `signoff sim signoff/habgmc.toml blocker --corner {CORNER} --at "
        f"blocker_vpp=A --at code={code}`, each in its own run folder. The tone is a 2.5 kHz sine, "
        "differential, from the preamplifier's 1 MOhm per side beside the 100 mVpp 50 Hz tone; "
        "the gain is the 50 Hz gain from the ADC's held samples, with the tone and, in a second "
        "transient of the same deck, without it; the loss is their difference.",
        "",
        "| Tone (mVpp) | Tone at the source (mVpp) | 50 Hz gain with it (dB) | "
        "without it (dB) | Loss (dB) | Run folder |",
        "|---:|---:|---:|---:|---:|---|",
    ]
    for p in points:
        f = p.figures
        rows.append(f"| {1e3 * p.vpp:g} | {f['blocker_mvpp']:.5g} | {f['gain_db']:.5f} | "
                    f"{f['gain_clean_db']:.5f} | {f['loss_db']:.5f} | {p.folder} |")
    rows += [
        "",
        f"Tone amplitude of {TARGET_DB:g} dB loss: {1e3 * a01:.1f} mVpp (differential, 2.5 kHz; "
        "the loss interpolated linearly against the tone's amplitude squared between the two "
        "runs that bracket it).",
        "",
    ]
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text("\n".join(rows))
    tmp.replace(path)


def read_doc(path: Path) -> tuple[list[tuple[float, float]], float, int, str, str]:
    """The sweep back from its document: [(vpp, loss_db)], the stated amplitude of 0.1 dB loss
    (V), the code, the commit and the netlist. The amplitude is interpolated again from the table
    and must agree with the stated one to its printed precision: a malformed or hand-edited file
    is an error, not a figure."""
    if not path.is_file():
        raise SweepError(f"{path}: no blocker sweep (run `make blocker-sweep`)")
    text = path.read_text(errors="replace")
    head = re.search(r"`make blocker-sweep CODE=(\d+)`\) on [0-9-]+, at commit (\S+): ", text)
    net = re.search(r"trim code \d+, (.+?): `signoff sim", text)
    if head is None or net is None:
        raise SweepError(f"{path}: no generator line naming the code, the commit and the netlist")
    points, stated = [], None
    for n, line in enumerate(text.splitlines(), 1):
        if re.match(r"^\| [0-9]", line):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cells) != 6:
                raise SweepError(f"{path}:{n}: a table row of {len(cells)} cells, expected 6")
            try:
                nums = [float(c) for c in cells[:5]]
            except ValueError:
                raise SweepError(f"{path}:{n}: not a number in {line.strip()!r}") from None
            points.append((nums[0] * 1e-3, nums[4]))
        hit = FIGURE_LINE.match(line)
        if hit:
            if stated is not None:
                raise SweepError(f"{path}:{n}: the figure is stated twice")
            if float(hit.group(1)) != TARGET_DB:
                raise SweepError(f"{path}:{n}: the figure is at {hit.group(1)} dB, "
                                 f"not {TARGET_DB:g}")
            try:
                stated = float(hit.group(2)) * 1e-3
            except ValueError:
                raise SweepError(f"{path}:{n}: {hit.group(2)!r} is not a number") from None
    if stated is None:
        raise SweepError(f"{path}: no line 'Tone amplitude of {TARGET_DB:g} dB loss: ... mVpp'")
    again = loss_amplitude([p[0] for p in points], [p[1] for p in points])
    if abs(1e3 * again - 1e3 * stated) > 0.05 + 1e-9:
        raise SweepError(f"{path}: the table gives {1e3 * again:.2f} mVpp, the file states "
                         f"{1e3 * stated:.1f} mVpp")
    return points, stated, int(head.group(1)), head.group(2), net.group(1)


# ---------------------------------------------------------------- main

def commit() -> str:
    def git(*args):
        r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return r.stdout.strip() if r.returncode == 0 else ""
    c = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                f":(exclude)doc/{DOC_NAME}")
    return c + ("+changes" if dirty else "")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--code", type=int, default=8)
    ap.add_argument("--jobs", type=int, default=JOBS_MAX, help=f"runs side by side (1..{JOBS_MAX})")
    ap.add_argument("--amplitudes", default=",".join(f"{a:g}" for a in AMPLITUDES),
                    help="tone amplitudes, V differential peak to peak, comma separated")
    ap.add_argument("--config", default="signoff/habgmc.toml")
    ap.add_argument("--doc", type=Path, default=ROOT / "doc")
    a = ap.parse_args(argv)
    try:
        if not 1 <= a.jobs <= JOBS_MAX:
            raise SweepError(f"--jobs {a.jobs}: between 1 and {JOBS_MAX}")
        try:
            vpps = sorted(float(v) for v in a.amplitudes.split(","))
        except ValueError:
            raise SweepError(f"--amplitudes {a.amplitudes!r}: not a list of numbers") from None
        at = commit()
        when = dt.date.today().isoformat()
        base = ROOT / "build" / "blocker-sweep"
        outs = [base / f"vpp_{v:g}" for v in vpps]
        with ThreadPoolExecutor(max_workers=a.jobs) as pool:
            futures = [pool.submit(run_one, a.config, v, a.code, o) for v, o in zip(vpps, outs)]
            points = [f.result() for f in futures]
        a01 = loss_amplitude([p.vpp for p in points], [p.figures["loss_db"] for p in points])
        net = netlist_label(ROOT / points[0].folder)
        write_doc(a.doc / DOC_NAME, points, a01, a.code, at, when, net)
    except (SweepError, OSError) as e:
        print(f"blocker_sweep: error: {e}", file=sys.stderr)
        return 1
    print(f"blocker_sweep: {CORNER}, code {a.code}: {TARGET_DB:g} dB loss at {1e3 * a01:.1f} mVpp; "
          f"wrote {a.doc / DOC_NAME}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
