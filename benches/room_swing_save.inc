* Typed out by benches/room_swing.py; edit that script, not this file.
* nodes that benches/room_swing.inc reads
save vdd xdut.xcore.xap1.x xdut.ap1 xdut.xcore.xap2.x xdut.vo xdut.xcore.xap1.xint_po xdut.xcore.xap1.xint_mo xdut.xcore.xap1.xint_sp xdut.xcore.xap1.xint_sn xdut.xcore.xap1.xint_dp xdut.xcore.xap1.xint_dn xdut.xcore.xap1.xfol_po xdut.xcore.xap1.xfol_mo xdut.xcore.xap1.xfol_sp xdut.xcore.xap1.xfol_sn xdut.xcore.xap1.xfol_dp xdut.xcore.xap1.xfol_dn xdut.xcore.xap2.xint.po xdut.xcore.xap2.xint.mo xdut.xcore.xap2.xint.sp xdut.xcore.xap2.xint.sn xdut.xcore.xap2.xint.dp xdut.xcore.xap2.xint.dn xdut.xcore.xap2.xfol.po xdut.xcore.xap2.xfol.mo xdut.xcore.xap2.xfol.sp xdut.xcore.xap2.xfol.sn xdut.xcore.xap2.xfol.dp xdut.xcore.xap2.xfol.dn xdut.xcore.xgain.po xdut.xcore.xgain.mo xdut.xcore.xgain.sp xdut.xcore.xgain.sn xdut.xcore.xgain.dp xdut.xcore.xgain.dn xdut.xcore.xres.po xdut.xcore.xres.mo xdut.xcore.xres.sp xdut.xcore.xres.sn xdut.xcore.xres.dp xdut.xcore.xres.dn
