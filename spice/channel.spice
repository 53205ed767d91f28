* OSTAP band-pass channel

* Every OTA feedback wire leaves the core on a port of its own (fb_ap1, fb_ap2, fb_res, loop, vb_fb,
* vcm_fb), beside the nets that drive them. channel joins each to its source; the stability bench
* breaks them there.
.subckt channel_core vdd vss inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2
+ ap1 vo vb fb_ap1 fb_ap2 fb_res loop vb_fb vcm_fb

* bias
xbank iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2
+ ib_int1 ib_fol1 ib_int2 ib_fol2 ib_gain ib_res ib_ref vdd vss bias_bank
xref ib_ref vb vcm pu vdd vss vb_fb vcm_fb bias_ref

* all-pass pair: lead, then lag
xap1 out ap1 fb_ap1 vcm vb pu ib_int1 ib_fol1 vdd vss allpass_inv
xap2 ap1 vo fb_ap2 vcm vb pu ib_int2 ib_fol2 vdd vss allpass_ninv

* gain OTA sums the input and the loop
xgain inp loop vcm vcm inp loop vcm vcm out ib_gain vb vcm pu vdd vss mi_ota

* loop resistor: R1 = 1/(2 gm) with both minus inputs on out
xres vcm vcm fb_res fb_res vcm vcm fb_res fb_res out ib_res vb vcm pu vdd vss mi_ota

* estimated wire loads, until drawn
cw_out out vss 30f
cw_ap1 ap1 vss 30f
cw_vo vo vss 30f
cw_inp inp vss 20f
cw_vcm vcm vss 60f
cw_vb vb vss 60f
cw_pu pu vss 40f
cw_ibint1 ib_int1 vss 20f
cw_ibfol1 ib_fol1 vss 20f
cw_ibint2 ib_int2 vss 20f
cw_ibfol2 ib_fol2 vss 20f
cw_ibgain ib_gain vss 20f
cw_ibres ib_res vss 20f
cw_ibref ib_ref vss 20f
.ends channel_core

* the channel: every loop closed
.subckt channel vdd vss inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2
xcore vdd vss inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2
+ ap1 vo vb ap1 vo out vo vb vcm channel_core
.ends channel
