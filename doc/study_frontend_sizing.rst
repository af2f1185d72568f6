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
the functions of the snr_noise testbench, the carry-over from a fit of the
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
Sobol starting points with the front end as first built among them, three
generations, no tolerance stop and no polish, so the run evaluates a fixed
count of points (64 distinct ones). Four points run at a time. The tile's
area is checked on the chosen point's layout, because every point of the
range builds under 80000 um2 (section 5).
