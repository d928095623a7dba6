Design review
=============

The plan of the cell was reviewed before any design work, and every finding
changed the plan. No requirement or limit was eased. This table keeps the
findings with the numbers of the review, the fix that went into the design and
the test or run that covers each one.

A finding whose covering test belongs to a block that is not built yet keeps
its row ``unacyc:review:DR-NN`` on ``signoff/pending`` until that test exists.
Where this release covers part of a finding, the row stays on the list for the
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
     - Behavioural test of the six-decision code within 0.05 LSB, with the
       five-decision code kept as the failing case, threshold shifts of 3 mV
       (pass) and 7 mV (fail), and direct conversions next to code 0.
     - Behavioural model, not built. Stays on pending.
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
     - tests/test_tables.py (switch table against a direct op run, at all
       corners). The track bench, the D = 0 step at ss_cold and the
       reset-memory figure at all corners belong to the benches of rsd_cell.
     - Tables in this release. Stays on pending for the rsd_cell benches.
   * - DR-03
     - serious
     - An OTA sized to 55° in the transfer phases has only 24° to 35° in the
       hold configuration (β 0.82, C2 tracking) and about 20° in reset
       (β 1). A search for the least current ends there.
     - The OTA is sized against all four loop configurations (input transfer,
       doubling transfer, hold, reset), and the loop bench measures all four.
       The rows take the lowest.
     - tests/test_sizing.py and the loop bench (four configurations at five
       corners, on the extracted OTA in ``signoff run``). The hold-phase settle figure belongs to the step bench of
       rsd_cell.
     - Loop bench in this release. Stays on pending for the hold-phase figure.
   * - DR-04
     - serious
     - The kit's NMOS reaches a gm/gds of only 18 to 26 at gm/ID 12 and
       L = 0.5 µm. A plain two-stage Miller OTA simulated at 47 to 54 dB
       against the 63 to 67 dB that the loop gain row needs.
     - A telescopic-cascode first stage with a PMOS common-source second
       stage. The gain budget is 55 dB + 20log(1/β) + 6 dB, with the headroom
       checked at ss_cold and 1.08 V.
     - tests/test_sizing.py (A0 β hand check), and the loop bench at all five
       corners on the schematic and on the extracted OTA.
     - Covered in this release.
   * - DR-05
     - serious
     - Every doubling adds the OTA offset, which shifts both thresholds. A pair
       sized for speed has σ of about 3.5 mV and fails the yield, while a pair
       sized for offset adds 120 to 200 fF to the virtual ground.
     - One budget for the effective threshold shift (σ ≤ 1.5 mV for the
       comparator, the OTA offset and the injection together). The pair's Cgg
       is counted in Cp and β, and the comparator inputs in the OTA load.
     - tests/test_sizing.py (Cgg counted in Cp). The behavioural Monte Carlo
       with both offsets and a netlist copy with a 3.5 mV offset source that
       must fail the DNL belong to the behavioural model and the linearity
       bench.
     - Cp counting in this release. Stays on pending for the rest.
   * - DR-06
     - serious
     - A ``reset`` in ngspice redraws every mismatch value (two cap_cmim moved
       from 24.615 and 24.612 fF to 24.550 and 24.711 fF). A linearity deck
       with a reset in it would mix maps of one sample with thresholds of
       another.
     - A Monte Carlo sample is one transient with no reset inside it, seeded
       before its only model load. The composition check runs in the same
       transient as its direct conversions.
     - tests/test_sim.py (the bench's command sequence on a mismatch deck
       leaves a device value unchanged, and a reset changes it).
     - Covered in this release.
   * - DR-07
     - serious
     - With ABBA over BAAB, mirroring A about either axis or flipping its units
       keeps both centroids at the centre, so a centroid test alone passes.
     - The layout check, reading the GDS alone, also requires point symmetry
       of each device's units about the group centre and equal orientation
       counts, and names the device. The planted fault mirrors one device
       about an axis off the centre.
     - Layout check tests on small generated GDS files, and the
       centroid_mirror fault run.
     - Layout check, not built. Stays on pending.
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
     - Device stress check, not built. Stays on pending.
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
     - Bootstrap switch, not built. Stays on pending.
   * - DR-14
     - minor
     - The bootstrap_half fault can pass where the vcm-side switch holds most
       of the track RC.
     - The sizing record states the predicted bandwidth with Cb halved. A
       fault that cannot fail is a listed miss, and the design is not
       weakened.
     - The predicted bandwidth with Cb halved in the sizing record.
     - Bootstrap sizing, not built. Stays on pending.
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
