* model: the whole filter with its five ladder nodes held, the model's block bench (doc/model.md).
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
Vdiff pdiff 0 dc 0 ac 0
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset pd habgmc
* ADC in track: sampling switches closed, reset open
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vref vref 0 0.75
XADCP vdd outp sp clk clkb rst rstb vref adc_side
XADCN vdd outn sn clk clkb rst rstb vref adc_side

* ---- the holds: centre mk at VCM, each side dk/2 from it, an ammeter on each side ----
Em1 m1 0 vcm 0 1
E1p h1p m1 d1 0 0.5
E1n m1 h1n d1 0 0.5
Vm1p x1.xcore.v1p h1p 0
Vm1n x1.xcore.v1n h1n 0
Vd1 d1 0 dc 0 ac 0
Em2 m2 0 vcm 0 1
E2p h2p m2 d2 0 0.5
E2n m2 h2n d2 0 0.5
Vm2p x1.xcore.v2p h2p 0
Vm2n x1.xcore.v2n h2n 0
Vd2 d2 0 dc 0 ac 0
Em3 m3 0 vcm 0 1
E3p h3p m3 d3 0 0.5
E3n m3 h3n d3 0 0.5
Vm3p x1.xcore.v3p h3p 0
Vm3n x1.xcore.v3n h3n 0
Vd3 d3 0 dc 0 ac 0
Em4 m4 0 vcm 0 1
E4p h4p m4 d4 0 0.5
E4n m4 h4n d4 0 0.5
Vm4p x1.xcore.v4p h4p 0
Vm4n x1.xcore.v4n h4n 0
Vd4 d4 0 dc 0 ac 0
Em5 m5 0 vcm 0 1
E5p h5p m5 d5 0 0.5
E5n m5 h5n d5 0 0.5
Vm5p x1.xcore.v5p h5p 0
Vm5n x1.xcore.v5n h5n 0
Vd5 d5 0 dc 0 ac 0

* ---- the unit currents as voltages (1 V per A), for .noise ----
H1p n1 n1m vm1p 0.5
H1n n1m 0 vm1n -0.5
H2p n2 n2m vm2p 0.5
H2n n2m 0 vm2n -0.5
H3p n3 n3m vm3p 0.5
H3n n3m 0 vm3n -0.5
H4p n4 n4m vm4p 0.5
H4n n4m 0 vm4n -0.5
H5p n5 n5m vm5p 0.5
H5n n5m 0 vm5n -0.5

* KLU for ac and transient (the pA nodes of the pseudo-resistor networks, doc/notes.md);
* benches/model.py leaves it out of the .noise deck, which needs the default solver.
.options klu
.control
op
write model_wells.raw $wells
* one excitation at a time: the source's differential voltage (vdiff), then d1 .. d5
set appendwrite
foreach s vdiff vd1 vd2 vd3 vd4 vd5
  alter {$s} ac = 1
  ac dec 10 10 1k
  write model_ac.raw v(n1) v(n2) v(n3) v(n4) v(n5) v(outp) v(outn) v(psp) v(psn)
  alter {$s} ac = 0
end
.endc
.end
