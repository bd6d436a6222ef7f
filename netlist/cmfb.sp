* cmfb: common-mode feedback amplifier of one mibd_ota (doc/design.md).

.subckt cmfb VDD VSS OUTP OUTN VCM VBP CMC PD PDB

* ---- bias leg: one PU unit, 0.5 nA x K, into a self-cascode nfet diode ----
XPBA VDD VBP PB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ PU lower, as the OTA tail's
XPBB PB VBP NB VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PU upper
XNBA NBS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ W 0.5: the ss model gives NaN at W 0.42 above 60 C
XNBB NB NB NBS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ upper: 16x the lower's W/L

* ---- tails: the same nfet unit mirrored 1:1 from NB, one per pair ----
XTAA TA NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5 nA x K a tail
XTAB SA NB TA VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ upper: 16x the lower's W/L, as NB's
XTBA TB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTBB SB NB TB VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- sensing pairs: gate-driven, so the sign holds over the whole output range ----
XMA1 VDD OUTP SA VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4 um2: ~2.5 mV of Vth mismatch, common mode only; a few fF on the node
XMA2 CMC VCM SA VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drain 0.08 V (3.6 UT) above the tail at ss 1.62 V 0 C
XMB1 VDD OUTN SB VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 CMC VCM SB VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- CMC: one CU unit as a diode, mirrored 1:2 into each output ----
XPDA VDD CMC PCU VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ CU lower, as the OTA's output sources
XPDB PCU CMC CMC VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ CU upper: 16x the lower's W/L

* ---- power-down (PD high): the OTA's outputs, a ladder node, to VSS; its output sources off ----
XZP OUTP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ ladder node to VSS: the followers' gates (node 5) and every well's chain at a level; L=2: < 1 pA off at 70 C, the same on P and N
XZN OUTN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZC CMC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ CMC to VDD: the OTA's four CU sources off at VSG = 0, not at a leakage-set VSG

CWNB NB VSS 3f  $ estimated wire loads
CWCMC CMC VSS 3f
.ends cmfb
