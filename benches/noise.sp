* noise: differential output noise, 1 to 250 Hz and as the ADC samples it, with the junction noise BSIM4 omits (doc/benches.md).
.include netlist/habgmc.sp
.include benches/inc/pins.sp
.include benches/inc/ref.sp
.include benches/inc/source.sp
.include benches/inc/adc.sp
.include benches/inc/core_wells.sp
.param code=8
Vdd vdd 0 {vdd}
Virefen irefen 0 1
Vfset fsetd 0 0
Rfset fsetd fset 1k
* PD low: the filter on
Vpd pdd 0 0
Rpd pdd pd 1k
Vdiff pdiff 0 dc 0 ac 1
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset pd habgmc
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vref vref 0 0.75
XADCP vdd outp sp clk clkb rst rstb vref adc_side
XADCN vdd outn sn clk clkb rst rstb vref adc_side
* injection sources on the labelled nets (AC 0 until their turn)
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
op
write wells.raw $wells
write noise_op.raw
* .noise steps by exactly 20 points a decade from 1 Hz and stops at the last point below its end
* frequency: 115 kHz puts one at 251 Hz (the band 1 to 250 Hz is all inside the sweep, on the same
* points as a sweep to 260 Hz) and the last at 112 kHz, beyond the 100 kHz that the ADC's sampling
* at 1 kS/s folds onto 1 to 250 Hz (vn_sampled_uvrms)
noise v(outp,outn) vdiff dec 20 1 115k
setplot noise1
write noise_spec.raw onoise_spectrum
set appendwrite
foreach k 1 2 3 4 5
  foreach n wp wn gp gn
    alter i{$n}{$k} ac = 1
    ac dec 20 1 100k
    let h = v(outp) - v(outn)
    write noise_h.raw h
    alter i{$n}{$k} ac = 0
  end
end
.endc
.end
