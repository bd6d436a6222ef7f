habgmc: second review of the plan
=================================

A second reading of the plan and the specification (no simulation at the time) raised three
cases. Each held for the plan as written. Below, each is put briefly in the project's words, with
the shortest run that showed it and what the circuit now does about it. Figures name their run:
bench, corner, netlist; runs on the schematic.

Case 1: the floating n-wells leak to the substrate, and no deck had that leak
----------------------------------------------------------------------------

Every floating n-well (the input pair's, the bulk and gate pseudo-resistors', the cmfb's sensing
wells) forms a diode with the p-substrate. The pfet_01v8 model has no substrate terminal and its
junction areas cover only source and drain, so with the plan's netlists this leak was zero in
every run, and nothing showed whether it sags a well at 70 C (design review R5).

Shortest run: the kit's diode ``sky130_fd_pr__model__parasitic__diode_ps2nw`` alone, 72 um2 and
36 um (one pair well), reverse biased by 1.1 V at 70 C: 0.13 pA.

Now: every floating n-well carries that diode with its estimated drawn area and perimeter
(``netlist/parasitic_diodes.spice`` wraps the kit's model; the netlists place it), so every bench
includes the leak. The qfg bench prints each well's margin over its pair's source and its DC input
weight (the share of its DC conductance that reaches its inputs); the project's rows
well_margin_hot (at least 100 mV) and well_weight_hot (at least 0.9) hold them at 70 C and both
supply ends. The extracted-core decks must carry the same diodes; the core is not drawn yet.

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
