v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=4
W=1.68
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {cutoff, gate on source: R 0.93 T at tt_27C, 6.7 T at ss_0C, 19 G at ff_70C; W 1.68 for 4 times the current of W 0.42} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
L=4
W=1.68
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l8 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 320 30 0 1 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 320 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {mirror image of M1 for the other polarity} 340 -60 0 0 0.2 0.2 {}
