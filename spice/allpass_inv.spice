* All-pass section, phase lead: H = (sC - gm)/(sC + gm)
* fb carries out back to both minus inputs; the level above joins it to out.

.subckt allpass_inv in out fb vcm vtap vb pu ib_int ib_fol vdd vss

* integrator onto the capacitor: i = -gm (in + out)
* Its plus inputs are DC: their capacitors return to vss, their pseudo-resistors to vcm.
xint vss vss in fb vcm vcm in fb x ib_int vb vcm pu vdd vss mi_ota
xcap x vss ap_cap

* follower: out = x + in
* The spare input's pseudo-resistor on vtap, one string step below vcm, sets x that far below vcm.
xfol x in fb vss x in fb vtap out ib_fol vb vcm pu vdd vss mi_ota_fol
.ends allpass_inv
