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

## ripple: the bench ran out of time at ss_cold
- Failed: ripple at ss_cold (schematic) had not finished after its 20 minutes.
- Cause: every 5 ns edge of the 32 kHz square on VDD is a breakpoint that ngspice walks in small
  steps: 1 ms of the whole filter took 28 s at ss_cold (one core), so the two 20 ms transients
  needed some 20 minutes before any other load.
- Fix: both transients are 12 ms and the shift is averaged over 7 to 12 ms (160 ripple periods),
  well after the ladder's and the cmfbs' settling (ms); the bench may take 40 minutes.

## mibd_ota: pseudo-resistor corners at 70 C far above the plan, noise over its limit at ff_hot
- Failed: qfg at 70 C (schematic): bulk network corner 2.86 Hz (tt) and 3.2 Hz (ff_hot), gate
  network 0.31 Hz, against the plan's 0.4 Hz and 0.1 Hz; noise at ff_hot 170.5 uVrms (limit 150),
  of which the pseudo-resistors' junctions 132.1.
- Cause: off, a pseudo-resistor conducts through its diffusion's junction, Is/UT, ~98 % of it the
  sidewall at minimum W; Is grows some 50-100x from 27 to 70 C. At 70 C the node's leakage also
  forward-biases the junctions that carry it, and a junction carrying I conducts at least I/(n UT).
- Fix: two pfet_01v8_lvt in series per bulk input (the middle one in its own well) and three in
  series per gate; the kit's lvt pfet has a 5.6x lower sidewall saturation current. The FSET
  switches are thick-oxide nfet_g5v0d10v5, whose drain junction leaks less at the gate. noise at
  ff_hot 138.5 uVrms (pseudo-resistors 83.0); bulk corner ~1.0 Hz, gate 0.19 Hz at ff_hot 70 C:
  still above the plan's corners (signoff/pending).
- Tried and dropped: gate chain wells on the VQ side (the junctions face the wrong way: the gate
  sat at 0.03 V against VQ 0.175 V); two lvt gate devices with an L 20 switch (corner 0.123 Hz but
  noise 147.8: the chain then carries more of the gate's leakage); lvt mixed with pfet_01v8 in the
  gate chain (152.0 and 147.5 uVrms); three lvt per bulk input (137.7 uVrms for 16 more wells per
  OTA: the new wells' own diode noise takes back the gain).

## sf_buffer: the p-well-to-deep-n-well diode stops the operating point (cause found)
- Cause: the combined library's pw2dn subcircuit scales its series resistance by area with a
  factor of 900e-12, so at 77 um2 it is ~1e-11 Ohm, ~1e11 S on each output, which swamps the
  follower's 0.17 uS and leaves the node undefined; the same model with its resistance set that
  low fails the same way.
- Fix: the kit's pw2dn model without series resistance (wrapped in netlist/parasitic_diodes.spice
  under its kit name), for each p-well (7 x 11 um), and the combined ps2dn diode for each deep
  n-well (tied to VDD, both ends supplies). ac at tt unchanged to 0.01 dB.

## func: VCM sagged 45 mV for the whole of FSET
- Failed: func at tt and ff_hot: VCM sat at 1.136 V (tt) and 1.087 V (ff_hot) while FSET was high,
  against 1.1815 V and 1.1316 V after, and every well stepped 45 mV when FSET fell.
- Cause: in_switch held OTA1's inputs at VCM; OTA1's conducting bulk pseudo-resistors then tied
  VCM to V1 and V2, whose common mode the cmfbs set against VCM, and loaded the VCM follower,
  which sources only ~1 nA.
- Fix: while FSET is high in_switch joins SP to SN instead (zero differential input); the cell
  lost its VCM port.

## func: the summing gates were still 0.2 to 0.4 V above VQ when FSET fell
- Failed: func at tt and ff_hot: at the end of FSET the gates were at 0.585 V and 0.405 V against
  VQ 0.1525 and 0.175 V, and they stayed there.
- Cause: VQ is a follower with a ~0.5 nA sink; the ten gates (~12 pF with their C_G) lifted at
  power-up need ~25 ms at that current.
- Fix: bias_trim switches a diode-connected nfet onto VQ while FSET is high (off and held at VSS
  while FSET is low, no current): the gates reach VQ by 10-18 ms. t_settle_ms 34.2 (tt), 32.8
  (ss_cold), 70.2 (ff_hot, still over the 50 ms row: the wells drift at 70 C toward DC levels set
  by leakage, 25-65 mV from the FSET targets).
- Tried and dropped: five FSET-switched copies of VQ's follower and sink: func at tt stalled at
  the FSET edge (timestep too small at the middle node of OTA1's gate chain, bounded only by
  junctions, which VPR's fall drives to about -0.3 V).

## cmfb: the filter could stick with every ladder node near 20 mV
- Failed: qfg at ss_cold, 70 C (schematic): the operating point had every ladder node at 0.208 V,
  the wells of OTAs 2-5 72 mV below their sources (vws_min_mv -72). Scratch transients showed
  that state unstable, but a second one with the ladder near 20 mV stable, and reached from a
  1 ms forced dip of the ladder at tt, ss and ff, 27 and 70 C.
- Cause: the cmfb sensed with bulk-driven pfets, wells on the outputs; below ~0.3 V their source
  and drain junctions forward and carry the tail into the outputs instead of the channel into
  NC, so the common-mode feedback changes sign.
- Fix: gate-driven nfet sensing pairs (W/L 1/4, own self-cascode tails of 0.5 nA x K), same
  1.5 nA; an output anywhere from VSS to VDD only drives a gate. The operating point now finds
  the normal state from any start at every corner tried, and the forced dip recovers in ~0.5 ms.
  The CM loop's phase margin fell from ~91 to 73-76 deg (gate drive has ~2.5x the gain).
- Tried and dropped: sensing W/L 0.5/8 and 1/8 (more headroom): the noise bench's operating
  point, found without KLU, failed at tt.
- Open: after a full-rail common-mode event the gates of OTAs 3-5 follow their inputs by ~1 V;
  6 ms of FSET clears it at ss, 70 C, but not at ss, 0 C (scratch).

## ripple: no operating point at ss_cold with VDD 10 mV low
- Failed: ripple at ss_cold in the whole sign-off run: the operating point of the first
  transient, at 1.61 V (the square's lower half at t = 0), failed dynamic and true gmin stepping
  and source stepping; ngspice fell back on a transient operating point, which the post script
  rejects. The same deck converged at 1.615, 1.62, 1.625 and 1.63 V, and at 1.61 V without the
  sign-off's compatibility mode (set ngbehavior=hsa).
- Cause: not found; the operating point of the whole filter is marginal at ss, 0 C, as the
  noise bench without KLU also showed (cmfb note above).
- Fix (for now): the square starts in its upper half (VDD 10 mV above the corner's value at
  t = 0); the ripple itself is unchanged. Scratch decks must carry `set ngbehavior=hsa` in a
  .spiceinit to see what the sign-off sees.

## qfg: every well's DC input weight read 0.50
- Failed: qfg at tt, 70 C (schematic): eta = 0.50 at every well, and the bulk corners read from a
  current injected into one well at a time.
- Cause: a well is a summing point of the ladder's own loop; a current into one well is met by
  the loop (the ladder nodes move to hold the differential input near zero), so half of it
  seemed to leak and the impedance was not the network's.
- Fix: the bench injects in common mode, into both wells (or both gates) of one OTA at once,
  which the cmfb holds and the ladder's loop does not see; eta then read 1.000 and the corners
  those of the networks. eta counts each pseudo-resistor's channel conductance too.

## make datasheet failed on a fresh machine
- Failed: `make datasheet CODE=8` ran its three benches and stopped at the plot: no matplotlib.
- Cause: only .ci/run installed the Python packages; the README's set-up command does not run it.
- Fix: `make deps`, on which datasheet and pytest depend, installs numpy, matplotlib and pytest
  where missing.
