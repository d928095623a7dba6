Device and switch tables
========================

The sizing reads sg13_lv_nmos and sg13_lv_pmos from gm/ID tables, and every
switch from a table of resistance against channel voltage. Both come from our
own ngspice sweeps of the kit's models at the five corners of the limits file.

gm/ID tables
------------

Each corner has one deck per device type, so the models load once per deck.
The deck holds nine devices of 1 µm width and one finger, one for each length,
in parallel on the same gate, drain, source and bulk sources. A dc sweep steps
VGS and VSB together, and a control loop sets VDS with ``alter`` before each
sweep. The PSP operating-point quantities (``@n.xm0.nsg13_lv_nmos[gm]`` and
so on) can be saved in a dc sweep, so no op analysis per point is needed.

.. list-table:: Grid
   :header-rows: 1

   * - axis
     - values
   * - L
     - 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 2, 4 µm
   * - VGS
     - 0 to 1.2 V in 25 mV steps
   * - VDS
     - 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.05, 1.2 V
   * - VSB
     - 0, 0.2, 0.4 V

PMOS voltages are stored as magnitudes, so both types use the same axes. VDS
has twelve values rather than eight. With eight, the midpoint check below gave
a largest gds error at ss_cold of 55 % for the NMOS and 123 % for the PMOS,
against 29 % and 71 % with twelve, and the build takes only half as long
again.

Every quantity is stored per metre of width.

.. list-table:: Quantities
   :header-rows: 1

   * - name
     - content
   * - id, gm, gds, gmb
     - PSP ids, gm, gds, gmb
   * - cgg
     - cgg + cgsol + cgdol
   * - cgs, cgd
     - cgs + cgsol, cgd + cgdol
   * - cdd
     - cdd + cgdol + cjd, the whole drain capacitance
   * - cjd
     - the drain junction alone
   * - vth, vdsat
     - PSP vth and vdss, in volts

PSP reports cgg, cgs, cgd and cdd without the overlaps and the junctions. With
them added, cgg and cdd agree with the gate and drain admittance of an ac run
within 0.3 %, and a test keeps this within 2 %.

``Tables.at_gmid`` finds the VGS at which gm/ID reaches the request on the
strong-inversion side of its peak, at the given L, VDS and VSB. It returns
id/W, gm/W, gm/gds, cgg/W, cdd/W, VGS, vth, vdsat and ft = gm/(2π cgg). A
request above the peak or below the value at VGS = 1.2 V raises an error, and
so does any lookup outside the grid.

Interpolation is linear in log L, VGS, log VDS and VSB. All quantities except
vth and vdsat are interpolated as asinh(x/s) with s a billionth of their
largest value. This acts as a logarithm over their wide range and stays
smooth through the small negative gm that gate-induced drain leakage gives
near VGS = 0.

Switch tables
-------------

The switch deck of a corner sweeps the channel voltage from 0 to vdd in 10 mV
steps with 10 mV across the switch, centred on the channel voltage. The NMOS
gate is at vdd with its bulk at 0, and the PMOS gate is at 0 with its bulk at
vdd. Both are one finger of 2 µm at L = 0.13 µm, the finger width that every
switch is drawn with, because a 1 µm finger overstates the resistance of
wider fingers near mid-rail. R·W is 10 mV over the channel
current, times the width. A transmission gate is the NMOS and the PMOS in
parallel with equal widths, so its conductance is the sum of theirs and W is
the width of each device. ``cj_w`` is the junction capacitance of one switch
terminal per metre, and ``c_w`` adds the overlap and the channel share.

.. list-table:: Transmission gate R·W (kΩ·µm) and NMOS alone at 0.6 V, printed by ``python3 -m unacyc.tables switches``
   :header-rows: 1

   * - corner
     - 0.2 V
     - 0.4 V
     - 0.6 V
     - 0.8 V
     - 1.0 V
     - NMOS, 0.6 V
   * - tt
     - 1.0
     - 1.9
     - 6.3
     - 4.8
     - 2.7
     - 9
   * - ss_hot
     - 1.6
     - 4.8
     - 20.1
     - 5.9
     - 3.2
     - 120
   * - ss_cold
     - 1.6
     - 7.0
     - 68.3
     - 6.2
     - 2.9
     - 1819
   * - ff_hot
     - 1.0
     - 1.6
     - 3.0
     - 3.4
     - 2.2
     - 5
   * - ff_cold
     - 0.8
     - 1.6
     - 4.5
     - 3.6
     - 2.0
     - 7

Storage
-------

``build(folder, corners, workers=2)`` writes one compressed numpy file per
corner (``build/tables/tt.npz`` and so on) with the corner's name, vdd,
temperature, the kit name, the axes, every table and the switch tables. The
reader checks the kit, the corner, every key, every shape and that every
value is finite, and names the file and key when one is wrong. Each deck runs
in its own folder under ``runs/`` beside the tables.

Figures
-------

All figures were made in the repository root on the shared 8-core machine.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - command
   * - build of all five corners, 15 decks on two workers
     - 8.6 s (17.6 s of CPU)
     - ``/usr/bin/time python3 -m unacyc.tables build``
   * - in-deck sweep against one process per point, 84 points (3 L, 7 VGS, 2 VDS, 2 VSB) at tt
     - 0.26 s against 18.9 s, ratio 73 (82 in a second run), largest difference 4.3e-7
     - ``python3 -m unacyc.tables speed``
   * - interpolation error at the midpoints of the grid, VGS ≥ 0.2 V
     - see below
     - ``python3 -m unacyc.tables accuracy``

One process per point costs about 0.22 s, mostly start-up and model
loading. A full device table holds 15876 points for each type, so one process
per point would take about an hour, where one device deck takes 0.9 to
1.3 s.

The accuracy check sweeps a second grid that lies halfway between the table
points in every axis and compares it with the table lookups.

.. list-table:: Interpolation error, worst corner
   :header-rows: 1

   * - quantity
     - median
     - largest
     - largest in saturation (VDS ≥ vdsat + 50 mV)
   * - id, gm
     - 1.7 %
     - 19 %
     - 19 %
   * - gds
     - 2.6 %
     - 71 %
     - 50 %
   * - cgg
     - 0.3 %
     - 5.5 %
     - 5.0 %
   * - cdd
     - 0.3 %
     - 30 %
     - 23 %

The largest gds errors are in deep subthreshold (PMOS at ss_cold, gm/ID
about 42) at VDS between 0.1 and 0.2 V, where gds still falls steeply with
VDS. The median errors are the ones the sizing sees at its usual operating
points.
