* bias_bank: output currents over the frequency and Q codes

* supply and the bench's own reference rail
vsup vdd 0 {vdd}
vbank vdd vdd_bank 0
vrail rail 0 {vdd}
iiref rail iref 10n

* code states, 2 ms each: nominal, fcode 0, fcode 63, qcode 0, qcode 7 (the Q states at fcode 13)
.param t1=2m t2=4m t3=6m t4=8m te=10u
vf0 f0s 0 pwl(0 {vdd} {t1} {vdd} {t1+te} 0 {t2} 0 {t2+te} {vdd})
vf1 f1s 0 pwl(0 0 {t2} 0 {t2+te} {vdd} {t3} {vdd} {t3+te} 0)
vf2 f2s 0 pwl(0 {vdd} {t1} {vdd} {t1+te} 0 {t2} 0 {t2+te} {vdd})
vf3 f3s 0 pwl(0 {vdd} {t1} {vdd} {t1+te} 0 {t2} 0 {t2+te} {vdd})
vf4 f4s 0 pwl(0 0 {t2} 0 {t2+te} {vdd} {t3} {vdd} {t3+te} 0)
vf5 f5s 0 pwl(0 0 {t2} 0 {t2+te} {vdd} {t3} {vdd} {t3+te} 0)
vq0 q0s 0 pwl(0 {vdd} {t3} {vdd} {t3+te} 0 {t4} 0 {t4+te} {vdd})
vq1 q1s 0 pwl(0 0 {t4} 0 {t4+te} {vdd})
vq2 q2s 0 pwl(0 {vdd} {t3} {vdd} {t3+te} 0 {t4} 0 {t4+te} {vdd})
rf0 f0s fcode0 1k
rf1 f1s fcode1 1k
rf2 f2s fcode2 1k
rf3 f3s fcode3 1k
rf4 f4s fcode4 1k
rf5 f5s fcode5 1k
rq0 q0s qcode0 1k
rq1 q1s qcode1 1k
rq2 q2s qcode2 1k

xdut iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2
+ ib_int1 ib_fol1 ib_int2 ib_fol2 ib_gain ib_res ib_ref vdd_bank 0 bias_bank

* each output sinks from a local pfet diode, as in the OTA, through an ammeter
.subckt load d out vdd
xd d d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=10 nf=4 ad=5.8 as=8.7 pd=24.32 ps=36.48
cw out 0 20f
.ends load
xlfol1 dfol1 ib_fol1 vdd load
xlint2 dint2 ib_int2 vdd load
xlfol2 dfol2 ib_fol2 vdd load
xlgain dgain ib_gain vdd load
xlres dres ib_res vdd load
vmfol1 dfol1 ib_fol1 0
vmint2 dint2 ib_int2 0
vmfol2 dfol2 ib_fol2 0
vmgain dgain ib_gain 0
vmres dres ib_res 0

* ib_int1 sinks from a fixed vdd - 0.35 V, so its code steps and off leakage are read at one drain voltage
vint1 dint1 0 {vdd-0.35}
vmint1 dint1 ib_int1 0
cwint1 ib_int1 0 20f

* bias_ref's input is a pfet diode of its own
xdref dref dref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmref dref ib_ref 0
cwref ib_ref 0 20f

.tran 10u 10m


* sample each state over its last 0.4 ms
.control
run

* nominal codes: fcode 13, qcode 5
meas tran i_int1 avg i(vmint1) from=1.6m to=2m
meas tran i_fol1 avg i(vmfol1) from=1.6m to=2m
meas tran i_int2 avg i(vmint2) from=1.6m to=2m
meas tran i_fol2 avg i(vmfol2) from=1.6m to=2m
meas tran i_res avg i(vmres) from=1.6m to=2m
meas tran i_gain avg i(vmgain) from=1.6m to=2m
meas tran i_ref avg i(vmref) from=1.6m to=2m
meas tran i_bank avg i(vbank) from=1.6m to=2m
meas tran v_fol1 avg v(ib_fol1) from=1.6m to=2m
meas tran v_gain avg v(ib_gain) from=1.6m to=2m
meas tran v_ref avg v(ib_ref) from=1.6m to=2m

* fcode 0 and 63
meas tran i_int1_f0 avg i(vmint1) from=3.6m to=4m
meas tran i_res_f0 avg i(vmres) from=3.6m to=4m
meas tran i_ref_f0 avg i(vmref) from=3.6m to=4m
meas tran i_int1_f63 avg i(vmint1) from=5.6m to=6m
meas tran i_fol1_f63 avg i(vmfol1) from=5.6m to=6m
meas tran i_res_f63 avg i(vmres) from=5.6m to=6m
meas tran i_gain_f63 avg i(vmgain) from=5.6m to=6m
meas tran i_ref_f63 avg i(vmref) from=5.6m to=6m
meas tran v_gain_f63 avg v(ib_gain) from=5.6m to=6m
meas tran v_fol1_f63 avg v(ib_fol1) from=5.6m to=6m

* qcode 0 and 7
meas tran i_gain_q0 avg i(vmgain) from=7.6m to=8m
meas tran i_res_q0 avg i(vmres) from=7.6m to=8m
meas tran i_gain_q7 avg i(vmgain) from=9.6m to=10m
meas tran i_res_q7 avg i(vmres) from=9.6m to=10m

* currents in nA
let i_int1_na = i_int1 / 1n
let i_fol1_na = i_fol1 / 1n
let i_int2_na = i_int2 / 1n
let i_fol2_na = i_fol2 / 1n
let i_res_na = i_res / 1n
let i_gain_na = i_gain / 1n
let i_ref_na = i_ref / 1n
let i_bank_na = i_bank / 1n
let i_f0_code0_na = i_int1_f0 / 1n
let i_f63_na = i_int1_f63 / 1n
let i_res_f0_na = i_res_f0 / 1n
let i_res_f63_na = i_res_f63 / 1n
let i_ref_f0_na = i_ref_f0 / 1n
let i_ref_f63_na = i_ref_f63 / 1n
let i_gain_q0_na = i_gain_q0 / 1n
let i_gain_q7_na = i_gain_q7 / 1n
echo "i_int1_na = $&i_int1_na"
echo "i_fol1_na = $&i_fol1_na"
echo "i_int2_na = $&i_int2_na"
echo "i_fol2_na = $&i_fol2_na"
echo "i_res_na = $&i_res_na"
echo "i_gain_na = $&i_gain_na"
echo "i_ref_na = $&i_ref_na"
echo "i_bank_vdd_na = $&i_bank_na"
echo "i_f0_code0_na = $&i_f0_code0_na"
echo "i_f63_na = $&i_f63_na"
echo "i_res_f0_na = $&i_res_f0_na"
echo "i_res_f63_na = $&i_res_f63_na"
echo "i_ref_f0_na = $&i_ref_f0_na"
echo "i_ref_f63_na = $&i_ref_f63_na"
echo "i_gain_q0_na = $&i_gain_q0_na"
echo "i_gain_q7_na = $&i_gain_q7_na"

* output nodes: each must stay above 0.15 V
echo "v_fol1_v = $&v_fol1"
echo "v_gain_v = $&v_gain"
echo "v_ref_v = $&v_ref"
echo "v_fol1_f63_v = $&v_fol1_f63"
echo "v_gain_f63_v = $&v_gain_f63"

* ratios; the Q ladder targets (35 + 3 qcode)/33
let ratio_gain_res = i_gain / i_res
let ratio_gain_res_q0 = i_gain_q0 / i_res_q0
let ratio_gain_res_q7 = i_gain_q7 / i_res_q7
let ratio_res_fol1 = i_res / i_fol1
let ratio_res_fol1_f63 = i_res_f63 / i_fol1_f63
let ratio_ref_res = i_ref / i_res
let ratio_f63_nominal = i_int1_f63 / i_int1
echo "ratio_gain_res = $&ratio_gain_res"
echo "ratio_gain_res_q0 = $&ratio_gain_res_q0"
echo "ratio_gain_res_q7 = $&ratio_gain_res_q7"
echo "ratio_res_fol1 = $&ratio_res_fol1"
echo "ratio_res_fol1_f63 = $&ratio_res_fol1_f63"
echo "ratio_ref_res = $&ratio_ref_res"
echo "ratio_f63_nominal = $&ratio_f63_nominal"

* off leakage at fcode 0 against 6 units, the unit taken from fcode 63 at the same drain voltage
let lsb = i_int1_f63 / 69
let leak_lsb = (i_int1_f0 - 6 * lsb) / lsb
echo "leak_lsb = $&leak_lsb"
.endc
.end
