The T/H1 switch
===============

T/H1 samples the input onto C1's driven plate through one NMOS switch whose
gate is held about vdd above its channel by a bootstrap capacitor Cb and its
charge pump. It is sized by ``unacyc size`` (``unacyc/sizing/bootstrap.py``),
written as the subcircuit ``bootstrap_switch``
(``build/netlist/bootstrap_switch.spice``) and drawn by ``unacyc layout``
(``build/gds/bootstrap_switch.gds``). The figures below come from the build of
commit d6a1d34 unless another run is named.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vin
     - in
     - the input, 0.4 to 0.8 V
   * - out
     - out
     - C1's driven plate (sc_core's u1)
   * - trk, trk_b
     - in
     - the track phase and its complement, as the logic cell drives them (the
       benches drive them like sc_core's s1c)
   * - vdd, vss
     - supply
     -

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Size
   * - MSW
     - sampling switch from vin to out, gate on g
     - 0.6 µm from the bandwidth budget
   * - MIN
     - Cb's bottom plate (cbn) to vin in track
     - 1 µm
   * - MDN
     - cbn to ground in hold
     - 3 µm
   * - MCH
     - PMOS, Cb's top plate (cbp) to vdd in hold, gate on g
     - 1 µm, from Cb's recharge in the hold phase
   * - MTOP
     - PMOS, g to cbp in track, gate on x
     - 1 µm
   * - MXP, MXN, MXG
     - x to vdd in hold (MXP, gate trk), x to cbn in track (MXN gate trk, MXG gate g)
     - 0.3, 0.3 and 1 µm
   * - MCS, MOFF
     - g to ground in hold, through the cascode MCS with its gate on vdd
     - 1 and 0.3 µm
   * - MPRE
     - g to about vdd - Vth from vdd at the start of track, gate trk
     - 1 µm
   * - CB
     - cap_cmim, top plate on cbp, bottom plate on cbn
     - 9.15 µm square, 127 fF

Every device is at L = 0.13 µm. MCH, MTOP and MXP sit in an NWell of their own
on cbp, which the layout ties with its own ntap. In hold, MDN grounds cbn and
MCH charges cbp to vdd, while MCS and MOFF hold g at ground and MXP holds x at
vdd, so MTOP is off. When trk rises, MXN pulls x down to cbn, MTOP connects g
to cbp, MIN lifts cbn to vin, and g rides at vin plus the boost that Cb keeps
after charge sharing.

Three choices keep every device within 1.32 V through the edges of the track
phase. They were found with the stress check below:

- MXP takes its gate from trk and its source from vdd. With its source on cbp
  and its gate on g, it fought MXN when trk rose, and the pump did not start.
  With its gate on trk and its source on cbp it leaked Cb away whenever the
  input exceeded one threshold.
- MPRE charges g from vdd when trk rises. Without it, g took all its charge
  from Cb while cbn still floated, and cbn and x were pulled to -0.16 V, which
  put 1.37 V across MXN at tt.
- Cb keeps 0.92 of vdd at ss_cold (``BOOST_SHARE``). At 0.85, the charge that
  x gives to cbn before g rises lifted cbp 1.34 V above g at tt.

MCS's drain and the pump's NWell sit at vin plus the boost, up to 1.9 V, above
the substrate. The process specification (SG13G2 Process Specification,
section 1) gives the same wells a 3.3 V supply in the thick-oxide module, so
the stress check holds junctions to 3.63 V.

Sizing
------

The T/H1 bandwidth budget is 125 MHz at ss_cold, the row's 100 MHz with the
margin of ``unacyc/sizing/sc_core.py``, on C1 and the junctions of its driven
plate (143 fF). C1's top-plate switch to vcm (s1c, 10.6 µm) takes 6.44 kΩ of
it, so MSW gets 2.46 kΩ at the worst input level (0.8 V) with its gate
0.92 vdd above its channel. The bootstrapped-switch table (``unacyc tables``,
an NMOS whose gate rides a fixed boost above its channel, eight boosts from
0.5 to 1.2 V) gives the width. Cb is then the smallest capacitor that keeps
that boost after charge sharing with the boosted node's gates and junctions and
a 4 fF allowance for the NWell (10.0 fF in all). The sizing record states the
bandwidth that the tables predict at every corner and level, with Cb as sized
and with Cb halved.

Track bench
-----------

The track bench (``unacyc/benches/track.py``, the sign-off's bench ``track``
for the row th_bandwidth) holds nine copies of bootstrap_switch and sc_core,
one for each input level from vrefn to vrefp. trk is low for the first 20 ns
so that Cb is charged, then high. 20 ns later each input steps by 5 mV with a
10 ps edge. The bench fits one time constant to the driven plate's error
between 10 % and 0.2 % of the step, after the plate's fast jump, and fails
when ln(error) leaves the fitted line by more than 0.1, when the tail still
moves or when there is no step. The figure is 1/(2πτ) of the lowest level.
``unacyc track`` runs the same deck on any netlists and also clocks one switch
at the specification's rate to read the pump's mean supply current.

.. list-table:: Lowest bandwidth over the nine levels (always at 0.8 V), MHz
   :header-rows: 1

   * - Corner
     - Extracted
     - Schematic
     - Predicted
     - Predicted, Cb halved
     - Pump current, extracted
   * - tt
     - 377
     - 582
     - 505
     - 443
     - 0.50 µA
   * - ss_hot
     - 199
     - 287
     - 258
     - 226
     - 0.42 µA
   * - ss_cold
     - 116
     - 152
     - 128
     - 118
     - 0.38 µA
   * - ff_hot
     - 436
     - 701
     - 578
     - 515
     - 0.55 µA
   * - ff_cold
     - 457
     - 746
     - 599
     - 525
     - 0.48 µA

The extracted figures come from ``unacyc track --netlists
build/signoff/rsd_cell/netlists`` after ``signoff run signoff/rsd_cell.toml
--only drc,lvs,pex``, the schematic ones from ``unacyc track``. The row holds
at every corner after extraction, with 16 % to spare at ss_cold. The wiring on
C1's driven plate and on the boosted node costs 24 % of the schematic's
bandwidth at ss_cold.

With Cb halved (``tests/faults/bootstrap_half.patch``, the sign-off's fault
bootstrap_half), the tables predict 118 MHz at ss_cold, above the row. On a
copy with the patch applied, ``make build``, the same extraction and
``unacyc track --netlists build/signoff/rsd_cell/netlists`` (with the track
bench of commit 83e2ca9) read 91.8 MHz at ss_cold, so the fault fails the row
there.
The prediction is 10 % optimistic against the extracted bench with Cb as sized
and 28 % optimistic with Cb halved, because the model leaves out the wiring of
the boosted node.

Checks of the figures
---------------------

``tests/test_track.py`` holds the measurement tests (just past 100 MHz, the
lowest level in both orders, no step, a tail that still moves, two time
constants, garbled and missing data), and on the schematic:

- the middle level at ss_cold within 1.4 of 1/(2π (R_switch + R_top) C) from
  the switch tables, as the sizing record gives it,
- V(Cb) of 0.9 vdd or more at the first edge of the track phase at tt and
  ss_cold,
- the gate's boost over the input late in the track phase within 10 % of the
  record's charge-sharing figure at every level at ss_cold,
- the pump's mean current at tt against f Cpar (vcm + boost). It reads
  0.349 µA against 0.186 µA, a factor of 1.87, and stays a strict expected
  failure, listed as ``unacyc:miss:pump-estimate``.

Device stress
-------------

``unacyc stress`` (``unacyc/stress.py``) runs the step bench and the track
bench at every corner on the schematic with every node written, and checks
every lv device: |Vgs|, |Vgd| and |Vds| within 1.32 V at all times, |Vgb|
within 1.32 V while the channel is off (Vgs and Vgd, or Vsg and Vdg, below
0.5 V), source, drain and NWell junctions within 3.63 V reverse and 0.3 V
forward. It names the device, the terminal pair, the time and the corner of
every violation. The largest figures of the bootstrap switch per corner are in
the table, from ``unacyc stress`` on the build of commit d6a1d34.

.. list-table:: Largest stress of the track bench (bootstrap_switch and sc_core, schematic)
   :header-rows: 1

   * - Corner
     - |Vgd|
     - |Vds|
     - Junction reverse
     - Violations
   * - tt
     - 1.221 V, MTOP at the track edge
     - 1.242 V, MXN
     - 1.953 V, MCS drain
     - none
   * - ss_hot
     - 1.103 V, MTOP
     - 1.165 V, MCS
     - 1.828 V, MCS drain
     - none
   * - ss_cold
     - 1.154 V, MSW
     - 1.260 V, MCS
     - 1.846 V, the pump's NWell
     - none
   * - ff_hot
     - 1.212 V, MTOP
     - 1.236 V, MXN
     - 1.924 V, the pump's NWell
     - none
   * - ff_cold
     - 1.217 V, MTOP
     - 1.237 V, MXN
     - 1.927 V, the pump's NWell
     - none

The largest |Vgs| is vdd on MDN in hold at every corner, the largest off-state
|Vgb| is vdd on MCS, and no junction is forward-biased by more than 0.05 V. The
step bench shows no violation either. ``tests/test_stress.py`` runs both
benches at five corners on the schematic in CI.
