* sf_buffer: differential output buffer of habgmc, two NMOS source followers.
*
* Each follower sits in its own isolated p-well over a deep n-well at VDD, with
* its body tied to its source, so its gain is gm/(gm + gds + gsink), ~1 over
* corners (no 1/n body loss, design review R11). Inputs at VCM (1.1 to 1.2 V),
* outputs at VCM - VGS (~0.75 to 0.85 V).
* Bias: 6 nA per side from a self-cascode sink on VBN (the 2 nA reference
* diode's gate line, untrimmed, PTAT).
* Load: the ADC's 2 pF per side through its switch at 1 kS/s. gm = 6 nA/(n UT)
* ~ 0.17 uS, so the output pole is ~14 kHz and a 25 mV kick settles with
* tau ~ 12 us (slew 6 nA / 2 pF = 3 V/ms) well inside a 500 us track phase.
* Noise: follower and sink noise reach the output directly, so both have
* large gates (40 um2 followers, 68 um2 sink lower devices).
* Junctions: each p-well (7 x 11 um) to its deep n-well is the kit's p-well-to-
* deep-n-well diode in its form with no series resistance (netlist/
* parasitic_diodes.spice: the combined library's pw2dn subcircuit stops the
* operating point, doc/notes.md); each deep n-well (12 x 16 um: the p-well and
* its n-well ring) to the substrate is the kit's ps2dn diode. The deep n-wells
* sit at VDD.
* Reverse biased by ~1 V, a p-well diode adds ~30 fF and ~2 fA at each output,
* beside the 2 pF load and the 6 nA sink; the deep n-well diodes only load VDD.
*
.subckt sf_buffer VDD VSS INP INN OUTP OUTN VBN

* --- P side
XMFP VDD INP OUTP OUTP sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower: 40 um2 for 1/f, W/L 0.6 -> VGS ~0.38 V at 6 nA
XDPW OUTP VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=77 perim=36  $ its p-well, 7 x 11 um (the follower and its tap), to the deep n-well at VDD
XDPD VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=192 perim=56  $ that deep n-well, 12 x 16 um (the p-well plus its n-well ring), to the substrate
XMSPC OUTP VBN nsp VSS sky130_fd_pr__nfet_01v8 w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58  $ sink upper: W/L 4x the lower's, lower VDS ~UT ln 5
XMSPL nsp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58  $ sink lower: 68 um2, 3x the reference's 2 nA

* --- N side (same devices, separate instances)
XMFN VDD INN OUTN OUTN sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower: 40 um2 for 1/f, W/L 0.6 -> VGS ~0.38 V at 6 nA
XDNW OUTN VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=77 perim=36  $ its p-well, 7 x 11 um (the follower and its tap), to the deep n-well at VDD
XDND VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=192 perim=56  $ that deep n-well, 12 x 16 um (the p-well plus its n-well ring), to the substrate
XMSNC OUTN VBN nsn VSS sky130_fd_pr__nfet_01v8 w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58  $ sink upper: W/L 4x the lower's, lower VDS ~UT ln 5
XMSNL nsn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58  $ sink lower: 68 um2, 3x the reference's 2 nA

.ends sf_buffer

