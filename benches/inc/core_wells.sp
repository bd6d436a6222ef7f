* core_wells on the labelled nets of each OTA, for decks with habgmc as X1 (doc/benches.md).

*          VSS WP WN RB1P RB2P RB3P RB4P RB1N RB2N RB3N RB4N GP GN RG1P RG2P RG1N RG2N OUTP OUTN
XWELLS1 0 x1.xcore.xota1.wp x1.xcore.xota1.wn
+ x1.xcore.xota1.rb1p x1.xcore.xota1.rb2p x1.xcore.xota1.rb3p x1.xcore.xota1.rb4p
+ x1.xcore.xota1.rb1n x1.xcore.xota1.rb2n x1.xcore.xota1.rb3n x1.xcore.xota1.rb4n
+ x1.xcore.xota1.gp x1.xcore.xota1.gn
+ x1.xcore.xota1.rg1p x1.xcore.xota1.rg2p x1.xcore.xota1.rg1n x1.xcore.xota1.rg2n
+ x1.xcore.v1p x1.xcore.v1n core_wells
XWELLS2 0 x1.xcore.xota2.wp x1.xcore.xota2.wn
+ x1.xcore.xota2.rb1p x1.xcore.xota2.rb2p x1.xcore.xota2.rb3p x1.xcore.xota2.rb4p
+ x1.xcore.xota2.rb1n x1.xcore.xota2.rb2n x1.xcore.xota2.rb3n x1.xcore.xota2.rb4n
+ x1.xcore.xota2.gp x1.xcore.xota2.gn
+ x1.xcore.xota2.rg1p x1.xcore.xota2.rg2p x1.xcore.xota2.rg1n x1.xcore.xota2.rg2n
+ x1.xcore.v2p x1.xcore.v2n core_wells
XWELLS3 0 x1.xcore.xota3.wp x1.xcore.xota3.wn
+ x1.xcore.xota3.rb1p x1.xcore.xota3.rb2p x1.xcore.xota3.rb3p x1.xcore.xota3.rb4p
+ x1.xcore.xota3.rb1n x1.xcore.xota3.rb2n x1.xcore.xota3.rb3n x1.xcore.xota3.rb4n
+ x1.xcore.xota3.gp x1.xcore.xota3.gn
+ x1.xcore.xota3.rg1p x1.xcore.xota3.rg2p x1.xcore.xota3.rg1n x1.xcore.xota3.rg2n
+ x1.xcore.v3p x1.xcore.v3n core_wells
XWELLS4 0 x1.xcore.xota4.wp x1.xcore.xota4.wn
+ x1.xcore.xota4.rb1p x1.xcore.xota4.rb2p x1.xcore.xota4.rb3p x1.xcore.xota4.rb4p
+ x1.xcore.xota4.rb1n x1.xcore.xota4.rb2n x1.xcore.xota4.rb3n x1.xcore.xota4.rb4n
+ x1.xcore.xota4.gp x1.xcore.xota4.gn
+ x1.xcore.xota4.rg1p x1.xcore.xota4.rg2p x1.xcore.xota4.rg1n x1.xcore.xota4.rg2n
+ x1.xcore.v4p x1.xcore.v4n core_wells
XWELLS5 0 x1.xcore.xota5.wp x1.xcore.xota5.wn
+ x1.xcore.xota5.rb1p x1.xcore.xota5.rb2p x1.xcore.xota5.rb3p x1.xcore.xota5.rb4p
+ x1.xcore.xota5.rb1n x1.xcore.xota5.rb2n x1.xcore.xota5.rb3n x1.xcore.xota5.rb4n
+ x1.xcore.xota5.gp x1.xcore.xota5.gn
+ x1.xcore.xota5.rg1p x1.xcore.xota5.rg2p x1.xcore.xota5.rg1n x1.xcore.xota5.rg2n
+ x1.xcore.v5p x1.xcore.v5n core_wells
.control
* the diode nodes, and the levels that a real well sits near: VCM (pair wells, bulk chain
* middles), VQ (summing gates, gate chain middles)
set wells = ( v(vcm) v(x1.xcore.vq) )
foreach k 1 2 3 4 5
  foreach n wp wn rb1p rb2p rb3p rb4p rb1n rb2n rb3n rb4n gp gn rg1p rg2p rg1n rg2n
    set wells = ( $wells v(x1.xcore.xota{$k}.{$n}) )
  end
end
.endc
