OSTAP curves: response at every Q code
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

* response from the sensor EMF to out at each Q code, nominal frequency code
foreach code 0 1 2 3 4 5 6 7
  alterparam qcode = $code
  reset
  op
  ac dec 100 20 20k
  let response = mag(v(out))
  wrdata qcode_$code response
end
.endc
.end
