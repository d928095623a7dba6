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
     - the track phase and its complement, driven like sc_core's s1c. trk_b
       switches at the same instant as trk.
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

Three choices keep every device within 1.32 V on the schematic at the rising
edge of trk, with trk_b switching at the same instant as trk. The falling edge
of the track phase is not checked. There trk reaches ground while g is still
boosted, and runs of the extracted blocks with both edges together were seen to
put more than 1.32 V across the gate and source of MPRE. A trk_b driven one
inverter ahead of trk was seen to put more than 1.32 V across the drain and
source of MXN and MXG at the rising edge. The three choices were found with the
stress check below:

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
a 4 fF allowance for the NWell, 10.9 fF in all at the worst level. A share of
0.92 needs 125.7 fF on that load. The nearest square of 0.05 µm steps is
9.15 µm, which gives 127.0 fF and keeps 0.921 of vdd. These are the sizing
record's figures (``parasitics_f`` and ``cb_f`` of the build of commit
d2b021b). The sizing record states the bandwidth that the tables predict at
every corner and level, with Cb as sized and with Cb halved.

Track bench
-----------

The row th_bandwidth is the bandwidth 1/(2πτ) of the voltage across C1
(driven plate less top plate) after a small input step in track, at the lowest
of nine input levels. That voltage is the charge that the hold keeps, and it
settles through the bootstrapped switch and C1's top-plate switch in series,
with τ close to (R_boot + R_top) C1. The -3 dB frequency of the driven plate
alone is about twice as high and is not the figure. At first the top plate
follows the driven plate through C1, so the driven plate jumps to about half
the step within 0.3 ns while C1 has taken almost none of the new charge. An ac
run of the driven plate at ss_cold gave 261 MHz at -3 dB where the charge on
C1 settles at 116 MHz (case R4-02 of the Design review of the plan, section
"Review of the integrator, sc_core and T/H1 after extraction").

The track bench (``unacyc/benches/track.py``, the sign-off's bench ``track``
for the row) holds nine copies of bootstrap_switch and sc_core, one for each
input level from vrefn to vrefp. trk is low for the first 20 ns so that Cb is
charged, then high, and it drives C1's top-plate switch (s1c) as well. 20 ns
later each input steps by 5 mV with a 10 ps edge. The bench writes both plates
of C1 (``u1_N`` and ``xsc_N.t1``). The schematic and the extracted sc_core
both name the top plate ``t1``, because the extraction keeps the schematic's
net names. It fits one time constant to ln(error) of the voltage across C1
between 10 % and 0.2 % of the step. The plates' junctions add a second, faster
pole, and by 10 % of the step it has died out, so the fit sees the slow pole
alone. A two-pole RC model of the plates with 10 to 300 fF on either plate
reads its slow pole within 2 % this way (``tests/test_track.py``). The bench
fails when ln(error) leaves the fitted line by more than 0.1, when the tail
still moves or when there is no step. The figure is 1/(2πτ) of the lowest
level. The deck runs with KLU.
``unacyc track`` runs the same deck on any netlists and also clocks one switch
at the specification's rate (phase 1 of six sampling cycles after an idle one)
to read the pump's mean supply current over the last four cycles.

The driven plate alone could not be measured on every valid design. With
``tests/cases/spec_5bit_20mhz.toml`` (5 bits, 300 mVpp, 20 MHz and half the
comparator margin) the switches on both plates of C1 are about twice as wide.
After ``make build SPEC=tests/cases/spec_5bit_20mhz.toml OUT=build_fast`` and
``signoff extract signoff/rsd_cell.toml -D build=build_fast --to
build_fast/extracted``, ``unacyc track --spec tests/cases/spec_5bit_20mhz.toml
--out build_fast --netlists build_fast/extracted`` with the bench of commit
6e2e733 stopped at ss_cold, because the driven plate's decay at 0.45 V left the
fitted line by 0.17. The same command of commit d2b021b measures every corner,
with 123.4 MHz at 0.75 V as the lowest at ss_cold. Its plates at 0.45 V are kept
as a test case.

.. list-table:: Lowest bandwidth across C1 over the nine levels (always at 0.8 V), MHz
   :header-rows: 1

   * - Corner
     - Extracted
     - Schematic
     - Predicted
     - Predicted, Cb halved
     - Pump current, extracted
   * - tt
     - 376.0
     - 581.5
     - 505.2
     - 442.5
     - 0.489 µA
   * - ss_hot
     - 199.0
     - 286.6
     - 257.7
     - 225.6
     - 0.425 µA
   * - ss_cold
     - 115.8
     - 151.6
     - 127.8
     - 117.7
     - 0.378 µA
   * - ff_hot
     - 435.0
     - 700.8
     - 577.9
     - 515.4
     - 0.550 µA
   * - ff_cold
     - 458.0
     - 745.7
     - 598.8
     - 525.2
     - 0.478 µA

The extracted figures come from ``unacyc track --netlists build/extracted``
after ``signoff extract signoff/rsd_cell.toml``, the schematic ones from
``unacyc track``, both of commit d2b021b on its build. The row holds at every
corner after extraction, with 16 % to spare at ss_cold. The wiring on C1's
driven plate and on the boosted node costs 24 % of the schematic's bandwidth
at ss_cold. The bench of commit 6e2e733, which fitted the driven plate alone,
read 152.2 MHz at ss_cold on the schematic, because this design's driven plate
ends in the same slow pole.

With Cb halved (``tests/faults/bootstrap_half.patch``, the sign-off's fault
bootstrap_half), the tables predict 117.7 MHz at ss_cold, above the row. On a
copy of commit d2b021b with the patch applied, ``make build``, ``signoff
extract signoff/rsd_cell.toml`` and ``unacyc track --netlists build/extracted``
read 89.9 MHz at ss_cold, so the fault fails the row there. The prediction is
10 % optimistic against the extracted bench with Cb as sized and 31 %
optimistic with Cb halved, because the model leaves out the wiring of the
boosted node.

Checks of the figures
---------------------

``tests/test_track.py`` holds the measurement tests (just past 100 MHz, the
lowest level in both orders, a top plate that moves with the driven plate,
cases just past the straightness, step and tail limits, no step, a decay that
is not exponential, two time constants, garbled and missing data, plates of
unequal length). Two cases hold plates with two poles and must give the slow
pole: the two-pole RC model of the plates, which also stops a fit of the driven
plate alone, and the plates of the 5-bit, 20 MHz design recorded above, whose
figure must agree within 2 % with the slow pole of a two-pole fit over the
whole decay. On the schematic the tests check:

- the highest level (0.8 V) at ss_cold and tt within 25 % of
  1/(2π (R_boot + R_top) C1). R_boot comes from an operating point of MSW with
  its gate at the boost of the same run, R_top from one of s1c with its gates
  at vdd and ground at vcm, and C1 from an ac point of the capacitor alone.
  At ss_cold this gives 2665 Ω, 5854 Ω and 108.1 fF, so 172.8 MHz against
  151.6 MHz from the bench, and at tt 685.5 MHz against 581.5 MHz. The bench
  is lower because the plates' junctions also charge
  (``pytest tests/test_track.py -k by_hand -s`` of commit d2b021b),
- the middle level at ss_cold within 1.4 of 1/(2π (R_switch + R_top) C) from
  the switch tables, as the sizing record gives it,
- V(Cb) of 0.9 vdd or more at the first edge of the track phase at tt and
  ss_cold,
- the gate's boost over the input late in the track phase within 10 % of the
  record's charge-sharing figure at every level at ss_cold,
- that the track deck runs with KLU,
- the pump's mean current at tt against f Cpar (vcm + boost). It reads
  0.366 µA against 0.186 µA, a factor of 1.97, and stays a strict expected
  failure, listed as ``unacyc:miss:pump-estimate``.

The pump deck runs with reltol 1e-4 and chgtol 1e-16. The pump takes about
37 fC a cycle, against ngspice's default chgtol of 10 fC, and with the default
tolerances its mean current moved with the time step.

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
benches at five corners on the schematic in CI. The track bench holds trk high
once it has risen and the step bench has a transmission gate in place of T/H1,
so ``unacyc stress`` does not cover the falling edge of trk.
