# fast_settle, attempt 4: FSET targets at the levels that leakage sets (replica gate and well)

A record of the row fast_settle (signoff/habgmc.toml) and of the row settle_dc beside it, the
fourth after fast_settle_1.md to _3.md; doc/notes.md, "func: fast settle against the DC levels at
70 C", has the cause. The design that the notes name: while FSET is high, drive each summing gate
and each well to the level that leakage sets on it with FSET low (from a replica of a gate and of a
well, each with its leakage and chain but no C_G or C_B, so it reaches that level fast), rather than
to VQ and to the well's inputs. Not built into the product: the product's netlists and benches
changed in the same commits (bias_trim: VQ driven both ways while FSET is high; a PD pin; one FSET
length), so every change below lives in scratch copies only.

## Runs

Every figure below is from a scratch copy of the project at commit 98e087e (a full copy under
build/ of the worktree, `make layout` done there, so the core is the extracted one, as in the
sign-off) with the change named, run with the sign-off's own header, models and options:
`signoff sim signoff/habgmc.toml func --corner ff_hot` (or `--corner tt`), extracted core, every
other block its schematic. Per-node figures (each gate's and well's mean over 62 to 82 ms against
its level in func_op.raw) are read from the run's func.raw by a scratch script. Where a figure is
from a plain `ngspice -b` run of a scratch deck (the header lines of a sign-off run.sp, same models
and options), it says so.

- The circuit as it stands (no change), same command: ff_hot t_settle_ms 73.49, settle_dc_mv
  125.62 (as in the whole run at a8e5db4); over 62 to 82 ms the gates are 77.5 to 79.0 mV and the
  wells 125.3 to 125.4 mV above their DC levels, 0.0907 V (84.7 mV below VQ, 0.1754 V) and
  0.995 to 0.997 V (133.5 mV below the mean of their inputs). tt: t_settle_ms 33.60; no
  settle_dc_mv (gmin_ratio 19.8: the operating point at 27 C is gmin's, design review R15).

## Result

### 1. The bound: ideal targets (scratch deck only)

Twenty behavioural current sources (10 mS each, on the hierarchical nets of the gates and wells,
added to a scratch copy of benches/func.sp) pull each gate and well to its level in the same
corner's func_op.raw while a control source is high. No such source can be in the IP; this only
asks what perfect targets would give.

| Variant (ideal targets on from 6 ms, FSET 6 to 20 ms) | corner | t_settle_ms | settle_dc_mv | offset_mv |
|---|---|---|---|---|
| a. released with FSET's fall (20 ms) | ff_hot | 73.38 | 137.59 | 0.19 |
| a. the same | tt | 39.69 | - | 0.66 |
| b. held to 21 ms, FSET still falls at 20 ms | ff_hot | 35.29 | 5.64 | -46.67 |
| c. held to 25 ms (a zero crossing of the 50 Hz tone) | ff_hot | 25.92 | 1.65 | -2.57 |
| d. sequenced: VPR rises at 20 ms (bias_trim on FSET); in_switch and the OTAs' FS on a second FSET that falls at 21 ms, targets released with it | ff_hot | 59.71 | 42.34 | -0.49 |
| d. the same | tt | 40.00 | - | -0.44 |

- a: the targets are undone at FSET's fall. VPR rises over about 1 ms (the deliberately weak
  L 20 inverter) while the chains still conduct, and its edge couples through the chains' gate
  overlap: VQ goes to 0.54 V, the bulk chain middles to 1.63 to 1.67 V, and the wells come back to
  1.17 V (their inputs) and the gates to 0.25 V; the same edge is in the circuit as it stands
  (VQ to 0.55 V, gates to 0.30 V, wells to 1.28 V at 20.001 ms), where it lands on levels that
  the chains then equalize.
- b and c: holding the targets past VPR's rise meets both rows, but the pins are connected from
  20 ms, so the wells and gates, held, store the input of that moment: -46.7 mV of output offset
  when they are released near a crest of the tone (b), -2.6 mV at a zero crossing (c), which is the
  bench's timing, not a design.
- d: released in order (chains off, then targets, then the input) OTAs 2 to 5 end within 2.2 mV of
  their levels; OTA1 does not (gates 42 mV, wells 31 mV high): while FSET is high its inputs SP,
  SN are parted from the pins and joined, and through its conducting chains they sit at the held
  wells' level, 135 mV below the pins'; reconnected, they step up and carry OTA1's wells and gates
  with them through C_B and C_G. OTA1's inputs would need to be held at the pins' common mode while
  FSET is high.
- tt: settle_dc is not judged (gmin_ratio 19.8); the targets there are gmin's levels (gates
  114 mV below VQ, wells 264 mV below their inputs), not the circuit's.

What the bound shows: perfect targets meet both rows (c: 25.9 ms, 1.65 mV) only with a three-phase
release (VPR up and its kick gone, then the targets, then the input) and with OTA1's inputs held at
the pins' common mode during FSET. Today FSET, VPR and the input switch move at one edge.

### 2. Gates: a replica gate and a buffer on VQ (transistors, scratch bias_trim)

The change (below, not applied): VQ's follower and sink drive a node vq0 (VQ's own level); a pass
switch joins vq0 to the VQ line while FSET is low. The replica gate gr is eight copies of what sits
on a summing gate with FSET low (a thick-oxide switch's drain, the gate's n-well diode, the three
pfet chain to VQ's level with its middle wells, no C_G; gate leakage is not in the kit's models,
igcmod = igbmod = 0, so no pair gate). A pfet-input five-transistor OTA in unity gain (eight PU
units, 4 nA x K, on only while FSET is high) drives the VQ line to gr; the gates, joined to the VQ
line by their own switches, are released at gr's level.

On bias_trim alone (plain ngspice, a scratch deck with the func run's header, IREF and FSET as in
func, 2 pF on the VQ line):
- The level tracks: at the operating point gr is 0.0902 V at ff 70 C against the gates' 0.0907 V;
  at tt 27 C 0.0383 V against 0.0383 V (both gmin's there).
- It is not fast: alone, free, gr settles with a time constant of about 10 ms at ff 70 C (errors
  24.5, 17.8 and 11.1 mV at 12, 15 and 19.9 ms), against a gate's 1.8 s: the copies' own junction
  and well capacitance (some 15 fF a copy) sets it, and the leakage is the same junctions', so
  more copies do not make it faster. At 27 C the same ratio gives seconds.
- Every edge kicks it: the eight precharge switches' charge at FSET's rise -0.21 V; the buffer's
  tail turning on, with the pair's well on its source, about +0.2 V (the difference of two runs); precharging through the chain
  itself (its gates on FSET) +0.38 V; with no precharge at all, the supply ramp lifts it to 0.53 V
  and it falls at about 6 mV/ms. The best of these (the pair's well at VDD, precharge switches):
  gr 0.0795 V and the VQ line 0.0818 V at 19.9 ms at ff 70 C, 9 mV from the gates' level.

In the whole filter (func, sequenced as in bound d, wells on the ideal targets of the bound so that
the figures show the gates):
- ff_hot: t_settle_ms 60.52, settle_dc_mv 210.07; the gates are released at 0.29 V and end 172
  to 210 mV above their level. During FSET gr drifts up to 0.29 to 0.31 V (some pA into it, by its
  rate and an estimated capacitance; its source was not found) and the buffer,
  4 nA, holds the VQ line only at 0.25 to 0.26 V against VQ's FSET clamp (XMKD). tt: t_settle_ms 39.95 (nothing moves at 27 C), but the gates are
  released at 0.39 to 0.40 V, 250 mV above VQ (gr at 0.53 V when FSET falls).
- Two earlier runs of this variant released the gates at 0 V: a wiring error of the scratch copy
  (the clamp's hold device XMKG left on VPR while the clamp switch was moved to the second FSET
  shorted the VQ line to VSS between 20 and 21 ms); mended in the run above.
- offset (`signoff sim signoff/habgmc.toml offset --corner tt`, the first, unsequenced variant of
  the change (pair's well on its source, one FSET), 20 fixed-seed mismatch samples): -7.08 to 13.97 mV (sigma 6.24) against -9.14 to 9.47 mV
  for the circuit as it stands (whole run at a8e5db4; the netlists of 98e087e are the same).
- qfg at ff_hot was not run with the change: the qfg bench runs its three points at once, over the
  two runs allowed at a time. With FSET low the change leaves the gate chains ending on the VQ line
  through the pass switch rather than on the follower; its effect on f_gate_hz is not known. As it
  stands (same command, commit 98e087e): f_gate_hz 0.0895, f_bulk_hz 1.467, vws_min_mv 288.8.
- Buffer offset from the kit's mismatch (sw_mm_vth0 in models_global.spice: 3.356 mV um for
  nfet_01v8, 5.856 mV um for pfet_01v8, over the square root of W L, each device): a five-transistor
  stage in subthreshold has sigma^2 = 2 (5.856^2 + 3.356^2) / A = 91.1 / A mV^2 with devices of
  A um2; with this buffer's 16 um2, 2.4 mV (3 sigma 7.2 mV, over the whole row alone).

The project row fset_release (the gates within 10 mV of VQ's own level when FSET falls, every corner)
and this design cannot both hold at 70 C: the gates' level with FSET low is 84.4 to 85.8 mV below
VQ at every corner at 70 C (table below), so gates released within 10 mV of VQ are 75 mV or more
from it, and settle_dc (5 mV at ff_hot) is missed by the 1.8 s walk that follows, whatever the
targets are. Either the row reads "within 10 mV of the gate's level with FSET low", which
at 27 C and 0 C is, from the kit's junctions, still some 70 to 80 mV below VQ but reached only in
minutes (an estimate, not a run: the drop scales with U_T and the ratio of leakage to chain current
stays), or settle_dc stays missed at 70 C. At 27 C and 0 C a replica cannot give that level during
FSET (its time constant is seconds, and in simulation its level is gmin's), so below 70 C it would
have to release the gates at VQ, as now.

### 3. Wells: why not built

Each well's level with FSET low, against the mean of its four inputs, and each gate's against VQ
(operating points with FSET low; plain ngspice runs of scratch decks made from the func deck of
the tt run above, corner, supply and temperature changed; extracted core, commit 98e087e):

| Corner | wells less their inputs' mean | spread of the ten wells | gates less VQ |
|---|---|---|---|
| ff, 1.98 V, 70 C | -133.5 mV | < 0.1 mV | -84.6 mV |
| ff, 1.62 V, 70 C | -133.5 mV | < 0.1 mV | -84.4 mV |
| tt, 1.8 V, 70 C | -133.6 mV | < 0.1 mV | -85.4 mV |
| ss, 1.62 V, 70 C | -133.7 to -133.6 mV | 0.1 mV | -85.8 mV |
| tt, 1.8 V, 27 C (func_op.raw of the tt run) | -263.7 to -263.4 mV | 0.3 mV | -114.2 mV |

At 70 C the drop barely moves with process and supply (the ratio of junction currents sets it),
and in the kit the ten wells agree within 0.1 mV; the kit has no mismatch of junction currents, so
the spread in silicon is not known from these runs. At 27 C the figures are gmin's (gmin_ratio
19.8), not the circuit's.

What a well target needs, and why it is out of reach now:
- It must follow the well's own inputs. During FSET the wells carry the bulk drive that settles
  the ladder (the chains join each well to its four inputs); a well held at one common level would stop
  that (reasoning, not a run), and OTA1's inputs, which float while FSET is high, follow the held wells (bound d). So each
  well needs its own target, the mean of its four inputs less the replica's drop: ten averaging
  level shifters.
- Each shifter's offset adds to the row's 5 mV with the replica's error and the release kicks.
  From the kit's mismatch (as for the gate buffer), 3 sigma within 2 mV needs about 200 um2 a
  device (sigma 9.5 mV / sqrt(A)): some 8000 um2 of gate in ten four-device shifters, a third of
  one drawn core (24146 um2), with their tail currents while FSET is high.
- A replica well is eight or more copies of a well's leakage (the pair's junctions, its two n-well
  diodes, the eight chain devices and their middle wells) with no C_B; the gate replica above
  shows that such a copy settles with its own junctions' time constant and takes a kick from every
  edge, and its precision is that of the junctions' matching, which the kit does not model.
- Each well needs its own switch to its target and a new port on mibd_ota (ten switches, five
  OTAs with two ports more each): a redraw of the drawn core, and a release sequence that the
  product does not have (bound d), in bias_trim and in_switch, which the same commits change.

## What was learned

- Perfect targets meet both rows only if the chains are off and VPR's kick has settled before the
  targets let go, and the input is connected after that (bound: 25.9 ms and 1.65 mV; released
  with FSET's fall, as the product's single edge does it, 73.4 ms and 137.6 mV). A three-phase
  FSET is a precondition of any target design, and OTA1's inputs must sit at the pins' common mode
  while FSET is high.
- A leakage replica has the time constant of its own junctions, about 10 ms at ff 70 C, seconds
  at 27 C; it does not get faster with more copies, and every switching edge kicks it by tens to
  hundreds of mV. On transistors the gates ended 172 to 210 mV from their levels at ff_hot, and at tt
  were released 250 mV above VQ: far worse than the circuit as it stands.
- At 70 C the drops are set by the ratio of junction currents: 133.5 to 133.7 mV (wells) and 84.4
  to 85.8 mV (gates) at every corner and supply. The gates' drop conflicts with the row
  fset_release, gates within 10 mV of VQ when FSET falls.
- Not adopted. The rows fast_settle and settle_dc stay as they are, with four records; the three
  before changed the chains and lost the noise row and the corners, and this one shows that the
  targets need a new release sequence and a redraw of the core before their own accuracy can be
  tried.

## The change (not applied to the design)

The gate side as run in the whole filter (the last func runs above). The second FSET (FSB, and
VPRB its inverse) came from two ideal sources in the scratch bench, standing for a sequencer that
is not designed; the ideal well targets are not shown.

```diff
--- a/netlist/bias_trim.sp
+++ b/netlist/bias_trim.sp
@@ -1,6 +1,6 @@
 * bias_trim: every bias line of habgmc from the 2 nA reference, with the 4-bit trim (doc/design.md).
 
-.subckt bias_trim VDD VSS IREF T0 T1 T2 T3 FSET VBP VQ VCM VBN VPR
+.subckt bias_trim VDD VSS IREF T0 T1 T2 T3 FSET VBP VQ VCM VBN VPR FSB VPRB
 
 * --- reference diode: 20 units (100 pA each at 2 nA), self-cascode upper W=20 L=2
 XMR1 nr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit: 20 um2, deep subthreshold
@@ -95,17 +95,17 @@
 
 * --- PTAT levels VQ and Z from one dense diode
 XMNA x x VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ dense diode (W/L 0.025): VGS ~0.43 V, small tempco
-XMNB VDD x VQ VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sparse follower (W/L 5): VQ = VGS(Na) - VGS(Nb) ~0.15 V PTAT
+XMNB VDD x vq0 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sparse follower (W/L 5): VQ = VGS(Na) - VGS(Nb) ~0.15 V PTAT
 XMQL nq IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ VQ sink ~0.5 nA; only its log enters VQ
-XMQC VQ IREF nq VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ upper: sink saturates from ~0.1 V, so VQ >= 0.12 V
+XMQC vq0 IREF nq VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ upper: sink saturates from ~0.1 V, so VQ >= 0.12 V
 XMNC VDD x z VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ sparsest follower (W/L 80, ~70 pA): Z = VGS(Na) - VGS(Nc) ~0.26 V
 XMZL nz IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ Z sink ~70 pA: low current keeps Nc sparse
 XMZC z IREF nz VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
 
 * --- VQ while FSET is high (fast settle): a switched clamp that sinks the gates' charge
-XMKS VQ FSET kq VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clamp switch, on while FSET is high; L=2 for < 1 pA off at 70 C
+XMKS VQ FSB kq VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clamp switch, on while FSET is high; L=2 for < 1 pA off at 70 C
 XMKD kq kq VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ clamp diode: W/L 2 gives ~1 uA at 0.6 V, 2 to 10 nA at 0.4 V, 13 pA (tt) to 0.3 nA (ff, 70 C) at VQ
-XMKG kq VPR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds kq at VSS while FSET is low: no node floats on pA (the 0 C operating point failed without it)
+XMKG kq VPRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds kq at VSS while FSET is low: no node floats on pA (the 0 C operating point failed without it)
 
 * --- VCM follower (pfet in its own n-well at VCM)
 XMP1A p1a z VCM VCM sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ P1 = three in series (W/L 0.5/60), 600x the OTA pair's current density: VCM = Z + VSG ~1.15 to 1.2 V
@@ -117,4 +117,93 @@
 XMIP VPR FSET VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ L=20: weak on purpose, VPR moves in ~1 us, not ns (doc/notes.md); drives gate load only
 XMIN VPR FSET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ L=20, as above
 
+* --- VQ line: joined to VQ's own level vq0 while FSET is low; while FSET is high the gate target
+*     buffer drives it to the replica gate's level (the level that leakage sets on a summing gate)
+XMQP VQ VPRB vq0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pass switch, on while FSET is low; L=2 for < 1 pA off at 70 C
+
+* --- replica summing gate gr: 8 copies of a gate's leakage and chain (no C_G), so it walks to a gate's
+*     DC level about 180 times faster than a gate (tau ~10 ms at ff 70 C); precharged to vq0 while FSET is low
+*     by its own switch copies (gate VPRB), free while FSB is high, as a gate with FSET low
+XRS1 gr VPRB vq0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XSGP: drain junction on the gate, off with gate low and source at VQ's level
+XRA1 gr VDD rr1 gr sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XRGAP, XRGBP, XRGCP: the gate chain to VQ's level, off (gate VDD as VPR with FSET low)
+XRB1 rr1 VDD rr2 rr1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+XRC1 rr2 VDD vq0 rr2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+XDRG1 VSS gr sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14  $ the gate's own n-well (as core_wells' DGP)
+XDR11 VSS rr1 sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
+XDR21 VSS rr2 sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
+* (copies 2 to 8 of the seven lines above: XRS2..XRS8, XRA2.., XRB2.., XRC2.., XDRG2.., XDR12.., XDR22..)
+
+* --- gate target buffer: pfet-input five-transistor OTA in unity gain, on only while FSET is high
+XBT1L bt1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ tail: 8 PU units, 4 nA x K: gm 5e-8 S, 30 pA of clamp load costs 0.6 mV
+XBT1U btl VBP bt1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
+* (PU units 2 to 8 as unit 1: XBT2L/XBT2U .. XBT8L/XBT8U)
+XBTS bs VPRB btl VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ tail switch, on while FSET is high
+XBP1 bd1 gr bs VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pair, well at VDD: no kick from its source when the tail turns on; 16 um2
+XBP2 VQ VQ bs VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ - input on the output: unity gain
+XDBS VSS bs sky130_fd_pr__model__parasitic__diode_ps2nw area=40 perim=26  $ left from the variant with the pair well on bs; with the well at VDD not needed
+XBN1 bd1 bd1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror, 16 um2
+XBN2 VQ bd1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
+XBOG bd1 VPRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds the mirror off while FSET is low
+
 .ends bias_trim
--- a/netlist/habgmc.sp
+++ b/netlist/habgmc.sp
@@ -10,18 +10,18 @@
 + CMO1 CMO2 CMO3 CMO4 CMO5 CMI1 CMI2 CMI3 CMI4 CMI5 VDDB VDDF
 
 * ---- bias ----
-XBIAS VDDB VSS IREF T0 T1 T2 T3 FSET VBP VQ VCM VBN VPR bias_trim
+XBIAS VDDB VSS IREF T0 T1 T2 T3 FSET VBP VQ VCM VBN VPR FSB VPRB bias_trim
 
 * ---- input switches: OTA1's signal inputs SP, SN follow the pins, or are joined while FSET is high ----
-XSW VDD VSS INP INN SP SN FSET VPR in_switch
+XSW VDD VSS INP INN SP SN FSB VPRB in_switch
 
 * ---- the five integrators: OTA k sums its four units onto C_k; a negative unit swaps P and N ----
 *     VDD VSS I1P I1N I2P I2N I3P I3N I4P I4N OUTP OUTN VBP VQ VPR CMC FS
-XOTA1 VDD VSS SP SN SP SN V1N V1P V2N V2P V1P V1N VBP VQ VPR CMI1 FSET mibd_ota
-XOTA2 VDD VSS V1P V1N V1P V1N V3N V3P V3N V3P V2P V2N VBP VQ VPR CMI2 FSET mibd_ota
-XOTA3 VDD VSS V2P V2N V2P V2N V4N V4P V4N V4P V3P V3N VBP VQ VPR CMI3 FSET mibd_ota
-XOTA4 VDD VSS V3P V3N V3P V3N V5N V5P V5N V5P V4P V4N VBP VQ VPR CMI4 FSET mibd_ota
-XOTA5 VDD VSS V4P V4N V4P V4N V5N V5P V5N V5P V5P V5N VBP VQ VPR CMI5 FSET mibd_ota
+XOTA1 VDD VSS SP SN SP SN V1N V1P V2N V2P V1P V1N VBP VQ VPR CMI1 FSB mibd_ota
+XOTA2 VDD VSS V1P V1N V1P V1N V3N V3P V3N V3P V2P V2N VBP VQ VPR CMI2 FSB mibd_ota
+XOTA3 VDD VSS V2P V2N V2P V2N V4N V4P V4N V4P V3P V3N VBP VQ VPR CMI3 FSB mibd_ota
+XOTA4 VDD VSS V3P V3N V3P V3N V5N V5P V5N V5P V4P V4N VBP VQ VPR CMI4 FSB mibd_ota
+XOTA5 VDD VSS V4P V4N V4P V4N V5N V5P V5N V5P V5P V5N VBP VQ VPR CMI5 FSB mibd_ota
 XCM1 VDD VSS V1P V1N VCM VBP CMO1 cmfb
 XCM2 VDD VSS V2P V2N VCM VBP CMO2 cmfb
 XCM3 VDD VSS V3P V3N VCM VBP CMO3 cmfb
```
