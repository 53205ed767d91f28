# OSTAP

OSTAP is a tunable second-order band-pass channel for a wearable chest patch that listens to heart and breath sounds.
It is centred at 200 Hz with a Q of 3, draws under 0.6 uW from a 0.63-0.77 V supply, works from 0 to 70 C, and is built on SKY130.
Two first-order all-pass sections made of multiple-input bulk-driven OTAs (MI-OTAs), one with phase lead and one with phase lag, form a loop that a gain OTA closes.
An OTA connected as a resistor loads the loop node, and the ratio of the gain OTA's transconductance to the loop resistor's sets Q.
OSTAP has no logic: the frequency and Q codes switch mirror branches directly.

```
 sensor EMF ──1 MΩ──► inp ──┐                        vcm (made inside, 5/7 of vdd)
 (return on vcm)            │                          │
                      ┌─────▼──────┐   out   ┌─────────┴──┐
                 ┌───►│ gain OTA   ├───┬────►│ loop R OTA │  (out on both minus inputs)
                 │ vo │ (+inp, +vo)│   │     └────────────┘
                 │    └────────────┘   │ 2 pF load
                 │                     ▼
                 │  ┌──────────────┐  ┌──────────────┐
                 └──┤ allpass_ninv │◄─┤ allpass_inv  │◄── out
                    │  (lag)       │  │  (lead)      │
                    └──────────────┘  └──────────────┘
 bias_bank: iref ─► one current per OTA, each proportional to (6 + fcode),
            the gain OTA's also scaled by qcode.   bias_ref: vb, vcm, power-up hold pu.
```

## Results

Every figure below is from the schematic (xschem leaf cells with estimated wire loads and well junctions), from `signoff run signoff/ostap.toml` on commit 556fe6f.
The worst corner is given, with the least and greatest over tt_27C, ss_0C and ff_70C.

| row | specification | worst | where | range | status |
|---|---|---|---|---|---|
| f0_typical | 192-208 Hz, nominal codes, tt only | 200.2 Hz | tt_27C | | met |
| f0_trimmed | 192-208 Hz after the nearest code | 198.3 Hz | ss_0C (fcode 28) | 198.3 to 200.2 | met |
| f_low_reach | at most 100 Hz at fcode 0, 0 and 70 C | 78.3 Hz | ff_70C, 0 C | 52.4 to 78.3 | met |
| f_high_reach | at least 400 Hz at fcode 63, 0 and 70 C | 303.0 Hz | ss_0C, 0 C | 303.0 to 686.0 | missed |
| q_nominal | 2.4-3.6 | 2.63 | ff_70C | 2.63 to 3.00 | met |
| q_mismatch | at most 9, top Q code, 40 samples at ss_0C and ff_70C | 5.23 | ss_0C | 9 of 80 samples fail the decay fit | open |
| decay_40db | at most 150 ms, as above | 54.4 ms | ss_0C | same 9 samples | open |
| thd | at most 1 % at 20 mVpp | 0.93 % | ss_0C | 0.12 to 0.93 | met |
| noise | at most 120 uVrms | 90.6 uVrms | ff_70C | 76.5 to 90.6 | met |
| power | at most 0.6 uW, tt only | 0.383 uW | tt_27C | | met |
| startup | at most 1 % at 1 s | 0.74 % | tt_27C | 0.004 to 0.74 | met |
| tone_gain | at most 1 dB | 0.074 dB | ss_0C | 0.039 to 0.074 | met |
| stability | at least 60 degrees | 64.0 degrees | ff_70C | 64.0 to 67.8 | met |
| model_f0 | at most 3 % | | | the model is not built yet | open |
| noise_stretch | at most 80 uVrms (stretch) | 90.6 uVrms | ff_70C | 76.5 to 90.6 | missed |
| thd_stretch | at most 0.5 % at 40 mVpp (stretch) | 1.99 % | ss_0C | 0.29 to 1.99 | missed |
| q_top_fcode_ends | at most 9 at the top Q code, fcode 0 and 63 (own row) | 4.68 | tt_27C, fcode 0 | 2.61 to 4.68 | met |
| startup_tone | at most 1 dB, tone 1 s after the ramp (own row) | 0.116 dB | ss_0C | 0.032 to 0.116 | met |

The channel is not signed off: `signoff run` ends in SIGNOFF OPEN, and every row that is missed or open is listed with its reason in `signoff/pending`.
The drawn core, the Python model, the planted faults, mc200 and the datasheet are not built yet.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 0.63-0.77 V |
| inp | input | signal, DC at vcm |
| out | output | band-pass output, DC at vcm, drives 2 pF |
| vcm | output | reference made inside at 5/7 of vdd, the sensor's return |
| iref | input | 10 nA reference current sunk into the IP |
| fcode0-fcode5 | input | frequency code, CMOS levels, static (fcode0 is the LSB) |
| qcode0-qcode2 | input | Q code, CMOS levels, static (qcode0 is the LSB) |

The nominal codes are fcode 15 and qcode 5.

## Blocks

| cell | source | function |
|---|---|---|
| mi_ota | `xschem/mi_ota.sch` | bulk-driven pfet_01v8_lvt pair with capacitive bulk dividers, triode degeneration and self-cascode mirrors |
| pseudo_res | `xschem/pseudo_res.sch` | two cutoff nfet_01v8_lvt in anti-parallel across each divider capacitor |
| ap_cap | `xschem/ap_cap.sch` | the all-pass capacitor, an array of cap_mim_m3_1 units |
| bias_bank | `xschem/bias_bank.sch` | nfet_01v8_lvt mirror bank with source-side code switches |
| bias_ref | `xschem/bias_ref.sch` | vcm follower, vb replica loop and the power-up hold |
| allpass_inv, allpass_ninv | `spice/` | two MI-OTAs and ap_cap each |
| channel | `spice/channel.spice` | the whole channel with estimated wire loads |

The `.sch` files are the sources of the leaf cells.
The sizes and their reasons are in the schematics' comments.

## Using it

You need ngspice 45, xschem, GNU make, Python 3.11 and the SKY130 PDK at `$PDK_ROOT/sky130A`.
The project also needs `signoff`, the sign-off command installed on this machine.
Its last line is the verdict, and only `SIGNOFF PASS` means signed off.

Two commands do all the work on a fresh machine:

```
make typ
make test
```

Both first install the pinned Python packages (numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2, pytest 9.2.0) and netlist the schematics.
`make typ` runs every channel bench at 0.70 V and 27 C.
`make test` runs the measurement tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. It fails when signoff ends in SIGNOFF FAIL or SIGNOFF ERROR. CI (`.ci/run`) checks the tools and runs this command.
`make corners CORNER=ss_0C` runs every channel bench at one corner, and `make blocks CORNER=ss_0C` the block benches (ota, allpass, bank, ref).

The rows that are not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`.
The design review, with the status of each finding and the run that shows it, is in `doc/design_review.rst`, and the design failures met on the way in `doc/design_notes.md`.
