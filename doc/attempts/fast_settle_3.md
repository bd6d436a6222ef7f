# fast_settle, attempt 3 of 3: Each pseudo-resistor's diffusions 10 um long at W 0.42 um

A record of the row fast_settle (signoff/habgmc.toml) and of the row settle_dc beside it;
doc/notes.md, "func: fast settle against the DC levels at 70 C", has the cause and all three
attempts.

Run: the func bench at ff_hot, schematic core (`signoff sim signoff/habgmc.toml func --corner
ff_hot --schematic -D view=schematic`), qfg at ff_hot, 1.98 V (`qfg --corner ff_hot --at
vdd=1.98`, same options) and noise at ff_hot (same options), in a scratch copy of the project at
commit af53128 with the change below in netlist/mibd_ota.sp. The circuit as it stands, same runs:
t_settle_ms 75.9, settle_dc_mv 102.7 (wells at 1.103 V over 62 to 82 ms against a DC level of
1.000 V, inputs 1.129 V; gates 0.170 V against 0.091 V, VQ 0.175 V), gain_db -0.074; f_bulk_hz
2.25, f_gate_hz 0.148, vws_min_mv 290.3.

Attempts 1 and 2 gained junction by width, and VPR's kick through the gate overlap grew with it.
Here only the diffusion that carries each chain's current grows: every pseudo-resistor keeps
W 0.42 um, but its drain and source are drawn 10 um long (ad 4.2 um2, pd 20.84 um; in the
layout a long diffusion tongue past the contact), some 14 times the junction's saturation current
for the same gate overlap.

## Result

- func: t_settle_ms 56.9 (from 75.9), settle_dc_mv 4.09 (from 102.7: the row settle_dc is met at
  ff_hot), gain_db -0.266 (from -0.074: the diffusions' capacitance on the summing nodes moves
  the unit weights, R3; the ladder would need rescaling).
- DC drops: wells 13 mV below their inputs (129 before), gates 6.5 mV below VQ (85 before); the
  kick at the end of FSET stays small (wells 5 mV above their inputs over 22 to 42 ms).
- qfg: f_bulk_hz 10.9 (from 2.25; plan 0.4), f_gate_hz 1.40 (from 0.148; plan 0.1): the bulk
  networks' high-pass corner moves into the ECG band (the response below it was not run);
  vws_min_mv 320.6.
- noise: vn_uvrms 241.6 (limit 150, a binding row), vn_pr_uvrms 216.6 (gates 207.5): the
  chains' junction shot noise grows with their saturation current (the circuit as it stands:
  136.2 and 82.9 uVrms, extracted core, the whole sign-off run at 402715e; no schematic run of it
  was made).
- Not adopted: fast_settle is still missed (56.9 ms), and the binding noise row, the two corner
  rows and the in-band weights are lost. What it shows: the wells and gates reach their DC levels
  within a few mV only when the chains' junctions carry many times the nodes' leakage, which is
  what sets the corners and the noise. FSET targets at the leakage-set levels (a replica of a well
  and of a gate, each with its leakage and its chain but a few fF, buffered as the FSET targets:
  new switches on each well, a new port of mibd_ota and a redraw) would not touch the chains; not
  tried here.
- Tried before this one and dropped: MIM capacitors from FS to each well (0.10 pF) and gate
  (0.077 pF), so that FS's fall moves them by their DC drop at ff_hot: func at ff_hot did not
  finish in its 30 minutes (not looked into); and a fixed kick cannot follow a drop that changes
  with corner and supply.

## The change (not applied to the design)

```diff
--- a/netlist/mibd_ota.sp
+++ b/netlist/mibd_ota.sp
@@ -49,22 +49,22 @@
 * pfet_01v8 as the specification names it (R12).
 * W 0.42 minimum, L 1 (the channel's off leakage far below the junction's); on (VPR low, VSG
 * ~ 1 V) they join input and well in microseconds.
-XRB1PA I1P VPR RB1P RB1P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB1PB RB1P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB2PA I2P VPR RB2P RB2P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB2PB RB2P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB3PA I3P VPR RB3P RB3P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB3PB RB3P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB4PA I4P VPR RB4P RB4P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB4PB RB4P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB1NA I1N VPR RB1N RB1N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB1NB RB1N VPR WN WN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB2NA I2N VPR RB2N RB2N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB2NB RB2N VPR WN WN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB3NA I3N VPR RB3N RB3N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB3NB RB3N VPR WN WN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB4NA I4N VPR RB4N RB4N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB4NB RB4N VPR WN WN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+XRB1PA I1P VPR RB1P RB1P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB1PB RB1P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB2PA I2P VPR RB2P RB2P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB2PB RB2P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB3PA I3P VPR RB3P RB3P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB3PB RB3P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB4PA I4P VPR RB4P RB4P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB4PB RB4P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB1NA I1N VPR RB1N RB1N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB1NB RB1N VPR WN WN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB2NA I2N VPR RB2N RB2N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB2NB RB2N VPR WN WN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB3NA I3N VPR RB3N RB3N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB3NB RB3N VPR WN WN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB4NA I4N VPR RB4N RB4N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRB4NB RB4N VPR WN WN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
 
 * ---- gate pseudo-resistors: gate to VQ, three pfet_01v8 in series ----
 * Each device sits in its own floating well tied to its gate-side terminal, so each conducts
@@ -72,12 +72,12 @@
 * leakage (the fast-settle switch's drain and the gate well's diode; wells tied the other way
 * would let the chain feed the gate no more than one reverse saturation current). Three junctions
 * in series set the gate corner (R6: <= 0.1 Hz at 70 C).
-XRGAP GP VPR RG1P GP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRGBP RG1P VPR RG2P RG1P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRGCP RG2P VPR VQ RG2P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRGAN GN VPR RG1N GN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRGBN RG1N VPR RG2N RG1N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRGCN RG2N VPR VQ RG2N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+XRGAP GP VPR RG1P GP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRGBP RG1P VPR RG2P RG1P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRGCP RG2P VPR VQ RG2P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRGAN GN VPR RG1N GN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRGBN RG1N VPR RG2N RG1N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
+XRGCN RG2N VPR VQ RG2N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=4.2 as=4.2 pd=20.84 ps=20.84
 
 * ---- fast-settle switches: gate to VQ while FS is high (case 2 of the second review) ----
 * nfet_g5v0d10v5 (thick oxide): its drain junction at GP, reverse biased by V(GP), leaks out of the
```
