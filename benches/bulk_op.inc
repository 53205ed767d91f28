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
