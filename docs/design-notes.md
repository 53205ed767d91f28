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

