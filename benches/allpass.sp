All-pass sections, each alone

.include spice/allpass_inv.spice
.include spice/allpass_ninv.spice

.include benches/block_supply.inc

* bias from the bank and the reference; the gain and loop-resistor sinks draw from vdd
xbank iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2
+ iblead_int iblead_fol iblag_int iblag_fol ib_gain ib_res ib_ref vdd 0 bias_bank
vspare1 vdd ib_gain 0
vspare2 vdd ib_res 0
xref ib_ref vb vcm pu vdd 0 vb vcm bias_ref

* sections driven from vcm through 1 kOhm, each loaded by the next stage's inputs
vin ins vcm dc 0 ac 1
rin ins in 1k
xlead in outlead outlead vcm vb pu iblead_int iblead_fol vdd 0 allpass_inv
xlag in outlag outlag vcm vb pu iblag_int iblag_fol vdd 0 allpass_ninv
cload_lead outlead 0 1.3p
cload_lag outlag 0 1.3p

.include benches/vstart.inc
.nodeset v(xlead.xint_bp)={vstart} v(xlead.xint_bn)={vstart} v(xlead.xfol_bp)={vstart} v(xlead.xfol_bn)={vstart}
.nodeset v(xlag.xint.bp)={vstart} v(xlag.xint.bn)={vstart} v(xlag.xfol.bp)={vstart} v(xlag.xfol.bn)={vstart}
.nodeset v(xlead.x)={vstart} v(outlead)={vstart} v(xlag.x)={vstart} v(outlag)={vstart}

.control
op
echo "op_vb_v = $&v(vb)"
let d1 = (v(xlead.xint_bp) - v(vcm))*1000
let d2 = (v(xlead.xint_bn) - v(vcm))*1000
let d3 = (v(xlead.xfol_bp) - v(vcm))*1000
let d4 = (v(xlead.xfol_bn) - v(vcm))*1000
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
