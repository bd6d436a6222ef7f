* stb: common-mode loop of each OTA broken in place, double injection (doc/benches.md).
.include netlist/habgmc.sp
.include benches/inc/pins.sp
.include benches/inc/ref.sp
.include benches/inc/source.sp
.include benches/inc/adc.sp
.include benches/inc/core_wells_core.sp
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
Vdiff pdiff 0 dc 0
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset pd
+ cmo1 cmo2 cmo3 cmo4 cmo5 cmi1 cmi2 cmi3 cmi4 cmi5 vdd vdd habgmc_core
* ---- the five breaks ----
Vinj1 x1 cmo1 dc 0 ac 0
Iinj1 0 x1 dc 0 ac 0
Vl1 x1 cmi1 dc 0
Vinj2 x2 cmo2 dc 0 ac 0
Iinj2 0 x2 dc 0 ac 0
Vl2 x2 cmi2 dc 0
Vinj3 x3 cmo3 dc 0 ac 0
Iinj3 0 x3 dc 0 ac 0
Vl3 x3 cmi3 dc 0
Vinj4 x4 cmo4 dc 0 ac 0
Iinj4 0 x4 dc 0 ac 0
Vl4 x4 cmi4 dc 0
Vinj5 x5 cmo5 dc 0 ac 0
Iinj5 0 x5 dc 0 ac 0
Vl5 x5 cmi5 dc 0
* ADC in track: sampling switches closed, reset open
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vref vref 0 0.75
XADCP vdd outp sp clk clkb rst rstb vref adc_side
XADCN vdd outn sn clk clkb rst rstb vref adc_side
.control
set num_threads=1
* the well check (benches/inc/core_wells_core.sp) at the operating point
op
write wells.raw $wells
* 1 V and 1 nA: the analysis is linear, only the ratios are used
foreach k 1 2 3 4 5
  alter vinj$k acmag = 1
  ac dec 100 1 1meg
  set curplottitle = "stb ota$k voltage injection"
  write stb.raw v(cmo$k) v(x$k) i(vinj$k) i(vl$k)
  set appendwrite
  alter vinj$k acmag = 0
  alter iinj$k acmag = 1n
  ac dec 100 1 1meg
  set curplottitle = "stb ota$k current injection"
  write stb.raw v(cmo$k) v(x$k) i(vinj$k) i(vl$k)
  alter iinj$k acmag = 0
end
.endc
.end
