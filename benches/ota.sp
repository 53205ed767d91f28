MI-OTA block bench

* supplies and references
vsup vdd 0 {vdd}
vcmsrc vcms 0 {0.58*vdd}
rcm vcms vcm 1k
vpusrc pus 0 0
rpu pus pu 1k
iset ibias 0 16n

* vb servo: the + common source sits 20 mV above vcm at DC; it opens above 1 mHz
vtarget target vcm 20m
evb vbe 0 target xdut.sp 20
vbofs vbs vbe 0.25
lvb vbs vbf 1e9
cvb vbf 0 1
rvb vbf vb 1k

* follower, loop opened for ac by a large L and C
vidd vdd vddota 0
vin in vcm dc 0 ac 1
xdut in vcm fb vcm out ibias vb vcm pu vddota 0 mi_ota
lfb out fb 1e9
cfb fb 0 1
cload out 0 1.3p
iout 0 out dc 0 ac 0

* pseudo-resistor at 10 mV
vr ra vcm 10m
xpr ra vcm 0 pseudo_res

.nodeset v(xdut.bp)={0.58*vdd} v(xdut.bn)={0.58*vdd}

.control
op
echo "op_vcm_v = $&v(vcm)"
echo "op_vb_v = $&v(vb)"
let dbp = (v(xdut.bp) - v(vcm))*1000
let dbn = (v(xdut.bn) - v(vcm))*1000
echo "op_bp_minus_divider_mv = $&dbp"
echo "op_bn_minus_divider_mv = $&dbn"
let csp = (v(xdut.sp) - v(vcm))*1000
let csn = (v(xdut.sn) - v(vcm))*1000
let fsp = (v(xdut.sp) - v(xdut.bp))*1000
let fsn = (v(xdut.sn) - v(xdut.bn))*1000
echo "op_sp_over_vcm_mv = $&csp"
echo "op_sn_over_vcm_mv = $&csn"
echo "op_sp_over_bp_mv = $&fsp"
echo "op_sn_over_bn_mv = $&fsn"
echo "op_sm_v = $&v(xdut.sm)"
echo "op_dp_v = $&v(xdut.dp)"
echo "op_dn_v = $&v(xdut.dn)"
let hp = (v(xdut.sp) - v(xdut.dp))*1000
let hn = (v(xdut.sn) - v(xdut.dn))*1000
echo "op_pair_vsd_p_mv = $&hp"
echo "op_pair_vsd_n_mv = $&hn"
echo "op_ma_v = $&v(xdut.ma)"
echo "op_mo_v = $&v(xdut.mo)"
echo "op_mb_v = $&v(xdut.mb)"
echo "op_mc_v = $&v(xdut.mc)"
echo "op_pd_v = $&v(xdut.pd)"
echo "op_pm_v = $&v(xdut.pm)"
echo "op_po_v = $&v(xdut.po)"
echo "op_ts_v = $&v(xdut.ts)"
echo "op_ibias_v = $&v(ibias)"
let dout = (v(out) - v(vcm))*1000
echo "op_out_minus_vcm_mv = $&dout"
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
.endc
.end
