# gate_corner_hot, attempt 1 of 3: gate units 0.45 pF

A record of the row gate_corner_hot (highest high-pass corner of the ten summing-gate networks
at 70 C, at most 0.1 Hz, design review R6), one of three attempts.

The corner is G_g / (2 pi C_g): C_g is mostly the gate's four C_G units; G_g is what carries the
gate's leakage (the fast-settle switch's drain junction and the gate-side well's diode) to VQ:
the three-device gate chain and the switch's channel. Larger C_G lowers the corner in proportion.

Run: qfg and noise at ff_hot (70 C, 1.98 V), schematic core, on the circuit of commit cd9c0d7
(pfet_01v8 pseudo-resistors, C_G 0.30 pF: f_gate 0.156 Hz) with gate units 14.8 um square
(0.45 pF) and bulk units 0.31 pF; this is attempt 2 of the pr_noise records
(doc/attempts/pr_noise_2.md, the same run).

## Result

- f_gate 0.104 Hz, the nearest of the three, still over 0.1 Hz.
- atten_db 54.0 at tt (ac): 4 dB of the attenuation row's margin gone through the summing-node
  bridge (R3); the design kept 0.37 pF (f_gate 0.126 Hz on the schematic then, 0.136 Hz on the
  extracted core now, at ff_hot).
- Not adopted: the row is not met and the attenuation margin is too thin for the corners.

## The change (not kept as such)

```diff
-XCG1P GP I1P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
+XCG1P GP I1P sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8
```
(and the same on the other seven gate units)
