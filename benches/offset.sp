* offset: differential output offset of the whole habgmc filter with zero input after fast settle,
* at the trim code (default 8), mismatch as the run's sample, the ADC's sampling capacitors in
* track. The run starts from the operating point with FSET high (the PWL's value at t = 0:
* pseudo-resistors conducting, gates at VQ, OTA1's inputs joined by in_switch); FSET falls at
* 1 ms (10 ns edge), the input switches reconnect the preamplifier (zero differential, centred on
* VCM), and the ladder settles with the charge of the summing gates and wells frozen, which the
* pseudo-resistor networks then move only slowly (doc/notes.md).
*   1 ms         FSET falls
*   10 to 20 ms  two 5 ms windows of the differential output at the pins
* Figures (post: benches/post/offset.py, from offset.raw): offset_mv (mean over 15 to 20 ms),
* drift_mv (that mean less the mean over 10 to 15 ms: the post fails the run when the ladder has
* not settled), inj_mv (mean over 1.5 to 2 ms less the value at t = 0: the step that the release
* of FSET and the input switches leaves).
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
Vfset fsetd 0 PWL(0 {vdd} 1m {vdd} 1.00001m 0)
Rfset fsetd fset 1k
Vdiff pdiff 0 0
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset habgmc
* ADC in track: sampling switches closed, reset open
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vref vref 0 0.75
XADCP vdd outp sp clk clkb rst rstb vref adc_side
XADCN vdd outn sn clk clkb rst rstb vref adc_side
.control
* the well check (benches/inc/core_wells.sp) at the end of the run, FSET low, as func does
save v(outp) v(outn) v(fset) $wells
tran 10u 20m 0 50u
write offset.raw v(outp) v(outn) v(fset)
write wells.raw $wells
.endc
.end
