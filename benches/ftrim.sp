OSTAP channel: frequency code nearest 200 Hz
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

* bisect for the two codes around 200 Hz; the centre rises with the code
set low = 0
set high = 63
repeat 6
  let middle = floor(($low + $high)/2)
  set middle = "$&middle"
  alterparam fcode = $middle
  reset
  ac dec 200 20 2k
  meas ac gain_peak max vm(out)
  let gain_near = 0.9999*gain_peak
  meas ac f_below when vm(out)=gain_near rise=1
  meas ac f_above when vm(out)=gain_near fall=1
  let f_middle = sqrt(f_below*f_above)
  if f_middle < 200
    set low = $middle
  else
    set high = $middle
  end
end

* both neighbours of 200 Hz, for the post to pick from
foreach code $low $high
  alterparam fcode = $code
  reset
  ac dec 400 20 2k
  let response = mag(v(out))
  wrdata ftrim_$code response
  echo "$code ftrim_$code" >> ftrim_codes.txt
end
.endc
.end
