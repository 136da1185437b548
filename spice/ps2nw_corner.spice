* the kit's n-well to substrate diode (ps2nw) as a subcircuit, in the form that the sign-off model set
* gives the kit's other well diodes, around the kit's own model. its junction multipliers stand at
* their nominal value: the kit sets them per corner only in its full corner library, which the
* sign-off model set does not load, so the n-well capacitance does not follow the capacitance corners.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1.0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1.0

.subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c area=1 perim=1
dwell a c sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perim}
.ends sky130_fd_pr__model__parasitic__diode_ps2nw
