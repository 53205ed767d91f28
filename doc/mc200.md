# Q over 200 mismatch samples on the model

`make mc200` gives the pole Q at the highest Q code (qcode 7, nominal fcode 14) over 200 model samples at ss_0C and ff_70C, and compares it with the transistors' own 40 mismatch samples.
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
| ss_0C | model | 200 of 200 | 3.55 | 0.34 | 2.80 | 4.42 | 0 |
| ss_0C | transistors | 40 of 40 | 3.61 | 0.50 | 2.47 | 4.61 | 0 |
| ff_70C | model | 200 of 200 | 4.71 | 0.45 | 3.70 | 6.27 | 0 |
| ff_70C | transistors | 40 of 40 | 4.77 | 0.44 | 4.00 | 5.95 | 0 |

![Q histograms](mc200.png)

Every figure above is from one `make mc200` on commit 1581df1 (the 13-unit all-pass capacitor at the nominal fcode 14), which ran the model's block decks and the transistors' impulse bench (`signoff sim signoff/ostap.toml impulse --corner CORNER --samples 40 -j 2`) at both corners, with the lead section extracted and every other block as schematic.
The hold-time divider in bias_ref came after that commit. It acts only during the power-up hold; in running it loads vcm's tap through an off switch and moves Q at the nominal codes by 0.03 at ss_0C (ac bench), so the record stands for the design with it, but it was not run again.
No sample failed in either source, and none reaches the specification's Q of 9.

At ff_70C the model's spread matches the transistors' (sigma 0.45 against 0.44, means 4.71 and 4.77).
At ss_0C the model's sigma is two thirds of the transistors'. The transistors' lowest sample (2.47; the next are 2.89 and 2.91) lies below the model's least (2.80), because the model leaves out the loop nodes' offset: at 0.63 V the output stacks have the least room, so the offset there costs gain and Q.
The model's spread therefore bounds Q from above, where the row's limit of 9 lies, but not from below at ss_0C.
An earlier record at fcode 15 on the circuit of a1edece (model decks on 17a691c) gave a transistors' sigma of 0.71 at ss_0C with a sample at Q 1.03; at the 13-unit capacitor and fcode 14 the transistors' low tail is gone.

The spreads that the block decks measured over their 40 samples (same run) are these:

| corner | gm sigma, all-pass OTAs | gm sigma, gain and loop-resistor OTAs | offset sigma |
|---|---|---|---|
| ss_0C | 4.7 to 5.1 % | 8.7 to 8.9 % | 15.6 to 20.9 mV |
| ff_70C | 2.4 to 2.8 % | 7.6 to 7.9 % | 17.1 to 21.7 mV |

Each gm sigma includes the bank's current mismatch, because each OTA is measured at its own bank output.
