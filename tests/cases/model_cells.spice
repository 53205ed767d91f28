* cells for the netlist reader
**.subckt lead in out fb vss
XC1 bp in sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XC2 x vss sky130_fd_pr__cap_mim_m3_1
+ W=32 L=32 MF=1 m=1
Cw0 fb in 7.09191e-15
Cw1 x vss 1.5p
xota in vss fb vss out mi_ota
**.ends
.subckt well a b area=1 perim=1
d1 a b dmodel area={area}
.ends
