Design review
=============

The plan of the cell was reviewed before any design work. Every finding of
that review changed the plan, and no requirement or limit was eased. The first
block, the OTA, was reviewed again by simulation once it had passed its loop
rows, and the plan was fixed where those cases showed it wrong.

The tables below keep one row for each finding, under the number that the
review gave it, with the failing case, the fix that went into the design and
the test or run that covers it. Every row names its covering test or run. A
finding whose test is not built yet stays on ``signoff/pending`` as
``unacyc:review:DR-NN`` or ``unacyc:review:R3-NN`` until that test exists.
Where this release covers part of a finding, its pending row stays for the
rest.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 18 12

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - DR-01
     - serious
     - With thresholds at ±FSR/4 and only five decisions, every decision is 0
       for inputs within ±6.25 mV, so code 0 is two LSB wide. An ideal cell
       then has a DNL of 0.97 LSB, every mismatch sample fails and the
       c3_extra_unit fault looks like a good cell.
     - A doubler conversion takes six decisions (one sampling cycle and five
       doublings). The code is the decision sum halved, rounded half away from
       zero and clipped to -32 … 31, which gives an ideal DNL of 0.002 LSB.
     - tests/test_behaviour.py (test_ideal_six_decisions_within_0_05_lsb,
       test_five_decisions_keep_the_middle_code_two_lsb_wide and
       test_threshold_shift at 3 mV and 7 mV). The direct conversions next to
       code 0 belong to the linearity bench.
     - Behavioural part covered in this release. Stays on pending for the
       direct conversions.
   * - DR-02
     - serious
     - At ss_cold and 1.08 V a minimum-length switch conducts almost nothing
       with its channel at 0.6 V (about 3 MΩ·µm for NMOS, 77 kΩ·µm for a
       transmission gate). A 2 µm gate limits T/H1 to about 40 MHz, stretches
       the transfer to about 58 ns and leaves 74 % of the last residue on C3.
     - Switch resistance tables at every corner. Every switch is sized at
       ss_cold at its own node voltage, as a transmission gate or
       bootstrapped, and its resistance and junction capacitance enter every
       budget that it touches.
     - tests/test_tables.py::test_switch_resistance_against_op_slope compares
       the transmission-gate table at 0.6 V with a direct op run, at tt and
       ss_cold only. The other three corners are not compared. The step bench
       prints the reset memory at every corner (tests/test_step_deck.py). The
       track bench belongs to T/H1.
     - The reset memory on the extracted ota and sc_core reads -1.56 mV at
       ss_hot and 1.41 mV at ss_cold against 0.1 mV, and 0.05 to 0.15 mV at the
       other corners (``signoff sim`` of the step bench on the build of commit e7079f9). The steered reset loop crosses at 30 MHz at
       those corners and slews with 0.3 of the pair's current, and the reset
       opens 2 ns before the end of phase 1 (R4-01), which took the figure
       from -0.97 and 0.56 mV. Stays on
       pending for the track bench and the reset memory.
   * - DR-03
     - serious
     - An OTA sized to 55° in the transfer phases has only 24° to 35° in the
       hold configuration (β 0.82, C2 tracking) and about 20° in reset
       (β 1). A search for the least current ends there.
     - The OTA is sized against all four loop configurations (input transfer,
       doubling transfer, hold, reset), and the loop bench measures all four.
       The rows take the lowest.
     - tests/test_sizing.py and the loop bench (four configurations at five
       corners, on the extracted OTA in ``signoff run``), and the hold error
       of C2's sample at the end of phase 1 from the step bench
       (tests/test_step_deck.py::test_figures_of_synthetic_waveforms).
     - The hold error on the extracted blocks is 0.03 to 0.10 % at tt, ff_hot
       and ff_cold but 0.13 % and 0.26 % at ss_hot and ss_cold, past 0.1 %
       (``signoff sim`` of the step bench on the build of commit e7079f9). Stays on pending for the hold error.
   * - DR-04
     - serious
     - The kit's NMOS reaches a gm/gds of only 18 to 26 at gm/ID 12 and
       L = 0.5 µm. A plain two-stage Miller OTA simulated at 47 to 54 dB
       against the 63 to 67 dB that the loop gain row needs.
     - A telescopic-cascode first stage with a PMOS common-source second
       stage. The gain budget is 55 dB + 20log(1/β) + 6 dB, with the headroom
       checked at ss_cold and 1.08 V.
     - tests/test_sizing.py::test_loop_gain_against_a0_beta_by_hand, and the
       loop bench at all five corners on the schematic and on the extracted
       OTA.
     - Covered in this release.
   * - DR-05
     - serious
     - Every doubling adds the OTA offset, which shifts both thresholds. A pair
       sized for speed has σ of about 3.5 mV and fails the yield, while a pair
       sized for offset adds 120 to 200 fF to the virtual ground.
     - One budget for the effective threshold shift (σ ≤ 1.5 mV for the
       comparator, the OTA offset and the injection together). The pair's Cgg
       is counted in Cp and β, and the comparator inputs in the OTA load.
     - tests/test_behaviour.py (test_offset_spread_of_3_5_mv_fails_the_yield,
       and test_fixed_offset_of_3_5_mv_fails, a strict expected failure,
       because a fixed 3.5 mV offset is a 3.5 mV threshold shift and costs
       only 0.043 LSB) and the Monte Carlo of ``unacyc offsets``, which fixes
       the split (see doc/behaviour.rst). No test checks the Cgg term of Cp
       yet, and the netlist copy with an offset source that must fail the DNL
       belongs to the linearity bench.
     - Behavioural Monte Carlo in this release. The fixed-offset case is listed
       as ``unacyc:miss:dr05-fixed-offset``. Stays on pending for the netlist
       copy.
   * - DR-06
     - serious
     - A ``reset`` in ngspice redraws every mismatch value (two cap_cmim moved
       from 24.615 and 24.612 fF to 24.550 and 24.711 fF). A linearity deck
       with a reset in it would mix maps of one sample with thresholds of
       another.
     - A Monte Carlo sample is one transient with no reset inside it, seeded
       before its only model load. The composition check runs in the same
       transient as its direct conversions.
     - tests/test_sim.py::test_mismatch_survives_the_bench_sequence (the
       bench's command sequence on a seeded mismatch deck leaves the device
       values unchanged) and
       tests/test_sim.py::test_reset_redraws_an_unseeded_mismatch_deck.
     - Covered in this release.
   * - DR-07
     - serious
     - With ABBA over BAAB, mirroring A about either axis or flipping its units
       keeps both centroids at the centre, so a centroid test alone passes.
     - The layout check, reading the GDS alone, also requires point symmetry
       of each device's units about the group centre and equal orientation
       counts, and names the device. The planted fault mirrors one device
       about an axis off the centre.
     - tests/test_layout_check.py (the drawn patterns pass; a flipped unit,
       units on another device's sites, the off-centre mirror, a missing
       dummy, a ring with a 5 nm gap, a centroid just past 10 nm and missing or
       garbled files fail), ``unacyc check`` on every build from ``make``, and
       the centroid_mirror fault in the sign-off.
     - Covered in this release.
   * - DR-08
     - serious
     - Clearing the decision latches at reset erases the last decision about
       1 ns after it is latched, so a reader in the next cycle loses every
       odd code.
     - The decision latches are never cleared. Reset forces the reference
       select to vcm in φ2 of its cycle instead.
     - Two back-to-back conversions at vcm + 7 mV, with pos held through the
       next cycle and the first transfer of the second conversion at vcm.
     - Logic cell, not built. Stays on pending.
   * - DR-09
     - serious
     - A rule of 1.32 V across any two terminals fails the correct bootstrap
       switch in every track phase, because its gate sits 1.4 to 1.8 V above
       the bulk.
     - One stress rule. The magnitudes of Vgs, Vgd and Vds stay within 1.32 V
       always, that of Vgb only while the channel is off, and junctions are
       held to their own rating.
     - Stress checker tests (the switch in track at ff with vin = 0.8 V
       passes, Vgs = 1.33 V fails, Vgb = 1.4 V on an off device fails).
     - ``unacyc stress`` (``unacyc/stress.py``) checks every lv device of the
       step and track benches at every corner. tests/test_stress.py holds the
       cases above, just past each limit in both directions, the worst device
       in both orders, missing and garbled inputs, and the schematic step and
       track benches at five corners with no violation. Junctions are held to
       3.63 V, the 3.3 V supply of the same wells in the thick-oxide module
       plus 10 % (doc/bootstrap_switch.rst). Closed.
   * - DR-10
     - serious
     - At 0.075 s per transistor·µs, a 4.2 µs linearity deck on about 230
       transistors costs 141 CPU minutes with the faults, past 60 minutes on
       2 cores.
     - The linearity deck holds three conversions, one extracted sample is
       timed before the deck is fixed, and every CI run prints the time of
       each part.
     - Makefile and .ci/run (printed times of install, build, pytest and
       sign-off, read against the CI budget).
     - Covered in this release.
   * - DR-11
     - minor
     - The comparators had only the 1 ns gap to resolve.
     - They precharge in φ2, evaluate at its end and resolve during φ1. The
       decision time at 0.1 mV overdrive at ss_cold is printed.
     - Decision-time figure of the comparator bench.
     - Comparator, not built. Stays on pending.
   * - DR-12
     - minor
     - The loop bench left out the comparator inputs on vres.
     - The extracted comparator cells are part of the loop bench.
     - The loop bench, with two NMOS gates of the estimated comparator input
       size on vres until the comparator cell exists.
     - Estimate in this release. Stays on pending for the comparator cell.
   * - DR-13
     - minor
     - A bench that starts in track has an uncharged bootstrap capacitor.
     - Every transient bench starts with one hold cycle.
     - A test that V(Cb) ≥ 0.9 vdd at the first sample edge.
     - The track bench starts with 20 ns of hold, and
       tests/test_track.py::test_bootstrap_capacitor_charged_at_the_first_sample_edge
       requires V(Cb) ≥ 0.9 vdd at every level at tt and ss_cold. The step
       bench still carries a transmission gate for T/H1. Closed.
   * - DR-14
     - minor
     - The bootstrap_half fault can pass where the vcm-side switch holds most
       of the track RC.
     - The sizing record states the predicted bandwidth with Cb halved. A
       fault that cannot fail is a listed miss, and the design is not
       weakened.
     - The predicted bandwidth with Cb halved in the sizing record.
     - The sizing record states the bandwidth at every corner and level with
       Cb as sized and halved. At ss_cold it predicts 128 and 118 MHz, while
       the extracted track bench reads 116 MHz as sized (116.3 MHz in the
       sign-off's track row of the CI run of commit d0f4f0c) and 91.8 MHz with
       Cb halved, so the bootstrap_half fault fails the row ("The T/H1 switch",
       section "Track bench"). Closed.
   * - DR-15
     - minor
     - Two budget figures disagreed (C2/C3 σ of 0.15 % against 0.18 % for four
       units, τ of 4.5 ns against 2.9 ns).
     - Both were corrected in the budget.
     - The budget table of the sizing record, with both figures computed from
       the sizing.
     - Sizing record budget table, not built. Stays on pending.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 18 12

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - R2-01
     - serious
     - The sample, double and reset controls are not latched, so a sequencer
       that changes them at a clock edge corrupts the residue. Reset falling
       2 ns after the rising edge erases part of V(1), and a sequencer that
       switches on the falling edge loses the transfer of C1.
     - The logic cell latches the three controls, so that they hold through
       φ1 and φ2. Their setup and hold times are stated against one clk edge
       in the design note of the logic cell, and the benches drive the
       controls at those limits.
     - Benches that change sample, double and reset exactly at the setup and
       hold limits.
     - Logic cell, not built. Listed as ``unacyc:miss:R2-01`` on pending.

Review of the first block
-------------------------

After the OTA had passed the loop gain and phase margin rows, its results were
reviewed by simulation with a second settling bench, loop variants with other
Cc values and reset paths, a second specification, bad inputs and a seeded set
of sizing mutations. R3-13 to R3-16 come from a further review of the plan with
these fixes in it, and R3-17 and R3-18 from two schematic studies of the
integrator with the larger comparator load of R3-15.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 18 12

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - R3-01
     - serious
     - In the reset configuration at ff_hot the extracted OTA's loop gain stays
       between 0 and -4 dB from 70 to 300 MHz while its phase falls from -110°
       to -164°. The phase margin reads 60°, but the gain margin is only 1.5 dB
       (3.0 dB at ff_cold) and the closed loop peaks by about 16 dB near
       220 MHz. The cause is the right-half-plane zero of the cascode-node
       compensation near gm4 (Cc + CL) / (2π Cc²), about 130 MHz at 460 fF.
       Extraction moved the reset crossing from 95 to 126 MHz with less than
       1 dB of gain change.
     - The loop bench prints the gain margin and the phase margin at every
       unity crossing and keeps the worst of each. A gain_margin row of the
       project's own requires 6 dB or more. The compensation is switched with
       the phase, or reset is kept away from β = 1.
     - Measurement tests with two unity crossings and with a gain margin just
       past 6 dB, and the gain_margin row at five corners.
     - The loop measurement gives the gain margin at every crossing of -180°
       and the phase margin at every unity crossing, worst of each
       (tests/test_loop_bench.py::test_gain_margin_just_past_6_db,
       test_smallest_phase_margin_over_every_crossing and
       test_lowest_gain_margin_is_picked), and the project's ``gain_margin``
       row runs in the sign-off. With 0.7 of the pair's current steered into
       the cascodes in reset, the lowest gain margin is 7.2 dB (ss_cold, hold)
       and the reset loop keeps 8.4 to 16.6 dB (sign-off run of the build of commit 82a0b8c).
       Closed.
   * - R3-02
     - serious
     - The OTA draws 74 to 78 µA (op in unity feedback, five corners) and its
       transfer loop crosses at 19.7 MHz at ss_hot. With Cc lowered to 260 fF
       the crossing reaches 34 to 36 MHz, but the reset phase margin drops to
       20°. No row judges speed yet, so a copy of the sizing record with Cc
       doubled (which halved the crossing) and one with Cc's plates swapped
       both still ended OPEN, and the sign-off could not tell them from the
       design.
     - Switched compensation, bypassed cascode bias gates and about half the
       current. A schematic variant with a 15 µA tail, a 19 µA second stage and
       193 fF of fixed Cc plus switched Cc in hold and reset reached 63.1 dB,
       73.6° and 43 to 46 µA at five corners. The step bench on the extracted
       integrator judges speed, and the ota_tail fault comes with it.
     - The settling row at five corners. The two mutations that survived stay
       listed until a row catches them.
     - The step bench is the sign-off's bench for the settling row on the
       extracted ota and sc_core, with the ota_tail fault
       (tests/faults/ota_tail.patch). The OTA steers 0.7 of the pair's
       current in reset instead of switching its compensation, so CC fell
       from 520 to 319 fF and the extracted integrator settles in 24.6 to
       39.2 ns judged on vres itself (``signoff sim`` of the step bench on the build of commit e7079f9). A copy with CC doubled settles in 39.8 to 65.5 ns on the
       schematic (``python3 studies/compensation.py``). The current was not
       halved (67.1 to 72.0 µA), so the finding stays on pending as
       ``unacyc:review:R3-02``.
   * - R3-03
     - serious
     - At ss_cold the current OTA settles a 200 mV doubling step to 0.1 % in
       38.0 to 41.5 ns (schematic and extracted, both signs), and a faster OTA
       still needs 38.8 ns. Doubling the two 6.4 µm gates on the transfer path
       brings it to 28.0 ns. The budget had sized one switch to a fifth of the
       time constant, while two switches sit in series near vcm.
     - The virtual-ground switch and the reference select are sized together,
       as a series resistance, against the settling budget at ss_cold. vcm may
       move off the conductance minimum.
     - The step bench at ss_cold, and a hand check of the series resistance
       against the switch table.
     - The series sizing is built (``unacyc/sizing/sc_core.py``), and
       tests/test_sizing.py::test_transfer_path_resistance_against_the_switch_table
       checks the series resistance of sc_core's transfer path against the
       switch table (``unacyc parasitics``). The step bench runs at ss_cold in
       the sign-off and gives 31.5 ns on the extracted blocks
       (``signoff sim`` of the step bench on the build of commit e7079f9).
       Closed.
   * - R3-04
     - serious
     - In the ss_cold loop run, dynamic gmin, true gmin and source stepping all
       failed, and ngspice took its transient operating point three times. The
       design note said that gmin stepping completed, which held at tt only.
     - The loop bench converges without the fallback at every corner, and the
       simulation runner treats a fallback as an error.
     - tests/test_sim.py (test_transient_fallback_raises_with_deck_log_and_line,
       test_transient_fallback_after_a_progress_line_raises,
       test_completed_stepping_passes and
       test_deck_that_needs_the_transient_fallback_raises, the last on a
       small deck of our own that needs the fallback), and
       tests/test_loop_bench.py::test_post_script_refuses_a_fallback_or_a_missing_log.
       The loop bench at five corners in the sign-off is the covering run. Its
       post script fails when the simulator's log shows the fallback, and the
       schematic runs of the same bench in tests/test_sizing.py go through the
       runner.
     - Covered in this release.
   * - R3-05
     - serious
     - The PMOS mirror (6.26 µm², 2.2 mV·µm) adds 1.24 mV of offset, which is
       0.87 to 0.92 mV at the input through gm7/gm1. With the pair's 1.3 mV the
       OTA alone reaches 1.56 to 1.59 mV, past the 1.5 mV allowed for the whole
       threshold shift.
     - The offset budget counts the mirror, and the sizing record lists every
       share.
     - The offset table of the sizing record against a hand calculation, the
       behavioural Monte Carlo, and later the linearity Monte Carlo.
     - The sizing record's offset table counts the mirror (1.585 mV, pair
       1.30 mV, mirror 0.91 mV at the input).
       tests/test_sizing.py::test_offset_table_against_an_op_run checks it
       against the kit's mismatch figures and gm7/gm1 of an op run of the
       schematic at tt, and test_offset_table_against_a_monte_carlo against 40
       mismatch samples. ``unacyc op`` on the build of commit 82a0b8c gives
       1.643 mV σ over those 40 samples. The OTA is not resized to its 1.5 mV
       share yet. Stays on pending as ``unacyc:review:R3-05`` and
       ``unacyc:miss:ota-offset``.
   * - R3-06
     - serious
     - A size step that failed deleted the sizing record but left the older
       netlist and GDS, and ``signoff run`` then ended OPEN on those. The
       sign-off configuration named build/ whatever OUT said. make decided by
       file time, so a second specification older than the build was never
       built.
     - The sizing record carries hashes of the specification and the limits,
       and each step removes what it will rewrite before it starts. make
       depends on content, and the configuration takes the build folder from
       [vars].
     - tests/test_cli.py::test_failed_size_leaves_no_netlist_or_gds,
       tests/test_cli.py::test_record_of_other_inputs_is_refused,
       tests/test_make.py::test_changed_spec_rebuilds_even_when_older and
       tests/test_make.py::test_newer_spec_with_the_same_content_rebuilds_nothing.
     - Covered in this release.
   * - R3-07
     - serious
     - A specification with twice the clock was refused, because the settling
       budget was a fixed 40 ns. With that budget edited it sized, but the tail
       stayed at the 30 µA top of its range and Cc at a fixed 460 fF, so its
       OTA was slower than the 6-bit one and failed its sign-off. Its
       thresholds and references reached no netlist. A valid-looking 8-bit
       specification stopped in a traceback that named no key.
     - Budgets follow from the inputs, the search ranges follow the cell's
       current limit, and a specification that cannot be met stops with a
       message that names its keys. Cc is a search variable with a floor of
       300 fF taken from the extracted loop bench, because the sizing model
       cannot predict the reset loop's margin (R3-09).
     - tests/test_sizing.py::test_faster_clock_and_smaller_range_move_the_budgets,
       tests/test_cli.py::test_spec_verb_bad_input (the 8-bit, supply and
       settling cases), tests/test_spec.py::test_supply_must_match_the_corners,
       tests/test_sizing.py::test_budget_from_inputs_and_limits, and
       tests/test_sizing.py::test_faster_clock_sizes_a_faster_ota as a strict
       xfail.
     - The budgets, thresholds and references of the second specification
       follow its inputs, and bad inputs stop with their keys. Its OTA is no
       faster than the default one, because the tail current reaches the top
       of its range for both and Cc its 300 fF floor for the faster one. Stays
       on pending as ``unacyc:miss:second-spec-speed``.
   * - R3-08
     - minor
     - Cascodes sit at the saturation edge (M3 -47 mV and M4 -33 mV at ss_hot,
       M5 0 mV and M6 -17 mV at ff_hot). Sizing alone reached -44 and -51 mV
       at best.
     - A replica bias of the cascode gates. The review also allowed vcm at
       0.55 V, which R3-13 rules out.
     - The saturation margin of every device from ``unacyc op`` at five
       corners. No test or row judges it yet.
     - The OTA is not redesigned and has no replica bias. The cascodes stay
       below their saturation edge at ss_hot and ff_hot in ``unacyc op``
       (``unacyc:miss:ota-headroom``). Stays on pending as
       ``unacyc:review:R3-08``.
   * - R3-09
     - minor
     - The prediction model used the Miller pole-splitting formula for the
       cascode compensation (second pole 295 MHz against about 820 MHz) and
       took M6 at VSB = 0.
     - Both are to be mended in the model, so that the prediction check holds
       within 1.5. Until then Cc has a floor from the loop bench (R3-07).
     - tests/test_sizing.py::test_predicted_loop_gain_and_crossing_within_1_5
       and tests/test_sizing.py::test_predicted_phase_margin_within_1_5.
     - The model now places the second pole with the cascode-compensation
       formula, gm9 CC / (2π C_o1 (CL + CC)), adds the pole of the buffer's
       input node x2 and evaluates the pair at its steered current in reset.
       Every phase margin holds within 1.5, and the reset phase margin at tt
       no longer misses. The loop gain still misses at ss_hot (reset, 4.4 dB
       high) and ff_hot (hold and reset, 3.5 to 3.7 dB low), strict expected
       failures. M6 and the steered pair are still taken at fixed VSB and node
       voltages. Stays on pending as ``unacyc:review:R3-09`` and
       ``unacyc:miss:prediction-model``.
   * - R3-10
     - minor
     - Switch leakage drifts vres by 0.1 to 0.4 mV in 200 ns at 85 °C, as much
       as the 0.2 mV settling band.
     - The final value was to be a fit of the held tail, with the drift
       printed as droop. R3-14 replaces the fit by a second held run with no
       step.
     - The step bench and its measurement tests (see R3-14), and
       tests/test_step_deck.py::test_droop_is_the_held_run_drift_past_its_own_transient.
     - The step bench prints the droop of the held run past its first 50 ns,
       0.56 to 0.93 mV per 200 ns on the extracted ota and sc_core
       (``signoff sim`` of the step bench on the build of commit e7079f9). Only the held
       run's slope enters the settling figure (R4-01). No row
       bounds the droop itself, so the finding stays on pending as
       ``unacyc:review:R3-10``.
   * - R3-11
     - minor
     - Tests ran signoff themselves and compared the text of its LVS messages,
       and a layout test did a small LVS of its own by counting devices.
     - These checks belong to signoff, so the tests are removed.
     - No test. The sign-off run in CI is the only sign-off.
     - Covered in this release by the removal.
   * - R3-12
     - minor
     - The verbs printed no path and no progress, and the README did not say
       how to reach the command outside the venv.
     - Every step prints each file that it writes, and the tables and size
       steps print their progress. The README says how to reach the command.
     - tests/test_cli.py::test_every_step_says_what_it_wrote and
       tests/test_cli.py::test_help_and_unknown_verb. The progress lines have
       no test.
     - Covered in this release.
   * - R3-13
     - serious
     - At ss_cold the switch table gives 182 kΩ·µm at 0.55 V against 75 at
       0.60 V and 47 at 0.62 V, and op runs at 1.08 V and -40 °C agree (a
       12.8 µm gate 109 against 70 kΩ·µm, the 1.4 µm reset switch 158 against
       75). At 0.55 V the reset switch leaves 6.3 mV of the last residue on C3
       (0.07 mV at 0.60 V), and the transfer pair needs 20 µm gates to hold
       30 ns. A table made at 1 µm overstates 3.2 µm fingers by 1.67 times at
       0.55 V.
     - vcm is searched together with the switches and the OTA, and stays out of
       0.52 to 0.59 V unless the vcm-node switches are bootstrapped. Cascode
       headroom comes from a replica bias. The switch tables are built at the
       drawn finger width.
     - The reset-memory figure and the step bench at ss_cold, and a table point
       at the drawn finger width against an op run.
     - The switch tables are made from a 2 µm finger, the width every switch
       is drawn with, and tests/test_tables.py::test_switch_resistance_against_op_slope
       checks them at that width. vcm stays at the specification's 0.60 V,
       outside 0.52 to 0.59 V, and is not searched. The step bench prints the
       reset memory and runs at ss_cold in the sign-off (1.41 mV at ss_cold on
       the extracted blocks, ``signoff sim`` of the step bench on the build of
       commit e7079f9). Stays on pending as
       ``unacyc:review:R3-13``.
   * - R3-14
     - serious
     - A response of 200 mV (1 - e^(-t/3 ns)) - 0.5 mV e^(-t/60 ns) settles to
       0.1 % only after 55 ns and is 0.225 mV off at 48 ns. A straight line
       fitted over 100 to 200 ns reports 27.7 ns, and its slope passes for
       ordinary leakage.
     - The drift is taken from a second held run with no step, and the final
       value is the mean of the last 20 ns. The run fails if the slopes of the
       two tails differ by more than 0.05 mV in 200 ns. R4-01 later kept only
       the held run's slope.
     - A measurement test with this waveform, which must report a failure.
     - tests/test_step.py::test_slow_tail_of_the_review_fails (the waveform
       above must fail), test_tail_that_still_moves_unlike_the_held_run_fails,
       test_just_past_40_ns, test_slowest_of_both_signs_in_either_order and
       the missing and garbled cases. The step bench is the sign-off's bench
       for the settling row (see R4-01 for the row's state). Closed.
   * - R3-15
     - serious
     - With 3.9 mV·µm per NMOS, the 4 µm by 0.5 µm comparator pair of the first
       loop bench has σ = 3.9 mV on its own. A split that closes (OTA 1.0 mV,
       comparator 1.08 mV, injection 0.3 mV) needs about 26 µm² per comparator
       device and about 250 fF of gate on vres for each comparator. The OTA
       load then grows from about 165 fF to about 640 fF, while every speed and
       margin figure so far assumed 40 fF of comparator load. β does not
       change, because vres is the OTA output.
     - The split is a sizing variable, and the comparator input capacitance
       that it implies is part of the OTA load from the start. A preamplifier
       or offset storage is the alternative.
     - The offset table of the sizing record against a hand calculation, and
       the loop and step benches with the sized comparator load (later the
       extracted comparator).
     - The behavioural model and the offset table are built. The benches still
       load vres with the 4 µm by 0.5 µm estimate, because with comparators
       sized for 1.2 mV (21.1 µm by 1 µm, 112 fF each at tt) the sized OTA
       keeps 54.5° in reset at ff_cold and 5.4 dB of gain margin in hold at
       ss_cold on the schematic loop bench (``python3 studies/compensation.py``
       on the build of commit 82a0b8c). Stays on pending as
       ``unacyc:review:R3-15``.
   * - R3-16
     - serious
     - At tt and 1.08 V a 12.8 µm transmission gate on the vcm node injects a
       net 1.14 fC at 0.55 V (0.49 fC at 0.60 V), which is 5.8 mV (2.5 mV) on
       C3 with the same sign in every cycle. That shifts both thresholds, one
       of them outward, and with σ = 1.5 mV 10 to 30 % of samples exceed
       0.5 LSB of DNL.
     - The mean shift is budgeted at 1 mV at every corner. The NMOS and PMOS
       charge of the vcm-node switches is balanced at the chosen vcm, and C2's
       bottom-plate switch is matched to the virtual-ground switch.
     - A transient of the extracted sc_core with the OTA at tt, 1.08 V and
       every corner that prints the mean shift, and the behavioural Monte Carlo
       with that mean.
     - The vcm-node switches have their PMOS widened by the ratio of the
       channel charges at vcm, and
       tests/test_inject.py::test_mean_injection_shift_within_1_mv holds the
       shift within 1 mV on the schematic at every corner and at tt with
       1.08 V. The sign-off's row ``injection_shift`` holds the extracted
       figure at five corners, which reads 1.66 to 3.01 mV, past the budget
       (``signoff sim`` of the inject bench on the build of commit 6d2573f),
       because control wiring couples unequally onto C1's top plate and the
       extracted devices inject more (doc/sc_core.rst). The behavioural Monte Carlo
       carries a 1 mV mean (doc/behaviour.rst). Stays on pending as
       ``unacyc:review:R3-16`` and ``rsd_cell:spec:injection_shift``.
   * - R3-17
     - serious
     - A Monte Carlo of 100 copies of the redesigned NMOS-input OTA at tt gives
       σ = 1.46 mV at the input (mean -0.35 mV). The first transfer adds 2 Vos
       to V(1), which only shifts the transfer curve, but every doubling adds
       Vos and so shifts both thresholds by Vos. The OTA's share is therefore
       Vos itself. A behavioural Monte Carlo of 300 samples (six decisions,
       comparator offsets, Vos and a mean injection of 1 mV) gives 38 of 40
       with 99.8 % and 40 of 40 with 77 % for comparators of 1.2 mV σ, 79 %
       and 20 % for 2.0 mV, and 6 % and 0.2 % for the 3.9 mV pair of the first
       loop bench. The 1.5 mV total is the budget of the 40-of-40 goal, and
       the OTA alone fills it.
     - A smaller Vos, from a PMOS input pair (2.2 against 3.9 mV·µm) or more
       area on the pair and mirror paid for in Cp and β, or offset storage. The
       behavioural model carries the recursion with Vos exactly, and the sizing
       chooses the split with its Monte Carlo.
     - The OTA offset Monte Carlo against the offset table of the sizing
       record, the behavioural Monte Carlo that fixes the split, and later the
       linearity Monte Carlo.
     - The behavioural Monte Carlo is built (``unacyc offsets``,
       tests/test_behaviour.py::test_quick_model_figures and
       tests/test_sizing.py::test_record_holds_the_offset_split_and_its_yield)
       and fixes the split at 1.5 mV for the OTA, 1.2 mV for each comparator
       and 1 mV of injection. tests/test_sizing.py::test_offset_table_against_a_monte_carlo
       compares the record's offset table with 40 mismatch samples of the OTA
       (1.643 mV σ against 1.585 mV, ``unacyc op`` on the build of commit
       82a0b8c). The OTA is not resized to its share and the
       linearity Monte Carlo is not built. Stays on pending as
       ``unacyc:review:R3-17`` and ``unacyc:miss:ota-offset``.
   * - R3-18
     - serious
     - With the switched-compensation variant at vcm = 0.60 V the reset loop at
       ff_hot keeps 3.4 dB of gain margin with 2 × 20 fF of comparator load,
       1.8 dB with 2 × 100 fF and 0.7 dB with 2 × 250 fF. More second-stage
       current (up to 38 µA), a zero resistor, more or less reset compensation
       and a wider reset switch did not raise it. The best bench figure, a
       fixed 40 kΩ in series with a 6.4 µm reset switch, gave 58 to 60° and
       6.0 dB at Cc = 320 fF with a 28 MHz transfer crossing at ss_hot, at the
       cost of the reset time constant (5.1 ns against 5.5 ns) and more
       injection. A first PMOS-input variant at vcm = 0.45 V was worse (reset
       loop oscillating at ff_hot, 76 to 81 ns settling, 1.51 mV σ offset).
     - A compensation that is stable at β = 1 by construction (Miller with a
       nulling resistor, or cascode-node compensation with a cascode branch of
       its own and enough gm), or a reset that avoids β = 1.
     - The gain_margin row at five corners, and the compensation study of
       doc/ota.rst (``python3 studies/compensation.py``).
     - The gain_margin row runs in the sign-off. The study tried Miller
       compensation with a nulling resistor (an ideal one works only with
       enough Cc to halve the transfer crossing, a MOS one stops conducting at
       ss_cold), a tail halved in phase 1 and current steered out of the pair
       in reset. The design keeps the last, with 0.7 of the pair's current
       steered into the cascodes' sources, so the cascodes and the second
       stage keep their currents. The reset loop keeps 8.4 dB of gain margin
       or more and 55.5° of phase margin or more after extraction
       (sign-off run of the build of commit 82a0b8c). Closed.

Review after extraction
-----------------------

The integrator, sc_core and T/H1 were measured again after extraction with
second simulations of their own, the sign-off's time was profiled, and the code
was read. R4-01 to R4-04 come from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 18 12

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - R4-01
     - serious
     - At ss_hot vres dips by about 38 mV when the reset opens at the end of
       phase 1 and is still recovering 30 ns into phase 2. The held run with
       no step has the same dip, and the step bench subtracted the held run's
       whole waveform, so the dip cancelled out of the figure while the
       comparators see it. A deck with a 1 µs hold gave 39.8 ns for the
       positive transfer on the extracted blocks where the bench said 38.0 ns.
     - The held run gives only the drift slope. vres itself is judged against
       its own final value, the mean of the last 20 ns carried back along that
       slope, and the step is read before the first switch of the preceding
       phase 1 opens. The slope check of R3-14 stays.
     - tests/test_step.py::test_common_disturbance_counts_against_the_step
       (a dip common to both runs must now count; the earlier measurement read
       20.7 ns on it), test_just_past_40_ns_with_drift_and_a_dip and
       test_step_is_read_before_the_phase_moves, and tests/test_step_hold.py,
       which holds both transfers for 1 µs on the schematic at ss_hot with a
       line fitted to the last 500 ns and requires the bench within 0.5 ns
       (36.64 and 33.88 ns against 36.58 and 33.78 ns on the build of
       commit d7a00e3).
     - Judged on vres itself the positive transfer took 40.14 ns at ss_hot on
       the extracted blocks (``unacyc step --netlists`` on the sign-off's
       extraction, bench of commit dd672ec). The reset now opens 2 ns before
       the end of phase 1, so that its disturbance recovers in the hold loop,
       and the slowest case takes 39.19 ns there (``signoff sim`` of the step bench on the build of commit e7079f9,
       doc/ota.rst). The reset memory grew from -0.97 to -1.56 mV at ss_hot
       (DR-02). Closed.
   * - R4-02
     - minor
     - At ss_cold and 0.8 V the driven plate of C1 jumps to about half the
       step in 0.3 ns and then settles with τ = 1.37 ns. The bench fitted the
       tail of the driven plate, which is the right figure, but the notes
       called it a bandwidth without saying of what, and a 5-bit, 20 MHz
       design stopped the fit ("not one exponential") at ss_cold.
     - The bench measures the voltage across C1 (driven plate less top plate),
       whose time constant is (R_boot + R_top) C1, and the row is defined as
       its bandwidth in doc/bootstrap_switch.rst.
     - tests/test_track.py::test_figure_is_the_voltage_across_c1,
       test_two_pole_plates_give_the_slow_pole,
       test_recorded_plates_of_the_fast_specification (a waveform of the
       extracted 5-bit design), test_bandwidth_against_the_switches_by_hand
       (op runs of both switches at 0.8 V at ss_cold and tt).
     - The row holds at five corners (115.8 MHz at ss_cold on the extracted
       blocks, ``unacyc track --netlists`` on the build of commit d2b021b), and
       bootstrap_half still fails it (89.9 MHz). Closed.
   * - R4-03
     - serious
     - In the input configuration at ss_cold the default solver gave 61.4,
       67.6 and 66.1 dB at 100 Hz, 1 kHz and 10 kHz, KLU 67.8, 67.8 and
       66.1 dB. The cause was the 100 GΩ shunt that ``.option rshunt`` puts on
       every node: the default solver stamps it into the ac matrix and KLU does
       not, and about 50 nodes of the extracted virtual ground carried one.
     - KLU, no rshunt, 100 GΩ ties to vcm only on the plates that no closed
       switch reaches, and a probe inductor of 3e10 H, the least whose
       admittance at 100 Hz is a thousandth of C3's. A configuration fails when
       any point from 100 Hz to 10 kHz departs by more than 0.1 dB from its own
       fitted response, a dominant pole with one leakage pole-zero pair. The
       off switches on vg really lower the loop gain at 100 Hz by up to 10 dB
       at ff_hot, so a single pole alone would fail the correct design.
     - tests/test_loop_bench.py (a 1 dB step from 150 to 900 Hz of either sign
       fails, a ripple of 0.101 dB fails and 0.099 dB passes, a sweep that
       misses 100 Hz or 10 kHz fails) and tests/test_loop_hand.py (the loop
       gain at 1 kHz at tt on the schematic, 71.21 dB, against A0 β from the
       deck's operating point, 71.1 dB, and the same deck on the default
       solver within 0.01 dB).
     - At ss_cold the input loop reads 67.73, 67.79 and 66.13 dB at 100 Hz,
       1 kHz and 10 kHz on the extracted blocks (``signoff sim`` of the loop
       bench on the build of commit a59f169). Closed.
   * - R4-04
     - serious
     - CI of commit 6e2e733 took 54 minutes with two jobs. The step bench held
       81 % of the simulation time (seven copies of the extracted ota and
       sc_core for 451 ns at a 0.1 ns step), and the ota_tail fault ran it again
       at five corners on one core. The linearity Monte Carlo and its fault
       would not fit the 60 minutes on 2 cores that CI allows.
     - KLU on every transient deck and on the loop deck, the sign-off and
       pytest on every core, a step bench of five copies held for 120 ns, and
       the time of each part and each check printed by ``make test``.
     - The ``time`` lines of ``make test`` (wall and CPU time of each part,
       tests/test_make.py::test_part_records_the_cpu_time_of_what_it_ran) and
       the check times from ``report.json`` (``python3 -m unacyc.times``,
       tests/test_times.py); the budget table in doc/ci_budget.rst.
     - The CI runs of commits 7f6ba18 and 19fdf8b took 33 and 43 minutes of
       CPU against about 105 before, and 10 and 12.4 minutes on 8 cores.
       Install, build and pytest (595 and 641 s) and the faults (about 770 and
       1160 s) reach or pass their lines in one of the runs, so the finding
       stays on pending as ``unacyc:review:R4-04``.
