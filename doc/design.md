# habgmc: how the circuit works

A description for a designer new to habgmc: what each block does and why its devices are sized
as they are. A figure with a run named is that run's: "BENCH, CORNER, extracted core, commit
X" is `signoff sim signoff/habgmc.toml BENCH --corner CORNER` at commit X with the drawn core of
that commit (`make layout`) extracted in all five OTAs, "schematic core" the same with
`--schematic -D view=schematic`; "whole sign-off at 1e0fc67" is `.ci/run` on a clean clone at
that commit, extracted core in all five OTAs (an earlier design: its figures stand where they
explain a change). Figures with no run named are hand estimates made while sizing, from the
device equations and the kit's parameters. The netlists (netlist/) carry only short reasons
beside the devices; the failures met on the way and their fixes are in doc/notes.md, the
review's findings in doc/design_review.rst, the benches in doc/benches.md and the model in
doc/model.md.

## The ladder (netlist/habgmc.sp)

The filter is a leapfrog simulation of the doubly terminated fifth-order ladder
Rs C1 L2 C3 L4 C5 RL with the Butterworth values g = 0.618, 1.618, 2, 1.618, 0.618. Each ladder
node is one mibd_ota integrating on its own floating capacitor; its four unit inputs carry the
node's loop equation:

| OTA | unit inputs | equation |
|---|---|---|
| 1 | Vin, Vin, -V1, -V2 | C1 s V1 = G (2 Vin - V1 - V2) |
| 2 | V1, V1, -V3, -V3 | C2 s V2 = 2G (V1 - V3) |
| 3 | V2, V2, -V4, -V4 | C3 s V3 = 2G (V2 - V4) |
| 4 | V3, V3, -V5, -V5 | C4 s V4 = 2G (V3 - V5) |
| 5 | V4, V4, -V5, -V5 | C5 s V5 = 2G (V4 - V5) |

A negative unit swaps P and N at the OTA's input. Two Vin units on OTA1 give the passband 0 dB
(the doubly terminated ladder's 6 dB loss taken back by input weighting). G is one unit's
transconductance, about 3.8 nS at tt and code 8 (3.805 nS: model, tt, extracted core, commit
51a85ea), so C_k = g_k G / wc on node 1 and 2 g_k G / wc on nodes 2 to 5, wc = 2 pi 250 Hz
(design review R1).

Each OTA's summing gate and well join the nets that its units read, a capacitive division that
bridges them (R3, R16, R28): V1 to V3 through OTA2, V2 to V4 through OTA3, V3 to V5 through OTA4,
V4 to V5 through OTA5, and SP/SN, V1 and V2 through OTA1. A bridge skips integrators: with the
bridges the stopband fell at 20 dB a decade above 2 kHz, 36.6 dB of least attenuation from
750 Hz where a Butterworth gives 47.7 (whole sign-off at 1e0fc67). A summing node joins P of one
net to N of the other, so the same capacitance P to P and N to N takes the bridge back in the
differential mode; in the common mode the two add, and the cmfb loops hold that (their margin
rose, 93.6 degrees at ff_hot against 76.9, the crossover lower at 786 Hz: stb, ff_hot, schematic
core, commit b5565fd). OTA1's feedback units are both negative, so its V1-V2 bridge joins V1N to
V2N and its pair is cross-coupled. Each pair (XK.. in netlist/habgmc.sp) is two anti-parallel
halves a side, 1.05 pF a side for the bridges through OTAs 2 to 5, 0.26 to 0.56 pF for OTA1's
(sized on the extracted core: model, tt, commit 5463386 with the netlists of 67667b8). With
them the cmfb loops keep 91.5 to 92.9 degrees of margin, crossover 554 to 720 Hz (stb,
extracted core, commit 51a85ea, tt, ss_cold, ff_hot).

Each floating cap_mim_m3_1 is the node's capacitance less what the node already carries (R2):
the unit inputs that it drives, the cancellation pairs at the node, the OTA's output, the cmfb's
gates, wire and on node 5 the buffer, 1.93 to 2.26 pF a node as the model measures it (model,
tt, extracted core, commit 5463386 with the netlists of 67667b8). Each capacitor is two
anti-parallel halves (top plate on P, then on N) so that both sides carry the same parasitics.
Pairs and node capacitors are sized on the model
(doc/model.md, "Sizing the ladder"; tools/size_ladder.py prints them from a model run at tt and
rewrites both sections), with the buffer's output pole (near 1.05 kHz at tt, sf_buffer below)
and the followers' gates on node 5 in the model: the response at the pins, pole included, is
fitted to the Butterworth at 250 Hz up to 250 Hz and kept from rising above it from 250 to
750 Hz. Asked to follow the Butterworth to 750 Hz, the ladder had to take back the pole's
1.8 dB there with a node 5 smaller than its own loads (doc/notes.md). The ladder is symmetric,
and its |H| does not move to first order when C_1 grows and C_5 falls (C_2, C_4 fitted): the tool
takes C_1 along that valley where the smaller of nodes 1's and 5's MIM is largest, within
0.03 dB of the Butterworth to 0.8 f-3dB. At tt, code 8, extracted core (model bench, commit
5463386 with the netlists of 67667b8; the check run at 51a85ea moves no size by more than
0.01 um): nodes 2.370, 9.043, 11.295, 6.094, 3.953 pF against the prototype's 1.497, 7.839,
9.690, 7.839, 2.994 pF (g_k G/wc and 2 g_k G/wc at G 3.805 nS), leaving 0.443 pF of MIM on node
1 and 1.810 pF on node 5 (C_1 1.58 and C_5 1.32 times their prototypes).

The ac bench on the extracted core at commit 51a85ea, code 8:

| corner | f-3dB (Hz) | gain_db | peak_db | atten_db (2.5 kHz) | alias_db | shortfall_db |
|---|---|---|---|---|---|---|
| tt | 249.03 | -0.055 | 0.017 | 116.7 | 55.5 | -5.45 |
| ss_cold | 207.06 | -0.060 | 0.001 | 125.7 | 64.1 | -5.21 |
| ff_hot | 304.49 | -0.079 | 0.031 | 106.3 | 46.0 | -5.66 |

shortfall_db is |H| against the ideal fifth-order Butterworth at the run's own f-3dB from 2 to
4 times it (row stopband_shape, at most 2 dB): negative, the stopband falls faster, the output
pole's share. Before this sizing the same extracted core gave f-3dB 243.7 Hz at tt with the sizes
of the schematic core and the pole (model bench's ac, tt, 5463386, netlists of 67667b8). With
mismatch (ac_mc, 20 fixed-seed samples, tt, extracted core, 51a85ea): atten_deep_db 99.1 to
118.4 dB (row atten_deep, at least 80), f-3dB 236.8 to 256.1 Hz, peaking at most 0.069 dB,
shortfall_db -6.57 to -4.64. The trim keeps code 8 at tt (f-3dB 248.99 Hz at 27 C and 1.8 V), 233.7
to 267.5 Hz over 0 and 70 C and 1.62 and 1.98 V (trim, tt, 51a85ea). Before the bridges were
cancelled the capacitors were scaled three times against the whole filter's f-3dB (doc/notes.md).

habgmc_core brings the cmfb outputs (CMO1-5) and the OTAs' common-mode inputs (CMI1-5) out as
separate ports, so that the stability bench can break each common-mode loop in place, and the
supplies of the bias (VDDB) and of the buffer (VDDF) apart from the rest, so that the power bench
can read each block's current; habgmc joins them. The estimated wire loads between blocks are
10 fF on each ladder node side and 20 fF on each pin net.

## mibd_ota, the drawn core (netlist/mibd_ota.sp, layout/mibd_ota.tcl)

A multiple-input bulk-driven quasi-floating-gate OTA. Each unit input i drives the pair's gate
through C_G and its well through C_B; the unit's transconductance is
g_mi = (C_G / C_SigmaG) g_m + (C_B / C_SigmaB) g_mb. The cell holds only what is drawn (R13): the
floating wells' diodes to the substrate and the schematic's wire loads are placed by the benches
(benches/inc/core_parasitics_*.sp) on the cell's labelled nets GP GN (summing gates), WP WN (pair
wells), S (pair source), D1 D2 (pair drains), RB1P..RB4N (bulk chain middles) and RG1P..RG2N
(gate chain middles).

- Input units: C_G 16.7 um square (0.568 pF), C_B 15.2 um square (0.471 pF), 1.55 times the
  area of the units of 1e0fc67 (13.4 and 12.2 um). A pseudo-resistor's junction noise reaches a
  unit's input as i_n / (w C_B) at a well and i_n / (w C_G) at a gate, and each network's corner
  is its junctions' conductance over the node's capacitance, about 4 C_G or 4 C_B (R6, R12,
  R21): larger units lower both. While the summing-node bridges stood, the attenuation row
  bounded the units (R3): a bridge grows with them. With the bridges cancelled (the ladder,
  above), nodes 1 and 5 bound them instead: each unit input and each cancellation pair loads the
  nodes it reads, and a node's MIM is its capacitance less those loads. Node 1 carries one OTA1
  unit, two OTA2 units and three pairs (SP-V1, V1-V2, V1-V3); node 5 four units (OTA4's and
  OTA5's feedback units), two pairs (V3-V5, V4-V5) and the followers. With the ladder sized
  along its valley (the ladder, above) they keep 0.443 pF of MIM of 2.370 pF on node 1 and
  1.810 pF of 3.953 pF on node 5 (model, tt, extracted core, commit 5463386 with the netlists of
  67667b8); the two MIMs together lose about 0.24 pF for each tenth of growth of the units
  (doc/notes.md, "the summing-node bridges cancelled"). Why 1.55: at 1.5 times the
  pseudo-resistors' noise at ff_hot was 60.6 uVrms against its row's 60 (noise, ff_hot,
  schematic core, commit 4e8db77). With 1.55 times, on the redrawn core with the ladder
  re-sized (commit 51a85ea, extracted core; noise at tt, ss_cold, ff_hot; qfg with its rows at
  70 C): vn_pr_uvrms 9.1, 5.2, 56.9 (row pr_noise, at most 60), f_gate_hz 0.078, 0.069, 0.090
  (gate_corner_hot, at most 0.1), f_bulk_hz 1.31, 1.17, 1.47 (bulk_corner_hot, at most 0.4: not
  met); noise 102.2, 103.6, 119.2 uVrms. The attempts on the three rows are in doc/attempts/
  (the fourth of each: these units). The first cut with these units, schematic core, commit
  b5565fd, at ff_hot: noise 118.9 uVrms (of it vn_pr 58.9), f_gate 0.0965 Hz, f_bulk 1.49 Hz.
- Input pair: pfet_01v8, drawn ABBA (halves 1A 2A 2B 1B), each half alone in its n-well. A half
  is W/L 5/2 as four 1.25 um fingers: 20 um2 per device for flicker noise, the finger width inside
  the 1 to 3 um model bin (R19), and both drains inside the fingers, which leaves the least p+
  sidewall in a well (the wells' leakage is what the bulk chains carry).
- Bulk pseudo-resistors: two pfet_01v8 in series from each input to its well, held off (VPR at
  VDD). Off, each conducts only through its drain diffusion's junction to its well: the
  input-side device sits in its own well tied to the chain's middle node, the well-side device in
  the pair well. Both junctions are forward in the direction that feeds the pair well's leakage;
  two in series halve the chain's conductance and its noise (R6, R7). W 0.42 minimum, L 1 (the
  channel's off leakage far below the junction's). With FSET high (VPR low) they join input and
  well in microseconds.
- Gate pseudo-resistors: three pfet_01v8 in series from each summing gate to VQ, each in its own
  floating well tied to its gate-side terminal, so each conducts through the junction of its
  VQ-side diffusion, forward in the direction that feeds the gate's leakage (the fast-settle
  switch's drain and the gate well's diode). Wells tied the other way would let the chain feed
  the gate no more than one reverse saturation current. Three junctions in series set the gate
  corner (R6).
- Fast-settle switches: nfet_g5v0d10v5 (thick oxide) from each gate to VQ, on while FS is high.
  Its drain junction at the gate leaks about 6 times less at 70 C than nfet_01v8's, and that
  leakage is what the gate chain must carry. W 0.42, L 4: off, its channel feeds part of the
  gate's leakage once the gate sags below VQ at 70 C; on, VGS >= 1.45 V settles the gate's
  ~2.3 pF (four C_G) in microseconds.
- Tail: four PU units (self-cascode pfet, gate VBP), 0.5 nA x K each; the lower device 0.5/16 in
  triode under an upper 2/4 (16 times the W/L) gives the output resistance that PSRR needs.
- Mirrors: self-cascode nfet 1:1, lower 1/20 (20 um2 for flicker), upper 4/5.
- Output sources: two CU units per output (self-cascode pfet, gate CMC), 0.5 nA each, the same
  unit as the cmfb's CMC diode (a 1:2 mirror); 20 um2 per output in the lower devices keeps their
  flicker noise within the budget.

The drawing (layout/mibd_ota.tcl, placed and wired by coordinates with the kit's device
generators; `make layout`) carries these units since commit b834fb4: the capacitor arrays' pitch,
rows and VSS trunks follow the unit sizes. signoff/mibd_ota.toml at b834fb4: DRC no violation,
LVS 68 devices and 17 ports match, the cell 24146 um2 (19005 um2 with the units of 1e0fc67);
the core bench on the extracted cell in OTA3's place gives rho 1.00009 (tt), 1.00008 (ss_cold),
1.0001 (ff_hot), row core_rho 0.995 to 1.005, and g_ns 3.807, 3.566, 4.108 nS per unit. Every
bench of the whole filter runs this extracted cell in all five OTAs.

## cmfb (netlist/cmfb.sp)

A continuous-time common-mode feedback amplifier for one OTA. Two gate-driven nfet pairs compare
OUTP and OUTN with VCM, each on its own tail of 0.5 nA x K; the VCM-side drains of both pairs
meet in the pfet diode CMC, the output-side drains go to VDD. In weak inversion the VCM-side
currents are I/(1 + exp(x)) and I/(1 + exp(-x)) for a differential swing x (in n UT), whose sum
is exactly I, so only the common mode moves CMC. CMC drives the OTA's output sources (two CU units
per output against one here).

Sign: common mode up, the sensing devices take more of their tails, the CMC diode less, CMC
rises, the output sources give less, common mode down. The outputs drive gates only, so the sign
holds over the whole output range: an output far below VCM cuts its sensing device off and its
whole tail goes to CMC; an output far above takes its tail from CMC. Bulk-driven sensing (wells
on the outputs) lost its sign below about 0.3 V, where the source and drain junctions forward
into the wells, and the filter then held a second stable state with every ladder node near
20 mV (doc/notes.md). Gate drive gives about 1/(n - 1), 2.5 times, the bulk-driven gain: the
common-mode loop of the worst of the five OTAs keeps 92.1, 92.9 and 91.5 degrees of margin
(tt, ss_cold, ff_hot) and crosses over at 554 to 720 Hz (stb, extracted core, commit 51a85ea).
In the common mode each cancellation pair adds to its bridge (the ladder, above) and the units
are 1.55 times larger, so each node carries more common-mode capacitance and the loops cross over
lower; before the pairs it crossed over at 1.47 to 1.85 kHz with 76.9 to 79.5 degrees (whole
sign-off at 1e0fc67). It is linear over about +-n UT (40 mV) of common mode. The tail node sits
at VCM - VGS and the VCM-side drains at CMC, which leaves them 0.08 V (3.6 UT) of drain voltage
at ss, 1.62 V, 0 C (hand estimate at sizing). Current: 1.5 nA at code 8 (3 x 0.5 nA x K).

## bias_trim (netlist/bias_trim.sp)

Every bias line of the filter from the external 2 nA PTAT reference. Nothing is self-biased: with
IREF absent every line idles, and no start-up circuit is needed.

- IREF sinks the reference through a self-cascode nfet diode of 20 unit devices (W 1, L 20,
  100 pA each) under one upper device of 10 times their W/L (W 20, L 2); its gate line is VBN,
  which biases the buffer's sinks, each built of the same units (sf_buffer below).
- VBP is the gate line of the PU unit (pfet 0.5/16 under 2/4). A 5-PU diode takes the trim DAC's
  current, (17 + CODE) x 100 pA, so one PU carries 0.5 nA x K, K = 0.68 + 0.04 CODE, CODE =
  8 T3 + 4 T2 + 2 T1 + T0. The DAC is binary, 1, 2, 4 and 8 unit devices, each group switched at
  its sources, so every weight is an exact count of identical units and the code is monotonic.
- VQ, the summing gates' level, is PTAT: VQ = VGS(Na, dense diode) - VGS(Nb, sparse follower),
  about 0.15 V. Nb sinks no more than its sink (about 0.5 nA). While FSET is high VQ must take
  back the ten summing gates (about 23 pF with their C_G) that the ladder's common mode lifted at
  power-up or wake-up (about 27 pC at wake-up), and hold them at its own level as FSET falls
  (design review R27; with a clamp that stopped sinking within about 0.2 V of VQ's level the gates
  sat about 155 mV high and the well margin fell with them). So while FSET is high VQ is driven
  both ways at its own level: Nf, a copy of Nb ten times over (W/L 50 against 5, the same L),
  sources charge, and a copy of VQ's sink ten times over (5 nA) takes it, both at Nb's current
  density, so at Nb's VGS; a diode clamp (W/L 0.5, switched) takes the bulk of the charge while
  VQ is above about 0.45 V. Nf's drain switch (VPR), the sink's source switch and the clamp's
  switch (vqd, which falls after VPR) open only after the pseudo-resistors are off. Nothing of
  it draws current while FSET is low. The func bench's row fset_release reads the gates against
  VQ's level as FSET falls: 2.30, 3.18 and 1.04 mV at tt, ss_cold and ff_hot (func, extracted
  core, .ci/run at cb08549); the power-up settles in 32.9 ms at tt (t_settle_ms, same run).
- VCM = Z + VSG(P1), Z = VGS(Na) - VGS(Nc) with Nc the sparsest follower. The OTAs' pair
  devices (gates at VQ, wells at their inputs' common mode VCM, 1 nA x K each) then put their
  sources m = (Z - VQ)/n + UT ln(d_P1/d_pair) below VCM, P1 (W/L 0.5/60) running at 600 times the
  current density of a pair device (W/L 10/2). Ratios only: m tracks process and is PTAT. The qfg
  bench measures every OTA's well margin in place (R5 asks at least 0.10 V): 316.3, 243.1 and
  288.8 mV at tt, ss_cold and ff_hot, and 294.9, 301.1 and 288.1 mV with the same processes at
  70 C (qfg, extracted core, commit 51a85ea). An earlier cut also ran a replica of the pair
  device here (1 nA x K from two PU units); nothing read its source, and it was removed (design
  review R23).
- VPR is a CMOS inverter of FSET: FSET low, VPR = VDD (pseudo-resistors off); FSET high,
  VPR = VSS (they conduct). Its devices are L 20, weak on purpose, so VPR moves in about 1 us.
- Current at 1.8 V, 27 C, tt, code 8: IREF 2 + DAC 2.5 + VCM 1 + Na 0.5 + VQ sink 0.5 + Z sink
  0.07, about 6.6 nA with FSET low by hand; the power bench reads bias_na 6.57 nA (power, tt,
  extracted core, commit 5b1b6b4; 7.583 nA with the replica at c0626c5).

## in_switch (netlist/in_switch.sp)

While FSET is high the pseudo-resistors conduct and join each well to its inputs; with the
preamplifier connected the ladder would then settle onto the input's instantaneous value, and
C_G, C_B would freeze it as an offset when FSET falls (second review of the plan, case 3). So
while FSET is high OTA1's signal inputs (SP, SN) are parted from the pins and joined to each
other: the ladder settles onto a zero differential input. VPR is FSET inverted, so the series
switches' nfets close only after VPR has risen, once the pseudo-resistors are off.

SP and SN are joined, not held at VCM: through OTA1's conducting bulk pseudo-resistors that would
tie VCM to V1 and V2, whose common mode the cmfbs set against VCM; the cmfb loops would lose their
reference and the OTAs' common-mode current would load VCM (in the func bench VCM sat 45 mV low
for the whole of FSET). Joined, SP and SN take the ladder's common mode and VCM carries no
current. Transmission gates of kit devices; L 0.5 um keeps the open switches' leakage near a pA,
a few uV across the preamplifier's 1 MOhm. The series gates' on-resistance (about 100 kOhm at
1.62 V) adds to the source's 1 MOhm: with what SP carries, about 3 pF a side (OTA1's two unit
inputs, 2.1 pF of C_G and C_B, and the pairs of its input bridges, 1.1 pF), a pole near 50 kHz
by hand, far above the output pole; the ac bench's response carries it.

## sf_buffer (netlist/sf_buffer.sp)

Two NMOS source followers, each in its own isolated p-well over a deep n-well at VDD, with its
body tied to its source, so that its gain is gm / (gm + gds + gsink), about 1 over corners (no
1/n body loss, R11). Inputs at VCM (1.1 to 1.2 V), outputs at VCM - VGS (0.75 to 0.85 V).

Bias: a self-cascode sink a side on VBN (untrimmed, PTAT with IREF), built of the reference's own
units: 58 nfets W 1 L 20 (100 pA each at 2 nA) under one upper device of ten times their W/L
(W 58, L 2), as the reference's 20 units sit under W 20 L 2 and the trim DAC's groups under theirs.
The sink's current is then a count of identical devices: 5.8 nA a side at 27 C. 58, not 60: the
PTAT reference moves both sinks from 0.91 to 1.14 times their 27 C current over 0 to 70 C, and
11.6 nA at 27 C centres that on the plan's 12 nA. The power bench reads buffer_na 11.68 nA at tt
and 10.63 to 13.38 nA over tt, ss_cold, ff_hot and the six crossings of tools/crossings.toml
(-11.4 to +11.5 % of 12 nA; extracted core, commit d5bb92d). With 60 units ss_hot read 13.81 nA
(+15.1 %); the earlier sinks, W 17 L 4 under W 17 L 1 against the reference's L 20 units, read
9.2 to 16.6 nA (design review R24). The 116 units add about 2300 um2 of gate to VBN (a few pF in
weak inversion, by hand); the func bench's power-up at tt still settles in 33.6 ms (t_settle_ms;
func, tt, extracted core, commit 51a85ea).

Load: the ADC's 2 pF a side through its switch at 1 kS/s, and 10 pF across OUTP-OUTN, two
anti-parallel 5 pF MIM halves (top plate on OUTP, then on OUTN) so that both sides carry the same
parasitics. Differentially the floating capacitor counts twice a side, 22 pF a side with the ADC's;
gm = 5.8 nA / (n UT), about 0.17 uS, puts the output pole near 1.05 kHz (from the ac bench's
response against the same circuit without it, tt), where it was 10 to 14 kHz with the ADC alone.
The model bench fits it from the held ladder at each corner (b / (1 + j f / f_b) from node 5 to the
pins): f_b 1047, 941 and 1168 Hz, b 0.99437, 0.99420 and 0.99452 at tt, ss_cold and ff_hot (model,
extracted core, commit 51a85ea). Why: the ADC samples at 1 kS/s, so the output density at every
|f - m x 1 kHz| folds into 1 to 250 Hz, and with the pole above 10 kHz the followers' and sinks'
white noise made the noise that the ADC sees 126.5 uVrms at tt against 103.1 in band (noise, tt,
commit 456d7af, no capacitor; design review R25). With it, on the merged design (noise, extracted
core, commit 51a85ea; row noise_sampled at most 150 uVrms; the folded parts are the post's log,
.noise's and the junctions', added as power):

| corner | vn_uvrms (1 to 250 Hz) | vn_sampled_uvrms | folded in from 500 Hz to 100 kHz |
|---|---|---|---|
| tt | 102.19 | 105.46 | 26.1 (.noise) and 0.07 (junctions) |
| ss_cold | 103.63 | 105.84 | 21.5 and 0.04 |
| ff_hot | 119.22 | 123.69 | 32.9 and 0.56 |

(tt and ss_cold rerun on the working tree of 098eda7, whose netlists, benches and layout are
51a85ea's: the same figures.) The capacitor's first cut, before the bridges were cancelled and
the units grown (noise, extracted core, commit 564b01c), gave 106.28, 103.89 and 143.51 uVrms
sampled against 102.42, 101.23 and 138.99 in band, 28.4, 23.4 and 35.8 uVrms folded in. Of what
folded in at tt there, half the power came from 500 Hz to 1 kHz, the ladder's own transition
band, and all but about 7 uVrms from below 5 kHz: a larger capacitor would gain little (a hand
estimate from that tt spectrum gives 102.9 uVrms with the pole at 600 Hz). What folds in at tt
now is 26.1 uVrms against 28.4 there: the deeper stopband of the cancelled bridges took little
of it, which came mostly from the transition band.

What the pole costs (commit 564b01c against d5bb92d, the same circuit without the capacitor; ac,
tt, extracted core): -0.14 dB at 200 Hz and -0.22 dB at 250 Hz against the 10 Hz gain, the peaking
0.040 dB instead of 0.122 dB, f-3dB 247.2 Hz instead of 249.7 Hz (-1.0 %); attenuation at 2.5 kHz
65.4 dB instead of 57.2, alias_db 38.5 instead of 36.6. The ladder has since been re-sized with the
pole and the followers' gates in the model (the ladder, above): f-3dB 249.03 Hz, peaking 0.017 dB,
116.7 dB at 2.5 kHz at tt (ac, extracted core, commit 51a85ea), and the trim keeps code 8 at tt
(233.7 to 267.5 Hz over its four points; trim, tt, 51a85ea). In the ADC's track, the sampling
capacitors, reset to 0.75 V, take about 2/22 of the differential output at each track start, and
the follower restores it with tau = 22 pF / gm, about 0.13 ms, to about 0.2 % by the end of the
0.5 ms track: a gain error that func's gain_db carries (held samples; func, tt, commit 247749e, the
netlists of 564b01c: -0.081 dB against -0.040 dB at d5bb92d without the capacitor), while
settle_err_pct, the residual against a 50 Hz fit, reads 0.120 % (0.137 % without); on the merged
design gain_db reads -0.099 dB and settle_err_pct 0.083 % (func, tt, extracted core, commit
51a85ea). The capacitor is floating, so the ADC's common-mode kick settles as before: a 25 mV kick
with tau about 12 us (slew 3 V/ms), well inside the 500 us track.

The model carries the buffer (doc/model.md): the pins' voltage as a state with the gain b and
pole f_b above, and the followers' gates on node 5, whose sources and bodies follow the pins with
the pole, as a capacitance c_f that draws c_f d(V_5 - y)/dt: 85.2, 85.7 and 75.5 fF at tt,
ss_cold and ff_hot (model, extracted core, commit 51a85ea). Taken as one real gain, the buffer
had failed the model's fit of node 5 once the pole was near 1 kHz (doc/notes.md, "model bench:
the output pole breaks the fit of node 5").

The follower's and the sink's noise reach the output directly, so both have large gates (40 um2
followers, 20 um2 a sink unit). Each p-well (7 x 11 um) to its deep n-well is the kit's
p-well-to-deep-n-well diode in its form with no series resistance (netlist/parasitic_diodes.spice:
the combined library's subcircuit with its resistor stopped the operating point); each deep
n-well (12 x 16 um) to the substrate is the kit's ps2dn diode. Reverse biased by about 1 V, a
p-well diode adds about 30 fF and 2 fA at each output.

## Power-down and wake-up (PD)

PD high turns every branch off, whatever the trim pins, FSET and IREF do (netlist/bias_trim.sp):
IREF's switch opens and every nfet mirror gate goes to VSS; VBP goes to VDD, so every PU unit
(the DAC's diode, the OTAs' tails and outputs, the cmfbs, the level generators) is off; x goes to
VSS, so the followers Nb, Nf and Nc are off at VGS = 0, not at a leakage-set VGS; VQ and VCM go
to VSS. FSI = FSET or PD: in power-down OTA1's inputs are parted from INP and INN as during FSET
(in_switch), and the gate switches hold the summing gates at VQ, so no gate floats. Each cmfb
pulls its OTA's outputs, a ladder node, to VSS and its CMC line to VDD (the OTA's CU sources off
at VSG = 0); the buffer's outputs go to VSS (sf_buffer). Every pull-down is W 0.42 to 0.5, L 2,
under 1 pA off at 70 C. The pd bench (PD high, code 15, IREF on, FSET low then high) reads the
supply current from a transient, as the power bench does: pd_na 0.0227, 0.0047 and 0.322 nA at
tt, ss_cold and ff_hot against 1 nA (row pd_current; pd, extracted core, .ci/run at cb08549).

Wake-up is PD falling with IREF valid and FSET high for its one length, 10 ms
(benches/inc/fset.sp): the bias needs about 2.6 ms after IREF at ss_cold, the ladder's common mode
rises from VSS to VCM and pushes about 27 pC onto the summing gates through C_G, which VQ's FSET
drive takes back. The wake bench starts from the operating point with PD high (where a long
power-down leaves the floating nodes) and reads the 50 Hz gain and the output offset from held
samples 10 to 30 ms after FSET falls: wake_gain -0.093, -0.131 and -0.091 dB, wake_offset
-0.200, -0.057 and -0.350 mV at tt, ss_cold and ff_hot (wake, extracted core, .ci/run at
cb08549).

## The kit's diodes (netlist/parasitic_diodes.spice)

The n-well-to-substrate diode (ps2nw) sits on every floating n-well (second review of the plan,
case 1). The combined model library that the sign-off loads does not carry it; its model file is
included through [spice] include (signoff/habgmc.toml), and this file wraps it as a subcircuit
with area and perimeter, as every other kit diode is called. Its junction-capacitance multipliers
are the typical corner's, rounded to 1, at every corner (the kit's corner files give 0.85 to
1.12): only the wells' capacitance to the substrate moves with them, by a few fF, and the
saturation current does not depend on them.

The isolated p-well's diode to its deep n-well sits on the buffer's source followers (R11). The
combined library's subcircuit sky130_fd_pr__model__parasitic__diode_pw2dn scales its series
resistance by 1e-12 (about 1e-11 Ohm at 77 um2): about 1e11 S on the buffer's output, where the
follower's 0.17 uS falls below the last digit of the matrix row, and ngspice found no operating
point for the whole filter (doc/notes.md). The netlists call the kit's model of the same junction
with no series resistance instead (its 12 Ohm at 77 um2 is nothing beside fA and 30 fF), wrapped
here around the kit's .model, which is included through [spice] include. Its
junction-capacitance multipliers are the combined library's corner parameters for this junction
mapped onto the kit model's typical values, so that the well's capacitance follows the corners
as the combined subcircuit's would: the area multiplier comes out as the kit's corner files give
it (0.982 tt, 0.774 ff, 1.189 ss), the perimeter one as the combined library scales it (1.0 tt,
0.79 ff, 1.21 ss, against the corner files' 0.96, 0.92, 1.01: a few fF). The deep n-well's diode
to the substrate (ps2dn) stays the combined library's subcircuit: it sits across the supply,
where its series resistance meets an ideal node on both sides.
