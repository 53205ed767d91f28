# Channel model

The Python package `model/` describes the channel as small-signal nodal equations of its six MI-OTAs (four `mi_ota` and the two followers in `mi_ota_fol`), the vcm output of `bias_ref`, and the capacitors around them.
Every parameter is measured at run time by block decks of the real cells at the corner, so the model follows the circuit without edits.
You run it with `make model` (tt_27C, or `CORNER=ss_0C`), and the sign-off bench `model` compares its centre frequency with the transistors' at every corner (row model_f0, at most 3 %).

## Equations

Each MI-OTA follows "0.5-V Nano-Power Voltage-Mode First-Order Universal Filter Based on Multiple-Input OTA", Section II, eq. 1 and 2.
Two inputs reach each bulk, each through a divider capacitor C_B from its capacitor pin (inp1 to inn2) and a pseudo-resistor g_div from a pin of its own (rp1 to rn2), and the bulk carries its own admittance g_bulk + sC_bulk to ground.
The bulk pair turns the bulk difference into the output current with one pole, and the output has its own conductance and capacitance:

```
i_out = gm_b (v_bp - v_bn) / (1 + s/w_p)        Y_out = g_out + s C_out
gm per input = gm_b a,   a = C_B / (2 C_B + C_bulk)
```

The all-pass sections are an integrator onto the all-pass capacitor and a follower, wired as in `spice/allpass_inv.spice` and `spice/allpass_ninv.spice`, so with ideal OTAs the lead section is (sC - gm)/(sC + gm) and turns 90 degrees at gm/C.
The gain OTA sums the input and the loop, and the loop-resistor OTA has both minus inputs on out, so R1 = 1/(2 gm_res) and x = gm_gain R1.
The follower cell's output branches carry three times its pair's current, so its gm, output admittance, pole and noise are its own, and the model measures each OTA in its own cell.

With ideal parts the channel reduces to the plan's band-pass:

```
H(s) = x/(1+x) (sC + gm)^2 / (s^2 C^2 + 2 sC gm (1-x)/(1+x) + gm^2)
w0 = gm/C     Q = (1+x) / (2(1-x))     |H(j w0)| = x/(1-x)
```

The model wires its OTAs as the netlists do (`WIRING` in `model/channel.py`; a test holds it to `spice/`).
Where a bulk mixes a signal with an input held at DC, that input's capacitor returns to vss, the model's ground, and its pseudo-resistor to vcm:

| OTA | cell | capacitor pins (inp1, inp2, inn1, inn2) | pseudo-resistor pins (rp1, rp2, rn1, rn2) | output |
|---|---|---|---|---|
| int1, lead integrator | mi_ota | vcm, vcm, out, ap1 | vcm, vcm, out, ap1 | x1 |
| fol1, lead follower | mi_ota_fol | x1, out, ap1, vss | x1, out, ap1, vcm | ap1 |
| int2, lag integrator | mi_ota | ap1, vss, vss, vo | ap1, vcm, vcm, vo | x2 |
| fol2, lag follower | mi_ota_fol | x2, vss, vo, ap1 | x2, vcm, vo, ap1 | vo |
| gain | mi_ota | inp, vo, vcm, vcm | inp, vo, vcm, vcm | out |
| res, loop resistor | mi_ota | vcm, vcm, out, out | vcm, vcm, out, out | out |

The model does not use the closed forms above. It solves Y(s) v = i for the whole network, so the finite gain gm/g_out, the OTA pole, the divider loading and vcm's finite admittance all appear in the response.
vcm is modelled as g/(1 + s/w_v) + g_slow/(1 + s/w_slow) + sC to ground. The first term is the follower of `bias_ref`, the last its decoupling capacitor, and the middle term is the slow string that sets vcm, which shows at tens of hertz at ss_0C.
vcm matters. With vcm held ideally, the model's f0 moves from 196.8 Hz to 199.7 Hz and its Q from 3.12 to 2.80 at tt_27C, and without the OTA pole its Q falls to 2.66.
The wiring matters too. With the DC inputs' capacitors on vcm instead of vss, the same parameters give 188.9 Hz and Q 3.49, 4.0 % below the transistors' centre, and without the 4 pF of MIM on out they give 202.7 Hz, 3.0 % above it.
All four cases are the model on the parameters of signoff sim model at tt_27C on commit b246f83, with one part changed each time.

The model's figures are these:

| figure | definition |
|---|---|
| model_f0_hz, model_q, model_gain_db | peak, peak over the -3 dB bandwidth and centre gain of the model's response, measured as the ac bench measures the transistors |
| model_q_pole, model_q_ring | \|p\|/(2 sigma) and w_ring/(2 sigma) of the complex pole pair nearest the centre; model_q_ring is the impulse bench's definition |
| model_t40_ms | ln(100)/sigma |
| model_vn_uvrms | input-referred noise over the model's -3 dB band: each OTA's noise current gm a e_n(f) and bias_ref's noise current into vcm taken to out, divided by the gain, plus 4kT R of the source |

## Parameters and where they come from

The bench writes its decks and their logs into its run folder, and the parameters into `parameters_fF_qQ.json` there.
The decks include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the kit models, the corner and the mismatch sample are the ones signoff gives.

| parameter | deck | how it is measured |
|---|---|---|
| i_bias of each OTA | `blocks.sp` | `bias_bank` and `bias_ref` at the codes, each of the six bank outputs sunk into an OTA of its own cell (`mi_ota_fol` for fol1 and fol2, `mi_ota` for the others) |
| gm_b, w_p | `blocks.sp` | each OTA as a follower whose loop is closed at DC only (1 GH, 1 F), vcm and vb held at ac ground, each input's capacitor and pseudo-resistor pins on one net, bulks started at vstart of `benches/vstart.inc`: gm per input is A/Z_out, divided by the bulk's measured share of the input; the pole from the phase of gm_b at 2 kHz |
| g_out, C_out | `blocks.sp` | the output impedance for an ac current, less the deck's 1 pF load, at 20 Hz and 2 kHz |
| C_B, g_div, C_bulk, g_bulk | `blocks.sp` | the input current, y_div = g_div + sC_B, and the bulk's voltage for an ac input; each other input takes its own MIM from its cell's netlist |
| offset | `blocks.sp` | the follower's output against vcm at the operating point |
| e_n(f) | `blocks.sp` | `.noise` of each follower, referred to its driven input |
| vcm admittance | `vcm.sp` | `bias_ref` alone on the bank, an ac current into vcm, fitted from 10 Hz to 10 kHz (within 5 %) |
| vcm noise | `vcm.sp` | `.noise` of v(vcm) referred to that current source: the Norton noise current of `bias_ref` and the bank |
| all-pass capacitor, MIM units, well junction | `blocks.sp` | `ap_cap`, each MIM unit size of the netlists and each cell's well diode, each alone, from their ac current |
| drawn lead core | `$SIGNOFF_NETLIST` | the extracted `allpass_inv`: its MIM units at their measured value and every extracted capacitor, placed on the model's nets; its OTAs keep their cells' measured gm and output admittance, their dividers take the drawn MIM units, and their bulks lose the schematic's wire load and well junction |
| wire loads, out capacitor, source, load | `spice/channel.spice`, `spice/allpass_ninv.spice`, `benches/fixture.inc` | read from the netlists: the C lines, the MIM units (4 pF on out) at their measured value and the all-pass array |
| nominal codes | `benches/ac.sp` | its `.param fcode` and `qcode` |

The transistors' figure is the channel of `benches/ac.sp`, run by the bench in the same folder with the extracted lead core, and measured as the ac bench measures it.
The bench prints f0_err_pct = |f_model - f_tran| / f_tran * 100, the model's figures, the transistors' f0, Q and gain, and each OTA's gm, divider ratio, offset, bias current, gain and pole.
With `MODEL_FCODES` and `MODEL_QCODES` set, it also extracts the parameters at those codes, which `make model` plots into `build/model/`.

## Results

The model's figures at the nominal codes (fcode 13, qcode 5) against the transistors' (channel of the ac bench, extracted lead core, other blocks schematic) are these.
Every row is from `signoff sim signoff/ostap.toml model --corner CORNER --samples 0` on commit b246f83; the model's figures come from the model, the transistors' from the same bench's channel deck.

| corner | model f0 (Hz) | transistors' f0 (Hz) | f0_err_pct | model Q | transistors' Q | model gain (dB) | transistors' gain (dB) | model t40 (ms) | model noise (uVrms) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C | 196.77 | 196.84 | 0.037 | 3.12 | 3.17 | 6.42 | 6.48 | 24.1 | 80.9 |
| ss_0C | 151.91 | 152.16 | 0.16 | 2.55 | 2.51 | 4.81 | 4.61 | 26.3 | 80.7 |
| ff_70C | 222.56 | 222.36 | 0.091 | 3.02 | 2.99 | 6.55 | 6.53 | 20.3 | 84.9 |

The noise bench gives 80.3, 81.5 and 84.0 uVrms at tt_27C, ss_0C and ff_70C on the same circuit (transistors, `signoff sim signoff/ostap.toml noise --samples 0`), against the model's 80.9, 80.7 and 84.9 uVrms.
At tt_27C the model gives bias_ref 31.0 uVrms alone and the noise bench 31.5 uVrms; the lag section's OTAs, the gain OTA and the loop-resistor OTA agree with the noise bench's sums of their devices within 0.3 uVrms each (the extracted lead section's devices are flat, so its OTAs are not summed).
The model also draws the channel's second resonance near 3 kHz, as the plot of the response shows.

![Model against transistors at tt_27C](model_response.png)

Over the codes, `make model` at tt_27C on commit b246f83 gives these figures of the model:

| fcode, qcode | f0 (Hz) | Q |
|---|---|---|
| 0, 5 | 67.6 | 3.21 |
| 13, 5 | 196.8 | 3.12 |
| 31, 5 | 361.1 | 3.03 |
| 63, 5 | 629.9 | 2.90 |
| 13, 0 | 199.0 | 1.58 |
| 13, 7 | 196.2 | 4.45 |

The planted divider-capacitor fault moves the model with the transistors: with the plus bulk's second capacitor at half its area, the model's Q at tt_27C is 1.56 and the transistors' 1.55, outside the row model_q's 2.4 to 3.6 (the model bench at tt_27C on a copy of b246f83 with the fault's patch).

Over mismatch, the model's Q at the highest Q code is recorded in "Q over 200 mismatch samples on the model", from a run that predates the present wiring.
In the mismatch samples the model's die and the transistors' die are different draws, so the bench's f0_err_pct there (up to 3.04 % at ff_70C over 40 samples in that run) compares two dies and judges nothing. The row model_f0 is judged without mismatch.

## What the model leaves out

The model is linear about one operating point.
It does not move an OTA's gain with the DC level of its output, so a loop node that mismatch pushes off vcm (design notes, "Q collapse under mismatch from the loop nodes' offset") keeps its nominal room in the model.
In `make mc200` each OTA's output conductance is drawn together with its offset, as the follower deck measured them, which carries the OTA's own offset into its gain but not the larger offset that the loop nodes carry.
The model has no slewing or distortion, and vb is held at ac ground.

## Failures met while building it

The first vcm admittance, g/(1 + s/w_v) + sC, fitted tt_27C but not ss_0C, where the admittance falls from 10.8 nS at 10 Hz to 9.4 nS at 100 Hz with a negative imaginary part below 40 Hz (vcm.sp in signoff sim model at ss_0C on commit 842af06). The cause is the slow string that sets vcm from nb. The fit now carries the term g_slow/(1 + s/w_slow), and the model's Q at ss_0C moved from 3.02 to 2.56 against the transistors' 2.63 (same bench on commit 17b2e69).

In the first mc200 run at ss_0C, 9 of 40 samples stopped the bench because its log check took ngspice's "gmin stepping failed" warnings for errors, although source stepping then found the operating point (make mc200 on commit 17a691c). The check now reads errors only, and those samples' parameters were complete, so the record keeps all 40.

The model bench stopped on the netlists of commit bcf7afe, because its block deck left the MI-OTA's new pseudo-resistor pins unconnected. The deck now drives each input's capacitor and pseudo-resistor pins from one net, so it still measures y_div per input, and the model places C_B and g_div on their own nodes, as the table of the wiring shows.
The model's noise then read 74.7 uVrms at tt_27C against the noise bench's 80.3 uVrms (model bench and noise bench at tt_27C on commit 5c58ead). The cause is bias_ref's noise on vcm, which the model left out: with the DC inputs' capacitors on vss, vcm's noise no longer enters both sides of a bulk alike, and the noise bench gives bias_ref 31.5 uVrms alone. The model now injects bias_ref's Norton noise current into vcm and reads 80.9 uVrms (same bench on commit b246f83); on the same parameters with the capacitors on vcm, bias_ref would give 13.9 uVrms instead of 31.0.
