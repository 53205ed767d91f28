All-pass sections, each alone

.include spice/allpass_inv.spice
.include spice/allpass_ninv.spice

* supplies and references
vsup vdd 0 {vdd}
vcmsrc vcms 0 {0.714*vdd}
rcm vcms vcm 1k
vpusrc pus 0 0
rpu pus pu 1k

* vb servo on the lead section's integrator: its + common source on vcm at DC, as bias_ref sets it
vtarget target vcm 0
evb vbe 0 target xlead.xint.sp 20
vbofs vbs vbe 0.25
lvb vbs vbf 1e9
cvb vbf 0 1
rvb vbf vb 1k

* bias sinks of the bank
ilead_int iblead_int 0 16n
ilead_fol iblead_fol 0 16n
ilag_int iblag_int 0 16n
ilag_fol iblag_fol 0 16n

* sections driven from vcm through 1 kOhm, each loaded by the next stage's inputs
vin ins vcm dc 0 ac 1
rin ins in 1k
xlead in outlead vcm vb pu iblead_int iblead_fol vdd 0 allpass_inv
xlag in outlag vcm vb pu iblag_int iblag_fol vdd 0 allpass_ninv
cload_lead outlead 0 1.3p
cload_lag outlag 0 1.3p

.nodeset v(xlead.xint.bp)={0.714*vdd} v(xlead.xint.bn)={0.714*vdd} v(xlead.xfol.bp)={0.714*vdd} v(xlead.xfol.bn)={0.714*vdd}
.nodeset v(xlag.xint.bp)={0.714*vdd} v(xlag.xint.bn)={0.714*vdd} v(xlag.xfol.bp)={0.714*vdd} v(xlag.xfol.bn)={0.714*vdd}
.nodeset v(xlead.x)={0.714*vdd} v(outlead)={0.714*vdd} v(xlag.x)={0.714*vdd} v(outlag)={0.714*vdd}

.control
op
echo "op_vb_v = $&v(vb)"
let d1 = (v(xlead.xint.bp) - v(vcm))*1000
let d2 = (v(xlead.xint.bn) - v(vcm))*1000
let d3 = (v(xlead.xfol.bp) - v(vcm))*1000
let d4 = (v(xlead.xfol.bn) - v(vcm))*1000
let d5 = (v(xlag.xint.bp) - v(vcm))*1000
let d6 = (v(xlag.xint.bn) - v(vcm))*1000
let d7 = (v(xlag.xfol.bp) - v(vcm))*1000
let d8 = (v(xlag.xfol.bn) - v(vcm))*1000
echo "op_lead_int_bp_minus_divider_mv = $&d1"
echo "op_lead_int_bn_minus_divider_mv = $&d2"
echo "op_lead_fol_bp_minus_divider_mv = $&d3"
echo "op_lead_fol_bn_minus_divider_mv = $&d4"
echo "op_lag_int_bp_minus_divider_mv = $&d5"
echo "op_lag_int_bn_minus_divider_mv = $&d6"
echo "op_lag_fol_bp_minus_divider_mv = $&d7"
echo "op_lag_fol_bn_minus_divider_mv = $&d8"
let xo1 = (v(xlead.x) - v(vcm))*1000
let xo2 = (v(xlag.x) - v(vcm))*1000
let oo1 = (v(outlead) - v(vcm))*1000
let oo2 = (v(outlag) - v(vcm))*1000
echo "op_lead_x_minus_vcm_mv = $&xo1"
echo "op_lead_out_minus_vcm_mv = $&oo1"
echo "op_lag_x_minus_vcm_mv = $&xo2"
echo "op_lag_out_minus_vcm_mv = $&oo2"

ac dec 50 10 10k
let mlead = db(v(outlead))
let mlag = db(v(outlag))
let plead = 180/pi*cph(v(outlead))
let plag = 180/pi*cph(v(outlag))
meas ac lead_max_db max mlead from=20 to=2k
meas ac lead_min_db min mlead from=20 to=2k
meas ac lag_max_db max mlag from=20 to=2k
meas ac lag_min_db min mlag from=20 to=2k
let lead_flat = lead_max_db - lead_min_db
let lag_flat = lag_max_db - lag_min_db
echo "lead_flatness_db = $&lead_flat"
echo "lag_flatness_db = $&lag_flat"
meas ac lead_f0_hz when plead=90
meas ac lag_f0_hz when plag=-90
meas ac lead_phase_200hz_deg find plead at=200
meas ac lag_phase_200hz_deg find plag at=200
meas ac lead_phase_20hz_deg find plead at=20
meas ac lag_phase_20hz_deg find plag at=20
meas ac lead_phase_2khz_deg find plead at=2k
meas ac lag_phase_2khz_deg find plag at=2k
.endc
.end
