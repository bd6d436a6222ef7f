* The kit's well diodes as subcircuits with area and perimeter (doc/design.md, "The kit's diodes").

* n-well to substrate, on every floating n-well; multipliers at the typical corner's, rounded to 1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1.0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1.0
.subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c area=1 perim=1
D1 a c sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perim}
.ends sky130_fd_pr__model__parasitic__diode_ps2nw

* isolated p-well to deep n-well, with no series resistance; multipliers follow the corners
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/3.8945e-4}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor a c area=1 perim=1
D1 a c sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perim}
.ends sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor
