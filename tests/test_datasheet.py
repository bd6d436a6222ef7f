"""The datasheet generator's readers: good runs parse, broken ones fail with a clear message."""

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
                  "--model", str(tmp_path / "m"),
                  "--out", str(out)])
    assert rc == 1
    assert "datasheet: error:" in capsys.readouterr().err
    assert list(out.iterdir()) == []
