* each bulk against its divider value, at the operating point
let bulk_dev_ap1_int_p_mv = 1000*abs(v(xdut.xcore.xap1.xint_bp) - v(vcm))
let bulk_dev_ap1_int_n_mv = 1000*abs(v(xdut.xcore.xap1.xint_bn) - (v(out) + v(xdut.ap1))/2)
let bulk_dev_ap1_fol_p_mv = 1000*abs(v(xdut.xcore.xap1.xfol_bp) - (v(xdut.xcore.xap1.x) + v(out))/2)
let bulk_dev_ap1_fol_n_mv = 1000*abs(v(xdut.xcore.xap1.xfol_bn) - (v(xdut.ap1) + v(vcm))/2)
let bulk_dev_ap2_int_p_mv = 1000*abs(v(xdut.xcore.xap2.xint.bp) - (v(xdut.ap1) + v(vcm))/2)
let bulk_dev_ap2_int_n_mv = 1000*abs(v(xdut.xcore.xap2.xint.bn) - (v(vcm) + v(xdut.vo))/2)
let bulk_dev_ap2_fol_p_mv = 1000*abs(v(xdut.xcore.xap2.xfol.bp) - (v(xdut.xcore.xap2.x) + v(vcm))/2)
let bulk_dev_ap2_fol_n_mv = 1000*abs(v(xdut.xcore.xap2.xfol.bn) - (v(xdut.vo) + v(xdut.ap1))/2)
let bulk_dev_gain_p_mv = 1000*abs(v(xdut.xcore.xgain.bp) - (v(inp) + v(xdut.vo))/2)
let bulk_dev_gain_n_mv = 1000*abs(v(xdut.xcore.xgain.bn) - v(vcm))
let bulk_dev_res_p_mv = 1000*abs(v(xdut.xcore.xres.bp) - v(vcm))
let bulk_dev_res_n_mv = 1000*abs(v(xdut.xcore.xres.bn) - v(out))
compose bulk_devs values $&bulk_dev_ap1_int_p_mv $&bulk_dev_ap1_int_n_mv $&bulk_dev_ap1_fol_p_mv $&bulk_dev_ap1_fol_n_mv $&bulk_dev_ap2_int_p_mv $&bulk_dev_ap2_int_n_mv $&bulk_dev_ap2_fol_p_mv $&bulk_dev_ap2_fol_n_mv $&bulk_dev_gain_p_mv $&bulk_dev_gain_n_mv $&bulk_dev_res_p_mv $&bulk_dev_res_n_mv
let bulk_dev_max_mv = vecmax(bulk_devs)
print bulk_dev_ap1_int_p_mv bulk_dev_ap1_int_n_mv bulk_dev_ap1_fol_p_mv bulk_dev_ap1_fol_n_mv
print bulk_dev_ap2_int_p_mv bulk_dev_ap2_int_n_mv bulk_dev_ap2_fol_p_mv bulk_dev_ap2_fol_n_mv
print bulk_dev_gain_p_mv bulk_dev_gain_n_mv bulk_dev_res_p_mv bulk_dev_res_n_mv bulk_dev_max_mv

* loop nodes against vcm
let dc_out_mv = 1000*(v(out) - v(vcm))
let dc_ap1_mv = 1000*(v(xdut.ap1) - v(vcm))
let dc_vo_mv = 1000*(v(xdut.vo) - v(vcm))
let dc_ap1_x_mv = 1000*(v(xdut.xcore.xap1.x) - v(vcm))
let dc_ap2_x_mv = 1000*(v(xdut.xcore.xap2.x) - v(vcm))
print dc_out_mv dc_ap1_mv dc_vo_mv dc_ap1_x_mv dc_ap2_x_mv

* room of each OTA's output stack (pfet bottom and top, nfet top and bottom) and pair
let room_ap1_int_pb_mv = 1000*(v(vdd) - v(xdut.xcore.xap1.xint_po))
let room_ap1_int_pt_mv = 1000*(v(xdut.xcore.xap1.xint_po) - v(xdut.xcore.xap1.x))
let room_ap1_int_nt_mv = 1000*(v(xdut.xcore.xap1.x) - v(xdut.xcore.xap1.xint_mo))
let room_ap1_int_nb_mv = 1000*v(xdut.xcore.xap1.xint_mo)
let room_ap1_int_pair_mv = 500*(v(xdut.xcore.xap1.xint_sp) - v(xdut.xcore.xap1.xint_dp) + v(xdut.xcore.xap1.xint_sn) - v(xdut.xcore.xap1.xint_dn) - abs(v(xdut.xcore.xap1.xint_sp) - v(xdut.xcore.xap1.xint_dp) - v(xdut.xcore.xap1.xint_sn) + v(xdut.xcore.xap1.xint_dn)))
let room_ap1_int_tail_mv = 1000*(v(vdd) - 0.5*(v(xdut.xcore.xap1.xint_sp) + v(xdut.xcore.xap1.xint_sn) + abs(v(xdut.xcore.xap1.xint_sp) - v(xdut.xcore.xap1.xint_sn))))
print room_ap1_int_pb_mv room_ap1_int_pt_mv room_ap1_int_nt_mv room_ap1_int_nb_mv room_ap1_int_pair_mv room_ap1_int_tail_mv
let room_ap1_fol_pb_mv = 1000*(v(vdd) - v(xdut.xcore.xap1.xfol_po))
let room_ap1_fol_pt_mv = 1000*(v(xdut.xcore.xap1.xfol_po) - v(xdut.ap1))
let room_ap1_fol_nt_mv = 1000*(v(xdut.ap1) - v(xdut.xcore.xap1.xfol_mo))
let room_ap1_fol_nb_mv = 1000*v(xdut.xcore.xap1.xfol_mo)
let room_ap1_fol_pair_mv = 500*(v(xdut.xcore.xap1.xfol_sp) - v(xdut.xcore.xap1.xfol_dp) + v(xdut.xcore.xap1.xfol_sn) - v(xdut.xcore.xap1.xfol_dn) - abs(v(xdut.xcore.xap1.xfol_sp) - v(xdut.xcore.xap1.xfol_dp) - v(xdut.xcore.xap1.xfol_sn) + v(xdut.xcore.xap1.xfol_dn)))
let room_ap1_fol_tail_mv = 1000*(v(vdd) - 0.5*(v(xdut.xcore.xap1.xfol_sp) + v(xdut.xcore.xap1.xfol_sn) + abs(v(xdut.xcore.xap1.xfol_sp) - v(xdut.xcore.xap1.xfol_sn))))
print room_ap1_fol_pb_mv room_ap1_fol_pt_mv room_ap1_fol_nt_mv room_ap1_fol_nb_mv room_ap1_fol_pair_mv room_ap1_fol_tail_mv
let room_ap2_int_pb_mv = 1000*(v(vdd) - v(xdut.xcore.xap2.xint.po))
let room_ap2_int_pt_mv = 1000*(v(xdut.xcore.xap2.xint.po) - v(xdut.xcore.xap2.x))
let room_ap2_int_nt_mv = 1000*(v(xdut.xcore.xap2.x) - v(xdut.xcore.xap2.xint.mo))
let room_ap2_int_nb_mv = 1000*v(xdut.xcore.xap2.xint.mo)
let room_ap2_int_pair_mv = 500*(v(xdut.xcore.xap2.xint.sp) - v(xdut.xcore.xap2.xint.dp) + v(xdut.xcore.xap2.xint.sn) - v(xdut.xcore.xap2.xint.dn) - abs(v(xdut.xcore.xap2.xint.sp) - v(xdut.xcore.xap2.xint.dp) - v(xdut.xcore.xap2.xint.sn) + v(xdut.xcore.xap2.xint.dn)))
let room_ap2_int_tail_mv = 1000*(v(vdd) - 0.5*(v(xdut.xcore.xap2.xint.sp) + v(xdut.xcore.xap2.xint.sn) + abs(v(xdut.xcore.xap2.xint.sp) - v(xdut.xcore.xap2.xint.sn))))
print room_ap2_int_pb_mv room_ap2_int_pt_mv room_ap2_int_nt_mv room_ap2_int_nb_mv room_ap2_int_pair_mv room_ap2_int_tail_mv
let room_ap2_fol_pb_mv = 1000*(v(vdd) - v(xdut.xcore.xap2.xfol.po))
let room_ap2_fol_pt_mv = 1000*(v(xdut.xcore.xap2.xfol.po) - v(xdut.vo))
let room_ap2_fol_nt_mv = 1000*(v(xdut.vo) - v(xdut.xcore.xap2.xfol.mo))
let room_ap2_fol_nb_mv = 1000*v(xdut.xcore.xap2.xfol.mo)
let room_ap2_fol_pair_mv = 500*(v(xdut.xcore.xap2.xfol.sp) - v(xdut.xcore.xap2.xfol.dp) + v(xdut.xcore.xap2.xfol.sn) - v(xdut.xcore.xap2.xfol.dn) - abs(v(xdut.xcore.xap2.xfol.sp) - v(xdut.xcore.xap2.xfol.dp) - v(xdut.xcore.xap2.xfol.sn) + v(xdut.xcore.xap2.xfol.dn)))
let room_ap2_fol_tail_mv = 1000*(v(vdd) - 0.5*(v(xdut.xcore.xap2.xfol.sp) + v(xdut.xcore.xap2.xfol.sn) + abs(v(xdut.xcore.xap2.xfol.sp) - v(xdut.xcore.xap2.xfol.sn))))
print room_ap2_fol_pb_mv room_ap2_fol_pt_mv room_ap2_fol_nt_mv room_ap2_fol_nb_mv room_ap2_fol_pair_mv room_ap2_fol_tail_mv
let room_gain_pb_mv = 1000*(v(vdd) - v(xdut.xcore.xgain.po))
let room_gain_pt_mv = 1000*(v(xdut.xcore.xgain.po) - v(out))
let room_gain_nt_mv = 1000*(v(out) - v(xdut.xcore.xgain.mo))
let room_gain_nb_mv = 1000*v(xdut.xcore.xgain.mo)
let room_gain_pair_mv = 500*(v(xdut.xcore.xgain.sp) - v(xdut.xcore.xgain.dp) + v(xdut.xcore.xgain.sn) - v(xdut.xcore.xgain.dn) - abs(v(xdut.xcore.xgain.sp) - v(xdut.xcore.xgain.dp) - v(xdut.xcore.xgain.sn) + v(xdut.xcore.xgain.dn)))
let room_gain_tail_mv = 1000*(v(vdd) - 0.5*(v(xdut.xcore.xgain.sp) + v(xdut.xcore.xgain.sn) + abs(v(xdut.xcore.xgain.sp) - v(xdut.xcore.xgain.sn))))
print room_gain_pb_mv room_gain_pt_mv room_gain_nt_mv room_gain_nb_mv room_gain_pair_mv room_gain_tail_mv
let room_res_pb_mv = 1000*(v(vdd) - v(xdut.xcore.xres.po))
let room_res_pt_mv = 1000*(v(xdut.xcore.xres.po) - v(out))
let room_res_nt_mv = 1000*(v(out) - v(xdut.xcore.xres.mo))
let room_res_nb_mv = 1000*v(xdut.xcore.xres.mo)
let room_res_pair_mv = 500*(v(xdut.xcore.xres.sp) - v(xdut.xcore.xres.dp) + v(xdut.xcore.xres.sn) - v(xdut.xcore.xres.dn) - abs(v(xdut.xcore.xres.sp) - v(xdut.xcore.xres.dp) - v(xdut.xcore.xres.sn) + v(xdut.xcore.xres.dn)))
let room_res_tail_mv = 1000*(v(vdd) - 0.5*(v(xdut.xcore.xres.sp) + v(xdut.xcore.xres.sn) + abs(v(xdut.xcore.xres.sp) - v(xdut.xcore.xres.sn))))
print room_res_pb_mv room_res_pt_mv room_res_nt_mv room_res_nb_mv room_res_pair_mv room_res_tail_mv

* room of the nfet stack under each pfet mirror gate
let room_ap1_int_pd_mv = 1000*v(xdut.xcore.xap1.xint_pd)
let room_ap1_fol_pd_mv = 1000*v(xdut.xcore.xap1.xfol_pd)
let room_ap2_int_pd_mv = 1000*v(xdut.xcore.xap2.xint.pd)
let room_ap2_fol_pd_mv = 1000*v(xdut.xcore.xap2.xfol.pd)
let room_gain_pd_mv = 1000*v(xdut.xcore.xgain.pd)
let room_res_pd_mv = 1000*v(xdut.xcore.xres.pd)
print room_ap1_int_pd_mv room_ap1_fol_pd_mv room_ap2_int_pd_mv room_ap2_fol_pd_mv room_gain_pd_mv room_res_pd_mv

compose rooms values $&room_ap1_int_pb_mv $&room_ap1_int_pt_mv $&room_ap1_int_nt_mv $&room_ap1_int_nb_mv $&room_ap1_int_tail_mv $&room_ap1_fol_pb_mv $&room_ap1_fol_pt_mv $&room_ap1_fol_nt_mv $&room_ap1_fol_nb_mv $&room_ap1_fol_tail_mv $&room_ap2_int_pb_mv $&room_ap2_int_pt_mv $&room_ap2_int_nt_mv $&room_ap2_int_nb_mv $&room_ap2_int_tail_mv $&room_ap2_fol_pb_mv $&room_ap2_fol_pt_mv $&room_ap2_fol_nt_mv $&room_ap2_fol_nb_mv $&room_ap2_fol_tail_mv $&room_gain_pb_mv $&room_gain_pt_mv $&room_gain_nt_mv $&room_gain_nb_mv $&room_gain_tail_mv $&room_res_pb_mv $&room_res_pt_mv $&room_res_nt_mv $&room_res_nb_mv $&room_res_tail_mv $&room_ap1_int_pd_mv $&room_ap1_fol_pd_mv $&room_ap2_int_pd_mv $&room_ap2_fol_pd_mv $&room_gain_pd_mv $&room_res_pd_mv
let room_min_mv = vecmin(rooms)
print room_min_mv
