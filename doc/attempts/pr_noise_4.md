# pr_noise, attempt 4: units 1.55 times once the bridges are cancelled

A record of the row pr_noise (junction shot noise of the pseudo-resistors, the pair's junctions
on its wells and the fast-settle switches' drains, 1 to 250 Hz, at most 60 uVrms), the fourth
attempt after the three recorded in pr_noise_1.md to _3.md, made with the stopband's rework (design review R28).
This one is the design as it stands.

A junction noise current i_n at a well reaches a unit's input as i_n / (w C_B), at a gate as
i_n / (w C_G), whatever the node's total capacitance: larger units divide it down (attempts 1 and
2). Attempt 3 kept C_G 0.37 pF and C_B 0.31 pF because larger units cost attenuation through the
summing-node bridge (R3): 82.9 uVrms at ff_hot on the extracted core (whole sign-off at
402715e).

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
- Why 1.55 and not 1.5: at 1.5 times (C_G 16.4, C_B 15 um squares) vn_pr was 60.6 uVrms at
  ff_hot, over the row (noise, ff_hot, schematic core, commit 4e8db77).

## Runs

`signoff sim signoff/habgmc.toml noise --corner C`, extracted core, commit 51a85ea (tt and
ss_cold run again on the working tree of 098eda7, whose netlists, benches and layout are
51a85ea's: the same figures):

| corner | vn_pr_uvrms (row pr_noise) | vn_uvrms (row noise) | vn_sampled_uvrms (row noise_sampled) |
|---|---|---|---|
| tt | 9.13 | 102.19 | 105.46 |
| ss_cold | 5.25 | 103.63 | 105.84 |
| ff_hot | 56.92 | 119.22 | 123.69 |

At ff_hot the parts by kind of junction: bulk chains 30.2, gate chains 34.8, the pair's junctions
28.2, the fast-settle switches 17.8 uVrms; by OTA 40.2 (OTA1) and 20.1 to 20.2 (OTAs 2 to 5);
BSIM4's part (vn_bsim_uvrms) 104.8 uVrms.

Before: the design of 1e0fc67 (whole sign-off): 82.9 uVrms at ff_hot (14.2 tt, 8.1 ss_cold),
noise 139.4; with these units on the schematic core (noise, ff_hot, commit b5565fd): vn_pr 58.9,
noise 118.9 uVrms. From 1e0fc67 the junction noise fell about as 1 / C: 82.9 / 1.53 = 54 uVrms.

## Result

- Met at every corner on these runs: 56.9 uVrms at ff_hot against 60 (5 % of margin), 9.1 at
  tt, 5.2 at ss_cold. The noise row's figure fell with it, 139.4 to 119.2 uVrms at ff_hot.
- Adopted (with gate_corner_hot_4.md); bulk_corner_hot is not met by the same change
  (bulk_corner_hot_4.md).
- Not run: the crossings of the corners (tools/crossings.sh) with this design.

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
