OSTAP channel: centre frequency, Q and centre gain
.include spice/channel.spice
.include spice/allpass_inv.spice
.include spice/allpass_ninv.spice

.param fcode=13 qcode=5 codestart=1 codeedge=1u supplystart=1 supplyedge=1u
.include benches/fixture.inc
.include benches/nodeset.inc
xdut vdd 0 inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2 channel
Vemf emf vcm dc 0 ac 1

.control
op
.include benches/bulk_op.inc

* response from the sensor EMF to out, the band and the stop band above it
ac dec 400 20 30k
let response = mag(v(out))
wrdata ac.txt response
.endc
.end
