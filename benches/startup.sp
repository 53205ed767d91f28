OSTAP channel: settling 1 s after the supply ramp, then a centre tone
.include spice/channel.spice
.include spice/allpass_inv.spice
.include spice/allpass_ninv.spice

.param fcode=13 qcode=5 codestart=0 supplystart=0 supplyedge=1m
* the codes rise with the supply, as logic on the same supply would drive them
.param codeedge={supplyedge}
.param vin_pp=0.02 ftone=200
.csparam tsettle={supplyedge+1} rampend={supplyedge}
.include benches/fixture.inc
.include benches/nodeset.inc
xdut vdd 0 inp out vcm iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2 channel
Vemf emf vcm dc 0 ac 1 sin(0 {vin_pp/2} {ftone} {supplyedge+1})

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

* every node from 0, supply and codes ramp over supplyedge, tone from 1 s after the ramp
alterparam ftone = $&tone_hz
* under uic a nodeset is an initial value: all of them to 0
alterparam vstart = 0
reset
save $nodes emf vcm vdd xdut.xcore.pu
tran 40u 1.25 0 40u uic
echo "t_settle_s = $&tsettle"

* hold: pu against the supply from 0.3 V to the end of the ramp, then its last fall
meas tran vdd_end find v(vdd) at=$&tsettle
meas tran t_on when v(vdd)=0.3 rise=1
let pu_over_vdd = v(xdut.xcore.pu) / max(v(vdd), 1m)
meas tran pu_hold_ratio min pu_over_vdd from=t_on to=$&rampend
let pu_level = vdd_end / 2
meas tran t_release when v(xdut.xcore.pu)=pu_level fall=last
let pu_release_ms = t_release / 1m
let pu_after_ramp_ms = (t_release - rampend) / 1m
echo "pu_release_ms = $&pu_release_ms"
echo "pu_after_ramp_ms = $&pu_after_ramp_ms"
foreach node $nodes
  meas tran at_1s find v($node) at=$&tsettle
  echo "$node $&at_1s" >> startup_1s.txt
end
linearize v(out) v(emf) v(vcm)
let tone_in = v(emf) - v(vcm)
wrdata tone_tran.txt v(out) tone_in
.endc
.end
