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
*    S = 2 q |I| + 4 k T g per junction, as the Norton sum at the node (the junctions of each series chain
*    combined as series conductances: S_j (G/g_j)^2, G the chain's), times |H|^2, integrated over
*    1 to 250 Hz: vn_pr_uvrms. vn_uvrms = sqrt(vn_bsim^2 + vn_pr^2). The n-well diodes of the
*    floating wells are kit diodes, whose shot noise .noise already counts in vn_bsim.
*    The sum is an estimate, not the exact shot noise: for a junction with emission coefficient n
*    (njs = 1.3632 in the kit's model of the lvt pfet) the exact form is 2 q (I + 2 Is), of which
*    the sum gives 1/n at zero bias (the cooler corners) and up to 1 + 2/n times under forward bias
*    (70 C, where the junctions carry the nodes' leakage). Not used because the probes give |I|
*    and g, not the junction's direction of bias; a scratch evaluation of the exact form at ff_hot
*    gave 61.5 uVrms against this sum's 83.0 (signoff/pending).
* Probe names are the schematic's devices (mibd_ota): per input i and side s the bulk chain
* XRB{i}{s}A (input side), XRB{i}{s}B (well side), each conducting through its drain junction;
* per side the gate chain XRGA (gate side), XRGB, XRGC (VQ side), each through its source junction.
* The op values are written per OTA, one plot each (noise_op.raw, 5 plots).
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
set appendwrite
foreach k 1 2 3 4 5
  foreach s p n
    foreach i 1 2 3 4
      let gba{$i}{$s} = @m.x1.xcore.xota{$k}.xrb{$i}{$s}a.msky130_fd_pr__pfet_01v8_lvt[gbd]
      let iba{$i}{$s} = @m.x1.xcore.xota{$k}.xrb{$i}{$s}a.msky130_fd_pr__pfet_01v8_lvt[ibd]
      let gbb{$i}{$s} = @m.x1.xcore.xota{$k}.xrb{$i}{$s}b.msky130_fd_pr__pfet_01v8_lvt[gbd]
      let ibb{$i}{$s} = @m.x1.xcore.xota{$k}.xrb{$i}{$s}b.msky130_fd_pr__pfet_01v8_lvt[ibd]
    end
    foreach d a b c
      let gg{$d}{$s} = @m.x1.xcore.xota{$k}.xrg{$d}{$s}.msky130_fd_pr__pfet_01v8_lvt[gbs]
      let ig{$d}{$s} = @m.x1.xcore.xota{$k}.xrg{$d}{$s}.msky130_fd_pr__pfet_01v8_lvt[ibs]
    end
  end
  write noise_op.raw gba1p iba1p gbb1p ibb1p gba2p iba2p gbb2p ibb2p gba3p iba3p gbb3p ibb3p gba4p iba4p gbb4p ibb4p ggap igap ggbp igbp ggcp igcp gba1n iba1n gbb1n ibb1n gba2n iba2n gbb2n ibb2n gba3n iba3n gbb3n ibb3n gba4n iba4n gbb4n ibb4n ggan igan ggbn igbn ggcn igcn
end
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
