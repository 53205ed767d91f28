* All-pass section, phase lag: H = (gm - sC)/(sC + gm)
* fb carries out back to both minus inputs; the level above joins it to out.

.subckt allpass_ninv in out fb vcm vb pu ib_int ib_fol vdd vss

* integrator onto the capacitor: i = gm (in - out)
* Each bulk mixes a signal with a DC input, so the DC inputs' capacitors return to vss.
xint in vss vss fb in vcm vcm fb x ib_int vb vcm pu vdd vss mi_ota
xcap x vss ap_cap

* follower: out = x - in
xfol x vss fb in x vcm fb in out ib_fol vb vcm pu vdd vss mi_ota_fol

* estimated wire loads, until drawn
cw_x x vss 30f
cw_out out vss 30f
.ends allpass_ninv
