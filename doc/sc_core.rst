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
complement, so sc_core holds no inverter. Each complement must switch at the
same instant as its control, as the benches drive them, and the figures of
this note hold only then. With every complement driven one inverter ahead of
its control, the threshold shift of each doubling was seen to move past the
cliff of the behavioural model at tt ("Behavioural model and the
threshold-shift budget", section "Linearity of the model"), and that model's
converter then lost a code.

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
switches opening 0.5 ns before the rest, the reset 2 ns before the end of
phase 1, and each complement switching at the same instant as its control).
Each doubling then gives V' = g V + s, where s is the mean threshold
shift from the charge injected onto the virtual ground and the OTA's offset,
and g the doubling gain. The bench prints s (``injection_shift_mv``, and its
magnitude ``injection_shift_abs_mv``), g and its error against 2
(``doubling_gain_error_pct``). ``tests/test_inject.py`` holds s within 1 mV on
the schematic at every corner and at tt with 1.08 V, and the sign-off runs the
bench on the extracted ota and sc_core at five corners for the project's rows
``injection_shift`` (1 mV in magnitude) and ``doubling_gain_error``
(0.35 %).

Layout
------

``unacyc/layout/sc_core.py`` draws the block from our own generators. C1, C2
and C3 share one array of 4 µm cap_cmim units, 6 by 5 with a full ring of
dummy units around an inner 4 by 3 in the rows B C A C, A B B A and C A C B
(A is C1, B is C2, C is C3), which is point-symmetric for each capacitor. Odd
columns hold mirrored units, so each capacitor has two units of each
orientation. A dummy has both plates on vss, so LVS drops it. Top plates
(TopMetal1 over Vmim) face the virtual-ground side (t1, t2, vg), bottom
plates (Metal5) the driven side (u1, u2, vres). The array sits in a substrate
guard ring tied to vss, with vss shield lines beside its buses. The top-plate
switches stand left of the array and the driven-plate and reset switches
right of it, each PMOS row above the NMOS row of the same switches, each row in
its own tie ring. The ports are spread along the top, with vg at the far left.
The block measures 3914 µm² (the array with its ring 55.7 by 37.1 µm), and
DRC, LVS and R-C extraction pass in the sign-off.

``unacyc check`` holds the array, like the OTA's input pair, to common
centroid within 10 nm, to point or mirror symmetry per device, to equal
orientation counts, to a complete dummy ring and to a closed guard ring,
reading the GDS alone. ``make`` runs it after every layout and stops on a
failure. The planted fault ``tests/faults/centroid_mirror.patch`` exchanges
C1's units with others by a mirror off the array centre; LVS stays clean and
the check fails with "centroid is 1500.0 nm from the group centre".

Results after extraction
------------------------

The figures come from ``signoff extract signoff/rsd_cell.toml ota sc_core`` on
the build of commit 0003318, followed by the two verbs named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Estimate
   * - Cp on vg in hold, tt (``unacyc parasitics``)
     - 22.8 fF
     - 57.8 fF
     - 28.9 fF
   * - transfer path, ss_cold (``unacyc parasitics``)
     - 9.87 kΩ
     - 9.99 kΩ
     - 11.65 kΩ
   * - threshold shift per doubling (``unacyc inject``)
     - -0.81 to 0.46 mV
     - 1.07 to 1.83 mV
     - 1 mV budget
   * - doubling gain (``unacyc inject``)
     - 1.998 to 1.9995
     - 1.946 to 1.953
     - 2 within 0.35 %

With the reset released 2 ns early and the sign-off's own extraction of the
present layout, the rows ``injection_shift`` and ``doubling_gain_error`` read
1.66 to 3.01 mV and 0.20 to 1.00 % at five corners (``signoff sim
signoff/rsd_cell.toml inject`` on the build of commit 6d2573f), and the
schematic -0.58 to 0.51 mV and a gain of 1.9944 to 1.9994 (``unacyc inject``
on the same build). Both rows are listed in ``signoff/pending`` with these
figures.

The extracted block misses three of these. The wiring on the virtual ground
doubles Cp against the sizing model, which allows only 2 % of the capacitors
for plate parasitics. Wiring between vg and vres lies in parallel with C3
without a match on C2, so the doubling gain falls 2.4 to 2.7 % short, which
costs about 0.3 LSB of DNL in the behavioural model. Control wiring couples
unequally onto C1's top plate, so V(1) of a 5 mV input reads -16 to -25 mV and
the threshold shift grows past 1 mV. All three are listed in
``signoff/pending``. The loop rows still hold with the extracted block
(``doc/ota.rst``).
