CI budget
=========

CI runs ``bash .ci/run`` on a clean clone. It installs what is missing and
calls ``make test``, which builds, runs pytest on every core (pytest-xdist)
and then ``signoff run -j`` with every core of the machine. ``make test``
prints the wall time and the CPU time of each part, and after the verdict the
sign-off's own time of each check from its ``report.json``
(``python3 -m unacyc.times``). CI must end within 60 minutes on a machine with
2 cores, so the parts are budgeted in minutes of one core and measured in CPU
seconds, which hold on any number of cores.

The CPU time of a part is the user and system time of everything it ran, from
the shell's ``times`` after the part ends. The sign-off's checks run one after
the other with their runs spread over the cores, so the time of each bench is
measured apart with ``signoff sim`` at five corners and bash's ``time``.

Budget and measurement
----------------------

Measured on this project's 8-core machine with the three blocks of this
release (ota, sc_core, bootstrap_switch):

- the parts from the CI runs of commits 7f6ba18 and 19fdf8b (the ``time``
  and ``check`` lines of ``make test``); 19fdf8b adds the inject bench,
- the benches from ``signoff sim signoff/rsd_cell.toml BENCH --corner
  tt,ss_hot,ss_cold,ff_hot,ff_cold -j 5`` on the builds of commits e7079f9
  (loop, step, track) and 6d2573f (inject),
- DRC, LVS and extraction from ``signoff run signoff/rsd_cell.toml --only
  drc,lvs,pex -j 8`` on the build of commit bc6764f.

The faults are what is left of the sign-off's CPU time after the benches of
the spec check and the layout checks. A whole run takes the clean figures of
each fault's row from its spec check, while ``--only faults`` runs them again,
which took 1405 s of CPU on the build of commit bc6764f.

The same work takes up to 40 % more CPU time from one run to the next on this
shared machine: the sign-off took 1395 s in the CI run of 7f6ba18 and 1968 s
in that of 19fdf8b, of which the inject bench accounts for 179 s, and pytest
366, 558, 596 and 673 s in four runs. The table gives both CI runs.

.. list-table::
   :header-rows: 1

   * - Part
     - Budget (CPU min)
     - Measured (CPU s), 7f6ba18 and 19fdf8b
     - Wall time on 8 cores (s), 19fdf8b
   * - install, build and pytest
     - 8
     - 595 and 641 (build 37 and 45, pytest 558 and 596; the install is not
       counted)
     - 177 (install 21, build 40, pytest 116)
   * - DRC, LVS and extraction
     - 3
     - 22
     - 14
   * - loop, step and track at five corners
     - 12
     - 604 (loop 60, step 439, track 105)
     - 150 (check spec, with inject)
   * - inject at five corners (from the reserve)
     -
     - 179
     - in the check spec
   * - comparator and logic benches
     - 5
     - not built
     -
   * - power at five corners
     - 3
     - not built
     -
   * - linearity, 40 samples and five nominal runs
     - 34
     - not built
     -
   * - faults
     - 15
     - about 770 and 1160 (the sign-off's 1395 and 1968 less the benches and
       the layout checks)
     - 415 (check faults)
   * - reserve
     - 20
     - 179 (inject)
     -

The CI run of 19fdf8b took 2609 s of CPU (43 minutes, the install aside)
against about 105 minutes before this release, and 12.4 minutes on 8 cores.
Two lines reach or pass their budget in one of the runs: install, build and
pytest (595 and 641 s against 480 s) and the faults (770 and 1160 s against
900 s). Both are listed as ``unacyc:review:R4-04``. The slowest tests are the
stress check of the schematic step bench at five corners (80 s), the sizing of
the second specification (37 s), the long-hold settling check (34 s) and the
inject bench at every corner (34 s). The faults run the settling row again on
the faulted copy, where the step bench costs the most.

Where the time went before
--------------------------

CI of commit 6e2e733 took 54 minutes with two jobs. The step bench held 81 %
of the simulation time: seven copies of the extracted ota and sc_core for
451 ns at a 0.1 ns largest step, about 330 s of a core a corner, on the
default sparse solver. The ota_tail fault ran it again at five corners on one
core, because a fault gets its share of the cores.

What changed
------------

- Every transient deck and the loop deck run on KLU (``.options klu``). On the
  track deck at ss_cold the figure did not move in its fourth decimal and the
  run took 19.5 s against 29.8 s.
- The step bench holds five copies instead of seven. The reset memory is read
  from a second conversion that follows each held transfer, so the two copies
  of its own are gone, and each case is held for 120 ns instead of 200 ns. The
  slope check and the droop are rates over 200 ns, so neither gate moved with
  the hold, and a long-hold deck of 1 µs agrees within 0.1 ns
  (``tests/test_step_hold.py``). The bench keeps its 0.1 ns largest step.
- The loop deck lost its shunts on every node, and one loop deck at ss_cold
  takes about 15 s against 45 to 52 s.
- ``make test`` gives the sign-off and pytest every core (``nproc``).
