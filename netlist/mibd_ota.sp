* mibd_ota: multiple-input bulk-driven quasi-floating-gate OTA, the drawn core of habgmc.
* Holds only devices that are drawn (design review R13): the floating wells' diodes to the
* substrate and the schematic's wire loads are the subcircuit core_wells of
* benches/inc/core_parasitics_*.sp, placed by the benches on the labelled inner nets:
* GP GN (summing gates), WP WN (pair wells), S (pair source), D1 D2 (pair drains), RB1P..RB4N
* (bulk chain middles, each a floating well), RG1P RG2P RG1N RG2N (gate chain middles, wells).

.subckt mibd_ota VDD VSS I1P I1N I2P I2N I3P I3N I4P I4N OUTP OUTN VBP VQ VPR CMC FS

* ---- input capacitors, cap_mim_m3_1, top plate on the summing node ----
* C_G 13.4 x 13.4 um ~0.37 pF, C_B 12.2 x 12.2 um ~0.31 pF: the pseudo-resistors' junction noise
* reaches a unit's input as i_n / (w C_B) at a well and i_n / (w C_G) at a gate, so the units were
* grown from 0.30 / 0.15 pF to hold the noise row at ff_hot with pfet_01v8 pseudo-resistors (R12,
* R21; doc/notes.md, three attempts); larger units cost attenuation through the summing-node
* bridge (R3): ac at tt, schematic, atten_db 60.8 -> 55.5.
XCG1P GP I1P sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
XCG2P GP I2P sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
XCG3P GP I3P sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
XCG4P GP I4P sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
XCG1N GN I1N sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
XCG2N GN I2N sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
XCG3N GN I3N sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
XCG4N GN I4N sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCB2P WP I2P sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCB3P WP I3P sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCB4P WP I4P sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCB1N WN I1N sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCB2N WN I2N sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCB3N WN I3N sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCB4N WN I4N sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* ---- input pair: pfet_01v8, drawn ABBA (halves 1A 2A 2B 1B), each half alone in its n-well ----
* Halves W/L 5/2 as four 1.25 um fingers (S D S D S): 20 um2 per device for flicker; finger width
* inside the 1-3 um model bin (R19); four fingers put both drains inside (no far-edge sidewall), the
* least p+ sidewall in a well for 5 um (R19: the wells' leakage is what the bulk chains carry).
* Junctions: 0.29 um contacted diffusion, full perimeters (permod = 1): drains 2 x 1.25 x 0.29 um2,
* 2 x 2 (1.25 + 0.29) um; sources 3 x 1.25 x 0.29 um2, 3 x 2 (1.25 + 0.29) um.
XM1A D1 GP S WP sky130_fd_pr__pfet_01v8 w=5 l=2 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
XM2A D2 GN S WN sky130_fd_pr__pfet_01v8 w=5 l=2 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
XM2B D2 GN S WN sky130_fd_pr__pfet_01v8 w=5 l=2 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
XM1B D1 GP S WP sky130_fd_pr__pfet_01v8 w=5 l=2 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24

* ---- bulk pseudo-resistors: input to well, two pfet_01v8 in series per input ----
* Off (VPR = VDD, VSG ~ -0.9 V) each device conducts only through its drain diffusion's junction
* to its well: the input-side device (A) in its own well tied to the middle node RB, the well-side
* device (B) in the pair well (body on WP). Both junctions are forward in the direction that feeds
* the pair well's leakage, and two in series halve the chain's conductance and its noise (R6, R7).
* pfet_01v8 as the specification names it (R12).
* W 0.42 minimum, L 1 (the channel's off leakage far below the junction's); on (VPR low, VSG
* ~ 1 V) they join input and well in microseconds.
XRB1PA I1P VPR RB1P RB1P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB1PB RB1P VPR WP WP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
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

* ---- gate pseudo-resistors: gate to VQ, three pfet_01v8 in series ----
* Each device sits in its own floating well tied to its gate-side terminal, so each conducts
* through the junction of its VQ-side diffusion, forward in the direction that feeds the gate's
* leakage (the fast-settle switch's drain and the gate well's diode; wells tied the other way
* would let the chain feed the gate no more than one reverse saturation current). Three junctions
* in series set the gate corner (R6: <= 0.1 Hz at 70 C).
XRGAP GP VPR RG1P GP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRGBP RG1P VPR RG2P RG1P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRGCP RG2P VPR VQ RG2P sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRGAN GN VPR RG1N GN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRGBN RG1N VPR RG2N RG1N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRGCN RG2N VPR VQ RG2N sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- fast-settle switches: gate to VQ while FS is high (case 2 of the second review) ----
* nfet_g5v0d10v5 (thick oxide): its drain junction at GP, reverse biased by V(GP), leaks out of the
* gate; the thick-oxide device's junction (jss 3.75e-4 A/m2, jsws 5.84e-11 A/m) leaks ~6x less at
* 70 C than nfet_01v8's (2.75e-3, 6.0e-10), and that leakage is what the gate chain must carry.
* W 0.42, L 4: off, VGS is -VQ, and near 0 as the gate sags below VQ at 70 C (the gate then acts
* as its source): its channel feeds part of the gate's leakage and counts in the gate corner; on,
* VGS >= 1.45 V settles the ~1 pF gate in microseconds.
XSGP GP FS VQ VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSGN GN FS VQ VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- tail: four PU units (self-cascode pfet, gate VBP), 0.5 nA x K each ----
* Lower W/L 0.5/16 in triode under upper 2/4 (16x the W/L): output resistance for PSRR.
XT1A VDD VBP T1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT1B T1 VBP S VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2A VDD VBP T2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2B T2 VBP S VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3A VDD VBP T3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT3B T3 VBP S VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4A VDD VBP T4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT4B T4 VBP S VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- self-cascode nfet mirrors, 1:1, pair current to the outputs ----
* Lower W/L 1/20 (20 um2 for flicker), upper 4/5 (16x): M1's current sinks from OUTP, M2's from OUTN.
XNI1A NI1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI1B D1 D1 NI1 VSS sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO1A NO1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO1B OUTP D1 NO1 VSS sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNI2A NI2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI2B D2 D2 NI2 VSS sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO2A NO2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2B OUTN D2 NO2 VSS sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- output sources: two CU units per output (self-cascode pfet, gate CMC), 0.5 nA each ----
* CU: lower 0.5/20, upper 2/5, the same unit as the cmfb's CMC diode (1:2 mirror); 20 um2 per
* output in the lower devices keeps their flicker within the budget.
XP1AA VDD CMC P1A VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1AB P1A CMC OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1BA VDD CMC P1B VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1BB P1B CMC OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2AA VDD CMC P2A VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2AB P2A CMC OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2BA VDD CMC P2B VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2BB P2B CMC OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends mibd_ota
