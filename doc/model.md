# Channel model

The Python package `model/` describes the channel as small-signal nodal equations of its six MI-OTAs, the vcm output of `bias_ref`, and the capacitors around them.
Every parameter is measured at run time by block decks of the real cells at the corner, so the model follows the circuit without edits.
You run it with `make model` (tt_27C, or `CORNER=ss_0C`), and the sign-off bench `model` compares its centre frequency with the transistors' at every corner (row model_f0, at most 3 %).

## Equations

Each MI-OTA follows "0.5-V Nano-Power Voltage-Mode First-Order Universal Filter Based on Multiple-Input OTA", Section II, eq. 1 and 2.
Two inputs reach each bulk through a divider capacitor C_B, with the pseudo-resistor's conductance g_div across it, and the bulk carries its own admittance g_bulk + sC_bulk to ground.
The bulk pair turns the bulk difference into the output current with one pole, and the output has its own conductance and capacitance:

```
i_out = gm_b (v_bp - v_bn) / (1 + s/w_p)        Y_out = g_out + s C_out
gm per input = gm_b a,   a = C_B / (2 C_B + C_bulk)
```

The all-pass sections are an integrator onto the all-pass capacitor and a follower, wired as in `spice/allpass_inv.spice` and `spice/allpass_ninv.spice`, so with ideal OTAs the lead section is (sC - gm)/(sC + gm) and turns 90 degrees at gm/C.
The gain OTA sums the input and the loop, and the loop-resistor OTA has both minus inputs on out, so R1 = 1/(2 gm_res) and x = gm_gain R1.
With ideal parts the channel reduces to the plan's band-pass:

```
H(s) = x/(1+x) (sC + gm)^2 / (s^2 C^2 + 2 sC gm (1-x)/(1+x) + gm^2)
w0 = gm/C     Q = (1+x) / (2(1-x))     |H(j w0)| = x/(1-x)
```

The model does not use these closed forms. It solves Y(s) v = i for the whole network, so the finite gain gm/g_out, the OTA pole, the divider loading and vcm's finite admittance all appear in the response.
vcm is modelled as g/(1 + s/w_v) + g_slow/(1 + s/w_slow) + sC to ground. The first term is the follower of `bias_ref`, the last its decoupling capacitor, and the middle term is the slow string that sets vcm, which shows at tens of hertz at ss_0C.
vcm matters. With vcm held ideally, the model's f0 moves from 196.8 Hz to 208.5 Hz and its Q from 3.26 to 2.81 at tt_27C, and without the OTA pole its Q falls to 2.80 (model on the parameters of signoff sim model at tt_27C on commit 17a691c).

The model's figures are these:

| figure | definition |
|---|---|
| model_f0_hz, model_q, model_gain_db | peak, peak over the -3 dB bandwidth and centre gain of the model's response, measured as the ac bench measures the transistors |
| model_q_pole, model_q_ring | \|p\|/(2 sigma) and w_ring/(2 sigma) of the complex pole pair nearest the centre; model_q_ring is the impulse bench's definition |
| model_t40_ms | ln(100)/sigma |
| model_vn_uvrms | input-referred noise over the model's -3 dB band: each OTA's noise current gm a e_n(f) taken to out, divided by the gain, plus 4kT R of the source |

## Parameters and where they come from

The bench writes its decks and their logs into its run folder, and the parameters into `parameters_fF_qQ.json` there.
The decks include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the kit models, the corner and the mismatch sample are the ones signoff gives.

| parameter | deck | how it is measured |
|---|---|---|
| i_bias of each OTA | `blocks.sp` | `bias_bank` and `bias_ref` at the codes, each of the six bank outputs sunk into its own `mi_ota` |
| gm_b, w_p | `blocks.sp` | each OTA as a follower whose loop is closed at DC only (1 GH, 1 F), vcm and vb held at ac ground: gm per input is A/Z_out, divided by the bulk's measured share of the input; the pole from the phase of gm_b at 2 kHz |
| g_out, C_out | `blocks.sp` | the output impedance for an ac current, less the deck's 1 pF load, at 20 Hz and 2 kHz |
| C_B, g_div, C_bulk, g_bulk | `blocks.sp` | the input current and the bulk's voltage for an ac input |
| offset | `blocks.sp` | the follower's output against vcm at the operating point |
| e_n(f) | `blocks.sp` | `.noise` of each follower, referred to its driven input |
| vcm admittance | `vcm.sp` | `bias_ref` alone on the bank, an ac current into vcm, fitted from 10 Hz to 10 kHz (within 5 %) |
| all-pass capacitor, MIM units, well junction | `blocks.sp` | `ap_cap`, each MIM unit size of the netlist and the bulk's well diode, each alone, from their ac current |
| drawn lead core | `$SIGNOFF_NETLIST` | the extracted `allpass_inv`: its MIM units at their measured value and every extracted capacitor, placed on the model's nets; its OTAs keep the measured gm and output admittance, with the schematic's bulk wire load and well junction taken out |
| wire loads, source, load | `spice/channel.spice`, `spice/allpass_ninv.spice`, `benches/fixture.inc` | read from the netlists |
| nominal codes | `benches/ac.sp` | its `.param fcode` and `qcode` |

The transistors' figure is the channel of `benches/ac.sp`, run by the bench in the same folder with the extracted lead core, and measured as the ac bench measures it.
The bench prints f0_err_pct = |f_model - f_tran| / f_tran * 100, the model's figures, the transistors' f0, Q and gain, and each OTA's gm, divider ratio, offset, bias current, gain and pole.
With `MODEL_FCODES` and `MODEL_QCODES` set, it also extracts the parameters at those codes, which `make model` plots into `build/model/`.

## Results

The model's figures at the nominal codes against the transistors' (channel of the ac bench, extracted lead core, other blocks schematic) are these.
Every row is from the model bench in the run of `.ci/run` on a clean clone of commit 08178f2 (13-unit all-pass capacitor, nominal fcode 14).

| corner | model f0 (Hz) | transistors' f0 (Hz) | f0_err_pct | model Q | transistors' Q | model gain (dB) | transistors' gain (dB) | model t40 (ms) | model noise (uVrms) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C | 200.62 | 200.44 | 0.087 | 3.25 | 3.37 | 6.06 | 6.13 | 25.3 | 75.3 |
| ss_0C | 153.33 | 153.71 | 0.25 | 2.55 | 2.61 | 4.52 | 4.45 | 27.2 | 78.6 |
| ff_70C | 233.43 | 233.44 | 0.006 | 3.17 | 3.13 | 5.92 | 5.88 | 20.5 | 89.2 |

The noise bench gives 74.5, 77.8 and 88.5 uVrms at tt_27C, ss_0C and ff_70C in the same run (transistors), against the model's 75.3, 78.6 and 89.2 uVrms.
The model also draws the channel's second resonance near 3 kHz, as the plot of the response shows.

![Model against transistors at tt_27C](model_response.png)

Over mismatch, the model's Q at the highest Q code is recorded in `doc/mc200.md`.
In the mismatch samples the model's die and the transistors' die are different draws, so the bench's f0_err_pct there (up to 3.04 % at ff_70C over 40 samples) compares two dies and judges nothing. The row model_f0 is judged without mismatch.

## What the model leaves out

The model is linear about one operating point.
It does not move an OTA's gain with the DC level of its output, so a loop node that mismatch pushes off vcm (design notes, "Q collapse under mismatch from the loop nodes' offset") keeps its nominal room in the model.
In `make mc200` each OTA's output conductance is drawn together with its offset, as the follower deck measured them, which carries the OTA's own offset into its gain but not the larger offset that the loop nodes carry.
The model has no slewing or distortion, and vb is held at ac ground.

## Failures met while building it

The first vcm admittance, g/(1 + s/w_v) + sC, fitted tt_27C but not ss_0C, where the admittance falls from 10.8 nS at 10 Hz to 9.4 nS at 100 Hz with a negative imaginary part below 40 Hz (vcm.sp in signoff sim model at ss_0C on commit 842af06). The cause is the slow string that sets vcm from nb. The fit now carries the term g_slow/(1 + s/w_slow), and the model's Q at ss_0C moved from 3.02 to 2.56 against the transistors' 2.63 (same bench on commit 17b2e69).

In the first mc200 run at ss_0C, 9 of 40 samples stopped the bench because its log check took ngspice's "gmin stepping failed" warnings for errors, although source stepping then found the operating point (make mc200 on commit 17a691c). The check now reads errors only, and those samples' parameters were complete, so the record keeps all 40.
