# pr_noise, attempt 3 of 3: gate units 0.37 pF (the design as it stands)

A record of the row pr_noise, one of three attempts; doc/notes.md ("mibd_ota: pfet_01v8
pseudo-resistors put the noise over its row at ff_hot") has all three and the cause.

Between attempts 1 and 2: gate units 13.4 um (0.37 pF), bulk units 12.2 um (0.31 pF), to keep
the attenuation's margin while taking most of the noise gain of attempt 2. This is the circuit
that was drawn (commit 3e3a21b) and stands now.

Run: noise and qfg at ff_hot (70 C, 1.98 V), schematic core, on the circuit of commit cd9c0d7
with the change below; then the whole sign-off on the extracted core.

## Result

- Schematic: vn_pr 85.4 uVrms (wells 58.7, gates 62.0); vn 134.3 uVrms; f_gate 0.126 Hz, f_bulk
  2.04 Hz; atten_db 55.5 at tt.
- Extracted core, whole sign-off at commit 402715e: vn_pr 82.9 uVrms at ff_hot (14.2 tt, 8.1
  ss_cold); the noise row met (136.2 of 150 uVrms at ff_hot).
- Adopted for the noise and attenuation rows; pr_noise stays unmet (limit 60 uVrms). Meeting it
  needs the junction currents cut (fewer or smaller junctions on each well and gate) or units
  larger again, which the attenuation row does not leave room for.

## The change (adopted)

```diff
-XCG1P GP I1P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
+XCG1P GP I1P sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
-XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
+XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
```
(and the same on the other seven gate units and seven bulk units)
