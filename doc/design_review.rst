habgmc: design review table
===========================

One table for every finding of the reviews of habgmc: the design review of the plan (R1 to R11),
the second review of the plan (cases 1 to 3, written out below the table) and the review of the
first circuit (R12 to R22) and the review of the finished filter (R23 to R29). Each row gives the failing case, its severity (high: a binding row
of the specification fails or a run is void; medium: a figure is wrong or a margin is gone; low:
reading), the fix or the reason for none, and the run or test that covers it, with what it
showed. Unless a row says otherwise, figures come from the whole ``signoff run`` named in the
heading of README's table of results (.ci/run on a clean clone), where every bench of the whole
filter runs the extracted core in all five OTAs and the other blocks as schematics; R18 is
answered by reading the netlists and benches; R14 and R15 give the scratch
runs that answered them, until the next whole run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - run or test that covers it, and what it showed
   * - R1
     - capacitors sized on twice the G that the OTA gives: f-3dB at 120-150 Hz
     - high
     - G defined as the short-circuit current out of OUTP per unit volt; C_k = g_k G/wc (node 1),
       2 g_k G/wc (nodes 2-5)
     - core bench ``g_ns`` on the extracted core (signoff/mibd_ota.toml); ``ac.f3db_hz`` at code 8
       and the trim search at every corner (rows f3db, f3db_untrimmed): see README
   * - R2
     - unit inputs load the ladder nodes; ignored, f-3dB moves to ~196 Hz
     - high
     - each floating MIM is the node capacitance less the unit, cmfb, buffer and wire loads
       (netlist/habgmc.sp comments); scaled once on the extracted core (doc/notes.md)
     - ``ac.f3db_hz`` at code 8, tt: 252.3 Hz with the first extracted core after the rescale
       (ac, tt, extracted, scratch run); the final figure in README
   * - R3
     - the summing nodes bridge two ladder nodes round L2 and L4: ~52 dB at 2.5 kHz
     - high
     - unit sizes bounded; larger units for the noise repair (R21) were weighed against this row;
       since R28 each bridge is cancelled, and the units are bounded by the loads of nodes 1 and 5
       instead (1.55 times those of R21)
     - row atten at every corner on the extracted core (README); ``ac.alias_db`` (R16); rows
       stopband_shape and atten_deep (R28)
   * - R4
     - passband gain is rho^-3; the first plan's +-3 % allows +-0.8 dB
     - high
     - core row on rho at 10 Hz, 1 +- 0.005; units drawn alike in common-centroid arrays
     - core bench ``rho`` (row core_rho, signoff/mibd_ota.toml, extracted core, every corner);
       rows gain, func and gain_mismatch (20 samples a corner)
   * - R5
     - wells sag onto the source junction at 70 C
     - high
     - well at least 0.1 V above the source; VQ from a replica; bulk chains sized for the leakage
     - ``qfg.vws_min_mv`` and ``qfg.eta`` at 70 C, both supplies (rows well_margin_hot,
       well_weight_hot) and at each corner (row well_margin; R15 for what 0 C runs can show)
   * - R6
     - bulk network corner far above the gate's; noise at ff_hot
     - high
     - corners from the noise budget; qfg prints both
     - ``qfg.f_gate_hz``, ``qfg.f_bulk_hz`` at 70 C (rows gate_corner_hot, bulk_corner_hot,
       pending with their attempts); row noise
   * - R7
     - BSIM4 has no junction shot noise; the default gmin swamps the pA nodes
     - high
     - the noise bench adds the junctions' shot noise (exact form since R21); gmin=1e-15, then
       1e-14 once the pfet_01v8 pseudo-resistors left 0 C runs without an operating point
       (doc/notes.md)
     - ``noise.vn_pr_uvrms`` (row pr_noise); tests/test_junction.py (junction currents and
       conductances against ngspice's own op of single devices)
   * - R8
     - after a supply ramp the gates drain for minutes
     - high
     - FSET: every pseudo-resistor conducts, gate switches to VQ, VQ clamp
     - ``func.t_settle_ms`` (row fast_settle, pending with its figure); rows func_typ, func
   * - R9
     - the func bench read the ADC's reset kick at the pins
     - medium
     - gain from the held samples; ADC reset to a fixed common mode
     - ``func.gain_db``, ``func.settle_err_pct`` at every corner
   * - R10
     - the f-3dB allocation filled the window
     - medium
     - trim +-2.3 %, temperature +-7 %, supply +-4 %, mismatch +-6 %
     - trim bench at the four temp/vdd points of each process (row f3db), codes chosen afresh on
       the extracted core
   * - R11
     - a PMOS follower does not fit under 1.62 V; an NMOS one with grounded body moves the gain
     - high
     - NMOS followers in isolated p-wells, body to source
     - row gain at every corner; ``func.out_cm_v``
   * - case 1
     - the floating n-wells leak to the substrate and no deck had that leak
     - high
     - the kit's ps2nw diode on every floating n-well; since R13 placed by the benches on the
       labelled wells with the drawn areas
     - rows well_margin_hot, well_weight_hot; every deck's well check (``wells_min_v``)
   * - case 2
     - with FSET high a pfet pseudo-resistor at VQ cannot conduct
     - high
     - thick-oxide nfet switch from each summing gate to VQ; VQ clamp in bias_trim
     - ``func.t_settle_ms`` (row fast_settle)
   * - case 3
     - releasing FSET with a signal present stores an offset
     - high
     - in_switch parts OTA1's inputs from the pins and joins them while FSET is high
     - row offset (func); rows offset_mismatch (offset bench, 20 samples a corner)
   * - R12
     - the pseudo-resistors were pfet_01v8_lvt; the specification names pfet_01v8
     - high
     - pfet_01v8 in every bulk and gate chain; the noise row held by larger input units
       (three attempts in doc/notes.md)
     - row noise at every corner; rows gate_corner_hot, bulk_corner_hot, pr_noise (pending, three
       attempts each recorded in doc/attempts/)
   * - R13
     - wire loads and well diodes inside the drawn cell fail LVS; dropping the diodes drops the
       leakage
     - high
     - the cell holds only drawn devices; ``core_wells`` (benches/inc/core_parasitics_*.sp) places
       the diodes, and on schematic runs the wire loads, on the labelled nets
     - LVS of mibd_ota (signoff/mibd_ota.toml); well_margin_hot on the schematic before and
       after the move: doc/notes.md
   * - R14
     - ripple.shift_uv of 481 uV at ss_cold is not understood
     - medium
     - the two transients started from two operating points (the square began 10 mV above VDD)
       and the slow wells and gates kept the difference; the square now starts at VDD, so both
       runs start from one operating point (doc/notes.md)
     - ``ripple.shift_uv`` at every corner (stretch row ripple), extracted core, scratch runs for
       commit 35f7717: 0.41 (ss_cold), 0.61 (tt), 0.86 uV (ff_hot), from 506, 204 and 46
   * - R15
     - well_margin at ss_cold put down to gmin without a run
     - medium
     - shown: the operating point's margin moves with gmin (35.7 mV at 1e-14 S, 123.3 at 1e-15;
       none found below); gmin carries 440 times the wells' junction leakage at ss, 0 C. qfg reads
       the margin at the end of a power-up transient at gmin 1e-17 S, and at the operating point
       only where gmin carries at most a quarter of the leakage (70 C) (doc/notes.md)
     - ``qfg.vws_min_mv`` (rows well_margin, well_margin_hot) with ``qfg.gmin_ratio``, extracted
       core, scratch runs for commit 35f7717: 288.8 mV (ss_cold), 323.2 (tt), 288.8 to 301.1 at 70 C;
       the wells' DC level at 0 C is not known from a run (doc/notes.md)
   * - R16
     - the stopband follows the Butterworth only to about -25 dB; the alias band starts at 750 Hz
     - medium
     - ac prints ``alias_db`` (least attenuation from 750 Hz to 10 kHz); the bridge that sets
       the floor named from a run with it broken (doc/notes.md)
     - ``ac.alias_db`` at every corner (printed, no row); the floor itself removed by R28
   * - R17
     - two review tables and two documents folders
     - low
     - this one table; docs/ moved into doc/
     - reading
   * - R18
     - netlists open with long essays
     - low
     - every netlist and deck opens with one title line; the reasons for sizes sit beside the
       devices; the design and bench descriptions are doc/design.md and doc/benches.md
     - reading (netlist/, benches/)
   * - R19
     - the pair in the schematic had no drain sidewall and sat on a bin edge
     - high
     - four half instances ABBA, four 1.25 um fingers each (inside the 1-3 um bin), drains inside,
       full perimeters; drawn so (Magic reports the same junction values)
     - LVS of mibd_ota; noise and qfg at ff_hot on the schematic, then extracted
   * - R20
     - noise and qfg read junctions through device paths, void on the extracted netlist
     - high
     - junctions found by their nets in the run's cell netlist, parameters from the kit's model
       files, voltages of labelled nets (habgmc/junction.py, habgmc/qfnodes.py); S labelled
     - noise and qfg on the extracted core at every corner; tests/test_junction.py
   * - R21
     - the added junction noise was 2q|I| + 4kTg and left out the pair's own junctions
     - high
     - exact 2q(I + 2Is) with the direction of bias from node voltages, and every reverse junction
       on a well or gate (pair, FSET switch drains)
     - row noise; ``noise.vn_pr_*`` shares; tests/test_junction.py
   * - R22
     - the diode include would count the wells' capacitance twice on extracted runs, and
       misspelt hierarchical names float silently
     - medium
     - the extracted include zeroes the diodes' junction-capacitance multipliers; every deck
       writes the diode nodes' voltages and its post script fails a node that is not a real well
       (habgmc/wells.py)
     - every bench of the whole filter prints ``wells_min_v`` and ``wells_min_ratio``;
       tests/test_wells.py
   * - R23
     - the pair replica in bias_trim (net srep) drives no node and burns 1 nA x K
     - low
     - removed with its two PU units and its well diode (netlist/bias_trim.sp)
     - ``power.bias_na`` at tt: 7.58 nA at c0626c5, 6.58 nA without the replica (power, tt,
       extracted, 5b1b6b4, scratch run); 5.95 to 7.61 nA over every corner and crossing
       (doc/corners.md); row power, README
   * - R24
     - the follower sinks (W17 L4 under W17 L1) mirror a reference of W1/L20 units: buffer_na
       9.2 to 16.6 nA against 12 planned
     - medium
     - each sink is 58 of the reference's own W1/L20 units under an upper of the reference's
       ratio (netlist/sf_buffer.sp), so the ratio is a count of identical devices; 58, not 60,
       centres the PTAT reference's 0 to 70 C range on 12 nA (doc/notes.md)
     - ``power.buffer_na`` 10.63 to 13.38 nA (-11.4 to +11.5 % of 12) over tt, ss_cold, ff_hot and
       the six crossings (power, extracted, d5bb92d, scratch runs; doc/corners.md)
   * - R25
     - the ADC samples the buffer's wideband noise: about 127 uVrms in band at tt and 162 at
       ff_hot after sampling, where the noise row counts 103 and 139
     - high
     - a 10 pF floating MIM across OUTP-OUTN in sf_buffer (output pole near 1.05 kHz); the noise
       bench sweeps .noise to 100 kHz and prints ``vn_sampled_uvrms``, the in-band noise with
       what 1 kS/s sampling folds in from 500 Hz to 100 kHz (an estimate from .noise)
     - project row noise_sampled (at most 150 uVrms) at every corner; ``func.settle_err_pct``
       (the ADC's track still settles); README
   * - R26
     - a 2.5 kHz tone of 500 mVpp costs 0.23 dB of the 50 Hz gain while the ADC cannot see it
     - medium
     - a short bench: the 50 Hz gain from held samples with the tone beside it, and without it,
       from one operating point (benches/blocker.sp); the tone of 0.1 dB loss from a sweep at tt
       (``make blocker-sweep``, doc/blocker_sweep.md, in the datasheet)
     - project row blocker (within +-0.5 dB) at every corner; ``blocker.loss_db``; README
   * - R27
     - FSET of "a few ms" leaves VQ high and the well margin near 155 mV at ss_cold
     - high
     - VQ driven both ways while FSET is high (bias_trim: a copy of VQ's follower and its sink
       ten times over, at the same current density, beside the switched diode clamp); one FSET
       length, 10 ms (benches/inc/fset.sp, the pin table), in func, qfg, overload and the wake
       bench, each post checking its pulses against it
     - project row fset_release (gates within 10 mV of VQ's level as FSET falls, func, every
       corner): 2.30 (tt), 3.18 (ss_cold), 1.04 mV (ff_hot); qfg with FSET 10 ms: well margin
       319.7 (tt), 289.7 (ss_cold), 290.2 mV (ff_hot), 289.6 to 303.0 mV at 70 C (func and
       qfg, extracted core, .ci/run on a clean clone at cb08549); the ladder-wide dip
       (scratch deck, ss_cold): gates 0.79 V high after the dip, 3.19 mV from VQ's level as
       FSET falls (doc/notes.md)
   * - R28
     - the stopband is not a fifth order: alias_db 36.6 dB at tt against 47.7 for a Butterworth;
       a floor near 64 dB from the summing-node bridges
     - high
     - each bridge cancelled by the same capacitance cross-coupled (a MIM pair, P to P and N to
       N, against a bridge from P to N), sized from the model's bridge matrix; the ladder
       re-sized on the model with the output pole (tools/size_ladder.py, model/sizing.py); the
       ac bench runs to 100 kHz; planted fault bridge_cancel_cross (one pair cross-coupled the
       wrong way) caught by stopband_shape
     - project rows stopband_shape (largest shortfall below the ideal fifth order at the bench's
       own f-3dB, 2 to 4 times f-3dB, at most 2 dB) at every corner and atten_deep (least
       attenuation 2.5 to 100 kHz, at least 80 dB, 20 mismatch samples a corner); the fault in
       the sign-off's faults check; README
   * - R29
     - the datasheet states no ADC track time; a 50 us track fails the gain row
     - medium
     - datasheet, pin table and load: track 0.5 ms of each 1 ms sample
     - ``func.gain_db`` with the func bench's 0.5 ms track; README

Second review of the plan: the three cases
-------------------------------------------

Case 1: the floating n-wells leak to the substrate, and no deck had that leak
----------------------------------------------------------------------------

Every floating n-well (the input pair's, the bulk and gate pseudo-resistors', the cmfb's sensing
wells) forms a diode with the p-substrate. The pfet_01v8 model has no substrate terminal and its
junction areas cover only source and drain, so with the plan's netlists this leak was zero in
every run, and nothing showed whether it sags a well at 70 C (design review R5).

Shortest run: the kit's diode ``sky130_fd_pr__model__parasitic__diode_ps2nw`` alone, 72 um2 and
36 um (one pair well), reverse biased by 1.1 V at 70 C: 0.13 pA.

Now: every floating n-well carries that diode with its estimated drawn area and perimeter
(``netlist/parasitic_diodes.spice`` wraps the kit's model; since R13 the benches place it on the
drawn core's labelled wells through ``core_wells``), so every bench includes the leak. The qfg bench prints each well's margin over its pair's source and its DC input
weight (the share of its DC conductance that reaches its inputs); the project's rows
well_margin_hot (at least 100 mV) and well_weight_hot (at least 0.9) hold them at 70 C and both
supply ends. The extracted-core decks carry the same diodes, without their capacitance (R22).

Case 2: with FSET high, a pfet pseudo-resistor at VQ cannot conduct
-------------------------------------------------------------------

VQ, the summing gates' bias, sits about one pfet VSG below the pair's source, near 0.2 V. A pfet
pseudo-resistor between a gate and VQ, its own gate pulled to VSS by FSET, sees a VSG of only
about VQ, so it stays nearly off, and after a supply ramp the gates, lifted by their input
capacitors, would drain to VQ in minutes.

Now: each summing gate has a thick-oxide nfet_g5v0d10v5 switch to VQ (W/L 0.42/4; its drain
junction leaks less at 70 C than the thin-oxide device's), driven from FSET through the
new mibd_ota port FS, beside the pfet pseudo-resistors; VPR still drives the bulk and gate
pseudo-resistors. VQ itself, a follower with a 0.5 nA sink, could not take back the charge of ten
lifted gates (some 12 pF) within FSET, so bias_trim adds a diode-connected nfet on VQ that FSET
switches in and that draws nothing while FSET is low. The func bench prints when the gates and
wells have come within 5 mV of their values at the end of the run (t_settle_ms; project row
fast_settle); at 70 C they still drift afterwards toward their own DC levels, which leakage sets
some tens of mV from the FSET targets (signoff/pending).

Case 3: releasing FSET with a signal present stores an offset
-------------------------------------------------------------

While FSET is high the bulk pseudo-resistors join the inputs of every well, and the ladder
settles onto the instantaneous input; when FSET falls, the input and bulk capacitors keep that
state, and it decays only through the pseudo-resistors in cutoff (seconds to minutes).

Shortest run: func at tt with FSET falling at the crest of the 50 Hz tone, before the fix:
offset_mv = -42.3 (schematic, bias and buffer as stand-ins then).

Now: the leaf cell ``in_switch`` parts OTA1's signal inputs from the pins while FSET is high and
joins them to each other (transmission gates of nfet_01v8 and pfet_01v8), so the ladder settles
onto a zero differential input; they rejoin the pins once VPR has turned the pseudo-resistors
off. They are not held at VCM, as first built: through OTA1's conducting bulk pseudo-resistors
that tied VCM to the ladder nodes whose common mode the cmfbs hold against it, and VCM sagged
some 45 mV for the whole of FSET (doc/notes.md). The func bench releases FSET at a crest of the
tone and prints offset_mv; the project row offset holds it within +-5 mV.
