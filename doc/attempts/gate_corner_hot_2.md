# gate_corner_hot, attempt 2 of 3: four pseudo-resistors in the gate chain

A record of the row gate_corner_hot (at most 0.1 Hz at 70 C, design review R6), one of three
attempts.

A chain of k junctions forward biased by the leakage I it carries conducts about I / (k n UT): a
fourth device (in its own well, tied to its gate-side terminal as the others are) should lower
the chain's part of G_g by 3/4. The new well's diode to the substrate is in the cell for the run
(7.726 um2, 11.14 um, as the other single-device wells).

Run: qfg at ff_hot, 70 C (`signoff sim signoff/habgmc.toml qfg --corner ff_hot --at temp=70
--schematic -D view=schematic`), schematic core, in a scratch copy of commit 92d3cbd with the
change below; habgmc/qfnodes.py's list of chain middles extended by rg3p, rg3n in that copy. The
circuit as it stands, same run: f_gate 0.148 Hz, f_bulk 2.245 Hz.

## Result

- f_gate 0.152 Hz: no better (the new well's own diode adds leakage to the chain's middle, and
  the chain is not all of G_g: attempt 3 looks at the switch).
- noise at ff_hot (noise bench, same copy): vn 134.7 uVrms, vn_pr 81.5 uVrms.
- Not adopted.

## The change (not applied to the design)

```diff
 XRGBP RG1P VPR RG2P RG1P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
-XRGCP RG2P VPR VQ RG2P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+XRGCP RG2P VPR RG3P RG2P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+XRGDP RG3P VPR VQ RG3P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+XDRG3P VSS RG3P sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
```
(and the same on the N side)
