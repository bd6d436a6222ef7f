# fast_settle, attempt 1 of 3: Every pseudo-resistor ten times as wide (W 4.2 um)

A record of the row fast_settle (signoff/habgmc.toml) and of the row settle_dc beside it;
doc/notes.md, "func: fast settle against the DC levels at 70 C", has the cause and all three
attempts.

Run: the func bench at ff_hot, schematic core (`signoff sim signoff/habgmc.toml func --corner
ff_hot --schematic -D view=schematic`), and qfg at ff_hot, 1.98 V (`qfg --corner ff_hot --at
vdd=1.98`, same options), in a scratch copy of the project at commit af53128 with the change below in
netlist/mibd_ota.sp. The circuit as it stands, same runs: t_settle_ms 75.9, settle_dc_mv 102.7
(wells at 1.103 V over 62 to 82 ms against a DC level of 1.000 V, inputs 1.129 V; gates 0.170 V
against 0.091 V, VQ 0.175 V), gain_db -0.074; f_bulk_hz 2.25, f_gate_hz 0.148, vws_min_mv 290.3.

The wells and gates settle towards levels set by the chains' forward drops, which carry the
pair's and the FSET switch's junction leakage: a chain with ten times the junction saturation
current carries the same leakage with a smaller drop (n UT ln(1 + I/Is)).

## Result

- func: t_settle_ms 78.6, settle_dc_mv 151.1, gain_db -0.114.
- The DC drops shrink as meant: wells 49 mV below their inputs (129 before), gates 25 mV below VQ
  (85 before). But VPR's rise at the end of FSET couples through ten times the gate overlap: the
  wells start 160 mV above their inputs and the gates 100 mV above VQ (1.290 V and 0.277 V over 22
  to 42 ms), so each node is further from its DC level than before.
- qfg: f_bulk_hz 3.54, f_gate_hz 0.374 (rows bulk_corner_hot, gate_corner_hot further off),
  vws_min_mv 307.0.
- Not adopted: both rows further off; the noise of the wider chains was not run.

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
+XRB1PA I1P VPR RB1P RB1P sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB1PB RB1P VPR WP WP sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB2PA I2P VPR RB2P RB2P sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB2PB RB2P VPR WP WP sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB3PA I3P VPR RB3P RB3P sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB3PB RB3P VPR WP WP sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB4PA I4P VPR RB4P RB4P sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB4PB RB4P VPR WP WP sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB1NA I1N VPR RB1N RB1N sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB1NB RB1N VPR WN WN sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB2NA I2N VPR RB2N RB2N sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB2NB RB2N VPR WN WN sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB3NA I3N VPR RB3N RB3N sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB3NB RB3N VPR WN WN sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB4NA I4N VPR RB4N RB4N sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRB4NB RB4N VPR WN WN sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
 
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
+XRGAP GP VPR RG1P GP sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRGBP RG1P VPR RG2P RG1P sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRGCP RG2P VPR VQ RG2P sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRGAN GN VPR RG1N GN sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRGBN RG1N VPR RG2N RG1N sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
+XRGCN RG2N VPR VQ RG2N sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
 
 * ---- fast-settle switches: gate to VQ while FS is high (case 2 of the second review) ----
 * nfet_g5v0d10v5 (thick oxide): its drain junction at GP, reverse biased by V(GP), leaks out of the
```
