v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_ref} 0 -220 0 0 0.6 0.6 {}
T {Typed out by xschem/bias_ref.py.} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=ib}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vb}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=pu}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MP1
L=8
W=1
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
T {input diode, 2 fingers 0.5/8: Vsd above 4 UT at 1.1 nA, ff_70C} 260 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 200 0 0 {name=MP2
L=8
W=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=MP3
L=8
W=0.5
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
C {devices/lab_pin.sym} 1060 230 0 0 {name=l11 lab=vb}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l12 lab=vdd}
T {output stage load, I_f/8} 1100 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 200 0 0 {name=MP4
L=8
W=0.5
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
C {devices/lab_pin.sym} 1480 170 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1440 200 0 1 {name=l14 lab=ib}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l15 lab=nb}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l16 lab=vdd}
T {tail reference, I_f/8} 1520 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 200 0 0 {name=MR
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
C {devices/lab_pin.sym} 1900 170 0 0 {name=l17 lab=src}
C {devices/lab_pin.sym} 1860 200 0 1 {name=l18 lab=vb}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l20 lab=vcm}
T {pair replica W 10/0.5 at I_f/2, bulk on vcm} 1940 140 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 640 430 0 0 {name=l29 lab=d1}
C {devices/lab_pin.sym} 600 460 0 1 {name=l30 lab=src}
C {devices/lab_pin.sym} 640 490 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 640 460 0 0 {name=l32 lab=vss}
T {input on the replica source} 680 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 460 0 0 {name=MN2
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
C {devices/lab_pin.sym} 1060 430 0 0 {name=l33 lab=o1}
C {devices/lab_pin.sym} 1020 460 0 1 {name=l34 lab=vcm}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l36 lab=vss}
T {input on vcm} 1100 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 460 0 0 {name=MP5
L=20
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
C {devices/lab_pin.sym} 1480 430 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1440 460 0 1 {name=l38 lab=d1}
C {devices/lab_pin.sym} 1480 490 0 0 {name=l39 lab=d1}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l40 lab=vdd}
T {mirror load: W/L 0.02 stays saturated at ff_70C} 1520 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 460 0 0 {name=MP6
L=20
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
C {devices/lab_pin.sym} 1900 430 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1860 460 0 1 {name=l42 lab=d1}
C {devices/lab_pin.sym} 1900 490 0 0 {name=l43 lab=o1}
C {devices/lab_pin.sym} 1900 460 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 460 0 0 {name=MN5
L=4
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l45 lab=vb}
C {devices/lab_pin.sym} 2280 460 0 1 {name=l46 lab=o1}
C {devices/lab_pin.sym} 2320 490 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2320 460 0 0 {name=l48 lab=vss}
T {output stage, regular Vt: turns off with o1 at the tail at ff_70C, vb reaches 10 mV at ss_0C} 2360 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 720 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 690 0 0 {name=l49 lab=vb}
C {devices/lab_pin.sym} 200 750 0 0 {name=l50 lab=o1}
T {Miller compensation, 1 pF} 260 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 720 0 0 {name=MK1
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
C {devices/lab_pin.sym} 640 690 0 0 {name=l51 lab=k1}
C {devices/lab_pin.sym} 600 720 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 640 750 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 640 720 0 0 {name=l54 lab=k1}
T {divider element, own well} 680 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 720 0 0 {name=MK2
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
C {devices/lab_pin.sym} 1060 690 0 0 {name=l55 lab=k2}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l56 lab=k1}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l57 lab=k1}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l58 lab=k2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 720 0 0 {name=MK3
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
C {devices/lab_pin.sym} 1480 690 0 0 {name=l59 lab=k3}
C {devices/lab_pin.sym} 1440 720 0 1 {name=l60 lab=k2}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l61 lab=k2}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l62 lab=k3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 720 0 0 {name=MK4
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
C {devices/lab_pin.sym} 1900 690 0 0 {name=l63 lab=k4}
C {devices/lab_pin.sym} 1860 720 0 1 {name=l64 lab=k3}
C {devices/lab_pin.sym} 1900 750 0 0 {name=l65 lab=k3}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l66 lab=k4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 720 0 0 {name=MK5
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
C {devices/lab_pin.sym} 2320 690 0 0 {name=l67 lab=vdiv}
C {devices/lab_pin.sym} 2280 720 0 1 {name=l68 lab=k4}
C {devices/lab_pin.sym} 2320 750 0 0 {name=l69 lab=k4}
C {devices/lab_pin.sym} 2320 720 0 0 {name=l70 lab=vdiv}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 980 0 0 {name=MK6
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
C {devices/lab_pin.sym} 220 950 0 0 {name=l71 lab=k6}
C {devices/lab_pin.sym} 180 980 0 1 {name=l72 lab=vdiv}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l73 lab=vdiv}
C {devices/lab_pin.sym} 220 980 0 0 {name=l74 lab=k6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 980 0 0 {name=MK7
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
C {devices/lab_pin.sym} 640 950 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 600 980 0 1 {name=l76 lab=k6}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l77 lab=k6}
C {devices/lab_pin.sym} 640 980 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 980 0 0 {name=MNT2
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
C {devices/lab_pin.sym} 1060 950 0 0 {name=l79 lab=tail2}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l80 lab=nb}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l82 lab=vss}
T {follower tail, I_f/16} 1100 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 980 0 0 {name=MN3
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
C {devices/lab_pin.sym} 1480 950 0 0 {name=l83 lab=d3}
C {devices/lab_pin.sym} 1440 980 0 1 {name=l84 lab=vdiv}
C {devices/lab_pin.sym} 1480 1010 0 0 {name=l85 lab=tail2}
C {devices/lab_pin.sym} 1480 980 0 0 {name=l86 lab=vss}
T {input on the divider tap} 1520 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 980 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1900 950 0 0 {name=l87 lab=vcm}
C {devices/lab_pin.sym} 1860 980 0 1 {name=l88 lab=vcm}
C {devices/lab_pin.sym} 1900 1010 0 0 {name=l89 lab=tail2}
C {devices/lab_pin.sym} 1900 980 0 0 {name=l90 lab=vss}
T {feedback input} 1940 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 980 0 0 {name=MP7
L=20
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
C {devices/lab_pin.sym} 2320 950 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2280 980 0 1 {name=l92 lab=d3}
C {devices/lab_pin.sym} 2320 1010 0 0 {name=l93 lab=d3}
C {devices/lab_pin.sym} 2320 980 0 0 {name=l94 lab=vdd}
T {mirror load} 2360 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1240 0 0 {name=MP8
L=20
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
C {devices/lab_pin.sym} 220 1210 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 180 1240 0 1 {name=l96 lab=d3}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l97 lab=vcm}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1240 0 0 {name=CV model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1210 0 0 {name=l99 lab=vcm}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l100 lab=vss}
T {vcm decoupling, 3 pF, the follower's dominant pole} 680 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1240 0 0 {name=MPC1
L=20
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
C {devices/lab_pin.sym} 1060 1210 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1020 1240 0 1 {name=l102 lab=ib}
C {devices/lab_pin.sym} 1060 1270 0 0 {name=l103 lab=pc1}
C {devices/lab_pin.sym} 1060 1240 0 0 {name=l104 lab=vdd}
T {timer current: eight in series, about I_f/400} 1100 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1240 0 0 {name=MPC2
L=20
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
C {devices/lab_pin.sym} 1480 1210 0 0 {name=l105 lab=pc1}
C {devices/lab_pin.sym} 1440 1240 0 1 {name=l106 lab=ib}
C {devices/lab_pin.sym} 1480 1270 0 0 {name=l107 lab=pc2}
C {devices/lab_pin.sym} 1480 1240 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1240 0 0 {name=MPC3
L=20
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
C {devices/lab_pin.sym} 1900 1210 0 0 {name=l109 lab=pc2}
C {devices/lab_pin.sym} 1860 1240 0 1 {name=l110 lab=ib}
C {devices/lab_pin.sym} 1900 1270 0 0 {name=l111 lab=pc3}
C {devices/lab_pin.sym} 1900 1240 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1240 0 0 {name=MPC4
L=20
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
C {devices/lab_pin.sym} 2320 1210 0 0 {name=l113 lab=pc3}
C {devices/lab_pin.sym} 2280 1240 0 1 {name=l114 lab=ib}
C {devices/lab_pin.sym} 2320 1270 0 0 {name=l115 lab=pc4}
C {devices/lab_pin.sym} 2320 1240 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1500 0 0 {name=MPC5
L=20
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
C {devices/lab_pin.sym} 220 1470 0 0 {name=l117 lab=pc4}
C {devices/lab_pin.sym} 180 1500 0 1 {name=l118 lab=ib}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l119 lab=pc5}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1500 0 0 {name=MPC6
L=20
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
C {devices/lab_pin.sym} 640 1470 0 0 {name=l121 lab=pc5}
C {devices/lab_pin.sym} 600 1500 0 1 {name=l122 lab=ib}
C {devices/lab_pin.sym} 640 1530 0 0 {name=l123 lab=pc6}
C {devices/lab_pin.sym} 640 1500 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1500 0 0 {name=MPC7
L=20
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
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l125 lab=pc6}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l126 lab=ib}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l127 lab=pc7}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1500 0 0 {name=MPC8
L=20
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
C {devices/lab_pin.sym} 1480 1470 0 0 {name=l129 lab=pc7}
C {devices/lab_pin.sym} 1440 1500 0 1 {name=l130 lab=ib}
C {devices/lab_pin.sym} 1480 1530 0 0 {name=l131 lab=por}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1500 0 0 {name=CP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1470 0 0 {name=l133 lab=por}
C {devices/lab_pin.sym} 1880 1530 0 0 {name=l134 lab=vss}
T {timer capacitor, 5 pF} 1940 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1500 0 0 {name=MPI1
L=2
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1470 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2280 1500 0 1 {name=l136 lab=por}
C {devices/lab_pin.sym} 2320 1530 0 0 {name=l137 lab=n1}
C {devices/lab_pin.sym} 2320 1500 0 0 {name=l138 lab=vdd}
T {long first inverter: little crowbar current} 2360 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1760 0 0 {name=MNI1
L=2
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l139 lab=n1}
C {devices/lab_pin.sym} 180 1760 0 1 {name=l140 lab=por}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 220 1760 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1760 0 0 {name=MPF
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1730 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 600 1760 0 1 {name=l144 lab=n1}
C {devices/lab_pin.sym} 640 1790 0 0 {name=l145 lab=por}
C {devices/lab_pin.sym} 640 1760 0 0 {name=l146 lab=vdd}
T {snaps the timer to vdd once it trips} 680 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1760 0 0 {name=MPI2
L=0.5
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1020 1760 0 1 {name=l148 lab=n1}
C {devices/lab_pin.sym} 1060 1790 0 0 {name=l149 lab=n2}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1760 0 0 {name=MNI2
L=0.5
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1730 0 0 {name=l151 lab=n2}
C {devices/lab_pin.sym} 1440 1760 0 1 {name=l152 lab=n1}
C {devices/lab_pin.sym} 1480 1790 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1480 1760 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1760 0 0 {name=MPI3
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 1730 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1860 1760 0 1 {name=l156 lab=n2}
C {devices/lab_pin.sym} 1900 1790 0 0 {name=l157 lab=pu}
C {devices/lab_pin.sym} 1900 1760 0 0 {name=l158 lab=vdd}
T {drives the OTAs' hold switches} 1940 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1760 0 0 {name=MNI3
L=0.15
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1730 0 0 {name=l159 lab=pu}
C {devices/lab_pin.sym} 2280 1760 0 1 {name=l160 lab=n2}
C {devices/lab_pin.sym} 2320 1790 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 2320 1760 0 0 {name=l162 lab=vss}
C {devices/capa.sym} 200 2020 0 0 {name=Cw_src m=1 value=10f}
C {devices/lab_pin.sym} 200 1990 0 0 {name=l163 lab=src}
C {devices/lab_pin.sym} 200 2050 0 0 {name=l164 lab=vss}
T {estimated wire load} 260 1960 0 0 0.25 0.25 {}
C {devices/capa.sym} 620 2020 0 0 {name=Cw_o1 m=1 value=10f}
C {devices/lab_pin.sym} 620 1990 0 0 {name=l165 lab=o1}
C {devices/lab_pin.sym} 620 2050 0 0 {name=l166 lab=vss}
C {devices/capa.sym} 1040 2020 0 0 {name=Cw_d1 m=1 value=10f}
C {devices/lab_pin.sym} 1040 1990 0 0 {name=l167 lab=d1}
C {devices/lab_pin.sym} 1040 2050 0 0 {name=l168 lab=vss}
C {devices/capa.sym} 1460 2020 0 0 {name=Cw_nb m=1 value=10f}
C {devices/lab_pin.sym} 1460 1990 0 0 {name=l169 lab=nb}
C {devices/lab_pin.sym} 1460 2050 0 0 {name=l170 lab=vss}
C {devices/capa.sym} 1880 2020 0 0 {name=Cw_tail m=1 value=10f}
C {devices/lab_pin.sym} 1880 1990 0 0 {name=l171 lab=tail}
C {devices/lab_pin.sym} 1880 2050 0 0 {name=l172 lab=vss}
C {devices/capa.sym} 2300 2020 0 0 {name=Cw_tail2 m=1 value=10f}
C {devices/lab_pin.sym} 2300 1990 0 0 {name=l173 lab=tail2}
C {devices/lab_pin.sym} 2300 2050 0 0 {name=l174 lab=vss}
C {devices/capa.sym} 200 2280 0 0 {name=Cw_d3 m=1 value=10f}
C {devices/lab_pin.sym} 200 2250 0 0 {name=l175 lab=d3}
C {devices/lab_pin.sym} 200 2310 0 0 {name=l176 lab=vss}
C {devices/capa.sym} 620 2280 0 0 {name=Cw_vdiv m=1 value=10f}
C {devices/lab_pin.sym} 620 2250 0 0 {name=l177 lab=vdiv}
C {devices/lab_pin.sym} 620 2310 0 0 {name=l178 lab=vss}
C {devices/capa.sym} 1040 2280 0 0 {name=Cw_por m=1 value=10f}
C {devices/lab_pin.sym} 1040 2250 0 0 {name=l179 lab=por}
C {devices/lab_pin.sym} 1040 2310 0 0 {name=l180 lab=vss}
C {devices/capa.sym} 1460 2280 0 0 {name=Cw_n1 m=1 value=10f}
C {devices/lab_pin.sym} 1460 2250 0 0 {name=l181 lab=n1}
C {devices/lab_pin.sym} 1460 2310 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 1880 2280 0 0 {name=Cw_n2 m=1 value=10f}
C {devices/lab_pin.sym} 1880 2250 0 0 {name=l183 lab=n2}
C {devices/lab_pin.sym} 1880 2310 0 0 {name=l184 lab=vss}
C {devices/capa.sym} 2300 2280 0 0 {name=Cw_k1 m=1 value=10f}
C {devices/lab_pin.sym} 2300 2250 0 0 {name=l185 lab=k1}
C {devices/lab_pin.sym} 2300 2310 0 0 {name=l186 lab=vss}
C {devices/capa.sym} 200 2540 0 0 {name=Cw_k2 m=1 value=10f}
C {devices/lab_pin.sym} 200 2510 0 0 {name=l187 lab=k2}
C {devices/lab_pin.sym} 200 2570 0 0 {name=l188 lab=vss}
C {devices/capa.sym} 620 2540 0 0 {name=Cw_k3 m=1 value=10f}
C {devices/lab_pin.sym} 620 2510 0 0 {name=l189 lab=k3}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l190 lab=vss}
C {devices/capa.sym} 1040 2540 0 0 {name=Cw_k4 m=1 value=10f}
C {devices/lab_pin.sym} 1040 2510 0 0 {name=l191 lab=k4}
C {devices/lab_pin.sym} 1040 2570 0 0 {name=l192 lab=vss}
C {devices/capa.sym} 1460 2540 0 0 {name=Cw_k6 m=1 value=10f}
C {devices/lab_pin.sym} 1460 2510 0 0 {name=l193 lab=k6}
C {devices/lab_pin.sym} 1460 2570 0 0 {name=l194 lab=vss}
