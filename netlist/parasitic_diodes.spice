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

* The isolated p-well's diode to its deep n-well, on the source followers of sf_buffer (design
* review R11). The combined library's subcircuit sky130_fd_pr__model__parasitic__diode_pw2dn
* scales its series resistance by 1e-12 (~1e-11 Ohm at 77 um2): ~1e11 S on the buffer's output,
* where the follower's 0.17 uS is then below the last digit of the matrix row, and ngspice found
* no operating point for the whole filter (doc/notes.md). The netlists call the kit's model of
* the same junction with no series resistance instead (its ~12 Ohm at 77 um2 is nothing beside
* fA and 30 fF), given here as a subcircuit around the kit's .model, which is included beside
* this file through [spice] include.
* Its junction-capacitance multipliers are the combined library's corner parameters for this
* junction, mapped onto the kit model's typical values, so the well's capacitance follows the
* corners as the combined subcircuit's would: the area multiplier comes out as the kit's corner
* files give it (0.982 tt, 0.774 ff, 1.189 ss), the perimeter one as the combined library scales
* it (1.0 tt, 0.79 ff, 1.21 ss, against the corner files' 0.96, 0.92, 1.01: a few fF).
* The deep n-well's diode to the substrate (sky130_fd_pr__model__parasitic__diode_ps2dn) stays
* the combined library's subcircuit: it sits across the supply, where its series resistance
* meets an ideal node on both sides.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/3.8945e-4}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor a c area=1 perim=1
D1 a c sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perim}
.ends sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor
