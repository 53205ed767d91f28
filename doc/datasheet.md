# OSTAP datasheet

OSTAP is a tunable second-order band-pass channel for a chest patch that listens to heart and breath sounds.
It is centred at 200 Hz with a Q of 3, draws 0.370 uW at 0.70 V and the nominal codes, works from 0.63 to 0.77 V and from 0 to 70 C, and is built on SKY130 from multiple-input bulk-driven OTAs (MI-OTAs).
This page tells you how the channel works, how to connect it and choose its codes, what it does over the corners, and how it differs from the circuit it starts from.

## How it works

Two first-order all-pass sections sit in a loop.
Each section is two MI-OTAs and one grounded capacitor: an integrator onto the all-pass capacitor (node x), and a follower that adds x and the section's input.
The lead section `allpass_inv` gives (sC - gm)/(sC + gm), the lag section `allpass_ninv` gives (gm - sC)/(sC + gm), and both turn 90 degrees at gm/C.
A gain OTA sums the input and the loop's return vo into out, and an OTA with both minus inputs on out loads out as a resistor R1 = 1/(2 gm_res).
With x = gm_gain R1 the channel is

```
H(s) = x/(1+x) (sC + gm)^2 / (s^2 C^2 + 2 sC gm (1-x)/(1+x) + gm^2)
w0 = gm/C     Q = (1+x) / (2(1-x))     |H(j w0)| = x/(1-x) = Q - 1/2     |H(0)| = |H(inf)| = x/(1+x)
```

so the centre is set by the OTAs' current and Q by the ratio of two currents.
The double zero at -w0 bounds the rejection far from the centre to 2Q, about 15.6 dB at Q = 3.
Each MI-OTA is a bulk-driven pfet_01v8_lvt pair in weak inversion whose bulks take their inputs through capacitive dividers, with pseudo-resistors across the divider capacitors for the bulks' DC, triode degeneration, and self-cascode mirrors.
bias_bank mirrors iref into one current per OTA, each proportional to (6 + fcode), the gain OTA's also scaled by qcode. bias_ref makes the pairs' gate bias vb from a replica loop, the mid-rail vcm, and the power-up hold pu.
OSTAP has no logic: the codes switch mirror branches directly.

## Pins

| pin | direction | what to connect |
|---|---|---|
| vdd, vss | supply | 0.63 to 0.77 V |
| inp | input | the sensor, DC-coupled on vcm; the specification's source is the sensor's EMF behind 1 MOhm, returned to vcm |
| out | output | the band-pass output, DC at vcm; it drives 2 pF |
| vcm | output | the mid-rail reference made inside; connect the sensor's return here and load it with nothing else |
| iref | input | a 10 nA reference current sunk into the IP from your own rail |
| fcode0-fcode5 | input | frequency code, CMOS levels, static; fcode0 is the LSB |
| qcode0-qcode2 | input | Q code, CMOS levels, static; qcode0 is the LSB |

After the supply comes up, the power-up hold keeps every bulk on vcm and the OTAs' tails off until vb and vcm have settled, then releases the channel. Leave inp on vcm through the source until then. Set the codes with the supply (they may rise with it), and do not change them while you listen: a code step moves the OTAs' operating point and the channel settles again.

## Choosing the codes

The nominal codes are fcode 14 and qcode 5.

**Frequency code.** Every OTA current is proportional to (6 + fcode), so the centre moves in steps of 1/(6 + fcode): about 5 % a step near the nominal code.
At tt_27C the centre is (`make curves` on 08178f2, tt_27C, transistors: extracted lead core, other blocks schematic):

| fcode | 0 | 14 | 31 | 63 |
|---|---|---|---|---|
| f0 (Hz) | 65.8 | 200.5 | 350.9 | 612.7 |
| Q (ac) | 3.47 | 3.37 | 3.28 | 3.16 |
| centre gain (dB) | 6.37 | 6.13 | 5.91 | 5.55 |

The centre at a given code moves with the process, the supply and the temperature, by about -23 % at ss_0C and +16.5 % at ff_70C at fcode 14 (ac bench in the sign-off run below). Trim it once on each die: step fcode and keep the code whose centre lies nearest 200 Hz, as the ftrim bench does. That lands within 192-208 Hz at every corner.
The highest code reaches at least 400 Hz and the lowest at most 100 Hz at every corner and at both ends of the temperature range (rows f_high_reach and f_low_reach).

**Q code.** qcode sets the gain OTA's current on the bank's ladder, so Q follows the ratio of two currents from one bank. At tt_27C and fcode 14 (same run):

| qcode | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Q (ac) | 1.46 | 1.72 | 2.05 | 2.42 | 2.82 | 3.37 | 4.16 | 5.17 |
| centre gain (dB) | -1.63 | -0.16 | 1.48 | 3.01 | 4.45 | 6.13 | 8.14 | 10.19 |
| f0 (Hz) | 207.5 | 205.5 | 203.7 | 202.3 | 201.4 | 200.5 | 199.7 | 199.2 |

Q at qcode 5 reads 2.61 at ss_0C and 3.13 at ff_70C, because the MI-OTA's gain, which takes its share off the loop gain, is lower at ss_0C. If your application needs Q within a tighter window on each die, trim qcode after fcode.
The highest Q code is held below Q 9 over mismatch (rows q_mismatch and q_top_fcode_ends).


## Results

Every figure below is from `signoff run signoff/ostap.toml` and `signoff run signoff/allpass_inv.toml` on commit 08178f2 (the run of `.ci/run` on a clean clone of 08178f2, 735 s).
The lead all-pass section is the extracted layout in every channel bench; every other block is the schematic with estimated wire loads and well junctions, so signoff labels the channel's rows "schematic". The model row compares the Python model with those transistors.
"worst" is the figure nearest its limit, at the corner named; "range" is the least and the greatest over tt_27C, ss_0C and ff_70C (and the row's extra conditions).

| row | specification | worst | where | range | source | status |
|---|---|---|---|---|---|---|
| f0_typical | 192-208 Hz, nominal codes, tt only | 200.4 Hz | tt_27C | | transistors | met |
| f0_trimmed | 192-208 Hz at the nearest code | 198.1 Hz | ss_0C | 198.1 to 201.4 | transistors | met |
| f_low_reach | at most 100 Hz at fcode 0, 0 and 70 C | 80.4 Hz | ff_70C, 0 C | 53.9 to 80.4 | transistors | met |
| f_high_reach | at least 400 Hz at fcode 63, 0 and 70 C | 421.1 Hz | ss_0C, 0 C | 421.1 to 743.7 | transistors | met |
| q_nominal | 2.4-3.6 | 2.61 | ss_0C | 2.61 to 3.37 | transistors | met |
| q_mismatch | at most 9 at the top Q code, 40 samples at ss_0C and ff_70C | 5.88 | ff_70C | 2.07 to 5.88, all 80 measured | transistors | met |
| decay_40db | at most 150 ms, as above | 44.1 ms | ss_0C | 19.6 to 44.1 | transistors | met |
| thd | at most 1 % at 20 mVpp | 1.019 % | ss_0C | 0.154 to 1.019 | transistors | missed |
| noise | at most 120 uVrms | 88.5 uVrms | ff_70C | 74.5 to 88.5 | transistors | met |
| power | at most 0.6 uW, tt only | 0.370 uW | tt_27C | | transistors | met |
| startup | at most 1 % at 1 s | 0.274 % | tt_27C | 0.004 to 0.274 | transistors | met |
| tone_gain | at most 1 dB | 0.112 dB | ss_0C | 0.020 to 0.112 | transistors | met |
| stability | at least 60 degrees | 61.7 degrees | ff_70C | 61.7 to 66.0 | transistors | met |
| model_f0 | at most 3 % | 0.25 % | ss_0C | 0.006 to 0.25 | model against transistors | met |
| allpass_flat | at most 0.5 dB, the drawn lead section alone | 4.19 dB | ss_0C | 3.65 to 4.19 | extracted lead core, schematic bias cells | missed |
| noise_stretch | at most 80 uVrms (stretch) | 88.5 uVrms | ff_70C | 74.5 to 88.5 | transistors | missed |
| thd_stretch | at most 0.5 % at 40 mVpp (stretch) | 2.17 % | ss_0C | 0.20 to 2.17 | transistors | missed |
| q_top_fcode_ends | at most 9 at the top Q code, fcode 0 and 63 (own row) | 5.51 | tt_27C, fcode 0 | 2.47 to 5.51 | transistors | met |
| startup_tone | at most 1 dB, tone 1 s after the ramp (own row) | 0.445 dB | ss_0C | 0.007 to 0.445 | transistors | met |
| startup_slow_ramp | at most 1 %, 10 ms ramp, fcode 63 (own row) | 0.670 % | ss_0C | 0.026 to 0.670 | transistors | met |
| startup_fast_ramp_top | at most 1 %, 1 ms ramp, fcode 63 (own row) | 0.616 % | ss_0C | 0.027 to 0.616 | transistors | met |
| stopband | at least 12 dB below the centre, 1-20 kHz (own row) | 6.10 dB | ff_70C | 6.10 to 7.03 | transistors | missed |
| q_nominal_mismatch | 2.4-3.6, 40 samples at tt_27C (own row) | 3.94 | tt_27C | 2.82 to 3.94, 6 above 3.6 | transistors | missed |

The drawn core has zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against the schematic, and 88 333 um2 (signoff run signoff/allpass_inv.toml on 64df3bf).
The channel is not signed off: `signoff run` ends in SIGNOFF OPEN, and every row that is missed is listed with its reason, its attempts and its best figure in `signoff/pending`.

- **thd** misses by 2 % at ss_0C. The distortion is second harmonic, two thirds of it from the pfet output stacks of the MI-OTAs, which have 163 to 181 mV above their outputs at 0.63 V and 0 C, and one third from the bulk drive. Six attempts on sizes and vcm are recorded in the design notes ("THD at ss_0C, the cause"); each that met the row lost another. At ss_0C you meet 1 % by keeping the input below about 19.6 mVpp.
- **stopband** misses at every corner: the channel has a second resonance near 2.5-3.6 kHz, 6 to 7 dB below the centre peak, where the two all-pass sections lag their ideal phase. The ideal floor of the topology is 2Q, 15.6 dB. In a heart and breath channel followed by a decimating converter, filter the band above 1 kHz again before sampling.
- **allpass_flat** misses: the lead section's gain varies by 3.7 to 4.2 dB around its 90-degree frequency, because vcm carries the section's input through the unused inputs' dividers and the integrator's mirror pole lies near 7 kHz.
- **q_nominal_mismatch**, an own row, misses: over 40 mismatch samples at tt_27C, 6 samples give Q above 3.6 at the nominal Q code. Q at qcode 5 is set high at tt_27C so that ss_0C keeps 2.61. Trim qcode per die where Q must stay within 2.4-3.6.

## Curves

The curves are made by `make curves` at tt_27C without mismatch (transistors, extracted lead core, other blocks schematic); each names its run in its title.

![Response at several frequency codes](curve_fcode.png)

![Response at every Q code](curve_qcode.png)

![Input-referred noise density](curve_noise.png)

![THD against amplitude](curve_thd.png)

![Start-up from a 1 ms supply ramp](curve_startup.png)

![Impulse response at the highest Q code](curve_impulse.png)

Over mismatch, Q at the highest Q code on the model and on the transistors (`make mc200`, `doc/mc200.md`):

![Q over 200 model samples and 40 transistor samples](mc200.png)

The drawn lead section (`make layout`, `doc/allpass_inv_layout.png`):

![Layout of allpass_inv](allpass_inv_layout.png)

## The model

`model/` describes the channel as the nodal equations of its six MI-OTAs, vcm's output admittance and the capacitors, with every parameter measured by block decks of the real cells at the corner (`doc/model.md`).
Its centre agrees with the transistors' within 0.09, 0.25 and 0.006 % at tt_27C, ss_0C and ff_70C, and its Q within 3.3 %, 2.1 % and 1.2 % (model bench in the sign-off run above: model 200.6, 153.3 and 233.4 Hz, Q 3.25, 2.55 and 3.17, against 200.4, 153.7 and 233.4 Hz, Q 3.37, 2.61 and 3.13).
The planted divider-capacitor fault moves the model with the transistors: with one MI-OTA divider capacitor at half its area, the model's Q at tt_27C falls from 3.26 to 1.64 and the transistors' from 3.37 to 1.63 (signoff sim of the model bench at tt_27C on a copy of 1d51eb2, the design with the 14-unit capacitor, with the fault's patch and the model of 3b4dbef).

## The stretch rows

**Noise, 80 uVrms.** At ff_70C, where the noise is highest, each of the six OTAs gives 32 to 39 uVrms alone, so no single OTA dominates (`make model CORNER=ff_70C MODEL_FCODES=24` and `python3 -m model.stretch` on its parameter files, on f00ba3c; `make stretch` runs both).
The model shows a way: the OTAs at the currents of fcode 24 (1.48 times), every all-pass capacitor 1.5 times larger so that the centre stays at 233.5 Hz, and the gain OTA's current 1.065 times higher to restore Q 3.17, give 72.5 uVrms at ff_70C against 89.3 uVrms now (same run). That costs about 1.5 times the power, about 0.55 uW at tt_27C, and two all-pass arrays of about 20 units instead of 13. It is not built, and the model leaves out the change of each OTA's flicker and pseudo-resistor noise with its size.
**THD, 0.5 % at 40 mVpp.** The model is linear and shows no way to it. The transistors give 0.46 % at tt_27C and 0.20 % at ff_70C, but 2.17 % at ss_0C, for the reasons of the thd row above.

## What changed from the original design, and why

OSTAP starts from the high-Q band-pass filter of Khateb, Kumngern and Kulej, "0.5-V Nano-Power Voltage-Mode First-Order Universal Filter Based on Multiple-Input OTA" (Section III, "Application examples", Fig. 4), which cascades an inverting and a non-inverting first-order all-pass section of MI-OTAs and closes the loop with an amplifier made of an OTA and a resistor.
The paper's circuit runs at 0.5 V in a 0.18 um process, with 50 pF capacitors, 10 nA setting currents and a 35.3 MOhm resistor (Section IV).

| change | why |
|---|---|
| SKY130 at 0.63-0.77 V, 0-70 C, with pfet_01v8_lvt bulk-driven pairs | the product's supply and process; the low-Vt pfet is the device whose bulk range and subthreshold slope suit a 0.63 V supply |
| the loop resistor is an OTA with both minus inputs on out (R1 = 1/(2 gm)) | a 10 MOhm resistor is far too large to draw, and the gain-to-resistor ratio that sets Q must track over corners, which two matched OTAs do and a resistor does not |
| every OTA current scaled by (6 + fcode) from one bank | the centre is tuned by one 6-bit code, and all poles (followers, loop resistor) scale with it, so Q stays put across the codes |
| a Q code on the gain OTA's current | Q is set by the ratio of two currents from one bank, in eight steps, so it can be trimmed after the die is made |
| the power-up hold (pu) with a ramp-end detector | the bulks hang on pseudo-resistors of 19 GOhm (ff_70C) to 6.7 TOhm (ss_0C), whose time constants range from milliseconds to hours; the hold parks each bulk on vcm until the supply has settled, so the channel starts at its operating point instead of waiting for them |
| a replica loop for the pairs' gate bias vb, and vcm made inside | the bulk-driven pair needs its gates and common source set relative to vcm at every corner, from the IP's own supply and iref |
| capacitive bulk dividers with pseudo-resistors, triode degeneration and self-cascode mirrors | the dividers set each input's weight and the linear range; the degeneration widens the input range for the 20 mVpp row; the self-cascodes raise the OTA gain without stacking devices at 0.63 V |
| the fixes made for the corners, mismatch and the drawn core | a pair four times wider at a quarter of the replica's density (offset sigma halved), longer mirror bottoms for room at fcode 63, vcm placed on the nfet mirrors' Vgs, the vb loop's compensation, the ramp-end hold and the hold-time divider that sets vcm before the release, and the all-pass capacitor at 13 units with the nominal code at fcode 14, which takes the drawn section's extracted MIM overlap into the top code's reach |

## What is not done

These are listed in `signoff/pending` with their figures and runs, and printed by every CI run:
- the rows thd, stopband, allpass_flat and q_nominal_mismatch above;
- the hold's wait after the ramp follows the frequency code (1.9 to 68.7 ms after a 1 ms ramp over the codes and corners, ref bench on 4d1b30b), because its timer is mirrored from the code current; the start-up rows hold at fcode 14 and 63, and the channel's start-up at other codes is not run (`hold_wait_follows_code`);
- the MI-OTA's DC gain is 31 to 39 dB, below the plan's 45 dB (`ota_gain`); every bulk sits up to 41 mV below its divider value because of the wells' and the pseudo-resistors' junctions (`bulk_junction_load`); the string that makes vcm loads nb at ff_70C (`vcm_string_load`); the earlier pair arrays' failure was not reproduced (`pair_array`).
Only the lead all-pass section is drawn. The lag section, the gain and loop-resistor OTAs and the bias cells are simulated as schematics with estimated wire loads.
