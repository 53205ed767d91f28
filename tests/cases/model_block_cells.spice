* cells' ports for the model's block deck
.subckt mi_ota inp1 inp2 inn1 inn2 rp1 rp2 rn1 rn2 out ibias vb vcm pu vdd vss
.ends
.subckt mi_ota_fol inp1 inp2 inn1 inn2 rp1 rp2 rn1 rn2 out ibias vb vcm pu vdd vss
.ends
.subckt bias_bank iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2 ib_int1 ib_fol1 ib_int2
+ ib_fol2 ib_gain ib_res ib_ref vdd vss
.ends
.subckt bias_ref ib vb vcm pu vdd vss vb_fb vcm_fb
.ends
.subckt old_ota inp1 inp2 inn1 inn2 out ibias vb vcm pu vdd vss extra
.ends
