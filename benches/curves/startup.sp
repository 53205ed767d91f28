OSTAP curves: start-up from the supply ramp
.include spice/channel.spice
.include spice/allpass_inv.spice
.include spice/allpass_ninv.spice

.param fcode=13 qcode=5 codestart=0 supplystart=0 supplyedge=1m
* the codes rise with the supply, as in the startup bench
.param codeedge={supplyedge}
.include benches/fixture.inc
* no nodeset: under uic every node starts from 0, as in the startup bench
xdut vdd 0 inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2 channel
Vemf emf vcm dc 0 ac 1

.control
* from uic as in the startup bench; supply and codes ramp over supplyedge
save vdd vcm out xdut.xcore.pu
tran 20u 1 0 20u uic
wrdata startup v(vdd) v(vcm) v(out) v(xdut.xcore.pu)

* the hold's last release, as in the startup bench
meas tran vdd_end find v(vdd) at=1
let pu_level = vdd_end / 2
meas tran t_release when v(xdut.xcore.pu)=pu_level fall=last
let pu_release_ms = t_release / 1m
echo "pu_release_ms = $&pu_release_ms"
.endc
.end
