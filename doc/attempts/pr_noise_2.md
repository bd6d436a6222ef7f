# pr_noise, attempt 2 of 3: bulk units 0.31 pF and gate units 0.45 pF

A record of the row pr_noise, one of three attempts; doc/notes.md ("mibd_ota: pfet_01v8
pseudo-resistors put the noise over its row at ff_hot") has all three and the cause.

After attempt 1 the gates carried most of vn_pr (76.8 of 97.5 uVrms): the gate units grow from
12 to 14.8 um (0.30 to 0.45 pF), on top of attempt 1's bulk units.

Run: noise and qfg at ff_hot (70 C, 1.98 V), schematic core, on the circuit of commit cd9c0d7
with the change below.

## Result

- vn_pr 77.1 uVrms (wells 57.8, gates 51.1); vn 127.2 uVrms.
- f_gate 0.104 Hz, f_bulk 2.04 Hz; atten_db 54.0 at tt (ac): 4 dB of the 50 dB row's margin gone
  through the summing-node bridge (design review R3).
- Not adopted: vn_pr over the row, and the attenuation too near its row for the corners.

## The change (not kept as such)

```diff
-XCG1P GP I1P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
+XCG1P GP I1P sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8
-XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
+XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
```
(and the same on the other seven gate units and seven bulk units)
