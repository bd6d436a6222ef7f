* overload: the filter after two input overloads, each followed by FSET for its one length
* (benches/inc/fset.sp, doc/overload.md).
.include netlist/habgmc.sp
.include benches/inc/pins.sp
.include benches/inc/ref.sp
.include benches/inc/adc.sp
.include benches/inc/core_wells.sp
.include benches/inc/fset.sp
.param code=8
* KLU: with the pA nodes of the pseudo-resistor networks the default sparse solver lost the
* operating point at some corners and codes (doc/notes.md).
.options klu
Vdd vdd 0 {vdd}
Virefen irefen 0 1
* the times below hold t_fset up to 10 ms: window A (10 to 30 ms after A's FSET) ends before B
Vfset fsetd 0 PWL(0 {vdd} 1m {vdd} 1.00001m 0 22m 0 22.00001m {vdd} {22m + t_fset} {vdd}
+ {22.00001m + t_fset} 0 93m 0 93.00001m {vdd} {93m + t_fset} {vdd} {93.00001m + t_fset} 0)
Rfset fsetd fset 1k
* PD low: the filter on
Vpd pdd 0 0
Rpd pdd pd 1k
Vovla ovla 0 PWL(0 0 11m 0 11.01m 1 21m 1 21.01m 0)
Vovlb ovlb 0 PWL(0 0 63m 0 63.01m 1 73m 1 73.01m 0)
* The preamplifier as benches/inc/source.sp, its outputs at the rails while ovla or ovlb is 1.
Vtone ptone 0 SIN(0 0.05 50 0 0 90)
Btone pdiff 0 V = v(ptone)*(1 - v(ovla) - v(ovlb)) + v(ovlb)*v(vdd)
Bcm pcm 0 V = max(0, min(v(vcm), v(vdd)))*(1 - v(ovla) - v(ovlb)) + v(ovlb)*0.5*v(vdd)
Esp psp pcm pdiff 0 0.5
Esn psn pcm pdiff 0 -0.5
Rsp psp inp 1Meg
Rsn psn inn 1Meg
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset pd habgmc
* ADC in track: sampling switches closed, reset open
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vref vref 0 0.75
XADCP vdd outp sp clk clkb rst rstb vref adc_side
XADCN vdd outn sn clk clkb rst rstb vref adc_side
.save v(vdd) v(outp) v(outn) v(fset) v(pdiff) v(inp) v(inn) v(vcm) v(x1.xcore.vq)
+ v(x1.xcore.v1p) v(x1.xcore.v1n) v(x1.xcore.v3p) v(x1.xcore.v3n) v(x1.xcore.v5p) v(x1.xcore.v5n)
+ v(x1.xcore.xota1.gp) v(x1.xcore.xota1.gn) v(x1.xcore.xota1.wp) v(x1.xcore.xota1.wn)
+ v(x1.xcore.xota2.gp) v(x1.xcore.xota2.gn) v(x1.xcore.xota2.wp) v(x1.xcore.xota2.wn)
+ v(x1.xcore.xota3.gp) v(x1.xcore.xota3.gn) v(x1.xcore.xota3.wp) v(x1.xcore.xota3.wn)
+ v(x1.xcore.xota4.gp) v(x1.xcore.xota4.gn) v(x1.xcore.xota4.wp) v(x1.xcore.xota4.wn)
+ v(x1.xcore.xota5.gp) v(x1.xcore.xota5.gn) v(x1.xcore.xota5.wp) v(x1.xcore.xota5.wn)
.control
* the well check (benches/inc/core_wells.sp) at the end of the run, FSET low, as func does
save $wells
tran 10u 134m 0 50u
write overload.raw
write wells.raw $wells
.endc
.end
