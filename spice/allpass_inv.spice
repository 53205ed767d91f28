* All-pass section, phase lead: H = (sC - gm)/(sC + gm)
* fb carries out back to both minus inputs; the level above joins it to out.

.subckt allpass_inv in out fb vcm vb pu ib_int ib_fol vdd vss

* integrator onto the capacitor: i = -gm (in + out)
xint vcm vcm in fb vcm vcm in fb x ib_int vb vcm pu vdd vss mi_ota
xcap x vss ap_cap

* follower: out = x + in
* The spare input shares its bulk with fb, so its capacitor returns to vss and vcm carries none of that signal.
xfol x in fb vss x in fb vcm out ib_fol vb vcm pu vdd vss mi_ota_fol
.ends allpass_inv
