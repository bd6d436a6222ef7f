# habgmc review table

One line for each finding of the design review held on the plan (habgmc design review, R1 to
R11): the run that answers it and what that run showed. Runs are `signoff sim
signoff/habgmc.toml BENCH --corner C` (or the whole `signoff run`), every block as its schematic,
at the commit named in the heading of the figures; the core is not drawn yet, so nothing here is
extracted.

Figures: the whole `signoff run` at commit 5f1cf6e (.ci/run on a clean clone; schematic); func.settle_err_pct and out_cm_v from its func runs.

| id | finding, in short | run that answers it | what it showed |
|---|---|---|---|
| R1 | capacitors sized on twice the G the OTA gives | ac.f3db_hz at code 8 (and G of one unit from a scratch OTA bench; the core bench g_ns waits for the drawn core) | f3db_hz at code 8: 248.5 Hz (tt), 206.8 (ss_cold), 303.4 (ff_hot), all within the trim: the codes chosen give 232 to 273 Hz over the twelve points; G = 3.86 nS per unit from the scratch OTA bench (doc/notes.md). Answered on the schematic; g_ns waits for the core bench |
| R2 | unit inputs load the ladder nodes | ac.f3db_hz at code 8 near 250 Hz at tt; the netlist comments of habgmc.sp subtract the loads | 248.5 Hz at tt, code 8, with the node capacitances scaled once (doc/notes.md: the first sizing gave 284 Hz) |
| R3 | summing-node feedthrough bridges L2 and L4 | ac.atten_db at every corner (schematic; extracted once drawn) | atten_db 62.2 (tt), 64.3 (ss_cold), 59.6 (ff_hot), limit 50; not yet on the extracted core |
| R4 | passband gain is rho^-3 | ac.gain_db and func.gain_db at every corner; core.rho waits for the drawn core (pending) | ac.gain_db -0.067 (tt), -0.071 (ss_cold), -0.086 (ff_hot); func.gain_db -0.056, -0.058, -0.055; rho itself not measured yet (no drawn core) |
| R5 | wells sag onto the source junction at 70 C | qfg.vws_min_mv and qfg.eta at 70 C, 1.62 V and 1.98 V, every process (rows well_margin_hot, well_weight_hot), with the n-well-to-substrate diodes in the decks | at 70 C: vws_min_mv 267 to 292 at every process and both supplies, eta 0.981 to 0.999 (met); at each corner's own temperature 202 (tt), 267 (ff_hot) but 58.9 mV at ss_cold, 0 C (row well_margin, pending: the gmin of 1e-15 S on every reverse junction carries ~100x the kit's leakage at 0 C). eta is a share of conductances and does not show how much of the leakage the pseudo-resistors carry |
| R6 | bulk network corner far above the gate's; noise at ff_hot | qfg.f_gate_hz, qfg.f_bulk_hz at 70 C (rows gate_corner_hot, bulk_corner_hot); noise.vn_uvrms at ff_hot | f_gate_hz 0.148 (tt), 0.122 (ss), 0.187 (ff) and f_bulk_hz 0.90, 0.80, 1.02 at 70 C, against 0.1 and 0.4 (pending; the first networks, qfg at ddf4477, gave 0.31 and 2.9 to 3.3); noise at ff_hot 138.5 uVrms, limit 150 (170.5 with the first networks, noise at ddf4477) |
| R7 | BSIM4 has no junction shot noise; default gmin swamps pA nodes | noise.vn_pr_uvrms (row pr_noise) and the pytest known-answer case of the added term (tests/test_measure.py, shot_noise_vrms); gmin=1e-15 in [spice] options | vn_pr_uvrms 9.3 (tt), 5.4 (ss_cold), 83.0 (ff_hot), against 60 (pending); the known-answer case passes; gmin=1e-15 in [spice] options |
| R8 | after a supply ramp the gates start far off and drain for minutes | func.t_settle_ms from a VDD ramp with IREF 5 ms late and FSET high for a few ms (row fast_settle); func_typ and func after it | t_settle_ms 34.3 (tt), 32.8 (ss_cold), 70.2 (ff_hot) against 50 (pending: at 70 C the wells drift after FSET toward DC levels that leakage sets); func_typ and func met at every corner |
| R9 | the ADC's reset kick seen at the pins | func.gain_db from the held samples at each sampling edge, ADC reset to a fixed CM; func.settle_err_pct | gain_db from the held samples as above; settle_err_pct 0.096 % (tt), 0.177 % (ss_cold), 0.062 % (ff_hot) |
| R10 | the f-3dB allocation filled the window | trim.f3db_hz at the four temp/vdd points of each process, the code chosen at 27 C, 1.8 V | codes 8 (tt), 12 (ss), 5 (ff); f3db_hz 232.1 to 267.7 (tt), 235.3 to 273.4 (ss), 233.8 to 268.8 (ff) over temp 0/70 C and vdd 1.62/1.98 V: met, margin 27 Hz to the 300 Hz edge |
| R11 | followers: PMOS does not fit, NMOS with grounded body moves the gain | ac.gain_db at every corner; func.out_cm_v | NMOS followers in isolated p-wells with their p-well and deep n-well junctions; ac.gain_db within -0.067 to -0.086 dB at every corner; out_cm_v 0.780 V (tt), 0.751 (ss_cold), 0.794 (ff_hot) against the ADC model's fixed reset level of 0.75 V |
