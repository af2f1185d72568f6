========================================================================
Second-review studies: trrandom hold loss and filtered reference noise
========================================================================

1 Study circuits
================

Two stand-alone testbenches settle two cases that the second review raised
against the SNR bench of "goose-bias: architecture of the readout tile and its
layout library" (sections 6.1, 7.2 and 9.1). The front end and the DAC do not
exist yet, so neither study uses them. Case 1 drives a trrandom current source
into R || C with tau = R2 C2 = 10 us. Case 2 is a bare DAC mirror on the kit's
sg13_lv_nmos at tt. Every run is ngspice 45 in batch mode with
``set num_threads=1``, every random source has a fixed seed, and every length
is a count of time constants, symbols or points.

The files of the studies are listed below.

==========================================  ================================================
file                                        contents
==========================================  ================================================
benches/studies/trrandom_hold.py            closed forms, deck writer and runs of case 1
benches/studies/reference_filter_noise.sp   .noise deck of case 2
benches/studies/reference_filter_noise.py   runs the deck and weights its spectra
tests/test_study_trrandom_hold.py           hand values, limits, bad output, short runs
==========================================  ================================================

The commands below are run from the repository root. Case 2 needs PDK_ROOT, and
its script copies the kit's ngspice .spiceinit beside the deck and sets
PDK=ihp-sg13g2. The times are wall times of one run on this machine.

=================================================================  ===========
command                                                            time
=================================================================  ===========
``python3 benches/studies/trrandom_hold.py``                       4 to 5 min
``python3 benches/studies/trrandom_hold.py --closed-forms``        under 1 s
``python3 benches/studies/reference_filter_noise.py``              about 1 s
``python3 -m pytest tests/test_study_trrandom_hold.py``            about 3 s
=================================================================  ===========

2 Hold loss of trrandom
=======================

2.1 Closed forms
----------------

A type 2 trrandom source holds each Gaussian value of standard deviation sigma
for one step h. Its one-sided density at low frequency is S = 2 sigma^2 h, so
the source is sized as sigma = sqrt(S / (2 h)). White current noise of density
S into R || C gives

.. math::

   \sigma_v^2 = \int_0^\infty \frac{S R^2}{1 + (2 \pi f \tau)^2}\, df
              = \frac{S R^2}{4 \tau}

in the static case, and S R^2 / (4 tau) (1 - e^(-2W/tau)) when the node starts
from zero and is read after a window W. These are the continuous-noise values
against which every ratio below is taken.

The held source has a triangular autocorrelation of half-width h. With
x = h / tau and y = W / tau, and averaged over the phase of the hold grid, the
held-to-continuous variance ratios are

.. math::

   r_s(x) = \frac{2}{x} A(x), \qquad
   r_w(x, y) = \frac{2}{x}\, \frac{e^{2y} A(x) - B(x)}{e^{2y} - 1},

   A(x) = 1 - \frac{1 - e^{-x}}{x}, \qquad
   B(x) = \frac{e^{x} - 1}{x} - 1.

At x = 0.3 these give r_s = 0.9071 and r_w(0.3, 1) = 0.8756, as the second
review stated. For small x, r_w is close to 1 - (x/3) coth(y), so the reset
window loses about 1.31 times as much as the static record. A window that
starts and ends on hold edges has the ratio 2 tanh(x/2) / x instead (0.9926 at
x = 0.3). For a given window the exact ratio is a finite sum over the holds
that overlap it (``window_hold_ratio``), and each simulated ratio is compared
with that sum averaged over the windows of its run.

2.2 Testbench
-------------

R is 1 MOhm and C is 10 pF. S is 4e-17 A^2/Hz, which makes the continuous
static variance exactly 1 V^2. The node then stays far above ngspice's 1 uV
vntol, and the scale drops out of every ratio. The maximum time step is the
smaller of h/10 and tau/50.

The static run has no reset. It settles for 20 tau and then records 20000 tau,
for which the variance estimate spreads by sqrt(2 tau / T) = 1.0 %. The
variance is weighted by time (trapezoid rule on the raw points), because
ngspice crowds its points after every hold edge and a plain mean over the
points is biased toward the values there.

The sampled run shorts C with an ideal voltage-controlled switch (1 Ohm on,
1e15 Ohm off) for 20 ns at the start of every 10 us symbol, so the integration
window is 9.98 us. This reset is a study device only and is not the front
end's transmission gate. The output is read at the time point of the reset
edge, just before the switch closes, and the first symbol (which has no reset
before it) is dropped. Two forms are run for each step:

1. aligned, with the reset on multiples of 10 us (40000 symbols, seed 11). A
   3 us step then meets the window end at three phases (0, 1 and 2 us), and a
   0.5 us step always on a hold edge.
2. spread, with six runs whose reset is delayed by j h / 6 (j = 0 to 5, seeds
   11 to 16, 39996 symbols in all), so that the hold phase is spread evenly.

The standard error of each simulated ratio comes from 20 equal blocks of its
record.

2.3 Results
-----------

The simulated ratios are listed below with the closed form for the same hold
phases. The first column names the line printed by
``python3 benches/studies/trrandom_hold.py``.

=====================================  ==================  ===========  ===============
printed as                             simulated           closed form  SNR error (sim)
=====================================  ==================  ===========  ===============
static_3us_ratio                       0.895 +/- 0.012     0.907
static_0p5us_ratio                     0.980 +/- 0.007     0.984
sampled_aligned_3us_ratio              0.882 +/- 0.007     0.888        0.55 dB
sampled_spread_3us_ratio               0.879 +/- 0.005     0.879        0.56 dB
sampled_aligned_0p5us_ratio            1.006 +/- 0.007     0.999        -0.03 dB
sampled_spread_0p5us_ratio             0.973 +/- 0.006     0.979        0.12 dB
=====================================  ==================  ===========  ===============

Every simulated ratio lies within 1.1 standard errors of its closed form, and
two runs of the command gave the same simulated figures to the last digit. The
closed form for a fully even phase is 0.876 at 3 us (0.58 dB) and 0.978 at
0.5 us (0.10 dB). The closed-form figures below are printed by both commands
of case 1.

=============================================  ==========  ============================================
figure                                         value       printed as
=============================================  ==========  ============================================
largest step for a sampled loss under 2 %      0.460 us    largest_step_us (0.0460 tau)
sampled loss at a step of 0.05 tau             2.17 %      sampled_loss_at_0p05tau (0.095 dB)
static test failing at 3 us, 1800 tau record   41 %        closed_3us_static_fail_probability_1800tau
static test failing at 0.5 us, 1800 tau        0.6 %       closed_0p5us_static_fail_probability_1800tau
3 us static, plain mean over the raw points    0.904       static_3us_unweighted_ratio
=============================================  ==========  ============================================

The failure figures assume that the static estimate is normal with the spread
sqrt(2 tau / T) about its closed form. They were not measured by repeated
seeds. The 10 % static test of the plan failed in this run (0.895 against a
limit of 0.900, static_3us_passes = 0), which is a one-standard-error event.

2.4 Conclusion
--------------

Case 1 holds for the SNR, which a 3 us step reads 0.55 to 0.56 dB high, but
not for the static test, which that step passes only in about 59 % of seeds at
1800 tau (it failed here at 20000 tau), and a step of at most 0.046 tau keeps
the sampled loss under 2 %.

2.5 Step rule
-------------

A step of at most 0.046 tau (0.46 us for R2 C2 = 10 us) keeps the
phase-averaged sampled loss under 2 %. The suggested 0.05 tau gives 2.17 %
(0.095 dB), just past that line. The static test cannot stand in for this
rule, because the expected static ratio at 3 us (0.907) lies only 0.7 % inside
its 10 % limit. A correction of the source amplitude would hold for one pole
and one hold phase only, since the ratio moves from 0.876 to 0.888 with the
phase at 3 us and will move again with the front end's other poles.

2.6 Special cases
-----------------

When the step divides the symbol and the sample falls on a hold edge, the loss
of a single RC nearly vanishes (0.999 at 0.5 us). The front end has a pole at
its first node as well, so this is not relied on.

trrandom with a non-zero delay TD gave a constant output equal to its mean
(PARAM2) for the whole run in ngspice 45 on this machine. This was seen in
probe runs of ``trrandom(2 1u 0.3u 1 0)`` and ``trrandom(2 1e-6 2e-6 1 0)`` into
1 Ohm over 10 us, which are not kept in the repository. The spread form
therefore moves the reset instead of the hold grid, and the SNR bench must keep
TD at zero.

Late in a long record ngspice writes a time point twice where a hold edge
meets a reset edge (about 7500 times in 40000 symbols at 3 us). The reader
accepts equal times, and a reader that demands strictly rising time will fail
on such a record.

3 Filtered reference noise
==========================

3.1 Testbench
-------------

The deck holds a diode-connected group of 8 units (2.5/10 um each) carrying
40 nA from an ideal current source, 10 pF on its gate node, and an output group
of 64 units with its drain held at 0.7 V. A 1 Ohm CCVS reads the output
current as a voltage for .noise. A second output group, with its gate on a
noiseless source at the mirror's gate voltage, gives the output group's own
noise. The deck runs three forms: the mirror with 10 pF, the mirror without
it, and the mirror with 10 pF and both output drains at the diode's 0.1006 V,
which makes the gain exactly 8. Each .noise sweep runs from 1 Hz to 100 MHz at
50 points a decade with cornerMOSlv.lib section mos_tt at 27 C.

The passed fraction of a spectrum is its sinc^2(f T) weighted integral from
10 Hz to 100 MHz, with T = 10 us, divided by S(100 kHz) / (2 T), which is what
a white source at the 100 kHz density would give. The spectrum is interpolated
in log-log form on a grid that is 500 Hz fine above 10 kHz. The lower limit is
needed because the flicker part grows without bound toward zero frequency, and
the same figure from 1 kHz upward is given to show its share.

3.2 Results
-----------

The operating point is given below, from
``python3 benches/studies/reference_filter_noise.py``.

================================================  ===========  ======================
figure                                            value        printed as
================================================  ===========  ======================
output current, drain at 0.7 V                    440.6 nA     output_current_na
mirror gain, drain at 0.7 V                       11.01        mirror_gain
output current, drains at the diode voltage       320.0 nA     matched_current_na
gate voltage                                      0.1006 V     gate_v
reference gm                                      1.242 uS     reference_gm_us
gate capacitance of both groups (cgg)             3.13 pF      gate_capacitance_pf
================================================  ===========  ======================

The output carries 440.6 nA instead of 320 nA because the diode sits at
0.10 V of drain voltage and the output at 0.7 V. Matched drains give 320.0 nA,
so the drain voltage accounts for the whole 38 %. Note that this raises the
reference path's share of the output noise along with the gain.

The output noise current densities are listed below in A^2/Hz, printed as
``filtered_density_*``, ``unfiltered_density_*``, ``matched_density_*`` and
``filtered_own_density_*``.

=========  ==========  ==========  ==============  ================
frequency  10 pF       no filter   10 pF, gain 8   own group alone
=========  ==========  ==========  ==============  ================
100 Hz     3.571e-24   3.571e-24   1.949e-24       3.209e-25
1 kHz      1.746e-24   1.752e-24   9.542e-25       1.556e-25
20 kHz     6.693e-25   1.426e-24   3.818e-25       1.381e-25
100 kHz    1.680e-25   5.251e-25   1.172e-25       1.374e-25
1 MHz      1.354e-25   1.335e-25   1.002e-25       1.376e-25
=========  ==========  ==========  ==============  ================

The weighting figures are listed below. The corner is the half-power frequency
of the gain from Iref to the output. Reference kept is the part of the
reference path's white noise power that the integrate-and-dump keeps, from the
simulated gain and from a single pole at the simulated corner. The passed
fraction is taken against a white density read at 100 kHz. The figures are
printed as ``FORM_corner_khz``, ``FORM_reference_kept``,
``FORM_reference_kept_single_pole``, ``FORM_passed_fraction`` and
``FORM_passed_fraction_from_1khz``, where FORM is filtered, unfiltered or
matched.

=================  ========  ===============  ===========  ===============  ===============
form               corner    reference kept   single pole  passed, 10 Hz    passed, 1 kHz
=================  ========  ===============  ===========  ===============  ===============
10 pF              15.5 kHz  0.360            0.361        4.02             3.72
no filter          62.2 kHz  0.749            0.749        2.34             2.24
10 pF, gain 8      15.5 kHz  0.360            0.360        3.29             3.06
=================  ========  ===============  ===========  ===============  ===============

The second review took the corner from the reference gm and the 10 pF alone.
That single pole sits at 19.8 kHz and keeps 0.427 (single_pole_10pf_kept), and
with 15 pF of gates added it keeps 0.212 (single_pole_25pf_kept). The kit's
gates add 3.13 pF, so the node holds 13.1 pF and keeps 0.360. At 100 kHz the
reference path makes up 18 % of the output density with the filter and 74 %
without it (``*_reference_share_100khz``).

3.3 Conclusion
--------------

Case 2 holds and is larger than stated, because with the 10 pF filter a 10 us
integrate-and-dump passes 4.0 times (3.3 times at a gain of exactly 8) the
power of a white source at the 100 kHz density, so a bench sized there misses
about 75 % (70 %) of the bias path's sampled noise.

3.4 Source rule
---------------

Without the filter the integrate-and-dump still passes 2.3 times the 100 kHz
figure. The bias group's source must therefore carry the shape of its .noise
density, or be sized from its sinc^2 weighted integral, at either setting of
the sizing.

4 Limits of the studies
=======================

Both studies ran at 27 C only. Case 1 ran on a single RC with an ideal reset
and one seed set per form, and its static failure rates are computed, not
counted over seeds. Case 2 ran at mos_tt only, without the cascodes, switches
and mismatch of the planned DAC, and the SNR cost of the missed noise was not
simulated. The trrandom delay behaviour in section 2.6 rests on the probe runs
named there.
