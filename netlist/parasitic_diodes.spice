* The kit's n-well-to-substrate diode (sky130_fd_pr__model__parasitic__diode_ps2nw), on every
* floating n-well of habgmc (second review of the plan, case 1). The combined model library that
* signoff loads does not carry it; its model file is included beside this one through [spice]
* include (signoff/habgmc.toml).
* Its junction-capacitance multipliers are the typical corner's rounded to 1 for every corner
* (the kit's corner files give 0.85 to 1.12): only the wells' capacitance to substrate moves
* with them, by a few fF, and the saturation current does not depend on them.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1.0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1.0
* The netlists call the n-well diode as a kit subcircuit (X ... area= perim=, um2 and um, like
* every other kit diode); the combined library has no such subcircuit, so it is given here around
* the kit's .model of the same name.
.subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c area=1 perim=1
D1 a c sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perim}
.ends sky130_fd_pr__model__parasitic__diode_ps2nw

