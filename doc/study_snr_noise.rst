.. ======================================================================
   study_snr_noise.rst
   Front end noise on the extracted readout tile
   ======================================================================

=================
Front end noise
=================

1  Method
=========

The front end's noise is measured on the extracted readout tile at the DAC
code that the tile's calibration finds at each corner, with reset open and the
sensor model of ``benches/sensor.sp`` on VIN, its far end held at VIN's own
operating point. Two testbenches did it when this study was made.
``benches/snr_noise.py`` gave the noise groups, the sampled variance and the
windowed SNR, and ``benches/carry_over.py`` gives the share of the previous
symbol in each sample. The windowed figures of snr_noise are now printed by
the snr testbench (``benches/snr.py``), which runs the same noise run and the
same step transient beside its histogram of sampled outputs, and which the
README's section on the readout tile describes. The snr_noise testbench
itself is gone, and the figures below are of its runs as they were. Either
present testbench can be run alone:

.. code-block:: sh

   signoff sim signoff/readout.toml snr --corner tt --at symbol_rate=100e3
   signoff sim signoff/readout.toml carry_over --corner tt --at symbol_rate=100e3

snr_noise ran four things at each corner after the calibration.

1. An AC run with a current into VOUT gives VOUT's impedance Z_out, and a
   ``.noise`` run at VOUT with the input at VIN gives every noise element's
   output density, written as a binary raw file. The sweep is 20 points a
   decade from 1 Hz to 100 MHz.
2. A transient of eleven 10 us symbols with reset asserted for the first
   200 ns of each gives the noise-free step. The sensor follows the front
   end's step order, 0, 1, 1, 0, 0, 1, 1, 0, and mu1 - mu0 is taken from the
   six symbols after the first two, where each state follows each previous
   state alike. Three symbols of state 0 follow. The last of them also
   carries a 5 nA current step into VOUT from the end of reset, and its
   difference from the symbol before, over 1 A, is VOUT's own response to a
   current step from reset to sample (the window, 9.715 us).
3. The same transient at 1 MHz gives the step and the window (0.715 us) of
   the stretch rate.
4. The figures are computed from these runs in
   ``goose_bias/analysis/noise.py``.

Every element of the netlist is given to one part by its instance path, and
the parts form three groups by where their noise enters. The parts are found
in the netlist by their connections: Rb, R1, Rs2 and R2 are the chains of
resistor segments between VIN and VB, VDD and V1, VDD and VS2, and VOUT and
VSS. The DAC is every device reached from IREF without passing VDD, VSS or the
IBIAS net, and the PMOS mirror is every PMOS whose gate is the IBIAS net.
The groups are listed below. The rest (reset gate, inverter, tied dummies and
the extraction's 1e15 Ohm resistors on floating nets) stays in a group of its
own, other. The parts must add up to ngspice's total density at every
frequency within 1e-6, or the testbench fails.

=========  ===========================================
group      parts
=========  ===========================================
vin        Rb, Q0, the sensor's shot noise
bias       the DAC, the PMOS bias mirror, Qd
second     R1, P0, Rs2, R2
other      every other element
=========  ===========================================

Each part's output density S_out is taken into VOUT as a stationary current
of density S_out / abs(Z_out)^2, because only VOUT is reset. Its sampled
variance is the integral of that density times abs(W(f))^2, where W is the
transform of the derivative of the window response, taken as straight between
the transient's 20 ns points. W ripples with a period of 1/T in frequency, so
the integral runs on a linear grid of 20 points for each period up to 200/T
and takes the ripple's mean above. The reset leaves kT/C on VOUT, with C from
the imaginary part of VOUT's admittance at 1 MHz, and it decays over the
window as the window response's slope does. The windowed SNR is the squared
half-step over the sum, snr_window_db. The band starts at 1/(N T) of the
histogram that the SNR testbench will draw, 100 Hz for 1000 symbols at
100 kHz, and every figure is also printed with the band from 1 Hz.

The matched-filter bound snr_mf_db is the integral over the same band of
dI^2 (sin(pi f T) / (pi f))^2 / S_in(f), with dI the sensor's 300 pA step over
a whole symbol and S_in ngspice's input-referred density at VIN. No linear
filter of the sampled output can exceed it, and the testbench fails when the
windowed figure does by more than 0.01 dB.

Flicker noise is the sum of the elements' 1/f components (named flicker in
PSP103, 1overf and 1overfbe in HICUM and the R elements). r3_cmc, the model of
the rppd and rhigh segments, names its 1/f term and its thermal term both
body, and PSP103 has two components named flicker. Components are summed
column by column, and of a name that one element gives twice, a column whose
density falls by 5 or more over the sweep's first decade counts as flicker.

2  Operating point and step
===========================

These figures are of the front end as first built. Its sizing since then
changed the testbench in one way: the noise run now holds VOUT at the level of
the samples with a noiseless DC current, because with reset open VOUT leaks
to I_P0 R2, where P0 left saturation at some sizes (study "Front end sizing",
section 1). The sized front end's figures are in that study.

The figures of sections 2 to 7 come from ``signoff sim`` runs of snr_noise and
carry_over on the extracted tile, one corner on each core, on 2026-12-21,
made while the testbenches were written and before later changes that left
their decks and arithmetic as they were. The ``.ci/run`` of commit 5ed0cab
printed the same figures for all three rows to the last printed digit. The hand checks of
section 8 were run on the schematic tile at tt with the steps of
``tests/test_snr.py``.

The calibrated codes and the steps are listed below. The fitted step of
carry_over, from a different sequence of states in a different transient,
agrees with the step of snr_noise to the fourth digit at every corner, which
is the second simulation that this figure is held against.

========  =====  ================  ===================  ===========  ===========
corner    code   step, snr_noise   step, carry_over     window       C at VOUT
========  =====  ================  ===================  ===========  ===========
tt        58     -1.715 mV         -1.715 mV            9.715 us     10.06 pF
slow      58     -1.611 mV         -1.611 mV            9.715 us     11.06 pF
fast      55     -1.435 mV         -1.435 mV            9.715 us     9.06 pF
========  =====  ================  ===================  ===========  ===========

3  Noise groups
===============

The density of each group at VIN as a current, in 1e-26 A^2/Hz, and its share
of the sampled variance over 100 Hz to 100 MHz are listed below. The share of
kT/C is 0.08, 0.15 and 0.05 % at tt, slow and fast, and other holds under
0.001 %.

========  ========  =========  =======  ========  =========  =======  ========  =========  =======
corner    vin 10k   vin 100k   vin %    bias 10k  bias 100k  bias %   2nd 10k   2nd 100k   2nd %
========  ========  =========  =======  ========  =========  =======  ========  =========  =======
tt        2.353     2.349      62.2     0.429     0.326      11.3     0.852     0.312      26.4
slow      2.428     2.397      64.8     0.369     0.278      10.0     0.772     0.324      25.1
fast      2.374     2.382      57.5     0.507     0.392      12.0     1.136     0.386      30.4
========  ========  =========  =======  ========  =========  =======  ========  =========  =======

The bias group at VIN is 30 % higher at 10 kHz than at 100 kHz, and the
integrator weighs the lower band, which is why the row judges its share of the
window and not its density. Its density at 100 kHz, 0.33, 0.28 and 0.39e-26
A^2/Hz, is about twice the line of 0.17 to 0.18e-26 of the plan's noise
budget. Each part's share of the sampled variance is listed below, in percent.

========  =====  =====  ======  =====  ======  =====  =====  =====  =====  =====
corner    Rb     Q0     sensor  DAC    mirror  Qd     R1     P0     Rs2    R2
========  =====  =====  ======  =====  ======  =====  =====  =====  =====  =====
tt        37.2   24.1   0.97    3.18   6.57    1.58   2.50   21.8   1.60   0.52
slow      34.4   29.4   0.97    2.78   5.83    1.36   2.54   20.4   1.65   0.48
fast      37.3   19.3   0.89    3.39   6.92    1.74   2.57   25.3   1.67   0.82
========  =====  =====  ======  =====  ======  =====  =====  =====  =====  =====

P0 gives a fifth to a quarter of the variance, most of it flicker, and the
PMOS mirror is the largest part of the bias group, as the plan's section 9.1
found on the front end alone.

4  Band
=======

The share of the sampled variance in each decade, with the band from 1 Hz, is
listed below in percent. The decade from 10 kHz holds half of it.

========  =======  =======  =======  =======  =======  =======  =======  =======
corner    1 Hz     10 Hz    100 Hz   1 kHz    10 kHz   100 kHz  1 MHz    10 MHz
========  =======  =======  =======  =======  =======  =======  =======  =======
tt        7.60     7.72     8.77     19.0     52.6     4.20     0.061    0.024
slow      7.60     7.72     8.85     19.7     53.0     3.00     0.045    0.019
fast      8.11     8.21     9.14     18.1     50.0     6.24     0.125    0.065
========  =======  =======  =======  =======  =======  =======  =======  =======

The band's lower edge moves the figure as listed below. The range from 1 Hz to
100 Hz holds 15.3, 15.3 and 16.3 % of the variance from 1 Hz, almost all of it
P0's flicker, so the edge at 100 Hz raises snr_window_db by 0.72 to 0.77 dB
over the edge at 1 Hz. Flicker is 23.8, 23.7 and 25.9 % of the variance over
100 Hz to 100 MHz, and 35.3, 35.2 and 37.9 % from 1 Hz. That is far above the
1 % above which the SNR testbench must inject flicker noise in its transient.

========  =========  =========  =========  =========  ================
corner    1 Hz       10 Hz      100 Hz     1 kHz      flicker, 100 Hz
========  =========  =========  =========  =========  ================
tt        9.64 dB    9.98 dB    10.36 dB   10.84 dB   23.8 %
slow      9.62 dB    9.96 dB    10.34 dB   10.82 dB   23.7 %
fast      9.03 dB    9.40 dB    9.81 dB    10.31 dB   25.9 %
========  =========  =========  =========  =========  ================

5  SNR at 100 kHz
=================

The windowed SNR and its bound are listed below. ideal is the integrate-and-
dump figure dI^2 T / (2 S) of the input density at 100 kHz, and Rb alone is
the same with Rb's part of it only.

========  ===========  ===========  ===========  =======  ========  ========
corner    window       from 1 Hz    matched      margin   ideal     Rb alone
========  ===========  ===========  ===========  =======  ========  ========
tt        10.36 dB     9.64 dB      11.14 dB     0.77 dB  11.78 dB  15.03 dB
slow      10.34 dB     9.62 dB      11.16 dB     0.82 dB  11.76 dB  15.39 dB
fast      9.81 dB      9.03 dB      10.80 dB     1.00 dB  11.53 dB  14.64 dB
========  ===========  ===========  ===========  =======  ========  ========

The windowed figure lies 0.8 to 1.0 dB under the matched filter. The matched
filter in turn lies 0.6 to 0.7 dB under the white figure at 100 kHz, because
P0's flicker raises the input density below 10 kHz, where the symbol's
spectrum lies. The row snr_window_100k (at least 10 dB) is met at tt and slow
and missed at fast by 0.19 dB. Rb's part at VIN is 4kT/Rb times
(Rb / (Rb + 1/gm of Qd))^2, 0.85 of 4kT/Rb, because VB is no AC ground, which
is why Rb alone reaches 15.0 dB and not the 14.3 dB of 4kT/Rb.

6  Stretch rate of 1 MHz
========================

At 1 MHz the window is 0.715 us, shorter than V1's own time constant (R1 C1
is 0.66 us), and the band starts at 1 kHz. The figures are listed below.

========  ===========  ===========  ===========  ===============  ===========
corner    step         window       matched      Rb alone         bias group
========  ===========  ===========  ===========  ===============  ===========
tt        -44.4 uV     -8.63 dB     0.66 dB      5.03 dB          8.5 %
slow      -19.2 uV     -14.88 dB    0.41 dB      5.39 dB          7.2 %
fast      -73.6 uV     -4.96 dB     0.56 dB      4.64 dB          9.4 %
========  ===========  ===========  ===========  ===============  ===========

Rb alone limits an integrate-and-dump over 1 us to about 5 dB, near the 4.3 dB
of section 9.1 of the plan, which took 4kT/Rb without the divider of VB. Even
the matched filter of the present input density stays under 1 dB, so snr_1m
is out of reach with a 1 MOhm Rb at 27 C, as the plan states, and the windowed
figure adds the first stage's settling on top of that.

7  Carry-over
=============

carry_over runs 18 symbols at the calibrated code: the order-3 de Bruijn
sequence 00010111 twice, led by its own last two symbols, which are dropped.
Each (previous, present) pair then occurs four times and every three-symbol
history twice. Each kept sample is fitted by least squares to
a + step * present + carry * previous, and carry_pct is 100 carry / step. A
second fit adds the state two symbols back (carry2_pct). The figures are
listed below.

========  =========  ==========  =========  ============
corner    carry      carry2      step       rms residual
========  =========  ==========  =========  ============
tt        5.46 %     0.0007 %    -1.715 mV  0.04 uV
slow      8.76 %     0.0016 %    -1.611 mV  0.05 uV
fast      2.86 %     0.0000 %    -1.435 mV  0.00 uV
========  =========  ==========  =========  ============

One symbol of memory explains every sample, and the carry-over is the 5.5,
8.8 and 2.9 % that the plan measured on the front end alone. The row
fe_carry_over (within 2 % either way) is missed at every corner.

8  Checks
=========

The figures that signoff's rows do not re-simulate are held against hand
values in ``tests/test_noise_analysis.py`` and ``tests/test_snr.py``:

1. Rb's segments at VIN on the schematic tile at tt, against 4kT/Rb
   (Rb / (Rb + 1/gm of Qd))^2 with Rb and Qd's current from the operating
   point, agree within 0.4 % (the test allows 5 %, and 4kT/Rb without the
   divider is 15 % off).
2. Q0's collector shot noise at VIN (HICUM's ic component), against
   2q I_C / (g_m R_in)^2 with R_in the sensor, Rb plus Qd's 1/gm, and r_pi in
   parallel, agrees within 0.2 %.
3. The windowed variance of a white current into R || C agrees with its closed
   form within 1 % for tau of 0.3, 1 and 30 windows, and the transform and
   kT/C term agree with theirs.
4. With the sensor's step fed into R || C itself, the windowed SNR lies
   0.34 dB under the matched filter for tau = T and meets it for a long tau,
   as the closed forms give, and a step 1.5 times too large fails the bound.
5. carry_pct on synthetic samples with a known share (``tests/test_carry_over.py``).

9  Rows
=======

The project's three rows of this study and their state are listed below. Each
unmet row stays in signoff/pending with its figures until the sizing of the
plan's section 8 reaches it.

==================  ==================  =================================  =========
row                 figure              limit                              state
==================  ==================  =================================  =========
snr_window_100k     snr_window_db       at least 10 dB at every corner     missed at fast (9.81 dB)
fe_bias_share       bias_share_pct      at most 8 % at every corner        missed at every corner (10.0 to 12.0 %)
fe_carry_over       carry_pct           within 2 % at every corner         missed at every corner (2.86 to 8.76 %)
==================  ==================  =================================  =========

The testbenches' IREF is an ideal current source, so the DAC's reference
carries no noise of its own here. The bias group therefore holds only the
DAC's own devices, and a real reference would add to it.
