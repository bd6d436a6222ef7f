* wake: the filter from power-down to recording, judged on the ADC's held samples (doc/benches.md).
* The wake sequence of the pin table: from the operating point with PD high (where a long
* power-down leaves every node), PD falls and IREF turns on at 0.4 ms, FSET is high from 0.4 ms
* for t_fset; wake_gain and wake_offset from the held samples 10 to 30 ms after FSET falls.
.include netlist/habgmc.sp
.include benches/inc/pins.sp
.include benches/inc/ref.sp
.include benches/inc/source.sp
.include benches/inc/adc.sp
.include benches/inc/core_wells.sp
.include benches/inc/fset.sp
.param code=8
.param t_wake=0.4m
* KLU: with the pA nodes of the pseudo-resistor networks the default sparse solver lost the
* operating point at some corners and codes (doc/notes.md).
.options klu
Vdd vdd 0 {vdd}
Virefen irefen 0 DC 0 PWL(0 0 {t_wake} 0 {t_wake + 10u} 1)
Vpd pdd 0 DC {vdd} PWL(0 {vdd} {t_wake} {vdd} {t_wake + 10n} 0)
Rpd pdd pd 1k
Vfset fsetd 0 DC 0 PWL(0 0 {t_wake} 0 {t_wake + 10n} {vdd} {t_wake + t_fset} {vdd}
+ {t_wake + t_fset + 10n} 0)
Rfset fsetd fset 1k
* the preamplifier's 100 mVpp 50 Hz tone through its 1 MOhm a side, centred on the VCM pin, at a
* crest as FSET falls (the worst instant for a frozen offset, as in func)
Vtone pdiff 0 DC 0 SIN(0 0.05 50 0 0 {90 - 360*50*(t_wake + t_fset)})
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset pd habgmc
* the ADC at 1 kS/s: track 0.5 ms, hold from k ms + 0.5 ms, reset from k ms + 0.9 ms (as func)
Vclk clk 0 DC {vdd} PULSE(0 {vdd} 0 10n 10n 0.49999m 1m)
Vclkb clkb 0 DC 0 PULSE({vdd} 0 0 10n 10n 0.49999m 1m)
Vrst rst 0 DC 0 PULSE(0 {vdd} 0.9m 10n 10n 0.08999m 1m)
Vrstb rstb 0 DC {vdd} PULSE({vdd} 0 0.9m 10n 10n 0.08999m 1m)
Vref vref 0 0.75
XADCP vdd outp sp clk clkb rst rstb vref adc_side
XADCN vdd outn sn clk clkb rst rstb vref adc_side
.save v(outp) v(outn) v(sp) v(sn) v(pdiff) v(vcm) v(fset) v(pd) v(x1.xcore.vq) v(x1.xcore.fsi)
+ v(x1.xcore.xota1.gp) v(x1.xcore.xota1.gn) v(x1.xcore.xota1.wp) v(x1.xcore.xota1.wn)
+ v(x1.xcore.xota2.gp) v(x1.xcore.xota2.gn) v(x1.xcore.xota2.wp) v(x1.xcore.xota2.wn)
+ v(x1.xcore.xota3.gp) v(x1.xcore.xota3.gn) v(x1.xcore.xota3.wp) v(x1.xcore.xota3.wn)
+ v(x1.xcore.xota4.gp) v(x1.xcore.xota4.gn) v(x1.xcore.xota4.wp) v(x1.xcore.xota4.wn)
+ v(x1.xcore.xota5.gp) v(x1.xcore.xota5.gn) v(x1.xcore.xota5.wp) v(x1.xcore.xota5.wn)
.control
* the well check (benches/inc/core_wells.sp) at the operating point, PD high
save v(outp) $wells
op
write wells.raw $wells
delete all
* 42 ms holds 0.4 ms + t_fset + 30 ms for t_fset up to 11 ms (the post checks the window)
* Gear: the trapezoidal rule stopped on a time step too small in a bulk chain of OTA1 3 ms into
* the wake at tt (doc/notes.md)
option method=gear
tran 5u 42m 0 20u
write wake.raw
.endc
.end
