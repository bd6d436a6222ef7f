* power: supply current and power from a transient (doc/benches.md).
.include netlist/habgmc.sp
.include benches/inc/pins.sp
.include benches/inc/source.sp
.include benches/inc/adc.sp
.include benches/inc/core_wells_core.sp
.param code=8
* KLU: with the pA nodes of the pseudo-resistor networks the default sparse solver lost the
* operating point at some corners and codes (doc/notes.md); .noise keeps the default solver.
.options klu
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddf vddf 0 {vdd}
Vdda vdda 0 {vdd}
* IREF as in benches/inc/ref.sp, drawn here from the bias line's source: the 2 nA belong to the
* bias budget (8 nA with IREF)
Biref vddb iref I = 2n*(temper + 273.15)/300.15
Riref vddb iref 1T
Vfset fsetd 0 0
Rfset fsetd fset 1k
* PD low: the filter on
Vpd pdd 0 0
Rpd pdd pd 1k
Vdiff pdiff 0 0
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset pd cm1 cm2 cm3 cm4 cm5 cm1 cm2 cm3 cm4 cm5
+ vddb vddf habgmc_core
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vref vref 0 0.75
XADCP vdda outp sp clk clkb rst rstb vref adc_side
XADCN vdda outn sn clk clkb rst rstb vref adc_side
.control
* the well check (benches/inc/core_wells_core.sp) at the operating point, then the deck's own saves
* v(vdd) first: ngspice writes a plot's first vector as its scale, which $wells must not repeat
save v(vdd) $wells
op
write wells.raw $wells
delete all
save i(vdd) i(vddb) i(vddf) v(vdd)
tran 10u 20m 0 100u
write power.raw
.endc
.end
