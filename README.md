# OSTAP

OSTAP is a tunable second-order band-pass channel for a wearable chest patch that listens to heart and breath sounds.
It is centred at 200 Hz with a Q of 3, draws under 0.6 uW from a 0.63-0.77 V supply, works from 0 to 70 C at the tt, ss and ff corners, and is built on SKY130.
Two first-order all-pass sections made of multiple-input bulk-driven OTAs (MI-OTAs), one with phase lead and one with phase lag, form a loop that a gain OTA closes.
An OTA connected as a resistor loads the loop node, and the ratio of the gain OTA's transconductance to the loop resistor's sets Q.
OSTAP has no logic: the frequency and Q codes switch mirror branches directly. So it has no logic bench, no logic fault and no OpenROAD flow.
The datasheet, written as a user guide, is `doc/datasheet.md`.

```
 sensor EMF ──1 MΩ──► inp ──┐                        vcm (made inside, near mid-rail)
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

The figures below are from `signoff run signoff/ostap.toml` and `signoff run signoff/allpass_inv.toml` on commit 3bf09bb.
The lead all-pass section `allpass_inv` is the extracted layout in every channel bench; every other block is the schematic (xschem leaf cells with estimated wire loads and well junctions), so signoff labels the channel's rows "schematic".
The worst corner is given, with the least and greatest over tt_27C, ss_0C and ff_70C.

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

The drawn core has zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and 121 960 um2 (signoff run signoff/allpass_inv.toml on 3bf09bb).
The channel is not signed off: `signoff run` ends in SIGNOFF OPEN, and every row that is missed or open is listed with its reason in `signoff/pending`.
The datasheet (`doc/datasheet.md`) says what each missed row means for you. The crossings of the specification's ranges are recorded in `doc/crossings.md`, and the layout is pictured in `doc/allpass_inv_layout.png`.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 0.63-0.77 V |
| inp | input | signal, DC at vcm |
| out | output | band-pass output, DC at vcm. Load it with 2 pF to ground, the specification's load. With a lighter load the second resonance rises toward the centre, and with no load it peaks above it |
| vcm | output | reference made inside at nb + 3/7 (vdd - nb), where nb is one nfet mirror Vgs above vss (0.444 to 0.488 V from fcode 0 to 63 at tt_27C, ref bench); the sensor's return |
| iref | input | 10 nA reference current sunk into the IP |
| fcode0-fcode5 | input | frequency code, CMOS levels, static (fcode0 is the LSB) |
| qcode0-qcode2 | input | Q code, CMOS levels, static (qcode0 is the LSB) |

The nominal codes are fcode 13 and qcode 5.

## Blocks

| cell | source | function |
|---|---|---|
| mi_ota | `xschem/mi_ota.sch` | bulk-driven pfet_01v8_lvt pair with capacitive bulk dividers, triode degeneration and self-cascode mirrors |
| mi_ota_fol | `xschem/mi_ota_fol.sch` | the followers' MI-OTA: mi_ota with output mirrors of gain 3 |
| pseudo_res | `xschem/pseudo_res.sch` | two cutoff nfet_01v8_lvt in anti-parallel across each divider capacitor |
| ap_cap | `xschem/ap_cap.sch` | the all-pass capacitor, an array of cap_mim_m3_1 units |
| bias_bank | `xschem/bias_bank.sch` | nfet_01v8_lvt mirror bank with source-side code switches |
| bias_ref | `xschem/bias_ref.sch` | vcm follower, vb replica loop and the power-up hold |
| allpass_inv | `spice/allpass_inv.spice`, drawn by `layout/allpass_inv.tcl` | mi_ota, mi_ota_fol and ap_cap, phase lead: the drawn core, simulated extracted |
| allpass_ninv | `spice/allpass_ninv.spice` | mi_ota, mi_ota_fol and ap_cap, phase lag |
| channel | `spice/channel.spice` | channel_core, with every feedback wire on a port, and channel, which joins them |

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

Both first install the pinned Python packages (numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2, pytest 9.2.0), netlist the schematics, draw the lead core and write its LVS netlist: every channel bench simulates the extracted core.
`make typ` runs every channel bench at 0.70 V and 27 C (about 25 minutes on a fresh clone of 3bf09bb with 8 cores, most of it the start-up bench's seven transients).
`make test` runs the measurement tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. It fails when signoff ends in SIGNOFF FAIL or SIGNOFF ERROR. CI (`.ci/run`) checks the tools, runs `make typ` on its clean checkout as you would on a fresh clone, and then `make test`.
`make corners CORNER=ss_0C` runs every channel bench at one corner, and `make blocks CORNER=ss_0C` the block benches (ota, allpass, bank, ref).
`make layout` draws the core with Magic into `build/layout/`, `make lvs` matches it against the schematic, and `make crossings` runs the block benches and the channel's ac, stab and startup benches at the four crossings of the specification's ranges (outside CI).
`make typ` and `make corners` leave the mismatch samples out. They read each bench's log and `spec/values.csv` (`ostap/benchruns.py`): a SIGNOFF ERROR, an ngspice error, or a bench without a figures line or without a value for each of its rows fails the target, while a missed row is only printed. `make blocks` and `make crossings` read their runs the same way, and the logs stay in `build/corners/`, `build/blocks/` and `build/crossings/`.
`make model` runs the Python model (`model/`, described in `doc/model.md`) at one corner (`CORNER=tt_27C` by default) and writes its plots into `build/model/`; the sign-off bench `model` runs the same model at every corner and holds its centre frequency to the transistors'.
`make mc200` gives Q over 200 model samples at the highest Q code at ss_0C and ff_70C, from the block decks' own 40 mismatch samples, against the transistors' 40 (outside CI, about half an hour; recorded in `doc/mc200.md`).
`make stretch` runs the model at ff_70C at the nominal code and at fcode 24, and prints each OTA's share of the noise and what a higher current with larger all-pass capacitors would give (the datasheet's section on the stretch rows).
`make curves` re-makes the datasheet's curves (`doc/curve_*.png`) from the decks in `benches/curves/` at tt_27C (outside CI, about ten minutes).

The planted faults are the `[[fault]]` entries of `signoff/ostap.toml` and `signoff/allpass_inv.toml`, each a patch in `tests/faults/` that `signoff run` applies to a copy: an MI-OTA divider capacitor at half its area, planted twice: once caught by q_nominal on the transistors, and once by the own row model_q on the model. model_q holds the model's Q at the nominal codes to 2.4-3.6; it reads 2.55 to 3.25 over the three corners, and 1.39 to 1.65 with the fault (model bench on 14ce9ce, and the fault's run under `signoff run signoff/ostap.toml --only faults`). The other faults are a bank DAC bit at half its weight (caught by f0_typical), and a pair unit of the drawn core with its well on the other bulk (caught by LVS).

The rows that are not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`.
The design review, with the status of each finding and the run that shows it, is in `doc/design_review.rst`, and the design failures met on the way in `doc/design_notes.md`.
