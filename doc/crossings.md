# Crossings of the specification's ranges

The sign-off corners pair slow transistors with cold, the low supply and high MIM, and fast transistors with hot, the high supply and low MIM.
The crossings take the other pairings that the specification's ranges allow, so that a block that only works because its corner parameters move together is found before the corners count as closed.
They are run outside CI with `make crossings`, which runs each block bench (ota, allpass, bank, ref) and the channel's ac and stab benches once at each crossing, without mismatch samples.

| crossing | process | temperature | supply | MIM and resistors |
|---|---|---|---|---|
| ss_0C_hv | ss | 0 C | 0.77 V | high |
| ff_70C_lv | ff | 70 C | 0.63 V | low |
| ss_0C_mimlow | ss | 0 C | 0.63 V | low |
| ff_70C_mimhigh | ff | 70 C | 0.77 V | high |

The four corners are defined in `crossings/crossings.toml`, which includes `signoff/ostap.toml` and adds only these corners, so CI's `signoff run` loop over `signoff/*.toml` never picks them up.
You run one bench at one crossing with `signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0`.
The target prints every missed row and fails only when a bench gives no value; each log stays in `build/crossings/`.

## Results

Every figure below comes from `make crossings` on commit 69f41cc, on the schematic with estimated wire loads, one `signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0` a cell.

### Channel

| figure | row | ss_0C_hv | ff_70C_lv | ss_0C_mimlow | ff_70C_mimhigh |
|---|---|---|---|---|---|
| ac f0_hz (nominal codes, untrimmed) | f0_typical, typical only | 181.3 | 215.8 | 175.0 | 186.2 |
| ac q | q_nominal, 2.4 to 3.6 | 3.15 | **1.91** | 2.85 | 2.54 |
| ac gain_db | | 5.65 | 3.03 | 4.80 | 4.53 |
| ac stopband_db | stopband, at least 12 | **6.20** | **3.65** | **6.53** | **4.73** |
| ac stopband_peak_hz | | 3231 | 3604 | 2797 | 3502 |
| stab pm_deg (weakest loop) | stability, at least 60 | 64.5 | 66.1 | 67.8 | 64.3 |
| stab pm_vb_deg | | 75.9 | 75.1 | 74.8 | 76.4 |
| stab pm_vcm_deg | | 79.9 | 91.8 | 81.0 | 89.7 |
| stab a_min_db (loop resistor's gain) | | 43.1 | 18.5 | 36.9 | 27.7 |

Misses are in bold. The f0_typical row holds at the typical corner only, so its figures here are for reference.
At ff_70C_lv the loop resistor's gain falls to 18.5 dB and Q to 1.91, because the top pfet of the MI-OTA's output stack has only 89 mV at 0.63 V and 70 C (ota bench, op_out_top_p_vsd_mv).
The stop band misses at every crossing, as it does at the sign-off corners, because the all-pass sections are not flat above the band.

### Blocks

| figure | ss_0C_hv | ff_70C_lv | ss_0C_mimlow | ff_70C_mimhigh |
|---|---|---|---|---|
| ota a_db (DC gain) | 43.4 | 31.6 | 37.5 | 40.0 |
| ota gm_ns | 45.7 | 40.6 | 35.0 | 43.8 |
| ota ugf_hz | 4404 | 3870 | 3452 | 4212 |
| ota offset_mv | -3.73 | -0.15 | -2.99 | 0.69 |
| ota op_out_top_p_vsd_mv | 143 | 89 | 103 | 128 |
| bank ratio_gain_res | 1.239 | 1.243 | 1.239 | 1.243 |
| bank ratio_f63_f15 | 3.31 | 3.26 | 3.31 | 3.26 |
| bank leak_lsb | -0.018 | 0.108 | -0.020 | 0.105 |
| ref vcm_ratio | 0.711 | 0.717 | 0.709 | 0.717 |
| ref vb_v (fcode 15) | 0.198 | 0.453 | 0.098 | 0.554 |
| ref replica_minus_vcm_mv | 0.02 | -0.14 | 0.04 | -0.13 |
| ref pu_release_ms, 1 ms ramp, fcode 0 / 15 / 63 | 68.9 / 20.9 / 7.8 | 20.9 / 7.6 / 3.4 | 56.0 / 17.2 / 6.6 | 27.3 / 9.7 / 4.1 |
| ref pu_release_ms, 10 ms ramp, fcode 0 / 15 / 63 | 77.5 / 29.5 / 16.4 | 28.9 / 15.9 / 11.7 | 64.5 / 25.7 / 15.1 | 35.5 / 18.1 / 12.6 |
| ref vb_error_at_release_mv, fcode 63, 1 ms ramp | 0.28 | 0.37 | 4.15 | 0.38 |
| allpass | no value | no value | no value | no value |

The hold never releases during a ramp at a crossing: pu stays above 0.99 of the supply over the whole 10 ms ramp at every code.
With a 1 ms ramp at ss_0C_hv and ss_0C_mimlow the lowest pu, counted from 0.3 V of supply, is 0.57 and 0.63 of the supply, because the hold's inverters lag the supply there. pu is above 0.9 of the supply from 0.33 V at ss_0C_hv (a transient of the ref bench's deck at that crossing, 1 ms ramp, fcode 15).
The allpass bench gives no value at any crossing, nor at the sign-off corners: its instances of allpass_inv and allpass_ninv lack the feedback port those sections now have, and ngspice stops with "Too few parameters".

## Results on the design of acb6965

The crossings were run again with `make crossings` on commit acb6965, after the MI-OTA was re-sized, vcm moved onto the nfet mirrors and the drawn lead core went into every channel bench.
The lead section is the extracted core here; every other block is the schematic (signoff labels the rows "schematic" because those blocks have no layout).

| figure | row | ss_0C_hv | ff_70C_lv | ss_0C_mimlow | ff_70C_mimhigh |
|---|---|---|---|---|---|
| ac f0_hz (nominal codes, untrimmed) | f0_typical, typical only | 178.5 | 213.7 | 180.2 | 191.2 |
| ac q | q_nominal, 2.4 to 3.6 | 3.29 | 2.62 | 2.70 | 2.98 |
| ac stopband_db | stopband, at least 12 | **7.26** | **5.61** | **6.88** | **6.01** |
| stab pm_deg (weakest loop) | stability, at least 60 | 65.5 | 62.5 | 63.1 | 64.9 |
| ota a_db (DC gain) | | 37.7 | 32.9 | 31.2 | 39.2 |
| ota offset_mv | | -2.44 | 8.30 | -4.44 | 8.14 |
| ota op_out_top_p_vsd_mv | | 172.5 | 106.7 | 99.1 | 176.5 |
| allpass lead_flatness_db | | 2.11 | 1.61 | 2.73 | 1.51 |
| allpass lag_flatness_db | | 1.07 | 1.58 | 1.59 | 1.51 |
| ref vcm_ratio | | 0.678 | 0.671 | 0.730 | 0.639 |
| ref replica_minus_vcm_mv | | 0.03 | -0.10 | 0.04 | -0.09 |

Every bench gave its values at every crossing. Q at ff_70C_lv, which read 1.91 on the first run, is now 2.62.

## Results on the design of 08178f2

The crossings were run a third time with `make crossings` on commit 08178f2, with the all-pass capacitor at 13 units, the nominal code at fcode 14, and the hold-time divider (short elements on a copy of nb) that sets vcm's tap during the power-up hold.
The lead section is the extracted core, every other block the schematic.

| figure | row | ss_0C_hv | ff_70C_lv | ss_0C_mimlow | ff_70C_mimhigh |
|---|---|---|---|---|---|
| ac f0_hz (nominal codes, untrimmed) | f0_typical, typical only | 182.2 | 218.1 | 184.4 | 195.2 |
| ac q | q_nominal, 2.4 to 3.6 | 3.24 | 2.64 | 2.68 | 2.99 |
| ac stopband_db | stopband, at least 12 | **7.22** | **5.60** | **6.85** | **5.99** |
| stab pm_deg (weakest loop) | stability, at least 60 | 65.5 | 62.5 | 63.2 | 64.9 |
| ota a_db (DC gain) | | 37.7 | 32.8 | 31.4 | 39.1 |
| ota offset_mv | | -1.32 | 8.92 | -4.21 | 8.66 |
| ota op_out_top_p_vsd_mv | | 172.4 | 106.7 | 99.8 | 176.5 |
| allpass lead_flatness_db | | 2.32 | 1.80 | 2.97 | 1.70 |
| allpass lag_flatness_db | | 1.18 | 1.65 | 1.72 | 1.65 |
| ref vcm_ratio | | 0.677 | 0.671 | 0.729 | 0.638 |
| ref replica_minus_vcm_mv | | 0.03 | -0.10 | 0.04 | -0.09 |
| ref pu_release_ms, 1 ms ramp, fcode 0 / 14 / 63 | | 68.9 / 21.9 / 7.8 | 16.9 / 6.8 / 3.2 | 56.0 / 18.0 / 6.6 | 20.3 / 8.0 / 3.7 |
| ref vcm_error_at_release_mv, 1 ms ramp, fcode 0 / 14 / 63 | | 0.13 / 0.27 / 0.61 | 7.39 / 5.76 / 3.16 | 0.27 / 0.58 / 1.92 | 7.93 / 6.67 / 4.30 |
| ref vcm_error_at_release_mv, 10 ms ramp, fcode 63 | | 0.58 | 3.17 | 1.72 | 4.30 |

Every bench gave its values at every crossing. Against the run on acb6965, Q, the stop band, the phase margin and the MI-OTA's gain and room moved by less than 2 %, the centre moved by 2 to 2.5 % (the smaller capacitor and the lower code move it together), the OTA offsets by up to 1.1 mV, and the flatness of the lead and lag sections grew by 0.19 to 0.24 dB and 0.07 to 0.14 dB at the lower current.
vcm is within 2 mV of its final value when the hold releases at the slow crossings, and within 8 mV at the fast ones, where the pseudo-resistors (near 19 GOhm) let the bulks follow within milliseconds.
A run on 58af68e, with the first hold-time divider (W 40/L 1 elements on nb), had left vcm 64.5 mV off at release at ss_0C_mimlow, fcode 63, after a 1 ms ramp, and 18 to 33 mV off at the fast crossings; the shorter elements on a copy of nb mended both (design review, H1 to H3).
The stop band misses at every crossing, as it does at the sign-off corners, for the reason given in `signoff/pending` (row `ostap:spec:stopband`). f0_typical is a row of the typical corner only, so its figures here are for reference.
The allpass bench takes its bias from bias_bank and bias_ref and carries the feedback port; its flatness is the all-pass fault that `allpass_inv:spec:allpass_flat` lists.

## Results on the design of a06e1c2

The crossings were run a fourth time with `make crossings` on commit a06e1c2, with the new MI-OTA stage: divider capacitors on vss where a bulk mixes a signal with a DC input, the mirror-gain follower cell mi_ota_fol, the vb loop's output stage at I_f, the Q ladder's fixed part at 130 and the nominal code at fcode 13.
The lead section is the extracted core, every other block the schematic.

| figure | row | ss_0C_hv | ff_70C_lv | ss_0C_mimlow | ff_70C_mimhigh |
|---|---|---|---|---|---|
| ac f0_hz (nominal codes, untrimmed) | f0_typical, typical only | 187.3 | 213.4 | 187.9 | 191.1 |
| ac q | q_nominal, 2.4 to 3.6 | 3.09 | 2.55 | 2.52 | 2.86 |
| ac stopband_db | stopband, at least 12 | **7.44** | **5.66** | **7.90** | **5.45** |
| stab pm_deg (weakest loop) | stability, at least 60 | 64.7 | 64.4 | 67.0 | 63.1 |
| stab pm_vb_deg | | 78.4 | 77.2 | 76.8 | 78.7 |
| stab pm_vcm_deg | | 82.2 | 83.9 | 82.5 | 83.6 |
| ota a_db (mi_ota's DC gain) | | 37.6 | 34.2 | 31.5 | 39.2 |
| ota a_fol_db (mi_ota_fol's DC gain) | | 33.6 | 33.8 | 28.8 | 37.5 |
| ota offset_mv | | -0.75 | 9.57 | -4.27 | 9.23 |
| ota op_out_top_p_vsd_mv | | 173.0 | 106.7 | 101.0 | 176.5 |
| allpass lead_flatness_db | | 2.72 | 2.00 | 2.55 | 1.99 |
| allpass lag_flatness_db | | 3.80 | 2.41 | 3.44 | 2.29 |
| ref vcm_ratio | | 0.676 | 0.670 | 0.727 | 0.638 |
| ref replica_minus_vcm_mv | | 0.02 | -0.10 | 0.04 | -0.09 |
| ref pu_release_ms, 1 ms ramp, fcode 0 / 13 / 63 | | 68.9 / 22.9 / 7.9 | 16.9 / 7.0 / 3.2 | 56.0 / 18.9 / 6.6 | 20.3 / 8.3 / 3.7 |
| ref vcm_error_at_release_mv, 1 ms ramp, fcode 13 / 63 | | 0.26 / 0.61 | 5.90 / 3.16 | 0.56 / 1.95 | 6.80 / 4.30 |

Every bench gave its values at every crossing. Q stays within 2.52 to 3.09 and the weakest loop keeps at least 63.1 degrees; the vb loop, which the four-finger pair units had taken down, keeps 76.8 degrees or more.
The allpass block bench drives each section alone through 1 kOhm from a source on vcm, with 1.3 pF as its load, and its figure differs from apcore's, which drives the lead section from the loop-resistor OTA with the lag section as its load.
The stop band misses at every crossing, as at the sign-off corners (`ostap:spec:stopband` in `signoff/pending`).

## What is still open

The crossings are recorded for the design of a06e1c2. The only row they miss is the stop band, which misses at the sign-off corners too and stands in `signoff/pending`.
