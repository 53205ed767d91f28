* n-well to substrate junction
* The kit's combined model set has no n-well junction, so its ngspice parasitic model is read here.
* Its capacitance multipliers are set to their nominal 1: the junction's charge does not follow the cap corner.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1
