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

RESULTS_TABLE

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

`xschem/schematics.py`, `xschem/bias_bank.py` and `xschem/bias_ref.py` type out the schematics, which are committed beside them.
The sizes and their reasons are in the schematics' comments.

## Using it

You need ngspice 45, xschem, GNU make, Python 3.11 and the SKY130 PDK at `$PDK_ROOT/sky130A`.
The project also needs `signoff`, the sign-off command installed on this machine.
Its last line is the verdict, and only `SIGNOFF PASS` means signed off.

Two commands do all the work on a fresh machine:

```
make typ
.ci/run
```

`make typ` netlists the schematics and runs every channel bench at 0.70 V and 27 C.
`.ci/run` installs the pinned Python packages (numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2, pytest 9.2.0), netlists from source and runs `make test`: the measurement tests, `signoff run` on each configuration in `signoff/`, and a print of `signoff/pending`.
`make corners CORNER=ss_0C` runs every bench at one corner.

The rows that are not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`.
The design's review is in `doc/design_review.rst`, the status of each finding in `docs/review.md`, and the design failures met on the way in `docs/design-notes.md`.
