* core: the drawn mibd_ota alone in OTA3's place, unit weights at 10 Hz (doc/benches.md).
.include netlist/bias_trim.sp
.include netlist/cmfb.sp
.include benches/inc/pins.sp
.include benches/inc/ref.sp
.param code=8
* KLU, as in the whole filter's AC decks: the pA nodes of the pseudo-resistor networks.
.options klu
Vdd vdd 0 {vdd}
Virefen irefen 0 1
Vfset fset 0 0
Vpd pd 0 0
XBIAS vdd 0 iref t0 t1 t2 t3 fset pd vbp vq vcm vbn vpr fsi pdb bias_trim

* unit inputs: VCM, plus the AC source of each input (0 until the run that drives it)
Ecm vin 0 vcm 0 1
Vi1p i1p vin dc 0 ac 0
Vi2p i2p vin dc 0 ac 0
Vi3p i3p vin dc 0 ac 0
Vi4p i4p vin dc 0 ac 0
Vi1n i1n vin dc 0 ac 0
Vi2n i2n vin dc 0 ac 0
Vi3n i3n vin dc 0 ac 0
Vi4n i4n vin dc 0 ac 0

*    VDD VSS I1P I1N I2P I2N I3P I3N I4P I4N OUTP OUTN VBP VQ VPR CMC FS
XDUT vdd 0 i1p i1n i2p i2n i3p i3n i4p i4n outp outn vbp vq vpr cmc fsi mibd_ota
XCM vdd 0 outp outn vcm vbp cmc pd pdb cmfb
* C3 (netlist/habgmc.sp): two anti-parallel halves
XC3A outp outn sky130_fd_pr__cap_mim_m3_1 w=50.21 l=50.21
XC3B outn outp sky130_fd_pr__cap_mim_m3_1 w=50.21 l=50.21
Vsh outp outn 0

* The floating wells' diodes to the substrate, which Magic does not extract
* (benches/inc/core_parasitics_extracted.sp, through [spice] include), on the DUT's labelled nets.
*      VSS WP WN RB1P RB2P RB3P RB4P RB1N RB2N RB3N RB4N GP GN RG1P RG2P RG1N RG2N OUTP OUTN
XWELLS 0 xdut.wp xdut.wn xdut.rb1p xdut.rb2p xdut.rb3p xdut.rb4p
+ xdut.rb1n xdut.rb2n xdut.rb3n xdut.rb4n xdut.gp xdut.gn
+ xdut.rg1p xdut.rg2p xdut.rg1n xdut.rg2n outp outn core_wells

.control
op
write core_op.raw v(vcm) v(vq) v(outp) v(xdut.s) v(xdut.wp) v(xdut.wn) v(xdut.gp) v(xdut.gn)
+ v(xdut.rb1p) v(xdut.rb2p) v(xdut.rb3p) v(xdut.rb4p) v(xdut.rb1n) v(xdut.rb2n) v(xdut.rb3n)
+ v(xdut.rb4n) v(xdut.rg1p) v(xdut.rg2p) v(xdut.rg1n) v(xdut.rg2n)
set appendwrite
alter @vi1p[acmag] = 1
ac lin 1 10 10
write core.raw i(vsh)
alter @vi1p[acmag] = 0
alter @vi2p[acmag] = 1
ac lin 1 10 10
write core.raw i(vsh)
alter @vi2p[acmag] = 0
alter @vi3p[acmag] = 1
ac lin 1 10 10
write core.raw i(vsh)
alter @vi3p[acmag] = 0
alter @vi4p[acmag] = 1
ac lin 1 10 10
write core.raw i(vsh)
alter @vi4p[acmag] = 0
alter @vi1n[acmag] = 1
ac lin 1 10 10
write core.raw i(vsh)
alter @vi1n[acmag] = 0
alter @vi2n[acmag] = 1
ac lin 1 10 10
write core.raw i(vsh)
alter @vi2n[acmag] = 0
alter @vi3n[acmag] = 1
ac lin 1 10 10
write core.raw i(vsh)
alter @vi3n[acmag] = 0
alter @vi4n[acmag] = 1
ac lin 1 10 10
write core.raw i(vsh)
.endc
.end
