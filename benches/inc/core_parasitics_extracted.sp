* core_wells, extracted view: well diodes with no capacitance (doc/benches.md).
.subckt core_wells VSS WP WN RB1P RB2P RB3P RB4P RB1N RB2N RB3N RB4N GP GN RG1P RG2P RG1N RG2N
+ OUTP OUTN

* The kit's model scales cj and cjsw by these two multipliers. Set to 0 in this subcircuit's scope,
* they turn the kit's own .model, included below inside the subcircuit, into a local copy that
* keeps every current parameter and carries no junction capacitance.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 0
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"

* pair wells, four half wells (um2, um, passed as netlist/parasitic_diodes.spice passes them)
DWPA VSS WP sky130_fd_pr__model__parasitic__diode_ps2nw area=52.44 pj=38.80
DWPB VSS WP sky130_fd_pr__model__parasitic__diode_ps2nw area=52.44 pj=38.80
DWNA VSS WN sky130_fd_pr__model__parasitic__diode_ps2nw area=52.44 pj=38.80
DWNB VSS WN sky130_fd_pr__model__parasitic__diode_ps2nw area=52.44 pj=38.80
* single-device wells: bulk chain middles, summing gates, gate chain middles
DRB1P VSS RB1P sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
DRB2P VSS RB2P sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
DRB3P VSS RB3P sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
DRB4P VSS RB4P sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
DRB1N VSS RB1N sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
DRB2N VSS RB2N sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
DRB3N VSS RB3N sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
DRB4N VSS RB4N sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
DGP VSS GP sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
DRG1P VSS RG1P sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
DRG2P VSS RG2P sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
DGN VSS GN sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
DRG1N VSS RG1N sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
DRG2N VSS RG2N sky130_fd_pr__model__parasitic__diode_ps2nw area=7.726 pj=11.14
.ends core_wells
