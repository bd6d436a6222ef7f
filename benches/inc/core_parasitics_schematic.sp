* core_wells, schematic view: well diodes and estimated wire loads of one drawn core (doc/benches.md).
.subckt core_wells VSS WP WN RB1P RB2P RB3P RB4P RB1N RB2N RB3N RB4N GP GN RG1P RG2P RG1N RG2N
+ OUTP OUTN

* ---- pair wells: four half wells, two a side (ABBA, each pair half alone in its well) ----
* One half well holds one four-finger half and two well-side bulk pseudo-resistors, with its
* n-tap: 52.44 um2 and 38.80 um drawn.
XDWPA VSS WP sky130_fd_pr__model__parasitic__diode_ps2nw area=52.44 perim=38.80
XDWPB VSS WP sky130_fd_pr__model__parasitic__diode_ps2nw area=52.44 perim=38.80
XDWNA VSS WN sky130_fd_pr__model__parasitic__diode_ps2nw area=52.44 perim=38.80
XDWNB VSS WN sky130_fd_pr__model__parasitic__diode_ps2nw area=52.44 perim=38.80

* ---- single-device wells: one minimum pseudo-resistor and its tap, 7.726 um2, 11.14 um drawn ----
* bulk chain middles (input-side device's well)
XDRB1P VSS RB1P sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
XDRB2P VSS RB2P sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
XDRB3P VSS RB3P sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
XDRB4P VSS RB4P sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
XDRB1N VSS RB1N sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
XDRB2N VSS RB2N sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
XDRB3N VSS RB3N sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
XDRB4N VSS RB4N sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
* gate chains: the gate-side device's well is the summing gate itself, then the two middles
XDGP VSS GP sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
XDRG1P VSS RG1P sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
XDRG2P VSS RG2P sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
XDGN VSS GN sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
XDRG1N VSS RG1N sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14
XDRG2N VSS RG2N sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 perim=11.14

* ---- estimated wire loads of the drawn core (Magic extracts the real ones) ----
CWGP GP VSS 2f
CWGN GN VSS 2f
CWWP WP VSS 2f
CWWN WN VSS 2f
CWOP OUTP VSS 5f
CWON OUTN VSS 5f
.ends core_wells
