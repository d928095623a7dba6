Logic cell
==========

The logic cell contains the phase generator, the decision latches and the
reference select. It is drawn from kit transistors as our own gates, like the
rest of the cell.

Control inputs
--------------

The sequencer drives sample, double and reset once per clock cycle. The logic
cell samples the three controls on the rising clk edge that starts φ1 and
holds them in latches through φ1 and φ2 of that cycle. A control that changes
during the cycle therefore takes effect in the next one.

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

The latches are needed because the switches act in both phases of a cycle. An
unlatched control that falls shortly after the rising edge cuts the reset of
C3 short and erases part of V(1), and one that changes on the falling edge
loses the transfer of C1.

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

Both figures are budgets and will be confirmed by simulation at every corner
when the cell is built. The testbenches change the controls exactly at the
setup and hold limits, so that a cell that needs more time fails its bench.

Decision latches
----------------

The comparators evaluate at the end of φ2 and resolve during φ1, and the
output latches load pos and neg from the comparators before φ1 ends. The
decision latches are never cleared, so the last decision of a conversion stays
valid through the first cycle of the next one. Reset acts on the reference
select instead.
