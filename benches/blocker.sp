* blocker: the 50 Hz gain from the ADC's held samples beside a large 2.5 kHz tone (doc/benches.md).
.include netlist/habgmc.sp
.include benches/inc/pins.sp
.include benches/inc/ref.sp
.include benches/inc/source.sp
.include benches/inc/adc.sp
.include benches/inc/adc_clock.sp
.include benches/inc/core_wells.sp
.param code=8
* the out-of-band tone, V differential peak to peak (--at blocker_vpp=0.3 sweeps it)
.param blocker_vpp=0.5
* KLU: with the pA nodes of the pseudo-resistor networks the default sparse solver lost the
* operating point at some corners and codes (doc/notes.md).
.options klu
Vdd vdd 0 {vdd}
Virefen irefen 0 1
* FSET for 1 ms from the operating point, as the offset and overload benches start: the gates and
* wells at the levels that the SoC's FSET leaves, not at gmin's (0 and 27 C, doc/notes.md)
Vfset fsetd 0 PWL(0 {vdd} 1m {vdd} 1.00001m 0)
Rfset fsetd fset 1k
* PD low: the filter on
Vpd pdd 0 0
Rpd pdd pd 1k
* Both tones start at 2 ms as sines from 0 (no step), 1 ms after the inputs rejoin the pins:
* 100 mVpp at 50 Hz and blocker_vpp at 2.5 kHz, differential, through the preamplifier's 1 MOhm
Vtone pdiff pblk DC 0 SIN(0 0.05 50 2m)
Vblk pblk 0 DC 0 SIN(0 {blocker_vpp/2} 2500 2m)
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset pd habgmc
.control
* the well check (benches/inc/core_wells.sp) at the operating point (FSET high), then the deck's
* own saves; v(vdd) first: ngspice writes a plot's first vector as its scale
save v(vdd) $wells
op
write wells.raw $wells
delete all
* one whole 50 Hz period is judged, 22 to 42 ms: 20 ms after the tones start the gain is within
* 0.004 dB of its value 120 ms later (doc/notes.md)
save v(sp) v(sn) v(pdiff)
tran 5u 42m 0 5u
write blocker.raw
* the same from the same operating point (both tones are 0 V at t = 0), without the 2.5 kHz tone
alter @vblk[sin] = [ 0 0 2500 2m ]
tran 5u 42m 0 5u
write blocker_clean.raw
.endc
.end
