"""The overload bench's post (benches/post/overload.py) on synthetic runs with known answers."""

from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post" / "overload.py"
VDD, VCM = 1.8, 1.18
STEP = 50e-6
T_END = 134e-3
FSET_HIGH = ((0.0, 1e-3), (22e-3, 32e-3), (93e-3, 103e-3))
OVL_A, OVL_B = (11e-3, 21e-3), (63e-3, 73e-3)


def inside(t, span):
    return (t >= span[0]) & (t < span[1])


def write_run(folder: Path, *, gain=0.99, offset=1e-3, kick=50e-3, tau=1e-3, t_end=T_END,
              rail_b=(VDD, 0.0), fset_high=FSET_HIGH):
    """overload.raw (ASCII, as ngspice writes it) of a filter that follows the source with
    `gain` and `offset`, and after each FSET falls carries a `kick` that decays with `tau`."""
    t = np.arange(0.0, t_end + STEP / 2, STEP)
    a, b = inside(t, OVL_A), inside(t, OVL_B)
    pdiff = 0.05 * np.cos(2 * math.pi * 50 * t)
    pdiff[a | b] = 0.0
    pdiff[b] = VDD
    inp, inn = VCM + pdiff / 2, VCM - pdiff / 2
    inp[a], inn[a] = 0.0, 0.0
    inp[b], inn[b] = rail_b
    fset = np.zeros_like(t)
    for span in fset_high:
        fset[inside(t, span)] = VDD
    y = gain * pdiff + offset
    for _, fall in fset_high[1:]:
        after = t >= fall
        y[after] += kick * np.exp(-(t[after] - fall) / tau)
    vecs = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(outp)": 0.8 + y / 2,
            "v(outn)": 0.8 - y / 2, "v(fset)": fset, "v(pdiff)": pdiff, "v(inp)": inp,
            "v(inn)": inn}
    names = list(vecs)
    lines = ["Title: overload case", "Date: Thu Jan  1 00:00:00  1970",
             "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {t.size}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{'time' if n == 'time' else 'voltage'}" for i, n in enumerate(names)]
    lines.append("Values:")
    for i in range(t.size):
        lines.append(f" {i}\t{vecs[names[0]][i]:.15e}")
        lines += [f"\t{vecs[n][i]:.15e}" for n in names[1:]]
    (folder / "overload.raw").write_text("\n".join(lines) + "\n")


def run_post(folder: Path):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    p = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                       text=True, check=False)
    figs = {}
    for line in p.stdout.splitlines():
        k, _, v = line.partition(" = ")
        figs[k] = float(v)
    return p.returncode, figs, p.stderr


def test_known_answer(tmp_path):
    write_run(tmp_path)
    rc, figs, err = run_post(tmp_path)
    assert rc == 0, err
    assert figs["offset_mv"] == pytest.approx(1.0, abs=1e-3)
    assert figs["gain_db"] == pytest.approx(20 * math.log10(0.99), abs=1e-4)
    # the output leaves the +-5 mV band about the tone when 1 mV + 50 mV e^(-t/tau) < 5 mV
    assert figs["t_rec_ms"] == pytest.approx(math.log(50 / 4), abs=STEP * 1e3)
    assert figs["t_rec_cm_ms"] == pytest.approx(figs["t_rec_dm_ms"], abs=STEP * 1e3)


def test_not_back_in_band_fails(tmp_path):
    write_run(tmp_path, offset=6e-3)
    rc, figs, err = run_post(tmp_path)
    assert rc == 1 and "outside +-5 mV" in err and not figs


def test_run_cut_short_fails(tmp_path):
    write_run(tmp_path, t_end=131e-3)
    rc, figs, err = run_post(tmp_path)
    assert rc == 1 and "before the last window's end" in err and not figs


def test_pins_not_at_the_rails_fails(tmp_path):
    write_run(tmp_path, rail_b=(VDD - 0.3, 0.0))
    rc, figs, err = run_post(tmp_path)
    assert rc == 1 and "event dm" in err and not figs


def test_fset_missing_fails(tmp_path):
    write_run(tmp_path, fset_high=FSET_HIGH[:2])
    rc, figs, err = run_post(tmp_path)
    assert rc == 1 and "FSET rises 1 and falls 2 times" in err and not figs


def test_fset_short_fails(tmp_path):
    write_run(tmp_path, fset_high=FSET_HIGH[:2] + ((93e-3, 98e-3),))
    rc, figs, err = run_post(tmp_path)
    assert rc == 1 and "not the stated 10 ms" in err and not figs


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "overload.raw").write_bytes(b"\x00garbage" * 40)
    rc, figs, err = run_post(tmp_path)
    assert rc == 1 and not figs
