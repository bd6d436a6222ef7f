# gate_corner_hot, attempt 3 of 3: the fast-settle switch stacked

A record of the row gate_corner_hot (at most 0.1 Hz at 70 C, design review R6), one of three
attempts.

At 70 C the gate sags below VQ and the off fast-settle switch (nfet_g5v0d10v5, W 0.42, L 4, gate
at 0 V) conducts from VQ into the gate through its channel, with the gate as its source: its
channel is part of G_g. Two switches in series (the stack effect) should cut that channel's
conductance.

Run: qfg at ff_hot, 70 C, schematic core, in a scratch copy of commit 92d3cbd with the change
below. The circuit as it stands, same run: f_gate 0.148 Hz.

## Result

- f_gate 0.162 Hz: worse. With less current from the channel, the gate sags further and the
  chain's junctions, forward biased harder, carry more of the leakage at a higher conductance.
- A side run with the single switch at L 1 (its channel stronger): f_gate 0.449 Hz, far worse:
  the channel acts on the gate as a conductance, not as a current source.
- Not adopted.

## What would meet it

G_g follows the gate's leakage, whatever carries it: less leakage at the gate (the switch's drain
junction and the gate-side well's diode) or C_g larger by about 1.5 (attempt 1's 0.45 pF gave
0.104 Hz on a leakier circuit), which costs attenuation through the summing-node bridge (R3).

## The change (not applied to the design)

```diff
-XSGP GP FS VQ VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
+XSGP GP FS SGMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
+XSGP2 SGMP FS VQ VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
```
(and the same on the N side)
