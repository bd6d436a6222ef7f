* noise: differential output noise of the whole habgmc filter, 1 to 250 Hz, ADC in track.
* Default solver (KLU breaks .noise).
* 1. .noise from the preamplifier's source: vn_bsim_uvrms, all that BSIM4 models (ngspice gives
*    the integrated noise onoise_total in V rms, its spectrum in V/sqrt(Hz)).
* 2. The pseudo-resistors (design review R7): held in cutoff, they conduct through junctions, and
*    BSIM4 gives a junction no noise, so .noise leaves theirs out. For each summing gate and each
*    well of the five OTAs the deck reads the DC current I and conductance g of every junction that
*    conducts between that node and its DC source (op probes of each pseudo-resistor), and injects
*    a 1 A AC current at the node (a bench source on the inner net) to get the transfer impedance
*    H(f) to the differential output. The post script (benches/post/noise.py) adds
*    S = 2 q |I| + 4 k T g per junction (exact for a junction at zero or reverse bias, an upper
*    bound under forward bias), as the Norton sum at the node (series junctions of the gate chain
*    combined as series conductances), times |H|^2, integrated over 1 to 250 Hz: vn_pr_uvrms.
*    vn_uvrms = sqrt(vn_bsim^2 + vn_pr^2).
* Probe names are the schematic's devices (XRB*, XRGA*, XRGB* in mibd_ota).
.include netlist/habgmc.sp
.include benches/inc/pins.sp
.include benches/inc/ref.sp
.include benches/inc/source.sp
.include benches/inc/adc.sp
.param code=8
Vdd vdd 0 {vdd}
Virefen irefen 0 1
Vfset fsetd 0 0
Rfset fsetd fset 1k
Vdiff pdiff 0 dc 0 ac 1
X1 vdd 0 inp inn outp outn vcm iref t0 t1 t2 t3 fset habgmc
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vref vref 0 0.75
XADCP vdd outp sp clk clkb rst rstb vref adc_side
XADCN vdd outn sn clk clkb rst rstb vref adc_side
* injection sources on the inner nets (AC 0 until their turn)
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
noise v(outp,outn) vdiff dec 20 1 250
setplot noise2
let vn_bsim = onoise_total
write noise_bsim.raw vn_bsim
op
foreach k 1 2 3 4 5
  foreach s p n
    foreach i 1 2 3 4
      let gb{$i}{$s}{$k} = @m.x1.xcore.xota{$k}.xrb{$i}{$s}.msky130_fd_pr__pfet_01v8[gbd]
      let ib{$i}{$s}{$k} = @m.x1.xcore.xota{$k}.xrb{$i}{$s}.msky130_fd_pr__pfet_01v8[ibd]
    end
    let ga{$s}{$k} = @m.x1.xcore.xota{$k}.xrga{$s}.msky130_fd_pr__pfet_01v8[gbs]
    let ia{$s}{$k} = @m.x1.xcore.xota{$k}.xrga{$s}.msky130_fd_pr__pfet_01v8[ibs]
    let gc{$s}{$k} = @m.x1.xcore.xota{$k}.xrgb{$s}.msky130_fd_pr__pfet_01v8[gbs]
    let ic{$s}{$k} = @m.x1.xcore.xota{$k}.xrgb{$s}.msky130_fd_pr__pfet_01v8[ibs]
  end
end
write noise_op.raw gb1p1 gb2p1 gb3p1 gb4p1 gb1n1 gb2n1 gb3n1 gb4n1 ib1p1 ib2p1 ib3p1 ib4p1 ib1n1 ib2n1 ib3n1 ib4n1 gap1 gan1 iap1 ian1 gcp1 gcn1 icp1 icn1 gb1p2 gb2p2 gb3p2 gb4p2 gb1n2 gb2n2 gb3n2 gb4n2 ib1p2 ib2p2 ib3p2 ib4p2 ib1n2 ib2n2 ib3n2 ib4n2 gap2 gan2 iap2 ian2 gcp2 gcn2 icp2 icn2 gb1p3 gb2p3 gb3p3 gb4p3 gb1n3 gb2n3 gb3n3 gb4n3 ib1p3 ib2p3 ib3p3 ib4p3 ib1n3 ib2n3 ib3n3 ib4n3 gap3 gan3 iap3 ian3 gcp3 gcn3 icp3 icn3 gb1p4 gb2p4 gb3p4 gb4p4 gb1n4 gb2n4 gb3n4 gb4n4 ib1p4 ib2p4 ib3p4 ib4p4 ib1n4 ib2n4 ib3n4 ib4n4 gap4 gan4 iap4 ian4 gcp4 gcn4 icp4 icn4 gb1p5 gb2p5 gb3p5 gb4p5 gb1n5 gb2n5 gb3n5 gb4n5 ib1p5 ib2p5 ib3p5 ib4p5 ib1n5 ib2n5 ib3n5 ib4n5 gap5 gan5 iap5 ian5 gcp5 gcn5 icp5 icn5
set appendwrite
foreach k 1 2 3 4 5
  foreach n wp wn gp gn
    alter i{$n}{$k} ac = 1
    ac dec 20 1 250
    let h = v(outp) - v(outn)
    write noise_h.raw h
    alter i{$n}{$k} ac = 0
  end
end
.endc
.end
