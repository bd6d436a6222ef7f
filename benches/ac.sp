* ac: small-signal response of the whole filter (doc/benches.md).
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
Vdd vdd 0 {vdd}
Virefen irefen 0 1
Vfset fsetd 0 0
Rfset fsetd fset 1k
* PD low: the filter on
Vpd pdd 0 0
Rpd pdd pd 1k
Vdiff pdiff 0 dc 0 ac 1
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset pd habgmc
* ADC in track: sampling switches closed, reset open
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vref vref 0 0.75
XADCP vdd outp sp clk clkb rst rstb vref adc_side
XADCN vdd outn sn clk clkb rst rstb vref adc_side
.control
* the well check (benches/inc/core_wells.sp) at the operating point
op
write wells.raw $wells
ac dec 50 1 100k
write ac.raw v(outp) v(outn) v(psp) v(psn)
.endc
.end
