* drawn lead core for the model's reader
.subckt allpass_inv in out fb vcm vb pu ib_int ib_fol vdd vss
X1 xint_bp vcm sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X2 vcm xint_bp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X3 xint_bn in sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X4 xint_bn fb sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X5 xfol_bp x sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X6 xfol_bp in sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X7 xfol_bn fb sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X8 xfol_bn vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X9 x vss sky130_fd_pr__cap_mim_m3_1 l=32 w=32
X10 x vss sky130_fd_pr__cap_mim_m3_1 l=32 w=32
C0 xfol_bn vss 0.1p
C1 in fb 5f
C2 xint_dp vss 3f
.ends allpass_inv
