OSTAP curves: impulse response at the highest Q code
.include spice/channel.spice
.include spice/allpass_inv.spice
.include spice/allpass_ninv.spice

.param fcode=13 qcode=7 codestart=1 codeedge=1u supplystart=1 supplyedge=1u
.param pulse_width=0.5m
.include benches/fixture.inc
.include benches/nodeset.inc
xdut vdd 0 inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2 channel
Vemf emf vcm dc 0 ac 1 pulse(0 20m 5m 10u 10u {pulse_width} 1)

.control
op
.include benches/bulk_op.inc

* a pulse of a tenth of a period at 20 mV, as in the impulse bench
ac dec 200 20 2k
meas ac f_centre max_at vm(out)
let period = 1/f_centre
let pulse = period/10
let t_stop = 5m + 30*period
let t_max = period/200
alterparam pulse_width = $&pulse
reset
save out emf vcm
tran $&t_max $&t_stop 0 $&t_max
wrdata impulse v(out) v(emf,vcm)
.endc
.end
