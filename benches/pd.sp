* pd: supply current in power-down (PD high), from a transient as the power bench takes it
* (doc/benches.md). Every pin that could turn a branch on does: all four trim bits high, IREF on
* throughout, FSET low then high.
.include netlist/habgmc.sp
.include benches/inc/source.sp
.include benches/inc/core_wells_core.sp
* code 15: every trim switch closed, the most current the trim pins could ask for
.param code=15
.include benches/inc/pins.sp
.options klu
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddf vddf 0 {vdd}
* IREF on from the bias line's supply, as in the power bench; the SoC's source saturates at that
* supply (benches/inc/ref.sp), so a refused current returns there and is not counted
Biref vddb iref I = 2n*(temper + 273.15)/300.15
Riref vddb iref 1T
Direfc iref vddb direfc
.model direfc D(IS=1e-16)
* PD high from the operating point on; FSET low for 2 ms, then high for 2 ms
Vpd pdd 0 {vdd}
Rpd pdd pd 1k
Vfset fsetd 0 DC 0 PWL(0 0 2m 0 2.00001m {vdd})
Rfset fsetd fset 1k
* the preamplifier's 100 mVpp 50 Hz tone through its 1 MOhm, centred on the filter's VCM pin
Vdiff pdiff 0 DC 0 SIN(0 0.05 50)
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset pd cm1 cm2 cm3 cm4 cm5 cm1 cm2 cm3 cm4 cm5
+ vddb vddf habgmc_core
* the ADC's 2 pF a side, tracking (its supply is not the filter's)
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vref vref 0 0.75
Vdda vdda 0 {vdd}
XADCP vdda outp sp clk clkb rst rstb vref adc_side
XADCN vdda outn sn clk clkb rst rstb vref adc_side
.include benches/inc/adc.sp
.control
* the well check (benches/inc/core_wells_core.sp) at the operating point, then the deck's own saves
save v(vdd) $wells
op
write wells.raw $wells
delete all
save i(vdd) i(vddb) i(vddf) v(vdd) v(outp) v(outn) v(vcm) v(iref) v(inp) v(inn) v(psp) v(psn)
+ v(x1.vq) v(x1.vbp) v(x1.v1p) v(x1.v5p) v(x1.v5n)
tran 10u 4m 0 20u
write pd.raw
.endc
.end
