# Cases of the document generators (datasheet, results table)

## Datasheet cases

Inputs of `tools/datasheet.py` as signoff and the ac bench write them, for `test_datasheet.py`.
The good ones are copied from a run of `signoff sim signoff/habgmc.toml ac --corner tt --at code=8`
(schematic); the damaged ones are the good post.log edited by hand.

| File | Content | Parser must |
|---|---|---|
| datasheet_ac_post.log | the ac post script's four `name = value` lines | read all four figures |
| datasheet_ac_values.csv | the run's spec/values.csv (row, where, value, unit, netlist) | give corner tt, code 8, netlist schematic |
| datasheet_ac_run.sp | the title line of the deck as run | give tt, 1.8 V, 27 C |
| datasheet_ac_cells.spice | the cells as simulated, cut to two empty subcircuits, the first under signoff's line `* mibd_ota, extracted by Magic` (written for the test) | name the run's netlist: extracted mibd_ota, other blocks schematic |
| datasheet_missing_figure_post.log | the good post.log without f3db_hz | fail: missing figure f3db_hz |
| datasheet_garbled_post.log | `atten_db 62.3856` (no `=`) | fail: not a 'name = value' line, at line 2 |

## Results-table cases

Inputs of `tools/results.py`, for `test_results.py`. The good ones are the spec/values.csv and
spec/table.md of a run of `signoff sim signoff/habgmc.toml qfg --corner tt --at temp=70`
(schematic, commit ddf4477); the damaged one is the good table cut and edited by hand.

| File | Content | Writer must |
|---|---|---|
| results_values.csv | seven figures of five qfg rows at tt, 70 C | give each row's tt cell, not run at the other corners |
| results_table.md | the run's table of those rows | take limit and status from it |
| results_garbled_table.md | the first row only, then a row with three cells of eight | fail: 3 cells, the header has 8 |
