Logic cell
==========

The logic cell is to contain the phase generator, the decision latches and the
reference select. It will be drawn from kit transistors as our own gates, like
the rest of the cell.

This note is the plan of the cell. The cell is not built yet, and no netlist,
bench or layout of it exists. It stays on ``signoff/pending`` as
``unacyc:cell:logic`` until it is built. Until then the controls are not
latched, which is listed as ``unacyc:miss:R2-01``.

Control inputs
--------------

The sequencer drives sample, double and reset once per clock cycle. The logic
cell is to sample the three controls on the rising clk edge that starts φ1 and
hold them in latches through φ1 and φ2 of that cycle. A control that changes
during a cycle will therefore take effect in the next one.

The latched controls are to act as follows.

.. list-table::
   :header-rows: 1

   * - Input
     - φ1 (clk high)
     - φ2 (clk low)
   * - sample
     - C1 tracks vin
     - C1 transfers its charge into C3
   * - double
     - C2 tracks vres
     - C2 transfers its charge into C3
   * - reset
     - C3 is cleared
     - the reference select forces D = 0 (vcm)

The latches are needed because the switches act in both phases of a cycle.
Without them, a control that falls shortly after the rising edge would cut the
reset of C3 short and erase part of V(1), and a control that changes on the
falling edge would lose the transfer of C1.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Reference
     - Budget
   * - setup of sample, double, reset
     - rising clk edge that starts φ1
     - 2 ns
   * - hold of sample, double, reset
     - rising clk edge that starts φ1
     - 2 ns
   * - skew of each complement against its control
     - the control's edge
     - none in the benches. One inverter delay was seen to fail.

The setup and hold figures are budgets. They are to be confirmed by
simulation at every corner once the cell is built. The testbenches of the cell
will change the controls exactly at the setup and hold limits, so that a cell
that needs more time fails its bench.

The phase generator is to open C3's reset switch 2 ns before the end of φ1,
ahead of the top-plate switches, which open 0.5 ns before it. The release
disturbs vres by about 37 mV at ss_hot, and the 2 ns let that disturbance
settle in the hold loop before the transfer starts (doc/ota.rst, section
Settling). The benches drive the same edges (``unacyc/benches/phases.py``).

Decision latches
----------------

The comparators are to evaluate at the end of φ2 and resolve during φ1, and the
output latches will load pos and neg from the comparators before φ1 ends. The
decision latches will never be cleared, so the last decision of a conversion
stays valid through the first cycle of the next one. Reset is to act on the
reference select instead.
