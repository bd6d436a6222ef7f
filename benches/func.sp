* func: the main function from power-up, judged on the ADC's held samples (doc/benches.md).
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
Vdds vdds 0 DC {vdd} PWL(0 0 1m {vdd})
Rdd vdds vdd 1
Virefen irefen 0 DC 1 PWL(0 0 5m 0 5.01m 1)
* FSET for its one length (benches/inc/fset.sp), falling at 20 ms, a crest of the 50 Hz tone
* (from 10 ms for 10 ms; after IREF for any length up to 14 ms)
Vfset fsetd 0 DC 0 PWL(0 0 {20m - t_fset} 0 {20.00001m - t_fset} {vdd} 20m {vdd} 20.00001m 0)
Rfset fsetd fset 1k
* PD low: the filter on
Vpd pdd 0 0
Rpd pdd pd 1k
Vtone pdiff pint DC 0 SIN(0 0.05 50 0 0 90)
Vint pint 0 DC 0 SIN(0 0.05 2500)
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset pd habgmc
Vclk clk 0 DC {vdd} PULSE(0 {vdd} 0 10n 10n 0.49999m 1m)
Vclkb clkb 0 DC 0 PULSE({vdd} 0 0 10n 10n 0.49999m 1m)
Vrst rst 0 DC 0 PULSE(0 {vdd} 0.9m 10n 10n 0.08999m 1m)
Vrstb rstb 0 DC {vdd} PULSE({vdd} 0 0.9m 10n 10n 0.08999m 1m)
Vref vref 0 0.75
XADCP vdd outp sp clk clkb rst rstb vref adc_side
XADCN vdd outn sn clk clkb rst rstb vref adc_side
.save v(outp) v(outn) v(sp) v(sn) v(pdiff) v(vcm) v(fset) v(x1.xcore.vq) v(x1.xcore.fsi)
+ v(x1.xcore.xota1.gp) v(x1.xcore.xota1.gn) v(x1.xcore.xota1.wp) v(x1.xcore.xota1.wn)
+ v(x1.xcore.xota2.gp) v(x1.xcore.xota2.gn) v(x1.xcore.xota2.wp) v(x1.xcore.xota2.wn)
+ v(x1.xcore.xota3.gp) v(x1.xcore.xota3.gn) v(x1.xcore.xota3.wp) v(x1.xcore.xota3.wn)
+ v(x1.xcore.xota4.gp) v(x1.xcore.xota4.gn) v(x1.xcore.xota4.wp) v(x1.xcore.xota4.wn)
+ v(x1.xcore.xota5.gp) v(x1.xcore.xota5.gn) v(x1.xcore.xota5.wp) v(x1.xcore.xota5.wn)
.control
* the well check (benches/inc/core_wells.sp) at the end of the run: its operating point is
* before the supply ramp, every node at 0 V
save $wells
tran 5u 82m 0 5u
write func.raw
write wells.raw $wells
* the DC operating point with FSET low and no input (the sources' DC values), where the gates and
* wells end up after their pseudo-resistor networks' slow walk, the ADC in track as in the qfg
* bench: the reference of settle_dc_mv
delete all
op
write func_op.raw
.endc
.end
