OSTAP channel: loop gain and phase margin of every OTA feedback loop
* the channel with a 0 V break source in each OTA feedback wire, probe node on the OTA input side
.subckt allpass_inv_break in out vcm vb pu ib_int ib_fol vdd vss int_in fol_in
xint vcm vcm in int_in x ib_int vb vcm pu vdd vss mi_ota
xfol x in fol_in vcm out ib_fol vb vcm pu vdd vss mi_ota
xcap x vss ap_cap
cw_x x vss 30f
cw_out out vss 30f
.ends allpass_inv_break

.subckt allpass_ninv_break in out vcm vb pu ib_int ib_fol vdd vss int_in fol_in
xint in vcm vcm int_in x ib_int vb vcm pu vdd vss mi_ota
xfol x vcm fol_in in out ib_fol vb vcm pu vdd vss mi_ota
xcap x vss ap_cap
cw_x x vss 30f
cw_out out vss 30f
.ends allpass_ninv_break

.subckt channel_break vdd vss inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2
xbank iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2
+ ib_int1 ib_fol1 ib_int2 ib_fol2 ib_gain ib_res ib_ref vdd vss bias_bank
xref ib_ref vb vcm pu vdd vss bias_ref
xap1 out ap1 vcm vb pu ib_int1 ib_fol1 vdd vss brk_int1 brk_fol1 allpass_inv_break
xap2 ap1 vo vcm vb pu ib_int2 ib_fol2 vdd vss brk_int2 brk_fol2 allpass_ninv_break
xgain inp gain_in vcm vcm out ib_gain vb vcm pu vdd vss mi_ota
xres vcm vcm brk_res brk_res out ib_res vb vcm pu vdd vss mi_ota

* open the band-pass loop for ac only, so each return ratio is that OTA's own loop
lopen vo gain_in 1e18
copen gain_in vcm 1

* break sources and current injectors
vbrk_int1 brk_int1 ap1 dc 0 ac 0
vbrk_fol1 brk_fol1 ap1 dc 0 ac 0
vbrk_int2 brk_int2 vo dc 0 ac 0
vbrk_fol2 brk_fol2 vo dc 0 ac 0
vbrk_res brk_res out dc 0 ac 0
ibrk_int1 vss brk_int1 dc 0 ac 0
ibrk_fol1 vss brk_fol1 dc 0 ac 0
ibrk_int2 vss brk_int2 dc 0 ac 0
ibrk_fol2 vss brk_fol2 dc 0 ac 0
ibrk_res vss brk_res dc 0 ac 0

* estimated wire loads, as in the channel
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
.ends channel_break

.param fcode=15 qcode=5 codestart=1 codeedge=1u supplystart=1 supplyedge=1u
.include benches/fixture.inc
Vemf emf vcm dc 0
xdut vdd 0 inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2 channel_break

.control
op
.include benches/bulk_op.inc

* voltage injection, then current injection, in each loop
set loops = ( int1 fol1 int2 fol2 res )
foreach loop $loops
  echo "$loop" >> stab_loops.txt
  alter v.xdut.vbrk_$loop acmag = 1
  ac dec 20 0.01 1meg
  wrdata stab_v_$loop v(xdut.brk_$loop) i(v.xdut.vbrk_$loop)
  alter v.xdut.vbrk_$loop acmag = 0
  alter i.xdut.ibrk_$loop acmag = 1
  ac dec 20 0.01 1meg
  wrdata stab_i_$loop v(xdut.brk_$loop) i(v.xdut.vbrk_$loop)
  alter i.xdut.ibrk_$loop acmag = 0
end
.endc
.end
