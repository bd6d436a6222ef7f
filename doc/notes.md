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

## mibd_ota layout: end units of the capacitor arrays off by 0.13 to 0.15 %
- Failed: core bench on the first extracted core (tt): with MIM dummies on VSS at the array ends
  the unit beside one of them was 0.13 % low; with the dummies tied to the summing node both end
  units were 0.15 % high (core_rho allows 0.5 %, but the units are meant to be alike).
- Cause: the end units saw other neighbours (fringe to the dummy's plates) than the inner ones.
- Fix: on the side that the units' bottom-plate contacts face, a metal-only dummy (met3 on VSS,
  met4 on the summing node, no capm, no device); on the other side a shorted MIM dummy. rho
  1.00014 (tt), 1.00011 (ss_cold), 1.00018 (ff_hot), core bench, extracted core.

## mibd_ota layout: bulk chain routes spread the unit weights at 70 C
- Failed: core bench at ff_hot (extracted): units 0.2 to 0.9 % apart with long routes from each
  input-side bulk pseudo-resistor to its partner in the pair well.
- Cause: at 70 C the bulk chains conduct enough to carry part of the 10 Hz weight, so the
  capacitance of the chain's middle node and its route to the well became part of each unit.
- Fix: each input-side device sits directly above its partner in the pair well, one short met2
  line between them; the inputs take the long routes instead.

## habgmc: f-3dB fell to 234.5 Hz at CODE 8 with the extracted core
- Seen: ac at tt, CODE 8, extracted core in all five OTAs: f3db_hz 234.5 (schematic core: 245.4).
- Cause: the drawn core's wiring and summing-node capacitance (916 fF of wiring in the cell)
  lower every unit weight a little, and G with them (design review R3, R22).
- Fix: every ladder node capacitance scaled by 234.5/250 = 0.938 once, loads kept: 252.3 Hz at
  CODE 8 (ac, tt, extracted core); the trim codes are chosen afresh by the trim bench.

## habgmc: the stopband floor is the summing-node bridge of OTA2 and OTA4 in series (R16)
- Seen: ac at tt, CODE 8, schematic core with the decks' n-well diodes and wire loads
  (-D view=schematic): atten_db 56.8, alias_db 35.7 (least attenuation from 750 Hz to 10 kHz, here
  at 750 Hz; a Butterworth at the same f-3dB of 255 Hz gives 46.9), and 15 to 20 dB a decade
  above 2 kHz (-54.1 dB at 2 kHz, -56.8 at 2.5 kHz, -67.9 at 10 kHz). Before the diodes and the
  rescaled node capacitors the same run gave 62.1 and 38.1.
- Run: scratch copies of that ac deck (not a bench) in which chosen unit inputs of chosen OTAs
  drive their C_G and C_B from an ideal unity copy of their ladder node: the summing node still
  sees the node, but returns no current into it. atten_db / alias_db at tt (unchanged copy:
  56.9 / 35.9):
  - feedback units (3, 4) of all five OTAs broken: 100.7 / 48.2 (f-3dB 221 Hz once their loads
    leave the nodes; a Butterworth there gives 105.4 / 53.1);
  - only OTA2's and OTA4's bridges left: 57.7 / 36.8; only OTA2's: 78.7 / 42.2; only OTA4's:
    79.7 / 42.9; only OTA3's: 77.2 / 41.4;
  - all units of one OTA broken: OTA2 66.6 / 38.4, OTA4 67.6 / 39.1;
  - all gate capacitors broken: 66.7 / 39.4; all well capacitors: 63.9 / 38.3.
  The same runs before the diodes gave the same picture (all feedback units 100.2, OTA2 and OTA4
  left 63.2, either alone 81 to 82 dB).
- Cause: V1 reaches V3 through OTA2's summing gate and well (around L2), and V3 reaches V5
  through OTA4's (around L4): two flat capacitive divisions in series that skip four
  integrators and leave OTA1's alone, hence about 20 dB a decade. Either bridge alone leaves
  about 79 dB. The gate capacitors carry more of it than the wells (C_G is twice C_B).
- Fix: open here; since b5565fd each bridge is cancelled by a capacitor pair (below, "habgmc: the
  summing-node bridges cancelled (R28)").

## habgmc: output offset after fast settle with mismatch, up to 17 mV at tt
- Seen: offset bench (benches/offset.sp), tt, schematic core (-D view=schematic), 20 fixed-seed
  mismatch samples: offset_mv -16.6 to 13.2 mV, sigma 6.7 mV, 13 of 20 outside +-5 mV (nominal:
  0.00001 mV). An earlier run, before the ladder's node capacitors were rescaled and mibd_ota
  changed: -13.8 to 6.6 mV, sigma 5.3 mV, 9 outside.
- Cause, in part (scratch runs of sample 7): while FSET is high the conducting bulk
  pseudo-resistors join every ladder node to the others through the wells (0.03 mV at that
  operating point); after FSET the ladder settles to null each pair's mismatch, moving both gate
  and well of every OTA (1 to 4 mV between GP and GN, and between WP and WN, in each OTA); the
  split below names the devices.
- Drift (scratch runs at tt before the decks placed the n-well diodes; sample 7 then gave
  -13.5 mV after FSET): a 4 s transient of samples 7 and 10 moved the output by -0.04 and
  -0.37 mV. The operating point with FSET low, the state that drift tends to, gave -65 mV for
  sample 7: there the gates sit at VQ and the wells alone, with their smaller transconductance,
  null each pair's mismatch. For sample 10 that operating point was not found (gmin and source
  stepping failed); with the diodes in the decks, ac found it for all 20 samples.
- Split by device (tools/offset_split.py, offset bench at tt, schematic core, commit c510b49):
  a 1 mV source in series with one device's gate, in one OTA at a time, gives each device's
  sensitivity at the pins; with the kit's threshold slopes (5.856 mV um for pfet_01v8, 3.356
  for nfet_01v8) the threshold terms add to sigma 6.1 mV (the 20 samples: 5.2 mV). Shares of
  the variance: the pair halves 51 % (4.37 mV alone), the mirrors' lower devices 28 %, the output
  units' lower devices 18 %, the buffer 2 %; self-cascode upper devices under 1 %. OTA1 weighs
  twice any other OTA (0.83 mV at the pins per mV on a pair half, 0.41 to 0.42 for OTAs 2 to
  5): half the variance is OTA1's.
- Attempts (offset bench, tt, schematic, 20 fixed-seed samples, a scratch copy of mibd_ota.sp;
  the present circuit gives -13.7 to 6.5 mV, sigma 5.17, 9 of 20 outside +-5 mV):
  1. Mirror and output-unit lower devices four times the area at the same W/L (two 2/20 nfet_01v8
     in series for each 1/20, two 1/20 pfet_01v8 for each 0.5/20; L above 20 um has no model bin):
     -8.7 to 6.3 mV, sigma 4.27, 3 outside; wells_min_v fell to 23 mV in one sample (from 148,
     not looked into); the mirrors' 80 um2 gates put ~1.4 pF on each pair drain.
  2. Pair halves twice the area (W 10, eight fingers): -11.9 to 5.7 mV, sigma 4.50, 6 outside; at
     ff_hot 70 C f_bulk 2.25 -> 2.70 Hz (qfg), vn_pr 86.0 -> 90.1 uVrms, noise 137.2 -> 137.0
     (noise bench).
  3. Both: -7.1 to 5.4 mV, sigma 3.41, 3 outside.
- Out of reach by size: 60 samples within +-5 mV need sigma near 1.8 mV; the pair alone gives 4.37,
  so the pair would need about six times its area, and its wells' leakage already sets f_bulk and
  the pseudo-resistor noise over their rows (attempt 2). None of the attempts is adopted (none
  meets the row; 1 and 3 cost a redraw and load the pair drains). What would meet it is an offset
  stored at FSET: gates set against each OTA's own imbalance rather than to VQ, which the plan
  does not have. The row stays pending with these records (doc/attempts/).

## mibd_ota: pfet_01v8 pseudo-resistors put the noise over its row at ff_hot (R12, R19, R21)
- Failed: with the pseudo-resistors back on pfet_01v8, the pair as drawn (four half wells) and
  the exact junction noise of the new noise bench, noise at ff_hot was 162.9 uVrms (limit 150):
  vn_bsim 111.5, vn_pr 118.7 (wells 90.3, gates 77.0), f_gate 0.156 Hz, f_bulk 3.89 Hz (noise and
  qfg, ff_hot 70 C, schematic core, units C_G 0.30 pF and C_B 0.15 pF).
- Cause: a junction noise current i_n at a well reaches a unit's input as i_n / (w C_B), and at a
  gate as i_n / (w C_G), whatever the node's total capacitance; pfet_01v8's sidewall saturation
  current is 5.6x the lvt's, and the drawn pair's four-finger halves put more p+ sidewall in
  each well than the schematic's old pair, so each well and gate carries more current.
- Attempts, each noise and qfg at ff_hot (70 C), schematic core, view schematic:
  1. C_B 12.2 x 12.2 um (0.31 pF), C_G 12 um: vn 145.3 uVrms, vn_pr 97.5 (wells 60.0, gates
     76.8), f_gate 0.156 Hz, f_bulk 2.04 Hz; ac at tt atten_db 56.9 (before the ladder rescale).
  2. C_B 0.31 pF and C_G 14.8 um (0.45 pF): vn 127.2, vn_pr 77.1 (wells 57.8, gates 51.1),
     f_gate 0.104 Hz, f_bulk 2.04 Hz; ac at tt atten_db 54.0.
  3. C_B 0.31 pF and C_G 13.4 um (0.37 pF): vn 134.3, vn_pr 85.4 (wells 58.7, gates 62.0),
     f_gate 0.126 Hz, f_bulk 2.04 Hz; ac at tt atten_db 55.5.
- Fix: attempt 3, the middle way between the noise row and the attenuation lost through the
  summing-node bridge (R3); the core redrawn with these units (rho 1.00011 at tt, core bench,
  extracted) and the ladder capacitors scaled once more. On the extracted core: noise 136.2 uVrms
  at ff_hot, 98.8 at ss_cold (noise bench); ac at code 8: atten_db 57.2 (tt), 58.8 (ss_cold),
  55.1 (ff_hot), f3db_hz 248.6, 205.8, 303.5.
- Still open: pr_noise (vn_pr 82.8 at ff_hot, extracted, row limit 60), gate_corner_hot
  (0.126 Hz, plan 0.1) and bulk_corner_hot (2.04 Hz, plan 0.4): signoff/pending.

## No operating point at 0 C with the pfet_01v8 pseudo-resistors
- Failed: noise at ss_cold (default solver, which .noise needs): dynamic gmin, true gmin and
  source stepping all failed and ngspice fell back on a transient operating point, which the post
  script refuses; pivtol and pivrel, smaller gmin steps, 100 source steps and nodesets at the
  exact solution did not help. Then, in the whole sign-off run at 3e3a21b (KLU where the decks
  use it): 10 of 20 psrr, ac_mc and offset samples at ss_cold and the trim's row at ff, 0 C,
  1.62 V found no operating point either.
- Cause: at 0 C the pfet_01v8 junctions of the pseudo-resistor nodes conduct ~1e-17 S, a
  hundredth of the gmin of 1e-15 S across every junction; the solver's pivoting fails on those
  rows.
- Fix: [spice] options gmin 1e-14 S (both configurations). At ff_hot, where every junction
  conducts 1e-13 to 1e-12 S, the noise figure moved 0.3 % (134.34 -> 134.73 uVrms, schematic
  core, noise bench with the deck's own gmin); psrr at ss_cold then gave all 20 samples
  (57.8 dB worst, extracted core). At 0 C the quasi-floating nodes are held by gmin either way
  (the summing gates sit near 8 mV against VQ 138 mV: wells_min_ratio 0.058).

## mibd_ota layout: 5.3 mV of output offset with no mismatch, extracted core only
- Failed: offset bench (no mismatch) at tt: 0.00008 mV with the schematic core, -5.33 mV with
  the extracted one; func offset_mv -5.36 (tt) and -6.65 mV (ff_hot) in the sign-off run at
  3e3a21b, over the row's 5 mV.
- Cause: the extracted core coupled VPR 4.58 fF to WP and 7.96 fF to WN: VPR's track ran next
  to WN's in the pair band's top channel. VPR swings 1.8 V when FSET falls, and the 3.4 fF
  difference leaves ~6 fC more on one well than on the other, which the ladder keeps as offset.
- Fix: VPR's track moved between WN's and WP's, WP's set 1.05 um above it and WN's 0.8 below:
  7.92 fF to WP, 8.01 to WN (Magic's extraction). An intermediate try with VPR 0.725 um from WN
  failed DRC (met3.2 at the via pads). offset bench at tt with the track between the wells
  (first try, 5.625 um): -0.084 mV.

## Well diodes moved out of the drawn cell: well margin the same (R13)
- Run: qfg at tt, 70 C, 1.62 and 1.98 V, schematic core, once with the n-well diodes and wire
  loads inside mibd_ota (a scratch copy of the cell, with an empty core_wells) and once with them
  placed by core_wells on the labelled nets: vws_min_mv 298.53 and 299.13 both times, eta 0.99931
  both times, f_bulk 1.906 Hz both times.

## func: fast settle read against a moving reference at ff_hot
- Seen: func at ff_hot (extracted core, the circuit of c510b49, unchanged at 82f93c5):
  t_settle_ms 76.3, against the mean of each gate and well over the run's last 20 ms. Means over 22-42, 42-62 and 62-82 ms: every
  well falls 18 mV a window (1.154, 1.136, 1.118 V in OTA1), every gate 1.5 mV (0.175, 0.174,
  0.172 V), a straight line, not a settling exponential. The operating point with FSET low (qfg,
  ff_hot, extracted) has the wells at 0.995 to 0.997 V and the gates at 0.091 V: 121 and 80 mV
  below where the run ends.
- Cause: at 70 C the leakage into each well (the pair's junctions, the well's own diode) and out
  of each gate (the FSET switch's drain, the gate well's diode) sets DC levels that FSET does
  not set: FSET puts the wells at their inputs and the gates at VQ. After FSET the nodes walk to
  the leakage's levels through the pseudo-resistor networks; the gate network's corner (f_gate
  0.14 Hz at ff_hot, a time constant of 1.1 s) makes that seconds for the gates. Why the wells
  walk in a straight line rather than with their own corner (f_bulk 2.2 Hz) is not looked into
  yet. The bench's figure is a lower bound only.
- At tt the same comparison is not a finding: with gmin 1e-14 S across every junction, the
  operating point at 27 C is held by gmin (wells 285 mV below the run's end), as well_margin is
  at 0 C (design review R15).
- Fix: open (signoff/pending: fast_settle). The bench's reference and the circuit (FSET targets
  nearer the leakage's levels, or chains that carry the leakage with a drop of a few mV) are
  still open, with the gmin run of R15.

## Sign-off configuration: out_of_reach written as text
- Failed: the whole sign-off run at 402715e (.ci/run, clean clone) gave the row offset_mismatch
  as an error, not a figure: "out_of_reach of offset_mismatch: there is no file 1: mirror and
  output-unit lower devices ...". The verdict stayed SIGNOFF OPEN (the row is pending), but the
  row's figure was missing from the report.
- Cause: out_of_reach names the files of three attempt records; the configuration held the
  attempts' one-line summaries instead.
- Fix: one record a file in doc/attempts/ (the change as a diff, the run, the figures), named by
  out_of_reach. The run at f0711c7 gave the row's figure (18.2 mV at ss_cold sample 18) and the
  note that it is recorded as out of reach.

## noise: .noise stopped at 224 Hz, not 250 Hz
- Failed: writing the output noise spectrum for the datasheet showed that `noise ... dec 20 1 250`
  ends at 223.9 Hz: .noise steps by exactly 20 points a decade from 1 Hz and stops at the last
  point below its end frequency, so onoise_total, read as the 1 to 250 Hz noise, left out 224 to
  250 Hz, where the output density is highest (5.7 uV/rtHz at tt). Every noise figure before
  this was about 4 % low: vn_uvrms 99.07 uVrms at tt (whole sign-off at 402715e), 103.18 with
  the band whole (noise bench, tt, extracted core, code 8, this change).
- Cause: ngspice's .noise sweep, unlike .ac, does not spread its points to end on the stop
  frequency.
- Fix: the sweep ends at 260 Hz (a point at 251 Hz), and the post integrates onoise_spectrum over
  exactly 1 to 250 Hz (trapezoid on the 20-a-decade points: within 0.07 % of ngspice's own
  integral over the same span). The junction part was already integrated over 1 to 250 Hz.
- The tests of the estimators now run the benches' own post scripts on raw files with known
  answers (tests/test_posts.py); the noise post has no such case yet.

## Sign-off configuration: out_of_reach on offset_mismatch
- Failed: the row offset_mismatch carried `out_of_reach` naming its three attempt records, written
  by the project, when the sign-off notes then in force did not give the project that key.
- Fix: the key was taken out of signoff/habgmc.toml; the records stay in doc/attempts/ and the row
  stays pending with its best figure, its reason and their names. Since commit 60120a6 the row
  carries the key again, naming the same three records, as the sign-off and kit notes now let the
  project do on its own rows after three recorded attempts and the analysis. Records for the other rows
  with three attempts (gate_corner_hot, bulk_corner_hot, pr_noise) are in doc/attempts/ too.

## overload: the preamplifier as one behavioural source per side stalled at FSET's fall
- Failed: the first overload deck, each side's source one B-source (VCM clamp, half the tone and
  the rail in one expression), at ss_cold (schematic core, both overload polarities, and with
  the tone off): time step too small at OTA1's well WP 2 us after FSET fell at 1 ms, before any
  overload. The offset bench, with the same FSET edge, runs.
- Cause: not found; the same circuit with the preamplifier built as benches/inc/source.sp builds
  it runs, so the edge is marginal for the solver (as the ripple note above found at ss_cold).
- Fix: the bench builds the preamplifier as the include does (a clamped common mode and two
  E-sources on the tone), the overload entering through the common mode and the tone's node.

## overload: the open finding fset_after_overload, and what an input overload does
- Seen: the overload bench (commit cdc294d, extracted core) meets both rows at tt, ss_cold and
  ff_hot and at the crossings ss_cold_high, ff_cold, ss_hot and ff_hot_low: offset -0.14 to
  -0.56 mV, 50 Hz gain -0.060 to -0.081 dB 10 ms after 5 ms of FSET; back within +-5 mV 2.7 to
  4.4 ms after FSET falls; gates at VQ and wells at their level 1.2 to 2.0 ms after FSET rises.
  Scratch runs at ss_cold with the common mode at VDD, with a 50 ms differential overload and
  with FSET 1 or 20 ms after it ended recovered as fast. No input overload took the ladder's
  common mode below 0.73 V.
- The finding as written ("gates of OTAs 3-5 follow their inputs by ~1 V; 6 ms of FSET clears
  it at ss 70 C but not at ss 0 C") comes back only when a scratch deck sinks every ladder node
  to VSS for 1 ms: the gates of OTAs 2-5 come back 0.66 V above VQ; FSET takes them to VQ, which
  rises to 0.42 V and falls only as fast as its clamp (bias_trim's switched diode-connected nfet,
  which sinks little once VQ is within ~0.2 V of its level at 0 C) takes the ten gates' charge:
  after 6 ms VQ and the gates are 77 mV above VQ's level at ss, 0 C, 12 mV at tt, 0 at ss, 70 C.
  The offset and the gain were within their bands 10 ms after FSET even then (ss, 0 C: -0.11 mV,
  -0.08 dB; ss, 70 C: -0.40 mV, -0.07 dB; a scratch deck, extracted core, the circuit of
  92d3cbd, unchanged at cdc294d).
- Fix: none made; no row fails. If a ladder-wide dip is to be covered, VQ needs a sink that
  turns on a few tens of mV above its level (a push-pull VQ while FSET is high) rather than a
  diode's 0.3 to 0.4 V.

## overload: the schematic view stalls 0.17 ms after FSET rises
- Failed: overload with the schematic core (--schematic -D view=schematic) at tt and ss_cold:
  time step too small at the gate chain middle RG1P of OTA3 or OTA4, 0.17 ms after FSET rises at
  22 ms; ff_hot runs. Gear integration and a 10 us step limit stalled at the same point.
- Cause: not found. VPR's fall couples through the gate pseudo-resistors into the chain middles
  (+0.26 V to -0.27 V) and takes VQ and the gates some 25 mV below ground; the extracted core
  (the same devices, the wells' diodes with no capacitance, Magic's capacitances) runs through
  it at every corner. No other bench raises FSET while the filter is settled.
- Fix: open; CI runs the extracted core.

## The model of the ladder: its block bench and fits
- Runs: the model bench (benches/model.py), extracted core, code 8, commit 692ebc3 at tt and
  ss_cold, c189bf7 at ff_hot (it widens the node sweep above 1.8 V only, so tt and ss_cold are
  unchanged by it): f3db_hz 249.61 / f3db_ac_hz 249.67 Hz at tt (0.025 %), 208.22 / 208.43
  at ss_cold (0.10 %), 304.43 / 303.93 at ff_hot (0.16 %); gain_db -0.081, -0.085, -0.108 dB;
  a_thd1_mvpp 2231, 1446, 3142; vn_uvrms 101.9, 101.3, 111.9; dr_db 77.7, 74.0, 79.8. On the
  schematic core at tt: 254.59 against 254.54 Hz.
- Node capacitance: a diagonal C would not do. The held ladder's ac shows bridges of 0.09 to
  0.42 pF between nodes through the summing gates and wells (V1 to V3 through OTA2: 0.32 pF at
  tt, a fifth of node 1's 1.76 pF); the model carries the whole 5 x 5 matrix and the input's
  bridges.
- Failed: the first curve fit (tanh of an odd polynomial, free fifth-order term) bent down at the
  end of the sweep, where the swept current droops 0.06 % in saturation, and so was not monotonic.
  Fix: the fifth-order term may not be negative.
- Failed: with the triangles at 0.5 V a side the model's THD stayed under 1 % (0.47 % at 0.95 V)
  up to the swept range: the 1 % point lies where the output stage nears the rails. A sweep of
  the input to 0.7 V a side stopped the transient (timestep too small at 5.9 ms, held tt,
  schematic); node sweeps to 0.6 and 0.7 V a side shifted the wells of the OTAs that read the
  node, and the next curve showed an even part of 7 and 11 % of its saturation current. Fix: the
  forward curves at 1 V differential first, then each node alone at 1.2 V differential (1.65 V at
  ff_hot, 1.98 V supply) for its output characteristic only.
- Failed: the output characteristic as an odd polynomial (V^3 .. V^9) put a cubic into small
  swings: THD at 100 mVpp 0.0043 % against 0.00093 % with a knee (tt, schematic). A knee
  I (sinh(V/V_d) - V/V_d) then missed ss_cold (residual 2.4 % rms, 11 % worst of the saturation
  current: the knee turns from exponential to straight as a side nears the 1.62 V rail). Fix: a
  knee that is exponential below V_k and straight above (softplus), 0.1 to 0.3 % rms at the three
  corners, fitted only up to where the loads draw the OTA's saturation current (0.89 V at
  ss_cold): no OTA can hold its node farther.
- Failed: at ff_hot every swept curve was offset, 18 mV of loop error (0.07 nA), while the
  nominal circuit is symmetric: at 70 C the quasi-floating wells shift while the triangle runs.
  The even-part check failed the bench. Fix: the offset is fitted with the curve and left out of
  the model (differential signal only); the bench's log prints it (5.6 mV at tt, 1.2 at ss_cold).
- Seen: the swept curve's slope reads 1 to 2 % under the ac's G (3.759 nS at tt from the ac);
  the model takes G from the ac and the shape from the sweep, the slopes must agree within 5 %.
- Checked against the transistors (a scratch copy of the thd bench, tt, extracted core, not a
  bench): THD at 1.4 Vpp 0.181 % (model 0.227 %), at 2.2 Vpp 0.699 % (model 0.894 %): the model
  is pessimistic by about a quarter, so its a_thd1_mvpp (2231) is a little under the
  transistors'.
- Noise: the model's vn_uvrms is BSIM4's .noise only, 101.9 uVrms at tt and 111.9 at ff_hot,
  against vn_bsim_uvrms of the noise bench, 98.0 and 108.1 (from vn 99.07 / 136.2 and vn_pr
  14.19 / 82.87 of the run at 402715e): 4 % over; the junction shot noise (vn_pr) is not in
  the model, so dr_db at ff_hot reads about 1.8 dB high.
- Time: 108 s at tt, 243 s at ss_cold, 272 s at ff_hot on one core; the operating points take
  most of it (each ac and each .noise finds its own: 6 ac, 6 .noise at 10 to 18 s each at 0 C
  and 70 C).
- Planted fault ota5_termination_sign (tests/faults/ota5_termination_sign.patch, OTA5's fourth
  unit on V5P V5N; the model bench on a patched scratch copy of c189bf7, extracted core): model
  gain_db 5.929 (tt), 5.921 (ss_cold), 5.896 dB (ff_hot), row model_gain (+-0.5 dB) missed at
  each; the model still follows the transistors: f3db_hz 297.22 / 297.91, 248.90 / 249.49,
  360.94 / 361.35 Hz (0.23, 0.24, 0.11 %).

## make sweep CORNER=tt: THD against amplitude of the model
- Run: make sweep CORNER=tt (tools/thd_sweep.py) on 2026-12-24, model bench at tt, extracted core, commit 2f5ac1a.
- Failed: ModelError: tone 0.5987 V at 50 Hz: a loop error or a node reaches 1.20 of its swept range
- Cause: each column ran up to the amplitude whose linear swings fill the swept ranges; as the
  OTAs compress, the ladder's inner nodes swing farther than the linear solution at 50 Hz.
- Fix: a column ends at the first tone that leaves the swept ranges (tools/thd_sweep.py).

## make sweep CORNER=tt: THD against amplitude of the model
- Run: make sweep CORNER=tt (tools/thd_sweep.py) on 2026-12-24, model bench at tt, extracted core,
  commit 7172433.
- Result: 1 % THD at 2231 mVpp at 10 Hz; 251 mVpp at 50 Hz; 117 mVpp at 100 Hz; THD at 100 mVpp, 10
  Hz 0.000994 % (interpolated on the sweep); table doc/thd_sweep.md, plot doc/thd_sweep.png.
- The bench's figures in that run: f3db_hz=249.61, f3db_ac_hz=249.67, f3db_err_pct=0.02525,
  gain_db=-0.081331, peak_db=0.12769, thd_pct=0.00098534, a_thd1_mvpp=2231.1, vn_uvrms=101.9,
  dr_db=77.695.
- Checked against the transistors (a scratch copy of the thd bench at 100 mVpp and 100 Hz, tt,
  extracted core, not a bench): THD 0.756 %, the model 0.746 % (model_params.json of this run).
  In the passband the loop errors grow with frequency (e_k = j w C_k V_k / G at the integrators),
  so THD at 100 mVpp rises from 0.001 % at 10 Hz to 0.14 % at 50 Hz and 0.75 % at 100 Hz: the
  thd row (10 Hz) does not see it. Not a row of the specification; open (signoff/pending: thd_in_band).

## ripple: a shift of 506 uV with no mismatch came from two operating points (R14)
- Failed: ripple at ss_cold, extracted core, commit 92d3cbd: shift_uv 506.3 (the whole sign-off
  at 402715e: 506 ss_cold, 204 tt, 46 ff_hot), in a circuit with no mismatch.
- Cause: the square on VDD started in its upper half, so the first transient started from the
  operating point at VDD + 10 mV and the second, without ripple, from the one at VDD. The wells
  and gates hold their levels for seconds (at 0 C they are held by gmin, R15), so each run kept
  the differential state of its own start: the differential output of that run was 1181 uV at
  t = 0 and 1192 uV over 11 to 12 ms with the ripple, 1700 and 1697 uV without. The shift was
  the difference of two starting points, not a rectified ripple. (The 1.2 to 1.7 mV of output at
  these gmin-held operating points, with no mismatch, is itself a sign that the operating point's
  differential state is loosely held.)
- Fix: the square is two pulses in series, each 0 V at t = 0, so both transients start from the
  one operating point at the corner's VDD (which converges at ss_cold; 10 mV below it did not).
  ripple, extracted core, this bench: shift_uv 0.41 (ss_cold), 0.61 (tt), 0.86 uV (ff_hot).

## well_margin at 0 C: gmin, not the circuit, set the wells (R15)
- Failed: qfg at ss_cold, extracted core, commit 92d3cbd: vws_min_mv 35.7 (well_margin >= 100).
- Runs (scratch copies of that run's deck, ss_cold, extracted core):
  - the same operating point at gmin 1e-14 S: wells 0.764 V, pair source 0.726 V, bulk chain
    middles 0.971 V, inputs 1.201 V, gates 8 mV against VQ 138 mV: margin 35.7 mV;
  - at gmin 1e-15 S (true gmin stepping): wells 0.884 V, source 0.758 V, gates 17.5 mV: margin
    123.3 mV. The figure moves with the simulator's gmin;
  - at gmin 1e-16 S and below: no operating point (gmin stepping, source stepping failed; the
    transient operating point left VCM at 0.16 V), also from nodesets at the 1e-15 solution, with
    pivtol 1e-30, and with 1e-14 S pulls on every quasi-floating node;
  - the power-up of the func bench (VDD ramp, IREF at 5 ms, FSET 6 to 20 ms) run at gmin 1e-17 S
    to 40 ms: wells 1.2167 V, 20 mV above their inputs (VPR's rise when FSET falls), source 0.928 V,
    gates 148 mV: margin 288.8 mV (OTA1 and OTA3 alike), moving by 0.1 mV over 25 to 40 ms.
- Cause: at ss, 0 C the kit's junctions on a well draw about 1.1e-16 A (pair drains and sources,
  reverse biased) and each bulk chain junction has Is 1.4e-17 A; gmin 1e-14 S across every
  junction and n-well diode carries 4.9e-14 A out of each well, 440 times that (the post's
  gmin_ratio), and the chains must feed it with two forward drops of some 200 mV. At 70 C the
  ratio is 0.14 (gmin lowers the wells by about 10 mV there).
- Fix: the qfg bench reads each margin twice: at the end of the power-up transient at gmin
  1e-17 S (vws_ramp_mv), and at the operating point (vws_op_mv), which counts only where gmin
  carries at most a quarter of each well's junction leakage (gmin_ratio <= 0.25; habgmc/qfnodes.py).
  vws_min_mv, the row, is the least of those that count. qfg, extracted core, this bench:
  ss_cold 288.8 mV (the operating point's 35.7 not counted, gmin_ratio 438); tt 323.2 (187.2 not
  counted, gmin_ratio 12.7); at 70 C the operating point counts (gmin_ratio 0.13): ff_hot 288.8
  (its transient 345.1), ss 301.1 (344.8), tt 294.9 to 295.6 mV. The 0 C crossings
  (tools/crossings.toml, qfg alone, extracted core, scratch runs at b55f2f1, doc/corners.md not
  rewritten): ff_cold 312.5, ss_cold_high 296.0, ss_rc_low 292.2 mV (42.6, 37.4 and 35.7 before).
- Not known: the DC level that the wells reach at 0 C. The junctions move a well by about
  Is/C ~ 0.1 mV/s, so the power-up level holds for minutes; ngspice finds no operating point at a
  gmin low enough to give that level, and long transients at gmin 1e-17 S with the default
  tolerances are not to be trusted at these currents: from the power-up state, 1100 s of them
  raised OTA1's wells 80 mV above their inputs, which no junction current can do (likely cause:
  Newton's acceptance of about 1 mV at C/dt ~ 1e-13 S is an error current the size of the
  junctions'; not looked into further). From the kit's junctions alone (two forward
  drops carrying 1.1e-16 A through chains of Is 4 x 1.4e-17 A), the wells' DC level at ss, 0 C lies
  some 80 mV below their inputs, about 100 mV below the power-up level; with the source
  following a well by a fraction of its move, the margin there would stay well above 100 mV
  (an estimate, not a run).

## func: fast settle against the DC levels at 70 C (R8, R15)
- Seen: func at ff_hot, extracted core, the bench of commit 35f7717: t_settle_ms 76.3 against the run's
  last 20 ms (a lower bound: the nodes still walk then); settle_dc_mv 121.1, gmin_ratio 0.13:
  at 82 ms every well is still 121 mV above its level at the DC operating point with FSET low
  (1.000 V against inputs at 1.129 V in the schematic run below), every gate 79 mV above its
  level (0.091 V against VQ 0.175 V). At ss_cold the DC operating point is gmin's (gmin_ratio
  1227, wells and gates), so settle_dc_mv is not printed there; t_settle_ms 34.1.
- Cause: FSET puts each well at its inputs and each gate at VQ. Off, the chains feed the leakage
  of the pair's junctions (wells) and of the FSET switch's drain (gates) only through forward
  drops: at ff, 70 C the wells sit 129 mV below their inputs (two junctions carrying about
  2.7 times their saturation current) and the gates 85 mV below VQ. After FSET the wells first
  fall in a straight line (the leakage discharging C_B until the drops build), then with the
  bulk network's corner; the gates with the gate network's (0.15 Hz, about a second).
- Fix: the bench (benches/func.sp) now runs the DC operating point with FSET low after its
  transient, and prints settle_dc_mv where the junctions hold it (gmin_ratio <= 0.25); a row
  settle_dc (<= 5 mV, ff_hot) judges it beside fast_settle.
- Attempts on the circuit (func and qfg at ff_hot, schematic core with view=schematic, scratch
  copies of netlist/mibd_ota.sp; the circuit as it stands, same runs: t_settle_ms 75.9,
  settle_dc_mv 102.7, f_bulk 2.25 Hz, f_gate 0.148 Hz; records in doc/attempts/fast_settle_*.md):
  1. every pseudo-resistor W 4.2 um (ten times the junction): the DC drops shrink (wells 49 mV
     below the inputs, gates 25 mV below VQ) but VPR's rise at the end of FSET, through ten times
     the gate overlap, lifts the wells 160 mV above their inputs and the gates 100 mV above VQ:
     settle_dc_mv 151.1, t_settle_ms 78.6; f_bulk 3.54 Hz, f_gate 0.374 Hz.
  2. W 1.68 um (four times): drops 81 mV (wells) and 47 mV (gates), kick 67 and 33 mV:
     settle_dc_mv 105.7, t_settle_ms 77.0; f_bulk 2.70 Hz, f_gate 0.221 Hz.
  3. W 0.42 um, drain and source 10 um long (about 14 times the junction, the same overlap):
     drops 13 mV (wells) and 6.5 mV (gates), kick 5 mV: settle_dc_mv 4.09 (met), t_settle_ms
     56.9; but f_bulk 10.9 Hz, f_gate 1.40 Hz and noise 241.6 uVrms (vn_pr 216.6; limit 150, a
     binding row), gain_db -0.266 (the diffusions load the summing nodes).
  Tried and dropped: MIM capacitors from FS to each well and gate, sized so that FS's fall moves
  them by their DC drop at ff_hot: func at ff_hot did not finish in its 30 minutes (not looked
  into), and a fixed kick cannot follow a drop that changes with corner and supply.
- Out of reach by size: the nodes reach their DC levels within a few mV only when the chains'
  junctions carry many times the nodes' leakage, and that saturation current is what sets the
  network corners (R6) and the junction noise (R7). What would meet both rows without touching
  the chains is FSET targets at the leakage-set levels: a replica of a well and of a gate (its
  leakage and its chain, a few fF, so it settles in ms), buffered and switched onto the wells and
  gates during FSET; that needs new switches on each well, a new port of mibd_ota and a redraw
  of the core, and was not tried. The rows stay pending with these records.

## func: FSET targets at the leakage-set levels, the fourth attempt (R8, R15)
- Tried: drive each gate and well while FSET is high to its level with FSET low, from a replica
  gate and well (doc/attempts/fast_settle_4.md; scratch copies at 98e087e, func, extracted core).
- Failed: ideal targets (a scratch bound) released with FSET's fall gave 73.4 ms and 137.6 mV at
  ff_hot, no better than now (73.5 ms, 125.6 mV). Cause: VPR's rise, over about 1 ms while the
  chains still conduct, kicks VQ to 0.54 V and the chain middles to 1.6 V through the chains' gate
  overlap, and the chains put the wells and gates back at their inputs and VQ. Held 5 ms longer,
  the same targets give 25.9 ms and 1.65 mV, but only with the release ordered (chains off, then
  targets, then the input) and OTA1's inputs at the pins' common mode during FSET; released after
  the input is connected they store the input (-46.7 mV of offset at a crest).
- Failed: the replica gate and buffer on transistors (scratch bias_trim) left the gates 172 to
  210 mV from their levels at ff_hot and released them 250 mV above VQ at tt. Cause: the
  replica's own junctions give it a time constant of about 10 ms at ff 70 C (seconds at 27 C)
  whatever the number of copies, and its switches, the buffer's turn-on and the supply ramp
  kick it by 0.2 to 0.5 V; the 4 nA buffer loses to VQ's FSET clamp. Also a scratch wiring error (the clamp's hold device on VPR, its switch on the
  late FSET) shorted VQ to VSS in two runs; mended.
- At 70 C the drops are 133.5 to 133.7 mV (wells) and 84.4 to 85.8 mV (gates) at every corner
  and supply, the ten wells within 0.1 mV; gates released within 10 mV of VQ (the row
  fset_release) are 75 mV from their level at 70 C, so that row and settle_dc cannot both
  hold there.
- Fix: none. The wells need ten averaging level shifters (about 200 um2 a device for 3 sigma
  within 2 mV from the kit's mismatch), a switch and port per well (a redraw of the core) and a
  three-phase FSET; the rows stay pending with four records.

## mibd_ota: the pseudo-resistor corners at 70 C, attempts on the schematic core
- Failed: gate_corner_hot and bulk_corner_hot stay over their rows (0.136 and 2.21 Hz at ff_hot,
  whole sign-off at 1e0fc67). Six scratch attempts at commit 92d3cbd (qfg, ff_hot, 70 C,
  schematic core; as built 0.148 and 2.245 Hz there): bulk units 2x 1.17 Hz, three bulk chain
  devices 1.56 Hz, both 0.82 Hz; a fourth gate chain device 0.152 Hz, the fast-settle switch
  stacked 0.162 Hz, and at L 1 0.449 Hz.
- Cause: each network conducts in proportion to the leakage it carries (the chains are forward
  biased by it); the off fast-settle switch's channel acts on the gate as a conductance, so a
  weaker channel leaves more of the leakage to the chain and a stronger one adds its own.
- Fix: none adopted; records in doc/attempts/bulk_corner_hot_*.md and gate_corner_hot_*.md. The
  rows need less leakage into each well and out of each gate, or units 1.5x (gate) to 5.6x
  (bulk) larger, which the attenuation row does not leave room for (R3).

## sign-off: CI's CPU time, most of it in failed first Newton attempts
- Failed: `.ci/run` took 241 minutes of CPU (37 wall on 8 cores) against 180 wanted; a psrr mismatch sample took 107 s of CPU for an operating point and two ac
  points (ss_cold and tt samples of a whole sign-off at c0626c5, rerun alone).
- Cause: each operating point began with a plain Newton iteration from the all-zero guess, which
  never converges on the pA nodes of the pseudo-resistor networks and so spent its whole itl1 of
  10000 iterations before dynamic gmin stepping took over: 38.8 s of a 43 s `op` at tt, sample 1
  (40.9 s at ss_cold, sample 7), and each ac analysis repeats the operating point.
- Fix: `noopiter` in [spice] options of both configurations: straight to gmin stepping. The same
  op runs took 7.1 s (tt) and 8.1 s (ss_cold) with every node voltage identical (the two raw
  files compared, largest difference 0); the psrr row's two samples at ss_cold and the core bench's
  rho (1.00013, tt) came out the same to the last printed digit.

## habgmc: the summing-node bridges cancelled (R28, R16, R3)
- Seen (design review R28): the stopband was not a fifth order: alias_db 36.6 dB at tt against
  47.7 for a Butterworth at the same f-3dB, 20 dB a decade above 2 kHz. The new ac figures at
  c0626c5 (ac, tt, schematic core, the deck to 100 kHz): shortfall_db 17.36 dB under the
  Butterworth from 2 to 4 f-3dB, atten_deep_db 56.88 dB (at 2.5 kHz), f-3dB 254.5 Hz.
- Cause: the bridges of the R16 entry above. The model bench at tt (schematic core, c0626c5)
  holds them in its fitted matrix: 0.324 pF V1-V3, V2-V4, V3-V5 and V4-V5 (a side, 0.649 pF),
  0.173 and 0.162 pF from the input to V1 and V2, -0.081 pF V1-V2 (OTA1 joins V1N to V2N), once
  each OTA's excess phase (12 us, C_kj = tau_k T_kj + B_kj) is taken out.
- Fix: a capacitor pair against each bridge, sized from the model (tools/size_ladder.py,
  doc/model.md), the unit inputs 1.55 times, the ladder re-sized: commits 4e8db77 and b5565fd.
  At b5565fd, schematic core, code 8: ac at tt f-3dB 250.1 Hz, atten_db 100.8, alias_db 47.8,
  shortfall_db -0.007, atten_deep_db 100.8; ss_cold 207.2 Hz, 107.8, 55.8, 0.075, 107.8; ff_hot
  306.6 Hz, 92.7, 38.8, 0.069, 92.7 (alias_db against 47.7 for a Butterworth at 250 Hz: it is
  measured from 750 Hz whatever the untrimmed f-3dB). The model bench at tt then finds under
  0.0001 pF between the nodes besides the excess phase.
- Failed on the way: the five node capacitors fitted by least squares to the Butterworth at
  250 Hz (10 Hz to 750 Hz) landed far from the prototype (C_1 0.79, C_3 1.19, C_5 1.27 times
  g_k G/wc) with 0.009 dB of residual, and elsewhere from another start. Cause: the ladder is
  symmetric, and a reciprocal symmetric two-port's |H| does not change to first order when its
  elements change antisymmetrically; the ideal ladder's Jacobian (model/ladder.py ideal(), G
  3.9 nS; |H| in dB from 10 to 750 Hz against the five capacitors) has singular values 113,
  25.8, 5.9 and two of 2e-8. Along that valley C_1 went
  from 0.85 to 1.6 times its prototype with the passband within 0.04 dB (a scratch scan on the
  model run at c0626c5). Fix: the tool chooses C_1 and C_5 along the valley (C_2 to C_4 fitted)
  where the smaller of nodes 1's and 5's MIM is largest, within 0.03 dB of the Butterworth to
  0.8 f-3dB; at b5565fd that gives C_1 1.38 times its prototype (2.10 against 1.52 pF).
- Node 1's budget (R3): with every bridge cancelled, node 1 carries one OTA1 unit, two OTA2
  units and three pairs (V1-V3, V1-V2, SP-V1): 1.15 pF of loads at the units of c0626c5 (model,
  tt), against 1.51 pF for the prototype's C_1, which left 0.36 pF of MIM and no room for larger
  units. Along the valley (0.02 dB of passband spent) the same units left 0.88 and 1.06 pF on nodes 1
  and 5. Units 1.5 times (C_G 16.4, C_B 15 um squares, commit 4e8db77): 0.306 and 0.400 pF
  (model, tt); the sum of the two falls by about 0.24 pF for each tenth of growth.
- Failed: with the units 1.5 times, pr_noise at ff_hot was 60.6 uVrms against its row's 60 and
  f_gate 0.0999 Hz against 0.1 (noise and qfg, ff_hot, schematic core, 4e8db77). Cause: the
  junction noise falls as 1/C_B and 1/C_G (82.9 uVrms at 1e0fc67 on the extracted core,
  60.6 at 1.5 times on the schematic). Fix: 1.55 times
  (C_G 16.7, C_B 15.2 um squares, b5565fd): vn_pr 58.9 uVrms, noise 118.9, f_gate 0.0965 Hz,
  f_bulk 1.49 Hz (its row, 0.4 Hz, stays missed); nodes 1 and 5 keep 0.305 and 0.314 pF of MIM.
- Seen: the pairs must follow the units. The model bench with the units of b5565fd and the pairs
  and ladder of 4e8db77 (3 % of each bridge left) gave shortfall_db 1.83 and 90.4 dB at 2.5 kHz
  (model, tt), against 0.03 and 99.5 once re-sized. The extracted core changes the summing
  nodes' capacitance and so the bridges: rerun the model bench and the tool on the redrawn core.
- Seen: once, `signoff sim ... ac` started while the model bench ran in another shell printed the
  previous ac run's figures (its run folder kept the old time stamps); the same command rerun
  alone ran the deck. Two benches at once ran right afterwards (noise and qfg); not reproduced,
  cause not found. Check a run folder's time stamps when two simulations share a worktree.
- Planted fault bridge_cancel_cross (tests/faults/bridge_cancel_cross.patch, the V1-V3 pair
  cross-coupled, the bridge doubled; a scratch copy of b5565fd, schematic core): ac shortfall_db
  14.15 (tt), 14.28 (ss_cold), 14.14 dB (ff_hot), stopband_shape missed at each; atten_db 70.2,
  74.8, 64.9.
- Seen: with mismatch the deep stopband has a floor. ac_mc, 20 fixed-seed samples, schematic
  core, b5565fd: atten_deep_db 84.4 to 109.3 dB at tt, 85.1 to 113.2 at ss_cold, 83.5 to 99.6
  at ff_hot (row atten_deep, at least 80: met, worst sample 4 at each corner), against 100.8,
  107.8 and 92.7 with no mismatch; shortfall_db -0.82 to 1.11 dB at tt. Sample 4 at tt: -84.5 dB
  at 2.5 kHz, -85.1 at 5 kHz, -93.3 at 10 kHz, -129 at 100 kHz (nominal -101, -134, -174, -222).
  Its output common mode over the differential input is -29 dB at 100 Hz and -42.6 dB at
  2.5 kHz (nominal -124 dB): the differential floor lies about 42 dB under the common mode, a
  conversion through mismatch, and the pairs, which take the bridges back in the differential
  mode, double them in the common mode. Not compared with c0626c5 and not mended: the row holds
  with 3.5 to 5 dB to spare.
- The post-script case tests/cases/post/ac_butter5.rawcase ran to 10 kHz: with the new figure
  to 100 kHz the ac post failed it ("100000 Hz is outside the sweep"), as it must; the case now
  runs to 100 kHz.

## bias_trim: the pair replica drove nothing (design review R23)
- Seen: XMREP (a copy of the OTA's pair device, gate VQ, well VCM, 1 nA x K from two PU units)
  and its well diode fed net srep, which no device read.
- Fix: removed. power, tt, extracted core: bias_na 7.583 nA at c0626c5, 6.575 nA at
  5b1b6b4; bias_na at every corner and crossing at d5bb92d: 5.95 (ff_cold) to 7.61 nA (ss_hot).
  The qfg bench was not rerun: the replica drew nothing from VCM but its well's leakage.

## sf_buffer: sinks as counts of the reference's units, the first count too high (R24)
- Failed: each sink as 60 units (W 1 L 20, three times the reference's 20) under W 60 L 2: power
  at the crossing ss_hot (signoff sim tools/crossings.toml power --corner ss_hot --samples 0,
  extracted core, 5b1b6b4's bias_trim with that sf_buffer, uncommitted) read buffer_na 13.81 nA,
  15.1 % over the plan's 12 nA (tt 12.09 nA).
- Cause: IREF is PTAT, so an exact count gives 6 x 2.29 nA = 13.72 nA a pair at 70 C (+14.3 %)
  and 10.9 nA at 0 C; the sinks' drains at the outputs add 0.6 to 0.9 % to the count.
- Fix: 58 units a side (W 58 L 2 above): 11.6 nA at 27 C centres the 0 to 70 C range on 12 nA.
  power at d5bb92d, extracted core: buffer_na 11.68 (tt), 10.63 (ss_cold), 13.38 (ff_hot), and at
  the crossings 13.35 (ss_hot), 10.66 (ff_cold), 13.37 (ff_hot_low), 10.63 (ss_cold_high), 13.38
  (ff_rc_high), 10.63 nA (ss_rc_low): -11.4 to +11.5 % of 12 nA. supply_na 46.04 nA at tt; 52.6
  to 52.9 nA at the 70 C corners, over the budget row's 50 nA, which holds at tt only.

## noise bench: the sweeps to 100 kHz ended on different points
- Failed: noise at tt with the .noise and the AC sweeps both to 115 kHz: the post stopped with
  "noise_spec.raw spans 1 to 1.122e+05 Hz, noise_h.raw 1 to 1.15e+05 Hz".
- Cause: ngspice's ac spreads its points a decade so that the last falls on the stop frequency
  (the old AC sweep to 250 Hz ended on 250 Hz); .noise steps 20 points a decade from 1 Hz and
  stops below its end.
- Fix: the AC sweeps end at 100 kHz (exactly 20 points a decade from 1 Hz), the .noise at 115 kHz
  (last point 112.2 kHz, the same points below 251 Hz as before). The junctions' AC grid below
  250 Hz moved with it: noise at tt on d5bb92d's circuit, the old deck (scratch copy) against the
  new one (456d7af's deck): vn_uvrms 103.09 and 103.09, vn_bsim_uvrms 102.1 and 102.1,
  vn_pr_uvrms 14.224 and 14.222.

## noise bench: the first sampled figure counted the band its own way
- Seen: vn_sampled_uvrms first folded the whole density, the band 1 to 250 Hz included, with the
  fold's power-law rule between points: at ff_hot the junctions' part read 82.8 uVrms against
  vn_pr_uvrms 83.0 (trapezoid rule), so the sampled figure could read under the noise row's.
- Fix: vn_sampled_uvrms is vn_uvrms with only the images (500 Hz to 100 kHz) added as power.

## sf_buffer: the band limit (R25) and what it leaves folding in
- Runs (noise, extracted core): no capacitor, 456d7af: vn_sampled_uvrms 126.5 at tt (vn_uvrms
  103.1). 10 pF across the outputs, 564b01c: 106.28 (tt), 103.89 (ss_cold), 143.51 (ff_hot)
  against vn_uvrms 102.42, 101.23, 138.99; images 28.4, 23.4, 35.8 uVrms.
- Seen: half the images' power at tt comes from 500 Hz to 1 kHz (19.6 of 28.4 uVrms), the
  ladder's own transition band, and all but about 7 uVrms from below 5 kHz. A larger capacitor
  gains little: a hand scaling of the tt spectrum with the pole at 600 Hz gives 102.9 uVrms.
  What folds in now is set by the ladder's stopband (design review R28).
- Cost (ac at tt, 564b01c against d5bb92d): f-3dB 247.2 against 249.7 Hz, -0.22 dB at 250 Hz,
  peaking 0.040 against 0.122 dB, atten_db 65.4 against 57.2; the pole from the difference of
  the two responses at 1 and 2.5 kHz is near 1.05 kHz.

## model bench: the output pole breaks the fit of node 5
- Failed: model at tt, 564b01c: "FitError: node 5 output: residual 2.19 % rms, 9.68 % worst of
  1.01e-09 A (limits 1, 3 %)". At d5bb92d (no capacitor) it passes: f3db_err_pct 0.024,
  gain_db -0.065.
- Cause: the follower's gate capacitance goes to its source and body, which now lag its gate by
  the 1.05 kHz pole, so the buffer loads node 5 with an admittance whose real part grows as f^2:
  Re(i5) per volt of d5 at 631 Hz -7.386 nS against -7.497 nS without the capacitor (held ac, the
  same two runs). The model's fit of T - jwC over 50 Hz to 1 kHz takes part of it into node 5's
  conductance, which the slow triangle does not see. The model also takes the buffer as one real
  gain b, the mean of the pins' response over that band, which the pole pulls low (the pins' real
  part at 631 Hz 0.729 against 0.992).
- Not mended here (model/fit.py and benches/model.py are the model's): a scratch copy of 564b01c
  with the fit band 50 to 250 Hz passes: tt f3db_err_pct 0.99, gain_db -0.167, dr_db 77.7;
  ff_hot 0.69 %, -0.167 dB, 79.8 dB (b 0.982 at tt, still the pole's mean). The model should carry
  the buffer's pole and its input admittance.
- Seen again on the extracted core (model, tt, 67667b8): "residual 2.20 % rms, 9.79 % worst".
  The held ac of node 5 (d5 on node 5, scratch look at that run) reads -7.621 nS at 50 Hz,
  -7.595 at 251 Hz and -7.347 nS at 1 kHz; the fit's mean, -7.558 nS, put g_5 at -52 pS
  where the low frequencies give +13 pS, and at the node sweep's 1.2 V those 66 pS are about 8 %
  of the OTA's saturation current (1.01 nA), which D_5's fit (3 % worst) could not take. The buffer's own fit
  held (b 0.99437, f_b 1047 Hz, misfit 0.19 % of b).
- Fix (model/fit.py, model/ladder.py): the buffer is a state of the model, the pins' y with
  dy/dt = 2 pi f_b (b V_5 - y), and the followers' gates draw c_f d(V_5 - y)/dt from node 5.
  The held ac's node-5 entry is fitted as T - jwC - jw c_x (jf/f_b)/(1 + jf/f_b), c_x = b c_f:
  misfit 0.09 % of the row's largest entry over 50 Hz to 1 kHz (1.29 % as T - jwC),
  T_55 -7.623 nS, c_f 85.2 fF (scratch fit of the same run). The fit band and every tolerance
  are as they were. model, extracted core, 67667b8's netlists with this model (uncommitted
  then): tt f3db_err_pct 0.016, gain_db -0.071, g_5 13.06 pS, node 5's Y fit 0.23 %; ss_cold
  0.031 %, -0.076 dB (f_b 941 Hz, c_f 85.7 fF); ff_hot 0.210 %, -0.091 dB (f_b 1168 Hz,
  c_f 75.5 fF).

## Ladder sizing with the output pole: node 5 smaller than its loads
- Failed: `tools/size_ladder.py` on the model run at tt, extracted core (model, tt, commit 5463386's
  model with the netlists of 67667b8; the same figures as the uncommitted run before 391f2d3):
  "FitError: a capacitor of -0.4339 pF cannot be drawn". A scratch scan of that run along the
  valley: with C_1 at 0.7 times its prototype the passband kept its 0.03 dB but node 1's MIM was
  -0.88 pF; from 0.8 to 2.0 times it missed by 0.038 to 0.355 dB. Node 1's MIM is positive
  from 1.29 times, and there node 5's was negative (-0.41 to -0.43 pF from 1.4 to 1.6 times);
  with 0.1 dB of tolerance (C_1 up to 1.5 times) node 5 stayed at -0.43 pF.
- Cause: the fit asked |H|, the buffer's pole included, to follow the Butterworth up to 750 Hz,
  where the pole (1047 Hz) takes 1.8 dB. The ladder took that back with a smaller C_5 (0.57 to
  0.71 times its prototype, 1.7 to 2.1 pF) against 2.14 pF of loads on node 5 on the extracted
  core (unit inputs, two 1.05 pF pairs, the followers).
- Fix (model/sizing.py): from fc to 3 fc the fit only keeps |H| from rising above the
  Butterworth (a stopband that falls faster is not an error); from 10 Hz to fc it follows it as
  before, and PASS_TOL_DB stays 0.03 dB. With the stopband free the fit of C_2 to C_4 has a second
  basin (C_2 near 7.0 and C_4 near 8.1 pF, against 8.4 and 5.8 pF at neighbouring C_5 in a scratch
  grid), so it starts from three points and keeps the best. The tool then chose C_1 1.58 and C_5
  1.32 times their prototypes: MIM 0.443 and 1.810 pF, passband 0.0297 dB from the Butterworth,
  f-3dB 248.8 Hz on the tool's grid (the model bench on the result, 51a85ea: 249.04 Hz). These
  sizes are commit 51a85ea. The check run (model, tt, 51a85ea) moved C1 and C5 by
  one 0.01 um step each (10.37 to 10.38 and 21.12 to 21.13 um), which was not written.
- Seen: a passive doubly terminated ladder cannot rise above its DC gain to meet the pole's
  droop; the simulated one can through the OTAs' excess phase (tau 14 us at tt). On the ideal
  ladder with bridges and the pole (tests/test_sizing.py) the fit misses by 0.057 dB without
  excess phase and stays within 0.03 dB with 14 us.

## The ladder re-sized on the extracted core with the buffer's pole: the runs
All on the extracted core, code 8, commit 51a85ea, `signoff sim signoff/habgmc.toml BENCH
--corner C` (the model at tt and the ac at tt run on the working tree of 51a85ea before it was
committed, and again after: the same figures):
- ac: f3db_hz 249.03 / 207.06 / 304.49 Hz (tt / ss_cold / ff_hot), gain_db -0.055 / -0.060 /
  -0.079, atten_db 116.7 / 125.7 / 106.3, peak_db 0.017 / 0.001 / 0.031, shortfall_db -5.45 /
  -5.21 / -5.66, alias_db 55.5 / 64.1 / 46.0.
- model: f3db_err_pct 0.019 / 0.026 / 0.18, gain_db -0.071 / -0.076 / -0.091.
- noise: vn_uvrms 102.2 / 103.6 / 119.2, vn_sampled_uvrms 105.5 / 105.8 / 123.7, vn_pr_uvrms
  9.1 / 5.2 / 56.9 (row pr_noise, at most 60).
- qfg: f_gate_hz at 70 C 0.078 / 0.069 / 0.090 (gate_corner_hot, at most 0.1: met at each
  corner), f_bulk_hz 1.31 / 1.17 / 1.47 (bulk_corner_hot, at most 0.4: missed as before), well
  margin 316.3 / 243.1 / 288.8 mV, at 70 C 294.9 / 301.1 / 288.1 mV, eta 0.990.
- stb: pm_deg 92.1 / 92.9 / 91.5, ugf 634 / 554 / 720 Hz.
- trim, tt: code 8 (248.99 Hz at 27 C, 1.8 V), 233.7 to 267.5 Hz at its four points.
- ac_mc, tt, 20 samples: atten_deep_db 99.1 to 118.4 dB, peak_db at most 0.069, gain_db -0.059
  to -0.052, f3db_hz 236.8 to 256.1, shortfall_db -6.57 to -4.64.
- func, tt: gain_db -0.099, settle_err_pct 0.083, t_settle_ms 33.6, offset_mv -0.21.
- Planted fault bridge_cancel_cross (its patch as `--write` regenerated it, applied to a scratch
  copy of 51a85ea): ac shortfall_db 5.47 (tt), 5.93 (ss_cold), 5.02 dB (ff_hot), stopband_shape
  missed at each; f-3dB 274.9 Hz at tt. The fault moves the shortfall at tt by 10.9 dB, from
  the circuit's -5.45 dB (by 14.2 dB at b5565fd, from -0.007 dB).
- Seen: qfg at ff_hot, started by a queue while func ran in the same worktree, printed nothing
  and exited 0 after 17 s, leaving run folders; run again alone it gave the figures above in
  107 s. Not reproduced, cause not found (as the entry on two simulations in one worktree above).

## tools/offset_split.py: stopped on the renamed follower sinks
- Failed: `python3 tools/offset_split.py --run DIR/spec/offset/tt` on an offset run at tt
  (`signoff sim signoff/habgmc.toml offset --corner tt --samples 0 --schematic -D
  view=schematic`, working tree of 098eda7): "cells.spice: no device XMSPL in sf_buffer"; on the
  same run without `--schematic`: "no device XM1A in mibd_ota".
- Cause: each follower sink is now 58 unit instances (XMSP1 to XMSP58) under an upper (XMSPC),
  not one lower device XMSPL (design review R24); the extracted core's devices carry Magic's
  names (X0 and on) and its pair halves are single fingers, so only the schematic view can be
  split by name.
- Fix (tools/offset_split.py, 8324cfb): an entry may name a group of identical devices in
  parallel, by a pattern of the subckt's own names; the group's gates are shifted together and one
  device's sensitivity is the group's over their number, each counting as alike. The sink upper
  is split too. An extracted core is a clear error that names the schematic view. Two
  simulations at once by default.
- Run (the same schematic offset run at tt, 34 runs in 70 s): threshold terms together sigma
  6.03 mV (6.1 at c510b49); pair halves 4.32 mV (51.4 % of the variance), the mirrors' lower
  devices 28.7 %, the output units' lower devices 17.8 %, the followers 1.5 % (0.75 mV), the
  sinks' 116 units 0.131 mV and their uppers 0.030 mV (each 0.0 %); OTA1 0.826 mV at the pins
  per mV on a pair half, OTAs 2 to 5 0.408 to 0.418. The larger units of b5565fd hardly moved
  the shares (51, 28, 18 and 2 % at c510b49).

## qfg: the power-up transient ran past its 30 minutes at some 70 C points
- Failed: a whole `signoff run` at 4ef7875 (bridges cancelled, core redrawn) lost three of the
  twelve qfg runs (ss_cold at 70 C and 1.62 V, twice, and ff_hot at 70 C, 1.62 V): "ngspice had not
  finished after 30 minutes", so gate_corner_hot, bulk_corner_hot, well_margin_hot and
  well_weight_hot had no figure there. The other nine took one to two minutes.
- Cause: the 40 ms power-up transient at gmin 1e-17 S, with the trapezoidal rule and the
  sign-off's start-up settings (ngbehavior=hsa). The same deck of ss_cold at 70 C, 1.98 V, run
  alone: 100 s of CPU without the start-up file, 42 s with it but without hsa, still running after
  470 s with it; with it and Gear, 99 s, and with a 20 us largest step, 89 s (trapezoidal). Moving
  the transient ahead of the operating point and the ac sweeps, or a `reset` before it, did not
  mend it at every point.
- Fix: the transient runs first, from a fresh circuit, and by Gear (`option method=gear`); then
  gmin goes back to 1e-14 S for the operating point and the ac sweeps. All twelve points took
  3.5 minutes of wall time and 14 of CPU (`signoff sim ... qfg --corner tt,ss_cold,ff_hot -j 6`,
  extracted core, 7e736ba with this deck); figures as before: well margin 243.0 mV at ss_cold
  (243.1 with the trapezoidal rule at 51a85ea), 288.1 to 301.7 mV at 70 C, f_gate 0.0895 Hz at
  ff_hot 70 C.

## blocker: a large tone out of band (R26)
- Failed: the blocker bench (benches/blocker.sp) timed out at 30 minutes at tt and at ss_cold
  before its first 42 ms transient ended. Scratch copies of the run's deck (tt, extracted core,
  ngspice alone with the sign-off's .spiceinit) reached 47 us in 2 minutes, at steps of 0.1 to
  0.2 us, and 0.9 ms did not end in 10 minutes; with the ADC's clocks held static the same deck
  reached 0.72 ms in one minute, and with tmax 50 us instead of 5 us it still crawled.
- Cause: the func bench's clocks (DC VDD, PULSE from 0 V) are 0 V at t = 0 while the operating
  point takes their DC value: the sampling switches are closed at the operating point and open at
  t = 0, so this bench, which starts from an operating point, started its transient from a state
  that its sources do not hold (func starts from 0 V with the supply ramp, where it does not
  matter). Why the steps then stay short was not looked into.
- Fix: benches/inc/adc_clock.sp writes the clocks so that each starts at its DC value (CLK as
  PULSE(VDD 0 0.5m ...)), on func's edges to within 10 ns: 3 ms in under 100 s in the scratch
  copy, and the bench in about 2 minutes a corner.
- Failed: the post's first known-answer case (tests/test_blocker.py) read the gain 0.0009 dB off
  and the clean run's 2.5 kHz as 1.05 uV against a limit of 1 uV. Cause: a 2.5 kHz tone on a
  jittered 10 us axis, read between points by linear interpolation, and a least-squares fit's
  leak of the 50 Hz tone. Fix: the case puts the read instants on its axis, as ngspice's short
  steps after each sampling edge do; the clean run may carry at most 0.1 mV of the tone (a
  tone left on is 50 mV or more).
- Settling (scratch copy of the deck run to 162 ms, tt, extracted core, the bench's files as
  committed in aebfba1, eight whole periods from the tones' start at 2 ms): the gain over 22 to 42 ms, the bench's window,
  -0.22911 dB, then -0.2263, -0.22553, -0.22504, -0.22503, -0.2253, -0.22546 dB; without the
  tone -0.05451, then -0.05211 to -0.05143 dB; the loss 0.17460, then 0.17398 to 0.17423 dB. The
  window is within 0.004 dB (gain) and 0.001 dB (loss) of the last period; the period before it
  (2 to 22 ms) is 0.64 dB off; windows read from the same run starting at 12 and 17 ms are 0.022
  and 0.0088 dB off in gain (loss 0.013 and 0.0000 dB). 17 ms would meet 0.01 dB at tt by 0.001
  dB, too thin to hold at the other corners unrun: the bench judges 22 to 42 ms.
- Runs (signoff sim signoff/habgmc.toml blocker, extracted core, code 8, commit 2c9877b; the
  bench's files as committed in aebfba1): gain_db -0.2291 (tt), -0.3241 (ss_cold), -0.1786 dB
  (ff_hot), row blocker (+-0.5 dB) met at each; gain_clean_db -0.0545, -0.0603, -0.0619; loss_db
  0.1746, 0.2638, 0.1167 dB. The loss is largest cold, where n UT, the pair's linear range, is
  smallest.
- make blocker-sweep JOBS=2 at 09ea1fa (tt, extracted core, doc/blocker_sweep.md): loss 0.0187,
  0.0483, 0.1005, 0.1746, 0.3902, 0.8569 dB at 200, 300, 400, 500, 700, 1000 mVpp; 0.1 dB at
  399.2 mVpp. The loss grows faster than the amplitude squared (2.58 times from 200 to 300 mVpp
  against 2.25); the 400 mVpp run lies 0.0005 dB from the target, so the interpolation's law
  hardly matters there.
- Against the review's figures (R26: 0.23 dB at 500 mVpp, 0.90 dB at 1 Vpp, func copies at tt): a
  scratch copy of the func bench with its 2.5 kHz interferer at 500 mVpp (tt, extracted core,
  commit 2c9877b) gives gain_db -0.22976, against this bench's -0.22911 at 500 mVpp and
  -0.9114 at 1 Vpp. The review's figures are the gain with the tone; what the tone costs against
  the gain without it is 0.175 and 0.857 dB (func's own gain at tt, with its 100 mVpp
  interferer: -0.058 dB, whole sign-off at 1e0fc67).

## tools/results.py: the README table stopped at the new stopband row
- Failed: `make results` on the whole run at a8e5db4 stopped: "table.md:36: 10 cells, the header
  has 8".
- Cause: the row stopband_shape's description holds |H|, which the sign-off's table.md writes
  with escaped pipes (\|H\|); the reader split on every pipe.
- Fix: it splits on unescaped pipes only and unescapes the cell (tests/test_results.py).

## Power-down (PD) and VQ driven both ways while FSET is high (R27): failures met on the way
Runs: `signoff sim signoff/habgmc.toml BENCH --corner ...`, extracted core, other blocks
schematic, code 8, the circuit of 2b576b4 unless a line says otherwise.
- Failed: the power bench's OTA-and-cmfb current rose from 27.79 to 30.75 nA at tt and the ladder's
  common mode sat at 1.549 V against VCM 1.181 V (a scratch operating point against the whole
  run at a8e5db4). Cause: the cmfb's new port PD took the name of its CU diode's inner node
  (PD), so that node sat at the PD pin's 0 V. Fix: the inner node is PCU; the operating point then
  matched the old one to 0.1 mV (supply 46.043 nA against 46.042).
- Failed: the wake bench stopped at 3.1 ms at tt, "Timestep too small" on a bulk chain's middle
  of OTA1 (trapezoidal rule, the sign-off's start-up settings). Fix: Gear for its transient, as
  the qfg bench's power-up.
- Failed: with VQ's FSET drive the sinks alone (Nb's follower and sink ten times over, 5.5 nA),
  VQ rose to 0.89 V at tt during the wake-up: as the ladder's common mode rises from VSS to VCM,
  each summing gate is pushed up through its four C_G (about 27 pC in all), faster than 5.5 nA
  takes it. Fix: the switched diode clamp stays beside the drive (XMKS/XMKD), for the bulk of
  that charge; the matched sinks and Nf take VQ the last 0.2 V to its own level. VQ then peaks
  at 0.37 V (tt) and 0.40 V (ss_cold) and is at its level about 8 ms after PD falls at ss_cold.
- Failed: the func bench at ss_cold ran past its 30 minutes, and the wake bench at ss_cold ran
  past 20 minutes (both had taken about 2 minutes); scratch runs of the wake deck to 6 ms: 99 s
  with Nf's drain switch an nfet W 0.5 L 2 on vqd, 6.9 s without Nf and its sinks, 8.6 s with a
  pfet switch W 1 L 0.5 on VPR; with that pfet at L 2 the tt run crawled instead (22 minutes of
  CPU, killed). Cause: with the switch off, Nf's drain nf floats between two off devices and
  Nf, which conducts at VQ's VGS, holds it near VQ on fA: a node that Newton settles only in tiny
  steps. Fix: the pfet W 1 L 0.5: its off leakage sets nf near VDD. That leakage reaches VQ
  through Nf: VQ at ff_hot is 0.1729 V while FSET is high and 0.1730 V after (wake bench).
- The wake bench's sampling window first ran 10 ns past 30 ms after FSET falls (FSET fell 5 ns
  after the ADC's hold edge): PD now falls at 0.4 ms, not 0.5 ms.
- FSET's length: 10 ms. At wake-up (wake bench, ss_cold) the bias needs about 2.6 ms after IREF
  turns on (2 nA charge some 40 pF of mirror gates: the reference's, the DAC's, the sinks'), the
  ladder's common mode about 5.5 ms, and VQ with the gates reach their level about 8 ms after PD
  falls; at 5 ms (the first choice, the overload bench's length) the gates were released 0.2 to
  0.45 V above VQ's level at tt. Gates against VQ's level as FSET falls (gate_vq_mv): wake 2.35
  (tt), 3.18 (ss_cold), 0.085 mV (ff_hot); func 2.35, 3.19, 0.048 mV (row fset_release, at most
  10 mV). The rest is the follower pair's own level against Nb's alone (about 3 mV at ss_cold).
- pd bench (PD high, code 15, IREF on, FSET low then high): pd_na 0.0141 nA (tt) and 0.145 nA
  (ff_hot), the pins' leakage 1.1 and 6.0 pA, outputs and VCM at VSS within 0.3 uV.

## make datasheet: its benches side by side, with power-down and wake-up
- `make datasheet` runs its seven benches (ac, power, noise, trim, model, pd, wake) as targets
  of one `$(MAKE) -j 7 --output-sync=target`, each `signoff sim ... --out build/datasheet/BENCH`
  (one ngspice thread a run, a run folder of its own), then tools/datasheet.py on their spec
  folders; no copies of the sign-off's default run folders any more.
- The pd bench at code 8 in the datasheet: `--at code=8` overrides the deck's own `.param
  code=15` (signoff writes its parameters after the deck as well, and ngspice takes the last
  definition: a two-line scratch deck gives 8), so the datasheet's pd figures are code 8's.
- Entering power-down (scratch run, not a bench): the pd bench's deck as run by `signoff sim
  signoff/habgmc.toml pd --corner tt --at code=8` at 2b576b4 (extracted core), with PD stepped
  low to high at 1 ms (10 ns edge) and FSET low, run in ngspice directly. Supply 46.04 nA
  before; below 1 nA 20 us after the edge, below 0.1 nA after 0.19 ms, 0.050 nA after 0.5 ms,
  0.032 nA after 2 ms (the pd bench, from an operating point with PD high: 0.0227 nA); OUTP from
  0.78 V to within 0.3 mV of VSS in 0.5 us. The datasheet's timing table quotes these.
- Failed: that scratch run's first try showed the supply current swinging +-3.7 uA from one
  time step to the next after PD's edge. Cause: the trapezoidal rule ringing on the supply's
  capacitive current after a 10 ns edge. Fix: Gear integration, as the wake bench uses; the
  current then falls smoothly.
- Time: `/usr/bin/time make datasheet CODE=8` in the worktree after `make layout`, at b164fc9
  (the datasheet committed from it): 2:34 wall, 257.9 s user and 13.6 s system CPU (4.5 min),
  while other work held the 8 cores' load at 8 to 9; a first run at 8d0eac8 under a load of 6 to
  8: 2:29 wall, 270.3 s user, 16.0 s system. The model bench is the longest (about 2 minutes
  from start to end of its run folder; ac, power and pd about 10 s, noise, trim and wake 30 to
  40 s), so the wall time is the model's plus the datasheet's own plots.

## qfg: the power-up at ss 70 C crawled with FSET falling at 20 ms
- Seen: `.ci/run` on a clean clone of dbf700c: the qfg bench's power-up transient (Gear, gmin
  1e-17 S) at ss_cold 70 C (1.62 V and the corner's own supply) had run 19 and 14 minutes of CPU
  and not ended when the session's time ran out; every other bench of that run had ended (pd and
  wake at tt, ss_cold, ff_hot: pd_na 0.0227, 0.0047, 0.322 nA; wake_gain_db -0.093, -0.131,
  -0.091; wake_offset_mv -0.200, -0.057, -0.350; gate_vq_mv 2.30, 3.18, 1.04).
- With FSET from 6 to 16 ms (commit 5d79be9's deck, the clamp at W 1) the same points had ended in
  a few minutes: well margin 302.4 mV (ss_cold, 70 C), 289.7 mV (ss_cold), 296.4 to 297.0 mV (tt,
  70 C) (`signoff sim signoff/habgmc.toml qfg`, extracted core).
- Cause: not found; the crest timing (FSET from 10 to 20 ms) serves func's tone, and qfg has none.
- Change: qfg raises FSET from 6 ms again, for its one length. `signoff sim signoff/habgmc.toml qfg
  --corner ss_cold` at 8a21865 (extracted core) ended its three points in 4 minutes: well margin
  289.7 mV (ss_cold), 302.4 and 303.0 mV (ss, 70 C, 1.62 and 1.98 V); gate corner 0.069 Hz; bulk
  corner 1.17 Hz (pending, as before). Not yet run through the whole sign-off: the next `.ci/run`
  is the check.
- Then, `.ci/run` on a clean clone of da18ba2 (empty HOME): pytest passed and mibd_ota ended
  SIGNOFF PASS. In the habgmc run, qfg at ff_hot (and at ff 70 C, 1.98 V) and at tt had used 7 to
  12 minutes of CPU each and not ended when the session's time ran out. So with FSET from 6 ms it
  is now the ff and tt points of the power-up that crawl. The cause is still open: the power-up
  transient at gmin 1e-17 S with VQ's FSET drive (Nf, its sinks and the clamp) is fragile.
  Scratch runs showed that neither the drive alone nor the clamp alone stalled (doc/notes.md
  above). Next step: find the node in a scratch run of one of those decks before CI runs again.

## qfg: the power-up crawled, or stopped on a time step too small, at 1 pA current tolerance
- Seen: `.ci/run` on a clean clone of e7ed5b1: qfg at ff_hot, 70 C stopped on "TRAN: Timestep too
  small; time = 0.01605, timestep = 6.25e-18: trouble with node vpd#branch", 50 us after FSET
  fell, so bulk_corner_hot had no value and pseudo_res_corner_hot was not measured. At 75db74d
  (`signoff sim signoff/habgmc.toml qfg --corner ff_hot`, extracted core) the same point and ff
  70 C 1.98 V, and ff_hot itself, ran past 10 minutes without ending; 1.62 V ended in about 5.
- First change tried: FSET edges of 1 us instead of 10 ns. Scratch runs of the ff 70 C decks
  ended in about 2 minutes, but the sign-off run at tt, ss_cold and ff_hot then left ss 70 C
  (1.62 and 1.8 V) and ff 70 C 1.62 V running past 10 minutes. Dropped.
- Found: the ff 70 C 1.62 V deck run with its rawfile written as it ran (`ngspice -b -r`, every
  node saved): from about 8.5 ms, with FSET high, every accepted step of 1.25 us or more was
  followed by a step cut eightfold (0.16, 0.31, 0.63, then 0.16 us again), the signature of
  Newton failing; the nodes that moved from step to step were the gate pseudo-resistor chain of
  OTA1 (rg1p, rg2p: 39 and 105 mV peak to peak over 0.36 ms, 420 turns in 1000 points) at pA.
  At ss 70 C 1.62 V the same with OTA4's and OTA5's chains (rg2p, rg2n, 70 mV).
- Tried on that deck (scratch, the transient alone): itl4 40 and 100: no change; Newton's voltage
  tolerance 10 uV: ff ended in 70 s, ss 70 C still crawled; Gear order 1: ended, but the gates at
  40 ms moved by 0.29 mV (a first-order integrator); the default sparse solver instead of KLU:
  ended at ff. Current tolerance 1e-14 A: ss ended in 53 s with vntol 10 uV, not alone.
- Cause: the default current tolerance, 1 pA, is as large as the currents of the pseudo-resistor
  chains; Newton's iterations on those nodes did not settle within it.
- Second try: current tolerance 1 fA alone (abstol 1e-15). Scratch runs of five hot decks ended
  in about a minute, but `signoff sim signoff/habgmc.toml qfg --corner tt,ss_cold,ff_hot -j 7`
  then left ss_cold (0 C, 1.62 V) running at its 30-minute limit, chain nodes of OTA2 (rb2n,
  29 mV) and OTA1 (rg1p, 31 mV) rattling at 0.04 to 0.16 us steps near 9 ms. On that deck: 1 fA
  with 10 uV, 10 fA with 10 uV and the sparse solver at 1 fA ended in under a minute; 0.1 fA
  stopped on a time step too small at 2.6 ms; 1 fA with reltol 1e-4, and a 1 us largest step,
  crawled. Then all twelve sign-off decks, streamed, at 1 fA with 10 uV: tt (27 C) crawled and
  tt 70 C stopped at 16.1 ms; at 10 fA with 10 uV all twelve ended in 38 to 56 s.
- Fix: qfg's power-up transient runs at Newton tolerances of 10 fA and 10 uV (abstol 1e-14,
  vntol 1e-5); the operating point and the ac sweeps after it go back to 1 pA and 1 uV. The
  wells, gates and pair sources at 40 ms agree with the 1 fA, 10 uV runs to 3 uV (ff_hot, ss_cold,
  ss 70 C 1.62 V, tt 70 C 1.98 V). The sign-off run above, all twelve points, took 1 min 54 s on 7
  cores; well_margin 289.7 mV at ss_cold (288.8 before FSET was driven both ways), well_margin_hot
  289.6 mV at ff 70 C 1.62 V, gate_corner_hot 0.090 Hz, bulk_corner_hot 1.47 Hz at ff_hot
  (pending, as before), schematic periphery with the extracted core, the circuit of 75db74d.
- Not known: why the defaults stall on these nodes while tighter or looser pairs do not. The
  tolerances are a numerical choice, not a circuit one; a future change of the power-up (FSET
  drive, chain sizes) may move the stall, and the first sign of it is qfg at its 30-minute limit.

## offset_mismatch: the worst sample rose from 9.91 to 11.84 mV with the power-down devices
- Seen: the whole sign-off run at cb08549 (.ci/run on a clean clone) gives offset_mismatch from
  -11.19 to 11.84 mV over its 60 samples (offset, extracted core), against -9.54 to 9.91 mV at
  a8e5db4, before power-down. The row was already unmet and out of reach (three records).
- Read: the 20 samples' standard deviation is 5.62 (tt), 5.87 (ss_cold) and 5.51 mV (ff_hot);
  the threshold split (tools/offset_split.py, tt, schematic, at 8324cfb) puts the sum of the
  threshold terms at 6.03 mV. So the new spread lies within what the devices' mismatch predicts,
  and the a8e5db4 samples lay below it. Which draws moved with the netlist (the PD devices in
  bias_trim, the cmfbs and sf_buffer) was not looked into; the split was not rerun at cb08549.
- Fix: none (the row stays pending with its new best figure); it needs an offset stored at FSET.
