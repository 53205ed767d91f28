MI-OTA block bench

.include benches/block_supply.inc

* bias from the bank and the reference; the other OTAs' sinks draw from vdd
xbank iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2
+ ib_int1 ibias ib_int2 ib_fol2 ib_gain ib_res ib_ref vdd 0 bias_bank
vspare1 vdd ib_int1 0
vspare2 vdd ib_int2 0
vspare4 vdd ib_gain 0
vspare5 vdd ib_res 0
xref ib_ref vb vcm puref vdd 0 vb vcm bias_ref
cpuref puref 0 0.1p

* the follower's own hold, driven by the bench for the hold test
vpusrc pus 0 dc 0 pwl(0 {vdd} 100m {vdd} 100.1m 0)
rpu pus pu 1k

* follower, loop opened for ac by a large L and C
vidd vdd vddota 0
vin in vcm dc 0 ac 1
xdut in 0 fb 0 in vcm fb vcm out ibias vb vcm pu vddota 0 mi_ota
lfb out fb 1e9
cfb fb 0 1
cload out 0 1.3p
iout 0 out dc 0 ac 0

* the follower cell in the same loop, on its own branch of the bank
xfdut in 0 ffb 0 in vcm ffb vcm fout ib_fol2 vb vcm pu vdd 0 mi_ota_fol
lffb fout ffb 1e9
cffb ffb 0 1
cfload fout 0 1.3p

* pseudo-resistor at 10 mV
vr ra vcm 10m
xpr ra vcm 0 pseudo_res

.include benches/vstart.inc
.nodeset v(xdut.bp)={vstart} v(xdut.bn)={vstart}
* the hold transient starts from zero (uic), out with its load at 0 V; the follower's input on vcm
.ic v(out)=0 v(fb)={vstart}

.control
op
echo "op_vcm_v = $&v(vcm)"
echo "op_vb_v = $&v(vb)"

* bulks against their divider value, forward bias of the sources
let dbp = (v(xdut.bp) - v(vcm))*1000
let dbn = (v(xdut.bn) - (v(fb) + v(vcm))/2)*1000
echo "op_bp_minus_divider_mv = $&dbp"
echo "op_bn_minus_divider_mv = $&dbn"
let fsp = (v(xdut.sp) - v(xdut.bp))*1000
let fsn = (v(xdut.sn) - v(xdut.bn))*1000
echo "op_sp_over_bp_mv = $&fsp"
echo "op_sn_over_bn_mv = $&fsn"
let jbp = @d.xdut.xd1.d1[id]*1e15
let jbn = @d.xdut.xd2.d1[id]*1e15
echo "op_well_junction_bp_fa = $&jbp"
echo "op_well_junction_bn_fa = $&jbn"

* headroom of every stacked device
let vtail = (v(vddota) - v(xdut.sp))*1000
let hp = (v(xdut.sp) - v(xdut.dp))*1000
let hn = (v(xdut.sn) - v(xdut.dn))*1000
echo "op_tail_vsd_mv = $&vtail"
echo "op_pair_vsd_p_mv = $&hp"
echo "op_pair_vsd_n_mv = $&hn"
echo "op_dp_v = $&v(xdut.dp)"
echo "op_dn_v = $&v(xdut.dn)"
echo "op_pd_v = $&v(xdut.pd)"
echo "op_ibias_v = $&v(ibias)"
let vma = v(xdut.ma)*1000
echo "op_ma_mv = $&vma"
let vmo = v(xdut.mo)*1000
echo "op_mo_mv = $&vmo"
let vmb = v(xdut.mb)*1000
echo "op_mb_mv = $&vmb"
let vmc = v(xdut.mc)*1000
echo "op_mc_mv = $&vmc"
let vpm = (v(vddota) - v(xdut.pm))*1000
let vpo = (v(vddota) - v(xdut.po))*1000
echo "op_pm_below_vdd_mv = $&vpm"
echo "op_po_below_vdd_mv = $&vpo"
let vno2 = (v(out) - v(xdut.mo))*1000
let vpo2 = (v(xdut.po) - v(out))*1000
let vnc2 = (v(xdut.pd) - v(xdut.mc))*1000
echo "op_out_top_n_vds_mv = $&vno2"
echo "op_out_top_p_vsd_mv = $&vpo2"
echo "op_pd_top_n_vds_mv = $&vnc2"
let dout = (v(out) - v(vcm))*1000
echo "op_out_minus_vcm_mv = $&dout"
* the follower's out - vcm is the input-referred offset, signed
echo "offset_mv = $&dout"
let itot = i(vidd)*1e9
echo "i_total_na = $&itot"
let rp = abs(10m/i(vr))/1e9
echo "r_pseudo_gohm = $&rp"

* open-loop gain from one input
ac dec 10 1 100k
let a = db(v(out))
meas ac a_db find a at=20
meas ac ugf_hz when a=0 fall=1
let ph = 180/pi*cph(v(out))
meas ac phase_ugf_deg find ph when a=0 fall=1
let alin = abs(v(out))
meas ac a200 find alin at=200
let afol = db(v(fout))
meas ac a_fol_db find afol at=20
meas ac ugf_fol_hz when afol=0 fall=1

* impedance at out with its load, then gm per input = A/Z at the same frequency
alter @vin[acmag]=0
alter @iout[acmag]=1
ac dec 10 1 1k
let zout = abs(v(out))
let zout_gohm_vec = zout/1e9
meas ac zout_gohm find zout_gohm_vec at=20
meas ac z200 find zout at=200
let gm = ac1.a200/z200*1e9
echo "gm_ns = $&gm"

* power-up hold: pu high to 100 ms, while bias_ref also starts from zero, with the integrator's 38 pF on out, then released
alter cload = 38p
tran 50u 101m uic
let eout = abs(v(out) - v(vcm))*1000
let ebp = abs(v(xdut.bp) - v(vcm))*1000
let ebn = abs(v(xdut.bn) - v(vcm))*1000
meas tran hold_out_mv find eout at=99.9m
meas tran hold_bp_mv find ebp at=99.9m
meas tran hold_bn_mv find ebn at=99.9m
meas tran hold_out_settle when eout=3 fall=1
let settle = hold_out_settle*1000
echo "hold_out_settle_ms = $&settle"
let ihold = i(vidd)*1e9
meas tran hold_i_total_na find ihold at=99.9m
.endc
.end
