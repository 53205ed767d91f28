* n-well to substrate junction
* The kit's combined model set has no n-well junction, so its ngspice parasitic model is read here.
* Its capacitance multipliers are set to their nominal 1: the junction's charge does not follow the cap corner.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1

* signoff writes every device with a kit model name as a subcircuit call (X...), and this model is a plain
* diode: the wrapper carries it under its own name, with the kit diode symbol's area (um2) and perim (um)
.subckt sky130_fd_pr__model__parasitic__diode_ps2nw anode cathode area=1 perim=1
d1 anode cathode sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perim}
.ends
