* Typed out by benches/room_swing.py; edit that script, not this file.
* Room of every stacked device at the peaks of the tone, over the kept cycles: the least
* source-drain voltage of each OTA's pfet output stack (bottom, top), nfet stack (top, bottom),
* tail and pair, and the peak swing of each loop node. The record holds the kept cycles only.

let t_first = time[0]
let t_last = time[length(time) - 1]

* ap1_int
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xap1.xint_po))
meas tran peak_room_ap1_int_pb_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap1.xint_po) - v(xdut.xcore.xap1.x))
meas tran peak_room_ap1_int_pt_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap1.x) - v(xdut.xcore.xap1.xint_mo))
meas tran peak_room_ap1_int_nt_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap1.xint_mo))
meas tran peak_room_ap1_int_nb_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xap1.xint_sp))
meas tran peak_room_ap1_int_tail_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xap1.xint_sn))
meas tran peak_room_ap1_int_tailn_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap1.xint_sp) - v(xdut.xcore.xap1.xint_dp))
meas tran peak_room_ap1_int_pair_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap1.xint_sn) - v(xdut.xcore.xap1.xint_dn))
meas tran peak_room_ap1_int_pairn_mv min peak_room from=$&t_first to=$&t_last
* ap1_fol
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xap1.xfol_po))
meas tran peak_room_ap1_fol_pb_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap1.xfol_po) - v(xdut.ap1))
meas tran peak_room_ap1_fol_pt_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.ap1) - v(xdut.xcore.xap1.xfol_mo))
meas tran peak_room_ap1_fol_nt_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap1.xfol_mo))
meas tran peak_room_ap1_fol_nb_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xap1.xfol_sp))
meas tran peak_room_ap1_fol_tail_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xap1.xfol_sn))
meas tran peak_room_ap1_fol_tailn_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap1.xfol_sp) - v(xdut.xcore.xap1.xfol_dp))
meas tran peak_room_ap1_fol_pair_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap1.xfol_sn) - v(xdut.xcore.xap1.xfol_dn))
meas tran peak_room_ap1_fol_pairn_mv min peak_room from=$&t_first to=$&t_last
* ap2_int
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xap2.xint.po))
meas tran peak_room_ap2_int_pb_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap2.xint.po) - v(xdut.xcore.xap2.x))
meas tran peak_room_ap2_int_pt_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap2.x) - v(xdut.xcore.xap2.xint.mo))
meas tran peak_room_ap2_int_nt_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap2.xint.mo))
meas tran peak_room_ap2_int_nb_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xap2.xint.sp))
meas tran peak_room_ap2_int_tail_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xap2.xint.sn))
meas tran peak_room_ap2_int_tailn_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap2.xint.sp) - v(xdut.xcore.xap2.xint.dp))
meas tran peak_room_ap2_int_pair_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap2.xint.sn) - v(xdut.xcore.xap2.xint.dn))
meas tran peak_room_ap2_int_pairn_mv min peak_room from=$&t_first to=$&t_last
* ap2_fol
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xap2.xfol.po))
meas tran peak_room_ap2_fol_pb_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap2.xfol.po) - v(xdut.vo))
meas tran peak_room_ap2_fol_pt_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.vo) - v(xdut.xcore.xap2.xfol.mo))
meas tran peak_room_ap2_fol_nt_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap2.xfol.mo))
meas tran peak_room_ap2_fol_nb_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xap2.xfol.sp))
meas tran peak_room_ap2_fol_tail_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xap2.xfol.sn))
meas tran peak_room_ap2_fol_tailn_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap2.xfol.sp) - v(xdut.xcore.xap2.xfol.dp))
meas tran peak_room_ap2_fol_pair_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xap2.xfol.sn) - v(xdut.xcore.xap2.xfol.dn))
meas tran peak_room_ap2_fol_pairn_mv min peak_room from=$&t_first to=$&t_last
* gain
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xgain.po))
meas tran peak_room_gain_pb_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xgain.po) - v(out))
meas tran peak_room_gain_pt_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(out) - v(xdut.xcore.xgain.mo))
meas tran peak_room_gain_nt_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xgain.mo))
meas tran peak_room_gain_nb_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xgain.sp))
meas tran peak_room_gain_tail_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xgain.sn))
meas tran peak_room_gain_tailn_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xgain.sp) - v(xdut.xcore.xgain.dp))
meas tran peak_room_gain_pair_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xgain.sn) - v(xdut.xcore.xgain.dn))
meas tran peak_room_gain_pairn_mv min peak_room from=$&t_first to=$&t_last
* res
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xres.po))
meas tran peak_room_res_pb_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xres.po) - v(out))
meas tran peak_room_res_pt_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(out) - v(xdut.xcore.xres.mo))
meas tran peak_room_res_nt_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xres.mo))
meas tran peak_room_res_nb_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xres.sp))
meas tran peak_room_res_tail_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(vdd) - v(xdut.xcore.xres.sn))
meas tran peak_room_res_tailn_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xres.sp) - v(xdut.xcore.xres.dp))
meas tran peak_room_res_pair_mv min peak_room from=$&t_first to=$&t_last
let peak_room = 1000*(v(xdut.xcore.xres.sn) - v(xdut.xcore.xres.dn))
meas tran peak_room_res_pairn_mv min peak_room from=$&t_first to=$&t_last
meas tran swing_x1_pp pp v(xdut.xcore.xap1.x) from=$&t_first to=$&t_last
let swing_x1_peak_mv = 500*swing_x1_pp
meas tran swing_ap1_pp pp v(xdut.ap1) from=$&t_first to=$&t_last
let swing_ap1_peak_mv = 500*swing_ap1_pp
meas tran swing_x2_pp pp v(xdut.xcore.xap2.x) from=$&t_first to=$&t_last
let swing_x2_peak_mv = 500*swing_x2_pp
meas tran swing_vo_pp pp v(xdut.vo) from=$&t_first to=$&t_last
let swing_vo_peak_mv = 500*swing_vo_pp
meas tran swing_out_pp pp v(out) from=$&t_first to=$&t_last
let swing_out_peak_mv = 500*swing_out_pp
print swing_x1_peak_mv swing_ap1_peak_mv swing_x2_peak_mv swing_vo_peak_mv swing_out_peak_mv
compose peak_rooms values $&peak_room_ap1_int_pb_mv $&peak_room_ap1_int_pt_mv $&peak_room_ap1_int_nt_mv $&peak_room_ap1_int_nb_mv $&peak_room_ap1_int_tail_mv $&peak_room_ap1_int_tailn_mv $&peak_room_ap1_int_pair_mv $&peak_room_ap1_int_pairn_mv $&peak_room_ap1_fol_pb_mv $&peak_room_ap1_fol_pt_mv $&peak_room_ap1_fol_nt_mv $&peak_room_ap1_fol_nb_mv $&peak_room_ap1_fol_tail_mv $&peak_room_ap1_fol_tailn_mv $&peak_room_ap1_fol_pair_mv $&peak_room_ap1_fol_pairn_mv $&peak_room_ap2_int_pb_mv $&peak_room_ap2_int_pt_mv $&peak_room_ap2_int_nt_mv $&peak_room_ap2_int_nb_mv $&peak_room_ap2_int_tail_mv $&peak_room_ap2_int_tailn_mv $&peak_room_ap2_int_pair_mv $&peak_room_ap2_int_pairn_mv $&peak_room_ap2_fol_pb_mv $&peak_room_ap2_fol_pt_mv $&peak_room_ap2_fol_nt_mv $&peak_room_ap2_fol_nb_mv $&peak_room_ap2_fol_tail_mv $&peak_room_ap2_fol_tailn_mv $&peak_room_ap2_fol_pair_mv $&peak_room_ap2_fol_pairn_mv $&peak_room_gain_pb_mv $&peak_room_gain_pt_mv $&peak_room_gain_nt_mv $&peak_room_gain_nb_mv $&peak_room_gain_tail_mv $&peak_room_gain_tailn_mv $&peak_room_gain_pair_mv $&peak_room_gain_pairn_mv $&peak_room_res_pb_mv $&peak_room_res_pt_mv $&peak_room_res_nt_mv $&peak_room_res_nb_mv $&peak_room_res_tail_mv $&peak_room_res_tailn_mv $&peak_room_res_pair_mv $&peak_room_res_pairn_mv
let peak_room_min_mv = vecmin(peak_rooms)
print peak_room_min_mv
