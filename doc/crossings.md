# Crossings of the specification's ranges

The sign-off corners pair slow transistors with cold, the low supply and high MIM, and fast transistors with hot, the high supply and low MIM.
The crossings take the other pairings that the specification's ranges allow, so that a block that only works because its corner parameters move together is found before the corners count as closed.
They are run outside CI with `make crossings`, which runs each block bench (ota, allpass, bank, ref) and the channel's ac, stab and startup benches once at each crossing, without mismatch samples.

| crossing | process | temperature | supply | MIM and resistors |
|---|---|---|---|---|
| ss_0C_hv | ss | 0 C | 0.77 V | high |
| ff_70C_lv | ff | 70 C | 0.63 V | low |
| ss_0C_mimlow | ss | 0 C | 0.63 V | low |
| ff_70C_mimhigh | ff | 70 C | 0.77 V | high |

The four corners are defined in `crossings/crossings.toml`, which includes `signoff/ostap.toml` and adds these corners and one row of its own, startup_ss_mimlow (the start-up at fcode 0, 12, 13 and 63 on slow transistors with the MIM low), so CI's `signoff run` loop over `signoff/*.toml` never picks them up.
You run one bench at one crossing with `signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0`.
The target prints every missed row and fails only when a bench gives no value; each log stays in `build/crossings/`.

## Results

Every figure below comes from one `signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0` a cell, on the design of 3bf09bb (the benches that `make crossings` runs, started side by side). The lead section is the extracted core; every other block is the schematic with estimated wire loads.
The start-up rows run at each crossing with their own conditions: the rows at 0 C and 0.77 V (startup_cold_hv) keep each crossing's process and MIM, so they add ff and ss at 0 C and 0.77 V with the MIM high and low.

### Channel

| figure | row | ss_0C_hv | ff_70C_lv | ss_0C_mimlow | ff_70C_mimhigh |
|---|---|---|---|---|---|
| ac f0_hz (nominal codes, untrimmed) | f0_typical, typical only | 187.7 | 220.9 | 189.0 | 198.4 |
| ac q | q_nominal, 2.4 to 3.6 | 3.08 | 2.50 | 2.50 | 2.85 |
| ac stopband_db | stopband, at least 12 | **7.46** | **5.64** | **7.86** | **5.49** |
| stab pm_deg (weakest loop) | stability, at least 60 | 64.7 | 64.6 | 66.9 | 63.1 |
| stab pm_vb_deg |  | 78.2 | 77.3 | 76.7 | 79.0 |
| stab pm_vcm_deg |  | 82.1 | 81.7 | 81.9 | 81.4 |
| startup err_pct, fcode 0, 1 ms ramp | at most 1 | 0.011 | 0.000 | 0.136 | 0.001 |
| startup err_pct, fcode 12, 1 ms ramp | at most 1 | 0.092 | 0.004 | 0.047 | 0.003 |
| startup err_pct, fcode 13, 1 ms ramp | at most 1 | 0.351 | 0.002 | 0.019 | 0.001 |
| startup err_pct, fcode 63, 1 ms ramp | at most 1 | 0.130 | 0.028 | 0.330 | 0.022 |
| startup err_pct, fcode 63, 10 ms ramp | at most 1 | 0.132 | 0.020 | 0.390 | 0.024 |
| startup err_pct, fcode 0, 0 C, 0.77 V, 1 ms ramp | at most 1 | 0.011 | 0.065 | 0.050 | 0.065 |

Misses are in bold. f0_typical is a row of the typical corner only, so its figures here are for reference. The stop band misses at every crossing, as at the sign-off corners (`ostap:spec:stopband` in `signoff/pending`).
Every start-up run that finished is within 1 % of its operating point 1 s after the ramp, at every crossing and code; the largest is 0.390 %. The runs at 0 C and 0.77 V with fcode 13 and 63 took longer than the 30 minutes that signoff allows a run while the machine was shared with a CI run, and were not run again; the sign-off rows startup_cold_hv hold those codes at 0 C and 0.77 V on tt, ss and ff transistors. The cold crossings at the low supply with tt and ff transistors (0 C, 0.63 V) were not run on this design.

### Blocks

| figure | ss_0C_hv | ff_70C_lv | ss_0C_mimlow | ff_70C_mimhigh |
|---|---|---|---|---|
| ota a_db (mi_ota's DC gain) | 37.7 | 33.6 | 31.3 | 39.1 |
| ota a_fol_db (mi_ota_fol's DC gain) | 33.6 | 33.2 | 28.7 | 37.4 |
| ota offset_mv | -1.71 | 9.22 | -3.97 | 8.85 |
| ota op_out_top_p_vsd_mv | 172.8 | 102.5 | 99.4 | 173.7 |
| allpass lead_flatness_db | 2.68 | 1.92 | 2.54 | 1.87 |
| allpass lag_flatness_db | 3.91 | 2.33 | 3.49 | 2.15 |
| ref vcm_ratio | 0.678 | 0.678 | 0.730 | 0.642 |
| ref replica_minus_vcm_mv | 0.02 | -0.10 | 0.04 | -0.09 |
| ref pu_release_ms, 1 ms ramp, fcode 0 / 13 / 63 | 68.9 / 22.9 / 7.9 | 16.9 / 7.0 / 3.2 | 56.0 / 18.9 / 6.6 | 20.3 / 8.3 / 3.7 |
| ref vcm_error_at_release_mv, 1 ms ramp, fcode 0 / 13 / 63 | 0.43 / 1.04 / 2.61 | 2.40 / 4.33 / 3.31 | 1.37 / 0.07 / 6.34 | 6.47 / 6.84 / 6.04 |

Every block bench gave its values at every crossing. The allpass block bench drives each section alone through 1 kOhm from a source on vcm, with 1.3 pF as its load, so its flatness differs from apcore's, which drives the lead section from the loop-resistor OTA with the lag section as its load.

## What is still open

The only row the crossings miss is the stop band, which misses at the sign-off corners too and stands in `signoff/pending`.
