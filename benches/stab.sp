OSTAP channel: loop gain and phase margin of every OTA feedback loop
.include spice/channel.spice
.include spice/allpass_inv.spice
.include spice/allpass_ninv.spice

* the channel's core with a break in each feedback wire, probe node on the OTA input side
.subckt channel_open vdd vss inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2
xcore vdd vss inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2
+ ap1 vo vb brk_ap1 brk_ap2 brk_res loop brk_vb brk_vcm channel_core

* open the band-pass loop for ac only, so each return ratio is that loop's own
lopen vo loop 1e18
copen loop vcm 1

* break sources and current injectors
vbrk_ap1 brk_ap1 ap1 dc 0 ac 0
vbrk_ap2 brk_ap2 vo dc 0 ac 0
vbrk_res brk_res out dc 0 ac 0
vbrk_vb brk_vb vb dc 0 ac 0
vbrk_vcm brk_vcm vcm dc 0 ac 0
ibrk_ap1 vss brk_ap1 dc 0 ac 0
ibrk_ap2 vss brk_ap2 dc 0 ac 0
ibrk_res vss brk_res dc 0 ac 0
ibrk_vb vss brk_vb dc 0 ac 0
ibrk_vcm vss brk_vcm dc 0 ac 0
.ends channel_open

.param fcode=13 qcode=5 codestart=1 codeedge=1u supplystart=1 supplyedge=1u
.include benches/fixture.inc
.include benches/nodeset.inc
Vemf emf vcm dc 0
xdut vdd 0 inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2 channel_open

.control
op
.include benches/bulk_op.inc

* voltage injection, then current injection, in each loop: both all-pass sections, the loop
* resistor, and the vb replica loop and the vcm follower of the bias reference
set loops = ( ap1 ap2 res vb vcm )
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
