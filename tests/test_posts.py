"""Known answers through the benches' own post scripts (ac, thd, ripple), from raw files.

Each case in tests/cases/post/ (written by tests/cases/make_post_cases.py) is copied into a run
folder under the name the post script reads; the script runs as the sign-off runs it (SIGNOFF_DIR
set, from the project's root). A good file must give its known answer; a damaged one must end the
script with exit status 1, a message on stderr and no figure.
"""

from __future__ import annotations

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "tests" / "cases" / "post"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_post(tmp_path: Path, script: str, files: dict[str, str]):
    """Run benches/post/<script>.py on the named cases; (exit status, figures, stderr)."""
    for run_name, case in files.items():
        shutil.copy(POST / case, tmp_path / run_name)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / f"{script}.py")],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in r.stdout.splitlines():
        m = FIGURE.match(line.strip())
        assert m, f"unparsed line from {script}.py: {line!r}"
        figures[m.group(1)] = float(m.group(2))
    return r.returncode, figures, r.stderr


def test_ac_butterworth(tmp_path):
    rc, fig, err = run_post(tmp_path, "ac", {"ac.raw": "ac_butter5.rawcase"})
    assert rc == 0, err
    # 50 points a decade, as the ac bench sweeps: linear interpolation between them costs 0.05 %
    assert fig["f3db_hz"] == pytest.approx(250.0, rel=1e-3)
    assert fig["gain_db"] == pytest.approx(0.0, abs=1e-9)
    assert fig["atten_db"] == pytest.approx(10 * math.log10(1 + 1e10), abs=0.01)
    assert fig["peak_db"] == pytest.approx(0.0, abs=1e-9)      # Butterworth: no peaking
    assert fig["alias_db"] == pytest.approx(10 * math.log10(1 + 3.0 ** 10), abs=0.01)  # 750 Hz
    # the ideal itself: no shortfall from 2 to 4 times f-3dB (its f-3dB found within 0.05 %),
    # and its least attenuation from 2.5 kHz to 100 kHz is at 2.5 kHz
    assert fig["shortfall_db"] == pytest.approx(0.0, abs=0.05)
    assert fig["atten_deep_db"] == pytest.approx(10 * math.log10(1 + 1e10), abs=0.01)


def test_thd_tone(tmp_path):
    rc, fig, err = run_post(tmp_path, "thd", {"thd.raw": "thd_tone.rawcase"})
    assert rc == 0, err
    assert fig["thd_pct"] == pytest.approx(100 * math.hypot(0.003, 0.004), rel=1e-3)


def test_ripple_shift(tmp_path):
    rc, fig, err = run_post(tmp_path, "ripple", {"ripple_with.raw": "ripple_with.rawcase",
                                                 "ripple_without.raw": "ripple_without.rawcase"})
    assert rc == 0, err
    assert fig["shift_uv"] == pytest.approx(150.0, abs=0.5)
    assert fig["inband_uv"] == pytest.approx(150.0, abs=0.5)


@pytest.mark.parametrize("script, files, message", [
    ("ac", {"ac.raw": "ac_truncated.rawcase"}, "binary block truncated"),
    ("thd", {"thd.raw": "thd_garbled.rawcase"}, "data continue after plot"),
    ("ripple", {"ripple_with.raw": "ripple_short.rawcase",
                "ripple_without.raw": "ripple_without.rawcase"}, "binary block truncated"),
    ("ripple", {"ripple_with.raw": "ripple_with.rawcase"}, "cannot read raw file"),
], ids=["ac-truncated", "thd-garbled", "ripple-short", "ripple-missing"])
def test_damaged_raw_fails(tmp_path, script, files, message):
    rc, fig, err = run_post(tmp_path, script, files)
    assert rc == 1
    assert fig == {}
    assert message in err


def test_post_cases_are_reproduced_by_generator(tmp_path):
    spec = importlib.util.spec_from_file_location(
        "make_post_cases", ROOT / "tests" / "cases" / "make_post_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    assert mod.main(["make_post_cases.py", str(tmp_path)]) == 0
    made = sorted(p.name for p in tmp_path.iterdir())
    assert made == sorted(p.name for p in POST.iterdir())
    for name in made:
        assert (tmp_path / name).read_bytes() == (POST / name).read_bytes(), name
