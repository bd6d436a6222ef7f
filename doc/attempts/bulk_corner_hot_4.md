# bulk_corner_hot, attempt 4: units 1.55 times once the bridges are cancelled

A record of the row bulk_corner_hot (highest high-pass corner of the ten bulk networks at 70 C,
at most 0.4 Hz, design review R6), the fourth attempt after the three recorded in
bulk_corner_hot_1.md to _3.md, made with the stopband's rework (design review R28). This one is the design as it
stands.

The corner is G_w / (2 pi C_w): G_w, the conductance of a well's four bulk chains, follows the
leakage that they carry (attempt 1), and C_w is mostly the well's four C_B units. Attempt 1
showed that larger C_B lowers the corner in proportion (twice the area, 0.52 times the corner),
but every unit grew the summing-node bridge with it, and the attenuation row did not leave room
(R3).

## What was changed

- The bridges cancelled (design review R28; commits 4e8db77 and b5565fd): against each bridge a
  capacitor pair of the same size, P to P and N to N (cross-coupled for OTA1's V1-V2 bridge), sized
  from the model's bridge matrix (tools/size_ladder.py) and re-sized with the units. The
  attenuation no longer bounds the units: 116.7, 125.7 and 106.3 dB at 2.5 kHz (tt, ss_cold,
  ff_hot) against the row's 50 dB, and 99.1 dB at the worst of 20 mismatch samples at tt from 2.5
  to 100 kHz (ac and ac_mc, extracted core, commit 51a85ea).
- What bounds the units now is the load on nodes 1 and 5 (doc/notes.md, "the summing-node bridges
  cancelled", and doc/model.md, "Sizing the ladder"). A node's MIM is its capacitance, set by
  G / wc and the Butterworth, less every capacitance that already loads it: node 1 carries one OTA1
  unit, two OTA2 units and three pairs (SP-V1, V1-V2, V1-V3), node 5 four units, two pairs and the
  followers, and the pairs grow with the bridges, that is with the units. With the units of c0626c5
  (those of 1e0fc67) node 1's loads were 1.15 pF against the prototype's 1.51 pF (model, tt,
  schematic core, c0626c5). The ladder is symmetric, and its |H| does not move to first order when
  C_1 grows and C_5 falls: sized along that valley within 0.03 dB of the Butterworth to 0.8 f-3dB,
  the two nodes' MIMs together lose about 0.24 pF for each tenth of growth of the units (0.306 and
  0.400 pF at 1.5 times; model, tt, schematic core, 4e8db77).
- The units 1.55 times the area: C_G 13.4 to 16.7 um squares (0.37 to 0.568 pF), C_B 12.2 to
  15.2 um squares (0.31 to 0.471 pF), commit b5565fd; the core redrawn with them
  (layout/mibd_ota.tcl, commit b834fb4: DRC no violation, LVS match, core_rho 1.00009, 1.00008 and
  1.0001 at tt, ss_cold and ff_hot, 24146 um2); the ladder and the pairs re-sized on the model of
  the extracted core with the buffer's output pole (commit 51a85ea): 0.443 pF of MIM left on node 1
  (of 2.370 pF) and 1.810 pF on node 5 (of 3.953 pF), the passband 0.0297 dB from the Butterworth,
  within its 0.03 dB.

## Runs

`signoff sim signoff/habgmc.toml qfg --corner C` for C = tt, ss_cold, ff_hot (the row at 70 C),
extracted core, commit 51a85ea:

| corner, at 70 C | f_bulk_hz (row bulk_corner_hot) | f_gate_hz (row gate_corner_hot) |
|---|---|---|
| tt | 1.31 | 0.078 |
| ss_cold | 1.17 | 0.069 |
| ff_hot | 1.47 | 0.090 |

Well margin in the same runs: 316.3, 243.1 and 288.8 mV at the corners' own temperatures, 294.9,
301.1 and 288.1 mV at 70 C (at least 100 mV); eta 0.990.

The first cut with these units, on the schematic core (qfg, ff_hot, 70 C, commit b5565fd): f_bulk
1.49 Hz, f_gate 0.0965 Hz. The design of 1e0fc67 (whole sign-off): f_bulk 2.21 Hz at ff_hot,
1.97 tt, 1.77 ss_cold: the corner fell about as 1 / C_B (2.21 Hz / 1.52 = 1.45 Hz).

## Result

- Not met: 1.47 Hz at ff_hot against 0.4 Hz (1.31 at tt, 1.17 at ss_cold), 3.7 times over.
- Adopted for the rows it does meet (gate_corner_hot, pr_noise: gate_corner_hot_4.md,
  pr_noise_4.md) and for the attenuation; bulk_corner_hot stays unmet.

## What would meet it

The corner must fall by 3.7 at ff_hot. Either:

- C_B about 4 times the present (about 30 um square, 1.9 pF a unit): the chains' conductance does
  not depend on C_B, so the corner falls in proportion (attempt 1). By hand, scaling the loads of
  the model runs above with the unit's capacitance (C_G + C_B from 1.04 to 2.45 pF), node 1 would
  carry about 4.5 pF and node 5 about 5.0 pF of loads against nodes of 2.37 and 3.95 pF: every node
  capacitance, so G and the OTAs' and cmfbs' currents, would have to grow about 2.1 times, about
  30 nA more supply at tt (46 nA now: power at d5bb92d), beyond the budget row's 50 nA (stretch,
  tt) and about 140 nW against the power row's 180; and about 5500 um2 more per core, with the
  ladder's MIMs twice as large. At the present G the ladder leaves node 1 room for units about
  1.9 times those of 1e0fc67 (0.443 pF at about 0.12 pF for each tenth of them, a hand
  extrapolation of the runs above), where this needs C_B about 6 times them.
- Or less leakage into each well by the same 3.7 (the pair's p+ junctions in its well and the
  well's diode to the substrate), which the corner follows whatever the units (attempt 3: the
  chains conduct at least I / (2 n UT)): a smaller well per pair half, or a pair outside floating
  wells, a change of the drawn core.

The row's 0.4 Hz was set for the lvt design's leakage (design review R19).

## The change (adopted)

```diff
-XCG1P GP I1P sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
+XCG1P GP I1P sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7
-XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
+XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
```
(and the same on the other seven gate units and seven bulk units of netlist/mibd_ota.sp), with
the cancellation pairs XKS1.., XKS2.., XK12.., XK13.., XK24.., XK35.., XK45.. and the node
capacitors of netlist/habgmc.sp as tools/size_ladder.py wrote them at 51a85ea.
