* qfg: the quasi-floating nodes of the five OTAs in place (design review R5, R6, R15, R20).
* Each well's margin over the pair's common source (V_well - V_S, labelled nets wp, wn, s; must
* stay >= 0.1 V) is read twice: at the operating point, and at the end of a power-up transient
* (qfg_ramp.raw: func's sequence, VDD ramp, IREF at 5 ms, FSET 6 to 20 ms, read at 40 ms) run
* with gmin 1e-17 S, below the kit's junction currents at 0 C (~1e-17 A). An operating point
* below gmin 1e-15 S is not found at 0 C, and at 0 and 27 C the configuration's gmin across every
* junction carries more than the junctions and sets the wells' level (R15, doc/notes.md): the
* post counts the operating point's margin only where the junctions outweigh gmin at every well
* (70 C), and the transient's always (vws_min_mv, the least of ten; R15).
* Operating point, every node voltage (qfg_op.raw): for each well, the DC conductance of its
* four bulk pseudo-resistor chains to the inputs: each
* junction found by its nets in the cell's netlist that the run simulates, its current and
* conductance from the kit's junction parameters at its bias, the links of a chain combined as
* series conductances (habgmc/qfnodes.py). The channels of the cut-off pseudo-resistors are left
* out: 5e-25 S against 1e-13 S of junction in an ngspice op at tt, 27 C.
* AC, 0.1 mHz to 100 Hz: a 1 A AC current injected in common mode into both wells of one OTA, then
* into both of its summing gates (bench sources on the labelled nets, one OTA and one pair at a
* time), gives each node's impedance Z(f) in place. Common mode, because a differential injection
* is taken up by the ladder's own loop (the wells and gates are its summing points), which hides
* the network; the common mode sees only the network, the output common mode being held by the
* cmfb. Its corner (phase of Z at -45 deg: G = wC) is the network's high-pass corner; f_bulk_hz
* and f_gate_hz are the highest of the ten wells and of the ten gates, f_low_hz the higher of the
* two (R6: gate <= 0.1 Hz, bulk <= 0.4 Hz at 70 C). eta, the DC input weight of a well: the share
* of the well's DC conductance that leads to its inputs, G_pr Re(Z(0.1 mHz)) (R5: ~1 when the
* pseudo-resistors hold the well, -> 0 when leakage does); the least of ten.
* Post: benches/post/qfg.py.
.include netlist/habgmc.sp
.include benches/inc/pins.sp
.include benches/inc/ref.sp
.include benches/inc/source.sp
.include benches/inc/adc.sp
.include benches/inc/core_wells.sp
.param code=8
* KLU: with the pA nodes of the pseudo-resistor networks the default sparse solver lost the
* operating point at some corners and codes (doc/notes.md); .noise keeps the default solver.
.options klu
* DC values for the operating point and the AC sweeps; the waveforms for the power-up transient
Vdd vdd 0 DC {vdd} PWL(0 0 1m {vdd})
Virefen irefen 0 DC 1 PWL(0 0 5m 0 5.01m 1)
Vfset fsetd 0 DC 0 PWL(0 0 6m 0 6.00001m {vdd} 20m {vdd} 20.00001m 0)
Rfset fsetd fset 1k
Vdiff pdiff 0 dc 0 ac 0
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset habgmc
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vref vref 0 0.75
XADCP vdd outp sp clk clkb rst rstb vref adc_side
XADCN vdd outn sn clk clkb rst rstb vref adc_side
Iwp1 0 x1.xcore.xota1.wp dc 0 ac 0
Iwn1 0 x1.xcore.xota1.wn dc 0 ac 0
Igp1 0 x1.xcore.xota1.gp dc 0 ac 0
Ign1 0 x1.xcore.xota1.gn dc 0 ac 0
Iwp2 0 x1.xcore.xota2.wp dc 0 ac 0
Iwn2 0 x1.xcore.xota2.wn dc 0 ac 0
Igp2 0 x1.xcore.xota2.gp dc 0 ac 0
Ign2 0 x1.xcore.xota2.gn dc 0 ac 0
Iwp3 0 x1.xcore.xota3.wp dc 0 ac 0
Iwn3 0 x1.xcore.xota3.wn dc 0 ac 0
Igp3 0 x1.xcore.xota3.gp dc 0 ac 0
Ign3 0 x1.xcore.xota3.gn dc 0 ac 0
Iwp4 0 x1.xcore.xota4.wp dc 0 ac 0
Iwn4 0 x1.xcore.xota4.wn dc 0 ac 0
Igp4 0 x1.xcore.xota4.gp dc 0 ac 0
Ign4 0 x1.xcore.xota4.gn dc 0 ac 0
Iwp5 0 x1.xcore.xota5.wp dc 0 ac 0
Iwn5 0 x1.xcore.xota5.wn dc 0 ac 0
Igp5 0 x1.xcore.xota5.gp dc 0 ac 0
Ign5 0 x1.xcore.xota5.gn dc 0 ac 0
.control
op
write wells.raw $wells
write qfg_op.raw
set appendwrite
foreach k 1 2 3 4 5
  foreach n w g
    alter i{$n}p{$k} ac = 1
    alter i{$n}n{$k} ac = 1
    ac dec 10 0.1m 100
    let zp = v(x1.xcore.xota{$k}.{$n}p)
    let zn = v(x1.xcore.xota{$k}.{$n}n)
    write qfg_z.raw zp zn
    alter i{$n}p{$k} ac = 0
    alter i{$n}n{$k} ac = 0
  end
end
* the power-up transient, wells, gates and pair sources only
set rampsave = ( v(vdd) )
foreach k 1 2 3 4 5
  foreach n wp wn s gp gn
    set rampsave = ( $rampsave v(x1.xcore.xota{$k}.{$n}) )
  end
end
delete all
save $rampsave
option gmin=1e-17
tran 5u 40m 0 5u
write qfg_ramp.raw
.endc
.end
