The integrator OTA
==================

The OTA of the switched-capacitor integrator is a telescopic-cascode first
stage followed by a PMOS common-source second stage. It is sized by
``unacyc size`` from the gm/ID tables, written by ``unacyc netlist`` as the
subcircuit ``ota`` (``build/netlist/ota.spice``) and drawn by ``unacyc layout``
(``build/gds/ota.gds``). The figures below come from
``signoff run signoff/rsd_cell.toml`` and from ``unacyc op`` on the build of
commit 82a0b8c, unless another run is named.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Sizing rule
   * - MB0
     - diode of the 5 µA bias input (``ibias``)
     - gm/ID 12 at L = 2 µm
   * - MT, MR1, MR2, M10, MB1, MB5
     - tail (MT and the two steered sources MR1 and MR2), second-stage sink and the
       two cascode-bias branches, mirrored from MB0
     - same L and current density as MB0; MR1 and MR2 each carry 0.7 of one
       side's pair current
   * - MS1, MS2 and MS3, MS4
     - steering switches: MS1 and MS2 join MR1 and MR2 to the tail while ``rst``
       is low, MS3 and MS4 to the cascodes' sources x1 and x2 while it is high
     - 2 µm by 0.13 µm
   * - M1, M2
     - input pair (M1 on ``inn``, the diode side of the mirror)
     - area from the offset share of 1.3 mV, L = 1 µm, eight fingers for the
       common-centroid pattern
   * - M3, M4
     - NMOS cascodes
     - gm/ID 20 at L = 0.5 µm
   * - M5, M6 and M7, M8
     - PMOS cascodes and the low-voltage cascode mirror (gate of M7 and M8 on d1)
     - gm/ID 18 and 14 at L = 0.5 µm
   * - M9
     - second-stage driver
     - current, gm/ID and L from the search
   * - MB2, MB3, MB4
     - bias of the NMOS cascode gate ``vbn``; MB4 is a diode from ``vbn`` to the tail
     - MB4 one saturation margin (0.1 V) above M3 and the pair's vdsat
   * - MB6
     - diode that sets the PMOS cascode gate ``vbp``
     - one margin above M6 and the mirror's vdsat
   * - CC
     - cascode compensation, cap_cmim from the output to the source of M4
     - searched from 300 fF up, top plate on ``x2``

The NMOS cascode gate is taken from the tail node through MB4, so that the
pair's drain-source voltage follows the input common mode and the corner.
A gate bias from a diode to ground left the pair in triode at ff_hot in the
first schematic runs, because the tail rises as the pair's threshold falls.

Steering in reset
~~~~~~~~~~~~~~~~~

While C3 is cleared (``rst`` high, β = 1) the reset loop would cross at two to
three times the transfer crossing, where the cascode compensation leaves little
gain margin. The OTA therefore takes ``rst`` and ``rst_b`` as ports, driven by
the same control as sc_core's reset switch, and moves 0.7 of the pair's current
from the tail into the sources of the NMOS cascodes for that phase. The pair's
transconductance falls by about three, and with it the reset crossing, while
the cascodes, the mirror and the second stage keep their currents. When ``rst``
falls, the current returns to the pair without a slewing transient in the
second stage. The transfer and hold loops are unchanged, so CC is set by them
alone and is 40 % smaller than the 520 fF that the first OTA kept for reset.

Every finger is at most 4 µm wide. The kit's PSP model holds to 10 µm per
finger; a 60 µm single-finger PMOS simulated with a threshold of 0.71 V at
ss_cold instead of 0.45 V.

Sizing
------

The budgets follow from the specification's inputs and the limits file
(``unacyc/sizing/budget.py``). The settling time is the transfer phase less the
two non-overlap gaps and the comparators' sampling margin, capped by the
settling row (40 ns at 10 MHz), and three quarters of it is left to linear
settling, which asks for a transfer crossing of 36.6 MHz. The loop gain
budget is the row's 55 dB plus 6 dB, the phase margin budget the row's 55°
plus 5°, and the tail and second-stage current ranges are 14 to 30 % and 20 to
30 % of the cell's current limit. With the second stage allowed up to 45 %, the
search took 45 µA there for a transfer crossing 8 % higher on the schematic,
84 µA in all, which leaves too little of the cell's 100 µA for the comparators,
the bootstrap and the logic. ``unacyc spec`` prints every derived budget.

The search (optuna TPE, seed 7, 150 trials) varies the tail current, the
second-stage current, gm/ID and L of M9, and CC, and minimises the supply
current of the OTA. Every corner must hold the loop gain budget, a predicted
phase margin 8° above the budget in the transfer and hold configurations, the
transfer crossing, and 30 mV of headroom on every saturation edge. The
capacitors, the switch widths (from the ss_cold switch table at vcm) and the
four loop configurations are in ``unacyc/sizing/sc_core.py``. The search
chose a tail of 29.7 µA, a second stage of 28.2 µA (M9 at gm/ID 16.1,
L = 0.33 µm) and CC = 319 fF. The predicted current of the OTA with its bias
branches and the bias input is 67.9 µA.

The model places the second pole with the cascode-compensation formula,
gm9 CC / (2π C_o1 (CL + CC)). CC returns its current into o1 through M4, so
the CC CL term of Miller compensation and its right-half-plane zero are
absent. The current buffer's own input node x2 adds a pole at
(gm4 + gmb4) / (2π C_x2), and the mirror adds its doublet. In reset the pair is
evaluated at its steered current, and the steered source's output conductance
is added on x1 and x2. The model still cannot see the reset loop's gain margin,
so the reset loop keeps its own floor of 45° in the model and CC a floor of
300 fF from the loop bench (the compensation study below). The search's choice
of 319 fF keeps 55.5° and 7.2 dB in every configuration after R-C extraction.

Loop bench
----------

The bench (``unacyc/benches/loop.py``) holds four copies of the integrator
loop, one for each configuration, each an instance of ``ota`` and of
``sc_core`` with sc_core's controls held at dc (``doc/sc_core.rst``). In the
sign-off both are the R-C extracted layouts. T/H1's sampling switch sits on
C1's driven plate, open, and the comparator inputs are two NMOS pairs of the
estimated size, each with one gate on ``vres`` and one on its threshold
(``vthp`` or ``vthn``). The levels come from the sizing record. A voltage and
a current are injected at the OTA output in two ac runs from 100 Hz to
10 GHz, and the same module forms the loop gain with Tian's formula and prints
the gain at 100 Hz, 1 kHz and 10 kHz, the phase margin, the gain margin, the
crossing and the departure from its own fitted response (see below) of each
configuration, and the lowest of each row's figure, as the post script of the
sign-off (``python3 -m unacyc.benches.loop``).

An inductor from the probe node to the virtual ground closes each loop for the
operating point. It parallels C3 at every frequency, so the deck takes the
least inductance whose admittance at 100 Hz, the bottom of the sweep, is a
thousandth of C3's. T at 100 Hz then stays within 0.01 dB of the loop without
it. For the sized C3 this is 3e10 H. With a 1 TΩ resistor in its place, the
leakage of the off switches into the virtual ground pushed the output to a
rail at tt and ss_hot.

A capacitor plate that no closed switch reaches (C2 in the input copy, C1 in
the doubling and hold copies, both in the reset copy) sees only the leakage of
its switches, about 1 pS at ss_cold. There every stepping method of ngspice
failed, and ngspice took its transient fallback, in which the open-loop OTA
drove the outputs to 0.83 to 0.91 V instead of vcm. The deck ties each such
plate to vcm through 100 GΩ. This holds the plate near vcm where the leakage
is small, while at the hot corners the leakage still pulls it toward vdd. The
plates inside sc_core are reached by their flattened names (``xsc0.t2``). The
tie must stay well below the plate's leakage resistance at ss_cold, or the
operating point fails again, and above the plate's own impedance at
100 Hz, or the plate is grounded in ac and the open switch's junction
capacitance joins the virtual ground. Nothing is tied to the virtual ground
itself. Each copy also has a ``.nodeset`` of its virtual ground, output and
probe node at vcm. ``unacyc.sim`` raises an error on a deck that needs the
fallback, and the post script fails the loop bench when the simulator's log
shows one, so the sign-off cannot take a figure from such a point.

The deck selects KLU (``.options klu``) and sets no ``rshunt``. The earlier
deck put a 100 GΩ ``rshunt`` on every node. ngspice 45 stamps ``rshunt`` into
the ac matrix with Sparse but not with KLU, and the virtual ground of the
extracted blocks spans many nodes of their netlists. With Sparse the shunts
therefore loaded vg, and T at 100 Hz fell by about 6 dB at ss_cold, which is
the difference between the two solvers found in case R4-03 of the design
review ("Review of the integrator, sc_core and T/H1 after extraction"). The input loop gain at 1 kHz at ss_cold was
67.56 dB with the shunts and is 67.79 dB without them (``signoff sim
signoff/rsd_cell.toml loop`` on the builds of commits 6e2e733 and a59f169).
Without the shunts both solvers give the same loop.

The post script fails a configuration whose loop gain departs by more than
0.1 dB from its own fitted response at any point from 100 Hz to 10 kHz, and it
fails a sweep that does not span that window or holds fewer than nine points
in it. The fit is a dominant pole times one pole-zero pair, made to gain and
phase together. The loop is judged against its own dominant pole and the
leakage corner of its virtual ground, because the correct loop has both
between 100 Hz and 10 kHz. The table gives the input loop gain at 100 Hz,
1 kHz and 10 kHz on the extracted blocks (``signoff sim signoff/rsd_cell.toml
loop`` at the five corners on the build of commit a59f169).

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 Hz
     - 1 kHz
     - 10 kHz
   * - tt
     - 65.84 dB
     - 66.81 dB
     - 65.19 dB
   * - ss_hot
     - 58.02 dB
     - 60.64 dB
     - 59.98 dB
   * - ss_cold
     - 67.73 dB
     - 67.79 dB
     - 66.13 dB
   * - ff_hot
     - 53.16 dB
     - 63.30 dB
     - 62.76 dB
   * - ff_cold
     - 64.02 dB
     - 67.56 dB
     - 66.40 dB

The dominant pole lies inside the window, so T falls by 0.5 to 1.7 dB from
1 kHz to 10 kHz in the transfer and hold copies and by up to 5.3 dB in reset.
At tt and at the hot and fast corners, the open switches on vg (the vcm switch
of C1's top plate and the transfer switch of C2) leak enough that T at 100 Hz
lies 0.2 to 10.1 dB below its value at 1 kHz in the transfer and hold copies.
A test against a single pole alone would therefore fail the design at four
corners. A step, a ripple or a kink is caught. A load on the virtual ground
that looks like leakage is not, which is why the deck keeps every shunt off vg
and the solvers are compared at tt (see below). Every configuration departs
from its fit by at most 0.041 dB (hold, ss_hot) in the same run.

Results on the extracted OTA and sc_core
----------------------------------------

DRC, LVS and R-C extraction pass for ``ota`` (2749 µm²) and ``sc_core``
(3914 µm²), and the loop rows and the project's ``gain_margin`` row are met at
all five corners. The table gives the loop gain at 1 kHz, the phase margin, the
gain margin and the crossing of each configuration (sign-off run of the build
of commit 77743bd, on the KLU loop bench).

.. list-table::
   :header-rows: 1

   * - Corner
     - Input transfer
     - Doubling transfer
     - Hold
     - Reset
   * - tt
     - 66.8 dB, 81.3°, 10.8 dB, 30.6 MHz
     - 67.0 dB, 81.1°, 10.6 dB, 31.5 MHz
     - 69.5 dB, 76.8°, 8.1 dB, 47.4 MHz
     - 77.1 dB, 62.0°, 10.5 dB, 41.3 MHz
   * - ss_hot
     - 60.6 dB, 82.7°, 12.2 dB, 24.2 MHz
     - 60.9 dB, 82.4°, 12.0 dB, 25.0 MHz
     - 64.7 dB, 77.4°, 10.1 dB, 37.6 MHz
     - 63.4 dB, 56.5°, 16.6 dB, 30.2 MHz
   * - ss_cold
     - 67.8 dB, 87.9°, 7.6 dB, 34.6 MHz
     - 68.0 dB, 87.4°, 7.5 dB, 35.6 MHz
     - 70.3 dB, 79.9°, 7.2 dB, 52.1 MHz
     - 78.4 dB, 55.5°, 12.6 dB, 30.1 MHz
   * - ff_hot
     - 63.3 dB, 79.8°, 11.6 dB, 28.5 MHz
     - 63.6 dB, 79.5°, 11.3 dB, 29.4 MHz
     - 66.8 dB, 74.5°, 8.3 dB, 44.0 MHz
     - 72.2 dB, 65.0°, 8.4 dB, 41.4 MHz
   * - ff_cold
     - 67.6 dB, 79.5°, 10.8 dB, 39.7 MHz
     - 67.7 dB, 79.2°, 10.5 dB, 40.9 MHz
     - 69.7 dB, 74.0°, 7.7 dB, 60.9 MHz
     - 79.9 dB, 59.1°, 8.9 dB, 57.2 MHz

The lowest loop gain is 60.6 dB (ss_hot, input transfer), the lowest phase
margin 55.5° (ss_cold, reset) and the lowest gain margin 7.2 dB (ss_cold,
hold). The phase margin meets the 55° row with 0.5° to spare and stays below
the plan's 60° budget in reset at ss_hot, ss_cold and ff_cold. The extracted sc_core puts twice the estimated capacitance on the
virtual ground (``doc/sc_core.rst``), which lowers β and the transfer crossing
by about 10 %.

The first extracted run of the earlier release lost 21 dB of loop gain in the
transfer and hold configurations. The ports ``inn`` and ``out`` were adjacent
pads, and their 0.28 fF of coupling closed a local loop inside the amplifier
(A0 of about 80 dB times 0.28 fF over the 300 fF on the virtual ground), which
the probe at the output sees as lost gain. The layout places ``inn`` at one
end of the pad row and ``out`` at the other.

Settling
--------

The step bench (``unacyc/benches/step.py``) is the sign-off's bench ``step``
for the settling row, on the extracted ota and sc_core, and ``unacyc step``
runs it on other netlists. One transient holds five copies of ota and sc_core,
driven through the phases of ``unacyc/benches/phases.py`` (non-overlapping,
early and late edges of 100 ps) on the KLU solver:

- full-scale input transfers of both signs and a held run at vcm,
- a doubling with D = 0 from 100 to 200 mV and a held run that stays at 200 mV.

Each case under test is held for 120 ns in phase 2 and measured up to the
instant where its switches start to open. The settling time runs from the
start of phase 2 until vres itself stays within 0.1 % of the step around its
final value. The final value is the mean of the last 20 ns, carried back along
the drift slope of the held run's tail. Only that slope is taken from the held
run. Its waveform is not subtracted, because the release of the reset and the
switch edges disturb vres in every conversion and the comparators see that
disturbance. The step is read from vres just before the first switch of the
preceding phase 1 opens, so that the disturbance does not change the band. A
case whose tail slope differs from its held run's by more than 0.05 mV in
200 ns fails, so that a slow tail cannot pass as drift. The slope limit and the
droop are rates over 200 ns, so neither moves with the length of the hold.

After its held phase 2 each transfer copy resets and samples vcm + vr/2. The
second conversion therefore starts with plus or minus vr on C3, the last
residue of a full-scale conversion, and the reset memory is V(1) of the second
conversion after the plus transfer less V(1) after the minus one. The bench
also prints C2's hold error at the end of phase 1 and the droop of the held run
past its first 50 ns, per 200 ns. Every copy starts from a guess of
vcm on its virtual ground and output, because without it the operating point
of the extracted blocks failed every stepping method at ss_cold.

The reset's release disturbs vres. At the end of phase 1 it pulled vres down
by about 37 mV at ss_hot (600.4 mV before, 563.1 mV at the start of phase 2 in
the held run), and the loop was still recovering from it when the transfer's
own error had fallen below the band. Judged on vres itself the positive
transfer then took 40.14 ns at ss_hot, past the 40 ns row, where the earlier
figure, which subtracted the held run's waveform, read 38.0 ns. The reset
therefore opens 2 ns before the end of phase 1 (``phases.RELEASE``), and the
dip recovers in the hold loop, which crosses at 37.6 MHz at ss_hot, before the
transfer starts. ``python3 studies/reset_release.py
build/signoff/rsd_cell/netlists`` (build of commit e7079f9) runs the step bench
on the extracted blocks with the reset opening 0 to 8 ns early:

.. list-table::
   :header-rows: 1

   * - Release
     - ss_hot slowest (ns)
     - ss_hot reset memory
     - ss_cold slowest (ns)
     - ss_cold reset memory
   * - 0 ns
     - 40.17
     - -0.970 mV
     - 31.38
     - 0.555 mV
   * - 1 ns
     - 39.65
     - -1.261 mV
     - 31.43
     - 0.969 mV
   * - 2 ns
     - 39.19
     - -1.560 mV
     - 31.48
     - 1.412 mV
   * - 4 ns
     - 38.87
     - -2.204 mV
     - 31.47
     - 2.502 mV
   * - 8 ns
     - 39.41
     - -2.774 mV
     - 31.44
     - 4.870 mV

An earlier release helps the positive transfer but slows the negative one, and
the doubling stays at 38.9 ns, while the reset memory grows because the slow
steered reset loop has less time to clear C3. We keep 2 ns, which leaves
0.8 ns of the row, and the reset memory stays a listed miss (DR-02).

Extracted ota and sc_core (``signoff sim signoff/rsd_cell.toml step`` at five
corners on the build of commit e7079f9):

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest (ns)
     - Positive, negative, doubling (ns)
     - Hold error
     - Droop (per 200 ns)
     - Reset memory
   * - tt
     - 30.4
     - 30.4, 28.5, 30.2
     - 0.096 %
     - 0.83 mV
     - 0.052 mV
   * - ss_hot
     - 39.2
     - 39.2, 36.4, 38.9
     - 0.126 %
     - 0.56 mV
     - -1.560 mV
   * - ss_cold
     - 31.5
     - 31.5, 27.9, 27.6
     - 0.263 %
     - 0.75 mV
     - 1.412 mV
   * - ff_hot
     - 33.9
     - 33.9, 31.9, 33.3
     - 0.031 %
     - 0.61 mV
     - -0.153 mV
   * - ff_cold
     - 24.6
     - 23.7, 24.6, 24.2
     - 0.065 %
     - 0.93 mV
     - -0.057 mV

The settling row (40 ns) is met at every corner, with 0.8 ns to spare at
ss_hot, where the doubling alone takes 38.9 ns. The hold error exceeds the
0.1 % of DR-03 at ss_hot and ss_cold. The reset memory exceeds the 0.1 mV of
DR-02 at ss_hot and ss_cold, because the steered reset loop crosses at 30 MHz
there and slews C3's last residue with 0.3 of the pair's current, so it clears
C3 to only 1.4 to 1.6 mV within the shortened reset.

A second simulation checks the measurement (``tests/test_step_hold.py``). On
the schematic at ss_hot both transfers are held for 1 µs with no held run, and
their final value is a line fitted to the last 500 ns. The bench's figures must
agree within 0.5 ns, and read 36.64 and 33.88 ns against 36.58 and 33.78 ns
(build of commit d7a00e3).

The ota_tail fault (``tests/faults/ota_tail.patch``) draws the tail devices MT,
MR1 and MR2 at a third of their widths. In the same sign-off run the faulted
design settles in 68.9 to 106.5 ns, and the sign-off counts the fault as
caught.

Two checks compare the schematic step bench at tt with a second estimate
(``tests/test_sizing.py``). The slowest transfer, 28.1 ns, lies within 1.5 of
τ ln(1000) plus the slewing of 200 mV at the tail's I/CC, where τ = 1/(2π fc)
and fc is the loop bench's transfer crossing (33.5 ns). It also lies within
1.2 of the step response of 1/(1 + T) computed from the loop bench's input
loop gain T by the sine integral, plus the same slewing
(``loop.settling_estimate``, tested on one- and two-pole loops in
``tests/test_closed_loop.py``). The second estimate follows the shape of the
response that the crossing alone misses. The cascode compensation leaves the
loop gain nearly flat over a band above the crossing, so the error undershoots
and recovers with a slower tail.

Compensation study
------------------

``python3 studies/compensation.py`` (after ``make build``) runs the schematic
loop bench on the sized OTA, with the comparators at the 4 µm by 0.5 µm
estimate or sized for the 1.2 mV offset share (21.1 µm by 1 µm, 112 fF each
at tt), on the sized OTA with 0.6 and 0.8 of the pair's current steered in
reset, and on five variants of the first OTA (no steering, a 30 µA tail), whose
devices are scaled to a 15 µA tail and a 20 µA second stage with 1 pF on each
cascode gate. It then runs the schematic step bench on the sized OTA and on a
copy with CC of twice its area. The worst figures over five corners (phase
margin, gain margin and the lowest crossing):

.. list-table::
   :header-rows: 1

   * - Variant
     - Transfer
     - Hold
     - Reset
   * - sized OTA (0.7 steered), estimated comparators
     - 78.4°, 7.4 dB, 28 MHz
     - 73.0°, 6.7 dB
     - 59.0°, 8.5 dB, 32 MHz
   * - sized OTA, sized comparators
     - 73.8°, 6.5 dB, 28 MHz
     - 64.3°, 5.4 dB
     - 54.5°, 7.4 dB
   * - sized OTA, 0.6 steered
     - 78.4°, 7.3 dB, 28 MHz
     - 73.0°, 6.7 dB
     - 61.1°, 6.6 dB, 40 MHz
   * - sized OTA, 0.8 steered
     - 78.4°, 7.3 dB, 28 MHz
     - 73.0°, 6.7 dB
     - 57.1°, 11.4 dB, 24 MHz
   * - first OTA, Miller 150 fF, ideal Rz 12 kΩ
     - 63.3°, 11.4 dB, 32 MHz
     - 46.4°, 8.9 dB
     - 14.4°, 2.6 dB
   * - first OTA, Miller 400 fF, ideal Rz 8 kΩ
     - 83.4°, 16.5 dB, 13 MHz
     - 76.0°, 14.4 dB
     - 61.7°, 9.2 dB
   * - first OTA, Miller 150 fF, Rz a 0.5 µm transmission gate
     - -14.5°, -4.9 dB
     - -29.6°
     - -41.8°
   * - first OTA, cascode 150 fF and Miller 50 fF, tail halved in phase 1
     - 68.2°, 8.9 dB, 27 MHz
     - 63.2°, 7.9 dB (58.4 dB loop gain at ss_hot)
     - 30.8°, 2.3 dB
   * - first OTA, cascode 150 fF and Miller 50 fF, 3/4 of the tail steered in reset
     - 68.0°, 9.0 dB, 27 MHz
     - 47.2°, 6.2 dB
     - 72.7°, 15.2 dB (7 to 16 MHz)

Miller compensation with a nulling resistor is stable at β = 1 only with
enough CC to halve the transfer crossing, and a MOS resistor at the level of
o1 (0.55 to 0.85 V) does not hold its value over the corners at 1.08 V (the
gate stops conducting at ss_cold). Halving the tail in phase 1 lowers the hold
and reset crossings, but the cascode compensation's resonance at β = 1 stays
near 0 dB. Steering current out of the pair in reset is what the design
keeps. With 3/4 of the first OTA's tail steered (15 µA tail, 150 fF of
cascode and 50 fF of Miller compensation) its reset loop fell to 7 to 16 MHz,
too slow to clear C3 within phase 1, and its hold loop kept only 47.2°. The sized OTA steers 0.7 of the pair's current into the cascodes, so
its CC is set by the transfer and hold loops. A share of 0.6 leaves 6.6 dB of
gain margin in reset at ff_hot, and 0.8 slows the reset loop to 24 MHz at
ss_hot.

With the sized comparators the sized OTA keeps 54.5° in reset at ff_cold and
5.4 dB in hold at ss_cold, so they are still not in the benches (R3-15).

On the step bench, the sized OTA settles in 22.4 to 35.4 ns on the schematic
and the copy with CC doubled in 39.8 to 65.5 ns, past the 40 ns row at every
corner.

Checks of the figures
---------------------

- ``tests/test_loop_probe.py`` runs the same probe on ideal one-pole
  amplifiers with capacitive feedback and requires A0 β and the analytic phase
  margin within 0.01 dB and 0.01°, and the crossing within 0.1 %.
- ``tests/test_loop_bench.py`` fails a loop with a 1 dB step anywhere from
  150 to 900 Hz, a ripple of 0.101 dB (0.099 dB passes) and a sweep that
  misses 100 Hz or 10 kHz, and passes a single pole with or without a leakage
  corner.
- ``tests/test_loop_hand.py`` runs the loop deck at tt on the schematic. The
  input loop gain at 1 kHz must lie within 1 dB of A0 β from the deck's own
  operating point: A0 from gm and gds of the pair, the cascodes, the mirror
  and the second stage, and β from sc_core's capacitance on vg in the input
  transfer plus the pair's gate-to-bulk and gate-to-drain capacitance. The
  pair's source follows vg in the closed loop, so cgs is left out, and the test
  requires that it follows by more than 0.7 at 1 kHz. The same deck on Sparse
  must give every configuration's gain at 100 Hz, 1 kHz and 10 kHz within
  0.01 dB and its phase margin within 0.01°.
- ``tests/test_sizing.py`` compares the loop gain at tt with A0 β computed from
  the tables' gm and gds at the sized currents (within 3.5 dB, a factor of
  1.5), every predicted loop gain, crossing and phase margin with the loop
  bench on the schematic at every corner, and the current of ``unacyc op`` with
  the sum of the branch currents. The loop gain misses the factor of 1.5 at
  ss_hot (reset, 4.4 dB high) and ff_hot (hold and reset, 3.5 to 3.7 dB low).
  Both are kept as strict expected failures, listed as
  ``unacyc:miss:prediction-model``.
- ``tests/test_closed_loop.py`` checks ``loop.settling_estimate`` on a one-pole
  loop against its exponential and on a two-pole loop with 50° of margin
  against scipy's step response.

Open points
-----------

- ``unacyc op`` (the OTA in unity feedback on the schematic, five corners)
  gives 67.1 µA (ss_cold) to 72.0 µA (ff_hot) with the 5 µA bias input,
  against 67.9 µA predicted, of the cell's 100 µA and above the plan's 40 µA.
- The same run finds M3 47 mV and M4 38 mV below their saturation edge at
  ss_hot, and M6 17 mV and M5 3 mV below at ff_hot, as the sizing record's
  unmet headroom budgets predict. The level of the first-stage output follows
  vdd - Vsg of M9, while the cascode nodes below and above it follow the tail
  and vdd, so the window closes from below at ss_hot and from above at ff_hot.
  The steering switches, closed in triode, are left out of the margins.
- The rows hold with little margin: 38.8 ns of settling at ss_hot against
  40 ns, and 55.5° of phase margin in reset at ss_cold against 55°. The reset
  memory and the hold error miss their own bounds at ss_hot and ss_cold (see
  above).
- CC's top plate (TopMetal1 over Vmim) sits on ``x2`` and its bottom plate
  (Metal5, the plate with the larger capacitance to the substrate) on ``out``.
  The output is driven by the second stage and already carries a few hundred
  femtofarads, while x2, the cascode's source, is the node through which the
  compensation acts, and a parasitic there adds a pole at gm4 over it. This
  orientation is therefore the right one, but no row judges it, and the
  review's mutation that swaps the plates stays listed as
  ``unacyc:miss:cc-swapped``.
