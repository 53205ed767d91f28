OSTAP channel: input-referred noise over the -3 dB band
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

* -3 dB band of this corner
ac dec 1000 20 2k
meas ac gain_peak max vm(out)
let gain_edge = gain_peak/sqrt(2)
meas ac band_lo_hz when vm(out)=gain_edge rise=1
meas ac band_hi_hz when vm(out)=gain_edge fall=1

* noise over exactly that band, totals in V rms
noise v(out) vemf lin 400 $&band_lo_hz $&band_hi_hz 1
setplot noise2
print all > noise.txt
.endc
.end
