OSTAP channel: settling 1 s after the supply ramp, then a centre tone
.include spice/channel.spice
.include spice/allpass_inv.spice
.include spice/allpass_ninv.spice

.param fcode=15 qcode=5 codestart=0 codeedge=1m supplystart=0 supplyedge=1m
.param vin_pp=0.02 ftone=200
.include benches/fixture.inc
xdut vdd 0 inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2 channel
Vemf emf vcm dc 0 ac 1 sin(0 {vin_pp/2} {ftone} 1)

.control
set nodes = ( out xdut.xcore.xap1.xint_bp xdut.xcore.xap1.xint_bn xdut.xcore.xap1.xfol_bp xdut.xcore.xap1.xfol_bn xdut.xcore.xap2.xint.bp xdut.xcore.xap2.xint.bn xdut.xcore.xap2.xfol.bp xdut.xcore.xap2.xfol.bn xdut.xcore.xgain.bp xdut.xcore.xgain.bn xdut.xcore.xres.bp xdut.xcore.xres.bn )

* settled state: the operating point
op
.include benches/bulk_op.inc
foreach node $nodes
  let value = v($node)
  echo "$node $&value" >> startup_op.txt
end

* centre of this corner, as in the thd bench
ac dec 1000 50 1k
meas ac gain_peak max vm(out)
let gain_near = 0.9999*gain_peak
meas ac f_below when vm(out)=gain_near rise=1
meas ac f_above when vm(out)=gain_near fall=1
let tone_hz = sqrt(f_below*f_above)
meas ac tone_gain find vm(out) at=$&tone_hz
echo "$&tone_hz $&tone_gain" > tone.txt

* every node from 0, supply and codes ramp in 1 ms, tone from 1 s
alterparam ftone = $&tone_hz
reset
save $nodes emf vcm
tran 40u 1.25 0.99 40u uic
foreach node $nodes
  meas tran at_1s find v($node) at=1
  echo "$node $&at_1s" >> startup_1s.txt
end
linearize v(out) v(emf) v(vcm)
let tone_in = v(emf) - v(vcm)
wrdata tone_tran.txt v(out) tone_in
.endc
.end
