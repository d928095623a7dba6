The integrator's capacitors and switches (sc_core)
==================================================

sc_core holds C1, C2 and C3 and every switch of the integrator around the OTA.
C1 samples the input from T/H1 on its driven plate while its top plate sits at
vcm, C2 tracks vres the same way, and in the transfer phase the top plate of the
sampled capacitor moves to the virtual ground and its driven plate to the
reference that the decision selects. C3 sits between the virtual ground and
vres, and the reset switch clears it. The block is sized by ``unacyc size``
(``unacyc/sizing/sc_core.py``), written as the subcircuit ``sc_core`` by
``unacyc netlist`` and drawn by ``unacyc layout``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Meets
     - Use
   * - vg
     - OTA inverting input
     - virtual ground, top plate of C3
   * - vres
     - OTA output
     - residue, bottom plate of C3
   * - u1
     - T/H1
     - driven plate of C1, sampled by the bootstrapped switch
   * - vcm, vrefp, vrefn
     - references
     - common mode and the two residue references
   * - s1c, s1t, s1n, s1m, s1p
     - logic
     - C1's top plate to vcm (early in phase 1) and to vg (phase 2), its driven
       plate to vrefn, vcm or vrefp (phase 2)
   * - s2c, s2a, s2t, s2n, s2m, s2p
     - logic
     - C2's top plate to vcm (early in phase 1), its driven plate to vres
       (phase 1), its top plate to vg and its driven plate to a reference
       (phase 2)
   * - rst
     - logic
     - C3 cleared (phase 1 of a reset cycle)
   * - each control with _b
     - logic
     - the complement, on the PMOS gate of the same switch
   * - vdd, vss
     - supply
     - PMOS wells and NMOS substrate

Every control is active high. The logic cell is to drive each control and its
complement, so sc_core holds no inverter.

Sizing
------

C1, C2 and C3 are four units of cap_cmim, 4 µm by 4 µm each (98.6 fF), from
kT/C and unit matching. Every switch is a transmission gate of minimum length
with fingers of at most 2 µm, sized at ss_cold from the switch table at its
own node voltage. The switch tables are simulated on a 2 µm finger, the width
that is drawn, because a 1 µm table overstates the resistance of wider fingers
near mid-rail.

.. list-table::
   :header-rows: 1

   * - Switches
     - Node
     - Budget at ss_cold
   * - s1t, s2t with s1m, s2m
     - vcm
     - the series pair below a fifth of the settling time constant (11.8 kΩ),
       70 % on the virtual-ground switch and 30 % on the reference select, whose
       junctions load only the driven plate
   * - s1n, s2n and s1p, s2p
     - vrefn, vrefp
     - the same 30 % of the transfer path
   * - s1c
     - vcm
     - half of the resistance that the T/H1 bandwidth budget (125 MHz, the
       100 MHz row with 25 % margin) allows with C1
   * - s2c with s2a
     - vcm, vres over its swing
     - C2 settles to 0.1 % within the hold phase with a margin of 1.5
   * - rst
     - vcm
     - C3 cleared from 200 mV to 0.1 mV within the phase, and no wider, because
       its resistance protects the reset loop's phase margin

The switches at vcm have their PMOS widened by the ratio of the channel
charges of the NMOS and the PMOS at vcm at tt (1.11), so that their injected
charge cancels to first order. ``unacyc size`` writes the width, the node, the
resistance budget and the predicted resistance of every switch into the sizing
record (``blocks.sc_core.switch_table``).

Injection
---------

The bench ``inject`` (``unacyc/benches/inject.py``) converts vcm with D = 0 in
every cycle, with the OTA and sc_core driven through the phases that the logic
cell will make (non-overlapping, 1 ns gaps, 100 ps edges, the top-plate
switches opening 0.5 ns before the rest). Each doubling then gives
V' = 2 V + s, where s is the mean threshold shift from the charge injected onto
the virtual ground and the OTA's offset. The bench prints s
(``injection_shift_mv``), and ``tests/test_inject.py`` holds it within 1 mV on
the schematic at every corner and at tt with 1.08 V.
