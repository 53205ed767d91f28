OSTAP curves: input-referred noise spectrum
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

* -3 dB band of this corner, as in the noise bench
ac dec 1000 20 2k
meas ac gain_peak max vm(out)
let gain_edge = gain_peak/sqrt(2)
meas ac band_lo_hz when vm(out)=gain_edge rise=1
meas ac band_hi_hz when vm(out)=gain_edge fall=1
echo "$&band_lo_hz $&band_hi_hz" > band.txt

* input-referred density from the sensor EMF, V per root Hz
noise v(out) vemf dec 50 20 20k
setplot noise1
wrdata noise_spectrum inoise_spectrum
.endc
.end
