The integrator OTA
==================

The OTA of the switched-capacitor integrator is a telescopic-cascode first
stage followed by a PMOS common-source second stage. It is sized by
``unacyc size`` from the gm/ID tables, written by ``unacyc netlist`` as the
subcircuit ``ota`` (``build/netlist/ota.spice``) and drawn by ``unacyc layout``
(``build/gds/ota.gds``). The figures below come from
``signoff run signoff/rsd_cell.toml`` on the build of commit e001cda and from
``unacyc op`` on the build of commit edcac81, which has the same OTA, unless
another run is named.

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
   * - MT, M10, MB1, MB5
     - tail, second-stage sink and the two cascode-bias branches, mirrored from MB0
     - same L and current density as MB0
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
     - searched from 520 fF up, top plate on ``x2``

The NMOS cascode gate is taken from the tail node through MB4, so that the
pair's drain-source voltage follows the input common mode and the corner.
A gate bias from a diode to ground left the pair in triode at ff_hot in the
first schematic runs, because the tail rises as the pair's threshold falls.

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
45 % of the cell's current limit. ``unacyc spec`` prints every derived budget.

The search (optuna TPE, seed 7, 150 trials) varies the tail current, the
second-stage current, gm/ID and L of M9, and CC, and minimises the supply
current of the OTA. Every corner must hold the loop gain budget, a predicted
phase margin 8° above the budget in the transfer and hold configurations, the
transfer crossing, and 30 mV of headroom on every saturation edge. The
capacitors, the switch widths (from the ss_cold switch table at vcm) and the
four loop configurations are in ``unacyc/sizing/sc_core.py``. The search
chose a tail of 30.0 µA, a second stage of 26.9 µA (M9 at gm/ID 16.4,
L = 0.39 µm) and CC = 522 fF. The predicted current of the OTA with its bias
branches and the bias input is 66.9 µA.

The model predicts the reset configuration's phase margin 20° to 27° low,
because it leaves out the zero of the cascode compensation, so the reset loop
has its own floor of 45° in the model and CC has a floor taken from the
extracted loop bench at ff_hot. With C-only extraction in the earlier release,
320, 400 and 460 fF gave 39.5°, 53.6° and 59.9° there. With R-C extraction, the
search's choice of 462 fF gave 38.3° in the sign-off run of the commit before
the floor was raised, and the floor of 520 fF gave 56.7° with the bench's own
switch network and gives 58.0° with the extracted sc_core (table below). The
reset loop's gain stays near 0 dB over a wide band (see the design review,
case R3-01), so the small change of gain that the wire resistance brings
moves its crossing far up in frequency. The floor stays until the
compensation is redesigned.

Loop bench
----------

The bench (``unacyc/benches/loop.py``) holds four copies of the integrator
loop, one for each configuration, each an instance of ``ota`` and of
``sc_core`` with sc_core's controls held at dc (``doc/sc_core.rst``). In the
sign-off both are the R-C extracted layouts. T/H1's sampling switch sits on
C1's driven plate, open, and the comparator inputs are two NMOS pairs of the
estimated size, each with one gate on ``vres`` and one on its threshold
(``vthp`` or ``vthn``). The levels come from the sizing record. A voltage and
a current are injected at the OTA output in two ac runs, and the same module
forms the loop gain with Tian's formula and prints the gain at 1 kHz and the
phase margin of each configuration, and the lowest of each, as the post
script of the sign-off (``python3 -m unacyc.benches.loop``).

A 1e12 H inductor closes the loop for the operating point instead of the
planned 1 TΩ resistor. With the resistor, the leakage of the off switches into
the virtual ground pushed the output to a rail at tt and ss_hot. The
inductor's resonance with C3 lies at 0.5 Hz.

A capacitor plate whose switches are all open (C1 in the doubling, hold and
reset copies, C2 in the input and reset copies) sees only their leakage, about
1 pS at ss_cold against 6 to 60 pS at the other corners. There every stepping
method of ngspice failed, and ngspice took its transient fallback, in which
the open-loop OTA drove the outputs to 0.83 to 0.91 V instead of vcm. The
loop figures of the earlier release at ss_cold came from that fallback and are
void. The plates now lie inside sc_core, out of the bench's reach, so the
deck sets ngspice's ``rshunt`` to 100 GΩ, a shunt on every node. It moves the
loop gain at 1 kHz by 0.02 dB at tt, where the operating point converges
without it, and every operating point at every corner now converges by gmin
stepping at most. Each copy also has a ``.nodeset`` of its virtual ground,
output and probe node at vcm. ``unacyc.sim`` raises an error on a deck that
needs the fallback, and the post script fails the loop bench when the
simulator's log shows one, so the sign-off cannot take a figure from such a
point.

Results on the extracted OTA and sc_core
----------------------------------------

DRC, LVS and R-C extraction pass for ``ota`` (2799 µm²) and ``sc_core``
(3914 µm²), and both loop rows are met at all five corners. The table gives the
loop gain at 1 kHz, the phase margin, the gain margin and the crossing of each
configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input transfer
     - Doubling transfer
     - Hold
     - Reset
   * - tt
     - 66.5 dB, 84.3°, 10.5 dB, 19.9 MHz
     - 66.7 dB, 84.1°, 10.2 dB, 20.5 MHz
     - 69.1 dB, 81.7°, 7.9 dB, 30.3 MHz
     - 81.8 dB, 72.3°, 3.8 dB, 73.0 MHz
   * - ss_hot
     - 61.6 dB, 85.3°, 11.6 dB, 15.7 MHz
     - 61.9 dB, 85.1°, 11.4 dB, 16.2 MHz
     - 65.3 dB, 82.5°, 9.7 dB, 24.1 MHz
     - 74.1 dB, 65.9°, 7.4 dB, 42.2 MHz
   * - ss_cold
     - 67.5 dB, 88.8°, 7.2 dB, 22.4 MHz
     - 67.7 dB, 88.5°, 7.1 dB, 23.0 MHz
     - 69.9 dB, 83.8°, 6.9 dB, 33.7 MHz
     - 82.8 dB, 65.8°, 5.9 dB, 39.2 MHz
   * - ff_hot
     - 62.4 dB, 83.3°, 11.5 dB, 18.4 MHz
     - 62.8 dB, 83.1°, 11.2 dB, 19.0 MHz
     - 65.9 dB, 80.3°, 8.2 dB, 28.0 MHz
     - 77.8 dB, 58.0°, 1.4 dB, 111.1 MHz
   * - ff_cold
     - 67.1 dB, 83.2°, 10.5 dB, 25.9 MHz
     - 67.2 dB, 83.0°, 10.2 dB, 26.7 MHz
     - 69.2 dB, 80.1°, 7.5 dB, 39.0 MHz
     - 84.7 dB, 61.3°, 2.5 dB, 118.5 MHz

The lowest loop gain is 61.6 dB (ss_hot, input transfer) and the lowest phase
margin 58.0° (ff_hot, reset), inside the rows but below the plan's 60° budget.
The reset loop keeps 1.4 to 5.9 dB of gain margin at four corners, so the
project's ``gain_margin`` row fails there. The extracted sc_core puts twice the
estimated capacitance on the virtual ground (``doc/sc_core.rst``). Against the
bench's own switch network of commit edcac81 this lowers β, the loop gain by
0.6 to 1.4 dB and the transfer crossing by 10 to 12 %.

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
runs it on other netlists. One transient holds nine copies of ota and sc_core,
driven through the phases of ``unacyc/benches/phases.py`` (non-overlapping,
early and late edges of 100 ps):

- full-scale input transfers of both signs and a held run at vcm,
- a doubling with D = 0 from 100 to 200 mV and a held run that stays at 200 mV,
- two conversions in a row, the first at plus or minus full scale and the
  second at vcm + vr/2, for the reset memory.

Each transfer under test is held for 200 ns in phase 2 and measured up to the
instant where its switches start to open. The settling time runs from the
start of phase 2 until vres stays within 0.1 % of the step around its final
value, the mean of the last 20 ns, after the held run's drift is taken out. A
case whose tail slope differs from its held run's by more than 0.05 mV over the
hold fails. The bench also prints C2's hold error at the end of phase 1, the
droop of the held run past its first 50 ns, extended over the hold, and the
reset memory, V(1) after the plus conversion less V(1) after the minus one.

Sign-off on the extracted ota and sc_core (build of commit e001cda):

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest (ns)
     - Positive, negative, doubling (ns)
     - Hold error
     - Droop
     - Reset memory
   * - tt
     - 44.9
     - 44.9, 44.3, 41.8
     - 0.14 %
     - 0.81 mV
     - -0.011 mV
   * - ss_hot
     - 56.6
     - 56.6, 55.1, 52.8
     - 0.23 %
     - 0.50 mV
     - 0.023 mV
   * - ss_cold
     - 49.2
     - 49.2, 46.5, 45.6
     - 0.45 %
     - 0.73 mV
     - -0.56 mV
   * - ff_hot
     - 45.4
     - 45.4, 44.6, 41.4
     - 0.04 %
     - 0.59 mV
     - -7.56 mV
   * - ff_cold
     - 32.5
     - 32.5, 31.8, 29.7
     - 0.09 %
     - 0.93 mV
     - 0.021 mV

The settling row (40 ns) is met at ff_cold only. The transfer loop crosses at
15.7 to 25.9 MHz, because CC keeps the 520 fF floor that the reset loop needs,
while the budget asks for 36.6 MHz. The hold error exceeds the 0.1 % of DR-03
at tt, ss_hot and ss_cold. The reset memory exceeds the 0.1 mV of DR-02 at
ff_hot, where the reset loop with its 1.4 dB of gain margin still rings at the
end of phase 1, and at ss_cold.

The ota_tail fault (``tests/faults/ota_tail.patch``, the tail device at a third
of its width) takes 102.4 ns at ff_cold and 124.6 ns at ss_cold in the same
run, and its other corners fail the tail-slope check. The sign-off counts no
catch, because the row already fails without the fault, so the fault stays on
``signoff/pending``.

At tt on the schematic, ``tests/test_sizing.py::test_transfer_settling_against_single_pole_and_slew`` compares the
slowest transfer with τ ln(1000) plus the slewing of 200 mV at the tail's
I/CC, where τ = 1/(2π fc) and fc is the loop bench's transfer crossing. The
bench gives 36.4 ns against an estimate of 51.1 ns (23.1 MHz crossing, 3.5 ns
of slewing), a ratio of 1.40, inside the test's factor of 1.5.

Compensation study
------------------

``python3 studies/compensation.py`` (after ``make build``) runs the schematic
loop bench on the sized OTA and on six variants, with sc_core of the build and
the comparators either at the 4 µm by 0.5 µm estimate or sized for the 1.2 mV
offset share (21.1 µm by 1 µm, 112 fF each at tt). The variants scale the first
OTA's devices to a 15 µA tail and a 20 µA second stage and carry 1 pF on each
cascode gate. The three directions and their worst figures over five corners:

.. list-table::
   :header-rows: 1

   * - Variant
     - Transfer
     - Hold
     - Reset
   * - sized OTA, sized comparators
     - 79.3°, 6.3 dB, 18 MHz
     - 73.9°, 5.4 dB
     - 32.3°, 0.9 dB
   * - Miller 150 fF, ideal Rz 12 kΩ
     - 63.3°, 11.4 dB, 32 MHz
     - 46.4°, 8.9 dB
     - 14.4°, 2.6 dB
   * - Miller 400 fF, ideal Rz 8 kΩ
     - 83.4°, 16.5 dB, 13 MHz
     - 76.0°, 14.4 dB
     - 61.7°, 9.2 dB
   * - Miller 150 fF, Rz a 0.5 µm transmission gate
     - -14.5°, -4.9 dB
     - -29.6°
     - -41.8°
   * - cascode 150 fF and Miller 50 fF, tail halved in phase 1
     - 68.2°, 8.9 dB, 27 MHz
     - 63.2°, 7.9 dB (58.4 dB loop gain at ss_hot)
     - 30.8°, 2.3 dB
   * - cascode 150 fF and Miller 50 fF, 3/4 of the tail steered in reset
     - 68.0°, 9.0 dB, 27 MHz
     - 47.2°, 6.2 dB
     - 72.7°, 15.2 dB (7 to 16 MHz)

Miller compensation with a nulling resistor is stable at β = 1 only with
enough CC to halve the transfer crossing, and a MOS resistor at the level of
o1 (0.55 to 0.85 V) does not hold its value over the corners at 1.08 V (the
gate stops conducting at ss_cold). Halving the tail in phase 1 lowers the hold
and reset crossings, but the cascode compensation's resonance at β = 1 stays
near 0 dB, and the headroom of the cascodes at ss_hot costs 9 dB of hold loop
gain. Steering current out of the pair in reset gives the reset loop 15 dB of
gain margin, but at 7 to 16 MHz its time constant of 10 to 23 ns is too long
to clear C3 to 0.1 mV within the 48 ns of phase 1, and the hold loop is left
unchanged. None of these is in the design. The sized comparators are not
in the benches for the same reason: the present OTA keeps 32.3° in reset at
ff_cold with them.

Checks of the figures
---------------------

- ``tests/test_loop_probe.py`` runs the same probe on ideal one-pole
  amplifiers with capacitive feedback and requires A0 β and the analytic phase
  margin within 0.01 dB and 0.01°, and the crossing within 0.1 %.
- ``tests/test_sizing.py`` compares the loop gain at tt with A0 β computed from
  the tables' gm and gds at the sized currents (within 3.5 dB, a factor of
  1.5), every predicted loop gain, crossing and phase margin with the loop
  bench on the schematic at every corner, and the current of ``unacyc op`` with
  the sum of the branch currents. Two comparisons miss the factor of 1.5 and
  are kept as strict expected failures, listed as
  ``unacyc:miss:prediction-model``.

Open points
-----------

- ``unacyc op`` (the OTA in unity feedback on the schematic, five corners)
  gives 67.0 µA (ss_cold) to 71.5 µA (ff_hot) with the 5 µA bias input, against
  66.9 µA predicted, of the cell's 100 µA.
- The same run finds M3 47 mV and M4 28 mV below their saturation edge at
  ss_hot, and M6 22 mV below at ff_hot, as the sizing record's unmet headroom
  budgets predict. The level of the first-stage output follows vdd - Vsg of
  M9, while the cascode nodes below and above it follow the tail and vdd, so
  the window closes from below at ss_hot and from above at ff_hot.
- The settling row fails at four corners and the ``gain_margin`` row at four
  (see above). Both wait for a compensation that is stable at β = 1 and fast
  at β = 0.3 with MOS devices only.
- CC's top plate (TopMetal1 over Vmim) sits on ``x2`` and its bottom plate
  (Metal5, the plate with the larger capacitance to the substrate) on ``out``.
  The output is driven by the second stage and already carries a few hundred
  femtofarads, while x2, the cascode's source, is the node through which the
  compensation acts, and a parasitic there adds a pole at gm4 over it. This
  orientation is therefore the right one, but no row judges it, and the
  review's mutation that swaps the plates stays listed as
  ``unacyc:miss:cc-swapped``.
