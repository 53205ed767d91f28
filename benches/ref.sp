* bias_ref: start-up from a supply ramp, vcm, vb and the power-up hold

.param ibias=3.8n ramp=1m
vsup vdd 0 pwl(0 0 {ramp} {vdd})

* the bank's I_f/4 sink: an nfet mirror from a reference on the bench's own rail, as in the channel
vrail rail 0 1.8
iset rail bankin {ibias}
xbankin bankin bankin 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=4 ad=0.87 as=1.16 pd=7.16 ps=9.74
xbankout ib bankin 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=4 ad=0.87 as=1.16 pd=7.16 ps=9.74
cwib ib 0 20f

xdut ib vb vcm pu vdd 0 vb vcm bias_ref

* loads: pair gates on vb, dividers on vcm, hold switches on pu
cvb vb 0 0.6p
cvcm vcm 0 2p
cpu pu 0 0.1p

* one side of the pair (2 x 2 array) at I_f (4 ib) from a bench rail, bulk on vcm: its source against vcm is the forward bias
vprail prail 0 pwl(0 0 {ramp} {vdd})
ipair prail ps pwl(0 0 {ramp} {4*ibias})
xpair1 pm1 vb ps vcm sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair2 0 vb pm1 vcm sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair3 pm2 vb ps vcm sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair4 0 vb pm2 vcm sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.tran 20u 120m uic

.control
* ib at the nominal fcode 13, fcode 0 and fcode 63, each after a 1 ms and a 10 ms supply ramp
foreach case 1 2 3 4 5 6
  if $case = 1
    set suffix = ""
    alterparam ibias = 3.8n
    alterparam ramp = 1m
  end
  if $case = 2
    set suffix = _f0
    alterparam ibias = 1.15n
  end
  if $case = 3
    set suffix = _f63
    alterparam ibias = 13n
  end
  if $case = 4
    set suffix = _slow
    alterparam ibias = 3.8n
    alterparam ramp = 10m
  end
  if $case = 5
    set suffix = _f0_slow
    alterparam ibias = 1.15n
  end
  if $case = 6
    set suffix = _f63_slow
    alterparam ibias = 13n
  end
  reset
  run

  * settled state over the last 10 ms
  meas tran vcm_v avg v(vcm) from=110m to=120m
  meas tran vb_v avg v(vb) from=110m to=120m
  meas tran vb_pp pp v(vb) from=110m to=120m
  meas tran vdd_v avg v(vdd) from=110m to=120m
  meas tran isup avg i(vsup) from=110m to=120m
  meas tran vs_pair avg v(ps) from=110m to=120m
  meas tran vsrc avg v(xdut.src) from=110m to=120m
  meas tran pu_final max v(pu) from=110m to=120m

  * hold: pu against the supply from 0.3 V to the end of the ramp, then its last fall
  meas tran t_on when v(vdd)=0.3 rise=1
  let t_end_ramp = t_on / 0.3 * vdd_v
  let pu_over_vdd = v(pu) / max(v(vdd), 1m)
  meas tran pu_hold_ratio min pu_over_vdd from=t_on to=t_end_ramp
  let pu_level = vdd_v / 2
  meas tran t_release when v(pu)=pu_level fall=last
  meas tran vb_at_release find v(vb) at=t_release
  meas tran vcm_at_release find v(vcm) at=t_release

  let vcm_ratio = vcm_v / vdd_v
  let i_ref_na = -isup / 1n
  let vs_minus_vcm_mv = (vs_pair - vcm_v) / 1m
  let replica_minus_vcm_mv = (vsrc - vcm_v) / 1m
  let vb_ripple_mv = vb_pp / 1m
  let ramp_end_ms = t_end_ramp / 1m
  let pu_release_ms = t_release / 1m
  let pu_after_ramp_ms = (t_release - t_end_ramp) / 1m
  let vb_error_at_release_mv = abs(vb_at_release - vb_v) / 1m
  let vcm_error_at_release_mv = abs(vcm_at_release - vcm_v) / 1m
  let pu_final_v = pu_final
  echo "vcm_v$suffix = $&vcm_v"
  echo "vcm_ratio$suffix = $&vcm_ratio"
  echo "vb_v$suffix = $&vb_v"
  echo "vb_ripple_mv$suffix = $&vb_ripple_mv"
  echo "i_ref_na$suffix = $&i_ref_na"
  echo "vs_minus_vcm_mv$suffix = $&vs_minus_vcm_mv"
  echo "replica_minus_vcm_mv$suffix = $&replica_minus_vcm_mv"
  echo "ramp_end_ms$suffix = $&ramp_end_ms"
  echo "pu_hold_ratio$suffix = $&pu_hold_ratio"
  echo "pu_release_ms$suffix = $&pu_release_ms"
  echo "pu_after_ramp_ms$suffix = $&pu_after_ramp_ms"
  echo "pu_final_v$suffix = $&pu_final_v"
  echo "vb_error_at_release_mv$suffix = $&vb_error_at_release_mv"
  echo "vcm_error_at_release_mv$suffix = $&vcm_error_at_release_mv"
end
.endc
.end
