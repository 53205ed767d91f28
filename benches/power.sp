OSTAP channel: supply power at the nominal codes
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

* supply current averaged over a transient from the operating point
save vdd vdd#branch
tran 10u 20m
let supply_power = -v(vdd)*i(vdd)
meas tran power_avg avg supply_power from=2m to=20m
let p_uw = 1e6*power_avg
echo "p_uw = $&p_uw"
.endc
.end
