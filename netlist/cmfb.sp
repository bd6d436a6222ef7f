* cmfb: continuous-time common-mode feedback amplifier for one mibd_ota.
*
* Two bulk-driven pfet pairs (gates at VSS, the wells take the signals) compare OUTP and OUTN
* with VCM. The OUTP- and OUTN-side devices feed one nfet diode NC; for a differential swing
* their currents are I/2 (1 + tanh x) and I/2 (1 - tanh x), whose sum is exact, so only the common
* mode moves NC. NC is mirrored 1:1 into the pfet diode CMC, which drives the OTA's output sources
* (two CU units per output against one here: 1 nA per output for 0.5 nA here).
* Sign: common mode up -> wells of MA1, MB1 up -> their current down -> NC, CMC current down ->
* CMC rises -> output sources give less -> common mode down.
* Bulk drive (gmb ~ 0.3 gm) keeps the sensing linear over +-100 mV per output.
* Current: two PU tails of 0.5 nA x K and the 0.5 nA CMC leg: 1.5 nA at CODE 8.
* Every device in an own-signal n-well carries its ps2nw diode; junction areas W x 0.29 um.
* Wire loads: estimated 3 fF on NC and CMC.

.subckt cmfb VDD VSS OUTP OUTN VCM VBP CMC

* ---- tails: one PU unit each (the same self-cascode pfet as the OTA tail), 0.5 nA x K ----
XTAA VDD VBP TA VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTAB TA VBP SA VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTBA VDD VBP TB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTBB TB VBP SB VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- bulk-driven sensing pairs: pfet W/L 2/4, each alone in its n-well, gate at VSS ----
* Sources settle near 0.9 V, 0.2 to 0.3 V below the wells: reverse body bias, no junction current.
XMA1 NC VSS SA OUTP sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 VSS VSS SA VCM sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 NC VSS SB OUTN sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 VSS VSS SB VCM sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* their wells to substrate (~3.5 x 5.5 um each)
XDWA1 VSS OUTP sky130_fd_pr__model__parasitic__diode_ps2nw area=19 perim=18
XDWA2 VSS VCM sky130_fd_pr__model__parasitic__diode_ps2nw area=19 perim=18
XDWB1 VSS OUTN sky130_fd_pr__model__parasitic__diode_ps2nw area=19 perim=18
XDWB2 VSS VCM sky130_fd_pr__model__parasitic__diode_ps2nw area=19 perim=18

* ---- NC: self-cascode nfet diode and its 1:1 mirror (lower 0.5/20, upper 2/5) ----
XNDA ND NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNDB NC NC ND VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNMA NM NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNMB CMC NC NM VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- CMC: one CU unit as a diode (lower 0.5/20, upper 2/5), mirrored 1:2 into each output ----
XPDA VDD CMC PD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDB PD CMC CMC VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

CWNC NC VSS 3f
CWCMC CMC VSS 3f
.ends cmfb
