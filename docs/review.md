# Review status

The plan's review found twelve faults (R1 to R12) before any circuit was drawn, and a second reading found four more cases (D1 to D4).
Each is described with its failing case and severity in `doc/design_review.rst`.
This table gives the project's handling of each one, the bench, test or run that shows it, and its status on the first transistor cut.
Figures come from `signoff sim signoff/ostap.toml BENCH --corner CORNER` on the schematic, with estimated wire loads and well junctions, unless stated otherwise.

| id | finding | handled by | shown by | status |
|---|---|---|---|---|
| R1 | Bulks on cutoff pseudo-resistors cannot settle after power-up at ss_0C | The hold `pu` from bias_ref clamps every bulk and every OTA output to vcm and turns the tails off until about 13 ms after the ramp (tt_27C). | startup bench: out and each bulk 1 s after the ramp | handled: out is within 0.004 to 0.74 % of its operating point 1 s after the ramp (signoff run of 556fe6f) |
| R2 | Fixed follower and loop-resistor currents compress f0 at high codes | Every OTA current is proportional to (6 + fcode), from one bank. | frange at 0 C and 70 C | handled in the bank; f_high_reach still misses at ss_0C, 0 C (303 Hz, signoff run of 556fe6f), where the MI-OTA's output mirror runs out of room, and is listed |
| R3 | Loop loss of about 3/A moves the top-Q loop gain | Self-cascode mirrors, Q ladder set on the transistors' loop gain, matching area in the bank. A reaches about 37-41 dB, not 45 dB. | stab (A of each OTA), impulse with 40 samples | open: A is 40.6, 37.7 and 39.7 dB at tt_27C, ss_0C and ff_70C (ota bench), below 45 dB; listed as ota_gain |
| R4 | Noise summed in amplitude, flicker and pseudo-resistor noise missing | C_B of about 0.9 pF at ff_70C, pseudo-resistors of 18.7 GOhm at ff_70C (ota bench), the noise bench integrates over the measured band. | noise bench, with its largest contributors | handled: 76.5 to 90.6 uVrms (signoff run of 556fe6f) |
| R5 | A failed operating point silently becomes a transient one | The fallback is off (`optran` with a zero step), gmin 1e-15, abstol 1e-15, .nodeset on every bulk and loop node, every deck prints each bulk against its divider value. | `tests/test_ngspice_cases.py` (no_op.sp fails its op), `bulk_dev_*_mv` in every log | handled |
| R6 | Signed error figures fail a lone maximum | Error figures are magnitudes. | `tests/test_measure.py`, both signs | handled |
| R7 | Well capacitance missing from the schematic | Each bulk carries the n-well junction (ps2nw, 200 um2) and 30 fF of wiring; the nominal fcode is chosen on this netlist. | ac bench | handled on the schematic; the extracted core is not built yet |
| R8 | t40 measured from the peak depends on the pulse | σ is fitted to the ringing peaks after the pulse; Q = π f_ring/σ, t40 = ln(100)/σ. | `tests/test_measure.py` (damped sine with a leading spike) | handled |
| R9 | Bank switch leakage lifts code 0 past 100 Hz | Source-side switches on nfet_01v8, long unit devices. | bank bench leak_lsb (0.105 LSB at ff_70C), frange at 70 C | handled |
| R10 | Equal gain and resistor currents give x = 0.5 | The gain OTA runs at 1.24 times the loop resistor's current at the nominal Q code, set on the transistors. | ac (q_nominal) | handled: q_nominal 2.63 to 3.00 (signoff run of 556fe6f) |
| R11 | Pair-drain clearance at ss_0C | vcm at 5/7 of vdd, wide pfet mirrors; the pair keeps 103 mV of source-drain voltage at ss_0C in the channel (operating point of the ac deck on 556fe6f). | ota bench op lines, ac at ss_0C | handled |
| R12 | ac.q and impulse.q differ by definition | Each row uses its own definition. | none needed | handled |
| D1 | A growing or stalled ringing passes the Q and decay rows | The decay fit fails a sample when σ is not positive, when fewer than 5 peaks remain, or when the peaks do not fit one exponential (R² below 0.98). | `tests/test_measure.py` and `tests/test_post.py` (growing sine, too few peaks, two decays) | handled |
| D2 | Pseudo-resistor phase error raises Q at low codes | The pseudo-resistors are 18.7 GOhm at ff_70C with C_B of 0.87 pF, so ωRC_B is about 8 at the code-0 centre (77 Hz) and the well adds only a small capacitance to the divider. | impulse at fcode 0 and 63 with the top Q code (rows `q_top_fcode0`, `q_top_fcode63`) | handled: Q at the top Q code is 2.61 to 4.68 at fcode 0 and 63 (signoff run of 556fe6f); at ff_70C Q falls rather than rises at fcode 0 |
| D3 | The hold leaves out, vo and the integrator nodes at a wrong voltage | Every MI-OTA clamps its own output to vcm while pu is high, which covers out, ap1, vo and both integrator nodes. | ota bench hold lines; startup bench tone 1 s after the ramp (`startup.gain_err_db`) | handled: the tone comes out within 0.032 to 0.116 dB of the .ac gain (signoff run of 556fe6f) |
| D4 | Forward-biased well junctions load the dividers at 70 C | The vb replica is one string of the pair's array at the string's current, so the pair's source sits on vcm: 0.7, 0.4 and -0.7 mV from it at ss_0C, tt_27C and ff_70C (ref bench on 556fe6f), falling with temperature, and the well junction is the n-well one. | ref bench forward bias, q_nominal at ff_70C | handled: q_nominal at ff_70C is 2.63 (signoff run of 556fe6f) |
