* qfg: the quasi-floating nodes of the five OTAs in place: margins, weights, corners (doc/benches.md).
.include netlist/habgmc.sp
.include benches/inc/pins.sp
.include benches/inc/ref.sp
.include benches/inc/source.sp
.include benches/inc/adc.sp
.include benches/inc/core_wells.sp
.include benches/inc/fset.sp
.param code=8
* KLU: with the pA nodes of the pseudo-resistor networks the default sparse solver lost the
* operating point at some corners and codes (doc/notes.md); .noise keeps the default solver.
.options klu
* DC values for the operating point and the AC sweeps; the waveforms for the power-up transient
Vdd vdd 0 DC {vdd} PWL(0 0 1m {vdd})
Virefen irefen 0 DC 1 PWL(0 0 5m 0 5.01m 1)
* FSET from 6 ms, 1 ms after IREF, for its one length (benches/inc/fset.sp); no tone here, so no
* crest to meet (falling at 20 ms instead, the power-up ran past 19 minutes at ss 70 C; doc/notes.md)
Vfset fsetd 0 DC 0 PWL(0 0 6m 0 6.00001m {vdd} {6m + t_fset} {vdd} {6.00001m + t_fset} 0)
Rfset fsetd fset 1k
* PD low: the filter on
Vpd pdd 0 0
Rpd pdd pd 1k
Vdiff pdiff 0 dc 0 ac 0
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset pd habgmc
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
* the power-up transient first, wells, gates and pair sources only, at gmin 1e-17 S, integrated
* by Gear: with the trapezoidal rule (and the sign-off's start-up settings) the same transient ran
* past 30 minutes at some 70 C points where Gear takes under two (doc/notes.md). Newton's
* tolerances: current 10 fA (default 1 pA), voltage 10 uV (default 1 uV). At the defaults the
* pseudo-resistor chain nodes (rg1, rg2, rb2) moved by tens of mV from one step to the next at
* pA, every step over about 1 us was cut eightfold, and the run crawled at 0.1 to 0.3 us steps
* while FSET was high or stopped on a time step too small after its fall; at 1 fA alone, or 1 fA
* with 10 uV, other points crawled. At 10 fA and 10 uV each of the twelve sign-off points ends in
* under a minute; its wells and gates at 40 ms are within 3 uV of the 1 fA, 10 uV run at the four
* points where that run ended (doc/notes.md)
set rampsave = ( v(vdd) )
foreach k 1 2 3 4 5
  foreach n wp wn s gp gn
    set rampsave = ( $rampsave v(x1.xcore.xota{$k}.{$n}) )
  end
end
save $rampsave
option gmin=1e-17 method=gear abstol=1e-14 vntol=1e-5
tran 5u 40m 0 5u
write qfg_ramp.raw
* back to the sign-off's gmin for the operating point and the ac sweeps (the DC values)
delete all
option gmin=1e-14 abstol=1e-12 vntol=1e-6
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
.endc
.end
