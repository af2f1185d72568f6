.. ======================================================================
   study_dac_sizing.rst
   Unit, reference, cascode and replica sizing of bias_dac
   ======================================================================

==================
Bias DAC sizing
==================

1  Design
=========

bias_dac is a 7-bit binary NMOS current sink with an LSB of 5 nA. Each bit's
mirror units feed cascode fingers whose gate VCAS comes from a replica stack,
and the switches join the cascodes to IOUT. The sizing sets the unit W and L,
the number of reference units, the cascode W and L and the replica's bottom
device. It runs as

.. code-block:: sh

   taskset -c 2,3 python3 -m goose_bias.sizing.dac --seed 1

in batch ngspice, one run at a time with one thread, in the run folder
``build/sizing/dac_seed1``. The seed drives the kit's mismatch draws, and every
other run is deterministic. The run made 153 ngspice runs and took 226 s. Its
result is the generated module ``params/sizing/dac.py``, from which
``params/bias_dac.py`` takes the sized fields. Every figure in this report
comes from that run (``python3 -m goose_bias.sizing.dac --seed 1``) unless
another run is named, and a run with the same seed repeats it exactly.

The chosen values are listed in table 1.

.. table:: Table 1. Sized fields of bias_dac (run: ``--seed 1``)

   ================= ============== ===========================================
   field             value          reason
   ================= ============== ===========================================
   unit W / L        3.07 / 10 um   least gate area with z >= 4
   reference_units   64             only ratio (1:1) within the noise budget
   cascode W / L     0.3 / 3.81 um  shortest cascode within 1 % at every corner
   replica bottom    2 x 0.3 / 10   kept, drains at 178.9 mV at fast
                     um
   ================= ============== ===========================================

The switches (0.3/0.13 um a unit), the turnaround and the row counts are not
sized here.

2  Unit W and L
===============

The unit spread sigma_u is the relative standard deviation of 1000 units at
5 nA in one deck (``mos_tt_mismatch``). Every unit is its own instance, so the
kit draws its own threshold, mobility, W and L offsets for each. All units
share one gate driven by a reference diode of the same size at 5 nA, which is
drawn without mismatch (``mm_ok=0``), and their drains are held at 0.2 V, near
the mirror drain level of section 5.

The code 63 to 64 step changes 127 units, so its spread is sqrt(127) sigma_u
in LSB, and the margin is the z-score z = 1 / (sqrt(127) sigma_u). The target
is z >= 4, which is sigma_u <= 2.218 %. For every unit length from 5 to 10 um
in 1 um steps, ``scipy.optimize.brentq`` finds the width where sigma_u meets
the target. The same seed and deck structure give the same normal draws at
every width, so sigma_u falls smoothly with W and the root is well defined.
The width is then rounded up to the 10 nm step and run again to confirm it.
The candidates are listed in table 2, beside the hand figure
31 /V x 3.9 mV um / sqrt(WL).

.. table:: Table 2. Least width for z >= 4 at each unit length (run: ``--seed 1``)

   ====== ====== ========== ============ =========== ============ =====
   W (um) L (um) area (um2) sigma_u (%)  hand (%)    step (LSB)   z
   ====== ====== ========== ============ =========== ============ =====
   6.26   5.00   31.30      2.218        2.161       0.2500       4.00
   5.21   6.00   31.26      2.216        2.162       0.2498       4.00
   4.45   7.00   31.15      2.216        2.166       0.2498       4.00
   3.88   8.00   31.04      2.216        2.170       0.2497       4.01
   3.43   9.00   30.87      2.216        2.176       0.2497       4.00
   3.07   10.00  30.70      2.216        2.182       0.2497       4.00
   ====== ====== ========== ============ =========== ============ =====

The area needed falls slowly with L, so the longest unit is chosen, 3.07/10 um
(30.70 um2). Its sigma_u is 2.216 % with a standard error of 0.050 % from the
1000 samples, 1.6 % above the hand figure of 2.182 %. The step spread is
0.2497 LSB, z is 4.005, and the chance of a negative 63 to 64 step in any of
40 samples is 0.124 %. The starting 2.5/10 um unit has a sigma_u of 2.446 %
(hand figure 2.418 %) and reaches only z = 3.63. The estimate of sigma_u from
1000 units carries a standard error of about 2.3 %, so the area varies by a few
percent from seed to seed. The same unit search with seed 2
(``goose_bias.sizing.dac.size_unit`` alone, as ``--seed 2`` would run it)
chose 2.98/10 um (29.80 um2), again at the longest length.

3  Reference ratio
==================

Each candidate reference group runs a ``.noise`` analysis of the block's
schematic at code 64 with IOUT held at 0.7 V by a source, at tt and fast, from
10 Hz to 10 MHz. The output current density S is read at 10 kHz and 100 kHz,
and S_eq is the white density that an integrate-and-dump over the 10 us symbol
sees as the same power (S weighted by sinc^2(fT) and scaled by 2T). S_eq is the
judged figure, because the reference's noise is low-pass filtered by the
mirror's gate capacitance with a corner near the symbol rate, so a single
point of the density either overstates it (10 kHz) or misses most of it
(100 kHz). At VIN, the front end's bias diode Qd at 0.3 uA and the 1 MOhm Rb
scale the power by (kT/q / (0.3 uA x 1 MOhm))^2 = 7.433e-3. The budget is
0.17e-26 A^2/Hz at tt and 0.18e-26 A^2/Hz at fast. The shares are taken
against the Rb term (1.66e-26 and 1.84e-26 A^2/Hz) and against the whole VIN
noise, which is the other terms of the budget (2.50e-26 and 2.63e-26 A^2/Hz)
plus the bias path.

The noise figures of the four candidates are listed in table 3. The mirror
area is the outline inside the ring from the mirror array's own frame, with
3.07/10 um units in three rows.

.. table:: Table 3. Bias path noise at code 64 (run: ``--seed 1``)

   ===== ===== ========= ====== ====== ========= ========= ========= ========= ========= ======== ======= ======
   units ratio IREF (nA) mirror corner S 10 kHz  S 100 kHz S_eq      VIN 10k   VIN eq    of Rb    of all  budget
                         (um2)         (A^2/Hz)  (A^2/Hz)  (A^2/Hz)  (e-26)    (e-26)    (%)      (%)
   ===== ===== ========= ====== ====== ========= ========= ========= ========= ========= ======== ======= ======
   8     8:1   40        11707  tt     9.131e-25 1.598e-25 5.906e-25 0.679     0.439     26.4     14.9    over
   8     8:1   40        11707  fast   9.915e-25 1.752e-25 6.441e-25 0.737     0.479     26.0     15.4    over
   16    4:1   80        12650  tt     5.533e-25 1.912e-25 4.349e-25 0.411     0.323     19.5     11.5    over
   16    4:1   80        12650  fast   5.960e-25 2.108e-25 4.700e-25 0.443     0.349     19.0     11.7    over
   32    2:1   160       13593  tt     3.411e-25 2.039e-25 3.047e-25 0.254     0.226     13.6     8.3     over
   32    2:1   160       13593  fast   3.664e-25 2.227e-25 3.266e-25 0.272     0.243     13.2     8.5     over
   64    1:1   320       16422  tt     2.303e-25 1.830e-25 2.189e-25 0.171     0.163     9.8      6.1     meets
   64    1:1   320       16422  fast   2.471e-25 1.969e-25 2.334e-25 0.184     0.173     9.4      6.2     meets
   ===== ===== ========= ====== ====== ========= ========= ========= ========= ========= ======== ======= ======

Only the 1:1 ratio (64 reference units) keeps the bias path within the budget,
at 0.163e-26 A^2/Hz at tt, so it is chosen and the 10 pF gate filter is not
needed. The margin is small (4 % at tt, 4 % at fast). The density at 10 kHz
alone, which includes the 1/f part, is 0.171e-26 A^2/Hz at tt and sits at the
budget. The choice costs 320 nA of IREF (0.384 uW from 1.2 V) and 4715 um2 of
mirror area over the 8:1 group, against the 9000 um2 that the plan holds for
the gate filter.

4  Cascode length
=================

The compliance deviation is (max - min) / min of the code 64 output current
over IOUT from 0.3 V to 1.0 V in 15 points, at tt (mos_tt, 1.20 V), slow
(mos_ss, 1.08 V) and fast (mos_ff, 1.32 V), on the block's schematic with the
unit and reference of sections 2 and 3. For each cascode width,
``scipy.optimize.brentq`` finds the shortest length on the kit's grid whose
worst corner is within 1 %, which is then rounded up to the 10 nm step and
confirmed. A width that does not reach 1 % at 10 um takes the length of least
worst case from ``scipy.optimize.minimize_scalar``. The replica's cascode
finger follows every trial. The result for each width is listed in table 4.

.. table:: Table 4. Shortest cascode within 1 % at each width (run: ``--seed 1``)

   ====== ====== ====== ======== ======== ========= ======
   W (um) L (um) tt (%) slow (%) fast (%) worst (%) target
   ====== ====== ====== ======== ======== ========= ======
   0.30   3.81   0.6078 0.7657   0.9997   0.9997    meets
   0.50   8.47   0.5960 0.7537   0.9999   0.9999    meets
   1.00   10.00  0.6254 0.7371   1.0532   1.0532    over
   ====== ====== ====== ======== ======== ========= ======

Fast is the worst corner at every width, and a narrower cascode holds the
output better, so 0.3/3.81 um is chosen. A 1 um wide cascode misses 1 % even at
10 um. The chosen length meets the 1 % target at fast with no margin, because
it is the shortest that does, and stays within half of the 2 % limit.

5  Mirror drain level
=====================

The mirror drains (node M6 of the block) must sit at or above 130 mV at every
corner. The starting replica bottom, two 0.3/10 um devices in series, held them
at 223.3, 267.2 and 179.5 mV at tt, slow and fast with the starting cascodes,
which is above 130 mV plus a 20 mV margin at fast, so it is kept. The bottom
is changed only when the drains miss the floor or the margin, and then to the
lowest level that holds both. This bottom is already the highest level that its
limits allow (width from 0.3 um, length up to 10 um, one or two in series). The
levels of the chosen block are listed in table 5,
beside the reference diode's voltage (node IREF) and the code 64 current at
0.7 V.

.. table:: Table 5. Chosen block at code 64 (run: ``--seed 1``)

   ====== ========= ======= ========= =============
   corner IREF (mV) M6 (mV) IOUT (nA) deviation (%)
   ====== ========= ======= ========= =============
   tt     91.9      222.3   354.1     0.6078
   slow   122.6     266.3   352.8     0.7657
   fast   63.8      178.9   374.1     0.9997
   ====== ========= ======= ========= =============

The drains sit 49 mV above 130 mV at fast. The code 64 current is 10 to 17 %
above 64 LSB, because the drains sit above the diode's voltage. This error is
common to every bit, so it is a gain error, which the front end's calibration
absorbs.

6  Tests
========

``tests/test_sizing.py`` runs in a few seconds. It holds the sigma_u of 200
units of 2.5/10 um against the hand figure within a factor of 1.3, the repeat
of a seed, the compliance of the starting block at tt against the plan's probe
(0.78 %, drains at 223 mV), the z-score and step arithmetic with a unit just
past z = 4, each choice with unequal candidates in both orders and a case just
past its limit, and ngspice output that is missing, garbled, aborted or short
of a vector, each of which must raise.
