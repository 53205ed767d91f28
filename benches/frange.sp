OSTAP channel: centre frequency at the lowest and highest frequency codes
.include spice/channel.spice
.include spice/allpass_inv.spice
.include spice/allpass_ninv.spice

.param fcode=0 qcode=5 codestart=1 codeedge=1u supplystart=1 supplyedge=1u
.include benches/fixture.inc
.include benches/nodeset.inc
xdut vdd 0 inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2 channel
Vemf emf vcm dc 0 ac 1

.control
op
.include benches/bulk_op.inc

* lowest code
ac dec 400 10 1k
let response = mag(v(out))
wrdata ac_lo.txt response

* highest code, with the gain OTA's room there
alterparam fcode=63
reset
op
let hi_room_gain_pb_mv = 1000*(v(vdd) - v(xdut.xcore.xgain.po))
let hi_room_gain_pt_mv = 1000*(v(xdut.xcore.xgain.po) - v(out))
let hi_room_gain_pd_mv = 1000*v(xdut.xcore.xgain.pd)
let hi_room_gain_pair_mv = 1000*(v(xdut.xcore.xgain.sp) - v(xdut.xcore.xgain.dp))
print hi_room_gain_pb_mv hi_room_gain_pt_mv hi_room_gain_pd_mv hi_room_gain_pair_mv
ac dec 400 100 5k
let response = mag(v(out))
wrdata ac_hi.txt response
.endc
.end
