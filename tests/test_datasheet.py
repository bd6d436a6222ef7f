"""The datasheet generator's readers: good runs parse, broken ones fail with a clear message.

The pd and wake cases (tests/cases/datasheet_{pd,wake}_{post.log,values.csv}) are the post.log
and spec/values.csv of `signoff sim signoff/habgmc.toml pd` and `... wake`, `--corner tt --at
code=8`, extracted core, at 2b576b4; datasheet_wake_missing_figure_post.log is the wake case
without gate_vq_mv. The pin, FSET and timing cases are written by the tests themselves."""

from __future__ import annotations

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
RUN = "tt_code_8.0"

_spec = importlib.util.spec_from_file_location("datasheet", TESTS.parent / "tools" / "datasheet.py")
ds = importlib.util.module_from_spec(_spec)
sys.modules["datasheet"] = ds          # its dataclass looks itself up there
_spec.loader.exec_module(ds)

AC = [k for k, _, _ in ds.FIGURES["ac"]]
GOOD = {"gain_db": -0.0670643, "atten_db": 62.3856, "peak_db": 0.100171, "f3db_hz": 246.871}


def spec_copy(tmp_path: Path, post: str = "datasheet_ac_post.log") -> Path:
    """A copied ac spec folder, as `make datasheet` leaves it, with the given post.log."""
    spec = tmp_path / "datasheet-ac"
    run = spec / "ac" / RUN
    run.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_ac_values.csv", spec / "values.csv")
    shutil.copy(CASES / "datasheet_ac_run.sp", run / "run.sp")
    shutil.copy(CASES / "datasheet_ac_cells.spice", run / "cells.spice")
    if post:
        shutil.copy(CASES / post, run / "post.log")
    return spec


def test_good_post_log_parses():
    assert ds.parse_post_log(CASES / "datasheet_ac_post.log", AC) == GOOD


def test_good_run_reads(tmp_path):
    run = ds.read_run(spec_copy(tmp_path), "ac", 8)
    assert run.figures == GOOD
    assert (run.corner, run.code) == ("tt", 8.0)
    assert (run.vdd, run.temp) == (1.8, 27.0)
    assert run.folder.name == RUN


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match=r"post.log: missing figure\(s\) f3db_hz"):
        ds.read_run(spec_copy(tmp_path, "datasheet_missing_figure_post.log"), "ac", 8)


def test_garbled_line_fails():
    with pytest.raises(ds.DatasheetError,
                       match=r"post.log:2: not a 'name = value' line: 'atten_db 62.3856'"):
        ds.parse_post_log(CASES / "datasheet_garbled_post.log", AC)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match=r"datasheet-ac: no such folder"):
        ds.read_run(tmp_path / "datasheet-ac", "ac", 8)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match=r"no post.log"):
        ds.read_run(spec_copy(tmp_path, post=""), "ac", 8)


@pytest.mark.parametrize("line, message", [
    ("gain_db = nan", "gain_db is not finite"),
    ("gain_db = -0.067dB", "gain_db: '-0.067dB' is not a number"),
    ("error: MeasureError: f3db: |H| never falls", "not a 'name = value' line"),
])
def test_bad_value_fails(tmp_path, line, message):
    log = tmp_path / "post.log"
    log.write_text(line + "\n")
    with pytest.raises(ds.DatasheetError, match=message):
        ds.parse_post_log(log, ["gain_db"])


def test_other_code_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="run at code 8.0, asked for code 9"):
        ds.read_run(spec_copy(tmp_path), "ac", 9)


def test_netlist_names_the_extracted_core(tmp_path):
    run = ds.read_run(spec_copy(tmp_path), "ac", 8)
    assert run.netlist == "extracted mibd_ota, other blocks schematic"


def test_missing_cells_fails(tmp_path):
    spec = spec_copy(tmp_path)
    (spec / "ac" / RUN / "cells.spice").unlink()
    with pytest.raises(ds.DatasheetError, match="no cells.spice"):
        ds.read_run(spec, "ac", 8)


def test_command_log_notes_pass_over_but_other_lines_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim: note: f-3dB is not monotonic\ncode = 8\n")
    assert ds.parse_post_log(log, ["code"], notes=True) == {"code": 8.0}
    with pytest.raises(ds.DatasheetError, match="not a 'name = value' line"):
        ds.parse_post_log(log, ["code"])
    log.write_text("code = 8\nTraceback (most recent call last):\n")
    with pytest.raises(ds.DatasheetError, match="not a 'name = value' line"):
        ds.parse_post_log(log, ["code"], notes=True)


def test_nested_copy_fails(tmp_path):
    spec = spec_copy(tmp_path)
    (spec / "spec").mkdir()
    with pytest.raises(ds.DatasheetError, match="nested 'spec' folder"):
        ds.read_run(spec, "ac", 8)


def test_main_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    ac = spec_copy(tmp_path, "datasheet_missing_figure_post.log")
    rc = ds.main(["--code", "8", "--ac", str(ac), "--power", str(tmp_path / "p"),
                  "--noise", str(tmp_path / "n"), "--trim", str(tmp_path / "t"),
                  "--model", str(tmp_path / "m"), "--pd", str(bench_copy(tmp_path, "pd")),
                  "--wake", str(bench_copy(tmp_path, "wake")),
                  "--out", str(out)])
    assert rc == 1
    assert r"datasheet: error:" in (err := capsys.readouterr().err)
    assert "missing figure(s) f3db_hz" in err
    assert list(out.iterdir()) == []


# ---------------------------------------------------------------- power-down, wake-up, FSET, pins

PD = {"pd_na": 0.0227043, "pin_leak_pa": 1.1159, "out_mv": 3.1797e-05, "vcm_mv": 1.424e-05}
WAKE = {"wake_gain_db": -0.0898278, "wake_offset_mv": -0.177992, "gate_vq_mv": 2.34906,
        "t_fset_ms": 10.0}


def bench_copy(tmp_path: Path, bench: str, post: str | None = None) -> Path:
    """A spec folder of the pd or wake bench as `make datasheet` leaves it (the run's title and
    cells as the ac case's: the same signoff, the same corner)."""
    spec = tmp_path / bench / "spec"
    run = spec / bench / RUN
    run.mkdir(parents=True)
    shutil.copy(CASES / f"datasheet_{bench}_values.csv", spec / "values.csv")
    shutil.copy(CASES / "datasheet_ac_run.sp", run / "run.sp")
    shutil.copy(CASES / "datasheet_ac_cells.spice", run / "cells.spice")
    shutil.copy(CASES / (post or f"datasheet_{bench}_post.log"), run / "post.log")
    return spec


def pd_wake_runs(tmp_path: Path) -> dict:
    return {b: ds.read_run(bench_copy(tmp_path, b), b, 8) for b in ("pd", "wake")}


def test_pd_and_wake_runs_read(tmp_path):
    runs = pd_wake_runs(tmp_path)
    assert {k: runs["pd"].figures[k] for k in PD} == PD
    assert {k: runs["wake"].figures[k] for k in WAKE} == WAKE
    assert (runs["pd"].corner, runs["pd"].code, runs["wake"].code) == ("tt", 8.0, 8.0)


def test_wake_missing_figure_fails(tmp_path):
    spec = bench_copy(tmp_path, "wake", "datasheet_wake_missing_figure_post.log")
    with pytest.raises(ds.DatasheetError, match=r"post.log: missing figure\(s\) gate_vq_mv"):
        ds.read_run(spec, "wake", 8)


def without_figure(tmp_path, bench, name):
    """A copy of the bench's spec folder whose post.log lacks the line of figure `name`."""
    spec = bench_copy(tmp_path, bench)
    log = spec / bench / RUN / "post.log"
    log.write_text("".join(ln + "\n" for ln in log.read_text().splitlines()
                           if not ln.startswith(name)))
    return spec


def test_pd_missing_figure_fails(tmp_path):
    spec = without_figure(tmp_path, "pd", "pin_leak_pa")
    with pytest.raises(ds.DatasheetError, match=r"missing figure\(s\) pin_leak_pa"):
        ds.read_run(spec, "pd", 8)


def test_wake_without_its_fset_length_fails(tmp_path):
    spec = without_figure(tmp_path, "wake", "t_fset_ms")
    with pytest.raises(ds.DatasheetError, match=r"missing figure\(s\) t_fset_ms"):
        ds.read_run(spec, "wake", 8)


def test_wake_at_another_fset_length_fails(tmp_path):
    wake = pd_wake_runs(tmp_path)["wake"]
    ds.check_wake_fset(wake, 10e-3)
    with pytest.raises(ds.DatasheetError, match="held FSET for 10 ms, benches/inc/fset.sp states "
                                                "5 ms"):
        ds.check_wake_fset(wake, 5e-3)


def write_fset(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "fset.sp"
    path.write_text("* FSET's length\n" + text)
    return path


def test_fset_length_is_read():
    assert ds.fset_length_s() == pytest.approx(10e-3)      # the project's benches/inc/fset.sp


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),                                  # no file
    ("* no parameter\n", "no .param t_fset"),
    (".param t_fset=\n", "cannot read .param t_fset"),
    (".param t_fset=soon\n", "cannot read .param t_fset"),
    (".param t_fset=-5m\n", "is not positive"),
])
def test_fset_length_missing_or_unreadable_fails(tmp_path, text, message):
    path = tmp_path / "fset.sp" if text is None else write_fset(tmp_path, text)
    with pytest.raises(ds.DatasheetError, match=message):
        ds.fset_length_s(path)


def test_fset_length_from_another_deck(tmp_path):
    assert ds.fset_length_s(write_fset(tmp_path, ".param t_fset=7m\n")) == pytest.approx(7e-3)


def test_pin_table_is_the_port_list_with_pd_and_fset_length():
    table = ds.pins(7e-3)
    ports = ds.read_pins(ds.ROOT / "netlist" / "habgmc.sp")
    assert [p for p, _, _ in table] == ports
    rows = {p: (k, w) for p, k, w in table}
    assert rows["PD"][0] == "digital in"
    assert rows["PD"][1].startswith("power-down, high = off: every branch of the bias, the OTAs, "
                                    "the cmfbs and the followers off; OUTP, OUTN and VCM at VSS")
    assert "high for 7 ms (benches/inc/fset.sp)" in rows["FSET"][1]
    assert rows["OUTP"][1].endswith("(2 pF sampling capacitor, which must track for 0.5 ms of "
                                    "each 1 ms sample)")


def test_timing_table_known_answer(tmp_path):
    wake = pd_wake_runs(tmp_path)["wake"]
    text = "\n".join(ds.timing_section(12e-3, wake, "abc1234"))
    assert "| Wake | PD falls with IREF valid; FSET high for 12 ms from PD's fall |" in text
    assert "50 Hz gain -0.08983 dB, offset -0.178 mV" in text
    assert "FSET high from 1 ms after IREF is valid, for 12 ms" in text
    assert "| After an input overload | FSET high for 12 ms once the overload is over" in text
    assert "| Entering power-down | PD high" in text and "state" in text
    assert "wake bench, tt, code 8, extracted mibd_ota, other blocks schematic, commit abc1234" \
        in text


def test_pd_wake_section_known_answer(tmp_path):
    text = "\n".join(ds.pd_wake_section(pd_wake_runs(tmp_path), "abc1234"))
    run = "| tt (1.8 V, 27 C) | extracted mibd_ota, other blocks schematic | 8 | abc1234 |"
    for value, unit, bench in [("0.0227", "nA", "pd"), ("1.116", "pA", "pd"),
                               ("3.18e-05", "mV", "pd"), ("1.424e-05", "mV", "pd"),
                               ("-0.08983", "dB", "wake"), ("-0.178", "mV", "wake"),
                               ("2.349", "mV", "wake")]:
        assert f"| {value} | {unit} | {bench} {run}" in text
    assert "## Power-down and wake-up" in text


def test_main_without_wake_run_fails(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    rc = ds.main(["--code", "8", "--ac", str(tmp_path / "a"), "--power", str(tmp_path / "p"),
                  "--noise", str(tmp_path / "n"), "--trim", str(tmp_path / "t"),
                  "--model", str(tmp_path / "m"), "--pd", str(bench_copy(tmp_path, "pd")),
                  "--out", str(out)])
    assert rc == 1
    assert "no wake run: give its spec folder with --wake" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_main_with_pd_missing_figure_fails(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    spec = bench_copy(tmp_path, "pd")
    (spec / "pd" / RUN / "post.log").write_text("pd_na = 0.0227043\n")
    ac = spec_copy(tmp_path)
    rc = ds.main(["--code", "8", "--ac", str(ac), "--power", str(tmp_path / "p"),
                  "--noise", str(tmp_path / "n"), "--trim", str(tmp_path / "t"),
                  "--model", str(tmp_path / "m"), "--pd", str(spec),
                  "--wake", str(bench_copy(tmp_path, "wake")), "--out", str(out)])
    assert rc == 1
    err = capsys.readouterr().err
    assert "datasheet: error:" in err
    assert "missing figure(s) pin_leak_pa, out_mv, vcm_mv" in err
    assert list(out.iterdir()) == []
