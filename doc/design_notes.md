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
