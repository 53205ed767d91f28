# Q over 200 mismatch samples on the model

`make mc200` gives the pole Q at the highest Q code (qcode 7, nominal fcode 13) over 200 model samples at ss_0C and ff_70C, and compares it with the transistors' own 40 mismatch samples.
It takes about 50 minutes on two cores and runs outside CI. The figures below are its record.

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
| ss_0C | model | 200 of 200 | 3.36 | 0.36 | 2.48 | 4.76 | 0 |
| ss_0C | transistors | 40 of 40 | 3.25 | 0.50 | 2.42 | 4.22 | 0 |
| ff_70C | model | 200 of 200 | 4.35 | 0.39 | 3.52 | 5.53 | 0 |
| ff_70C | transistors | 40 of 40 | 4.43 | 0.49 | 3.65 | 6.17 | 0 |

![Q histograms](mc200.png)

Every figure above is from one `make mc200` on commit 50a5e8c, whose circuit is that of a06e1c2 (divider capacitors on vss where a bulk mixes a signal with a DC input, the mirror-gain follower cell, the Q ladder's fixed part at 130), with the lead section extracted and every other block as schematic. It ran the model's block decks and the transistors' impulse bench (`signoff sim signoff/ostap.toml impulse --corner CORNER --samples 40 -j 2`) at both corners; the two impulse runs were started by hand with the target's own recipe (`make build/mc200/impulse.ss_0C/done build/mc200/impulse.ff_70C/done`) beside the model decks, and `make mc200` then read all four.
No sample failed in either source, and none reaches the specification's Q of 9.

The model's means lie within 3.4 % and 2.0 % of the transistors' at ss_0C and ff_70C, and its sigma is 0.73 and 0.79 of theirs. At both corners the transistors' highest sample (4.22 at ss_0C, 6.17 at ff_70C) lies within 0.65 of the model's highest, so the model's spread is a fair guide to how far Q rises toward the row's limit of 9, and it keeps a margin of about 1.5 times the largest Q over 40 samples.
The model leaves out the effect of the loop nodes' offset on the output stacks, which is why its sigma is the smaller.

The spreads that the block decks measured over their 40 samples (same run) are these:

| corner | gm sigma, all-pass OTAs | gm sigma, gain and loop-resistor OTAs | offset sigma |
|---|---|---|---|
| ss_0C | 4.1 to 4.9 % | 8.9 to 9.1 % | 14.7 to 23.7 mV |
| ff_70C | 2.2 to 2.8 % | 7.9 to 8.1 % | 17.4 to 23.3 mV |

Each gm sigma includes the bank's current mismatch, because each OTA is measured at its own bank output.
