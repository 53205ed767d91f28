OSTAP channel: ringing after a short pulse at the highest Q code
.include spice/channel.spice
.include spice/allpass_inv.spice
.include spice/allpass_ninv.spice

.param fcode=15 qcode=7 codestart=1 codeedge=1u supplystart=1 supplyedge=1u
.include benches/fixture.inc
xdut vdd 0 inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2 channel
Vemf emf vcm dc 0 ac 1 pulse(0 20m 5m 10u 10u 0.5m 1)

.control
op
.include benches/bulk_op.inc

* 20 mV for 0.5 ms keeps the ringing near 10 mV, well inside the linear range
save out emf vcm
tran 20u 125m 0 20u
wrdata impulse.txt v(out) v(emf,vcm)
.endc
.end
