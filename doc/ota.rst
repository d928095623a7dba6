The integrator OTA
==================

The OTA of the switched-capacitor integrator is a telescopic-cascode first
stage followed by a PMOS common-source second stage. It is sized by
``unacyc size`` from the gm/ID tables, written by ``unacyc netlist`` as the
subcircuit ``ota`` (``build/netlist/ota.spice``) and drawn by ``unacyc layout``
(``build/gds/ota.gds``). The figures below come from the CI run of commit
d0cbfb0 on a clean clone (``bash .ci/run``), unless another run is named.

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
     - 460 fF, top plate on ``x2``

The NMOS cascode gate is taken from the tail node through MB4, so that the
pair's drain-source voltage follows the input common mode and the corner.
A gate bias from a diode to ground left the pair in triode at ff_hot in the
first schematic runs, because the tail rises as the pair's threshold falls.

Every finger is at most 4 µm wide. The kit's PSP model holds to 10 µm per
finger; a 60 µm single-finger PMOS simulated with a threshold of 0.71 V at
ss_cold instead of 0.45 V.

Sizing
------

The search (optuna TPE, seed 7, 150 trials) varies the tail current, the
second-stage current, and gm/ID and L of M9, and minimises the supply current
of the OTA. Every corner must hold the loop gain budget (55 dB + 6 dB), a
predicted phase margin of 68° in the transfer and hold configurations, a
transfer crossing fast enough for 0.1 % in 30 ns, and 30 mV of headroom on
every saturation edge. The capacitor budget, the switch widths (from the
ss_cold switch table at vcm) and the four loop configurations are in
``unacyc/sizing/budget.py``. The search chose a tail of 30.0 µA and a second
stage of 31.6 µA (M9 at gm/ID 16.3, L = 0.35 µm). The predicted current of the
OTA with its bias branches and the bias input is 71.6 µA.

The model predicts the reset configuration's phase margin 15° to 30° low,
because it leaves out the zero of the cascode compensation. The reset loop
therefore has its own floor of 45° in the model, and CC was raised from
320 fF to 460 fF until the extracted loop bench held 55° at ff_hot and
ff_cold (three tries: 320 fF gave 39.5° after extraction, 400 fF gave 53.6°,
460 fF with a 1.4 µm reset switch gave 59.9°).

Loop bench
----------

The bench holds four copies of the integrator loop, one for each
configuration, with the switches of sc_core drawn as kit transistors at their
sized widths, C1 to C3 as four cap_cmim units each, and the comparator inputs
as two NMOS gates of the estimated size on ``vres``. A voltage and a current
are injected at the OTA output in two ac runs, and ``benches/loop_measure.py``
forms the loop gain with Tian's formula and prints the gain at 1 kHz and the
phase margin of each configuration, and the lowest of each.

A 1e12 H inductor closes the loop for the operating point instead of the
planned 1 TΩ resistor. With the resistor, the leakage of the off switches into
the virtual ground pushed the output to a rail at tt and ss_hot. The
inductor's resonance with C3 lies at 0.5 Hz.

Results on the extracted OTA
----------------------------

``signoff run signoff/rsd_cell.toml`` in the CI run named above: DRC, LVS and
extraction pass for ``ota`` (2721 µm²), and both loop rows are met at all
five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input transfer
     - Doubling transfer
     - Hold
     - Reset
   * - tt
     - 68.5 dB, 83.4°
     - 68.5 dB, 83.4°
     - 71.6 dB, 81.4°
     - 80.6 dB, 73.0°
   * - ss_hot
     - 62.8 dB, 85.2°
     - 62.8 dB, 85.2°
     - 66.9 dB, 82.2°
     - 73.0 dB, 67.8°
   * - ss_cold
     - 65.1 dB, 90.1°
     - 65.2 dB, 90.1°
     - 69.6 dB, 81.4°
     - 82.1 dB, 68.4°
   * - ff_hot
     - 64.8 dB, 82.3°
     - 64.8 dB, 82.3°
     - 68.5 dB, 80.1°
     - 77.2 dB, 59.9°
   * - ff_cold
     - 69.5 dB, 81.9°
     - 69.5 dB, 81.9°
     - 72.3 dB, 79.4°
     - 83.2 dB, 60.6°

The lowest loop gain is 62.8 dB (ss_hot, input transfer) and the lowest phase
margin 59.9° (ff_hot, reset).

The first extracted run lost 21 dB of loop gain in the transfer and hold
configurations. The ports ``inn`` and ``out`` were adjacent pads, and their
0.28 fF of coupling closed a local loop inside the amplifier (A0 of about
80 dB times 0.28 fF over the 300 fF on the virtual ground), which the probe at
the output sees as lost gain. The layout now places ``inn`` at one end of the
pad row and ``out`` at the other.

Checks of the figures
---------------------

- ``tests/test_loop_probe.py`` runs the same probe on ideal one-pole amplifiers
  with capacitive feedback and agrees with A0 β and the analytic phase margin
  within 0.01 dB and 0.01°.
- ``tests/test_sizing.py`` compares the loop gain at tt with A0 β computed from
  the tables' gm and gds at the sized currents (within 3.5 dB, a factor of
  1.5), and every predicted loop gain, crossing and phase margin with the loop
  bench on the schematic at every corner. Three comparisons miss the factor of
  1.5 and are kept as strict expected failures, listed as
  ``unacyc:miss:prediction-model``.

Open points
-----------

- The search ends with budgets it could not meet, which ``unacyc size``
  prints and the sizing record lists under ``search.unmet``: the transfer
  crossing at tt, ss_hot and ff_hot, and the saturation margins of the NMOS
  cascode at ss_hot (-31 mV predicted) and the PMOS cascode at ff_hot
  (-63 mV). An operating point of the schematic confirms both cascodes at the
  edge (M4 33 mV below vdsat at ss_hot, M6 17 mV below at ff_hot). The level
  of the first-stage output follows vdd - Vsg of M9, while the cascode
  nodes below and above it follow the tail and vdd, so the window closes from
  below at ss_hot and from above at ff_hot.

- The transfer loop crosses at 19.7 MHz at ss_hot, below the 37 MHz that
  0.1 % settling in 30 ns asks. The settling row of the cell will need more
  gm1 per CC, a smaller pair or another compensation of the reset loop.
- The OTA alone takes 73.7 µA (ss_cold) to 77.5 µA (ff_hot) with its 5 µA
  bias input, from an operating point of ``build/netlist/ota.spice`` in unity
  feedback at each corner (71.6 µA predicted from the branch currents), of the
  cell's 100 µA.
- Signoff notes that the loop deck's operating point used ngspice's
  transient fallback; the run logs show dynamic gmin stepping, which
  completed.
