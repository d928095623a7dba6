Behavioural model and the threshold-shift budget
================================================

The behavioural model (``unacyc/behaviour.py``) converts inputs the way the
cell does, from residue maps and comparator thresholds, in both modes. The
linearity bench will use the same converter with maps fitted to transistor-level
transients, so the maps and the thresholds are its inputs. All voltages are
taken from vcm.

Doubler mode
------------

A conversion takes six decisions D(1) to D(6). V(1) comes from the input
through the first map, and each later residue through the map of the previous
decision, V(k+1) = map_D(V(k)). A decision is +1 above the upper threshold,
-1 below the lower one and 0 between. The code is the signed-digit sum
S = Σ D(k) 2^(6-k), halved, rounded half away from zero and clipped to
-32 … 31. With five decisions the sum is the code itself, which is kept as the
failing case of the design review's DR-01.

DNL and INL come from the code transitions of a ramp of 4096 inputs across the
full scale plus 25 % on each side. The transition into code i is the ramp's
start plus its step times the number of inputs whose code is below i, so a code
that is hit out of order counts once. The end points set the LSB. A ramp that
never reaches an end code raises an error, and the Monte Carlo counts such a
sample as a failure.

Adder mode sums the input over 2^(n-1) cycles. Every cycle samples the input
again and transfers it with the reference of the previous decision, and the
code is the sum of the decisions.

The charge transfers
--------------------

``Cell.maps()`` derives the maps from charge conservation on the virtual
ground. The top plates of C1 and C2 are sampled at vcm, the driven plates move
to vcm + D vr during the transfer, and the virtual ground sits at
vos - V/A from vcm, where vos is the OTA's offset and A its open-loop gain. Cp
is the parasitic on the virtual ground and inj the charge injected at each
transfer divided by C3. After the reset, C3 holds no charge and
V = vos A/(A + 1).

.. list-table::
   :header-rows: 1

   * - Transfer
     - New residue V'
   * - C1 (sampling, adder mode)
     - [(C3 + (C3 + Cp)/A) V + C1 (vin + vos - D vr)] / (C3 + (C1 + C3 + Cp)/A) + inj
   * - C2 (doubling)
     - [(C2 + C3 + (C3 + Cp)/A) V + C2 (vos - D vr)] / (C3 + (C2 + C3 + Cp)/A) + inj

With C1 = C2 = C3 and an ideal OTA the first transfer gives
V(1) = vin + 2 vos and each doubling V' = 2 V + vos - D vr. In W = V + vos the
recursion is ideal with both thresholds moved by vos, one of them outward,
and W(1) = vin + 3 vos. So the OTA's offset shifts the thresholds by vos
itself and the transfer curve by 3 vos. ``tests/test_behaviour.py`` checks
this equivalence on the transitions, and the finite-gain slopes against hand
values.

Linearity of the model
----------------------

``tests/test_behaviour.py`` holds these cases, each on a ramp of 16384 inputs.
The figures are printed by ``python3 -m unacyc.behaviour``.

.. list-table::
   :header-rows: 1

   * - Case
     - Largest |DNL| (LSB)
     - Result
   * - ideal, six decisions
     - 0.004
     - passes; transitions at odd multiples of 3.125 mV within 0.05 mV
   * - ideal, five decisions
     - 0.97
     - fails (code 0 is 12.5 mV wide)
   * - both thresholds 3 mV up
     - 0.004
     - passes
   * - both thresholds 7 mV up
     - 0.59
     - fails
   * - C2/C3 of 1.0035 and 0.9965
     - 0.050 and 0.048
     - passes
   * - C2/C3 of 1.04 and 0.96
     - 0.530 and 0.545
     - fails
   * - fixed OTA offset of 3.5 mV
     - 0.043
     - passes

The last case contradicts the planned DR-05 test, which asks that a 3.5 mV
OTA offset fail. By the derivation above, a fixed offset of 3.5 mV is a
threshold shift of 3.5 mV, and the plan's own figures put the cliff between
5 and 7 mV. The failing case of DR-05 is a pair with a spread of 3.5 mV sigma.
With comparators of 1.2 mV and 1 mV of injection, 200 samples of such a cell
give a probability of 38 of 40 far below one half, and that test passes. The
fixed-offset test is kept as a strict expected failure and listed as
``unacyc:miss:dr05-fixed-offset``.

The threshold-shift split
-------------------------

``unacyc offsets`` runs the Monte Carlo of the model over a grid of OTA offset
sigma (1.0, 1.25 and 1.5 mV), comparator offset sigma (0.8 to 2.0 mV, each
comparator drawn on its own) and mean injection shift (0, 0.5 and 1 mV), with
the capacitor ratio sigma of the sizing (0.18 %) and an OTA gain of 63 dB, the
lowest that the loop gain row allows at a feedback factor of 0.4. Each point
runs 1000 samples from the same seed. For each point it prints the share of
samples with |DNL| ≤ 0.5 LSB and |INL| ≤ 1 LSB, the lower bound of that share
at 95 % confidence (Clopper-Pearson), and the probability of 38 of 40 and of
40 of 40 samples passing. The figures below come from ``unacyc offsets
--workers 6`` on the build of commit 040d64c, and ``unacyc offsets --workers 2``
on the build of commit 6e2e733 gives the same table.

The split must give 38 of 40 with at least 99 % probability at the lower bound
of the share, so that the Monte Carlo's own spread cannot carry it. We keep
the OTA at 1.5 mV, about what the first OTA reaches with its mirror and what a
redesigned NMOS-input OTA reached (design review, R3-17), and the injection at
the 1 mV of R3-16, and take the widest comparator sigma that still holds.

.. list-table::
   :header-rows: 1

   * - OTA (mV)
     - Comparators (mV)
     - Injection (mV)
     - Share
     - P(38 of 40), at the lower bound
     - P(40 of 40)
   * - 1.5
     - 1.2
     - 1.0
     - 0.996
     - 0.999, 0.994
     - 0.85
   * - 1.5
     - 1.4
     - 1.0
     - 0.993
     - 0.997, 0.985
     - 0.76
   * - 1.5
     - 2.0
     - 1.0
     - 0.975
     - 0.922, 0.839
     - 0.36

The split is therefore 1.5 mV for the OTA, 1.2 mV for each comparator and a
mean injection shift of 1 mV. It is written in the specification's
``[budget]`` table, ``unacyc size`` runs the Monte Carlo at the split again and
records it in the sizing record's budget table (``budget.offsets``), and a
split whose probability at the lower bound falls below 99 % is listed among
the unmet budgets.

40 of 40 with 99 % probability needs a share of at least 0.99975, a failure
rate of one sample in 4000. No point of the grid can show that with 1000
samples (a point with no failure has a lower bound of 0.997), and about 12000
samples without a failure would be needed. The points without a failure in
1000 samples are OTA sigmas up to 1.25 mV with comparators up to 1.2 mV, and
1.5 mV with 0.8 mV comparators and no injection. So 40 of 40 asks for about
1.0 mV at the OTA and at most 1.2 mV at each comparator.

The same command checks the figures of an earlier quick model of the same
recursion (OTA 1.46 mV, 1 mV of injection, no capacitor mismatch). With
comparators of 1.2 mV it gives a share of 0.996 (99.3 % before), and with
the 3.9 mV comparator pair of the first loop bench a probability of 38 of 40 of
2 % (6 % before, from 300 samples). Both agree within the spread of the
earlier model's sample.

The model costs about 3.5 ms of one core for a sample (a ramp of 4096 inputs
through six decisions), so the grid of 54 points takes about 40 s on six
workers.

Adder mode
----------

``unacyc paper`` also prints the adder-mode processing gain of the model. A
held input of 20 mV with 40 mV rms of independent noise on each sample,
converted 4000 times over 32 cycles, gives 14.91 dB against
10 log10(32) = 15.05 dB. The transient runs with trnoise sources sized from
a .noise analysis follow when the whole cell exists.
