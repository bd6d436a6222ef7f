* sf_buffer: the output buffer of habgmc, two NMOS source followers (doc/design.md).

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

