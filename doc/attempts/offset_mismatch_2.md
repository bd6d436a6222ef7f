# offset_mismatch, attempt 2 of 3: Pair halves twice the area

A record of the row offset_mismatch, one of three attempts; doc/notes.md has
the split by device and all three attempts.

The pair halves carry 51 % of the variance (sigma 4.37 mV alone). Each half goes from W 5 to
W 10 (eight 1.25 um fingers), L 2, full perimeters.

Run: the offset bench at tt with 20 fixed-seed mismatch samples, schematic core
(`signoff sim signoff/habgmc.toml offset --corner tt --samples 20 --schematic -D view=schematic`)
in a scratch copy of the project at commit c510b49 with the change below in netlist/mibd_ota.sp.
The circuit as it stands, same run: offset_mv -13.7 to 6.5 mV, sigma 5.17 mV, 9 of 20 outside
+-5 mV.

## Result

- The schematic's well diodes (benches/inc/core_parasitics_schematic.sp) kept their present
  size: the larger pair wells' own diodes are not in these figures.
- offset_mv -11.86 to 5.66 mV, sigma 4.50 mV, 6 of 20 outside +-5 mV (worst: sample 7).
- Cost at ff_hot, 70 C (qfg and noise benches, schematic): f_bulk 2.25 -> 2.70 Hz, vn_pr
  86.0 -> 90.1 uVrms, noise 137.2 -> 137.0 uVrms: the larger junctions in each well.
- Not adopted: the row is not met and two pending rows get worse.

## The change (not applied to the design)

```diff
--- a/netlist/mibd_ota.sp
+++ b/netlist/mibd_ota.sp
@@ -36,10 +36,10 @@
 * least p+ sidewall in a well for 5 um (R19: the wells' leakage is what the bulk chains carry).
 * Junctions: 0.29 um contacted diffusion, full perimeters (permod = 1): drains 2 x 1.25 x 0.29 um2,
 * 2 x 2 (1.25 + 0.29) um; sources 3 x 1.25 x 0.29 um2, 3 x 2 (1.25 + 0.29) um.
-XM1A D1 GP S WP sky130_fd_pr__pfet_01v8 w=5 l=2 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
-XM2A D2 GN S WN sky130_fd_pr__pfet_01v8 w=5 l=2 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
-XM2B D2 GN S WN sky130_fd_pr__pfet_01v8 w=5 l=2 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
-XM1B D1 GP S WP sky130_fd_pr__pfet_01v8 w=5 l=2 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
+XM1A D1 GP S WP sky130_fd_pr__pfet_01v8 w=10 l=2 nf=8 ad=1.45 as=1.8125 pd=12.32 ps=15.4
+XM2A D2 GN S WN sky130_fd_pr__pfet_01v8 w=10 l=2 nf=8 ad=1.45 as=1.8125 pd=12.32 ps=15.4
+XM2B D2 GN S WN sky130_fd_pr__pfet_01v8 w=10 l=2 nf=8 ad=1.45 as=1.8125 pd=12.32 ps=15.4
+XM1B D1 GP S WP sky130_fd_pr__pfet_01v8 w=10 l=2 nf=8 ad=1.45 as=1.8125 pd=12.32 ps=15.4
 
 * ---- bulk pseudo-resistors: input to well, two pfet_01v8 in series per input ----
 * Off (VPR = VDD, VSG ~ -0.9 V) each device conducts only through its drain diffusion's junction
```
