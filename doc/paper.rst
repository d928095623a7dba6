Arithmetic of the reference paper
=================================

"A Versatile 1.4-mW 6-bits CMOS ADC for Pulse-Based UWB Communication
Systems" (S. Ghamari et al.) derives several of its figures by plain
arithmetic. ``unacyc paper`` recomputes them from the paper's inputs
(10 MHz clock, 103 fF sampling capacitor, 300 K, 250 mVpp FSR, 6 bits) and
marks each figure and each row of Table 2 that does not follow. The figures
below are copied from the output of ``unacyc paper``.

Table 2 is read from ``tests/fixtures/ghamari_table2.tsv``. The file was
written by ``python3 -m unacyc.paper extract`` from the paper's markdown text
and is not edited. The command finds the table by its caption and copies its
two header lines and its rows as they stand, and it fails if the caption or
the rows are missing or a row does not parse. A missing or garbled table file
stops ``unacyc paper`` with the file and line and exit code 1.

Figures
-------

Both figures are stated in section 3.3 (ADC Cell's Building Blocks).

.. list-table::
   :header-rows: 1

   * - Figure
     - Computed
     - Stated
   * - kT/C noise of 103 fF at 300 K
     - 200.5 µV
     - 200 µV
   * - LSB of 250 mVpp at 6 bits
     - 3.906 mV
     - 3.9 mV

Both agree with the paper.

Table 2
-------

Table 2 is referred to in section 3.2 (Adder Mode of Operation), which gives
the processing gain of a full adder conversion as 10 log(2^(n-1)). The caption
itself is printed within section 3.3. For each configuration we compute:

- the total cycles as adder cycles plus doubler cycles,
- the processing gain as 10 log10 of the adder cycles,
- the data rate as the clock divided by the total cycles.

.. list-table::
   :header-rows: 1

   * - Config.
     - Total cycles
     - Gain computed (dB)
     - Gain stated (dB)
     - Rate computed (kbps)
     - Rate stated (kbps)
     - Result
   * - 32/0
     - 32
     - 15.05
     - 15
     - 312.5
     - 312
     - follows
   * - 16/1
     - 17
     - 12.04
     - 12
     - 588.2
     - 588
     - follows
   * - 8/2
     - 10
     - 9.03
     - 9
     - 1000.0
     - 10000
     - flagged (rate)
   * - 4/3
     - 7
     - 6.02
     - 6
     - 1428.6
     - 1428
     - follows
   * - 2/4
     - 6
     - 3.01
     - 3
     - 1666.7
     - 1666
     - follows

The stated totals all equal adder plus doubler cycles.

Tolerances
----------

The paper gives its gains in whole dB and its rates in whole kbps cut off
rather than rounded (1428 for 1428.6, 1666 for 1666.7). A row is therefore
flagged when any of the following holds:

- the stated gain is more than 0.5 dB from the computed gain,
- the stated total differs from adder plus doubler cycles,
- the stated rate is more than 1 kbps from the computed rate.

The kT/C noise and the LSB are stated to two digits and must lie within 1 %
of the computed value.

Flagged entry
-------------

Only configuration 8/2 is flagged. It states 10000 kbps, but 10 cycles at
10 MHz give 1000 kS/s. The stated value is ten times too high, and it breaks
the order of the column, where the rate must rise as the total cycles fall
(588 kbps at 17 cycles, 1428 kbps at 7 cycles). We read it as a misprint
of 1000 kbps. Its gain and total cycles follow.

Running
-------

``unacyc paper`` takes ``--table`` to read another table file. The test
cases ``tests/cases/paper_*.tsv`` are edited copies of the fixture, written by
``sh tests/cases/paper_cases.sh``. ``tests/test_paper.py`` checks each
figure against hand calculations and checks that only 8/2 is flagged in the
fixture.
