# OSTAP datasheet

OSTAP is a tunable second-order band-pass channel for a chest patch that listens to heart and breath sounds.
It is centred at 200 Hz with a Q of 3, draws 0.456 uW at 0.70 V and the nominal codes, works from 0.63 to 0.77 V and from 0 to 70 C at the tt, ss and ff corners, and is built on SKY130 from multiple-input bulk-driven OTAs (MI-OTAs).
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
Each MI-OTA is a bulk-driven pfet_01v8_lvt pair in weak inversion whose bulks take their inputs through capacitive dividers, with a pseudo-resistor beside each divider capacitor for the bulk's DC, triode degeneration, and self-cascode mirrors.
Where a bulk mixes a signal with an input held at DC, that input's capacitor returns to vss and only its pseudo-resistor sits on vcm, so vcm carries almost none of the signal. The two followers use a cell of their own (mi_ota_fol) whose output mirrors have a gain of 3, which widens their band for 9/5 of the current.
bias_bank mirrors iref into one current per OTA, each proportional to (6 + fcode), the gain OTA's also scaled by qcode. bias_ref makes the pairs' gate bias vb from a replica loop, the mid-rail vcm, and the power-up hold pu.
OSTAP has no logic: the codes switch mirror branches directly.

## Pins

| pin | direction | what to connect |
|---|---|---|
| vdd, vss | supply | 0.63 to 0.77 V |
| inp | input | the sensor, DC-coupled on vcm; the specification's source is the sensor's EMF behind 1 MOhm, returned to vcm |
| out | output | the band-pass output, DC at vcm. Load it with 2 pF to ground, the specification's load. With a lighter load the second resonance rises toward the centre, and with no load it peaks above it |
| vcm | output | the mid-rail reference made inside; connect the sensor's return here and load it with nothing else |
| iref | input | a 10 nA reference current sunk into the IP from your own rail |
| fcode0-fcode5 | input | frequency code, CMOS levels, static; fcode0 is the LSB |
| qcode0-qcode2 | input | Q code, CMOS levels, static; qcode0 is the LSB |

The 2 pF on out is part of the loop: it holds the second resonance down. At tt_27C and the nominal codes that resonance, at 4.6 kHz, stands only 3.8 dB below the centre with 1 pF, and with the wire's 30 fF alone it rises 0.8 dB above the centre, at 5.2 kHz (ac bench run by hand on 3bf09bb with the load changed; 7.0 dB below with 2 pF).

After the supply comes up, the power-up hold keeps every bulk and every OTA output on vcm until vb and vcm have settled, then releases the channel. The OTAs run through the hold, so nothing in the loop has to start at the release. Leave inp on vcm through the source until then. Set the codes with the supply (they may rise with it), and do not change them while you listen: a code step moves the OTAs' operating point and the channel settles again.

The start-up figures hold for a supply that ramps from 0 V with the channel discharged. Ramps of 1 to 10 ms are the sign-off rows' own; ramps of 100 and 300 ms at tt_27C leave out 0.003 and 0.121 % off, and ramps of 30 and 300 ms at ss_0C 0.044 % off, 1 s after the ramp's end (startup deck run by hand on 3bf09bb's netlists, transistors: extracted lead core, other blocks schematic). A return of the supply after a short power-down fails the 1 % row: at ss_0C, with the supply taken from its operating point to 0 V for 5 or 20 ms and back in 1 ms, out is 6.6 and 6.8 % off 1 s later (same decks), because the bulks keep their charge through the power-down and the hold releases about 3 ms after the supply returns. How long a power-down must last before the start-up figures hold again is not measured.

## Choosing the codes

The nominal codes are fcode 13 and qcode 5.

**Frequency code.** Every OTA current is proportional to (6 + fcode), so the centre moves in steps of 1/(6 + fcode): about 5 % a step near the nominal code.
At tt_27C the centre is (`make curves` on a06e1c2, tt_27C, transistors: extracted lead core, other blocks schematic; on 3bf09bb fcode 13 reads 206.5 Hz in the sign-off run, and the table was not re-made):

| fcode | 0 | 13 | 31 | 63 |
|---|---|---|---|---|
| f0 (Hz) | 69.5 | 202.7 | 372.1 | 649.2 |
| Q (ac) | 3.24 | 3.14 | 3.04 | 2.89 |
| centre gain (dB) | 6.99 | 6.68 | 6.39 | 5.97 |

The centre at a given code moves with the process, the supply and the temperature, by about -23 % at ss_0C and +15 % at ff_70C at fcode 13 (ac bench in the sign-off run below). Trim it on each die: step fcode and keep the code whose centre lies nearest 200 Hz, as the ftrim bench does. That lands within 192-208 Hz at the temperature and supply where you trim. The centre then moves with both: at tt_27C and fcode 13 it reads 197.2 Hz at 0.63 V and 214.0 Hz at 0.77 V, and a slow die trimmed at 27 C and 0.70 V (fcode 16, 203.1 Hz) reads 179.8 Hz at 0 C and 0.63 V, below 192 Hz (ac and ftrim benches on 3bf09bb, transistors: extracted lead core, other blocks schematic). Trim again where you need 4 % over the whole ranges.
The highest code reaches at least 400 Hz and the lowest at most 100 Hz at every corner and at both ends of the temperature range (rows f_high_reach and f_low_reach).

**Q code.** qcode sets the gain OTA's current on the bank's ladder, so Q follows the ratio of two currents from one bank. At tt_27C and fcode 13 (same run):

| qcode | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Q (ac) | 1.55 | 1.77 | 2.06 | 2.36 | 2.69 | 3.14 | 3.77 | 4.53 |
| centre gain (dB) | -0.37 | 0.97 | 2.47 | 3.87 | 5.17 | 6.68 | 8.47 | 10.26 |
| f0 (Hz) | 205.5 | 204.8 | 204.1 | 203.6 | 203.1 | 202.7 | 202.3 | 202.0 |

Q at qcode 5 reads 2.45 at ss_0C and 2.98 at ff_70C (sign-off run on 3bf09bb), because the MI-OTAs' gain, which takes its share off the loop gain, is lowest at ss_0C. If your application needs Q within a tighter window on each die, trim qcode after fcode.
The highest Q code is held below Q 9 over mismatch (rows q_mismatch and q_top_fcode_ends).


## Results

Every figure below is from `signoff run signoff/ostap.toml` and `signoff run signoff/allpass_inv.toml` on commit 3bf09bb.
The lead all-pass section is the extracted layout in every channel bench; every other block is the schematic with estimated wire loads and well junctions, so signoff labels the channel's rows "schematic". The model rows compare the Python model with those transistors.
"worst" is the figure nearest its limit, at the corner named; "range" is the least and the greatest over tt_27C, ss_0C and ff_70C (and the row's extra conditions).

| row | specification | worst | where | range | source | status |
|---|---|---|---|---|---|---|
| f0_typical | 192-208 Hz, nominal codes, tt only | 206.5 Hz | tt_27C | | transistors | met |
| f0_trimmed | 192-208 Hz at the nearest code | 196.5 Hz | tt_27C | 196.5 to 202.1 | transistors | met |
| f_low_reach | at most 100 Hz at fcode 0, 0 and 70 C | 86.9 Hz | ff_70C, 0 C | 57.9 to 86.9 | transistors | met |
| f_high_reach | at least 400 Hz at fcode 63, 0 and 70 C | 451.1 Hz | ss_0C, 0 C | 451.1 to 800.5 | transistors | met |
| q_nominal | 2.4-3.6 | 2.45 | ss_0C | 2.45 to 3.14 | transistors | met |
| q_mismatch | at most 9 at the top Q code, 40 samples at ss_0C and ff_70C | 5.34 | ff_70C | 1.74 to 5.34, all 80 measured | transistors | met |
| decay_40db | at most 150 ms, as above | 34.7 ms | ss_0C | 15.6 to 34.7 | transistors | met |
| thd | at most 1 % at 20 mVpp | 0.590 % | ss_0C | 0.124 to 0.590 | transistors | met |
| noise | at most 120 uVrms | 85.1 uVrms | ff_70C | 81.4 to 85.1 | transistors | met |
| power | at most 0.6 uW, tt only | 0.456 uW | tt_27C | | transistors | met |
| startup | at most 1 % at 1 s | 0.051 % | ss_0C | 0.003 to 0.051 | transistors | met |
| tone_gain | at most 1 dB | 0.090 dB | ss_0C | 0.012 to 0.090 | transistors | met |
| stability | at least 60 degrees | 62.4 degrees | ff_70C | 62.4 to 67.6 | transistors | met |
| model_f0 | at most 3 % | 0.135 % | ss_0C | 0.037 to 0.135 | model against transistors | met |
| allpass_flat | at most 0.5 dB, the drawn lead section alone | 1.40 dB | ff_70C | 1.24 to 1.40 | extracted lead core, schematic bias cells | missed |
| noise_stretch | at most 80 uVrms (stretch) | 85.1 uVrms | ff_70C | 81.4 to 85.1 | transistors | missed |
| thd_stretch | at most 0.5 % at 40 mVpp (stretch) | 1.33 % | ss_0C | 0.14 to 1.33 | transistors | missed |
| q_top_fcode_ends | at most 9 at the top Q code, fcode 0 and 63 (own row) | 4.60 | tt_27C, fcode 0 | 2.08 to 4.60 | transistors | met |
| startup_tone | at most 1 dB, tone 1 s after the ramp (own row) | 0.156 dB | ss_0C | 0.012 to 0.156 | transistors | met |
| startup_slow_ramp | at most 1 %, 10 ms ramp, fcode 63 (own row) | 0.273 % | ss_0C | 0.002 to 0.273 | transistors | met |
| startup_fast_ramp_top | at most 1 %, 1 ms ramp, fcode 63 (own row) | 0.266 % | ss_0C | 0.012 to 0.266 | transistors | met |
| startup_cold_hv | at most 1 %, 1 ms ramp at 0 C and 0.77 V, fcode 0, 13 and 63 (own row) | 0.351 % | ss_0C, fcode 13, 0 C, 0.77 V | 0.011 to 0.351 | transistors | met |
| startup_low_code | at most 1 %, 1 ms ramp, fcode 0 (own row) | 0.083 % | ss_0C | 0.002 to 0.083 | transistors | met |
| stopband | at least 12 dB below the centre, 1-20 kHz (own row) | 5.78 dB | ff_70C | 5.78 to 7.42 | transistors | missed |
| q_nominal_mismatch | 2.4-3.6, 40 samples at tt_27C (own row) | 3.39 | tt_27C | 2.63 to 3.39, all 40 within | transistors | met |
| model_q | 2.4-3.6, the model at the nominal codes (own row) | 2.49 | ss_0C | 2.49 to 3.10 | model | met |

The drawn core has zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against the schematic, and 121 960 um2 (signoff run signoff/allpass_inv.toml on 3bf09bb).
The skewed sf and fs corners are not covered, and at fs and 70 C the channel fails as a band-pass: its centre gain is -8.7 to -11.7 dB from 0.77 to 0.63 V and its response has no -3 dB band between 20 Hz and 30 kHz (ac bench at an fs, 70 C corner on 3bf09bb).
The channel is not signed off: `signoff run` ends in SIGNOFF OPEN, and every row that is missed is listed with its reason, its attempts and its best figure in `signoff/pending`.

- **stopband** misses at every corner: the channel has a second resonance near 2 to 3 kHz, 5.8 to 7.4 dB below the centre peak, where the two all-pass sections lag their ideal phase. The ideal floor of the topology is 2Q, 15.6 dB. A 4 pF capacitor on out met the row but cost the start-up at the top code (design notes). In a heart and breath channel followed by a decimating converter, filter the band above 1 kHz again before sampling.
- **allpass_flat** misses: the lead section's gain varies by 1.2 to 1.4 dB from a tenth to ten times its 90-degree frequency, from the integrator's finite gain below and the followers' and integrators' excess phase above.

## Curves

The curves are made by `make curves` at tt_27C without mismatch (transistors, extracted lead core, other blocks schematic); each names its run in its title. They were made on a06e1c2 and not re-made for 3bf09bb, whose OTAs run through the power-up hold and whose centre at fcode 13 lies 1.9 % higher.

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

`model/` describes the channel as the nodal equations of its six MI-OTAs, vcm's output admittance and noise, and the capacitors, with every parameter measured by block decks of the real cells at the corner (`doc/model.md`).
Its centre agrees with the transistors' within 0.037 to 0.135 % over tt_27C, ss_0C and ff_70C, and its Q reads 2.49 to 3.10 against the transistors' 2.45 to 3.14 (model bench in the sign-off run above).
The planted divider-capacitor fault moves the model with the transistors: with one MI-OTA divider capacitor at half its area, the model's Q at tt_27C falls to 1.56 and the transistors' to 1.55 (model bench at tt_27C on a copy of b246f83 with the fault's patch); in CI the fault `ota_divider_cap_model` fails the row model_q.

## The stretch rows

**Noise, 80 uVrms.** The transistors give 81.4 to 85.1 uVrms over tt_27C, ss_0C and ff_70C, the most at ff_70C (sign-off run above). vcm's own noise reaches the two sides of each bulk unequally, because the divider capacitors of DC inputs return to vss (bias_ref alone gives about 31 uVrms at tt_27C, noise bench on the design of b246f83).
At ff_70C each of the six OTAs gives 27 to 39 uVrms alone and bias_ref's vcm 13 uVrms, so no single source dominates (`make stretch` on b246f83, model).
The model shows a way: the OTAs at the currents of fcode 24 (1.55 times), every all-pass capacitor 1.58 times larger so that the centre stays, and the gain OTA's current 1.043 times higher to restore Q, give 68.7 uVrms at ff_70C against 84.9 uVrms now (same run). That costs about 1.5 times the power, more than the 0.6 uW row allows with today's 0.450 uW, and two all-pass arrays of about 21 units instead of 13. It is not built.
**THD, 0.5 % at 40 mVpp.** The model is linear and shows no way to it. The transistors give 0.14 to 1.33 % over the three corners, the most at ss_0C (sign-off run above), where the pfet output stacks have 163 mV above vcm (`stage_room_ss` in `signoff/pending`).

## What changed from the original design, and why

OSTAP starts from the high-Q band-pass filter of Khateb, Kumngern and Kulej, "0.5-V Nano-Power Voltage-Mode First-Order Universal Filter Based on Multiple-Input OTA" (Section III, "Application examples", Fig. 4), which cascades an inverting and a non-inverting first-order all-pass section of MI-OTAs and closes the loop with an amplifier made of an OTA and a resistor.
The paper's circuit runs at 0.5 V in a 0.18 um process, with 50 pF capacitors, 10 nA setting currents and a 35.3 MOhm resistor (Section IV).

| change | why |
|---|---|
| SKY130 at 0.63-0.77 V, 0-70 C, with pfet_01v8_lvt bulk-driven pairs | the product's supply and process; the low-Vt pfet is the device whose bulk range and subthreshold slope suit a 0.63 V supply |
| the loop resistor is an OTA with both minus inputs on out (R1 = 1/(2 gm)) | a 10 MOhm resistor is far too large to draw, and the gain-to-resistor ratio that sets Q must track over corners, which two matched OTAs do and a resistor does not |
| every OTA current scaled by (6 + fcode) from one bank | the centre is tuned by one 6-bit code, and all poles (followers, loop resistor) scale with it, so Q stays put across the codes |
| a Q code on the gain OTA's current | Q is set by the ratio of two currents from one bank, in eight steps, so it can be trimmed after the die is made |
| the power-up hold (pu) with a ramp-end detector | the bulks hang on pseudo-resistors of 19 GOhm (ff_70C) to 6.7 TOhm (ss_0C), whose time constants range from milliseconds to hours; the hold parks each bulk and each OTA output on vcm until the supply has settled, so the channel starts at its operating point instead of waiting for them; the OTAs run through the hold, because at 0 C a glitch at their start reached the bulks and stayed there, and vcm's follower runs at sixteen times its current during the hold to take their currents |
| a replica loop for the pairs' gate bias vb, and vcm made inside | the bulk-driven pair needs its gates and common source set relative to vcm at every corner, from the IP's own supply and iref |
| capacitive bulk dividers with pseudo-resistors, triode degeneration and self-cascode mirrors | the dividers set each input's weight and the linear range; the degeneration widens the input range for the 20 mVpp row; the self-cascodes raise the OTA gain without stacking devices at 0.63 V |
| divider capacitors of DC inputs on vss where the bulk also carries a signal, with a pin per pseudo-resistor | vcm's follower has tens of megohms at the band; fed through those capacitors it carried the section's input at -13 dB and added loop gain and distortion (now -34 dB) |
| a follower cell with mirror gain 3 | the followers drive 2 to 3 pF of divider inputs; three times the gm for 9/5 of the current widens their band, and their pfet mirrors keep mi_ota's length for gain |
| the fixes made for the corners, mismatch and the drawn core | a pair four times wider at a quarter of the replica's density (offset sigma halved), longer mirror bottoms for room at fcode 63, vcm placed on the nfet mirrors' Vgs, the vb loop's compensation, the ramp-end hold and the hold-time divider that sets vcm before the release, the vb loop's output stage at four times its current for the pairs' four-finger gates, and the all-pass capacitor at 13 units with the nominal code now at fcode 13, which takes the drawn section's extracted MIM overlap into the top code's reach |

## What is not done

These are listed in `signoff/pending` with their figures and runs, and printed by every CI run:
- the rows stopband and allpass_flat above;
- the MI-OTA's DC gain is 32 to 39 dB, below the plan's 45 dB, and Q spreads by plus or minus 12 % over the corners, more than the plan's 8 % (`ota_gain`); at ss_0C the pfet output tops keep 60 to 86 mV at the peaks of the 20 mVpp tone, under 4 UT (`stage_room_ss`);
- the hold's wait after the ramp follows the frequency code, because its timer is mirrored from the code current; the start-up rows are held at fcode 0, 13 and 63, and at fcode 12 on slow transistors with the MIM low, and the codes between them are not run (`hold_wait_follows_code`);
- every bulk sits 24 to 42 mV below its divider value because of the wells' and the pseudo-resistors' junctions (`bulk_junction_load`); the string that makes vcm loads nb at ff_70C (`vcm_string_load`); the earlier pair arrays' failure was not reproduced (`pair_array`).
Only the lead all-pass section is drawn. The lag section, the gain and loop-resistor OTAs and the bias cells are simulated as schematics with estimated wire loads.
