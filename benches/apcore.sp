OSTAP lead all-pass core: gain flatness around its 90-degree frequency
.include spice/allpass_ninv.spice

.param fcode=13 qcode=5

* supply and the bench's own reference rail
vsup vdd 0 {vdd}
vbench rail 0 1.8
iref rail iref 10n
* the reference source cannot drive iref above its own rail
dref iref rail dbench
.model dbench d is=1e-16

* nominal codes through 1 kOhm, one source a bit
vf0 fs0 0 dc {vdd*(floor(fcode/1)-2*floor(fcode/2))}
vf1 fs1 0 dc {vdd*(floor(fcode/2)-2*floor(fcode/4))}
vf2 fs2 0 dc {vdd*(floor(fcode/4)-2*floor(fcode/8))}
vf3 fs3 0 dc {vdd*(floor(fcode/8)-2*floor(fcode/16))}
vf4 fs4 0 dc {vdd*(floor(fcode/16)-2*floor(fcode/32))}
vf5 fs5 0 dc {vdd*(floor(fcode/32)-2*floor(fcode/64))}
vq0 qs0 0 dc {vdd*(floor(qcode/1)-2*floor(qcode/2))}
vq1 qs1 0 dc {vdd*(floor(qcode/2)-2*floor(qcode/4))}
vq2 qs2 0 dc {vdd*(floor(qcode/4)-2*floor(qcode/8))}
rf0 fs0 fcode0 1k
rf1 fs1 fcode1 1k
rf2 fs2 fcode2 1k
rf3 fs3 fcode3 1k
rf4 fs4 fcode4 1k
rf5 fs5 fcode5 1k
rq0 qs0 qcode0 1k
rq1 qs1 qcode1 1k
rq2 qs2 qcode2 1k

* the channel's bias cells; the gain OTA's sink, unused here, draws from vdd
xbank iref fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 qcode0 qcode1 qcode2
+ ib_int1 ib_fol1 ib_int2 ib_fol2 vdd ib_res ib_ref vdd 0 bias_bank
xref ib_ref vb vcm pu vdd 0 vb vcm bias_ref

* Source: the gain OTA's output current into the loop-resistor OTA and the 2 pF load, as out
* sees them in the channel. R1 = 1/(2 gm_res) is read in this run as |v(in)| per ampere at 10 Hz.
iin 0 in dc 0 ac 1
xres vcm vcm in in vcm vcm in in in ib_res vb vcm pu vdd 0 mi_ota
cload in 0 2p

* test current into vcm, off for the section's sweep
ivcm 0 vcm dc 0 ac 0

* lead section, then the lag section as its load
xap1 in ap1 ap1 vcm vb pu ib_int1 ib_fol1 vdd 0 allpass_inv
xap2 ap1 vo vo vcm vb pu ib_int2 ib_fol2 vdd 0 allpass_ninv

* bulks start at vcm, their divider value; with the loop nodes set as well the op fails at ss_0C
.include benches/vstart.inc
.nodeset v(xap1.xint_bp)={vstart} v(xap1.xint_bn)={vstart}
.nodeset v(xap1.xfol_bp)={vstart} v(xap1.xfol_bn)={vstart}
.nodeset v(xap2.xint.bp)={vstart} v(xap2.xint.bn)={vstart}
.nodeset v(xap2.xfol.bp)={vstart} v(xap2.xfol.bn)={vstart}
.nodeset v(xres.bp)={vstart} v(xres.bn)={vstart}

.control
op
echo "op_vcm_v = $&v(vcm)"
echo "op_vb_v = $&v(vb)"
let dip = (v(xap1.xint_bp) - v(vcm))*1000
let din = (v(xap1.xint_bn) - (v(in) + v(ap1))/2)*1000
let dfp = (v(xap1.xfol_bp) - (v(xap1.x) + v(in))/2)*1000
let dfn = (v(xap1.xfol_bn) - (v(ap1) + v(vcm))/2)*1000
echo "op_int_bp_minus_divider_mv = $&dip"
echo "op_int_bn_minus_divider_mv = $&din"
echo "op_fol_bp_minus_divider_mv = $&dfp"
echo "op_fol_bn_minus_divider_mv = $&dfn"
let xo = (v(xap1.x) - v(vcm))*1000
let io = (v(in) - v(vcm))*1000
let oo = (v(ap1) - v(vcm))*1000
echo "op_x_minus_vcm_mv = $&xo"
echo "op_in_minus_vcm_mv = $&io"
echo "op_out_minus_vcm_mv = $&oo"

ac dec 100 1 100k
let h = v(ap1)/v(in)
let gain = db(h)
let phase = 180/pi*cph(h)
let zin = mag(v(in))
meas ac r1_ohm find zin at=10
let r1 = r1_ohm/1e6
echo "r1_mohm = $&r1"
meas ac f90_hz when phase=90
let flo = f90_hz/10
let fhi = f90_hz*10
meas ac gain_max_db max gain from=$&flo to=$&fhi
meas ac gain_min_db min gain from=$&flo to=$&fhi
let flat = gain_max_db - gain_min_db
echo "flat_db = $&flat"
meas ac gain_lo_db find gain at=$&flo
meas ac gain_f90_db find gain at=$&f90_hz
meas ac gain_hi_db find gain at=$&fhi

* vcm carried from the section's input
let vcm_in = db(v(vcm)/v(in))
meas ac vcm_in_f90_db find vcm_in at=$&f90_hz
meas ac vcm_in_max_db max vcm_in from=$&flo to=$&fhi
set f90v = "$&f90_hz"
set flov = "$&flo"
set fhiv = "$&fhi"

* vcm output impedance: the test current alone
alter @iin[acmag] = 0
alter @ivcm[acmag] = 1
ac dec 100 1 100k
let zvcm = mag(v(vcm))/1e6
meas ac zvcm_f90_mohm find zvcm at=$f90v
meas ac zvcm_hi_mohm find zvcm at=$fhiv
meas ac zvcm_max_mohm max zvcm from=$flov to=$fhiv
.endc
.end
