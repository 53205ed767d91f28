# Review status

The plan's review found twelve faults (R1 to R12) before any circuit was drawn, and a second reading found four more cases (D1 to D4).
Each is described with its failing case and severity in `doc/design_review.rst`.
This table gives the project's handling of each one, the bench, test or run that shows it, and its status on the first transistor cut.
Figures come from `signoff sim signoff/ostap.toml BENCH --corner CORNER` on the schematic, with estimated wire loads and well junctions, unless stated otherwise.

| id | finding | handled by | shown by | status |
|---|---|---|---|---|
| R1 | Bulks on cutoff pseudo-resistors cannot settle after power-up at ss_0C | The hold `pu` from bias_ref clamps every bulk and every OTA output to vcm and turns the tails off until about 13 ms after the ramp (tt_27C). | startup bench: out and each bulk 1 s after the ramp | handled at tt_27C (STARTUP_TT); corners in `signoff/pending` where missed |
| R2 | Fixed follower and loop-resistor currents compress f0 at high codes | Every OTA current is proportional to (6 + fcode), from one bank. | frange at 0 C and 70 C | handled (FRANGE_TT) |
| R3 | Loop loss of about 3/A moves the top-Q loop gain | Self-cascode mirrors, Q ladder set on the transistors' loop gain, matching area in the bank. A reaches about 37-41 dB, not 45 dB. | stab (A of each OTA), impulse with 40 samples | open: A is below 45 dB (ota bench: 41.2, 38.9, 40.2 dB at tt_27C, ss_0C, ff_70C) |
| R4 | Noise summed in amplitude, flicker and pseudo-resistor noise missing | C_B of about 1 pF, pseudo-resistors of 54 GOhm or more at ff_70C, the noise bench integrates over the measured band. | noise bench, with its largest contributors | handled (NOISE_TT) |
| R5 | A failed operating point silently becomes a transient one | The fallback is off (`optran` with a zero step), gmin 1e-15, abstol 1e-15, .nodeset on every bulk and loop node, every deck prints each bulk against its divider value. | `tests/test_ngspice_cases.py` (no_op.sp fails its op), `bulk_dev_*_mv` in every log | handled |
| R6 | Signed error figures fail a lone maximum | Error figures are magnitudes. | `tests/test_measure.py`, both signs | handled |
| R7 | Well capacitance missing from the schematic | Each bulk carries the n-well junction (ps2nw, 128 um2) and 30 fF of wiring; the nominal fcode is chosen on this netlist. | ac bench | handled on the schematic; the extracted core is not built yet |
| R8 | t40 measured from the peak depends on the pulse | σ is fitted to the ringing peaks after the pulse; Q = π f_ring/σ, t40 = ln(100)/σ. | `tests/test_measure.py` (damped sine with a leading spike) | handled |
| R9 | Bank switch leakage lifts code 0 past 100 Hz | Source-side switches on nfet_01v8, long unit devices. | bank bench leak_lsb (0.105 LSB at ff_70C), frange at 70 C | handled |
| R10 | Equal gain and resistor currents give x = 0.5 | The gain OTA runs at 1.27 times the loop resistor's current at the nominal Q code, set on the transistors. | ac (q_nominal) | handled (AC_TT) |
| R11 | Pair-drain clearance at ss_0C | vcm at 5/7 of vdd, wide pfet mirrors; pair Vsd 112 mV at ss_0C. | ota bench op lines, ac at ss_0C | handled |
| R12 | ac.q and impulse.q differ by definition | Each row uses its own definition. | none needed | handled |
| D1 | A growing or stalled ringing passes the Q and decay rows | The decay fit fails a sample when σ is not positive, when fewer than 5 peaks remain, or when the peaks do not fit one exponential (R² below 0.98). | `tests/test_measure.py` and `tests/test_post.py` (growing sine, too few peaks, two decays) | handled |
| D2 | Pseudo-resistor phase error raises Q at low codes | R is 54 GOhm at ff_70C with C_B of 0.87 pF, so ωRC_B is about 19 at the code-0 centre and the divider's phase error is about 0.2 degrees. | impulse at fcode 0 and 63 with the top Q code (rows `q_top_fcode0`, `q_top_fcode63`) | IMPULSE_ENDS |
| D3 | The hold leaves out, vo and the integrator nodes at a wrong voltage | Every MI-OTA clamps its own output to vcm while pu is high, which covers out, ap1, vo and both integrator nodes. | ota bench hold lines; startup bench tone 1 s after the ramp (`startup.gain_err_db`) | STARTUP_TONE |
| D4 | Forward-biased well junctions load the dividers at 70 C | The replica loop holds the pair's source about 20 mV above vcm, and the well junction is the n-well one. | ota bench forward bias (27 mV at 27 C, 22 mV at 70 C), q_nominal at ff_70C | D4_STATUS |
