# bulk_corner_hot, attempt 2 of 3: three pseudo-resistors in series per bulk input

A record of the row bulk_corner_hot (at most 0.4 Hz at 70 C, design review R6), one of three
attempts.

Each chain carrying the well's leakage I conducts about I / (k n UT) with k junctions forward in
series: a third device per chain (in a well of its own, tied to its well-side terminal as the
input-side device is) should lower G_w, and the corner, by 3/2. The new well's diode to the
substrate is in the cell for the run (7.726 um2, 11.14 um, as the other single-device wells).

Run: qfg at ff_hot, 70 C, schematic core, in a scratch copy of commit 92d3cbd with the change
below; habgmc/qfnodes.py's list of chain middles extended by the new nets (rb<i><s>m) in that
copy. The circuit as it stands, same run: f_bulk 2.245 Hz.

## Result

- f_bulk 1.560 Hz (0.69 of the circuit's, near the 2/3 expected); f_gate 0.148 Hz, unchanged.
- Not adopted: the row is not met; 16 more wells per OTA to draw.

## The change (not applied to the design)

```diff
 XRB1PA I1P VPR RB1P RB1P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRB1PB RB1P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+XRB1PM RB1P VPR RB1PM RB1PM sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+XDRB1PM VSS RB1PM sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
+XRB1PB RB1PM VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
```
(and the same on the other seven bulk chains)
