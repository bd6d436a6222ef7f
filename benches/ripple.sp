* ripple: in-band output shift under a 32 kHz square ripple on VDD (doc/benches.md).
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
Vdd0 vdd0 0 {vdd}
* The square is two pulses in series, each 0 V at t = 0: both transients start from one operating
* point, at the corner's own VDD. A square that is 10 mV off at t = 0 gave the first transient
* another operating point than the second, and the slow wells and gates kept that difference
* through the whole run (design review R14, doc/notes.md). Vripa is +10 mV for the first half of
* each period, Vripb -10 mV for the second.
Vripa vdd vrip PULSE(0 0.01 0 5n 5n 15.62u 31.25u)
Vripb vrip vdd0 PULSE(0 -0.01 15.625u 5n 5n 15.62u 31.25u)
Virefen irefen 0 1
Vfset fsetd 0 0
Rfset fsetd fset 1k
* PD low: the filter on
Vpd pdd 0 0
Rpd pdd pd 1k
Vdiff pdiff 0 0
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset pd habgmc
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vref vref 0 0.75
XADCP vdd outp sp clk clkb rst rstb vref adc_side
XADCN vdd outn sn clk clkb rst rstb vref adc_side
.control
* the well check (benches/inc/core_wells.sp) at the operating point, then the deck's own saves
* v(vdd) first: ngspice writes a plot's first vector as its scale, which $wells must not repeat
save v(vdd) $wells
op
write wells.raw $wells
delete all
save v(outp) v(outn) v(vdd)
tran 1u 12m 0 1u
write ripple_with.raw
alter @vripa[pulse] = [ 0 0 0 5n 5n 15.62u 31.25u ]
alter @vripb[pulse] = [ 0 0 15.625u 5n 5n 15.62u 31.25u ]
tran 1u 12m 0 1u
write ripple_without.raw
.endc
.end
