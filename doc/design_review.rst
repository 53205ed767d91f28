Design review
=============

The plan was reviewed twice before and during the first transistor cut, by
readers who had only the specification and the plan. Each finding below was
worked through as a concrete case at the worst corner. The table keeps the
failing case, its severity, the fix (or the reason for none) and the bench,
test or run that covers it. Findings R1 to R12 come from the first reading;
D1 to D4 from the second, and each of those was checked by a short simulation
or by recomputing the budget on the first-cut netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 24 14 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status

   * - R1
     - Pseudo-resistor R moves by 10^2 to 10^4 between ss_0C and ff_70C, so
       no R both settles the bulks within 1 s at ss_0C and stays high at
       ff_70C. Bulks keep their power-up charge and start-up fails.
     - high
     - R is sized for noise and phase error. A power-up hold (pu) ties each
       bulk and each OTA output to vcm until vb and vcm are in range; the
       OTAs run through the hold (S3).
     - startup bench at every corner, with every bulk's deviation at 1 s
     - handled: out is within 0.004 to 0.27 % of its operating point 1 s after the ramp (signoff run of 08178f2; the start-up bench starts from 0 since 9864052, see S1)

   * - R2
     - Fixed follower and loop-resistor currents add about 15 degrees of lag
       at code 63, so f0 there falls 10 to 13 percent and the top-Q loop
       gain rises.
     - high
     - Every OTA current is proportional to (6 + fcode).
     - frange at 0 and 70 C
     - handled: f_high_reach is at least 421.1 Hz (ss_0C, 0 C, signoff run of 08178f2) with the 13-unit all-pass capacitor at the nominal fcode 14

   * - R3
     - Loop loss is about 3/A. With A near 31 dB the corner drift and
       40-sample mismatch push the top Q code past Q = 9.
     - high
     - Self-cascode outputs for A of at least 45 dB, the Q ladder set on the
       transistors' loop gain, matching area in the bias path.
     - impulse bench (40 samples), stab bench prints each OTA's A
     - open: A is 31 to 39 dB (ota bench; crossings on 58af68e), below 45 dB; listed as ota_gain. q_mismatch holds (at most 5.88, signoff run of 08178f2)

   * - R4
     - The noise budget was summed in amplitude and left out flicker and
       pseudo-resistor noise, so ff_70C reaches 106 to 118 uVrms.
     - high
     - Budget in power, R at ff_70C well above 10 GOhm, C_B near 1 pF.
     - noise bench at every corner, with its largest contributors
     - handled: 74.5 to 88.5 uVrms (signoff run of 08178f2)

   * - R5
     - On GOhm bulk nodes a failed operating point silently becomes a short
       transient from zero, and every later analysis starts from wrong bulks.
     - high
     - The transient fallback is off, gmin is 1e-15, tolerances are tight,
       the bulks get a .nodeset and every deck prints each bulk against its
       divider value.
     - ``tests/test_ngspice_cases.py`` (no_op.sp fails its operating point), bulk lines in every bench log
     - handled

   * - R6
     - Signed error figures can be slightly negative on a working circuit and
       then fail a lone maximum.
     - medium
     - Error figures are printed as magnitudes.
     - measurement unit tests with both signs
     - handled

   * - R7
     - The well capacitance was missing from the schematic, so extraction
       moves f0 by about 3 percent.
     - medium
     - An estimated well capacitance and junction on every bulk, the nominal
       code chosen on the simulated netlist.
     - ac bench
     - handled: the lead section is drawn and extracted in every channel bench, and the nominal code (fcode 14) is chosen on that netlist

   * - R8
     - t40 measured from the peak times only 27 dB of ringing because the
       pulse feeds straight through.
     - medium
     - The decay rate is fitted to the ringing peaks after the pulse.
     - decay-fit unit tests
     - handled

   * - R9
     - Lvt bank switches leak up to 1 nA per unit at ff_70C, so code 0 can
       rise past 100 Hz.
     - medium
     - Series switches on nfet_01v8 at the source side, long unit devices.
     - frange at ff_70C, bank bench off-leakage
     - handled

   * - R10
     - Equal gain and loop-resistor currents give x = 0.5, not 0.714.
     - medium
     - Gain OTA at about 1.5 times the loop-resistor OTA.
     - ac bench (q_nominal)
     - handled: q_nominal 2.61 to 3.37 (signoff run of 08178f2)

   * - R11
     - Pair-drain clearance at ss_0C is 55 to 105 mV.
     - medium
     - vcm near 0.58 vdd, wide nfet loads.
     - ac and thd at ss_0C, operating-point lines
     - handled

   * - R12
     - ac.q (peak over bandwidth) reads 2.92 for a pole Q of 3.
     - low
     - Both definitions are stated and each row uses its own.
     - none needed
     - handled

   * - D1
     - At the highest Q code a mismatch sample with a loop gain just above 1
       rings with a growing envelope. The fit gives a negative σ, so Q and
       t40 come out negative and pass rows that have only a maximum.
     - high
     - The decay fit fails the sample when σ is not positive, when fewer than
       five ringing peaks remain, or when the peaks do not fit one
       exponential (R² below 0.98). The post then exits non-zero and the
       sample counts as unmeasured, which fails the row.
     - decay-fit unit tests with a growing sine, too few peaks and two decays
     - handled

   * - D2
     - The bulk divider's phase error grows as the centre falls. With
       R = 10 GOhm, C_B = 0.5 pF and a 0.4 pF well at 100 Hz it lifts the
       loop gain by about 19 percent, and at the top Q code the 40-sample
       spread then reaches oscillation. Only the nominal code was checked.
     - high
     - The pseudo-resistors are about 19 GOhm at ff_70C and C_B is about
       0.9 pF with a small well, so ωRC_B is about 8 at the code-0 centre.
       The top Q code is also run at fcode 0 and 63 at every corner, where
       Q stays between 2.3 and 4.8 and falls, rather than rises, at fcode 0
       at ff_70C.
     - impulse at the top Q code with fcode 0 and 63 (row q_top_fcode_ends)
     - handled: Q at the top Q code is 2.47 to 5.51 at fcode 0 and 63 (q_top_fcode_ends, signoff run of 08178f2)

   * - D3
     - During the hold the bulks are clamped but the loop nodes float near
       0 V, so the divider capacitors store a wrong voltage that feedback then
       holds for minutes. The bulk deviations alone do not show it.
     - high
     - Every MI-OTA also clamps its own output to vcm while pu is high, which
       covers out, ap1, vo and both integrator nodes. The clamps are pfets
       driven from a local inverter, because an nfet from pu has only 0.18 V
       of gate drive at ss_0C.
     - ota bench hold lines; startup bench with a centre tone 1 s after the
       ramp held to the .ac gain (row startup_tone)
     - handled: the tone comes out within 0.020 to 0.112 dB of the .ac gain (signoff run of 08178f2)

   * - D4
     - Forward-biased source junctions at 70 C give each bulk a conductance
       of about 0.3 nS against 1.8 nS of capacitive admittance at 200 Hz,
       which lowers the loop gain by about a quarter and Q below 2.4.
     - high
     - The vb replica is one string of the pair's array at that string's
       current, so the pair's source sits on vcm (ref bench: 0.7, 0.4 and
       -0.7 mV from it at ss_0C, tt_27C and ff_70C), which leaves the well
       junction without forward bias and lets it fall slightly with
       temperature. The well junction is the n-well one rather than the
       deep n-well one.
     - q_nominal at ff_70C, forward bias and junction current in the ota
       bench
     - handled: q_nominal at ff_70C is 3.13 (signoff run of 08178f2)

Review of the first transistor cut
----------------------------------

The sign-off run of the first transistor cut, its run folders and a few extra
runs of the benches were read against the specification. Findings C1 to C9
come from that reading. V1 to V5 come from a review of one change made in
answer to it (vcm made as nb + 3/7 (vdd - nb) instead of 5/7 of vdd), by a
reader who had no part in the change and worked each case in simulation.
Figures in the status column come from ``signoff run signoff/ostap.toml`` on
the design of acb6965 (lead section extracted, other blocks schematic) unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 24 14 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C1
     - No room above vcm at 0.63 V: at ff, 70 C, 0.63 V, Q at the nominal
       codes was 1.91, the gain OTA's pfet stack had 180 mV and A was 38 to
       41 dB. The same room kept f_high_reach at 303 Hz at ss_0C.
     - high
     - Pair four times wider (same unit), wider and shorter mirrors, vcm on
       the nfet mirrors.
     - crossings; q_nominal; f_high_reach
     - partly handled: Q at ff_70C_lv is 2.63 (crossings on 58af68e);
       f_high_reach is met at 421.1 Hz with the 13-unit capacitor (signoff
       run of 08178f2); A is 31 to 39 dB (row ota_gain)
   * - C2
     - Q at the top Q code collapsed downward under mismatch, and 9 of 80
       samples could not be measured.
     - high
     - Offset sigma cut from 31-47 to 20-25 mV (wider pair at a quarter of
       the replica's density); the decay fit measures a short ringing with a
       damped sine and still fails a stalled or growing one.
     - q_mismatch, decay_40db; own row q_nominal_mismatch; decay-fit tests
     - handled for q_mismatch (2.07 to 5.88) and decay_40db (at most
       44.1 ms), all 80 samples measured (signoff run of 08178f2);
       q_nominal_mismatch is met on 3bf09bb (2.63 to 3.39, signoff run)
   * - C3
     - Bulks 10 to 30 mV below their divider values, growing with
       temperature.
     - medium
     - None yet: the wider pair's sources sit below their bulks, which
       lowers the junction load, but the nfet pseudo-resistors' n+ junctions
       remain.
     - bulk_dev lines of every bench
     - open: up to 41 mV at ss_0C_hv (crossings, final run)
   * - C4
     - The all-pass is not flat (1.2 to 2.0 dB), and the channel has a
       second resonance only 5.8 dB below its peak.
     - high
     - apcore on the drawn core and the own row stopband measure it. A
       stronger vcm follower and faster followers reached 1.07 to 1.37 dB
       and were set aside (design notes, "vcm as a signal ground, and the
       followers' bandwidth").
     - apcore (allpass_flat); stopband
     - open: allpass_flat 3.65 to 4.19 dB, stopband 6.10 to 7.03 dB
       (signoff runs of 08178f2); both pending
   * - C5
     - Noise from the gain OTA's nfet mirror bottoms keeps the stretch row at
       90.6 uVrms.
     - low
     - The mirror bottoms are four times wider (W 40/L 8) after the re-size.
     - noise bench contributors
     - improved: 74.5 to 88.5 uVrms (signoff run of 08178f2); the stretch
       row misses at ff_70C, and the model shows a way to 72.5 uVrms there
       (datasheet, "The stretch rows")
   * - C6
     - Two schematic writers, two documents folders, ideal vb servos in two
       block benches.
     - medium
     - The writers were checked to reproduce the committed schematics
       exactly and removed; one doc/ folder; ota and allpass benches take
       their bias from bias_bank and bias_ref.
     - this table; make netlist
     - handled
   * - C7
     - The hold's release followed the code, and at fcode 63 it released
       during a 10 ms ramp.
     - high
     - A ramp-end detector holds pu until the supply stops rising.
     - ref bench; own row startup_slow_ramp
     - partly handled: no release during any ramp at any code, corner or
       crossing, and every start-up row is met (see H1); the wait after the
       ramp still follows the code (hold_wait_follows_code)
   * - C8
     - stab.sp carried its own copy of the channel, and bias_ref's loops were
       not shown.
     - high
     - Every feedback wire leaves channel_core on a port that channel joins;
       the stability bench breaks them there, bias_ref's vb and vcm loops
       included.
     - stab bench on the extracted core
     - handled: weakest loop 61.7 degrees (ff_70C); vb loop 74 to 77 degrees
   * - C9
     - ``make typ`` failed on a fresh clone because it ran the mismatch
       samples.
     - medium
     - typ runs without mismatch, runs every bench and fails only when a
       bench gives no value.
     - make typ
     - handled
   * - V1
     - The string that makes vcm now hangs from nb with 0.28 pA at ss_0C, so
       at fcode 63 vcm is 298 mV short of its final value when the hold
       releases (1 ms ramp).
     - high
     - None yet.
     - startup_slow_ramp; ref bench
     - handled by the hold-time divider: startup_slow_ramp 0.026 to 0.670 %
       (signoff run of 08178f2); its own faults are H1 to H4
   * - V2
     - The room probes of the lead section named schematic nets that the
       extracted core calls by flattened names, so frange and startup gave no
       value.
     - high
     - The probes use the extracted names.
     - every channel bench log
     - handled
   * - V3
     - At ss_0C nb is above vdd/2, so the new tap gives less room above vcm
       than 5/7 would, while the nfet tops keep 330 to 400 mV spare.
     - medium
     - None in the split; f_high_reach is met through the smaller all-pass
       capacitor instead (421.1 Hz).
     - f_high_reach; thd
     - open: the pfet stacks' room is the larger part of the thd miss at
       ss_0C (design notes, "THD at ss_0C, the cause"); pending as thd
   * - V4
     - At ff_70C the string pushes 6.2 nA into nb, so the bias_ref mirrors
       carry 3.5 to 9.7 times their current at fcode 0 and vcm hardly follows
       the code.
     - medium
     - None yet.
     - ref bench at ff_70C
     - open
   * - V5
     - The vcm follower's input nfet keeps 60 mV at ss_0C, fcode 63, against
       88 mV with the old tap.
     - low
     - None needed yet.
     - ref bench
     - noted

Later findings
--------------

S1 and M1 were found while the model, the planted faults and the datasheet's
curves were built. H1 to H4 come from a review of the hold-time divider (the
second string that sets vcm's tap during the power-up hold), by a reader who
had no part in it and worked each case in simulation on 58af68e. Statuses name
their runs; the start-up figures are from ``signoff sim signoff/ostap.toml
startup`` on 2da9b2f (extracted lead core, schematic blocks). B1 to B4 come
from a review of the make targets, the pending list, the model's planted
fault and the benches' start nodes; their runs are on 14ce9ce (extracted lead
core, schematic blocks) against the same benches on 31bb293.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 24 14 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - S1
     - The start-up bench ran its transient with uic, and the fixture's
       nodesets then acted as initial values: out, the loop nodes and every
       bulk started near 0.5 V with the supply at 0. startup read 1.14 % at
       tt_27C on a state that no die starts from, and startup_slow_ramp
       1.16 % at ss_0C where the real figure was 4.64 %.
     - high
     - ``benches/from_zero.inc`` sets every loop node and bulk to 0 with
       ``.ic``, which takes precedence under uic and leaves ``op`` as it is;
       the start-up curve deck includes it too.
     - startup bench; design notes, "The start-up bench started from the
       nodesets"
     - handled
   * - M1
     - The model took one measured divider capacitor for all four inputs of
       an MI-OTA, so a divider drawn unequal (the planted fault
       ota_divider_cap) stopped the model bench instead of moving it.
     - medium
     - Each input takes the MIM of its own divider from the netlist, beside
       the measured coupling.
     - tests/test_model.py (unequal divider); the fault moves the model's Q
       from 3.26 to 1.64 with the transistors' (datasheet, "The model")
     - handled
   * - H1
     - At ss_0C, fcode 63, after a 1 ms ramp the divider left vcm's tap
       short at release: start-up error 2.10 % and tone error 1.47 dB, where
       the circuit without the divider gave 0.26 %. No row ran that case.
     - high
     - Own row startup_fast_ramp_top; the divider's elements are W 6/L 0.45,
       whose settling time, which goes as L squared, is about five times shorter.
     - startup_fast_ramp_top
     - handled: 0.027 to 0.616 %, and startup_slow_ramp 0.026 to 0.670 %
   * - H2
     - Ten times wider elements carry ten times the current but also ten
       times the capacitance, so the divider settled no faster than the
       string it should set.
     - medium
     - Short elements, as H1.
     - ref bench (vcm at release)
     - handled: vcm within 1.7, 2.7 and 7.9 mV at release at ss_0C, tt_27C
       and ff_70C over fcode 0, 14 and 63 and both ramps (ref bench on
       2da9b2f)
   * - H3
     - At ff_70C and fcode 0 the divider put 32 nA into nb during the hold,
       lifting it by 71 mV: vcm was 33 mV high and vb 47 to 65 mV off at
       release.
     - medium
     - The divider's bottom is hb, a copy of nb from its own switched
       mirror, so nb carries no hold current.
     - ref bench at ff_70C
     - handled: vb within 9.5 mV at release at every code, ramp and corner
       (ref bench on 2da9b2f)
   * - H4
     - A supply dip to 0.1 V re-arms the hold, and the pass device joins
       vcm's tap to a divider node that has decayed towards nb: vcm dips to
       0.413 V against 0.431 V without the divider, and recovers in the same
       150 ms.
     - low
     - None: recovery is the same with and without the divider. Switching
       the divider's top on before its pass device would avoid the dip.
     - not run after the change
     - open
   * - B1
     - On a fresh clone with an empty HOME, ``make typ`` built the netlists
       but not the drawn core or its LVS netlist, so each of the nine benches
       stopped with SIGNOFF ERROR; the target then printed "rows missed at
       tt_27C: none" and exited 0.
     - high
     - ``make corners`` (and so ``make typ``), ``make blocks`` and ``make
       crossings`` build the layout and the LVS netlist first. ostap.benchruns
       reads each run: it fails the target on a SIGNOFF ERROR, an ngspice
       error, a run without its figures line, or a row of the bench without a
       finite value in ``spec/values.csv``; a missed row is only printed. CI
       runs ``make typ`` on its clean checkout before ``make test``.
     - ``tests/test_benchruns.py`` (a clean log, and SIGNOFF ERROR, ngspice
       error, not-measured, empty, garbled and value-less runs, each failing);
       ``make typ`` on a fresh clone
     - handled: a fresh clone of 14ce9ce with an empty HOME ran all nine
       benches at tt_27C and exited 0 in 9 min 53 s. On copies with
       ``benches/bulk_op.inc`` deleted, or with an ngspice error in the power
       deck beside a clean ac bench, it listed the failed benches and exited 2
   * - B2
     - The pending row allpass_inv:spec:allpass_flat/schematic blamed
       signoff (``tool:``), but signoff holds a row to the schematic until
       every cell its bench uses has a layout, as its help on the
       specification says.
     - low
     - The reason names the cells of the apcore bench that are not drawn:
       bias_bank, bias_ref, the loop-resistor OTA and the lag section's OTAs
       (mi_ota), and the lag section's capacitor (ap_cap).
     - ``signoff/pending``; the apcore run names the same four cells as
       schematic
     - handled
   * - B3
     - The divider-capacitor fault moved the model's Q only in a run by hand:
       no row held a figure of the model, so CI could not show that the model
       follows a circuit fault.
     - medium
     - Own row model_q holds the model's Q at the nominal codes to 2.4-3.6;
       a second fault entry, ota_divider_cap_model, plants the same patch and
       must fail that row.
     - model_q; ``signoff run signoff/ostap.toml --only faults``
     - handled: model_q is 2.55, 3.25 and 3.17 at ss_0C, tt_27C and ff_70C
       (model bench), and 1.39, 1.64 and 1.65 with the fault, where the
       transistors' Q is 1.40, 1.64 and 1.59; the fault's run fails model_q
       at all three corners. The faults check's clean reference run (every
       row with its mismatch samples) was stopped and not completed.
   * - B4
     - The start nodes stood in two lists, the fixture's nodesets and the
       start-up bench's ``.ic`` lines, and the nodesets put every loop node
       and bulk at 0.714 vdd, 30 to 60 mV above vcm (0.459 to 0.491 V at the
       nominal codes, ref bench on 31bb293).
     - low
     - One list, ``benches/nodeset.inc``, at one parameter ``vstart`` in
       ``benches/vstart.inc``: vcm's own formula nb + 3/7 (vdd - nb) with nb
       at 0.3 V. The start-up bench keeps the nodesets for its operating
       point and sets vstart to 0 before its uic transient, where a nodeset
       acts as an initial value; the ota and apcore benches use vstart too.
     - ac at tt_27C and ss_0C; startup, ota and apcore at tt_27C
     - handled: every node but the bench's 1.8 V rail is within 0.5 uV of 0
       at the first step of the start-up transient, and each node at 1 s is
       the same to the 1 uV that the bench prints. ac: f0
       200.44 Hz and Q 3.365 at tt_27C, 153.71 Hz and 2.605 at ss_0C, as
       before; its op lines move by at most 25 uV. The operating point on the
       GOhm bulks is defined only to a few tenths of a millivolt by ngspice's
       convergence tolerance, and moves within that with the start value: startup at
       fcode 63 reads 0.396 and 0.251 % against 0.413 and 0.268 % before
       (0.273 against 0.274 % at fcode 14), and the ota bench's offset at
       ss_0C reads -3.56 to -4.21 mV for start values from 0.40 to 0.45 V

Review of the output stage and vcm
----------------------------------

E1, E2, E4 and E5 are the plan's own findings on the output stage's budget
(the plan's review of "After the brief: the next plan"); their statuses name
the runs on a06e1c2 that show how they were handled. N1 to N7 come from a
review of the first cut of the new stage (57baba7, later 48fbfb0), by a reader
who had no part in it and worked each case in simulation with the lead section
as schematic. S2 is the vb loop's lost margin. Unless a status says otherwise,
its figures are from ``signoff run signoff/ostap.toml`` and ``signoff run
signoff/allpass_inv.toml`` on a06e1c2 (extracted lead core, other blocks
schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 24 14 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - E1
     - A 5 degree phase budget on the sections would cost the power row; the
       flatness and stop band rows measure magnitude.
     - medium
     - The budget is held on what the rows measure: follower bandwidth from
       a mirror-gain follower cell (mi_ota_fol, three times the gm for 9/5 of
       the current), power held under 0.55 uW.
     - apcore flat_db; power; stopband
     - partly handled: power 0.450 uW at tt_27C; flat_db 1.23 to 1.40 dB
       (was 3.65 to 4.19) and stop band 5.7 to 7.5 dB, both still missed and
       in ``signoff/pending``; a follower pole at 50 f90 would need about
       five times the follower's gm (design notes, "The MI-OTA's output stage
       at 0.63 V")
   * - E2
     - Four MI-OTA sides mix a signal with vcm, so vcm carries the section's
       input at about -15 dB.
     - high
     - Where a bulk mixes a signal with a DC input, the DC input's divider
       capacitor returns to vss and its pseudo-resistor stays on vcm (mi_ota
       has a pin per pseudo-resistor). Bulks whose two inputs are both DC
       keep their capacitors on vcm: with those on vss too, the bulks kept
       their charge from the hold's release and startup read 26 % at ss_0C.
     - apcore vcm_in_max_db; startup
     - handled: vcm's share of the lead section's input is -34.5, -33.5 and
       -34.9 dB at ss_0C, tt_27C and ff_70C (was -13 dB); startup 0.48,
       0.70 and 0.001 %
   * - E4
     - Room taken from vcm costs f_high_reach, because the pair's gate sits
       near 0.1 V at fcode 63, ss_0C.
     - medium
     - vcm is not lowered. Integrator nodes set below vcm through string
       taps on the followers' spare inputs were built and removed (N2, N3);
       the smaller all-pass capacitor was not needed.
     - frange at 0 C, ss_0C
     - handled for f_high_reach: 444.5 Hz at ss_0C, 0 C (was 421.1); the
       room itself is not won (``stage_room_ss`` in ``signoff/pending``)
   * - E5
     - The sections' harmonics reach the ideal band-pass output about 1.24
       times as strongly as out, so out needs about 0.7 % at ss_0C.
     - medium
     - The stage above; bpo itself is later work.
     - thd at every corner
     - handled at out: thd 0.576, 0.147 and 0.137 % at ss_0C, tt_27C and
       ff_70C (was 1.019 % at ss_0C); 0.576 % times 1.24 is 0.71 %
   * - N1
     - Start-up fails at ss_0C and tt_27C (25.8 % and 3.0 %) with every DC
       input's capacitor on vss, the string taps and 8 pF on out.
     - high
     - Capacitors on vss only where a bulk also carries a signal; the taps
       and the capacitor on out removed (design notes).
     - startup at every corner
     - handled: startup 0.48, 0.70 and 0.001 %, startup_fast_ramp_top
       0.20, 0.49 and 0.03 %, startup_slow_ramp 0.28, 0.54 and 0.03 %
   * - N2
     - q_top_fcode_ends reads Q 14.2 at ff_70C, fcode 0: the tapped
       pseudo-resistors carry a DC voltage and lower the bulks' corner.
     - high
     - The taps are removed.
     - q_top_fcode_ends
     - handled: 4.62, 3.80 and 4.55 at the worst fcode end at tt_27C,
       ss_0C and ff_70C
   * - N3
     - The taps do not set the integrator nodes where intended (lead node
       15 mV below vcm against a 39 mV tap at ss_0C) and triple THD at
       ff_70C.
     - high
     - The taps are removed.
     - thd; dc_ap1_x_mv lines
     - handled: thd 0.137 % and thd_stretch 0.158 % at ff_70C
   * - N4
     - The half-size follower mirrors cut the follower's gain to 24.9 dB at
       ss_0C and spread Q by plus or minus 11.5 %.
     - medium
     - The follower's pfet mirrors are three times mi_ota's width at its
       length.
     - ota a_fol_db; q_nominal
     - partly handled: follower gain 29.2, 34.2 and 37.0 dB (ota bench);
       Q 2.47 to 3.14, still plus or minus 12 % (``ota_gain`` in
       ``signoff/pending``)
   * - N5
     - f_high_reach's margin shrinks toward 400 Hz once the lag section is
       drawn.
     - low
     - None needed now.
     - frange
     - handled: 444.5 Hz at ss_0C, 0 C on the extracted core
   * - N6
     - bias_bank's note on the Q ladder was stale.
     - low
     - The note gives the 130 fingers and the Q it sets.
     - bias_bank.sch
     - handled
   * - N7
     - bulk_op.inc compared two followers' bulks against vcm-based divider
       values.
     - low
     - Mended with the taps, and the taps are gone again.
     - bulk_dev lines
     - handled
   * - S2
     - The vb replica loop's margin fell from 74.8 to 61.7 degrees at
       ff_70C, and to 59.5 degrees at fcode 0, below the stability row.
     - high
     - Cause: the four-finger pair units put 2.0 pF of gate on vb and, gate
       to bulk, carry vb onto vcm. The loop's output stage now runs at I_f
       with 2.9 pF of compensation (design notes, "vb loop margin lost to
       the four-finger pair units").
     - stab pm_vb_deg
     - handled: pm_vb 78.2, 78.7 and 76.7 degrees at tt_27C, ss_0C and
       ff_70C (76.7, 77.3 and 75.0 on the fix's own run, a294027); the
       weakest loop is now the lag section's, 62.4 degrees at ff_70C

Start-up at the cold crossings and the datasheet's claims
---------------------------------------------------------

S3 is the start-up fault found at the crossings of 0 C with the high supply
and with the MIM low, and S4 four statements of the datasheet that claimed more
than the channel does. Their figures are from ``signoff run
signoff/ostap.toml`` on 3277a07 and the crossings run on it (extracted lead
core, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 24 14 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - S3
     - Start-up 1.2 to 1.9 % at 0 C crossings: the release glitch of the
       switched tails stays on cold bulks.
     - high
     - OTAs run through the hold; vcm's follower boosted while held.
     - startup_cold_hv, startup_low_code, startup_ss_mimlow
     - handled: at most 0.351 % at the sign-off corners and 0 C, 0.77 V; at most 0.390 % at the crossings
   * - S4
     - Trim, ramp, load and corner statements claimed more than measured.
     - medium
     - Conditions stated in the datasheet and README.
     - datasheet
     - handled
