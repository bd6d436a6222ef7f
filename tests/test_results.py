"""The README's results writer: a good run gives its rows, a damaged table or README fails."""

from __future__ import annotations

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
ROOT = TESTS.parent

_spec = importlib.util.spec_from_file_location("results", ROOT / "tools" / "results.py")
res = importlib.util.module_from_spec(_spec)
sys.modules["results"] = res
_spec.loader.exec_module(res)

CONFIG = """
[[spec]]
name = "well_margin_hot"
figure = "qfg.vws_min_mv"
unit = "mV"
about = "Least well-to-source margin of the ten input-pair wells at 70 C, with the n-well-to-substrate diodes in the decks (R5; second review, case 1)"

[[spec]]
name = "bulk_corner_hot"
figure = "qfg.f_bulk_hz"
unit = "Hz"
about = "Highest high-pass corner of the ten bulk networks at 70 C (R6)"
"""


def spec_dir(tmp_path: Path, table: str = "results_table.md") -> Path:
    spec = tmp_path / "spec"
    spec.mkdir()
    shutil.copy(CASES / "results_values.csv", spec / "values.csv")
    shutil.copy(CASES / table, spec / "table.md")
    return spec


def config(tmp_path: Path) -> Path:
    p = tmp_path / "habgmc.toml"
    p.write_text(CONFIG)
    return p


def test_good_run_gives_rows(tmp_path):
    text = res.table(spec_dir(tmp_path), config(tmp_path), "ddf4477")
    lines = {ln.split(" | ")[0].lstrip("| "): ln for ln in text.splitlines() if ln.startswith("| ")}
    assert "ddf4477" in text
    assert lines["well_margin_hot"] == ("| well_margin_hot | qfg.vws_min_mv | at least 100 | 315.7 to 316.5 [2 points] "
                                        "| not run | not run | mV | schematic | met on the schematic |")
    assert lines["bulk_corner_hot"] == ("| bulk_corner_hot | qfg.f_bulk_hz | at most 0.4 | 2.855 | not run "
                                        "| not run | Hz | schematic | missed on the schematic |")


def test_drawn_cell_is_named_extracted(tmp_path):
    cfg = config(tmp_path)
    cfg.write_text('[[cell]]\nname = "mibd_ota"\nlayout = "build/layout/{cell}.gds"\n' + CONFIG)
    text = res.table(spec_dir(tmp_path), cfg, "x")
    assert "mibd_ota as extracted from its layout" in text
    assert "| mV | extracted mibd_ota | met on the schematic |" in text


def test_garbled_table_fails(tmp_path):
    with pytest.raises(res.ResultsError, match="3 cells, the header has 8"):
        res.table(spec_dir(tmp_path, "results_garbled_table.md"), config(tmp_path), "x")


def test_row_missing_from_table_fails(tmp_path):
    cfg = config(tmp_path)
    cfg.write_text(CONFIG.replace("(R6)", "(R6), changed"))
    with pytest.raises(res.ResultsError, match="row bulk_corner_hot: not in"):
        res.table(spec_dir(tmp_path), cfg, "x")


def test_readme_without_markers_fails(tmp_path, monkeypatch, capsys):
    readme = tmp_path / "README.md"
    readme.write_text("# no markers here\n")
    spec = spec_dir(tmp_path)
    monkeypatch.setattr(sys, "argv", ["results.py", "--spec", str(spec), "--commit", "x",
                                      "--config", str(config(tmp_path)), "--readme", str(readme)])
    assert res.main() == 1
    assert "needs one" in capsys.readouterr().err
    assert readme.read_text() == "# no markers here\n"


def test_read_table_escaped_pipe(tmp_path):
    """A row whose text holds an escaped pipe (|H|, as the sign-off writes it) is one cell."""
    t = tmp_path / "table.md"
    t.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                 "|---|---|---|---|---|---|---|---|\n"
                 "| Shortfall of \\|H\\| below the ideal | at most 2 | -5.2 | dB | tt | -5.6 | -5.2 "
                 "| met on the schematic |\n")
    assert res.read_table(t) == {"Shortfall of |H| below the ideal": ("at most 2", "met on the schematic")}
    t.write_text(t.read_text().replace("| dB |", "| dB | extra |"))
    with pytest.raises(res.ResultsError, match="cells"):
        res.read_table(t)
