# Datasheet cases

Inputs of `tools/datasheet.py` as signoff and the ac bench write them, for `test_datasheet.py`.
The good ones are copied from a run of `signoff sim signoff/habgmc.toml ac --corner tt --at code=8`
(schematic); the damaged ones are the good post.log edited by hand.

| File | Content | Parser must |
|---|---|---|
| datasheet_ac_post.log | the ac post script's four `name = value` lines | read all four figures |
| datasheet_ac_values.csv | the run's spec/values.csv (row, where, value, unit, netlist) | give corner tt, code 8, netlist schematic |
| datasheet_ac_run.sp | the title line of the deck as run | give tt, 1.8 V, 27 C |
| datasheet_missing_figure_post.log | the good post.log without f3db_hz | fail: missing figure f3db_hz |
| datasheet_garbled_post.log | `atten_db 62.3856` (no `=`) | fail: not a 'name = value' line, at line 2 |
