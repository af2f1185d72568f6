.. ======================================================================
   study_frontend_sizing.rst
   Front end sizing for the windowed SNR at its worst corner
   ======================================================================

===================
Front end sizing
===================

1  Method
=========

The front end as first built (study "Front end noise") missed three of the
project's rows: the windowed SNR at fast, the bias group's share at every
corner and the carry-over at every corner. ``goose_bias/sizing/frontend.py``
sizes it again with SciPy's differential evolution over batch ngspice runs of
the schematic tile (bias_dac and frontend joined) at tt, slow and fast of
cornerMOSlv, cornerHBT and cornerRES, and writes ``params/sizing/frontend.py``,
from which the front end's, the DAC's and the tile's parameter sets take their
sized values:

.. code-block:: sh

   python3 -m goose_bias.sizing.frontend --seed 1

Each point is run at one DAC code at every corner, and the Q0 current found
there becomes that corner's target, so that the tile's calibration lands on
that code. At each corner the point's figures are those of the testbenches in
CI, from the same code: snr_window_db, the bias share and the step come from
the functions of the snr_noise testbench (now those of the snr testbench), the carry-over from a fit of the
same transient's eight samples after its two dropped symbols (which hold every
pair of states), the power and the IBIAS pin from the tile's operating point,
and Q0's and P0's margins from the frontend_op testbench on the front end
alone, biased with the DAC current at tt.

The search space is listed below. P0 keeps L = W / 2, so that its gate area
grows with its width against its flicker noise. R1 is set from its drop at
Q0's current at tt, read from a first operating point, because headroom
fixes the drop (R1 must drop P0's V_SG and its degeneration) and not R1
itself. IREF is 64 units of the LSB, the DAC's 1:1 reference.

====================  ==============  ========  ==========================================
field                 range           step      sets
====================  ==============  ========  ==========================================
lsb_na                5 to 10         0.5       the DAC's LSB, so IREF and its reach
code                  40 to 112       1         the calibrated code, so Q0's targets
r1_drop_v             0.35 to 0.60    0.01      R1 at Q0's current at tt
p0_width_um           2 to 10         0.1       P0's W, with L = W / 2
c1_side_um            8 to 45         0.1       C1 (about 0.1 to 3 pF)
qd_devices            1 to 3          1         the Q0 to Qd ratio (8:1 to 8:3)
mirror_length_um      5 to 10         0.5       the PMOS mirror's L at a W of 2 um
====================  ==============  ========  ==========================================

The objective is snr_window_db at the worst corner. Each constraint adds ten
times its relative excess in dB to the cost, and a point that cannot be run
costs 100. The constraints are listed below.

==========================  ======================================================
constraint                  bound
==========================  ======================================================
power at tt                 at most 8 uW at the operating point, DAC and IREF in
bias share                  at most 8 % at every corner
carry-over                  within 2 % either way at every corner
code                        16 to 120
IBIAS pin                   at least 0.3 V at every corner
Q0 margin                   at least 0 mV at every corner (fe_q0_active)
P0 margin                   at least 400 mV at every corner (fe_p0_saturated)
==========================  ======================================================

Differential evolution runs with seed 1, a population of 2 per field (14),
Sobol starting points with the front end as first built among them, six
generations, no tolerance stop and no polish, so the run evaluates a fixed
count of points (112 distinct ones). Six points run at a time, and the run
took 1103 s. A first run of three generations (64 points) chose a point of
10.86 dB at its worst corner, so the count was doubled. The tile's area is not
a constraint of the search, because every point of the range builds under
80000 um2 (section 5).

The noise run of snr_noise holds VOUT where the samples lie (study "Front end
noise", section 1, as changed here). With reset open VOUT leaks to I_P0 R2,
where P0 leaves saturation at some points of the range. There the noise came
from the wrong operating point, and the windowed figure exceeded its own
matched-filter bound. The bench now sinks a noiseless DC current from VOUT,
set in three Newton steps from VOUT's resistance at 1 Hz, so that the op sits
within 20 mV of the mean sampled level. Eight points of the run, all with an
R1 drop of 0.53 V or more, still exceeded the bound, because Q0 or P0 leaves
its region during the symbol, and were rejected as failed.

2  Chosen point
===============

The chosen point and the front end as first built are listed below.

====================  =====================  =====================
field                 first built            chosen
====================  =====================  =====================
LSB (IREF)            5 nA (320 nA)          10 nA (640 nA)
code at tt            58                     77
Q0 to Qd              8 : 1                  8 : 2
Q0 target (uA)        2.15, 1.92, 2.32       2.752, 2.435, 3.043
R1                    220 kOhm               182 kOhm
C1                    3.0 pF                 0.155 pF (10.1 um side)
P0 (W/L)              2/1 um                 6.2/3.1 um
mirror (W/L)          2/5 um                 2/8.5 um
front end bias        320 nA                 845 nA
====================  =====================  =====================

The sizing run's figures of the chosen point, on the schematic tile, are
listed below. The power is the operating point's, with IREF counted at VDD.

========  ===========  ==========  ==========  =========  =========
corner    window SNR   bias share  carry-over  Q0         IBIAS pin
========  ===========  ==========  ==========  =========  =========
tt        11.67 dB     5.48 %      1.06 %      2.752 uA   728 mV
slow      11.69 dB     4.55 %      1.56 %      2.435 uA   558 mV
fast      11.16 dB     6.16 %      0.76 %      3.043 uA   898 mV
========  ===========  ==========  ==========  =========  =========

The power at tt is 7.01 uW. Each change has its own reason. Two Qd devices
double Qd's current for the same Q0 current, which halves the mirror's and
Qd's parts of the noise at VIN, because their referred density goes as
1/I_Qd. The DAC's part goes as 1/IREF, because the reference units' noise is
multiplied by the code's gain squared, so the doubled IREF halves it and
keeps the code near mid range. A 6.2/3.1 um P0 has 9.6 times the gate area of
the 2/1 um one, which takes its flicker noise from about a fifth of the
sampled variance to a few percent. A C1 of 0.155 pF lets V1 settle within the
reset, which takes the carry-over under 2 %. R1 drops 0.50 V at Q0's current at tt,
against 0.47 V in the front end as first built, and the longer mirror lowers
the mirror's flicker.

3  Q0's current against power
=============================

The best worst-corner SNR among the run's points that met every printed
constraint, for each power, is listed below. The power goes up with the Q0
current and with the DAC and mirror currents that feed Qd.

==========  ===========  ======  =====  =====  =========
power (uW)  worst SNR    LSB     code   Qd     bias share
==========  ===========  ======  =====  =====  =========
4.50        10.13 dB     7.5     83     3      5.8 %
5.26        10.67 dB     7.0     72     2      7.9 %
5.63        10.92 dB     8.0     75     2      7.0 %
6.43        11.01 dB     9.0     77     2      6.5 %
6.96        11.13 dB     10.0    78     2      6.2 %
7.01        11.16 dB     10.0    77     2      6.2 %
==========  ===========  ======  =====  =====  =========

Each step of 0.5 to 1 uW buys 0.1 to 0.5 dB, and the last uW below the 8 uW
constraint would buy under 0.2 dB more. One Qd device gives the best SNR of
the run (11.52 dB at fast), because the 8:1 ratio sets twice the Q0 current
from the same DAC current, but it costs 9.5 uW.

4  Rejected sizes
=================

The points that broke a constraint are listed below, by the constraint. A
point can break more than one.

=================================  ========  ==============================================
constraint                         points    sizes
=================================  ========  ==============================================
carry-over over 2 %                67        every C1 side of 20 um or more (0.6 pF), and
                                             15 of 37 from 12 to 20 um
bias share over 8 %                29        LSB of 5 to 7 nA, and one Qd at most codes
power over 8 uW                    4         one Qd at codes over 100
failed (bound or bias)             10        R1 drop of 0.53 V or more (8), and a front end
                                             bias above 1000 nA (2)
=================================  ========  ==============================================

The plan's RC filter between the mirror's gates and the degeneration of the
mirror's output device were left out of the search. With two Qd devices and
IREF at 640 nA the bias group is 4.6 to 6.2 % without them. The mirror's gate
sits on 1/gm of its input device, about 50 kOhm at 850 nA, so a filter whose
corner lies under the 10 kHz decade (half the sampled variance) needs
megaohms of rhigh and picofarads of MIM. Degeneration of the output device
alone in weak inversion needs that device e^(I R / n V_T) times wider than the
input for the same ratio, and the ratio then moves with the rhigh corner.


5  Rebuilt front end and tile
=============================

The front end was rebuilt at the chosen sizes and the tile around it. Rb moved
into the caps' row and the inverter into the resistors' row, so that the
longer mirror does not widen the block, and the top row keeps a width of at
least 180 um, because a tile built with every size at the low end of the range
fell to 34.8 % Activ against the 35 % of rule AFil.g. Builds at the chosen
point, at the top and at the bottom of every range, and at a mixed point
passed signoff's drc (with the density rules) and lvs. Their areas are listed
below, from signoff's LVS.

=====================  ==================  ==================  ==========
build                  front end (um)      tile (um)           tile (um2)
=====================  ==================  ==================  ==========
chosen point           194.39 x 158.20     385.01 x 172.72     66499
every size at the top  216.75 x 162.00     407.37 x 174.80     71208
every size at bottom   180.00 x 154.00     370.62 x 172.72     64013
=====================  ==================  ==================  ==========

The figures of the extracted tile at the chosen point, in a ``signoff run
signoff/readout.toml`` of this tree outside CI (6 cores, 2026-12-21), are
listed below. The windowed SNR lies within 0.13 dB of the sizing run's
schematic figure at every corner.

========  ==========  ===========  ==========  ==========  ==========  ==========
corner    window SNR  from 1 Hz    matched     bias share  carry-over  flicker
========  ==========  ===========  ==========  ==========  ==========  ==========
tt        11.66 dB    11.48 dB     12.05 dB    5.50 %      1.24 %      5.5 %
slow      11.71 dB    11.48 dB     12.00 dB    4.56 %      1.69 %      7.1 %
fast      11.29 dB    11.13 dB     11.86 dB    6.17 %      0.81 %      4.9 %
========  ==========  ===========  ==========  ==========  ==========  ==========

The same run gave a power of 7.10 uW at tt (the row allows 10 uW), a tile of
66499 um2 (80000 um2), Q0 margins of 557.9, 388.2 and 768.0 mV and P0 margins
of 693.2, 567.5 and 844.4 mV at tt, slow and fast, and the calibrated code 77
at every corner. The DAC's rows hold at the LSB of 10 nA: DNL of 0.005 LSB
or less, INL of 0.157 LSB or less, compliance of 1.48 % or less, and all 40
mismatch samples monotonic. Rb is now 55 % of the sampled variance at tt and
Q0 29 %, so the front end sits near the limit that the sensor model's 1 MOhm
sets, and the 1 MHz figures stay under 0.4 dB (Rb alone allows 4.2 to
5.0 dB).

6  Checks and misses
====================

``tests/test_sizing_frontend.py`` holds one point of the sizing against the
windowed figures of the snr testbench on the same schematic (the windowed
SNR within 0.02 dB and the bias share within 1 %), a constraint just past and
on each bound, the worst corner in either order, a failed point, a rerun of
the search with the same seed on a synthetic evaluation that writes the same
module, and a calibration at slow whose target lies above that corner's
reach. A second run of the three-generation search with seed 1, before the
hold of VOUT was added, wrote the same module byte for byte.

Since the sizing ran, the sensor steps 50 ns into each symbol, after reset's
rising edge, in the sizing's transient as in the snr testbench, so that no
corner of the state source meets one of reset's. The step is then 0.2 to
0.3 % smaller and the windowed SNR about 0.02 to 0.03 dB lower. The sized
values came from the run before that change, and the search was not run
again.

Two misses are listed in the tests. The DAC's own sizing ran at 5 nA and has
not been run at the 10 nA that this sizing chose, although the DAC's rows are
judged at 10 nA in CI (``tests/test_sizing.py``). On the schematic tile the
sized front end keeps 0.18 % of the step from two symbols back, where the
first-built one kept under 0.01 % (``tests/test_carry_over.py``). On the
extracted tile that share is under 0.001 %.
