v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=bot}
T {13 units of 32 x 32 um: about 27 pF at tt; the channel centre near 200 Hz at tt on the nominal fcode 14, and 400 Hz within reach of fcode 63 at ss_0C} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 100 30 0 0 {name=l6 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l7 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 30 0 0 {name=l8 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C4 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l9 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 300 30 0 0 {name=l10 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=C5 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 90 0 0 {name=l11 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 150 0 0 {name=l12 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 120 0 0 {name=C6 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 90 0 0 {name=l13 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 100 150 0 0 {name=l14 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 120 0 0 {name=C7 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 90 0 0 {name=l15 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 150 0 0 {name=l16 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 120 0 0 {name=C8 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 90 0 0 {name=l17 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 300 150 0 0 {name=l18 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C9 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 0 {name=l19 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 270 0 0 {name=l20 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 240 0 0 {name=C10 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 210 0 0 {name=l21 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 100 270 0 0 {name=l22 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 240 0 0 {name=C11 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 210 0 0 {name=l23 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 270 0 0 {name=l24 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 240 0 0 {name=C12 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 210 0 0 {name=l25 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 300 270 0 0 {name=l26 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=C13 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 330 0 0 {name=l27 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 390 0 0 {name=l28 sig_type=std_logic lab=bot}
