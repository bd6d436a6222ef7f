"""The blocker bench's figures: its post script on synthetic raw files with known gains, the
interpolation of the 0.1 dB tone (tools/blocker_sweep.py), its document read back, and the
datasheet's section. Good inputs give their known answers; bad ones must raise or exit 1."""

from __future__ import annotations

import importlib.util
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import blocker_sweep as bs  # noqa: E402


def _load(name: str, path: Path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod                # datasheet's dataclass looks itself up there
    spec.loader.exec_module(mod)
    return mod


mc = _load("make_cases", ROOT / "tests" / "cases" / "make_cases.py")
ds = _load("datasheet", ROOT / "tools" / "datasheet.py")

# ---------------------------------------------------------------- the post script

A_SIG, F_SIG, F_BLK = 0.05, 50.0, 2500.0
G_TONE, G_CLEAN = 0.9, 0.95       # 50 Hz gains of the two synthetic transients
BLK_VPP = 0.5


def tran(gain: float, blk_vpp: float, seed: int, out_blk: float = 1e-3) -> dict:
    """The deck's vectors from 20.9 to 42.1 ms (the post's window is 22 to 42 ms) on a jittered
    axis: source = 50 Hz + 2.5 kHz tone, both from t = 2 ms; the held output is gain times the
    50 Hz tone, a 1 mV offset and out_blk of the 2.5 kHz tone."""
    rng = random.Random(seed)
    t, times = 20.9e-3, []
    while t < 42.1e-3:
        times.append(t)
        t += 10e-6 * rng.uniform(0.4, 1.6)
    # the read instants are points of the axis, as ngspice's steps are short after each
    # sampling edge (a breakpoint); between points the post interpolates linearly
    times = sorted(set(times) | {(k + 0.5) * 1e-3 + 10e-9 + 2e-6 for k in range(21, 42)})
    rows = []
    for t in times:
        s = A_SIG * math.sin(2 * math.pi * F_SIG * (t - 2e-3))
        b = blk_vpp / 2 * math.sin(2 * math.pi * F_BLK * (t - 2e-3))
        y = gain * s + 1e-3 + out_blk * b
        rows.append([t, 0.8 + y / 2, 0.8 - y / 2, s + b])
    return {"title": "blocker case", "name": "Transient Analysis", "complex": False,
            "vars": [("time", "time"), ("v(sp)", "voltage"), ("v(sn)", "voltage"),
                     ("v(pdiff)", "voltage")], "rows": rows}


def run_post(tmp_path: Path, files: dict[str, bytes]):
    for name, data in files.items():
        (tmp_path / name).write_bytes(data)
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "blocker.py")], cwd=ROOT,
                       env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True,
                       text=True, timeout=120)
    figures = {}
    for line in r.stdout.splitlines():
        hit = re.match(r"^(\w+) = (\S+)$", line.strip())
        assert hit, f"unparsed line from blocker.py: {line!r}"
        figures[hit.group(1)] = float(hit.group(2))
    return r.returncode, figures, r.stderr


def good_files() -> dict[str, bytes]:
    return {"blocker.raw": mc.binary_file(tran(G_TONE, BLK_VPP, 1)),
            "blocker_clean.raw": mc.binary_file(tran(G_CLEAN, 0.0, 2))}


def test_post_known_gains(tmp_path):
    rc, fig, err = run_post(tmp_path, good_files())
    assert rc == 0, err
    assert fig["gain_db"] == pytest.approx(20 * math.log10(G_TONE), abs=1e-4)
    assert fig["gain_clean_db"] == pytest.approx(20 * math.log10(G_CLEAN), abs=1e-4)
    assert fig["loss_db"] == pytest.approx(20 * math.log10(G_CLEAN / G_TONE), abs=1e-4)
    assert fig["blocker_mvpp"] == pytest.approx(1e3 * BLK_VPP, rel=1e-4)


def test_post_fails_when_clean_run_keeps_the_tone(tmp_path):
    files = good_files()
    files["blocker_clean.raw"] = mc.binary_file(tran(G_CLEAN, BLK_VPP, 2))
    rc, fig, err = run_post(tmp_path, files)
    assert rc == 1 and fig == {}
    assert "did not switch the tone off" in err


@pytest.mark.parametrize("damage, message", [
    (lambda f: f.pop("blocker_clean.raw"), "cannot read raw file"),
    (lambda f: f.update({"blocker.raw": f["blocker.raw"][:-100]}), "binary block truncated"),
    (lambda f: f.update({"blocker.raw": mc.binary_file(
        {**tran(G_TONE, BLK_VPP, 1), "vars": [("time", "time"), ("v(sp)", "voltage"),
                                             ("v(sn)", "voltage"), ("v(pd)", "voltage")]})}),
     "v(pdiff)"),
], ids=["clean-missing", "truncated", "no-source-vector"])
def test_post_bad_raw_fails(tmp_path, damage, message):
    files = good_files()
    damage(files)
    rc, fig, err = run_post(tmp_path, files)
    assert rc == 1 and fig == {}
    assert message in err


# ---------------------------------------------------------------- the interpolation

AMPS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.7]


def test_loss_amplitude_square_law():
    # loss = 0.4 dB/V^2 * A^2: 0.1 dB at 0.5 V, whichever bracket holds it
    assert bs.loss_amplitude(AMPS, [0.4 * a * a for a in AMPS]) == pytest.approx(0.5, rel=1e-12)
    assert bs.loss_amplitude(AMPS, [1.6 * a * a for a in AMPS]) == pytest.approx(0.25, rel=1e-12)


def test_loss_amplitude_between_points():
    # 0.05 dB at 0.3 V, 0.15 dB at 0.4 V: halfway in A^2, sqrt((0.09 + 0.16) / 2)
    assert bs.loss_amplitude([0.3, 0.4], [0.05, 0.15]) == pytest.approx(math.sqrt(0.125))
    # a negative loss below the bracket is allowed; a point exactly at the target is it
    assert bs.loss_amplitude([0.1, 0.3, 0.4], [-0.01, 0.1, 0.2]) == pytest.approx(0.3)


@pytest.mark.parametrize("vpp, loss, message", [
    ([0.3], [0.2], "at least two"),
    ([0.3, 0.4], [0.05], "against"),
    ([0.3, 0.3], [0.05, 0.15], "not strictly increasing"),
    ([0.4, 0.3], [0.05, 0.15], "not strictly increasing"),
    ([0.0, 0.3], [0.0, 0.15], "not a positive number"),
    ([-0.1, 0.3], [0.0, 0.15], "not a positive number"),
    ([0.2, 0.3], [float("nan"), 0.15], "not finite"),
    ([0.2, 0.3], [0.01, 0.05], "add larger amplitudes"),
    ([0.2, 0.3], [0.12, 0.2], "add smaller amplitudes"),
    ([0.2, 0.3, 0.4, 0.5], [0.05, 0.12, 0.08, 0.2], "more than once"),
])
def test_loss_amplitude_bad_inputs(vpp, loss, message):
    with pytest.raises(bs.SweepError, match=message):
        bs.loss_amplitude(vpp, loss)


def test_loss_amplitude_bad_target():
    with pytest.raises(bs.SweepError, match="must be positive"):
        bs.loss_amplitude([0.2, 0.3], [0.05, 0.15], target_db=0.0)


# ---------------------------------------------------------------- the document

def points(k: float = 0.4) -> list:
    return [bs.Point(a, {"gain_db": -0.05 - k * a * a, "gain_clean_db": -0.05,
                         "loss_db": k * a * a, "blocker_mvpp": 1e3 * a},
                     f"build/blocker-sweep/vpp_{a:g}/spec/blocker/run") for a in AMPS]


def write(tmp_path: Path, code: int = 8) -> Path:
    p = points()
    a01 = bs.loss_amplitude([q.vpp for q in p], [q.figures["loss_db"] for q in p])
    bs.write_doc(tmp_path / bs.DOC_NAME, p, a01, code, "abc1234", "2026-12-24",
                 "extracted mibd_ota, other blocks schematic")
    return tmp_path / bs.DOC_NAME


def test_doc_reads_back(tmp_path):
    got, a01, code, commit, net = bs.read_doc(write(tmp_path))
    assert a01 == pytest.approx(0.5, abs=1e-4)
    assert [v for v, _ in got] == pytest.approx(AMPS)
    assert [d for _, d in got] == pytest.approx([0.4 * a * a for a in AMPS], abs=1e-5)
    assert (code, commit, net) == (8, "abc1234", "extracted mibd_ota, other blocks schematic")


@pytest.mark.parametrize("edit, message", [
    (lambda s: s.replace("loss: 500.0 mVpp", "loss: 450.0 mVpp"), "the table gives 500.00"),
    (lambda s: re.sub(r"^Tone amplitude of .*$", "", s, flags=re.M), "no line 'Tone amplitude"),
    (lambda s: s.replace("| 300 | 300 |", "| 300 | 300 | 7 |"), "a table row of 7 cells"),
    (lambda s: s.replace("| 300 | 300 |", "| 300 | x |"), "not a number"),
    (lambda s: s.replace("| 0.03600 |", "| 0.0x |"), "not a number"),
    (lambda s: s.replace("make blocker-sweep CODE", "make sweep CODE"), "no generator line"),
    (lambda s: s.replace("| 0.10000 |", "| 0.09000 |"), "the table gives 522"),
], ids=["edited-figure", "no-figure", "extra-cell", "garbled-tone", "garbled-loss",
        "no-generator", "row-edited"])
def test_doc_malformed_raises(tmp_path, edit, message):
    path = write(tmp_path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(bs.SweepError, match=message):
        bs.read_doc(path)


def test_doc_missing_raises(tmp_path):
    with pytest.raises(bs.SweepError, match="no blocker sweep"):
        bs.read_doc(tmp_path / bs.DOC_NAME)


def test_post_log_parsing(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("gain_db = -0.3\ngain_clean_db = -0.06\nloss_db = 0.24\nblocker_mvpp = 500\n")
    assert bs.parse_post_log(log)["loss_db"] == 0.24
    log.write_text("gain_db = -0.3\ngain_clean_db = -0.06\nblocker_mvpp = 500\n")
    with pytest.raises(bs.SweepError, match="missing figure"):
        bs.parse_post_log(log)
    log.write_text("gain_db = -0.3\nerror: MeasureError\n")
    with pytest.raises(bs.SweepError, match="not a 'name = value' line"):
        bs.parse_post_log(log)
    log.write_text("gain_db = nan\n")
    with pytest.raises(bs.SweepError, match="not finite"):
        bs.parse_post_log(log)


# ---------------------------------------------------------------- the datasheet's section

def test_datasheet_section(tmp_path):
    text = "\n".join(ds.blocker_section(write(tmp_path), 8))
    assert "**500 mVpp**" in text and "commit abc1234" in text
    assert "| 500 | 0.100 |" in text


def test_datasheet_fails_on_missing_or_other_code(tmp_path):
    with pytest.raises(ds.DatasheetError, match="no blocker sweep"):
        ds.blocker_section(tmp_path / bs.DOC_NAME, 8)
    with pytest.raises(ds.DatasheetError, match="code 5"):
        ds.blocker_section(write(tmp_path, code=5), 8)
    path = write(tmp_path)
    path.write_text(path.read_text().replace("loss: 500.0", "loss: 5.0"))
    with pytest.raises(ds.DatasheetError, match="the table gives"):
        ds.blocker_section(path, 8)


def test_datasheet_main_fails_without_sweep(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    rc = ds.main(["--code", "8", "--ac", str(tmp_path / "a"), "--power", str(tmp_path / "p"),
                  "--noise", str(tmp_path / "n"), "--trim", str(tmp_path / "t"),
                  "--model", str(tmp_path / "m"), "--out", str(out),
                  "--blocker", str(tmp_path / bs.DOC_NAME)])
    assert rc == 1
    assert "no blocker sweep" in capsys.readouterr().err
    assert list(out.iterdir()) == []
