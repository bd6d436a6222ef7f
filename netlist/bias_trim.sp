* bias_trim: every bias line of habgmc from the 2 nA reference, with the 4-bit trim, and the
* FSET and PD logic (doc/design.md).

.subckt bias_trim VDD VSS IREF T0 T1 T2 T3 FSET PD VBP VQ VCM VBN VPR FSI PDB

* --- the reference's input: the IREF pin through a switch that opens in power-down (PD high) ---
XMPS IREF PDB ir VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ on: Ron x 2 nA ~ uV; off: the SoC's source saturates, the pin takes no current
XMPG ir PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ PD: every nfet mirror's gate to VSS; L=2 for < 1 pA off at 70 C

* --- reference diode: 20 units (100 pA each at 2 nA), self-cascode upper W=20 L=2
XMR1 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit: 20 um2, deep subthreshold
XMR2 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR6 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR7 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR8 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR9 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR10 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR11 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR12 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR13 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR14 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR15 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR16 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR17 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR18 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR19 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR20 nr ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC ir ir nr VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ upper: W/L 10x the lower's -> lower VDS ~ UT ln 11, high ro
XMVBN VBN VDD ir VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ always-on pass device: VBN gate line to the buffer, no DC current

* --- trim DAC into the VBP diode: base 17 units always on
XMB1 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ K = 0.68 at CODE 0: 17 units
XMB2 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB7 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB8 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB9 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB10 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB11 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB12 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB13 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB14 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB15 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB16 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB17 nb ir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBC VBP ir nb VSS sky130_fd_pr__nfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58  $ upper of the base group, same W/L ratio as the reference's
* bit 0: 1 unit (+4 % of K)
XMT0_1 nt0 ir st0 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0C VBP ir nt0 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ upper of the group
XMS0 st0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ source switch: Ron x I ~ uV on, < 1 pA off at 70 C (L=2)
* bit 1: 2 units (+8 % of K)
XMT1_1 nt1 ir st1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1_2 nt1 ir st1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1C VBP ir nt1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ upper of the group
XMS1 st1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ source switch: Ron x I ~ uV on, < 1 pA off at 70 C (L=2)
* bit 2: 4 units (+16 % of K)
XMT2_1 nt2 ir st2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_2 nt2 ir st2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_3 nt2 ir st2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_4 nt2 ir st2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2C VBP ir nt2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ upper of the group
XMS2 st2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ source switch: Ron x I ~ uV on, < 1 pA off at 70 C (L=2)
* bit 3: 8 units (+32 % of K)
XMT3_1 nt3 ir st3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3_2 nt3 ir st3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3_3 nt3 ir st3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3_4 nt3 ir st3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3_5 nt3 ir st3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3_6 nt3 ir st3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3_7 nt3 ir st3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3_8 nt3 ir st3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3C VBP ir nt3 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ upper of the group
XMS3 st3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ source switch: Ron x I ~ uV on, < 1 pA off at 70 C (L=2)

* --- VBP diode: 5 PU units (2.5 nA x K), separate instances matched to the OTAs' PU
XMPD1L pd1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ PU lower: long, sets the current
XMPD1U VBP VBP pd1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PU upper: cascode of the composite
XMPD2L pd2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD2U VBP VBP pd2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD3L pd3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD3U VBP VBP pd3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD4L pd4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD4U VBP VBP pd4 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5L pd5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD5U VBP VBP pd5 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- PU sources of the level generators
XMPA1L pa1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1 PU: 0.5 nA x K into Na
XMPA1U x VBP pa1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC1L pc1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 2 PU: 1 nA x K into VCM (P1)
XMPC1U VCM VBP pc1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC2L pc2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPC2U VCM VBP pc2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- PTAT levels VQ and Z from one dense diode
XMNA x x VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ dense diode (W/L 0.025): VGS ~0.43 V, small tempco
XMNB VDD x VQ VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sparse follower (W/L 5): VQ = VGS(Na) - VGS(Nb) ~0.15 V PTAT
XMQL nq ir VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ VQ sink ~0.5 nA; only its log enters VQ
XMQC VQ ir nq VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ upper: sink saturates from ~0.1 V, so VQ >= 0.12 V
XMNC VDD x z VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ sparsest follower (W/L 80, ~70 pA): Z = VGS(Na) - VGS(Nc) ~0.26 V
XMZL nz ir VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ Z sink ~70 pA: low current keeps Nc sparse
XMZC z ir nz VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ upper, 10x the lower's W/L as in VQ's sink: saturates from ~0.1 V, Z sits at ~0.26 V

* --- VQ while FSET is high (design review R27): the follower Nb and its sink, ten times over, so
*     that VQ is driven both ways at its own level: the same current density in Nb || Nf, so the
*     same VGS; Nf sources the gates' charge up, the sinks take it down at 11 x 0.5 nA
XMNF nf x VQ VSS sky130_fd_pr__nfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58  $ Nf: 10x Nb (W/L 50 against 5), the same L: the same density as Nb at 10x the sink
XMNFS nf VPR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ Nf's drain switch, on while VPR is low: nf at VDD; off, its leakage sets nf: an nfet switch (W 0.5 L 2, gate vqd) and this pfet at L=2 left nf floating on fA, and the wake bench crawled (doc/notes.md)
XMQFL nqf ir sqf VSS sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ the VQ sink's lower, 10x (W 4 -> 40)
XMQFC VQ ir nqf VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ its upper, 10x
XMQFS sqf vqd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ source switch, as the trim bits': Ron x 5 nA ~ uV on; off after Nf's (VPR, then vqd), with the pseudo-resistors already off
*     and a diode clamp that takes the bulk of the charge that the ladder's rise pushes onto the
*     gates through C_G (~27 pC at wake-up, VQ up to 0.9 V at tt with the sinks alone: wake bench)
XMKS VQ vqd kq VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clamp switch, on while vqd is high; L=2 for < 1 pA off at 70 C
XMKD kq kq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamp diode, W/L 0.5: takes the bulk above ~0.45 V; at W 4 beside Nf the qfg power-up stopped on a time step too small (ss_cold) or ran past 30 minutes (tt, 70 C) (doc/notes.md)
XMKG kq VPR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds kq at VSS while FSET is low: no node floats on pA (the 0 C operating point failed without it)
XMKP kq PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ and in power-down, where VPR is low

* --- power-down: every PU gate to VDD, VQ and VCM to VSS (PD high) ---
XMPU VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ VBP to VDD: every PU unit (DAC diode, OTA tails, cmfbs, level generators) off
XMPX x PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ x to VSS: the followers Nb, Nf, Nc off at VGS = 0, not at a leakage-set VGS (Nf is 2000x Na's W/L)
XMPQ VQ PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ VQ to VSS: the summing gates at a level, not floating (FSI holds them to VQ in PD)
XMPC VCM PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ VCM pin to VSS: the level the pin table states

* --- VCM follower (pfet in its own n-well at VCM)
XMP1A p1a z VCM VCM sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ P1 = three in series (W/L 0.5/60), 600x the OTA pair's current density: VCM = Z + VSG ~1.15 to 1.2 V
XMP1B p1b z p1a VCM sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1C VSS z p1b VCM sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDW1 VSS VCM sky130_fd_pr__model__parasitic__diode_ps2nw area=62 perim=36  $ P1 n-well (2.5 x 25 um)

* --- logic (static CMOS, no DC current): FSI = FSET or PD; VPR = not FSI; vqd = not (VPR or PD);
*     PDB = not PD. At FSET's fall FSI falls first (the gate switches open at VQ's level), then VPR
*     rises slowly (the pseudo-resistors turn off), then Nf's switch opens and vqd falls (VQ's FSET drive stops)
XMOP1 on1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ NOR(FSET, PD): L=1 for little off leakage
XMOP2 fsn FSET on1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMON1 fsn FSET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMON2 fsn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFP FSI fsn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ FSI: drives the ten thick-oxide gate switches and the input switch's gates
XMFN FSI fsn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP VPR FSI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ L=20: weak on purpose, VPR moves in ~1 us, not ns (doc/notes.md); drives gate load only
XMIN VPR FSI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ L=20, as above
XMBP1 on2 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ vqd = NOR(VPR, PD): after VPR, so VQ is driven until the pseudo-resistors are off; low in PD
XMBP2 vqd VPR on2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBN1 vqd VPR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBN2 vqd PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ PDB: the reference switch, VBP's pull-up, the cmfbs' CMC pull-ups
XMDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias_trim
