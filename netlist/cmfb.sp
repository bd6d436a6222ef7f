* cmfb: continuous-time common-mode feedback amplifier for one mibd_ota.
*
* Two gate-driven nfet pairs compare OUTP and OUTN with VCM. Each pair has its own tail of
* 0.5 nA x K; the VCM-side drains of both pairs meet in the pfet diode CMC, the output-side drains
* go to VDD. In weak inversion the VCM-side currents are I/(1 + exp(x)) and I/(1 + exp(-x)) for a
* differential swing x (in n UT), whose sum is exactly I, so only the common mode moves CMC.
* CMC drives the OTA's output sources (two CU units per output against one here: 1 nA per output
* for 0.5 nA here).
* Sign: common mode up -> MA1, MB1 take more of their tails -> MA2, MB2 and the CMC diode less ->
* CMC rises -> output sources give less -> common mode down.
* The outputs drive gates only, so the sign holds over the whole output range, 0 to VDD: an
* output far below VCM cuts its sensing device off and its whole tail goes to CMC (the sources
* then give 4 nA against the OTA's 2 nA of sinks), an output far above takes its tail from CMC
* (both far above: sources off). Bulk-driven pfet sensing (wells on the outputs) loses its
* sign below ~0.3 V: the source and drain junctions forward into the wells and take the tail from
* the channel, and the filter then holds a second stable state with every ladder node near 20 mV
* (and an unstable one near 0.2 V between the two) at every corner tried.
* Gate drive gives about 1/(n - 1) ~ 2.5 times the bulk-driven gain: the CM loop crosses over at
* 2.3 to 3.0 kHz with 73 to 76 deg of margin (stb bench). Linear over about +-n UT (~40 mV) of
* common mode; in place the ladder's common mode sits 3 to 6 mV below VCM.
* Headroom: the tail node sits at VCM - VGS, 0.66 to 0.71 V; the VCM-side drains at CMC, 0.75 V
*   (ss, 1.62 V, 0 C) to 1.25 V (ff, 1.98 V, 70 C).
* Current: the 0.5 nA x K bias leg and two tails of 0.5 nA x K: 1.5 nA at CODE 8.
* Junction areas W x 0.29 um. Wire loads: estimated 3 fF on NB and CMC.

.subckt cmfb VDD VSS OUTP OUTN VCM VBP CMC

* ---- bias leg: one PU unit (the OTA tail's self-cascode pfet, gate VBP), 0.5 nA x K ----
XPBA VDD VBP PB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPBB PB VBP NB VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its nfet diode NB: self-cascode, lower 0.5/20 (W 0.5: the ss model's NaN at W 0.42 above 60 C),
* upper 2/5 (16x the W/L of the lower)
XNBA NBS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBB NB NB NBS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- tails: the same nfet unit mirrored 1:1 from NB, one per pair ----
XTAA TA NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTAB SA NB TA VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTBA TB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTBB SB NB TB VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- sensing pairs: nfet W/L 1/4, gates on OUTP / OUTN and VCM ----
* The VCM-side drains keep 0.08 V (3.6 UT, 97 % of the saturated current) above the tail node at
* ss, 1.62 V, 0 C, 0.15 V and more elsewhere. 4 um2: ~2.5 mV of Vth mismatch, a common-mode
* offset only; each gate loads its ladder node side with a few fF, about what a sensing well did.
XMA1 VDD OUTP SA VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2 CMC VCM SA VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 VDD OUTN SB VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 CMC VCM SB VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- CMC: one CU unit as a diode (lower 0.5/20, upper 2/5), mirrored 1:2 into each output ----
XPDA VDD CMC PD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDB PD CMC CMC VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

CWNB NB VSS 3f
CWCMC CMC VSS 3f
.ends cmfb
