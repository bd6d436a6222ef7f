* mibd_ota: multiple-input bulk-driven quasi-floating-gate OTA, the drawn core (doc/design.md).

.subckt mibd_ota VDD VSS I1P I1N I2P I2N I3P I3N I4P I4N OUTP OUTN VBP VQ VPR CMC FS

* ---- input units, cap_mim_m3_1, top plate on the summing node ----
XCG1P GP I1P sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7  $ C_G 0.57 pF: junction noise reaches the input as i_n/(w C_G) (R21), gate corner 1/C_SigmaG (R6)
XCG2P GP I2P sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7
XCG3P GP I3P sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7
XCG4P GP I4P sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7
XCG1N GN I1N sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7
XCG2N GN I2N sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7
XCG3N GN I3N sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7
XCG4N GN I4N sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7
XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2  $ C_B 0.47 pF: as C_G for the wells; bridges cancelled in the top level (R28), nodes 1 and 5 bound the units
XCB2P WP I2P sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
XCB3P WP I3P sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
XCB4P WP I4P sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
XCB1N WN I1N sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
XCB2N WN I2N sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
XCB3N WN I3N sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
XCB4N WN I4N sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2

* ---- input pair: pfet_01v8, drawn ABBA (halves 1A 2A 2B 1B), each half alone in its n-well ----
* junctions: 0.29 um diffusion, full perimeters (permod = 1): drains 2, sources 3 strips of 1.25 um
XM1A D1 GP S WP sky130_fd_pr__pfet_01v8 w=5 l=2 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24  $ 20 um2 a device (flicker); 1.25 um fingers inside the bin, drains inside: least sidewall (R19)
XM2A D2 GN S WN sky130_fd_pr__pfet_01v8 w=5 l=2 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
XM2B D2 GN S WN sky130_fd_pr__pfet_01v8 w=5 l=2 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
XM1B D1 GP S WP sky130_fd_pr__pfet_01v8 w=5 l=2 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24

* ---- bulk pseudo-resistors: input to well, two pfet_01v8 in series, off while VPR = VDD ----
XRB1PA I1P VPR RB1P RB1P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ own well on RB: its junction forward toward the pair well; W minimum, channel off far below the junction
XRB1PB RB1P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ in the pair well; two in series halve the chain's conductance and noise (R6, R7)
XRB2PA I2P VPR RB2P RB2P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB2PB RB2P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB3PA I3P VPR RB3P RB3P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB3PB RB3P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB4PA I4P VPR RB4P RB4P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB4PB RB4P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB1NA I1N VPR RB1N RB1N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB1NB RB1N VPR WN WN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB2NA I2N VPR RB2N RB2N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB2NB RB2N VPR WN WN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB3NA I3N VPR RB3N RB3N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB3NB RB3N VPR WN WN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB4NA I4N VPR RB4N RB4N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB4NB RB4N VPR WN WN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- gate pseudo-resistors: gate to VQ, three pfet_01v8 in series, each well on its gate side ----
XRGAP GP VPR RG1P GP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ VQ-side junction forward toward the gate's leakage; three set the gate corner (R6)
XRGBP RG1P VPR RG2P RG1P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRGCP RG2P VPR VQ RG2P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRGAN GN VPR RG1N GN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRGBN RG1N VPR RG2N RG1N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRGCN RG2N VPR VQ RG2N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- fast-settle switches: gate to VQ while FS is high (second review, case 2) ----
XSGP GP FS VQ VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ thick oxide: drain junction ~6x less leakage at 70 C than nfet_01v8; on, settles ~1 pF in us
XSGN GN FS VQ VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- tail: four PU units (self-cascode pfet, gate VBP), 0.5 nA x K each ----
XT1A VDD VBP T1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lower, in triode
XT1B T1 VBP S VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ upper, 16x the W/L: output resistance for PSRR
XT2A VDD VBP T2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2B T2 VBP S VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3A VDD VBP T3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT3B T3 VBP S VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4A VDD VBP T4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT4B T4 VBP S VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- self-cascode nfet mirrors, 1:1: M1's current sinks from OUTP, M2's from OUTN ----
XNI1A NI1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lower: 20 um2 for flicker
XNI1B D1 D1 NI1 VSS sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ upper: 16x the W/L
XNO1A NO1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output side: the same unit as the input side, 1:1
XNO1B OUTP D1 NO1 VSS sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNI2A NI2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI2B D2 D2 NI2 VSS sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO2A NO2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2B OUTN D2 NO2 VSS sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- output sources: two CU units per output (self-cascode pfet, gate CMC), 0.5 nA each ----
XP1AA VDD CMC P1A VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ CU lower, as the cmfb's CMC diode (1:2); 20 um2 an output for flicker
XP1AB P1A CMC OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ CU upper: 16x the lower's W/L
XP1BA VDD CMC P1B VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1BB P1B CMC OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2AA VDD CMC P2A VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2AB P2A CMC OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2BA VDD CMC P2B VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2BB P2B CMC OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends mibd_ota
