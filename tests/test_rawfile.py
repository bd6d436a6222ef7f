"""Known-answer tests of the ngspice raw-file reader."""

from __future__ import annotations

import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from habgmc.measure import f3db
from habgmc.rawfile import RawFileError, plot_named, read_raw

CASES = Path(__file__).resolve().parent / "cases"
R, C = 1e6, 1e-9
FC = 1.0 / (2.0 * math.pi * R * C)   # 159.155 Hz

RC_DECK = """\
rc low-pass for the raw-file reader test
vin in 0 dc 0 ac 1 pulse(0 1 1m 1u 1u 1 2)
r1 in out 1meg
c1 out 0 1n
.control
set num_threads=1
ac dec 50 1 100k
tran 10u 10m
write rc_bin.raw ac1.all tran1.all
set filetype=ascii
write rc_ascii.raw ac1.all tran1.all
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """Binary and ASCII raw files of an RC low-pass written by ngspice itself."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the raw-file test needs it to write "
                    "its reference files (install ngspice, do not skip this test)")
    run = tmp_path_factory.mktemp("rc")
    (run / ".spiceinit").write_text("set num_threads=1\n")
    (run / "rc.sp").write_text(RC_DECK)
    proc = subprocess.run([exe, "-b", "rc.sp"], cwd=run, capture_output=True,
                          text=True, timeout=120)
    for name in ("rc_bin.raw", "rc_ascii.raw"):
        if proc.returncode != 0 or not (run / name).is_file():
            pytest.fail(f"ngspice did not write {name} (rc {proc.returncode}):\n"
                        f"{proc.stdout[-2000:]}\n{proc.stderr[-2000:]}")
    return run / "rc_bin.raw", run / "rc_ascii.raw"


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_ngspice_rc_f3db(rc_raw, which):
    plots = read_raw(rc_raw[which])
    assert [p.name for p in plots] == ["AC Analysis", "Transient Analysis"]
    ac = plot_named(plots, "AC")
    assert ac.is_complex and ac.scale_name == "frequency"
    assert ac.vec("frequency").dtype == np.float64
    h = ac.vec("v(out)") / ac.vec("v(in)")
    assert np.iscomplexobj(h)
    assert f3db(ac.vec("frequency"), h, ref=1.0) == pytest.approx(FC, rel=5e-3)


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_ngspice_rc_step(rc_raw, which):
    tran = plot_named(read_raw(rc_raw[which]), "Transient")
    t, v = tran.vec("time"), tran.vec("V(OUT)")
    assert tran.scale_name == "time" and not tran.is_complex
    # v(out) = 1 - exp(-(t - 1 ms)/RC) after the 1 ms step
    k = np.searchsorted(t, 6e-3)
    assert v[k] == pytest.approx(1 - math.exp(-(t[k] - 1e-3) / (R * C)), abs=5e-3)


def test_binary_and_ascii_agree(rc_raw):
    pb, pa = read_raw(rc_raw[0]), read_raw(rc_raw[1])
    for b, a in zip(pb, pa):
        assert list(b.vectors) == list(a.vectors)
        for name in b.vectors:
            assert np.allclose(b.vec(name), a.vec(name), rtol=1e-9, atol=1e-18)


def test_missing_vector_names_it_and_lists_vectors(rc_raw):
    ac = read_raw(rc_raw[0])[0]
    with pytest.raises(RawFileError, match=r"v\(nowhere\).*frequency, v\(in\), v\(out\)"):
        ac.vec("v(nowhere)")
    with pytest.raises(RawFileError, match="no plot named 'Noise'"):
        plot_named(read_raw(rc_raw[0]), "Noise")


@pytest.mark.parametrize("name", ["good_ascii.rawcase", "good_binary.rawcase"])
def test_good_cases_read_back(name):
    ac, tr = read_raw(CASES / name)
    f = ac.vec("frequency")
    assert f == pytest.approx(10.0 ** np.linspace(0, 5, 6), rel=1e-14)
    assert ac.vec("v(out)") == pytest.approx(1 / (1 + 2j * np.pi * f * R * C), rel=1e-14)
    t = tr.vec("time")
    assert t == pytest.approx(np.arange(5) * 1e-3, abs=1e-18)
    assert tr.vec("v(out)") == pytest.approx(1 - np.exp(-t / (R * C)), rel=1e-14)
    assert tr.title == "rc low-pass case" and tr.types["time"] == "time"


BAD = {
    "empty.rawcase": "empty",
    "garbage.rawcase": "not an ngspice raw file",
    "truncated_binary.rawcase": "binary block truncated",
    "truncated_second_plot.rawcase": r"plot #2.*binary block truncated",
    "wrong_point_count.rawcase": "header says 7 points but the data end inside point 5",
    "extra_points.rawcase": "data continue after plot 'Transient Analysis' filled its 3 points",
    "short_variable_list.rawcase": "variable line 3 of 4",
    "unknown_header.rawcase": "unknown header key 'voltage'",
    "bad_flags.rawcase": "unsupported Flags",
    "nan_value.rawcase": r"vector 'v\(in\)' has 1 non-finite value",
    "bad_number.rawcase": "'1.0e\\+0x' is not a real number",
    "real_in_complex.rawcase": "is not 're,im'",
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_damaged_cases_raise(name):
    with pytest.raises(RawFileError, match=BAD[name]) as err:
        read_raw(CASES / name)
    assert name in str(err.value)   # the message says which file


def test_every_case_file_is_covered():
    on_disk = {p.name for p in CASES.glob("*.rawcase")}
    assert on_disk == set(BAD) | {"good_ascii.rawcase", "good_binary.rawcase"}


def test_cases_are_reproduced_by_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    assert mod.main(["make_cases.py", str(tmp_path)]) == 0
    for made in tmp_path.glob("*.rawcase"):
        assert made.read_bytes() == (CASES / made.name).read_bytes(), made.name


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read raw file"):
        read_raw(tmp_path / "absent.raw")


def test_whitespace_only_file(tmp_path):
    p = tmp_path / "blank.raw"
    p.write_text("\n\n  \n")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(p)


def test_inf_in_binary(tmp_path):
    good = (CASES / "good_binary.rawcase").read_bytes()
    bad = good[:-8] + np.array([np.inf], "<f8").tobytes()
    p = tmp_path / "inf.raw"
    p.write_bytes(bad)
    with pytest.raises(RawFileError, match=r"'v\(out\)' has 1 non-finite value.*point 4"):
        read_raw(p)


def test_trailing_bytes_after_binary(tmp_path):
    p = tmp_path / "tail.raw"
    p.write_bytes((CASES / "good_binary.rawcase").read_bytes() + b"\x00\x01junk")
    with pytest.raises(RawFileError, match="data continue after plot"):
        read_raw(p)
