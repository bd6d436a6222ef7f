# habgmc review table

One line for each finding of the design review held on the plan (habgmc design review, R1 to
R11): the run that answers it and what that run showed. Runs are `signoff sim
signoff/habgmc.toml BENCH --corner C` (or the whole `signoff run`), every block as its schematic,
at the commit named in the heading of the figures; the core is not drawn yet, so nothing here is
extracted.

Figures: commit COMMIT_OF_RUNS.

| id | finding, in short | run that answers it | what it showed |
|---|---|---|---|
| R1 | capacitors sized on twice the G the OTA gives | ac.f3db_hz at code 8 (and G of one unit from a scratch OTA bench; the core bench g_ns waits for the drawn core) | R1_RESULT |
| R2 | unit inputs load the ladder nodes | ac.f3db_hz at code 8 near 250 Hz at tt; the netlist comments of habgmc.sp subtract the loads | R2_RESULT |
| R3 | summing-node feedthrough bridges L2 and L4 | ac.atten_db at every corner (schematic; extracted once drawn) | R3_RESULT |
| R4 | passband gain is rho^-3 | ac.gain_db and func.gain_db at every corner; core.rho waits for the drawn core (pending) | R4_RESULT |
| R5 | wells sag onto the source junction at 70 C | qfg.vws_min_mv and qfg.eta at 70 C, 1.62 V and 1.98 V, every process (rows well_margin_hot, well_weight_hot), with the n-well-to-substrate diodes in the decks | R5_RESULT |
| R6 | bulk network corner far above the gate's; noise at ff_hot | qfg.f_gate_hz, qfg.f_bulk_hz at 70 C (rows gate_corner_hot, bulk_corner_hot); noise.vn_uvrms at ff_hot | R6_RESULT |
| R7 | BSIM4 has no junction shot noise; default gmin swamps pA nodes | noise.vn_pr_uvrms (row pr_noise) and the pytest known-answer case of the added term (tests/test_measure.py, shot_noise_vrms); gmin=1e-15 in [spice] options | R7_RESULT |
| R8 | after a supply ramp the gates start far off and drain for minutes | func.t_settle_ms from a VDD ramp with IREF 5 ms late and FSET high for a few ms (row fast_settle); func_typ and func after it | R8_RESULT |
| R9 | the ADC's reset kick seen at the pins | func.gain_db from the held samples at each sampling edge, ADC reset to a fixed CM; func.settle_err_pct | R9_RESULT |
| R10 | the f-3dB allocation filled the window | trim.f3db_hz at the four temp/vdd points of each process, the code chosen at 27 C, 1.8 V | R10_RESULT |
| R11 | followers: PMOS does not fit, NMOS with grounded body moves the gain | ac.gain_db at every corner; func.out_cm_v | R11_RESULT |
