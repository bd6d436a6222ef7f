# offset_mismatch, attempt 1 of 3: Mirror and output-unit lower devices four times the area

A record of the row offset_mismatch, one of three attempts; doc/notes.md has
the split by device and all three attempts.

The off-well devices carry 46 % of the offset's variance (tools/offset_split.py, tt, schematic:
mirror lower devices 28 %, output-unit lower devices 18 %). Each lower device is made two in
series at twice the width, four times the gate area at the same W/L (L above 20 um has no model
bin in the kit).

Run: the offset bench at tt with 20 fixed-seed mismatch samples, schematic core
(`signoff sim signoff/habgmc.toml offset --corner tt --samples 20 --schematic -D view=schematic`)
in a scratch copy of the project at commit c510b49 with the change below in netlist/mibd_ota.sp.
The circuit as it stands, same run: offset_mv -13.7 to 6.5 mV, sigma 5.17 mV, 9 of 20 outside
+-5 mV.

## Result

- offset_mv -8.72 to 6.30 mV, sigma 4.27 mV, 3 of 20 outside +-5 mV (worst: sample 16).
- wells_min_v fell to 23 mV in one sample (148 mV before); not looked into.
- Cost: the mirrors' 80 um2 gates put about 1.4 pF on each pair drain; a redraw of the core.
- Not adopted: the row is not met.

## The change (not applied to the design)

```diff
--- a/netlist/mibd_ota.sp
+++ b/netlist/mibd_ota.sp
@@ -102,25 +102,33 @@
 
 * ---- self-cascode nfet mirrors, 1:1, pair current to the outputs ----
 * Lower W/L 1/20 (20 um2 for flicker), upper 4/5 (16x): M1's current sinks from OUTP, M2's from OUTN.
-XNI1A NI1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XNI1A NI1 D1 NI1M VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
+XNI1C NI1M D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
 XNI1B D1 D1 NI1 VSS sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
-XNO1A NO1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XNO1A NO1 D1 NO1M VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
+XNO1C NO1M D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
 XNO1B OUTP D1 NO1 VSS sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
-XNI2A NI2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XNI2A NI2 D2 NI2M VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
+XNI2C NI2M D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
 XNI2B D2 D2 NI2 VSS sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
-XNO2A NO2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XNO2A NO2 D2 NO2M VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
+XNO2C NO2M D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
 XNO2B OUTN D2 NO2 VSS sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
 
 * ---- output sources: two CU units per output (self-cascode pfet, gate CMC), 0.5 nA each ----
 * CU: lower 0.5/20, upper 2/5, the same unit as the cmfb's CMC diode (1:2 mirror); 20 um2 per
 * output in the lower devices keeps their flicker within the budget.
-XP1AA VDD CMC P1A VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
+XP1AC VDD CMC P1AM VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XP1AA P1AM CMC P1A VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
 XP1AB P1A CMC OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
-XP1BA VDD CMC P1B VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
+XP1BC VDD CMC P1BM VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XP1BA P1BM CMC P1B VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
 XP1BB P1B CMC OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
-XP2AA VDD CMC P2A VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
+XP2AC VDD CMC P2AM VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XP2AA P2AM CMC P2A VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
 XP2AB P2A CMC OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
-XP2BA VDD CMC P2B VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
+XP2BC VDD CMC P2BM VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XP2BA P2BM CMC P2B VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
 XP2BB P2B CMC OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
 
 .ends mibd_ota
```
