# gate_corner_hot, attempt 4: units 1.55 times once the bridges are cancelled

A record of the row gate_corner_hot (highest high-pass corner of the ten summing-gate networks
at 70 C, at most 0.1 Hz, design review R6), the fourth attempt after the three recorded in
gate_corner_hot_1.md to _3.md, made with the stopband's rework (design review R28). This one is the design as it
stands.

The corner is G_g / (2 pi C_g): G_g is whatever carries the gate's leakage (the fast-settle
switch's drain junction and the gate-side well's diode) to VQ, and does not depend on C_G
(attempts 2 and 3); C_g is mostly the gate's four C_G units. Attempt 1 (C_G 0.45 pF) came to
0.104 Hz but cost 4 dB of attenuation through the summing-node bridge (R3), and its record
names C_G about 1.5 times the design's then as what would meet the row.

## What was changed

- The bridges cancelled (design review R28; commits 4e8db77 and b5565fd): against each bridge a
  capacitor pair of the same size, P to P and N to N (cross-coupled for OTA1's V1-V2 bridge),
  sized from the model's bridge matrix (tools/size_ladder.py) and re-sized with the units. The
  attenuation no longer bounds the units: 116.7, 125.7 and 106.3 dB at 2.5 kHz (tt, ss_cold,
  ff_hot) against the row's 50 dB (ac, extracted core, commit 51a85ea).
- The bound is now the load on nodes 1 and 5: a node's MIM is its capacitance, set by G / wc and
  the Butterworth, less the unit inputs and the pairs that load it (bulk_corner_hot_4.md has the
  budget; doc/notes.md, "the summing-node bridges cancelled"; doc/model.md, "Sizing the ladder").
- The units 1.55 times the area: C_G 13.4 to 16.7 um squares (0.37 to 0.568 pF), C_B 12.2 to
  15.2 um squares (0.31 to 0.471 pF), commit b5565fd; the core redrawn with them
  (layout/mibd_ota.tcl, commit b834fb4: DRC no violation, LVS match, 24146 um2); the ladder and
  the pairs re-sized on the model of the extracted core with the buffer's output pole (commit
  51a85ea), leaving 0.443 pF of MIM on node 1 and 1.810 pF on node 5.

## Runs

`signoff sim signoff/habgmc.toml qfg --corner C` for C = tt, ss_cold, ff_hot (the row at 70 C),
extracted core, commit 51a85ea:

| corner, at 70 C | f_gate_hz (row gate_corner_hot) | f_bulk_hz |
|---|---|---|
| tt | 0.078 | 1.31 |
| ss_cold | 0.069 | 1.17 |
| ff_hot | 0.090 | 1.47 |

Well margin in the same runs: 316.3, 243.1 and 288.8 mV at the corners' own temperatures, 294.9,
301.1 and 288.1 mV at 70 C (at least 100 mV).

Before: the design of 1e0fc67 (whole sign-off) gave 0.136 Hz at ff_hot (0.119 tt, 0.105
ss_cold at 70 C); with these units on the schematic core, qfg, ff_hot, 70 C, commit b5565fd:
0.0965 Hz; with units 1.5 times, qfg, ff_hot, schematic core, commit 4e8db77: 0.0999 Hz. From
1e0fc67 the corner fell as 1 / C_G: 0.136 Hz / 1.53 = 0.089 Hz.

## Result

- Met at every corner on these runs: 0.078, 0.069 and 0.090 Hz against 0.1 Hz; at ff_hot the
  margin is 10 %.
- Adopted (with pr_noise_4.md); bulk_corner_hot is not met by the same change
  (bulk_corner_hot_4.md).
- Not run: the crossings of the corners (tools/crossings.sh) at 70 C with this design; the row
  holds at tt, ss_cold and ff_hot only as run here.

## The change (adopted)

```diff
-XCG1P GP I1P sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
+XCG1P GP I1P sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7
-XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
+XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
```
(and the same on the other seven gate units and seven bulk units of netlist/mibd_ota.sp), with
the cancellation pairs and the node capacitors of netlist/habgmc.sp as tools/size_ladder.py
wrote them at 51a85ea.
