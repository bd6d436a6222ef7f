# habgmc design notes: failures met, their cause, their fix

Each entry: what failed, why, what changed. Figures name their run (bench, corner, netlist).

## mibd_ota: G a third below the plan with a long, narrow pair
- Failed: the first pair, pfet_01v8 W/L 2/10, gave G = 2.66 nS per unit (OTA alone in a scratch
  bench, tt, schematic) against the plan's ~4 nS.
- Cause: the kit's long-channel pfet has a poor subthreshold slope at 1 nA: gm/Id = 17.7 /V
  (n ~ 2.2). A survey at 1 nA and 0.15 V of reverse body bias gave 17.4 /V at W/L 1/20,
  20.1 /V at 4/5, 25.6 /V at 10/2 and 28.3 /V at 20/1, for the same 20 um2.
- Fix: W/L 10/2 as two 5 um fingers with a shared drain (drain area halved for the well
  leakage of R5): G = 3.86 nS. W/L 20/1 would give 10 % more but four times the drain area.

## habgmc: first integrating capacitors gave f-3dB = 284 Hz
- Failed: with each node capacitance set for G = 3.86 nS and the unit-input loads estimated
  at (C_G + C_B)/2 per unit, the whole filter gave f-3dB = 284 Hz at CODE 8 (ac, tt, schematic,
  scratch stand-ins for bias and buffer).
- Cause: G/C of the ladder in place was 13.5 % above the estimate (the summing nodes move, so a
  unit loads its node by less than (C_G + C_B)/2, and G in place differs from the OTA bench's).
- Fix: every node capacitance scaled by 1.135, loads kept: 246 Hz at CODE 8, within one trim step.

## mibd_ota: summing gates sag below VQ at 27 C
- Seen: OTA alone at tt, VQ forced to 0.25 V: the gates settle at 0.175 V and the wells 40 mV below
  their inputs.
- Cause: at 27 C each pseudo-resistor conducts ~2e-14 S through its junction, and the gmin of
  1e-15 S that ngspice puts across every junction, plus the real reverse leakage of the gate
  switch's diffusion, is a tenth of that on every node.
- Fix: none needed at this corner: the well-to-source margin stays above 0.2 V; the qfg bench
  measures it in place at every corner (vws_min_mv).

## noise bench: integrated noise read as a power
- Failed: the first noise run printed 9.7 mV rms.
- Cause: ngspice's onoise_total is already in V rms (its spectrum in V/sqrt(Hz)); the deck took
  its square root.
- Fix: vn_bsim = onoise_total.

## Second review of the plan, case 3: FSET released at a crest froze -42 mV of offset
- Failed: func at tt (schematic, scratch stand-ins for bias and buffer), FSET falling at 20 ms at
  the crest of the 50 Hz tone: offset_mv = -42.3.
- Cause: while FSET is high the bulk pseudo-resistors join every well to its inputs and the
  ladder settles onto the instantaneous input; C_G and C_B hold that state when FSET falls.
- Fix: in_switch, a new leaf cell: while FSET is high OTA1's signal inputs are parted from the
  pins and held at VCM; they rejoin when VPR (FSET inverted) has turned the pseudo-resistors off.
  Same run afterwards: offset_mv = 0.00005.

## sf_buffer: the p-well-to-deep-n-well diode stops the operating point
- Failed: with the kit's diode sky130_fd_pr__model__parasitic__diode_pw2dn under each follower
  (first as the combined library's subcircuit, then as the plain model in a wrapper), ngspice
  found no operating point for the whole filter (ac, tt, schematic), though the buffer alone
  converged.
- Cause: not found yet; the combined library's subcircuit scales its series resistance by
  1e-12 (~1e-11 Ohm at 77 um2), the plain model does not, and both failed in the whole filter.
- Fix (for now): the two diodes are left out of sf_buffer, said so in its netlist and listed in
  signoff/pending. Reverse biased by about 1 V, each adds ~10 fF beside the ADC's 2 pF.

## Operating point at 0 C needed more Newton iterations
- Failed: trim at tt, 0 C, 1.62 V and ac at tt, 0 C: dynamic gmin, true gmin and source
  stepping all failed and ngspice fell back on a transient operating point, which left the
  filter flat (no -3 dB point below 2 kHz).
- Cause: the pA nodes of the pseudo-resistor networks (conductances of 1e-16 to 1e-15 S at 0 C)
  need more than the default 100 iterations per gmin step.
- Fix: [spice] options itl1=10000 (2000 was enough for ac at 0 C, 1.8 V, not for the trim's
  row at 0 C, 1.62 V). The post scripts (habgmc/bench.py) and the trim command now fail any run
  whose log shows a transient operating point.

## bias_trim (first cut, its own checks)
- The kit's ss model gave NaN in an nfet W 0.42 L 20 diode above 60 C: W 0.5 L 20 instead.
- VQ as one nfet VGS fell with temperature and put VCM at 1.41 V at ss, 0 C: VQ is now the
  difference of two VGS (PTAT) and VCM is built on it (1.13 to 1.20 V over corners).
- Plain L 20 trim units moved 8.5 % per volt of drain voltage: self-cascode groups, 0.5 %/V.
- The pair is W/L 10/2 (see above), so the replica in bias_trim is too; with the replica's
  density 25x lower the margin grows by about UT ln 25.

## func: the transient stalled at power-up, twice
- Failed (1): func at tt ran for over 15 minutes without ending; 0 to 6 ms took 7 s, then the
  timestep fell to 1e-17 s. VCM sat at -0.4 V from the first microsecond.
- Cause (1): the bench's preamplifier copied VCM as its common mode with an ideal unity-gain
  source; before the bias is up, VCM is undefined and the input switches' channels closed a loop
  of gain ~1 from the pins back to VCM, so VCM settled wherever the initial solution put it,
  and junctions at -0.4 V stalled the step control.
- Fix (1): the bench's source clamps its common mode to its own supplies (0 to VDD), as a real
  amplifier output does (benches/inc/source.sp).
- Failed (2): then "timestep too small" at the end of the FSET edge (6.00001 ms), trouble at the
  middle node of OTA1's gate pseudo-resistor chain.
- Cause (2): VPR fell from VDD to 0 in nanoseconds (a minimum-length inverter) and kicked the
  tiny, junction-bounded middle node of every gate chain through the gate overlaps.
- Fix (2): the VPR driver in bias_trim has L 20 um: VPR now moves in about a microsecond, which
  is still far inside the few ms of FSET; 0 to 8 ms then ran in 2155 time points.
