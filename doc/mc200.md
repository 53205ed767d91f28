# Q over 200 mismatch samples on the model

`make mc200` gives the pole Q at the highest Q code (qcode 7, nominal fcode 15) over 200 model samples at ss_0C and ff_70C, and compares it with the transistors' own 40 mismatch samples.
It takes about 50 minutes and runs outside CI. The figures below are its record.

## How the samples are made

The model bench runs once per mismatch sample with `signoff sim signoff/ostap.toml model --corner CORNER --samples 40 -j 2` and `MODEL_QCODES=7`.
Each sample's block decks (the six MI-OTAs on the real bank and reference, and bias_ref's vcm) draw the kit's mismatch, and the bench writes that sample's parameters at qcode 7.
For every OTA, `model/mc200.py` takes four deviations from the nominal run: log gm_b, log g_out, log bias current and the offset.
It draws 200 sets from the joint normal spread of these 24 deviations over the 40 samples (seed 200), so the bank's shared mirror and each OTA's own gm, gain and offset keep their measured correlations.
The model's Q of each set is w_ring/(2 sigma) of its ringing pole pair, which is the impulse bench's definition (pi f_ring/sigma).
The transistors' Q is the impulse bench over 40 mismatch samples at the same corner.

The model leaves out the effect of the loop nodes' offset on the output stacks.
Each OTA's g_out is drawn with its offset, as the follower deck measured both, but in the channel an integrator node carries about 1.5 times the offset (design notes, "Q collapse under mismatch from the loop nodes' offset"), and the model keeps the nominal room there.

## Results

| corner | source | samples | mean Q | sigma | least | greatest | at or over 9 |
|---|---|---|---|---|---|---|---|
| ss_0C | model | 200 of 200 | 3.57 | 0.36 | 2.71 | 4.79 | 0 |
| ss_0C | transistors | 40 of 40 | 3.61 | 0.71 | 1.03 | 4.63 | 0 |
| ff_70C | model | 200 of 200 | 4.66 | 0.45 | 3.74 | 6.39 | 0 |
| ff_70C | transistors | 40 of 40 | 4.66 | 0.46 | 3.85 | 5.67 | 0 |

![Q histograms](mc200.png)

The model figures are from `make mc200`, whose block-deck runs were made on commit 17a691c (the ff_70C samples ended on 615b006, which changed only how a deck's log is read) and whose analysis ran on 615b006.
The transistor figures are from `signoff sim signoff/ostap.toml impulse --corner ss_0C --samples 40 -j 2` and the same at ff_70C, on the circuit of a1edece, with the lead section extracted and every other block as schematic.
No sample failed in either source, and none reaches the specification's Q of 9.

At ff_70C the model's spread matches the transistors' (sigma 0.45 against 0.46).
At ss_0C the model's sigma is half the transistors'. The transistors have a low tail (1.03, 2.28 and 2.58 in the three lowest samples) that the model does not show, because the model leaves out the loop nodes' offset. At 0.63 V the output stacks have the least room, so the offset there costs gain and Q.
The model's spread therefore bounds Q from above, where the row's limit of 9 lies, but not from below at ss_0C.

The spreads that the block decks measured over their 40 samples are these:

| corner | gm sigma, all-pass OTAs | gm sigma, gain and loop-resistor OTAs | offset sigma |
|---|---|---|---|
| ss_0C | 4.7 to 5.1 % | 8.6 to 8.8 % | 15.5 to 21.0 mV |
| ff_70C | 2.4 to 2.8 % | 7.5 to 7.8 % | 17.2 to 21.8 mV |

Each gm sigma includes the bank's current mismatch, because each OTA is measured at its own bank output.
