.. ======================================================================
   design_review.rst
   Faults found in the readout tile plan
   ======================================================================

=============
Design review
=============

1  First review
===============

The architecture of the readout tile went through a design review before any
design work, by reviewers who were given only the requirements and the plan. Each reviewer
hunted one kind of failure (ordinary operation, limits and mode changes, or the
budgets) and worked concrete cases through the plan by hand and with small
ngspice decks on the kit's models. Thirteen faults were found. The plan was
changed for each of them, and no requirement was eased.

The primitives, the own checks for interleave, rings, wells and dummies,
bias_dac with its linearity and compliance benches, its unit sizing and its two
faults, the front end with its operating point, signal step and ring fault,
the tile with its calibration, power, reset swing and PSRR benches, and the
front end's noise and carry-over benches on the tile and the front end's
sizing are built so far. They cover R1, R2, R3, R7, R8, R9, R12, S3, S4, D1,
D4, D5, E1, E2 and E3, and R4, R6, R10, R11, D3 and E4 in part. The transient SNR stack does not exist yet, and
every other row names the testbench, row or test that will cover it.

The faults of the first review are listed in table 1.

.. table:: Table 1. Faults of the first review

   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | id   | severity | failing case                                   | fix                                    | covered by                         |
   +======+==========+================================================+========================================+====================================+
   | R1   | high     | A plain NMOS sink at 5 nA per unit is in deep  | Each bit gets a cascode sized by its   | ``dac_compliance`` row at tt, slow |
   |      |          | weak inversion. At code 64 over 0.3 V to 1.0 V | weight and biased from a replica of    | and fast (0.61, 0.77 and 0.99 % on |
   |      |          | a 2.5/10 um unit moves by 21 % (tt), 15 %      | the reference, and the cascode is the  | the extracted bias_dac, with       |
   |      |          | (slow) and 27 % (fast), and a 0.5/50 um unit   | output device.                         | per-bit cascodes of 0.3/3.81 um),  |
   |      |          | by 6 to 10 %, against the 2 % row, so the      |                                        | and the ``output_length_short``    |
   |      |          | clean design already fails and                 |                                        | fault, which signoff's faults      |
   |      |          | ``output_length_short`` could never be caught. |                                        | check catches.                     |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R2   | high     | Equal 1/0.13 um switches in every bit give a   | The switches are sized by bit weight.  | ``dac_dnl`` row at tt, slow and    |
   |      |          | DNL of -1.03 LSB at the 63 to 64 step at slow, |                                        | fast (at most 0.0046 LSB on the    |
   |      |          | and 410 to 460 nA at mid code instead of       |                                        | extracted bias_dac, switches of    |
   |      |          | 320 nA.                                        |                                        | 0.3/0.13 um a unit sized by        |
   |      |          |                                                |                                        | weight), and the                   |
   |      |          |                                                |                                        | ``msb_fingers_cut_dnl`` fault.     |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R3   | high     | With the sensor's far end on a fixed source,   | The sensor is a 1 nA current plus the  | The sensor model                   |
   |      |          | VIN is a divider between it and V_B, and the   | step beside a noiseless 133 kOhm G     | (benches/sensor.sp) carries the 1  |
   |      |          | code range moves the Q0 current by -20 % to    | element to VIN's operating point, and  | nA current, the 300 pA step and a  |
   |      |          | +8 % around mid code. At slow the planned      | a code bisection that cannot bracket   | noiseless 133 kOhm G element whose |
   |      |          | current lies 24 % above code 127 and the       | its target stops the bench with an     | far end the testbenches hold at    |
   |      |          | sensor carries -35 to +17 nA instead of 1 nA.  | error.                                 | VIN's own operating point, where   |
   |      |          |                                                |                                        | it carries under 0.002 pA at every |
   |      |          |                                                |                                        | corner on the extracted front end  |
   |      |          |                                                |                                        | (frontend_op). The tile's          |
   |      |          |                                                |                                        | calibration bisects the DAC code   |
   |      |          |                                                |                                        | from 1 to 127 on the extracted     |
   |      |          |                                                |                                        | tile at each corner with the       |
   |      |          |                                                |                                        | sensor's DC current in place       |
   |      |          |                                                |                                        | (tile_calibration, with the rows   |
   |      |          |                                                |                                        | tile_calibration_error and         |
   |      |          |                                                |                                        | tile_ibias_level). Tests in        |
   |      |          |                                                |                                        | tests/test_tile_analysis.py and    |
   |      |          |                                                |                                        | tests/test_tile_benches.py stop it |
   |      |          |                                                |                                        | with a target 24 % above code      |
   |      |          |                                                |                                        | 127's current, naming the corner   |
   |      |          |                                                |                                        | and the currents at codes 1 and    |
   |      |          |                                                |                                        | 127, and with a target below code  |
   |      |          |                                                |                                        | 1.                                 |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R4   | high     | With C1 integrating at the first node and C2   | Noise sources are grouped where they   | The front end integrates on C2 (10 |
   |      |          | at 100 fF, the second stage adds 0.58 mV rms   | enter (VIN and the second stage input) | pF) at R2 (1 MOhm), R2 C2 = 10.0   |
   |      |          | against a 2.03 mV step and the true SNR is     | and sized from .noise, and the         | us at tt, and C1 (3 pF) only       |
   |      |          | about 4 dB. A white plus 1/f source at VIN     | integration moves to R2 C2 near the    | limits the first node's bandwidth. |
   |      |          | cannot follow the input-referred density,      | symbol time.                           | ``frontend_step`` samples the step |
   |      |          | which rises as f^2 above the first node's      |                                        | at every corner (row               |
   |      |          | pole, and the bench would print about 11.7 dB. |                                        | ``fe_step_sense``, and             |
   |      |          |                                                |                                        | ``fe_step_ratio`` against a hand   |
   |      |          |                                                |                                        | figure at tt). ``snr_noise``       |
   |      |          |                                                |                                        | groups every .noise element of the |
   |      |          |                                                |                                        | extracted tile where it enters and |
   |      |          |                                                |                                        | takes each into VOUT as a current  |
   |      |          |                                                |                                        | weighted by VOUT's own step        |
   |      |          |                                                |                                        | response, which the rows           |
   |      |          |                                                |                                        | ``snr_window_100k`` and            |
   |      |          |                                                |                                        | ``fe_bias_share`` judge at three   |
   |      |          |                                                |                                        | corners (study "Front end noise"). |
   |      |          |                                                |                                        | The trrandom sources, the static   |
   |      |          |                                                |                                        | noise test and the SNR bench are   |
   |      |          |                                                |                                        | not built yet.                     |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R5   | high     | ngspice's trnoise draws a new sequence on      | Gaussian trrandom sources, which       | A test that runs the SNR bench     |
   |      |          | every run, even with a seed (three runs of one | repeat, are sized from .noise, and the | twice and expects the same figure. |
   |      |          | deck gave -0.112 V, -0.046 V and +0.257 V at   | 1/f part (0.02 dB of SNR) is reported  | Not built yet.                     |
   |      |          | one time point). Every landing would then draw | but not injected.                      |                                    |
   |      |          | a new SNR.                                     |                                        |                                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R6   | high     | The noise budget took beta = 80 from a probe   | The budget is redone for each corner   | The sizing (study "Front end       |
   |      |          | that summed two base currents, where the kit   | with the kit's beta, Rb is an rppd     | sizing") runs every point at tt,   |
   |      |          | gives 630 to 700 (typ), 360 to 400 (wcs) and   | bank (10 % spread instead of 25 %),    | slow and fast with each corner's   |
   |      |          | 1140 to 1300 (bcs). An rhigh Rb falls to       | and the sizing works to the fast       | own beta and works to the worst    |
   |      |          | 0.75 MOhm at fast, its noise rises to 2.21e-26 | corner.                                | corner, which is fast: 11.67,      |
   |      |          | A^2/Hz, and the fast corner is left at about   |                                        | 11.69 and 11.16 dB windowed at tt, |
   |      |          | 9.9 dB after losses.                           |                                        | slow and fast on the schematic     |
   |      |          |                                                |                                        | tile, and snr_window_100k holds    |
   |      |          |                                                |                                        | the extracted tile at every        |
   |      |          |                                                |                                        | corner. Rb is an rppd bank. The    |
   |      |          |                                                |                                        | snr_100k row waits for the         |
   |      |          |                                                |                                        | transient SNR bench.               |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R7   | high     | A DAC mirror gain of 8 multiplies the          | V_B gets no capacitor, and the sizing  | V_B has no capacitor. The DAC's    |
   |      |          | reference noise power by 64, and .noise then   | lowers the mirror gain (1:1 cut the    | sizing ("Bias DAC sizing", section |
   |      |          | gives an ideal SNR of 10.52 dB at fast instead | fast-corner penalty from 1.14 to       | 3) chose 64 reference units (1:1), |
   |      |          | of 11.66 dB with a noiseless bias. The planned | 0.27 dB) or filters the mirror gate    | and the front end's sizing doubled |
   |      |          | V_B capacitor sits on about 90 kOhm (1/gm of   | (10 pF gave 12.56 dB).                 | IREF to 640 nA and Qd's current    |
   |      |          | Qd), and 30 pF there moves the SNR only from   |                                        | (two Qd devices), which takes the  |
   |      |          | 12.32 to 12.36 dB.                             |                                        | bias group's share of the windowed |
   |      |          |                                                |                                        | variance (printed by snr_noise,    |
   |      |          |                                                |                                        | row fe_bias_share) to 5.5, 4.6 and |
   |      |          |                                                |                                        | 6.2 % at tt, slow and fast on the  |
   |      |          |                                                |                                        | schematic tile, without a gate     |
   |      |          |                                                |                                        | filter.                            |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R8   | high     | One row of 137 units of 2.5/10 um is 1.49 mm   | The mirror sequence is folded in       | Met. The folded mirror array (N =  |
   |      |          | long, and 30 pF of MIM with a dummy ring takes | serpentine order into an odd number of | 7 in 3 rows and in 5 rows) is      |
   |      |          | 35,000 to 41,000 um2. Together they need       | rows, integrating capacitors get no    | built and passes signoff run for   |
   |      |          | 88,000 to 94,000 um2 against 80,000 um2 before | dummy ring, the integration moves to   | drc, lvs and pex, and the          |
   |      |          | any bounding-box loss.                         | R2 (about 10 pF instead of 48 pF at    | interleave check finds every bit's |
   |      |          |                                                | R1), and the area budget is a          | slots and centroid in the GDS of   |
   |      |          |                                                | floorplan.                             | each mirror array in make checks   |
   |      |          |                                                |                                        | (tests/test_interleave.py fails    |
   |      |          |                                                |                                        | exchanged slots, an emptied slot   |
   |      |          |                                                |                                        | and the LSB one grid step off the  |
   |      |          |                                                |                                        | centre). The front end's C1 and C2 |
   |      |          |                                                |                                        | carry no dummy ring and C2 is 10   |
   |      |          |                                                |                                        | pF at R2. The tile_area row holds  |
   |      |          |                                                |                                        | readout_tile at 65330 um2 against  |
   |      |          |                                                |                                        | 80000 um2, with bias_dac at 28565  |
   |      |          |                                                |                                        | um2 and frontend at 28190 um2.     |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R9   | medium   | An npn array with common collector and base    | Named device groups have their own     | ``tests/test_npn_array.py`` builds |
   |      |          | straps, holding Q0 and Qd, shorts the first    | collector and base straps and share    | npn_q0_qd and reads its ``signoff  |
   |      |          | stage's output and VIN to V_B. A schematic     | one emitter strap, and dummies have    | extract`` netlist: Q0 and Qd have  |
   |      |          | written from the same parameters would copy    | every terminal on VSS.                 | different collector nets and       |
   |      |          | the short and LVS would pass.                  |                                        | different base nets, and netlists  |
   |      |          |                                                |                                        | with shared straps or a shared     |
   |      |          |                                                |                                        | base are caught. The dummies check |
   |      |          |                                                |                                        | passes the two end dummies, whose  |
   |      |          |                                                |                                        | every terminal is on VSS. The      |
   |      |          |                                                |                                        | front end places the same cell,    |
   |      |          |                                                |                                        | and ``signoff run`` lvs and the    |
   |      |          |                                                |                                        | kit's LVS deck both match frontend |
   |      |          |                                                |                                        | with Q0 on V1 and VIN and Qd on    |
   |      |          |                                                |                                        | VB.                                |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R10  | medium   | With 200 symbols of each state the SNR         | The bench prints the standard error,   | ``snr_noise`` prints the matched-  |
   |      |          | estimate spreads by 0.33 dB, and a filter with | the comparison allows three standard   | filter bound ``snr_mf_db`` beside  |
   |      |          | tau = T is 0.34 dB below the matched filter. A | errors, and CI runs about 500 symbols  | the windowed figure and fails when |
   |      |          | rule that the histogram SNR never exceeds the  | of each state (0.25 dB or less)        | the windowed figure exceeds it by  |
   |      |          | matched-filter SNR would fail in about 16 % of | against 2000 in the long form.         | more than 0.01 dB, and a test with |
   |      |          | seeds at each corner on a correct design.      |                                        | the step fed into R || C reads     |
   |      |          |                                                |                                        | 0.34 dB under the bound at tau =   |
   |      |          |                                                |                                        | T. The histogram's standard error  |
   |      |          |                                                |                                        | and its comparison within three    |
   |      |          |                                                |                                        | standard errors wait for the SNR   |
   |      |          |                                                |                                        | bench. Not built yet in full.      |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R11  | medium   | A 100-symbol transient took 121 s with the 152 | The SNR bench is timed on the          | The tile's six testbenches are     |
   |      |          | DAC devices in the netlist and 5 s with the    | extracted tile before its symbol count | timed on the extracted tile, and   |
   |      |          | front end alone. At 400 symbols and three      | is fixed, the trrandom step is the     | the whole CI run with the noise    |
   |      |          | corners the SNR runs alone take 24 CPU         | coarsest that passes the static test   | and carry-over testbenches (44.2   |
   |      |          | minutes.                                       | (bounded further by S1), and the       | minutes on 2 cores) is given in    |
   |      |          |                                                | corners run in parallel.               | the README's CI time table and the |
   |      |          |                                                |                                        | closing note. The two transients   |
   |      |          |                                                |                                        | of snr_noise and carry_over (11    |
   |      |          |                                                |                                        | and 18 symbols, fingers not        |
   |      |          |                                                |                                        | merged) take most of their 229 to  |
   |      |          |                                                |                                        | 349 s a corner. The SNR bench is   |
   |      |          |                                                |                                        | not built yet, so its symbol count |
   |      |          |                                                |                                        | and trrandom step are not fixed    |
   |      |          |                                                |                                        | and its time is not measured.      |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R12  | medium   | At 5 nA the kit's sg13_lv_nmos needs almost no | Unit L stays between 5 and 10 um (the  | The sizing study keeps the unit at |
   |      |          | V_GS. A 12.5/2 um unit has -0.005 V of V_GS at | PCell maximum).                        | 3.07/10 um, and ``dac_linearity``  |
   |      |          | tt and puts 1.55 uA at code 64 at fast instead |                                        | prints the code 64 current and the |
   |      |          | of 0.32 uA.                                    |                                        | gain error at every corner (374 nA |
   |      |          |                                                |                                        | and +17 % at fast on the extracted |
   |      |          |                                                |                                        | bias_dac, against 1.55 uA in the   |
   |      |          |                                                |                                        | failing case).                     |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R13  | medium   | The variance of a noise record of length T_rec | The static record lasts at least 1800  | Static noise test. Not built yet.  |
   |      |          | spreads by sqrt(2 tau / T_rec). With           | time constants (S2 moves the test from |                                    |
   |      |          | tau = 10 us a 4 ms static record spreads by    | the front end alone onto the tile with |                                    |
   |      |          | 7.1 % and fails a 10 % bound in 16 % of runs.  | its DAC).                              |                                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+

2  Second review
================

A second review worked further cases from the plan and the specification,
without simulation. Its two cases on the SNR bench were then simulated on
stand-alone testbenches, reported in "Second-review studies: trrandom hold loss
and filtered reference noise". Two of its fixes tighten rules of the first
review. S1 bounds the trrandom step of R11, and S2 moves the static noise test
of R13 onto the tile.

The faults of the second review are listed in table 2.

.. table:: Table 2. Faults of the second review

   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | id   | severity | failing case                                   | fix                                    | covered by                         |
   +======+==========+================================================+========================================+====================================+
   | S1   | high     | Taking the coarsest trrandom step that passes  | The trrandom step is also held to at   | Held for a single RC in the        |
   |      |          | the static test lets the SNR row read about    | most 0.046 of R2 C2, which keeps the   | second-review study, section 2     |
   |      |          | 0.6 dB high. With R2 C2 = 10 us a 3 us step    | sampled loss under 2 % (0.05 gives     | (0.55 to 0.56 dB high at 3 us).    |
   |      |          | keeps 0.907 of the true static variance, but   | 2.17 %).                               | The SNR bench is not built yet.    |
   |      |          | sampled with a reset every 10 us only about    |                                        |                                    |
   |      |          | 0.876, and the SNR reads 0.58 dB high.         |                                        |                                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | S2   | high     | One white source per group misses the filtered | The bias group's source carries the    | Held, and larger than filed, in    |
   |      |          | DAC reference noise when the sizing picks a    | shape of its .noise density, or is     | the second-review study, section   |
   |      |          | mirror gain of 8 with a 10 pF gate filter. The | sized from its integrate-and-reset     | 3: the integrate-and-dump keeps    |
   |      |          | static test runs the front end alone and       | weighted integral, and the static test | 0.36 of the reference noise and    |
   |      |          | cannot see it.                                 | runs on the tile with its DAC.         | passes 4.0 times the power of the  |
   |      |          |                                                |                                        | 100 kHz density. The SNR bench and |
   |      |          |                                                |                                        | the static test are not built yet. |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | S3   | high     | The library's only MOS primitive is the mirror | An sg13_lv device-array primitive with | The device array is built in       |
   |      |          | array, with every gate on one strap and every  | its own gate, source and drain nets    | eleven configurations (the DAC's   |
   |      |          | source on the rail. It cannot build the DAC's  | for each named group builds them and   | cascodes, switches, replica and    |
   |      |          | cascodes (a source net per bit), its switches  | holds the same invariants.             | turnaround, the front end's bias   |
   |      |          | (a gate and source per bit), P0 (source on     |                                        | mirror, P0, reset gate halves and  |
   |      |          | Rs2) or the reset transmission gate, and these |                                        | RST inverter, and the smallest and |
   |      |          | would be drawn directly in the blocks.         |                                        | largest W and L). Each passes drc, |
   |      |          |                                                |                                        | lvs and pex in ``signoff run``,    |
   |      |          |                                                |                                        | the kit's LVS deck and the own     |
   |      |          |                                                |                                        | checks. Parameters are tested in   |
   |      |          |                                                |                                        | ``tests/test_device_array.py``.    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | S4   | high     | The separation checks pass when a switching    | The ring check fails unless every      | The ring check fails a device      |
   |      |          | NMOS sits inside the analog ptap ring. An NMOS | analog group and every switch or       | whose ring also holds the other    |
   |      |          | lies in no NWell, so the wells check sees      | buffer group has its own closed ring   | class, and the wells check a mixed |
   |      |          | nothing, and the ring check only asks for one  | with no device of another group        | NWell.                             |
   |      |          | polygon with one hole around the guarded       | inside, NMOS and npn devices included. | ``tests/test_class_cases.py``      |
   |      |          | devices.                                       |                                        | fails an NMOS switch inside the    |
   |      |          |                                                |                                        | cascodes' ring. The tracer reads   |
   |      |          |                                                |                                        | npn13G2, rppd, rhigh and cap_cmim  |
   |      |          |                                                |                                        | devices as analog unless every     |
   |      |          |                                                |                                        | terminal is on one rail, and       |
   |      |          |                                                |                                        | ``tests/test_parts.py`` fails a    |
   |      |          |                                                |                                        | resistor in a ring with a switch.  |
   |      |          |                                                |                                        | On frontend the ring check finds   |
   |      |          |                                                |                                        | 22 rings, holding 110 analog       |
   |      |          |                                                |                                        | devices (Q0, Qd, the resistors,    |
   |      |          |                                                |                                        | the caps, P0 and the mirror), 4    |
   |      |          |                                                |                                        | switch devices (the reset gate and |
   |      |          |                                                |                                        | the inverter) and 22 tied dummies, |
   |      |          |                                                |                                        | each ring of one class. The        |
   |      |          |                                                |                                        | planted fault ``ring_gap``, which  |
   |      |          |                                                |                                        | opens Q0's rings, is caught by it. |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+

3  Review of the device array change
====================================

The plan changed after the first landing. It gained a device array primitive
for the cascodes, switches and bias devices, a class rule for guard rings, a
replica-biased cascode for the DAC, and new rules for the noise sources. One
reviewer who was given only the requirements and the plan worked cases through
it, with short ngspice decks on the kit's models for D1 and D2 and by reasoning
for the rest. Five faults were found, and the plan was changed for each.

The faults of this review are listed in table 3.

.. table:: Table 3. Faults of the review of the device array change

   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | id   | severity | failing case                                   | fix                                    | covered by                         |
   +======+==========+================================================+========================================+====================================+
   | D1   | high     | With each bit's mirror drains at the reference | A replica stack whose bottom device is | The project's row                  |
   |      |          | diode's own voltage (100.6 mV at tt, 132.1 mV  | narrower or longer than a unit, or two | ``dac_drain_level`` holds the MSB  |
   |      |          | at slow, 71.4 mV at fast), code 64 moved by    | units in series, holds the mirror      | mirror drain at or above 130 mV at |
   |      |          | about 5 % over 0.3 V to 1.0 V at fast against  | drains at or above about 130 mV at     | every corner from                  |
   |      |          | the 2 % row, and wider or longer cascodes and  | every corner. The ratio error that     | ``dac_compliance`` (222, 266 and   |
   |      |          | narrower switches did not bring it under 3.1   | this gives is common to every bit, a   | 179 mV at tt, slow and fast,       |
   |      |          | %.                                             | gain error. Unit switches are 0.3/0.13 | beside 92, 123 and 64 mV of the    |
   |      |          |                                                | um.                                    | reference diode), with a bottom of |
   |      |          |                                                |                                        | two 0.3/10 um devices in series,   |
   |      |          |                                                |                                        | and ``dac_compliance`` holds at    |
   |      |          |                                                |                                        | three corners.                     |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | D2   | high     | With 386 DAC devices, one per finger as        | Every transient of the SNR stack runs  | CI wall time in each closing note. |
   |      |          | extraction gives, a time point took 9.4 ms,    | on the extracted tile with identical   | The merge test is not built yet,   |
   |      |          | and the SNR runs in CI would take about 79     | parallel fingers merged into one       | because no transient of the SNR    |
   |      |          | minutes against 60.                            | instance with m. The mismatch runs     | stack exists.                      |
   |      |          |                                                | never merge.                           |                                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | D3   | medium   | The bias path is 6.4 % of the noise at VIN at  | The static test runs one group's       | ``snr_noise`` prints each group's  |
   |      |          | tt and fast, so a static test of the summed    | source at a time against the .noise of | share of the windowed variance at  |
   |      |          | variance within 10 % passes with the bias      | that group's own devices, each within  | three corners (the bias group      |
   |      |          | group's source left out or its power wrong by  | 10 %.                                  | 11.3, 10.0 and 12.0 %), the figure |
   |      |          | a factor of 2.                                 |                                        | that each group's static           |
   |      |          |                                                |                                        | comparison will be held to. The    |
   |      |          |                                                |                                        | static test and the planted        |
   |      |          |                                                |                                        | factor-2 amplitude are not built   |
   |      |          |                                                |                                        | yet.                               |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | D4   | medium   | The class rule as first written made every     | A device with every terminal on one    | ``make checks`` on                 |
   |      |          | row-end dummy of a switch array analog (its    | rail is neutral. A net is digital when | ``devices_dac_switches`` (127      |
   |      |          | gate is on a rail), so a clean DAC would fail  | it carries a digital port or is the    | switch and 6 neutral devices in    |
   |      |          | the ring check. It also made the reset gate's  | drain of a device with a digital gate  | one ring) and                      |
   |      |          | PMOS analog, because RST's complement is no    | and a source on a rail, repeated until | ``tests/test_class_cases.py``: the |
   |      |          | port, so that PMOS would pass inside P0's      | nothing changes. The front end makes   | reset PMOS in P0's NWell, its gate |
   |      |          | NWell.                                         | RST's complement with its own          | on the inverter's output, fails    |
   |      |          |                                                | inverter.                              | the wells and ring checks. The     |
   |      |          |                                                |                                        | same PMOS with RSTB brought in     |
   |      |          |                                                |                                        | from outside the layout passes     |
   |      |          |                                                |                                        | unseen, a listed miss.             |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | D5   | medium   | The replica stack needs current sourced into   | A PMOS turnaround from VDD, the DAC's  | LVS (signoff and the kit's deck),  |
   |      |          | VCAS, and an NMOS mirror group can only sink   | fourth device array, analog, in its    | the ring and well checks of        |
   |      |          | it.                                            | own NWell and ring, fed by one more    | ``bias_dac``, with the turnaround  |
   |      |          |                                                | NMOS unit on the mirror's gate.        | in its own NWell and ring, and     |
   |      |          |                                                |                                        | ``dac_compliance`` at three        |
   |      |          |                                                |                                        | corners.                           |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+

4  Review of the noise and calibration change
=============================================

Measurements of the two built blocks changed the plan. A windowed .noise
estimate of the built front end fell short of the SNR row, each sample kept a
part of the previous symbol's step, the tile had no operating point at code 0
with the sensor's DC current in place, and the DAC's 40 mismatch samples took
most of CI's time. The plan now sizes the front end for SNR before the
transient stack, brackets the calibration from code 1, injects flicker noise,
holds the carry-over to 2 % and runs the mismatch samples at the major carries.
One reviewer who was given only the requirements and the plan worked cases
through the change with short ngspice runs on the schematic netlists and the
DAC sweeps of a CI run. Four faults were found, and the plan was changed for
each.

The faults of this review are listed in table 4.

.. table:: Table 4. Faults of the review of the noise and calibration change

   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | id   | severity | failing case                                   | fix                                    | covered by                         |
   +======+==========+================================================+========================================+====================================+
   | E1   | high     | At slow, code 127 gives about 700 nA at IBIAS, | The sizing writes a Q0 target for each | The sizing runs each point at one  |
   |      |          | and the base current's drop across Rb pulls    | corner below the current at code 120   | code (77 chosen) and takes each    |
   |      |          | Q0 to Qd from 8 to 5.2, so Q0 reaches only     | there, with the IBIAS pin at or above  | corner's Q0 current there as its   |
   |      |          | 3.41 uA. With 470 kOhm of degeneration at the  | 0.3 V, and may change the Q0 to Qd     | target, within codes 16 to 120 and |
   |      |          | mirror's input, the IBIAS pin falls under the  | ratio and IREF. Only the mirror's      | with the IBIAS pin at or above 0.3 |
   |      |          | DAC's 0.3 V floor above code 107. One Q0       | output device is degenerated.          | V at every corner (558 mV at       |
   |      |          | target for every corner cannot be bracketed at |                                        | slow).                             |
   |      |          | slow.                                          |                                        | tests/test_sizing_frontend.py      |
   |      |          |                                                |                                        | holds a calibration at slow whose  |
   |      |          |                                                |                                        | target lies above the corner's     |
   |      |          |                                                |                                        | reach to the bracket error.        |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | E2   | medium   | Degeneration alone cannot bring the bias group | The bias group is judged by its share  | The fe_bias_share row at three     |
   |      |          | to its line. At fast the DAC and Qd still gave | of the windowed sampled variance (at   | corners, from the windowed shares  |
   |      |          | 0.183e-26 A^2/Hz at 100 kHz against 0.18e-26,  | most 8 %). The sizing also takes the   | of snr_noise. The front end as     |
   |      |          | and the DAC's density at 10 kHz is about 50 %  | Q0 targets, the device ratio, IREF and | first built gave 11.3, 10.0 and    |
   |      |          | above its 100 kHz value.                       | an RC filter between the mirror's      | 12.0 %, and the sizing, which took |
   |      |          |                                                | gates.                                 | the Q0 targets, the Q0 to Qd ratio |
   |      |          |                                                |                                        | and IREF, brought it to 5.5, 4.6   |
   |      |          |                                                |                                        | and 6.2 % on the schematic tile.   |
   |      |          |                                                |                                        | The gate filter and the mirror's   |
   |      |          |                                                |                                        | degeneration were weighed and left |
   |      |          |                                                |                                        | out (study "Front end sizing",     |
   |      |          |                                                |                                        | section 4).                        |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | E3   | high     | The DAC's bits do not add: the current at code | The mismatch samples after the first   | ``dac_linearity`` in the 40        |
   |      |          | 127 exceeds the sum of its bit currents by     | run the seven pure carry steps, each   | samples of ``dac_monotonic``, and  |
   |      |          | about 0.3 LSB (0.37 at fast). Steps predicted  | code its own operating point. The full | the carry tests of                 |
   |      |          | from the bit currents missed the sweep by      | sweep at the corners and in the first  | tests/test_dac_benches.py and      |
   |      |          | 0.047 to 0.087 LSB at the 63 to 64 step,       | sample holds the smallest carry step   | tests/test_dac_analysis.py: a pair |
   |      |          | against a 0.01 LSB check.                      | equal to the smallest swept step       | 0.0101 LSB apart fails, the        |
   |      |          |                                                | within 0.01 LSB.                       | smallest step is picked in both    |
   |      |          |                                                |                                        | orders, a falling carry reads non- |
   |      |          |                                                |                                        | monotonic, and a missing or        |
   |      |          |                                                |                                        | garbled code fails.                |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | E4   | medium   | P0's flicker is 86 % of the second stage's     | Flicker is injected above a 1 % share, | ``snr_noise`` prints the flicker   |
   |      |          | variance from 100 Hz at tt. A 100 Hz source    | and a smaller share is printed and     | share of the windowed variance,    |
   |      |          | held by an RC spreads by 12.8 % over 18 ms, so | taken off snr_db. The flicker sources  | 23.8, 23.7 and 25.9 % over 100 Hz  |
   |      |          | a correct source fails a 10 % static bound in  | are tested in a run of their own of at | to 100 MHz (35 to 38 % from 1 Hz), |
   |      |          | about 44 % of seeds. Flicker under a 5 %       | least 80 ms (6.1 % spread).            | so flicker must be injected. The   |
   |      |          | share, left out, reads snr_db up to 0.22 dB    |                                        | static test of the flicker sources |
   |      |          | high.                                          |                                        | is not built yet.                  |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+

5  Readings of the requirements
===============================

Two readings of the requirements shape the plan. The 1 MOhm bias resistor of
the testbench's sensor model is taken to be the tile's own Rb, as in the
amplifier of "A SiGe BiCMOS amplifier for spin-qubits low-frequency readout"
(section 4.1.1, table 4.1), and its thermal noise at 27 C therefore counts in
every SNR figure. The requirements name trnoise for the transient noise
sources, and that is met by trrandom, the form of ngspice transient noise that
repeats from run to run, because trnoise gives a new record on every run even
with a fixed seed (R5).
