.. ======================================================================
   study_input_pole.rst
   Input pole and operating point of the front end
   ======================================================================

============
Input pole
============

1  Design
=========

The sensor node VIN of the front end sees the sensor's 133 kOhm differential
resistance, the bias resistor Rb (1 MOhm, the block's own rppd bank), the base
of Q0 and 2 pF of interconnect. The sensor is a behavioural model that is used
in the testbenches only (``benches/sensor.sp``). It draws a DC current of 1 nA
out of VIN, plus 300 pA in state 1, and adds the shot noise of 1.15 nA. Its
133 kOhm is a noiseless G element to a node that the testbench holds at VIN's
own operating point, so it carries no DC current.

The pole of the model's values is computed in ``goose_bias/analysis/frontend.py``
and printed by

.. code-block:: sh

   python3 -m goose_bias.analysis.frontend [COMMAND_LOG]

The optional argument is the output of a ``frontend_op`` run (its
``command.log``), from which Q0's r_pi is added in parallel.

2  Model values
===============

The pole of the model's values is compared in table 1 with the figure of
section 3.3.3 of "A SiGe BiCMOS amplifier for spin-qubits low-frequency
readout". The comparison is for information only. The reference figure is
not used by any bench.

.. table:: Table 1. Input pole from the sensor model

   ============================== ============ ===========
   source                         R at VIN     pole
   ============================== ============ ===========
   133 kOhm || 1 MOhm, 2 pF       117.4 kOhm   677.9 kHz
   reference document, 3.3.3      \-           about 600 kHz
   ============================== ============ ===========

3  Pole with Q0's r_pi
======================

r_pi is beta / gm of Q0 at the testbench's operating point, with beta as
I_C / I_B. The figures in table 2 are from the extracted front end, in the
``signoff run signoff/readout.toml`` of a ``.ci/run`` on a fresh clone of this
tree (2 cores, 2026-12-21). A run outside CI with a configuration that lists
``frontend`` alone and holds the front end section of
``signoff/readout.toml`` gave the same figures to the last printed digit.
Rb is held at its nominal 1 MOhm in the pole. The same testbench on the
schematic (``signoff sim ... --schematic``) gave the same poles within
0.1 kHz.

.. table:: Table 2. Input pole with r_pi, extracted

   ====== ========== ====== ========= =========== ==========
   corner Q0 (uA)    beta   gm (uS)   r_pi (MOhm) pole (kHz)
   ====== ========== ====== ========= =========== ==========
   tt     2.147      629.2  81.13     7.755       688.2
   slow   1.921      357.6  72.57     4.928       694.1
   fast   2.316      1158.9 87.51     13.24       683.9
   ====== ========== ====== ========= =========== ==========

r_pi raises the pole by 0.9 to 2.4 %, so the pole stays near 690 kHz at every
corner, and its time constant (0.23 us) is 2.3 % of the 10 us symbol. These
poles leave out Q0's base capacitance and its collector-base capacitance,
which the first stage's gain multiplies, and those put the pole of the tile
lower.

4  Operating point
==================

The operating point is that of the ``frontend_op`` testbench in the same run.
IBIAS is sunk by a bench current source of 320 nA, RST is held at VDD, VRST is
at 0.3 V and the sensor is in state 0. Q0's V_CE,sat is the V_CE at which a
lone npn13G2 of Q0's size (8 devices) at Q0's own V_BE carries 1 % less
current than at 1.0 V. P0's V_DS,sat is the PSP model's own ``vdss``. The
figures are listed in table 3.

.. table:: Table 3. Operating point, extracted (mV unless marked)

   ====== ===== ====== ====== ========= ======= ========= ======== ========= =====
   corner VIN   Rb     V_CE   V_CE,sat  Q0      P0        V_DS,sat P0        VOUT
                (kOhm)        of Q0     margin  \|V_SD\|           margin
   ====== ===== ====== ====== ========= ======= ========= ======== ========= =====
   tt     630.5 999.9  727.7  141.6     586.1   841.7     128.0    713.6     300.3
   slow   635.6 1099.2 552.7  141.9     410.9   712.2     126.9    585.3     300.5
   fast   626.4 900.6  937.0  141.4     795.6   984.8     123.5    861.3     300.0
   ====== ===== ====== ====== ========= ======= ========= ======== ========= =====

The least margin is Q0's at slow, 410.9 mV. P0's margin is taken with VOUT at
the reset level. VOUT can rise over a symbol toward I_P0 R2, by up to 0.37 V
at slow, so the row for P0 requires 400 mV at reset. P0 has 185.3 mV above that
at slow. The sensor's far end carries below 0.002 pA at every corner.

5  Signal step
==============

The ``frontend_step`` testbench runs eight 10 us symbols with reset asserted for
the first 200 ns of each (50 ns edges), and drops the first two. VOUT is
sampled 10 ns before each reset. A step of the sensor to state 1 draws more
current from VIN, which lowers Q0's current, raises V1 and lowers P0's
current, so the step of VOUT is negative. The hand figure is -300 pA x R_in x
gm_Q0 R1 x Gm2 x R2 x (1 - exp(-t_s / R2 C2)), with R_in = 133 kOhm || Rb ||
r_pi and Gm2 = gm_P0 / (1 + gm_P0 Rs2), from the testbench's own operating
point. It leaves out the settling of V1 and VIN after each state change and
P0's output resistance, so the simulated step falls short of it. The figures
in table 4 are from the same run.

.. table:: Table 4. Signal step, extracted

   ====== ======== ======== ========= ========= ===== ============
   corner mu0 (mV) mu1 (mV) step (mV) hand (mV) ratio spread (uV)
   ====== ======== ======== ========= ========= ===== ============
   tt     472.653  470.955  -1.698    -1.976    0.859 62
   slow   487.075  485.466  -1.608    -1.944    0.827 95
   fast   338.744  337.345  -1.399    -1.553    0.901 27
   ====== ======== ======== ========= ========= ===== ============

The spread is the largest distance of a kept sample from its state's mean.
V1 settles (R1 C1 is 0.66 us) during the first part of each integration, so
each sample keeps about 5 % of the previous symbol's step. The sequence is
chosen so that both states follow a 1 equally often, which keeps this memory
out of the step. An earlier form of the block, with a reset gate of 0.5 um,
left 29.6 mV of the previous symbol on C2 at slow when reset ended, and its
kept samples spread by 427 uV on the schematic. With the 1.5 um gate the
spread at slow is 93 uV on the schematic and 95 uV extracted.

6  Tests
========

``tests/test_frontend_analysis.py`` holds the model pole and the pole with
r_pi against hand calculations, the hand step against a worked example, the
V_CE,sat search, the margins and the far-end current limit with cases just
past each limit, and the readers and the netlist walk with missing, repeated
and garbled input. ``tests/test_frontend_benches.py`` holds the sensor's
shot-noise density at 2q x 1.15 nA within 1 %, its DC currents and
resistance, the testbench decks, and both testbenches on the schematic at tt.
