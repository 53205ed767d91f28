# Design notes

Each entry records a design failure met while building OSTAP, its cause and the fix that was made.
Figures name the run that produced them and whether they come from the schematic, an extracted layout or the model.

## The transient fallback would not switch off

The first sign-off configuration gave the operating-point fallback a zero total time (`optran 1 1 1 100n 0 0`).
ngspice 45 rejects that line ("Optran step size larger than final time") and signoff voided every run.
ngspice turns the fallback off only when its step is zero, so the configuration now carries `optran 1 1 1 0 0 0`.
The deck `tests/cases/no_op.sp`, whose operating point converges only through the fallback, fails under that setting (pytest `tests/test_no_op.py`).

## Bank ratios set by gate length

The first bank made its quarter-current outputs by a four times longer gate. In subthreshold that gave 1/2.96, not 1/4.
Every ratio in `bias_bank` is now a finger count at one finger geometry (nfet_01v8_lvt W 1.5 um, L 4 um).

## Gain-to-resistor ratio drifting over corners

With the gain OTA's current turned around through a pfet and the loop-resistor OTA on a DAC of its own, the ratio ib_gain/ib_res read 1.38, 1.64 and 2.02 at ss_0C, tt_27C and ff_70C (bank bench, schematic).
The cause is the mirrors' drain-voltage sensitivity (about 26 %/V, the same at L 4 and L 8) acting on unequal drain voltages.
ib_res, ib_gain and ib_ref now mirror from one master diode, so the error cancels in the ratio: 1.508, 1.511 and 1.513 (bank bench, schematic, nominal codes).

## Turnaround diode without headroom

The pfet turnaround to the master line had 41 mV of source-drain voltage at ff_70C, and ib_res at fcode 0 was 1.8 times off.
The turnaround pfet is now W/L 0.5 and the master line is on nfet_01v8. A regular-threshold pfet there left no headroom and was dropped.

## vb from a diode-connected replica

The pair needs vb of about 56 mV at ss_0C (16 nA) and 10 mV at fcode 63, which a diode-connected replica fed by a current sink cannot reach.
bias_ref now holds the replica's source on vcm with a two-stage loop whose common-source nfet_01v8 output pulls vb towards ground.

## vcm from the divider alone

The seven-diode divider carries only picoamperes at ss_0C, and vcm was still at 0.06 V 100 ms after the supply ramp (ref bench, schematic).
An nfet-input follower now drives vcm and its 3 pF decoupling capacitor.

## Bias reference at fcode 0 and ff_70C

With ib at 1.1 nA the lvt pfet mirrors had only 65 mV of source-gate voltage and the lvt output nfet did not turn off, so vcm rose to 0.53 V and vb stuck at 0.57 V.
The mirrors are now pfets of W/L 0.02 to 0.125, and the output stage is on nfet_01v8.

## Replica scaled by width

Replicas narrower than the pair (W 3.3 to 8 um) gave forward-bias offsets of 33 to 40 mV that did not move steadily with W, because those widths fall in other model bins than the pair's.
The replica is now the pair's own geometry (W 10 um, L 0.5 um) at I_f/2.

## Operating point at ss_0C

With reltol tightened to 1e-4, Newton, gmin stepping and source stepping all failed on the channel at ss_0C, where each bulk hangs on about 10 TOhm.
ngspice's default reltol of 1e-3 converges there, while gmin stays at 1e-15 and abstol at 1e-15 A, so the configuration no longer tightens reltol.
The bench's reference source also gets a diode to its own rail: without it, Newton drove iref to 11 V in early iterations, and even tt_27C failed after small changes to the bank.
With both, the ac bench converges at tt_27C, ss_0C and ff_70C (`signoff sim signoff/ostap.toml ac`, schematic).

## Bulks off their divider value

The first MI-OTA carried the deep n-well junction model (ps2dn) on each bulk, because the kit's combined model set has no n-well junction.
It leaks about 12 pA at ff_70C and held every bulk 42-52 mV below its divider value at 27 C and up to 146 mV at 70 C (ac bench, schematic).
The n-well to substrate junction (ps2nw) is now read from the kit's ngspice parasitics and leaks 0.24 pA at 70 C, and the bulks sit 7 mV (tt_27C) and 11 mV (ff_70C) from their divider value.
At ss_0C they still read about 44 mV off. There the pseudo-resistors are about 10 TOhm, and ngspice's gmin of 1e-15 S across the twenty junctions on each bulk is a comparable load, so this figure is the simulator's and not the circuit's.

## Degeneration gated from vb

With the triode degeneration devices gated from vb, as in F. Khateb, M. Kumngern and T. Kulej, "0.5-V Nano-Power Voltage-Mode First-Order Universal Filter Based on Multiple-Input OTA" (Section II, Fig. 1), their conductance at zero drain-source voltage was 208 nS against the pair's 530 nS source conductance, and gm per input was 13.5 nS at 16 nA instead of about 44 nS (ota bench, tt_27C, schematic).
Their gates now sit on vss, which gives 41 to 43 nS.

## Pair drain without headroom at 0.63 V

With vcm at 0.58 of the supply, the pair's drain had 32 mV at ss_0C, the pfet mirror gate sat at 50 mV and the follower's output was 137 mV off vcm (ota bench, schematic).
vcm is now 5/7 of the supply, and the pfet mirror bottoms are wider, so the pair keeps 125 mV and the mirror gate 0.143 V at ss_0C.

## Hold switches

An nfet clamp driven from pu has only 0.18 V of gate drive at ss_0C and did not clamp. The clamps are now pfets driven by a local inverter, with a source-gate voltage of vcm.
A W 1/L 0.35 clamp held off still conducted about 15 pS into its bulk, far more than the pseudo-resistors, and the follower sat 67 mV off vcm. The bulk clamps are now W 0.42/L 4, and the output clamp has L 1 because at L 0.35 its leakage cut A at ff_70C to 16 dB.
A series pfet in the supply leaked 150 nA at ff_70C while off, and at ss_0C a pull-up alone fought the bank's sink. The tails are now turned off by a series nfet at the ibias pin together with a pull-up on their gate.

## Pseudo-resistors missing from the netlist

xschem silently left out the pseudo_res instances because the project's symbol was not on the kit's library path, and a nested copy of the subcircuit then made signoff supply an empty one. The symbol is embedded in `mi_ota.sch` as a primitive, and pseudo_res is its own listed cell.

## Kit diode called as a subcircuit

signoff writes every device whose model name starts with the kit's prefix as a subcircuit call, so the plain n-well junction diode failed with an unknown subcircuit. `spice/well_junction.spice` wraps it in a subcircuit of the same name.

## Bias reference after raising vcm

After vcm moved to 5/7 of the supply, the bias reference's lvt pfet loads had a source-gate voltage of 0.53 V at ss_0C, its input node sat at 0.10 V and the bank's ib_ref output went into triode, which gave vcm 0.395 V with the replica 64 mV off.
The input diode is now W/L 1, the loads W/L 0.125 and the loop's input pairs W 1/L 8.
At ff_70C the loop's regular-threshold nfet output could not turn off and vb stuck at 0.59 V. A pfet_01v8_lvt common-source output against an nfet sink now spans 0.10 to 0.67 V.

## Power-up hold released during the ramp

The hold logic on regular-threshold devices left pu low during the supply ramp at ff_70C, and the timer, gated from ib, tripped in the first 2 ms.
All hold logic is now on lvt devices, the timer node starts at vdd through its capacitor and is discharged by a mirrored sink, and the first inverter has a strong nfet and a weak pfet, because below 0.2 V of supply the lvt pfet leaks about thirty times more than the nfet.
The release time still scales with the frequency code (ref bench: 12.6 ms at the nominal code, 42.9 ms at fcode 0 and 4.6 ms at fcode 63 after a 1 ms ramp at tt_27C). A ramp-end detector would remove that and is not built yet.

## Mismatch samples that do not ring

With a W 10/L 0.5 pair and W 5/L 4 mirror bottoms, 14 of 40 mismatch samples of the impulse bench at tt_27C did not ring at all (schematic).
In sample 3 the second integrator node sat 158 mV above vcm, which leaves its pfet output stack no room, because the sections pass their OTAs' offsets at unity gain and vcm at 5/7 of the supply leaves only about 0.2 V above the outputs.
The follower's offset sigma was 73 mV (ota bench, 40 samples). The pair's threshold reaches the input about thirteen times, because at DC the bulk followed only 0.29 of the input: the forward-biased source junctions and the off clamp loaded the pseudo-resistors.
The pair is now a 2 x 2 array of the W 10/L 0.5 unit on each side, the mirror bottoms are larger, and the pseudo-resistors are four times wider. The offset sigma fell to 32 mV at tt_27C, and 35, 38 and 19 of 40 impulse samples ring and decay at tt_27C, ss_0C and ff_70C.
A longer pair device was tried first and dropped, because at W/L 20 and L 2.5 it carries 3.7 times less current than at L 0.5 for the same source-gate voltage, and the replica in bias_ref would no longer match it.
A pfet pseudo-resistor in the bulk's own well held the bulks within 0.03 mV, but its resistance moved 50 000 times from ss_0C to ff_70C and fell to 0.17 GOhm at ff_70C, where ac q dropped to 0.98 and noise rose to 141 uVrms. It was dropped.
Pair arrays of 3 x 3 and 4 x 4 made the operating point fail at ss_0C and lowered q at ff_70C to 2.1-2.3. The cause is not found yet.

## Impulse fit on the slow tails

Fitting the ringing peaks down to 60 dB below the first one failed many samples at ff_70C (R² 0.967 to 0.98), because the bulk dividers' slow tails reach that level.
The fit now covers the first 40 dB, which is the decay the t40 row defines, and the record is sized from the sample's own centre (30 periods, a pulse of a tenth of a period), so that fcode 0 also gets enough peaks.

## Replica that no longer matched the pair

When the pair became a 2 x 2 array, each string of two W 10/L 0.5 units in series carried 24 % less current than the single-unit replica in bias_ref at the same source-gate voltage, so the pair's sources sat higher above vcm than the replica's.
The extra forward bias fed the bulks more junction current, and out was still 1.048 % from its operating point 1 s after the ramp at tt_27C (signoff run of 59558d5, schematic).
The replica is now one string of the array, two units in series at the string's current. The pair's source now sits on vcm (0.7, 0.4 and -0.7 mV from it at ss_0C, tt_27C and ff_70C, ref bench on 556fe6f), and out is within 0.74 % of its operating point 1 s after the ramp at tt_27C (signoff run of 556fe6f, schematic).

## Top frequency code at ss_0C

At fcode 63, 0 C and 0.63 V each OTA runs at about 52 nA, and its local W 20/L 20 diode needed 0.58 V, which left the bank's output at 52 mV and the tails at 44 nA instead of 52 nA. The pfet mirror gate sat at 88 mV, so the output stage had no room either.
The local diode and the tails are now W 40/L 10 with the same area, which lifts the bank's output to 0.12 V and the tail current to 48 nA, but the pfet mirror gate stays near 84 mV, and the centre at fcode 63 still compresses at ss_0C and 0 C.


## P-diffusion too far from its taps

The first drawing of the core made each output mirror top (W 160/L 8) of four fingers 40 um wide.
Magic's full rules then reported LU.3 (p-diffusion more than 15 um from an n-tap) at four places (signoff run signoff/allpass_inv.toml --only drc, on the first drawing).
Each top is now two units of four 20 um fingers, placed crossed over two rows (A B, then B A), which passes.

## Metal3 beside the MIM capacitors

Unrelated metal3 must keep 1.34 um from a MIM capacitor (capm.11). The via stack under each top-plate tab and the routing tracks above a row of capacitors were 0.8 to 1.0 um away (Magic DRC in make layout, 352 errors on the first drawing).
The stack now lands 1.44 um below the plate, and each capacitor row keeps its tracks 1.44 um away.

## The extracted core lowers the centre

With the drawn core in the channel, f0 at tt_27C fell from 200.3 Hz to 194.5 Hz and Q rose from 2.99 to 3.08. At ss_0C f0 went from 141.9 to 138.2 Hz (Q 2.78 to 2.85), at ff_70C from 230.3 to 222.7 Hz (Q 2.63 to 2.70).
These are signoff sim ac at each corner on commit 0061e25 (schematic) against the same runs on commit c52ac4f with allpass_inv's layout key in signoff/ostap.toml (extracted core).
The lead section's own 90-degree frequency fell 5.1 %, from 191.2 Hz to 181.5 Hz (apcore at tt_27C, schematic core on commit 0061e25 against the extracted core on c52ac4f).
Most of it is the extraction of the MIM capacitors. Magic adds the metal4-over-metal3 overlap (84 aF/um², 90 fF on a 32 um unit) in parallel to every MIM device, although the kit's MIM model already holds the whole capacitance between the plates. That puts 4.3 % more on x (1.35 pF over the 15 units, of the 1.56 pF that x has to vss) and on every divider capacitor.
The bulks themselves carry 43 to 47 fF to vss (well and wiring), and 2 to 4 fF to the other bulk and to the hold line.
No layout change removes the overlap term. f0_typical still holds, and ftrim picks fcode 16 at tt_27C for 202.7 Hz on the extracted core (signoff sim ftrim on c52ac4f with the layout key).

## The lead section is not flat

The apcore bench gives a gain spread of 3.46, 3.82 and 2.91 dB at tt_27C, ss_0C and ff_70C, against the specification's 0.5 dB (signoff run signoff/allpass_inv.toml on commit c52ac4f, extracted core with schematic bias cells).
The gain peaks by 1.8 to 2.6 dB just below the section's 90-degree frequency and falls by 1.2 to 1.3 dB at ten times that frequency.
The peak comes from vcm. The unused MI-OTA inputs of both sections and of the loop-resistor OTA hang their divider capacitors on vcm, whose driver in bias_ref has tens of megohms at 200 Hz. vcm then carries the section's input at -15.6 dB at f90 (tt_27C, schematic core, a diagnostic copy of apcore on commit 0061e25).
With vcm held by a large capacitor in that copy, the spread falls from 3.26 to 2.19 dB and f90 rises from 191 Hz to 218 Hz. What remains is the follower's roll-off.
Both causes lie outside the layout, in bias_ref's vcm driver and in the follower's bandwidth, so the row stays open.
## Power-up hold released during a slow ramp

The timer of the hold discharged its 5 pF capacitor with a sink mirrored from ib_ref, so it raced the supply slope with a current that follows the frequency code.
At fcode 63 pu fell at 7.4 ms of a 10 ms ramp at ff_70C (ref bench with its ports brought up to date, on the circuit of 13caa73, schematic), and after a 1 ms ramp the release ran from 4.6 ms at fcode 63 to 42.9 ms at fcode 0 at tt_27C.
The ref bench also fed ib from an ideal source that rose with the supply, which hid part of the race: with ib from an nfet mirror on the bench's own rail, as the bank gives it, pu fell at 9.0 ms of the 10 ms ramp at tt_27C as well (same bench, circuit of 13caa73).
A ramp-end detector now gates the timer. CD (5 pF from vdd) drives its current C dV/dt into the nfet diode MD, and MDM copies it eight times into node x against MPX, a pull-up of about ib/38 to ib/17. While the supply rises, x stays low, MNS keeps the timer sink MNC off and por rides vdd on CP. When the ramp ends, MD's current decays as C nUT/t, x rises, MNS connects MNC (now I_f/32) and por trips the inverters.
pu now never falls during a ramp, at any code or corner, and it releases 1.7 to 8.1 ms after the end of a 10 ms ramp at fcode 63 (ref and startup benches on 42eb0e1, schematic).
The release times in milliseconds from the start of the ramp are (ref bench on 42eb0e1, schematic):

| ramp | fcode | tt_27C | ss_0C | ff_70C |
|---|---|---|---|---|
| 1 ms | 0 | 39.2 | 69.7 | 22.0 |
| 1 ms | 15 | 12.5 | 21.3 | 7.9 |
| 1 ms | 63 | 5.0 | 8.0 | 3.5 |
| 10 ms | 0 | 47.8 | 78.2 | 30.2 |
| 10 ms | 15 | 21.0 | 29.7 | 16.3 |
| 10 ms | 63 | 13.5 | 16.5 | 11.9 |

The wait after the ramp still scales with the bias current (20 to 69 ms at fcode 0), and that is intended, because vcm and vb slew at currents that scale with the code. At release they are within 1.7 mV of their final values at every code and corner (ref bench on 42eb0e1).
In the channel, out is within 0.75, 0.30 and 0.005 % of its operating point 1 s after a 1 ms ramp at fcode 15, and within 0.43, 0.67 and 0.017 % 1 s after a 10 ms ramp at fcode 63, at tt_27C, ss_0C and ff_70C (startup bench on 42eb0e1, schematic).
With MDM at three copies pu fell during the 10 ms ramp at ff, 70 C and 0.63 V, with five it held, so eight leaves a margin of about two against the mismatch of the two mirrors (ref bench, edited netlist).
A 1 pF CP, tried to shorten the wait, let por fall at 0.12 V of supply at ff_70C, where x sits half-way and MNS conducts, and the hold latched released. CP stays at 5 pF.

## vb loop short of phase margin

With the bias loops broken at their own ports, the vb replica loop had 61.05, 62.84 and 60.43 degrees at tt_27C, ss_0C and ff_70C (stab bench on 13caa73, schematic).
The output stage at I_f/8 put the vb pole, loaded by every pair gate of the channel, near twice the 1.8 kHz crossing, and the Miller capacitor's right-half-plane zero gm/CC sat near 9 kHz.
Doubling CC alone gave 66 to 67 degrees and doubling the stage current alone 71 to 73 degrees (stab bench, edited netlist).
MN5 and MP9 now run at I_f/4 at the same current density and CC is 2 pF, which gives 75.4, 76.3 and 74.8 degrees at fcode 15 and 74.3 to 76.9 degrees at fcode 0 and 63 at ss_0C and ff_70C (stab bench on 42eb0e1, schematic). The extra 2.1 nA at fcode 15 leaves the power at 0.384 uW at tt_27C (power bench on 42eb0e1).
## Q collapse under mismatch from the loop nodes' offset

At the top Q code, 7 of 40 impulse samples at ff_70C were not measured and 8 more rang with Q below 2.3 (`signoff sim signoff/ostap.toml impulse --corner ff_70C --samples 40` on 13caa73, schematic).
The operating-point lines of `benches/bulk_op.inc` show the cause in every one of them: an integrator node sat 70 to 150 mV above vcm, and the top pfet of that OTA's output stack had 2 to 60 mV of source-drain voltage left, so the OTA's gain and the loop gain collapsed.
Every sample whose stacks all kept 80 mV or more rang with Q 3.4 to 4.7.
The integrator node carries about 1.5 times the MI-OTA offset, which was 31 mV (sigma) at ss_0C and 47 mV at ff_70C (ota bench with bias_ref, 40 samples), and vcm at 5/7 of the supply left only 0.18 to 0.22 V above it.
Two parts make the offset. The pair's threshold mismatch reaches the input about seven times. At 70 C the pair's source junction also loads the bulk: its conductance at zero bias is about that of the pseudo-resistors, so a source that mismatch moves by 20 mV moves its bulk by up to 28 mV.
The pair devices now have four fingers of the W 10/L 0.5 unit at the unit replica's current, so the pair runs at a quarter of the replica's density and its sources sit about 1.4 UT below the bulks, where the junction conductance is four times lower. The offset fell to 19.6 mV at ss_0C and 24.8 mV at ff_70C (ota bench, 40 samples).
vcm is now nb + 3/7 (vdd - nb), where nb is the gate of bias_ref's nfet diode, so it follows the nfet mirrors' Vgs: the pfet stacks gain room at tt and ff, and the pair keeps its room at ss.
With the wider mirrors below, all 40 samples at ff_70C ring and are measured, with Q 3.83 to 5.71 and t40 at most 34.6 ms (impulse bench, ff_70C, 40 samples, schematic, on the commit that follows 13caa73).

## Top frequency code at ss_0C, second attempt

At fcode 63, ss_0C and 0 C the pfet mirror gate pd sat at 86 mV and the pair had 56 mV, and f_high_reach read 340 Hz (frange bench, schematic).
The pfet mirror bottoms are now W 64/L 8 (W/L 8, the same area), which lifts pd to 153 mV there, and the nfet mirror bottoms W 40/L 8 (W/L 5), which lowers dp by 44 mV and gives the pair 98 mV. f_high_reach is 407.7 Hz at 0 C and 475 Hz at 70 C (frange, ss_0C, schematic), only just above 400 Hz.
Wider tails (W 80) moved it by 1 % only and were dropped.
Longer self-cascode tops (W 320/L 4 on the nfet mirrors) kept the gain but lowered the dp pole, and the channel's second resonance rose to 3 dB below the centre peak, which broke the impulse fit. The tops are W 160/L 2, which keeps the second resonance 7.4 dB below the peak at ff_70C (impulse deck swept to 50 kHz).
The MI-OTA gain fell to about 31.5 dB at ss_0C and 38.7 dB at ff_70C (ota bench, no mismatch), further from 45 dB, so the Q ladder's fixed part is now 118 of 132 fingers.

## Decay fit on short ringing

The peak fit needs five peaks within 40 dB, which a sample with Q below about 1.7 does not have, so low-Q samples went unmeasured.
A ringing with fewer than nine peaks now gets one damped sine fitted to the record from its second extreme, because the pulse's own feedthrough often makes the first. On the unmeasured samples of 13caa73 it reads Q 0.77 to 2.3 with R2 above 0.9995; the three whose OTA stack had collapsed (one latched at 26 Hz) still fail.
At ss_0C all 40 samples ring and are measured as well: Q 2.26 to 4.76 and t40 at most 45.4 ms (impulse bench, ss_0C, 40 samples, schematic, on f4f166d).
The own row q_nominal_mismatch is not met yet: ac q reads 2.75 to 3.95 over 40 samples at tt_27C, with 4 samples above 3.6 (ac bench, tt_27C, 40 samples, schematic). The nominal Q is set at 3.27 so that ss_0C keeps 2.52, and the gain's corner spread leaves the mismatch no room above.

## vcm as a signal ground, and the followers' bandwidth

The vcm follower in bias_ref ran at I_f/16, so its output impedance was 68 MOhm at the lead section's 90-degree frequency, and the divider capacitors of the unused MI-OTA inputs made vcm carry the section's input at -15.5 dB (apcore at tt_27C on the attempt's netlist against bias_ref of 9f79d41, schematic bias cells, extracted core).
The follower's tail is now I_f, with its mirror loads sixteen times wider at the same density. The input pair is W 4/L 2, which keeps the old current density and the old 8 um2 of gate on the divider tap. A pair sixteen times wider at L 8 loaded the tap with 1 pF, which the divider's picoamperes could not charge before the hold released: vcm was 64 mV low at release at fcode 63, ss_0C (ref bench, edited netlist).
The follower branches of the bank are twice as large (12 fixed units, every bit doubled), so each follower runs at twice the integrator's current.
The figures below are from apcore, ac, stab, noise and power on the attempt's netlist (extracted core, schematic bias cells and lag section).

| figure | tt_27C | ss_0C | ff_70C |
|---|---|---|---|
| vcm impedance at f90 (MOhm) | 4.2 | 5.8 | 3.6 |
| largest vcm share of the input, f90/10 to 10 f90 (dB) | -31.4 | -30.1 | -32.6 |
| flat_db (was 3.46, 3.83, 2.90) | 1.12 | 1.07 | 1.37 |
| gain at f90/10, f90, 10 f90 (dB) | -0.16, +0.54, +0.11 | -0.24, +0.45, -0.13 | -0.38, +0.42, +0.20 |
| pm_vcm_deg | 84.4 | 87.9 | 88.7 |
| stopband_db | 6.38 | 7.07 | 5.43 |
| f0_hz, q | 208.4, 2.33 | 148.0, 2.12 | 236.3, 2.20 |
| noise (uVrms) | 81.7 | 85.5 | 92.4 |

Power is 0.506 uW at tt_27C (was 0.384). Stability is at least 63.9 degrees at every corner, the loop resistor's loop being the weakest.
With vcm held by an ideal 1 F capacitor in a copy of the apcore deck, flat_db is 1.14 and 1.43 dB at tt_27C and ff_70C, so the new follower leaves nothing of the vcm fault.
In the channel, q fell from 3.08 to 2.33 at tt_27C because vcm's coupling had been adding loop gain, and f0 rose to 208.4 Hz. The Q ladder is not re-centred yet.

What still limits the section was found in copies of the apcore deck at tt_27C on the circuit of 9f79d41 with vcm held ideally and ideal sinks added to the follower currents.
flat_db is 2.44, 1.15, 1.00, 0.82 and 0.71 dB with one, two, three, six and ten times the follower current, so follower current alone cannot reach 0.5 dB. At ten times, the follower's transfer is within 0.3 dB and 6 degrees of unity up to 2 kHz.
The floor comes from the integrator. Its finite DC gain (about 40 dB, 35 dB at ff_70C) sets the gain below f90 to -0.17 dB (-0.38 dB at ff_70C), and its transfer lags the ideal integrator by 4 degrees at 500 Hz and 8 degrees at 1 kHz. That is a mirror pole near 7 kHz, which scales with the current as f90 does. The lag lifts the gain by +0.5 dB at about five times f90. The pfet output mirrors of mi_ota (MPA1/MPA2 and MPO1/MPO2, 1792 um2 of gate each) are the likely source.
The follower's divider weights differ by less than 1 % (0.462 on the x and in side against 0.458 on the fb side), which is worth 0.07 dB.
Three times the follower current would give about 0.63 uW at tt_27C, over the specification's 0.6 uW, so the follower runs at twice.
In the channel at tt_27C, the two sections lag their ideal phase by 20 degrees at 1 kHz, 40 degrees at 2 kHz and 90 degrees at 4.6 kHz, and the lag section's gain rises to +2 dB there. With the loop resistor's pole near 5 kHz this makes the second resonance, and holding vcm ideally changes it little.

The stronger vcm makes the start-up worse. out is 1.53 % from its operating point 1 s after a 1 ms ramp at tt_27C (startup on the attempt's netlist), against 0.75 % before. The lag section's follower bulks are 10 mV under their operating point at 1 s, where they were 1.6 mV above.
With the old vcm follower and the doubled follower current the error is 0.40 %, and with the vcm follower at I_f/4 it is 1.03 % (flat_db 1.32), so the error grows with the strength of vcm. The cause is not found yet.
At ss_0C and ff_70C out is within 0.59 % and 0.003 % (0.70 % and 0.02 % after a 10 ms ramp at fcode 63), so only tt_27C misses the specification's 1 % (startup on the attempt's netlist).

This attempt is not in the design. Its start-up miss at tt_27C, the Q that would have to be re-centred with it, and the 0.506 uW it draws were weighed against a flatness that still misses by a factor of two, and the attempt was set aside until the integrator's mirror pole and DC gain are mended (see `allpass_inv:spec:allpass_flat` in `signoff/pending`). The figures above are from the attempt's own netlist (branch not merged); the circuit that is signed off keeps the vcm follower at I_f/16 and the followers at the integrator's current.

## Rows lost when the re-sized MI-OTA met the drawn core

The re-sized MI-OTA, the ramp-end hold and the drawn lead core were each checked on their own, and then run together for the first time (signoff run signoff/ostap.toml on the design of acb6965, lead section extracted).
Three rows that the earlier design met are now just over their limits: thd 1.03 % at ss_0C (it was 0.93 %), startup 1.03 % at tt_27C (it was 0.75 %), and the own row startup_slow_ramp 1.28 % at ss_0C.
The slow-ramp miss has a found cause: vcm is now made from a string that hangs from nb and carries 0.28 pA at ss_0C, so at fcode 63 vcm is still far from its final value when the hold releases. With the 5/7 tap the row reads 0.37 %, but f_high_reach then falls from 394.9 Hz to 324 Hz.
The extracted core also lowers every centre by about 3 % (the MIM overlap that Magic adds), which took f_high_reach from 407.7 Hz on the schematic to 394.9 Hz.
The causes of the thd and startup misses are not found yet. All four rows stand in `signoff/pending` with these figures.

## Top frequency code at ss_0C, third attempt

With the drawn core, f_high_reach read 394.9 Hz at ss_0C and 0 C, because Magic's MIM overlap takes about 3 % off every centre (signoff run of f8ebdb0, extracted lead core).
The all-pass capacitor is now 13 units of 32 x 32 um instead of 14, in both sections, and the drawn core's array is a row of seven and a row of six (zero DRC errors, LVS match, `signoff run signoff/allpass_inv.toml` on e38070a).
Every centre rises by about 14/13, so the nominal frequency code moves from 15 to 14. At fcode 15 the 13-unit channel reads 209.5 Hz at tt_27C, above 208 Hz; at fcode 14 it reads 200.4 Hz.
At fcode 63, ss_0C and 0 C the centre rose only by 6.6 %, not 7.7 %, because the output stacks there still compress it, and f_high_reach is now 420.9 Hz.
At fcode 14 the OTAs run at 20/21 of their former current for the same centre, so their mirror poles sit nearer the centre, and Q rose to 3.49, 2.70 and 3.24 at tt_27C, ss_0C and ff_70C (ac at fcode 14 with the old ladder).
The gain OTA's fixed part is now 116 of the 132 fingers instead of 118, which puts Q back at 3.37, 2.60 and 3.13.
The rows at the three corners are below (signoff sim of ac, frange, ftrim, thd, noise, power, startup, impulse and stab on e38070a, no mismatch samples, extracted lead core and schematic blocks).

| row | tt_27C | ss_0C | ff_70C |
|---|---|---|---|
| f0_typical, f0_trimmed (Hz) | 200.4, 200.4 | 153.7, 198.1 | 233.4, 201.4 |
| f_low_reach at 0 and 70 C (Hz) | 67.9, 65.8 | 53.9, 54.8 | 80.4, 75.2 |
| f_high_reach at 0 and 70 C (Hz) | 613.3, 598.8 | 420.9, 491.0 | 743.6, 710.8 |
| q_nominal | 3.37 | 2.60 | 3.13 |
| thd (%) | 0.193 | 1.026 | 0.154 |
| noise (uVrms) | 74.5 | 77.8 | 88.5 |
| power (uW) | 0.370 | | |
| startup (%) | 1.140 | 0.643 | 0.002 |
| startup_slow_ramp (%) | 0.781 | 1.164 | 0.029 |
| stability (degrees) | 64.2 | 66.0 | 61.7 |
| stopband (dB) | 7.03 | 6.62 | 6.10 |
| q_top_fcode_ends, larger end | 5.51 | 4.62 | 5.17 |

f_high_reach is met. f_low_reach, noise and power keep wide margins. Noise rose by 3.6 % at ff_70C (85.4 to 88.5 uVrms), about the square root of 14/13 that kT/C gives.
The lower current costs the rows that the OTAs' poles limit. startup at tt_27C went from 1.027 % to 1.140 %, startup at ss_0C from 0.27 % to 0.64 %, and allpass_flat from 3.96 dB to 4.19 dB at ss_0C (apcore in `signoff run signoff/allpass_inv.toml` on e38070a). Those rows were already missed or stay met, and each is taken up below.
A smaller unit in a 2 x 7 array (31 x 31 um) was weighed and not taken, because it gives 6.6 % where 13 units give 7.7 %, and the nominal code would have moved the same.
With 40 mismatch samples at the top Q code, every sample rings and is measured: Q 2.47 to 4.61 and t40 at most 44.1 ms at ss_0C, Q 4.00 to 5.95 and t40 at most 36.6 ms at ff_70C (impulse bench on e38070a, extracted lead core).
At the nominal codes ac q spans 2.91 to 3.91 over 40 samples at tt_27C, with 7 samples above 3.6 and none below 2.4 (ac bench on e38070a), so q_nominal_mismatch is still missed.

## vcm short at release after a slow ramp: a code-independent hold

At fcode 63 and ss_0C the string that makes vcm carries about 0.28 pA, and after a 10 ms ramp its tap is still far below its final value when the hold releases.
A transient of the channel at ss_0C, fcode 63, 10 ms ramp on e38070a (startup deck run by hand, extracted lead core) shows vcm 105 mV short at the release (18.1 ms), 27 mV short at 30 ms and within 2.4 mV from 50 ms on. startup_slow_ramp reads 1.16 % there.
The first attempt made the hold's timer sink independent of the code. The bank got an output ib_hold from its input diode (one nfet_01v8_lvt at L 16), which replaced the timer sink MNC that bias_ref mirrored from nb.
At W 1.5 (0.26 nA) the wait after a 10 ms ramp at ss_0C was 13.5, 25.1 and 64.1 ms at fcode 63, 14 and 0, and vcm was still 56 mV short at fcode 63 (ref bench on the attempt's netlist). The wait still follows the code, because the ramp-end detector's pull-up MPX is mirrored from ib, so x rises later at low codes.
At W 0.42 (39 pA) the waits were 58.4, 69.8 and 108.3 ms and vcm was within 0.4 mV at release at every code (same bench). startup_slow_ramp then read 0.26 % at ss_0C, but startup rose from 0.64 % to 1.02 % at ss_0C and from 1.14 % to 1.69 % at tt_27C, and startup_slow_ramp at tt_27C rose from 0.78 % to 1.22 % (startup bench on the attempt's netlist).
A later release leaves the bulks less of the second to settle, so every wait that covers vcm at ss_0C costs the start-up rows at tt_27C. The attempt is not in the design.
Two ways of making the string itself faster were tried in copies of the startup deck. String devices of W 1/L 0.35 settled the tap within 15 ms at ss_0C and gave 0.19 %, but at ff_70C the short lvt pfets carried 74 nA instead of 5.8 nA and lifted nb by 80 mV. A 1 pF capacitor across each element (a compensated divider) left the tap 38 mV short at the end of the ramp, because the nodes' capacitance to vss is not small against it, and slowed the final settling.
A hold-time divider was tried next: a second string of seven pfet_01v8_lvt diodes of W 40/L 1 (ten times the current) from nb to vdd, switched on through a pfet at its top while n1 is low, with its tap joined to k3 by a pfet pass device until the release.
The tap is then right when the hold releases, and startup_slow_ramp read 0.36 % at ss_0C and 0.85 % at tt_27C. But startup at the nominal codes rose from 0.64 % to 1.11 % at ss_0C and from 1.14 % to 1.28 % at tt_27C (startup bench on the attempt's netlist, extracted lead core), so a met row would have been lost, and the divider is not in the design.
Both attempts show the same thing. out's error 1 s after the ramp comes from the bulks, which the hold leaves on vcm although their operating point lies 7 to 54 mV below it (the junction load in `bulk_junction_load`). At 1 s every bulk is still 3 to 14 mV above its operating point at tt_27C, and the two sides of the gain OTA and of the loop-resistor OTA differ by 4.0 and 4.9 mV (startup bench on e38070a), which is what moves out.
A vcm that is still short at release happens to start the bulks nearer their operating point, so every cure that makes vcm right at release costs the nominal start-up. The lever for both rows is the value at which the hold releases the bulks, or a smaller junction load on them, and neither is built yet.

Every start-up figure in this entry, and the conclusion above, was taken on the start-up bench before it was mended, when the loop nodes and bulks began at the fixture's nodeset values instead of 0 (see "The start-up bench started from the nodesets" below). On the mended bench the two attempts read as follows.
The hold-time divider, rebuilt in bias_ref (seven pfet_01v8_lvt W 40/L 1 diodes from nb, MHT at the top, MHP from its tap to k3), meets every start-up row: startup 0.305, 0.075 and 0.002 %, startup_slow_ramp 0.418, 0.159 and 0.028 %, startup_tone 0.002, 0.486 and 0.030 dB at tt_27C, ss_0C and ff_70C (signoff sim startup on 4d1b30b, extracted lead core, schematic blocks). It is now in the design.
Its top switch was first W 1/L 0.5. Off, at Vsg 0, that switch leaked 46 nA into the string at ff_70C and fcode 63 and lifted vcm by 15 mV (ref deck run by hand on the attempt's netlist). MHT is now W 0.42/L 4. At ff_70C and fcode 63 the reference then draws 97.0 nA against 96.6 nA without the divider, and vcm sits 0.16 mV higher (ref bench on 4d1b30b against a run by hand of the same deck on 9864052).
The rest of the channel did not move beyond this: f0 200.4, 153.7 and 233.5 Hz, q 3.365, 2.578 and 3.129 (q at ss_0C was 2.605; that 1 % fall is not traced yet), power 0.370 uW at tt_27C, and the vb and vcm loops' phase margins within 0.05 degrees of their former 64.2, 66.0, 61.7 and 81.8, 78.9, 84.3 degrees at tt_27C, ss_0C and ff_70C (signoff sim ac, power and stab on 4d1b30b against stab on 9864052 and ac on 07ff4e2, whose string timer leaves the signal path as it was; extracted lead core, schematic blocks).
The code-independent timer sink was re-measured on the ref bench only, with an ideal 10 nA reference feeding its input diode inside bias_ref. vcm is within 0.42 mV of its final value at release at every code, ramp and corner, but the waits grow to 39-73 ms at tt_27C and 26-44 ms at ff_70C (ref deck run by hand on 9864052 with the attempt's sink). It changes the ports of bias_bank and bias_ref and is not in the design.
A third attempt, a string timer, put a copy of the vcm string (MQ1-MQ7 into an nfet diode) in bias_ref and mirrored its current 114 times into a sink in series with MNC, so that the release waits for the string's own settling. vcm was within 0.65 mV at release at every code, ramp and corner, and the waits at ss_0C grew to 56-119 ms (ref bench on 07ff4e2). startup_slow_ramp fell to 0.46 % at ss_0C, but startup at ss_0C rose from 0.37 % to 1.115 % (signoff sim startup on 07ff4e2, extracted lead core, schematic blocks). After the longer hold every bulk sat 32 to 47 mV above its operating point at 1 s, and the two sides of the gain and loop-resistor OTAs differed by 4.1 and 5.0 mV. The string timer is not in the design.
The hold-time divider does not make vcm right at release everywhere. At ss_0C and fcode 63 vcm is still 47 mV short after a 1 ms ramp and 33 mV short after a 10 ms ramp. At ff_70C, where the divider's current (ten times the string's 6 nA) lifts nb during the hold, vcm is 23 to 33 mV above its final value at release, and at tt_27C and fcode 0 it is 7.8 mV above (ref bench on 4d1b30b). In the channel, at fcode 14 after a 1 ms ramp and at fcode 63 after a 10 ms ramp, out is still within 2.1 mV of its operating point at 1 s at every corner (startup on 4d1b30b); the other codes and ramps are not run in the channel. The wait after the ramp still follows the code (see `hold_wait_follows_code`).
Divider elements of W 10/L 0.5 bring vcm at ss_0C and fcode 63 to within 0.4 mV at release after a 1 ms ramp, but they leave it 21.7 mV high at tt_27C and fcode 0 (ref deck at fcode 63 and 0, 1 ms ramp, run by hand on the netlist of 4d1b30b with the elements changed), so they were not taken. What still limits the divider is that its current flows into nb; a divider whose bottom does not load nb is not built yet.

## THD at ss_0C and the room of the pfet tops

At ss_0C and the nominal codes the pfet self-cascode tops kept only 85 to 103 mV (thd bench on e38070a), about 4 UT at 0 C, so they were the suspect for the 1.026 % THD there.
With the tops at half their W/L (W 160/L 4 instead of W 320, one drawn unit each), the tops kept 99 to 122 mV and the bottoms 60 mV, and THD fell only to 1.012 %, while f_high_reach rose to 425.4 Hz (thd and frange at ss_0C on the attempt's drawn core, not committed).
The MI-OTA's gain fell with it, and ac q dropped to 2.28 at ss_0C (2.28 to 3.04 over the three corners), below the specification's 2.4. stopband rose only from 6.10 to 6.41 dB and allpass_flat fell from 4.19 to 4.04 dB (ac and apcore at the three corners on the same netlist).
The room of the pfet tops is therefore not the main cause of the THD miss, and the change is not in the design. The remaining suspects are the pair's bulk drive at the loop-resistor OTA and the nfet bottoms, which keep 53 mV at ss_0C.

## Start-up and the pseudo-resistors' resistance

Because out's error at 1 s follows the bulks' slow return from vcm to their operating point, a lower pseudo-resistance was tried, which shortens that return and shrinks the junction drop that the bulks must cover.
With the pseudo-resistor devices at W 3.36/L 4 (half the resistance), startup read 0.97 % at tt_27C but 1.41 % at ss_0C, and startup_slow_ramp 0.81 % and 0.67 %. With W 3.36/L 2 (a quarter) startup read 0.54 % at tt_27C and 1.70 % at ss_0C, and startup_slow_ramp 0.53 % and 0.50 % (startup bench on each attempt's drawn core, not committed).
Noise at ff_70C moved only from 88.5 to 89.1 uVrms, q at ff_70C stayed at 3.12 to 3.14, and the wider devices' capacitance lowered every centre by about 1 % (f_high_reach 416.6 Hz at ss_0C with W 3.36/L 4).
These figures were taken on the start-up bench before its nodeset fault was mended (next entry), so they hold only against that bench. A lower resistance traded the start-up at tt_27C against the one at ss_0C, where the nominal start-up was met (0.64 %), so neither size is in the design. The release value of the bulks remains the lever.

## The start-up bench started from the nodesets

The start-up bench ran its transient with `uic`, and the fixture's `.nodeset` lines (0.714 of the supply on out, ap1, vo, both x nodes and every bulk) then acted as initial values. The transient began with those nodes near 0.5 V while the supply was at 0.
A plain RC deck shows the effect: with `.nodeset v(b)=0.5` and `uic`, v(b) is 0.49995 V at the first step, and an `.ic v(b)=0` overrides it while leaving `op` untouched.
The bench now sets every loop node and every bulk to 0 with `.ic` lines (9864052), so the bulks start with the supply, as in a real power-up.
Before the fix, startup read 1.140, 0.643 and 0.002 % and startup_slow_ramp 0.781, 1.164 and 0.029 % at tt_27C, ss_0C and ff_70C (signoff sim startup on e38070a, extracted lead core, schematic blocks).
On the mended bench the same circuit reads startup 0.269, 0.367 and 0.005 %, startup_tone 0.006, 0.334 and 0.030 dB, and startup_slow_ramp 0.370, 4.64 and 0.002 % (signoff sim startup on 9864052, extracted lead core, schematic blocks).
The slow-ramp miss at ss_0C then had one cause: the hold released at 18.1 ms with vcm far short, and at 1 s out sat 21.5 mV below its operating point and every bulk 11 to 20 mV below its own. The hold-time divider cures it (see the entry above).


A lower resistance trades the start-up at tt_27C against the one at ss_0C, where the nominal start-up was met (0.64 %), so neither size is in the design. The release value of the bulks remains the lever.

## THD at ss_0C, the cause

At ss_0C the row thd reads 1.026 % at 20 mVpp and thd_stretch 2.18 % at 40 mVpp, against 0.193 % and 0.461 % at tt_27C and 0.154 % and 0.201 % at ff_70C (signoff sim thd at each corner on 1581df1, extracted lead core, other blocks schematic).
The distortion is almost all second harmonic: it doubles when the amplitude doubles. In a copy of the thd deck with the lead section as schematic, the second harmonic at out is 1.067 % of the fundamental and the third 0.063 % (thd deck copy at ss_0C on 1581df1, schematic).

The source was found in copies of that deck, each started from the recorded operating point (`uic` with every node's operating-point value).
In each copy one MI-OTA was replaced by a stand-in that keeps only the odd part of its output current: the OTA itself, with its output held at its output node's voltage, minus a second copy driven mirror-wise about the operating point (every input and the output at twice the operating-point value less the live value), halved.
The stand-in keeps the OTA's linear and third-order behaviour exactly, and the fundamental at out moved by less than 0.1 % in every copy.
Two further stand-ins remove only the even part that the inputs make (pair, degeneration and mirrors, with the output held at its operating point) or only the part that the output voltage makes (inputs held).
The change of out's second harmonic in each copy is that OTA's share. The shares below are their components along the total (in % of the fundamental), and they add up to 1.054 % of the 1.067 %.

| MI-OTA | whole even part | input side | output side |
|---|---|---|---|
| lag integrator | 0.473 | 0.248 | 0.227 |
| lead integrator | 0.210 | 0.045 | 0.173 |
| loop resistor | 0.295 | 0.233 | 0.068 |
| lag follower | 0.111 | 0.018 | 0.093 |
| lead follower | 0.092 | 0.017 | 0.077 |
| gain OTA | -0.127 | -0.215 | 0.082 |

The plot `thd_ss_0C_sources.png` shows the same split.
About two thirds of the harmonic comes from the output stacks of all six OTAs, most from the two integrators, whose nodes swing 29 mV peak (1.4 times the loop nodes).
The pfet self-cascode from vdd to the output has only vdd minus the output's level, 163 to 181 mV, at ss_0C and 0.63 V, which is 7 UT at 0 C. In weak inversion such a composite's current depends on its whole source-drain voltage V through 1 - exp(-V/UT), whatever the split between bottom and top, so halving the tops' W/L (previous entry) moved THD only from 1.026 % to 1.012 %.
With the four pfet mirror devices of every OTA fed from 25 mV above vdd (an ideal source in a copy), THD fell to 0.777 % at an unchanged centre, although the centre gain rose 7.7 % (see the table below).
The nfet bottoms are not a cause: the nfet composite holds the output 0.45 V above vss.
The other third comes from the bulk drive. The loop resistor's even part (0.62 % in size) and the gain OTA's (0.68 %) are both large, but they lie 160 degrees apart and mostly cancel. The lag integrator, whose two bulks are both driven, is left as the largest input-side share.
A linear stand-in for the loop resistor (its measured 64.1 nS with its 6.8 kHz pole) gave 0.950 %, which agrees with its share.

Changes toward a fix were tried in copies of the signoff thd deck at ss_0C with the extracted lead core, each with its own centre tone (thd post on each copy). The copies carry a 0 V source in vcm's feedback, and their own baseline reads 1.011 %, against which the changes are compared. None of the changes is in the design.

| change (copy of the thd deck, ss_0C) | thd_pct | tone gain | centre (Hz) | cost |
|---|---|---|---|---|
| none | 1.011 % | 1.672 | 153.7 | |
| pfet mirrors of every OTA fed from 25 mV above vdd (ideal source) | 0.777 % | 1.801 | 153.7 | not buildable: it only shows the mechanism |
| vcm 19 mV lower (offset in the vcm follower's feedback) | 1.011 % | 1.733 | 143.0 | the pair keeps 96 mV instead of 114 mV; at 15 mV lower, f_high_reach falls from 420.9 Hz to 384.4 Hz (frange copy at ss_0C, 0 C) |
| every nfet mirror device twice as wide | 1.074 % | 1.744 | 154.6 | |
| both of the above | 1.033 % | 1.807 | 144.6 | at 15 mV, f_high_reach 401.3 Hz against 431.9 Hz on the schematic lead section |
| loop resistor as two MI-OTAs, each with one minus input on out and one on vcm | 1.005 % | 1.559 | 149.0 | Q falls, one more OTA, and the model's wiring of the loop resistor no longer fits |
| nfet mirror bottoms at L 4 instead of L 8 (W/L 10), so the pair's drain sits 12 mV lower | 0.885 % | 1.516 | 155.4 | the OTAs' gain falls with the nfet self-cascodes' and ac q reads 2.32 at ss_0C, below 2.4 (ac copy); f_high_reach 429.8 Hz (frange copy at ss_0C, 0 C) |
| the same with vcm 19 mV lower | 0.851 % | 1.580 | 145.2 | as above, and vcm is bias_ref's |

Every change that gives the output stacks room also raises the OTAs' gain, and with it Q and the centre gain, which raises the swing at every node. Per unit of centre gain, wider nfet loads with vcm lower are 5 % better than the baseline, and the shorter nfet bottoms 3 % better alone and 11 % better with vcm lower. The shorter bottoms meet the row only because Q falls, and with the Q ladder raised to put ac q back at 2.60 at ss_0C their THD would be near 0.97 % by that ratio, which has not been simulated.
Swapping the two sections (lag section first) changed the tone gain by a third at the old tone and was not pursued, because it moves Q.

At ss_0C and 0.63 V the supply holds the pfet output stacks above vcm and the tail, pair and nfet loads below it. The pair needs vcm high (its room falls from 114.7 mV at fcode 14 to 97.9 mV at fcode 63, where vcm rises 19.1 mV and the pair's drain 38.2 mV; operating point of the deck copy at each code, schematic), and the output stacks need it low.
No change in the MI-OTA, the bank, the pseudo-resistors or the channel's wiring was found that meets the row without losing f_high_reach or moving Q, so the row stays open. The lever left is a lower pair drain (the nfet load diode sets it at 0.307 V at ss_0C), as the shorter nfet bottoms give, together with a vcm moved down by the same amount in bias_ref and the Q ladder set again at all three corners. That needs the drawn core, bias_ref and the bank changed together, and it is not built yet.
The thd figures of this entry come from copies of the thd and frange decks on 1581df1, run outside signoff, except where a signoff run is named.

## MI-OTA DC gain below the plan's 45 dB

The plan asks for an MI-OTA gain of at least 45 dB so that its drift moves the loop gain by at most 2 %. The gain is 31 to 39 dB (ota bench with bias_ref and the bank at the crossings on 58af68e: 31.2 dB at ss_0C_mimlow, 39.1 dB at ff_70C_mimhigh), and the Q ladder is set on the transistors' loop gain instead.
Three changes that bear on the gain are recorded in the entries above. The first cut's self-cascode mirrors gave 37.7 to 40.6 dB (design review, R3). Longer nfet self-cascode tops (W 320/L 4) kept the gain after the re-size but lowered the pair-drain pole, and the second resonance rose to 3 dB below the centre ("Top frequency code at ss_0C, second attempt"). pfet tops at half their W/L gave the pfet stack more room but less gain, and Q at ss_0C fell to 2.28 ("THD at ss_0C and the room of the pfet tops").
At 0.63 V the pfet self-cascode has 160 to 250 mV above vcm, about 7 to 10 UT for two devices, which bounds the gain of this output stage; a stacked cascode would need more room than that, and no other stage was tried. The row stays open as `ota_gain`.

## The hold-time divider at the top code after a fast ramp

At ss_0C, fcode 63, after a 1 ms ramp, startup_fast_ramp_top read 2.10 % with the hold-time divider and 0.261 % without it (copies of the startup deck, extracted lead core, schematic blocks). The divider's W 40/L 1 elements carried ten times the string's current but also ten times its capacitance, so h3 reached only about 0.44 V at the 8.0 ms release against 0.484 V; the settling time goes as L squared. At ff_70C and fcode 0 its 32 nA lifted nb from 0.273 to 0.344 V during the hold, so vb was 47 to 65 mV off at release (ref bench on 9e0c013, schematic).
The divider now has elements of W 6/L 0.45, and its bottom hb is a copy of nb: MP4H (ten MP4s, switched at its source by MHS while n1 is low) feeds MHB (ten MNBs), which also takes the divider's current, as MNB takes MP4's and the string's. nb carries no hold current. MHT is now W 2/L 1, because at W 0.42/L 4 htop sat 50 mV below vdd at ff_70C; off, its leak ends in MHB.
You get these release errors of vcm (ref bench on 2da9b2f, schematic): at ss_0C 0.27 to 1.71 mV, at tt_27C 0.11 to 2.69 mV, at ff_70C 4.2 to 7.9 mV, with vb within 9.5 mV at every code and ramp.
L 0.35 settled as fast at ss_0C but lifted hb by 30 to 43 mV at ff_70C, and W 20/L 0.5 left vcm 4.4 mV short at ss_0C (ref bench on the attempts' netlists).
startup_fast_ramp_top now reads 0.616, 0.268 and 0.027 %, startup 0.056, 0.274 and 0.004 %, startup_slow_ramp 0.670, 0.413 and 0.026 %, and startup_tone 0.445, 0.007 and 0.030 dB at ss_0C, tt_27C and ff_70C (signoff sim startup on 2da9b2f, extracted lead core, schematic blocks). startup_slow_ramp at ss_0C rose from 0.159 % to 0.670 %; it is met, and the cause is not traced yet.
The reference draws 59.4 nA at ff_70C and fcode 14 against 50.5 nA before (the off leak of MHS and MHT), and 20.94 nA against 20.80 nA at tt_27C (ref bench on 2da9b2f and 9e0c013).
The channel's q at ss_0C reads 2.605 against 2.578 before (signoff sim ac at ss_0C on 2da9b2f, extracted lead core, schematic blocks).

## vb loop margin lost to the four-finger pair units

The vb replica loop had 75.4, 76.3 and 74.8 degrees at tt_27C, ss_0C and ff_70C on 42eb0e1 (fcode 15, schematic core) and 64.2, 66.0 and 61.7 degrees on 31bb293 (fcode 14), where it was the stability row's weakest loop; at fcode 0 and ff_70C it read 59.5 degrees, below the row's 60.
The fall came in with the four-finger pair units of 162e6e7. Along the main line (stab bench, pm_vb at tt_27C, ss_0C and ff_70C): 9f79d41, which brings in the extracted core, 74.8, 75.8 and 74.2; 605797c, which merges 162e6e7 into the schematic MI-OTAs while the drawn core still had one-finger units, 67.1, 68.7 and 64.9 (run with the probe names of acb6965, since its own bench fails on the extracted bulks' names); f8ebdb0, which redraws the core with four-finger units (771e4e3), 64.2, 66.0 and 61.7; and acb6965 up to 31bb293 the same. On its own branch, without the 2 pF and I_f/4 stage of 42eb0e1, 162e6e7 read 45.0, 47.7 and 41.8 against 61.0, 62.8 and 60.4 on its parent 13caa73.
Each pair device became W 40 in four fingers, and its gate capacitance went from 10.5 fF to 41.3 fF (cgg at the operating point, tt_27C), so the 48 pair devices hang about 2.0 pF on vb instead of 0.5 pF. On the netlist of 42eb0e1 with only the pair devices at W 40/nf 4 the loop reads 64.8, 66.6 and 63.4 degrees (copies of the stab runs).
The same commit moved the vcm string's bottom onto nb, whose current then triples every nb mirror of bias_ref at ff_70C (MP9 5.7 nA before, 18.3 nA after) and moves the loop's crossing there from 1.24 to 3.8 kHz. On 42eb0e1 that change alone leaves 75.4, 76.3 and 74.3 degrees, so it is not the cause.
The pairs' gate capacitance costs margin in two ways. It is the load of the output stage, so the vb pole fell. And most of it is gate to bulk: through the bulks and the divider capacitors of the inputs on vcm it carries vb onto vcm, which is the loop's own reference (MN2's gate and the replica's bulk). vcm now carries 0.19 of vb at 1 kHz at tt_27C and 0.20 at 3 kHz at ff_70C, against 0.07 and 0.09 on 42eb0e1. Above the vcm follower's crossing this is a second path around the loop, and it adds a lag near the vb loop's crossing.
With vcm held by 1 F in copies of the stab runs the loop reads 74.1 and 72.9 degrees at tt_27C and ff_70C on 31bb293 against 79.2 and 79.0 on 42eb0e1, and 79.7 and 79.3 with a further -1.45 pF on vb. At tt_27C about 5 of the 11 degrees went to the vb pole and 6 to the path through vcm.

The output stage now runs at I_f, four times I_f/4 for four times the gate load: MN5 is W 16/L 4 in 16 fingers (was W 4/L 4 in 4), MP9 W 32/L 8 in 32 fingers (was W 8/L 8 in 8) at the load's density, so o1 still sits on d1, and CC is 2.9 pF (38 x 38 um, was 31 x 31 um, 2 pF).
The loop reads 76.7, 77.3 and 75.0 degrees at tt_27C, ss_0C and ff_70C at fcode 14, and 73.4 to 77.6 degrees at fcode 0 and 63 (59.5 to 66.6 before); pm_vcm reads 80.8, 77.8 and 83.4 degrees (81.8, 78.9 and 84.3 before). The stability row's weakest loop is now the loop resistor's, 65.3 degrees at ff_70C.
What was tried in copies of the stab runs of 31bb293 (pm_vb at tt_27C, ss_0C and ff_70C): the stage at I_f with CC at 2 pF gave 74.3, 75.4 and 72.2; CC at 2.9 pF alone 67.6, 68.8 and 65.5; CV at 6 pF 67.1, 68.9 and 64.8; MP9 at L 4 (W 16) with CC 2.5 pF 76.3, 76.9 and 74.7, but the shorter top lifts o1 off d1 and the replica 0.2 to 1.0 mV off vcm (ref bench on the attempt's netlist).
MN2's gate on k3, the tap that sets vcm, removes the path through vcm at no current: 75.6, 77.9 and 76.9 degrees (stab on the attempt's netlist). But the loop then holds the replica on k3, which the vcm follower's systematic offset puts 0.6, 3.6 and -1.4 mV from vcm at tt_27C, ss_0C and ff_70C, and 6.0 mV at ss_0C and fcode 63 (ref bench), and startup rose from 0.274 % to 0.369 % at tt_27C and startup_tone from 0.445 dB to 0.560 dB at ss_0C (startup bench on the attempt's netlist), so it is not in the design.
The cost is current. The reference draws 33.7, 29.1 and 112 nA at tt_27C, ss_0C and ff_70C at fcode 14 against 20.9, 18.4 and 59.3 nA (ref bench), and the power at tt_27C is 0.3786 uW against 0.3700 uW (power bench). On the ref bench the replica and the pair stay within 0.02 mV of their former distance from vcm and vb and vcm at release within 0.3 mV of their former errors, at every code and ramp, with the same release times.
The start-up rows read, at tt_27C and ss_0C, startup 0.271 and 0.134 % (0.274 and 0.056 % before), startup_tone 0.006 and 0.436 dB (0.007 and 0.445), startup_slow_ramp 0.396 and 0.466 % (0.413 and 0.670), startup_fast_ramp_top 0.230 and 0.422 % (0.268 and 0.616) (startup bench).
vb is stiffer at the signal frequencies, and the channel moves a little: q 3.356, 2.595 and 3.131 (3.365, 2.605 and 3.131 before), f0 200.34, 153.55 and 233.44 Hz (200.44, 153.71 and 233.44), stopband 6.95, 6.60 and 6.08 dB (7.03, 6.63 and 6.10), noise 74.6, 77.9 and 88.5 uVrms (74.5, 77.8 and 88.5) at tt_27C, ss_0C and ff_70C, and model_f0 0.14 % at tt_27C (0.09 %) (ac, noise and model benches).
The before figures are from runs on 31bb293 and the after figures from runs on the netlist of this change, extracted lead core and schematic blocks. The ref bench still loads vb with 0.6 pF and models the pair with one-finger units, so it did not see this load.

## The MI-OTA's output stage at 0.63 V: vcm out of the signal path, and a faster follower

At ss_0C and 0.63 V the pfet output self-cascode of every MI-OTA has only vdd minus vcm, 163 mV, above its output, while the integrator nodes swing 29 mV peak at the THD row's 20 mVpp. THD read 1.019 % there (31bb293), and vcm carried each section's input at about -13 dB, because the divider capacitors of the inputs held on vcm fed the bulks' signal into vcm's follower. The followers closed their loops at about ten times the section's 90-degree frequency, so the sections lagged and the channel found a second resonance 6.1 to 7.0 dB under its centre.
The circuit now differs in three ways:
- Where a bulk mixes a signal with a DC input (both sides of the lag integrator, the lead follower's spare minus input, the lag follower's spare plus input), the DC input's divider capacitor returns to vss and only its pseudo-resistor stays on vcm. mi_ota has a pin for each pseudo-resistor (rp1 to rn2) for this. Bulks whose two inputs are both DC (the lead integrator's plus side, the gain OTA's minus side, the loop resistor's plus side) keep their capacitors on vcm; they carry no signal, and the start-up needs them to follow vcm (see below).
- The followers are a cell of their own, mi_ota_fol: mirror gain 3, so three times the gm for 9/5 of the current, with the nfet mirrors at half W and half L for a higher pole at dp and dn, and the pfet mirrors three times mi_ota's width at its length, which keeps the follower's gain.
- The Q ladder's fixed part is 130 fingers and the nominal frequency code is 13, the code nearest 200 Hz at tt_27C with the drawn core extracted (ftrim).
In copies of the signoff decks run by hand on 31bb293 with the lead section as schematic, returning the DC inputs' capacitors to vss alone took vcm's share of the section's input from -13 to -52 dB (apcore, tt_27C) and THD at ss_0C from 0.996 % to 0.51 %; Q fell by about 8 % and f0 rose by about 10 %, because vcm's coupling had been adding loop gain.

What was tried on the new stage and is not in the design (copies of the signoff decks run by hand unless a run is named; schematic lead section unless "extracted" is said):
- vcm one string step lower, with the nfet loads at four times their W/L for the same area so that the pair keeps its room: the pfet tops gained 44 mV at ss_0C, but the MI-OTA's gm fell by 17 % and its gain to 29.5 dB, and f_high_reach fell to 342 Hz at ss_0C. The degeneration devices have their gates on vss, so a lower source weakens them.
- Divider capacitors on vss for every DC input: startup read 26 % at ss_0C and 3.3 % at tt_27C (signoff sim startup on 4db73e1, extracted core). At the hold's release the nfet half of each output stage conducts before the pfet mirror's gate has come down, so out and vo swing close to 0 V and back within about 2 ms. Bulks whose capacitors are all on vss keep their charge from the release while the other side of the same OTA is moved by that swing, and the gain and loop-resistor OTAs ended 7 to 9 mV off their balance at 1 s. Neither a vcm follower at eight times its tail current during the hold (2.8 %), nor permanently (2.4 %), nor the tails kept on during the hold (3.4 %), nor bulk clamps released 2 ms after the tails (21 %) cured it at ss_0C. With the capacitors on vss only where a bulk also carries a signal, startup read 0.37 % at ss_0C and 0.65 % at tt_27C.
- Integrator nodes set below vcm through the followers' spare inputs, from string taps one step below and above vcm (the plan's lever for room where the swing is): THD at ss_0C fell to 0.30-0.47 %, but the tapped pseudo-resistors then carry a DC voltage (one step on the lag side, half a step on the lead side), and the node's level follows the balance of their leakages rather than the tap (the lead node sat 15 mV below vcm at ss_0C against a 39 mV tap). At ff_70C and fcode 0 the top Q code rang with Q 14.2 (q_top_fcode_ends, limit 9), and THD at 40 mVpp rose from 0.20 % to 0.98 %; with two steps on the lag side, Q at the nominal codes was 4.9 to 5.3 and THD 2.4 to 3.0 % at ff_70C. The taps are not in the design.
- A capacitor on out, whose pole with the loop resistor's 1/(2 gm) tracks the code: 8 to 12 pF removed the second resonance (stop band 16 to 18 dB at every corner) but broke the start-up, because the hold charges it from vcm; on 31bb293's circuit 8 pF alone gave startup 1.04 % at ss_0C. At 4 pF (two 32 um units) the stop band read 12.7 to 13.9 dB, and startup 0.93 % and startup_fast_ramp_top 1.50 % at ss_0C (signoff run signoff/ostap.toml --only spec on bcf7afe, extracted core), so the capacitor was removed.
- Follower mirrors all at half size: the follower's gain fell to 24.9 dB at ss_0C (ota bench on 4db73e1) and Q spread over the corners by plus or minus 11.5 %; with the pfet mirrors at full length it is plus or minus 7.5 % with every DC capacitor on vss, and plus or minus 12 % with the design's partial change.

The three rows that this stage was to close, and where they stand (figures from `signoff run` on a06e1c2, extracted lead core, other blocks schematic, unless said):
- thd is met: see the datasheet's results.
- allpass_flat: 1.23, 1.24 and 1.40 dB at ss_0C, tt_27C and ff_70C (was 4.19 dB worst). Its three attempts on the new stage were the taps with every DC capacitor on vss (3.05 to 3.20 dB), then the mirror-gain follower with half-size mirrors (0.64 to 1.29 dB, but it lost the start-up and Q spread as above), then the design (1.23 to 1.40 dB). What remains is the integrator's finite gain (gain -0.24 to -0.51 dB at a tenth of f90), and the followers' and the integrators' excess phase, which lifts the gain by 0.4 to 0.8 dB from f90 to ten times f90 (apcore gain lines). The follower needs about five times its present gm for a pole at 50 f90 into its 2 to 3 pF of divider inputs, which the power row does not allow, and the integrator's gain is bounded by the 163 mV of room at ss_0C (entry "MI-OTA DC gain below the plan's 45 dB").
- stopband: 5.7 to 7.5 dB without the capacitor on out. Its attempts were the mirror-gain follower alone (the resonance rose above the centre at ff_70C), the capacitor on out at 8 to 12 pF and at 4 pF (met, but each broke the start-up). A start-up that does not charge out from vcm during the hold would let the 4 pF back in; it is not built.
- q_nominal_mismatch: 2 of 40 samples above 3.6 on a06e1c2; on 3bf09bb all 40 lie within 2.63 to 3.39 (signoff run), and the row is met; which part of the start-up change moved them was not traced.

## Start-up at the cold crossings: the release glitch and the load on vcm

At 0 C the pseudo-resistors hold each bulk for far longer than a second, so whatever the hold's release leaves on the bulks is still there 1 s after the ramp.
With d45e4b8's circuit, out was 1.87 % off its operating point at ff, 0 C, 0.77 V and 1.46 % at ss, 0 C, 0.77 V, both at fcode 0 (signoff sim startup, extracted lead core, other blocks schematic), while the start-up rows at tt_27C, ss_0C and ff_70C were met.
A transient of the first case (its startup deck run by hand, 1 ms ramp, fcode 0) shows the cause. The hold switched the OTAs' tails off, and at the release every OTA started with its nfet mirrors ahead of its pfet mirror, whose large gates on pd only the MNC branch's few nanoamperes pull down from vdd. out fell to 0.10 V and vo to 0.03 V in the first milliseconds after the release, and these swings reached the bulks through the divider capacitors and through the pseudo-resistors, which conduct once a swing exceeds a few UT. At 1 s the gain and loop-resistor OTAs' bulks were 6.4 and 8.6 mV off their operating-point difference, and out was 9 mV low.

The hold now leaves the tails running. mi_ota and mi_ota_fol have lost the tail switch MSI and the tail pull-up MHB, so the bank's sink feeds the tail diode MB directly, and the hold clamps only the bulks (MHP, MHN) and the OTA outputs (MHO) to vcm.
With that change alone, the case above read 0.12 % and tt, 0 C, 0.77 V, fcode 0 read 0.06 %, but ss_0C read 1.34 % at fcode 13 and 9.8 % at fcode 63, and ss_0C_mimlow 1.49 % at fcode 12 (signoff sim startup on the changed netlists). The running OTAs push their currents into vcm through the output clamps, and vcm's follower, with a tail of I_f/16, cannot take them: at ss_0C and fcode 63 vcm sat 55 to 105 mV under its tap k3 during the hold and jumped at the release.
While pu is high, MNTS now joins MNTB, fifteen copies of the follower's tail MNT2, so the follower runs at I_f during the hold and at I_f/16 after it. Its pair and mirror are W 8/L 8 instead of W 1/L 8, which takes the hold current at twice the old density and leaves vcm's stiffness in run as it was. At ss_0C startup then reads 0.051 %, startup_slow_ramp 0.273 % and startup_fast_ramp_top 0.266 % (signoff run signoff/ostap.toml on 3bf09bb, extracted lead core, other blocks schematic).

What was tried on the way (copies of the startup and ac decks run by hand, unless a run is named):
- The follower's own tail sixteen times wider, permanently: the start-up rows were met everywhere (startup_slow_ramp 0.84 % at ss_0C, 0.94 % at ss_0C_mimlow, fcode 63, signoff sim startup), but Q at the nominal codes fell to 2.82, 2.28 and 2.89 at tt_27C, ss_0C and ff_70C (ac), below the specification's 2.4 at ss_0C, because a stiffer vcm takes away the loop gain that vcm's coupling adds.
- The follower's pair and mirror at W 8/L 4: startup_slow_ramp 0.172 % at ss_0C (signoff sim startup), but Q at the nominal codes fell from 2.55 to 2.18 at the crossing ff_70C_lv (ac at that crossing, with the pair and mirror at W 8/L 8: 2.50). At L 4 and 70 C the follower no longer holds vcm as the loop needs.
- The boost switched on only during the hold, with the follower's pair and mirror still W 1/L 8: startup_slow_ramp read 1.06 % at ss_0C (signoff sim startup). At sixteen times their current those devices left tail2 at 13 mV, so vcm still sat 55 mV under k3 during the hold.
- A separate hold buffer, a copy of the follower at sixteen times its current whose tail was switched at its source: startup_slow_ramp 0.118 to 0.340 % at ss_0C (signoff sim startup, two sizes), but its nodes floated in run, and the operating point of one mismatch sample (ss_0C, sample 21 of the impulse rows) no longer converged.
- A later release (the timer sink MNC at W 0.42 instead of 1, 2.4 times the wait): 2.83 % at ff, 0 C, 0.77 V, fcode 0 with the tails off, and 1.30 % at ss_0C, fcode 63 with the tails on and a follower eight times stronger. A later release parks the bulks on a vcm that is right, but 20 to 25 mV above their own operating points, which lie that far below their divider values at ss_0C (`bulk_junction_load`).
- A stronger follower with the tails still switched off: 7.31 % at ff, 0 C, 0.77 V, fcode 0. vcm is then right at the release, and the glitch alone moves the bulks.
- Bulk clamps on a node 20 mV below vcm (an ideal source, as a diagnostic), with the tails on and a follower eight times stronger: 0.40, 0.30 and 0.40 % at ss_0C fcode 63, ss_0C fcode 13 and ss_0C_mimlow fcode 12, against 0.69, 0.24 and 0.28 % without. It would need a second buffer and a new pin on every MI-OTA, and is not built.
- Pseudo-resistors at L 1 instead of 4 (op only): the schematic OTAs' bulks sat 13.5 instead of 24 mV below their divider values at ss_0C. Not followed, because the resistance at ff_70C, and with it the noise, would fall as much.

Part of what holds the bulks below their divider values at 0 C is the simulator's own load: with gmin at 1e-19 and 1e16 ohm from every node to ground, instead of gmin at 1e-15, the schematic OTAs' bulks sit about 14 instead of 24 mV low at ss_0C (op only). The sign-off runs keep gmin at 1e-15, so every figure here includes that load.
The centre at the nominal codes rose at tt_27C from 202.7 to 206.5 Hz with this change (ac on d45e4b8, and in the sign-off run on 3bf09bb). It read 204.4 Hz with only the schematic cells mi_ota and mi_ota_fol changed (old drawn core, old follower) and 206.0 Hz with the redrawn core too; the cause of these two steps is not traced further. fcode 12 now lies nearer 200 Hz at tt_27C (ftrim picks it, 196.5 Hz), and the nominal code stays 13, where the row f0_typical is met. fcode 12 now lies nearer 200 Hz at tt_27C, and the nominal code stays 13, where the row f0_typical is met.
