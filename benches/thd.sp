OSTAP channel: distortion and gain of a centre tone
.include spice/channel.spice
.include spice/allpass_inv.spice
.include spice/allpass_ninv.spice

.param fcode=13 qcode=5 codestart=1 codeedge=1u supplystart=1 supplyedge=1u
.param vin_pp=0.02 ftone=200
.include benches/fixture.inc
.include benches/nodeset.inc
xdut vdd 0 inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2 channel
Vemf emf vcm dc 0 ac 1 sin(0 {vin_pp/2} {ftone})

.control
op
.include benches/bulk_op.inc

* centre of this corner: the middle of the band where the gain is within 0.01% of its peak
ac dec 1000 50 1k
meas ac gain_peak max vm(out)
let gain_near = 0.9999*gain_peak
meas ac f_below when vm(out)=gain_near rise=1
meas ac f_above when vm(out)=gain_near fall=1
let tone_hz = sqrt(f_below*f_above)
meas ac tone_gain find vm(out) at=$&tone_hz
echo "$&tone_hz $&tone_gain" > tone.txt

* tone from the operating point: settle 20 cycles, keep 10
alterparam ftone = $&tone_hz
reset
let period = 1/tone_hz
let t_stop = 30*period
let t_keep = 20*period
let t_max = period/200
save out emf vcm
.include benches/room_swing_save.inc
tran $&t_max $&t_stop $&t_keep $&t_max
wrdata tran.txt v(out) v(emf,vcm)
.include benches/room_swing.inc
.endc
.end
