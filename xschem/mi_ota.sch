v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp1}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inp2}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inn1}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn2}
C {devices/ipin.sym} -500 0 0 0 {name=p12 lab=rp1}
C {devices/ipin.sym} -500 40 0 0 {name=p13 lab=rp2}
C {devices/ipin.sym} -500 80 0 0 {name=p14 lab=rn1}
C {devices/ipin.sym} -500 120 0 0 {name=p15 lab=rn2}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vb}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=vcm}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=pu}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -300 0 0 {name=MIP
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l12 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l13 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {inverter, drives gates only} -360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MIN
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l16 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l17 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l19 sig_type=std_logic lab=vss}
T {inverter, drives gates only} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MB
L=10
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l28 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l29 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {local diode for the bank's sink: 400 um2 for tail matching, W/L 4 so the bank's output keeps 0.12 V at fcode 63, ss_0C} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MT1
L=10
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l32 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {tail of the + side, equal to MB} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MT2
L=10
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l36 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l37 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {tail of the - side, equal to MB} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP1_1
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 330 0 1 {name=l40 sig_type=std_logic lab=dp_string1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l41 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 270 0 1 {name=l42 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l43 sig_type=std_logic lab=bp}
T {4 fingers of bias_ref's W10/L0.5 replica unit: same bin; 4 times its density sits the source about 1.4 UT below the bulk, and halves the offset} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MP1_2
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 330 0 1 {name=l44 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l45 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 270 0 1 {name=l46 sig_type=std_logic lab=dp_string1}
C {devices/lab_pin.sym} 420 300 0 1 {name=l47 sig_type=std_logic lab=bp}
T {unit of the array} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MP1_3
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 330 0 1 {name=l48 sig_type=std_logic lab=dp_string2}
C {devices/lab_pin.sym} 780 300 0 0 {name=l49 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 820 270 0 1 {name=l50 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 820 300 0 1 {name=l51 sig_type=std_logic lab=bp}
T {unit of the array} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MP1_4
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l52 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l53 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l54 sig_type=std_logic lab=dp_string2}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l55 sig_type=std_logic lab=bp}
T {unit of the array} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP2_1
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 1 {name=l56 sig_type=std_logic lab=dn_string1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l57 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 570 0 1 {name=l58 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 20 600 0 1 {name=l59 sig_type=std_logic lab=bn}
T {4 fingers of bias_ref's W10/L0.5 replica unit: same bin; 4 times its density sits the source about 1.4 UT below the bulk, and halves the offset} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MP2_2
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 630 0 1 {name=l60 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 380 600 0 0 {name=l61 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 570 0 1 {name=l62 sig_type=std_logic lab=dn_string1}
C {devices/lab_pin.sym} 420 600 0 1 {name=l63 sig_type=std_logic lab=bn}
T {unit of the array} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MP2_3
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 630 0 1 {name=l64 sig_type=std_logic lab=dn_string2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l65 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 820 570 0 1 {name=l66 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 820 600 0 1 {name=l67 sig_type=std_logic lab=bn}
T {unit of the array} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MP2_4
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l68 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l69 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l70 sig_type=std_logic lab=dn_string2}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l71 sig_type=std_logic lab=bn}
T {unit of the array} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MD1
L=0.5
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l72 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l74 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l75 sig_type=std_logic lab=bp}
T {half the pair's W/L, gate on vss; with gate on vb it cut gm to a third} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MD2
L=0.5
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l76 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l78 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l79 sig_type=std_logic lab=bn}
T {as MD1, shares the n-well bn; its Vth mismatch moves the offset by 0.2 mV} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MNA1
L=8
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l80 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l81 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l83 sig_type=std_logic lab=vss}
T {sets the current: W/L 5 puts dp 44 mV lower than W/L 1.25, so the pair keeps 98 mV at fcode 63, ss_0C} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1800 0 0 {name=MNA2
L=2
W=160
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l84 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l85 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l86 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l87 sig_type=std_logic lab=vss}
T {W/L 16 times the bottom's; L 2 keeps dp's pole and the second resonance down} 440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1800 0 0 {name=MNO1
L=8
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l88 sig_type=std_logic lab=mo}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l89 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l91 sig_type=std_logic lab=vss}
T {sets the current: W/L 5 puts dp 44 mV lower than W/L 1.25, so the pair keeps 98 mV at fcode 63, ss_0C} 840 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=MNO2
L=2
W=160
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l92 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l93 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l94 sig_type=std_logic lab=mo}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l95 sig_type=std_logic lab=vss}
T {W/L 16 times the bottom's; L 2 keeps dp's pole and the second resonance down} 1240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1800 0 0 {name=MNB1
L=8
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l96 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l97 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l99 sig_type=std_logic lab=vss}
T {sets the current: W/L 5 puts dp 44 mV lower than W/L 1.25, so the pair keeps 98 mV at fcode 63, ss_0C} 1640 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1800 0 0 {name=MNB2
L=2
W=160
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l100 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l101 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l102 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l103 sig_type=std_logic lab=vss}
T {W/L 16 times the bottom's; L 2 keeps dp's pole and the second resonance down} 2040 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1800 0 0 {name=MNC1
L=8
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l104 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l105 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l107 sig_type=std_logic lab=vss}
T {sets the current: W/L 5 puts dp 44 mV lower than W/L 1.25, so the pair keeps 98 mV at fcode 63, ss_0C} 2440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1800 0 0 {name=MNC2
L=2
W=160
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l108 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l109 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l110 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l111 sig_type=std_logic lab=vss}
T {W/L 16 times the bottom's; L 2 keeps dp's pole and the second resonance down} 2840 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=MPA1
L=8
W=64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l112 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l113 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {W/L 8, 512 um2: VSG 63 mV below W/L 2, so the nfet stack under pd keeps 150 mV at fcode 63, ss_0C} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2100 0 0 {name=MPA2
L=4
W=320
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l116 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l117 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l118 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {W/L 10 times the bottom's, the area of the former L 8 device} 440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2100 0 0 {name=MPO1
L=8
W=64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l120 sig_type=std_logic lab=po}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l121 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {W/L 8, 512 um2: VSG 63 mV below W/L 2, so the nfet stack under pd keeps 150 mV at fcode 63, ss_0C} 840 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=MPO2
L=4
W=320
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l124 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l125 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l126 sig_type=std_logic lab=po}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {W/L 10 times the bottom's, the area of the former L 8 device} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MHP
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l128 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l129 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l130 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l131 sig_type=std_logic lab=bp}
T {in the well bp, no junction bias; narrow and long: off it leaks far less than the pseudo-resistors pass} 40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2400 0 0 {name=MHN
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l132 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l133 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l134 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l135 sig_type=std_logic lab=bn}
T {clamp of bn, in the well bn} 440 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2400 0 0 {name=MHO
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l136 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l137 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l138 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {clamp of out: 38 pF from 0 V to vcm in 2.6 ms at ss_0C; L 1 keeps its off leakage from the gain at ff_70C} 840 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2700 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l140 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l141 sig_type=std_logic lab=inp1}
T {C_B 1 pF; each pseudo-resistor has its own pin, so an input held at DC can return its capacitor to vss} 30 2640 0 0 0.2 0.2 {}
C {pseudo_res.sym} 150 2700 0 0 {name=XR1 embed=true}
[
v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @pinlist pseudo_res"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 10 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -20 -30 0 0 0.2 0.2 {}
]
C {devices/lab_pin.sym} 110 2700 0 0 {name=l142 sig_type=std_logic lab=rp1}
C {devices/lab_pin.sym} 190 2700 0 1 {name=l143 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 150 2740 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2700 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2670 0 0 {name=l145 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 300 2730 0 0 {name=l146 sig_type=std_logic lab=inp2}
C {pseudo_res.sym} 450 2700 0 0 {name=XR2}
C {devices/lab_pin.sym} 410 2700 0 0 {name=l147 sig_type=std_logic lab=rp2}
C {devices/lab_pin.sym} 490 2700 0 1 {name=l148 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 450 2740 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2700 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l150 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 600 2730 0 0 {name=l151 sig_type=std_logic lab=inn1}
C {pseudo_res.sym} 750 2700 0 0 {name=XR3}
C {devices/lab_pin.sym} 710 2700 0 0 {name=l152 sig_type=std_logic lab=rn1}
C {devices/lab_pin.sym} 790 2700 0 1 {name=l153 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 750 2740 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2700 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2670 0 0 {name=l155 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 900 2730 0 0 {name=l156 sig_type=std_logic lab=inn2}
C {pseudo_res.sym} 1050 2700 0 0 {name=XR4}
C {devices/lab_pin.sym} 1010 2700 0 0 {name=l157 sig_type=std_logic lab=rn2}
C {devices/lab_pin.sym} 1090 2700 0 1 {name=l158 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1050 2740 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/diode.sym} 0 3000 0 0 {name=D1 model=model__parasitic__diode_ps2nw lvs_ignore=open area=350 perim=80 spiceprefix=X}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l161 sig_type=std_logic lab=bp}
C {devices/capa.sym} 100 3000 0 0 {name=CWbp lvs_ignore=open m=1 value=30f}
C {devices/lab_pin.sym} 100 2970 0 0 {name=l162 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 100 3030 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/diode.sym} 300 3000 0 0 {name=D2 model=model__parasitic__diode_ps2nw lvs_ignore=open area=350 perim=80 spiceprefix=X}
C {devices/lab_pin.sym} 300 3030 0 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 2970 0 0 {name=l165 sig_type=std_logic lab=bn}
C {devices/capa.sym} 400 3000 0 0 {name=CWbn lvs_ignore=open m=1 value=30f}
C {devices/lab_pin.sym} 400 2970 0 0 {name=l166 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 400 3030 0 0 {name=l167 sig_type=std_logic lab=vss}
T {n-well of a side about 350 um2, 80 um of edge: 4 pair devices of 4 fingers, degeneration, clamp} 0 2910 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3300 0 0 {name=CWsp lvs_ignore=open m=1 value=20f}
C {devices/lab_pin.sym} 0 3270 0 0 {name=l168 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 0 3330 0 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/capa.sym} 150 3300 0 0 {name=CWsn lvs_ignore=open m=1 value=20f}
C {devices/lab_pin.sym} 150 3270 0 0 {name=l170 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 150 3330 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 3300 0 0 {name=CWsm lvs_ignore=open m=1 value=10f}
C {devices/lab_pin.sym} 300 3270 0 0 {name=l172 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 300 3330 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/capa.sym} 450 3300 0 0 {name=CWdp lvs_ignore=open m=1 value=20f}
C {devices/lab_pin.sym} 450 3270 0 0 {name=l174 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 450 3330 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 3300 0 0 {name=CWdn lvs_ignore=open m=1 value=20f}
C {devices/lab_pin.sym} 600 3270 0 0 {name=l176 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 600 3330 0 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/capa.sym} 750 3300 0 0 {name=CWma lvs_ignore=open m=1 value=10f}
C {devices/lab_pin.sym} 750 3270 0 0 {name=l178 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 750 3330 0 0 {name=l179 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 3300 0 0 {name=CWmb lvs_ignore=open m=1 value=10f}
C {devices/lab_pin.sym} 900 3270 0 0 {name=l180 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 900 3330 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1050 3300 0 0 {name=CWmc lvs_ignore=open m=1 value=10f}
C {devices/lab_pin.sym} 1050 3270 0 0 {name=l182 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 1050 3330 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 3300 0 0 {name=CWmo lvs_ignore=open m=1 value=10f}
C {devices/lab_pin.sym} 1200 3270 0 0 {name=l184 sig_type=std_logic lab=mo}
C {devices/lab_pin.sym} 1200 3330 0 0 {name=l185 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1350 3300 0 0 {name=CWpd lvs_ignore=open m=1 value=20f}
C {devices/lab_pin.sym} 1350 3270 0 0 {name=l186 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1350 3330 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 3300 0 0 {name=CWpm lvs_ignore=open m=1 value=10f}
C {devices/lab_pin.sym} 1500 3270 0 0 {name=l188 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1500 3330 0 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1650 3300 0 0 {name=CWpo lvs_ignore=open m=1 value=10f}
C {devices/lab_pin.sym} 1650 3270 0 0 {name=l190 sig_type=std_logic lab=po}
C {devices/lab_pin.sym} 1650 3330 0 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 3300 0 0 {name=CWib lvs_ignore=open m=1 value=20f}
C {devices/lab_pin.sym} 1800 3270 0 0 {name=l192 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1800 3330 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1950 3300 0 0 {name=CWpu_b lvs_ignore=open m=1 value=20f}
C {devices/lab_pin.sym} 1950 3270 0 0 {name=l194 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} 1950 3330 0 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 3500 0 0 {name=CWdp_string1 lvs_ignore=open m=1 value=10f}
C {devices/lab_pin.sym} 0 3470 0 0 {name=l196 sig_type=std_logic lab=dp_string1}
C {devices/lab_pin.sym} 0 3530 0 0 {name=l197 sig_type=std_logic lab=vss}
C {devices/capa.sym} 150 3500 0 0 {name=CWdp_string2 lvs_ignore=open m=1 value=10f}
C {devices/lab_pin.sym} 150 3470 0 0 {name=l198 sig_type=std_logic lab=dp_string2}
C {devices/lab_pin.sym} 150 3530 0 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 3500 0 0 {name=CWdn_string1 lvs_ignore=open m=1 value=10f}
C {devices/lab_pin.sym} 300 3470 0 0 {name=l200 sig_type=std_logic lab=dn_string1}
C {devices/lab_pin.sym} 300 3530 0 0 {name=l201 sig_type=std_logic lab=vss}
C {devices/capa.sym} 450 3500 0 0 {name=CWdn_string2 lvs_ignore=open m=1 value=10f}
C {devices/lab_pin.sym} 450 3470 0 0 {name=l202 sig_type=std_logic lab=dn_string2}
C {devices/lab_pin.sym} 450 3530 0 0 {name=l203 sig_type=std_logic lab=vss}
