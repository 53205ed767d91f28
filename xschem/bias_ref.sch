v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_ref} 0 -220 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=ib}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vb}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=pu}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vb_fb}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=vcm_fb}
T {loop inputs: the level above joins vb_fb to vb and vcm_fb to vcm, and the stability bench breaks them there} -400 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MP1
L=8
W=8
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 1 {name=l2 lab=ib}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {input diode, W/L 1: Vsg 0.50 V at 13 nA, ss_0C, leaves the bank's sink 0.13 V} 260 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 200 0 0 {name=MP2
L=8
W=16
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 170 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 600 200 0 1 {name=l6 lab=ib}
C {devices/lab_pin.sym} 640 230 0 0 {name=l7 lab=src}
C {devices/lab_pin.sym} 640 200 0 0 {name=l8 lab=vdd}
T {replica feed, I_f/2} 680 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=MP4
L=8
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l10 lab=ib}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l11 lab=nb}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l12 lab=vdd}
T {tail reference, I_f/8} 1100 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 200 0 0 {name=MR1
L=0.5
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l13 lab=src}
C {devices/lab_pin.sym} 1440 200 0 1 {name=l14 lab=vb_fb}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l15 lab=rmid}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l16 lab=vcm}
T {pair replica: one string of the pair's array, two W 10/0.5 units in series at I_f/2, bulk on vcm} 1520 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 200 0 0 {name=MR2
L=0.5
W=10
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l17 lab=rmid}
C {devices/lab_pin.sym} 1860 200 0 1 {name=l18 lab=vb_fb}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l20 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 200 0 0 {name=MNB
L=4
W=2
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l21 lab=nb}
C {devices/lab_pin.sym} 2280 200 0 1 {name=l22 lab=nb}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l24 lab=vss}
T {tail diode} 2360 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 460 0 0 {name=MNT
L=4
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 430 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 180 460 0 1 {name=l26 lab=nb}
C {devices/lab_pin.sym} 220 490 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 460 0 0 {name=l28 lab=vss}
T {tail, I_f/16} 260 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 460 0 0 {name=MN1
L=8
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 430 0 0 {name=l29 lab=d1}
C {devices/lab_pin.sym} 600 460 0 1 {name=l30 lab=src}
C {devices/lab_pin.sym} 640 490 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 640 460 0 0 {name=l32 lab=vss}
T {input on the replica source, W/L 0.125: high Vgs keeps the tail at 95 mV at ss_0C} 680 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 460 0 0 {name=MN2
L=8
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l33 lab=o1}
C {devices/lab_pin.sym} 1020 460 0 1 {name=l34 lab=vcm}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l36 lab=vss}
T {input on vcm} 1100 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 460 0 0 {name=MP5
L=8
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1440 460 0 1 {name=l38 lab=d1}
C {devices/lab_pin.sym} 1480 490 0 0 {name=l39 lab=d1}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l40 lab=vdd}
T {mirror load, 4 nA/sq: Vsg 0.42 V at ss_0C, 2 UT at ff_70C} 1520 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 460 0 0 {name=MP6
L=8
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1860 460 0 1 {name=l42 lab=d1}
C {devices/lab_pin.sym} 1900 490 0 0 {name=l43 lab=o1}
C {devices/lab_pin.sym} 1900 460 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 460 0 0 {name=MP9
L=8
W=32
nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2280 460 0 1 {name=l46 lab=o1}
C {devices/lab_pin.sym} 2320 490 0 0 {name=l47 lab=vb}
C {devices/lab_pin.sym} 2320 460 0 0 {name=l48 lab=vdd}
T {output stage at the load's density (I_f, L 8 as MP5 and MP6): o1 sits on d1, no systematic offset; pulls vb near vdd at ff_70C} 2360 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 720 0 0 {name=MN5
L=4
W=16
nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 690 0 0 {name=l49 lab=vb}
C {devices/lab_pin.sym} 180 720 0 1 {name=l50 lab=nb}
C {devices/lab_pin.sym} 220 750 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 720 0 0 {name=l52 lab=vss}
T {output stage sink, I_f: the four-finger pair units hang about 2 pF of gate on vb (0.5 pF with one finger), so the stage runs at four times I_f/4 to keep the vb pole and the Miller zero well above the loop's crossing; at I_f/4 the margin fell to 61.7 deg at ff_70C} 260 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 720 0 0 {name=CC model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 690 0 0 {name=l53 lab=vb}
C {devices/lab_pin.sym} 620 750 0 0 {name=l54 lab=o1}
T {Miller compensation, 2.9 pF: crossing near 0.6 kHz at fcode 14, tt_27C; 75 to 77 deg at the three corners, where 2 pF with the I_f stage left 72 deg at ff_70C, because vb also reaches vcm, the loop's reference, through the pairs' gate-bulk capacitance} 680 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 720 0 0 {name=MK1
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l55 lab=k1}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l56 lab=nb}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l58 lab=k1}
T {divider element, own well; the string starts on nb, so vcm tracks the nfet Vgs} 1100 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 720 0 0 {name=MK2
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 690 0 0 {name=l59 lab=k2}
C {devices/lab_pin.sym} 1440 720 0 1 {name=l60 lab=k1}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l61 lab=k1}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l62 lab=k2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 720 0 0 {name=MK3
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 690 0 0 {name=l63 lab=k3}
C {devices/lab_pin.sym} 1860 720 0 1 {name=l64 lab=k2}
C {devices/lab_pin.sym} 1900 750 0 0 {name=l65 lab=k2}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l66 lab=k3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 720 0 0 {name=MK4
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 690 0 0 {name=l67 lab=k4}
C {devices/lab_pin.sym} 2280 720 0 1 {name=l68 lab=k3}
C {devices/lab_pin.sym} 2320 750 0 0 {name=l69 lab=k3}
C {devices/lab_pin.sym} 2320 720 0 0 {name=l70 lab=k4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 980 0 0 {name=MK5
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 950 0 0 {name=l71 lab=vdiv}
C {devices/lab_pin.sym} 180 980 0 1 {name=l72 lab=k4}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l73 lab=k4}
C {devices/lab_pin.sym} 220 980 0 0 {name=l74 lab=vdiv}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 980 0 0 {name=MK6
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 950 0 0 {name=l75 lab=k6}
C {devices/lab_pin.sym} 600 980 0 1 {name=l76 lab=vdiv}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l77 lab=vdiv}
C {devices/lab_pin.sym} 640 980 0 0 {name=l78 lab=k6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 980 0 0 {name=MK7
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l80 lab=k6}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l81 lab=k6}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 980 0 0 {name=MNT2
L=4
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 950 0 0 {name=l83 lab=tail2}
C {devices/lab_pin.sym} 1440 980 0 1 {name=l84 lab=nb}
C {devices/lab_pin.sym} 1480 1010 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1480 980 0 0 {name=l86 lab=vss}
T {follower tail, I_f/16} 1520 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 980 0 0 {name=MN3
L=8
W=8
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 950 0 0 {name=l87 lab=d3}
C {devices/lab_pin.sym} 1860 980 0 1 {name=l88 lab=k3}
C {devices/lab_pin.sym} 1900 1010 0 0 {name=l89 lab=tail2}
C {devices/lab_pin.sym} 1900 980 0 0 {name=l90 lab=vss}
T {input on the divider tap 3/7 up from nb: vcm = nb + 3/7 (vdd - nb) follows the nfet mirrors and leaves the pfet output stacks room; W 8 takes the hold current I_f at twice the density of W 1 at I_f/16; at L 4 Q fell to 2.18 at ff, 70 C, 0.63 V} 1940 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 980 0 0 {name=MN4
L=8
W=8
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 950 0 0 {name=l91 lab=vcm}
C {devices/lab_pin.sym} 2280 980 0 1 {name=l92 lab=vcm_fb}
C {devices/lab_pin.sym} 2320 1010 0 0 {name=l93 lab=tail2}
C {devices/lab_pin.sym} 2320 980 0 0 {name=l94 lab=vss}
T {feedback input} 2360 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1240 0 0 {name=MP7
L=8
W=8
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1210 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 180 1240 0 1 {name=l96 lab=d3}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l97 lab=d3}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l98 lab=vdd}
T {mirror load, W 8 for the hold current as MN3} 260 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1240 0 0 {name=MP8
L=8
W=8
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1210 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 600 1240 0 1 {name=l100 lab=d3}
C {devices/lab_pin.sym} 640 1270 0 0 {name=l101 lab=vcm}
C {devices/lab_pin.sym} 640 1240 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1240 0 0 {name=CV model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1210 0 0 {name=l103 lab=vcm}
C {devices/lab_pin.sym} 1040 1270 0 0 {name=l104 lab=vss}
T {vcm decoupling, 3 pF, the follower's dominant pole} 1100 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 1240 0 0 {name=MNC
L=8
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1210 0 0 {name=l105 lab=ns}
C {devices/lab_pin.sym} 1440 1240 0 1 {name=l106 lab=nb}
C {devices/lab_pin.sym} 1480 1270 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1480 1240 0 0 {name=l108 lab=vss}
T {timer sink, W/L 0.125 against MNB's 0.5: I_f/32, on por only through MNS} 1520 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1240 0 0 {name=CP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1210 0 0 {name=l109 lab=por}
C {devices/lab_pin.sym} 1880 1270 0 0 {name=l110 lab=vdd}
T {timer capacitor, 5 pF, bottom plate on vdd: holds por on vdd below 0.2 V of supply} 1940 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1240 0 0 {name=MPI1
L=4
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1210 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 2280 1240 0 1 {name=l112 lab=por}
C {devices/lab_pin.sym} 2320 1270 0 0 {name=l113 lab=n1}
C {devices/lab_pin.sym} 2320 1240 0 0 {name=l114 lab=vdd}
T {weak pfet, W/L 0.1: little crowbar current, and at ff_70C its leakage at Vsg 0 stays below the nfet's} 2360 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1500 0 0 {name=MNI1
L=0.5
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l115 lab=n1}
C {devices/lab_pin.sym} 180 1500 0 1 {name=l116 lab=por}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l118 lab=vss}
T {strong nfet, W/L 2: n1 low from a 50 mV supply on} 260 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 1500 0 0 {name=MNF
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l119 lab=por}
C {devices/lab_pin.sym} 600 1500 0 1 {name=l120 lab=n1}
C {devices/lab_pin.sym} 640 1530 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 640 1500 0 0 {name=l122 lab=vss}
T {snaps the timer to vss once it trips} 680 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1500 0 0 {name=MPI2
L=1
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l124 lab=n1}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l125 lab=pu}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l126 lab=vdd}
T {drives the OTAs' hold switches; L 1 for little leakage} 1100 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 1500 0 0 {name=MNI2
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1470 0 0 {name=l127 lab=pu}
C {devices/lab_pin.sym} 1440 1500 0 1 {name=l128 lab=n1}
C {devices/lab_pin.sym} 1480 1530 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 1880 1500 0 0 {name=Cw_src m=1 value=10f}
C {devices/lab_pin.sym} 1880 1470 0 0 {name=l131 lab=src}
C {devices/lab_pin.sym} 1880 1530 0 0 {name=l132 lab=vss}
T {estimated wire load} 1940 1440 0 0 0.25 0.25 {}
C {devices/capa.sym} 2300 1500 0 0 {name=Cw_rmid m=1 value=10f}
C {devices/lab_pin.sym} 2300 1470 0 0 {name=l133 lab=rmid}
C {devices/lab_pin.sym} 2300 1530 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 200 1760 0 0 {name=Cw_o1 m=1 value=10f}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l135 lab=o1}
C {devices/lab_pin.sym} 200 1790 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 620 1760 0 0 {name=Cw_d1 m=1 value=10f}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l137 lab=d1}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 1040 1760 0 0 {name=Cw_nb m=1 value=10f}
C {devices/lab_pin.sym} 1040 1730 0 0 {name=l139 lab=nb}
C {devices/lab_pin.sym} 1040 1790 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 1460 1760 0 0 {name=Cw_tail m=1 value=10f}
C {devices/lab_pin.sym} 1460 1730 0 0 {name=l141 lab=tail}
C {devices/lab_pin.sym} 1460 1790 0 0 {name=l142 lab=vss}
C {devices/capa.sym} 1880 1760 0 0 {name=Cw_tail2 m=1 value=10f}
C {devices/lab_pin.sym} 1880 1730 0 0 {name=l143 lab=tail2}
C {devices/lab_pin.sym} 1880 1790 0 0 {name=l144 lab=vss}
C {devices/capa.sym} 2300 1760 0 0 {name=Cw_d3 m=1 value=10f}
C {devices/lab_pin.sym} 2300 1730 0 0 {name=l145 lab=d3}
C {devices/lab_pin.sym} 2300 1790 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 200 2020 0 0 {name=Cw_vdiv m=1 value=10f}
C {devices/lab_pin.sym} 200 1990 0 0 {name=l147 lab=vdiv}
C {devices/lab_pin.sym} 200 2050 0 0 {name=l148 lab=vss}
C {devices/capa.sym} 620 2020 0 0 {name=Cw_por m=1 value=10f}
C {devices/lab_pin.sym} 620 1990 0 0 {name=l149 lab=por}
C {devices/lab_pin.sym} 620 2050 0 0 {name=l150 lab=vss}
C {devices/capa.sym} 1040 2020 0 0 {name=Cw_n1 m=1 value=10f}
C {devices/lab_pin.sym} 1040 1990 0 0 {name=l151 lab=n1}
C {devices/lab_pin.sym} 1040 2050 0 0 {name=l152 lab=vss}
C {devices/capa.sym} 1460 2020 0 0 {name=Cw_k1 m=1 value=10f}
C {devices/lab_pin.sym} 1460 1990 0 0 {name=l153 lab=k1}
C {devices/lab_pin.sym} 1460 2050 0 0 {name=l154 lab=vss}
C {devices/capa.sym} 1880 2020 0 0 {name=Cw_k2 m=1 value=10f}
C {devices/lab_pin.sym} 1880 1990 0 0 {name=l155 lab=k2}
C {devices/lab_pin.sym} 1880 2050 0 0 {name=l156 lab=vss}
C {devices/capa.sym} 2300 2020 0 0 {name=Cw_k3 m=1 value=10f}
C {devices/lab_pin.sym} 2300 1990 0 0 {name=l157 lab=k3}
C {devices/lab_pin.sym} 2300 2050 0 0 {name=l158 lab=vss}
C {devices/capa.sym} 200 2280 0 0 {name=Cw_k4 m=1 value=10f}
C {devices/lab_pin.sym} 200 2250 0 0 {name=l159 lab=k4}
C {devices/lab_pin.sym} 200 2310 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 620 2280 0 0 {name=Cw_k6 m=1 value=10f}
C {devices/lab_pin.sym} 620 2250 0 0 {name=l161 lab=k6}
C {devices/lab_pin.sym} 620 2310 0 0 {name=l162 lab=vss}
T {ramp-end detector: while the supply rises, CD's current C*dV/dt through MD, copied eight times by MDM, holds x low and MNS off} 200 2460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2540 0 0 {name=CD model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2510 0 0 {name=l201 lab=g}
C {devices/lab_pin.sym} 200 2570 0 0 {name=l202 lab=vdd}
T {ramp sense, 5 pF from vdd: 315 pA at a 10 ms ramp to 0.63 V} 260 2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 2540 0 0 {name=MD
L=8
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2510 0 0 {name=l203 lab=g}
C {devices/lab_pin.sym} 600 2540 0 1 {name=l204 lab=g}
C {devices/lab_pin.sym} 640 2570 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 640 2540 0 0 {name=l206 lab=vss}
T {ramp diode, W/L 1/16: leaks 1 pA at ff_70C} 680 2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2540 0 0 {name=MDM
L=8
W=4
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2510 0 0 {name=l207 lab=x}
C {devices/lab_pin.sym} 1020 2540 0 1 {name=l208 lab=g}
C {devices/lab_pin.sym} 1060 2570 0 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 1060 2540 0 0 {name=l210 lab=vss}
T {copy of MD, eight fingers: 2.5 nA at a 10 ms ramp against MPX's 0.75 nA at fcode 63, ff_70C} 1100 2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 2540 0 0 {name=MPX
L=16
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 2510 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1440 2540 0 1 {name=l212 lab=ib}
C {devices/lab_pin.sym} 1480 2570 0 0 {name=l213 lab=x}
C {devices/lab_pin.sym} 1480 2540 0 0 {name=l214 lab=vdd}
T {pull-up of x, ib/38 to ib/17 over the corners: after the ramp MDM's current decays as 1/t and x rises when it falls below this} 1520 2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 2540 0 0 {name=MNS
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 2510 0 0 {name=l215 lab=por}
C {devices/lab_pin.sym} 1860 2540 0 1 {name=l216 lab=x}
C {devices/lab_pin.sym} 1900 2570 0 0 {name=l217 lab=ns}
C {devices/lab_pin.sym} 1900 2540 0 0 {name=l218 lab=vss}
T {connects the timer sink once x is high} 1940 2480 0 0 0.25 0.25 {}
C {devices/capa.sym} 2300 2540 0 0 {name=Cw_g m=1 value=10f}
C {devices/lab_pin.sym} 2300 2510 0 0 {name=l219 lab=g}
C {devices/lab_pin.sym} 2300 2570 0 0 {name=l220 lab=vss}
T {estimated wire load} 2360 2480 0 0 0.25 0.25 {}
C {devices/capa.sym} 200 2800 0 0 {name=Cw_x m=1 value=10f}
C {devices/lab_pin.sym} 200 2770 0 0 {name=l221 lab=x}
C {devices/lab_pin.sym} 200 2830 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 620 2800 0 0 {name=Cw_ns m=1 value=10f}
C {devices/lab_pin.sym} 620 2770 0 0 {name=l223 lab=ns}
C {devices/lab_pin.sym} 620 2830 0 0 {name=l224 lab=vss}
T {hold-time divider: while n1 is low a short-element string sets the tap k3, so vcm is right when the hold releases} 200 3000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3100 0 0 {name=MH1
L=0.45
W=6
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3070 0 0 {name=l400 lab=h1}
C {devices/lab_pin.sym} 180 3100 0 1 {name=l401 lab=hb}
C {devices/lab_pin.sym} 220 3130 0 0 {name=l402 lab=hb}
C {devices/lab_pin.sym} 220 3100 0 0 {name=l403 lab=h1}
T {hold divider element, W 6/L 0.45: settling goes as L squared, so L is short; W small, so the short device's current at ff_70C stays near MP4H's; own well} 260 3040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 3100 0 0 {name=MH2
L=0.45
W=6
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 3070 0 0 {name=l404 lab=h2}
C {devices/lab_pin.sym} 600 3100 0 1 {name=l405 lab=h1}
C {devices/lab_pin.sym} 640 3130 0 0 {name=l406 lab=h1}
C {devices/lab_pin.sym} 640 3100 0 0 {name=l407 lab=h2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3100 0 0 {name=MH3
L=0.45
W=6
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 3070 0 0 {name=l408 lab=h3}
C {devices/lab_pin.sym} 1020 3100 0 1 {name=l409 lab=h2}
C {devices/lab_pin.sym} 1060 3130 0 0 {name=l410 lab=h2}
C {devices/lab_pin.sym} 1060 3100 0 0 {name=l411 lab=h3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 3100 0 0 {name=MH4
L=0.45
W=6
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 3070 0 0 {name=l412 lab=h4}
C {devices/lab_pin.sym} 1440 3100 0 1 {name=l413 lab=h3}
C {devices/lab_pin.sym} 1480 3130 0 0 {name=l414 lab=h3}
C {devices/lab_pin.sym} 1480 3100 0 0 {name=l415 lab=h4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 3100 0 0 {name=MH5
L=0.45
W=6
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 3070 0 0 {name=l416 lab=h5}
C {devices/lab_pin.sym} 1860 3100 0 1 {name=l417 lab=h4}
C {devices/lab_pin.sym} 1900 3130 0 0 {name=l418 lab=h4}
C {devices/lab_pin.sym} 1900 3100 0 0 {name=l419 lab=h5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 3100 0 0 {name=MH6
L=0.45
W=6
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 3070 0 0 {name=l420 lab=h6}
C {devices/lab_pin.sym} 2280 3100 0 1 {name=l421 lab=h5}
C {devices/lab_pin.sym} 2320 3130 0 0 {name=l422 lab=h5}
C {devices/lab_pin.sym} 2320 3100 0 0 {name=l423 lab=h6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3360 0 0 {name=MH7
L=0.45
W=6
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3330 0 0 {name=l424 lab=htop}
C {devices/lab_pin.sym} 180 3360 0 1 {name=l425 lab=h6}
C {devices/lab_pin.sym} 220 3390 0 0 {name=l426 lab=h6}
C {devices/lab_pin.sym} 220 3360 0 0 {name=l427 lab=htop}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 3360 0 0 {name=MHT
L=1
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 3330 0 0 {name=l428 lab=vdd}
C {devices/lab_pin.sym} 600 3360 0 1 {name=l429 lab=n1}
C {devices/lab_pin.sym} 640 3390 0 0 {name=l430 lab=htop}
C {devices/lab_pin.sym} 640 3360 0 0 {name=l431 lab=vdd}
T {switches the hold divider on while n1 is low; W/L 2, so htop stays within a few mV of vdd at ff_70C; off, its leak ends in MHB, not in nb} 680 3300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3360 0 0 {name=MHP
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 3330 0 0 {name=l432 lab=h3}
C {devices/lab_pin.sym} 1020 3360 0 1 {name=l433 lab=n1}
C {devices/lab_pin.sym} 1060 3390 0 0 {name=l434 lab=k3}
C {devices/lab_pin.sym} 1060 3360 0 0 {name=l435 lab=vdd}
T {joins the hold divider's tap to k3 until the release; small, for little leakage on k3} 1100 3300 0 0 0.25 0.25 {}
C {devices/capa.sym} 1460 3360 0 0 {name=Cw_h1 m=1 value=10f}
C {devices/lab_pin.sym} 1460 3330 0 0 {name=l436 lab=h1}
C {devices/lab_pin.sym} 1460 3390 0 0 {name=l437 lab=vss}
C {devices/capa.sym} 1880 3360 0 0 {name=Cw_h2 m=1 value=10f}
C {devices/lab_pin.sym} 1880 3330 0 0 {name=l438 lab=h2}
C {devices/lab_pin.sym} 1880 3390 0 0 {name=l439 lab=vss}
C {devices/capa.sym} 2300 3360 0 0 {name=Cw_h3 m=1 value=10f}
C {devices/lab_pin.sym} 2300 3330 0 0 {name=l440 lab=h3}
C {devices/lab_pin.sym} 2300 3390 0 0 {name=l441 lab=vss}
C {devices/capa.sym} 200 3620 0 0 {name=Cw_h4 m=1 value=10f}
C {devices/lab_pin.sym} 200 3590 0 0 {name=l442 lab=h4}
C {devices/lab_pin.sym} 200 3650 0 0 {name=l443 lab=vss}
C {devices/capa.sym} 620 3620 0 0 {name=Cw_h5 m=1 value=10f}
C {devices/lab_pin.sym} 620 3590 0 0 {name=l444 lab=h5}
C {devices/lab_pin.sym} 620 3650 0 0 {name=l445 lab=vss}
C {devices/capa.sym} 1040 3620 0 0 {name=Cw_h6 m=1 value=10f}
C {devices/lab_pin.sym} 1040 3590 0 0 {name=l446 lab=h6}
C {devices/lab_pin.sym} 1040 3650 0 0 {name=l447 lab=vss}
C {devices/capa.sym} 1460 3620 0 0 {name=Cw_htop m=1 value=10f}
C {devices/lab_pin.sym} 1460 3590 0 0 {name=l448 lab=htop}
C {devices/lab_pin.sym} 1460 3650 0 0 {name=l449 lab=vss}
T {bottom of the hold divider on a copy of nb: MHS, MP4H and MHB are MP4, MNB and their supply scaled by 10, so the divider loads nb not at all} 200 3760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3880 0 0 {name=MHS
L=0.5
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3850 0 0 {name=l501 lab=vdd}
C {devices/lab_pin.sym} 180 3880 0 1 {name=l502 lab=n1}
C {devices/lab_pin.sym} 220 3910 0 0 {name=l503 lab=hs}
C {devices/lab_pin.sym} 220 3880 0 0 {name=l504 lab=vdd}
T {switches the copy on while n1 is low; at its source, so that off MP4H starves} 260 3800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 3880 0 0 {name=MP4H
L=8
W=40
nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 3850 0 0 {name=l505 lab=hs}
C {devices/lab_pin.sym} 600 3880 0 1 {name=l506 lab=ib}
C {devices/lab_pin.sym} 640 3910 0 0 {name=l507 lab=hb}
C {devices/lab_pin.sym} 640 3880 0 0 {name=l508 lab=vdd}
T {10 copies of MP4} 680 3800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 3880 0 0 {name=MHB
L=4
W=20
nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 3850 0 0 {name=l509 lab=hb}
C {devices/lab_pin.sym} 1020 3880 0 1 {name=l510 lab=hb}
C {devices/lab_pin.sym} 1060 3910 0 0 {name=l511 lab=vss}
C {devices/lab_pin.sym} 1060 3880 0 0 {name=l512 lab=vss}
T {10 copies of MNB: takes MP4H and the divider, as MNB takes MP4 and MK1-MK7} 1100 3800 0 0 0.25 0.25 {}
C {devices/capa.sym} 1460 3880 0 0 {name=Cw_hb m=1 value=10f}
C {devices/lab_pin.sym} 1460 3850 0 0 {name=l513 lab=hb}
C {devices/lab_pin.sym} 1460 3910 0 0 {name=l514 lab=vss}
C {devices/capa.sym} 1880 3880 0 0 {name=Cw_hs m=1 value=10f}
C {devices/lab_pin.sym} 1880 3850 0 0 {name=l515 lab=hs}
C {devices/lab_pin.sym} 1880 3910 0 0 {name=l516 lab=vss}
T {follower boost during the hold: every OTA runs with its output clamped to vcm, and the follower takes their currents} 200 4200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 4320 0 0 {name=MNTS
L=1
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 4290 0 0 {name=l901 lab=tail2}
C {devices/lab_pin.sym} 240 4320 0 1 {name=l902 lab=pu}
C {devices/lab_pin.sym} 280 4350 0 0 {name=l903 lab=tb}
C {devices/lab_pin.sym} 280 4320 0 0 {name=l904 lab=vss}
T {joins the boost to the tail while pu is high; on the drain side, so that off it leaves tb on vss and no node floats} 300 4240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 4320 0 0 {name=MNTB
L=4
W=15
nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 4290 0 0 {name=l905 lab=tb}
C {devices/lab_pin.sym} 660 4320 0 1 {name=l906 lab=nb}
C {devices/lab_pin.sym} 700 4350 0 0 {name=l907 lab=vss}
C {devices/lab_pin.sym} 700 4320 0 0 {name=l908 lab=vss}
T {15 copies of MNT2: the tail is I_f during the hold. At I_f/16 the clamped outputs held vcm 55 mV under k3 at ss_0C, fcode 63; a tail of I_f in run lowers Q by 8 % at ss_0C} 720 4240 0 0 0.25 0.25 {}
C {devices/capa.sym} 1100 4320 0 0 {name=Cw_tb m=1 value=10f}
C {devices/lab_pin.sym} 1100 4290 0 0 {name=l909 lab=tb}
C {devices/lab_pin.sym} 1100 4350 0 0 {name=l910 lab=vss}
T {estimated wire load} 1140 4240 0 0 0.25 0.25 {}
