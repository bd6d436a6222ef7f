# fast_settle, attempt 2 of 3: Every pseudo-resistor four times as wide (W 1.68 um)

A record of the row fast_settle (signoff/habgmc.toml) and of the row settle_dc beside it;
doc/notes.md, "func: fast settle against the DC levels at 70 C", has the cause and all three
attempts.

Run: the func bench at ff_hot, schematic core (`signoff sim signoff/habgmc.toml func --corner
ff_hot --schematic -D view=schematic`), and qfg at ff_hot, 1.98 V (`qfg --corner ff_hot --at
vdd=1.98`, same options), in a scratch copy of the project at commit af53128 with the change below in
netlist/mibd_ota.sp. The circuit as it stands, same runs: t_settle_ms 75.9, settle_dc_mv 102.7
(wells at 1.103 V over 62 to 82 ms against a DC level of 1.000 V, inputs 1.129 V; gates 0.170 V
against 0.091 V, VQ 0.175 V), gain_db -0.074; f_bulk_hz 2.25, f_gate_hz 0.148, vws_min_mv 290.3.

Between the circuit and attempt 1: a smaller kick from VPR for a part of the gain in drop.

## Result

- func: t_settle_ms 77.0, settle_dc_mv 105.7, gain_db -0.096.
- DC drops: wells 81 mV below their inputs, gates 47 mV below VQ; the kick at the end of FSET:
  wells 67 mV above their inputs, gates 33 mV above VQ (1.195 V and 0.209 V over 22 to 42 ms).
  The drop saved is given back by the kick.
- qfg: f_bulk_hz 2.70, f_gate_hz 0.221, vws_min_mv 298.7.
- Not adopted: neither row met, both corners further off.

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
+XRB1PA I1P VPR RB1P RB1P sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB1PB RB1P VPR WP WP sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB2PA I2P VPR RB2P RB2P sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB2PB RB2P VPR WP WP sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB3PA I3P VPR RB3P RB3P sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB3PB RB3P VPR WP WP sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB4PA I4P VPR RB4P RB4P sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB4PB RB4P VPR WP WP sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB1NA I1N VPR RB1N RB1N sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB1NB RB1N VPR WN WN sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB2NA I2N VPR RB2N RB2N sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB2NB RB2N VPR WN WN sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB3NA I3N VPR RB3N RB3N sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB3NB RB3N VPR WN WN sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB4NA I4N VPR RB4N RB4N sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRB4NB RB4N VPR WN WN sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
 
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
+XRGAP GP VPR RG1P GP sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRGBP RG1P VPR RG2P RG1P sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRGCP RG2P VPR VQ RG2P sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRGAN GN VPR RG1N GN sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRGBN RG1N VPR RG2N RG1N sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+XRGCN RG2N VPR VQ RG2N sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
 
 * ---- fast-settle switches: gate to VQ while FS is high (case 2 of the second review) ----
 * nfet_g5v0d10v5 (thick oxide): its drain junction at GP, reverse biased by V(GP), leaks out of the
```
