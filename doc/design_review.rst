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
faults, the front end with its operating point, signal step and ring fault, the
tile with its calibration, power, reset swing, PSRR and carry-over benches, and
the front end's sizing are built so far. Every tile bench runs on the extracted
tile with its parallel fingers merged and reads one calibration a corner,
shared by all benches, and the snr bench injects trrandom sources into the tile
and prints the histogram SNR beside the windowed .noise figure. The figures of
the snr bench in these tables come from the CI run of commit 5d0d5d4 (2 cores,
2026-12-21), which gave the figures of the signoff run of the same tree outside
CI to the printed digit. The built parts cover R1, R2, R3, R6, R7, R8, R9, R12,
S1, S3, S4, D1, D2, D4, D5, E1, E2, E3, F3, F4, F5, G1, G2, G3 and G5, and R4,
R5, R10, R11, S2, D3, E4 and G4 in part. The static noise tests, the static
test of the flicker sources and the long form of the SNR bench are not built
yet, and every other row names the testbench, row or test that will cover it.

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
   | R4   | high     | With C1 integrating at the first node and C2   | Noise sources are grouped where they   | The front end integrates on C2     |
   |      |          | at 100 fF, the second stage adds 0.58 mV rms   | enter (VIN and the second stage input) | (10 pF) at R2 (1 MOhm), R2 C2 =    |
   |      |          | against a 2.03 mV step and the true SNR is     | and sized from .noise, and the         | 10.0 us at tt, and C1 (3 pF) only  |
   |      |          | about 4 dB. A white plus 1/f source at VIN     | integration moves to R2 C2 near the    | limits the first node's bandwidth. |
   |      |          | cannot follow the input-referred density,      | symbol time.                           | ``frontend_step`` samples the step |
   |      |          | which rises as f^2 above the first node's      |                                        | at every corner (row               |
   |      |          | pole, and the bench would print about 11.7 dB. |                                        | ``fe_step_sense``, and             |
   |      |          |                                                |                                        | ``fe_step_ratio`` against a hand   |
   |      |          |                                                |                                        | figure at tt). ``snr`` groups      |
   |      |          |                                                |                                        | every .noise element of the        |
   |      |          |                                                |                                        | extracted tile where it enters,    |
   |      |          |                                                |                                        | judges the groups' windowed        |
   |      |          |                                                |                                        | variance in the rows               |
   |      |          |                                                |                                        | ``snr_window_100k`` and            |
   |      |          |                                                |                                        | ``fe_bias_share`` at three corners |
   |      |          |                                                |                                        | (study "Front end noise"), and     |
   |      |          |                                                |                                        | injects each group at its node as  |
   |      |          |                                                |                                        | trrandom sources sized from .noise |
   |      |          |                                                |                                        | (the vin and bias groups at VIN,   |
   |      |          |                                                |                                        | the second stage group at VOUT).   |
   |      |          |                                                |                                        | Its histogram SNR lay -0.37 to     |
   |      |          |                                                |                                        | +0.10 dB from the windowed figure  |
   |      |          |                                                |                                        | at 100 kHz and -0.61 to -0.22 dB   |
   |      |          |                                                |                                        | at 1 MHz, and the bench fails      |
   |      |          |                                                |                                        | beyond three standard errors plus  |
   |      |          |                                                |                                        | 0.3 dB. The static noise test is   |
   |      |          |                                                |                                        | not built yet.                     |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R5   | high     | ngspice's trnoise draws a new sequence on      | Gaussian trrandom sources, which       | ``tests/test_injection.py`` runs a |
   |      |          | every run, even with a seed (three runs of one | repeat, are sized from .noise, and the | deck of the bench's own sources    |
   |      |          | deck gave -0.112 V, -0.046 V and +0.257 V at   | 1/f part (0.02 dB of SNR) is reported  | twice and reads identical output,  |
   |      |          | one time point). Every landing would then draw | but not injected.                      | and signoff heads every bench with |
   |      |          | a new SNR.                                     |                                        | .option seed=1. Flicker at or      |
   |      |          |                                                |                                        | above a 1 % share is now injected  |
   |      |          |                                                |                                        | (E4). No test runs the whole       |
   |      |          |                                                |                                        | ``snr`` bench twice.               |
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
   |      |          |                                                |                                        | snr bench meets the                |
   |      |          |                                                |                                        | specification's snr_100k row at    |
   |      |          |                                                |                                        | every corner (10.91 dB at fast,    |
   |      |          |                                                |                                        | the worst).                        |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R7   | high     | A DAC mirror gain of 8 multiplies the          | V_B gets no capacitor, and the sizing  | V_B has no capacitor. The DAC's    |
   |      |          | reference noise power by 64, and .noise then   | lowers the mirror gain (1:1 cut the    | sizing ("Bias DAC sizing", section |
   |      |          | gives an ideal SNR of 10.52 dB at fast instead | fast-corner penalty from 1.14 to       | 3) chose 64 reference units (1:1), |
   |      |          | of 11.66 dB with a noiseless bias. The planned | 0.27 dB) or filters the mirror gate    | and the front end's sizing doubled |
   |      |          | V_B capacitor sits on about 90 kOhm (1/gm of   | (10 pF gave 12.56 dB).                 | IREF to 640 nA and Qd's current    |
   |      |          | Qd), and 30 pF there moves the SNR only from   |                                        | (two Qd devices), which takes the  |
   |      |          | 12.32 to 12.36 dB.                             |                                        | bias group's share of the windowed |
   |      |          |                                                |                                        | variance (printed by the snr       |
   |      |          |                                                |                                        | bench, row fe_bias_share) to 5.5,  |
   |      |          |                                                |                                        | 4.6 and 6.2 % at tt, slow and fast |
   |      |          |                                                |                                        | on the schematic tile, without a   |
   |      |          |                                                |                                        | gate filter.                       |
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
   | R10  | medium   | With 200 symbols of each state the SNR         | The bench prints the standard error,   | ``snr`` prints the matched-filter  |
   |      |          | estimate spreads by 0.33 dB, and a filter with | the comparison allows three standard   | bound ``snr_mf_db`` beside the     |
   |      |          | tau = T is 0.34 dB below the matched filter. A | errors, and CI runs about 500 symbols  | windowed figure and fails when the |
   |      |          | rule that the histogram SNR never exceeds the  | of each state (0.25 dB or less)        | windowed figure exceeds it by more |
   |      |          | matched-filter SNR would fail in about 16 % of | against 2000 in the long form.         | than 0.01 dB, and a test with the  |
   |      |          | seeds at each corner on a correct design.      |                                        | step fed into R || C reads 0.34 dB |
   |      |          |                                                |                                        | under the bound at tau = T. The    |
   |      |          |                                                |                                        | bench prints the histogram's       |
   |      |          |                                                |                                        | standard error ``snr_se_db``       |
   |      |          |                                                |                                        | (0.207 to 0.209 dB at 100 kHz over |
   |      |          |                                                |                                        | 1000 symbols, 509 of state 0 and   |
   |      |          |                                                |                                        | 491 of state 1). It fails when the |
   |      |          |                                                |                                        | histogram lies more than three     |
   |      |          |                                                |                                        | standard errors plus 0.3 dB from   |
   |      |          |                                                |                                        | the windowed figure, or more than  |
   |      |          |                                                |                                        | three standard errors above the    |
   |      |          |                                                |                                        | matched filter. The long form of   |
   |      |          |                                                |                                        | 2000 symbols of each state is not  |
   |      |          |                                                |                                        | built yet.                         |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R11  | medium   | A 100-symbol transient took 121 s with the 152 | The SNR bench is timed on the          | The tile's benches are timed on    |
   |      |          | DAC devices in the netlist and 5 s with the    | extracted tile before its symbol count | the extracted tile with its        |
   |      |          | front end alone. At 400 symbols and three      | is fixed, the trrandom step is the     | fingers merged. Each ``snr`` run   |
   |      |          | corners the SNR runs alone take 24 CPU         | coarsest that passes the static test   | of 1000 symbols took 423 to 517 s  |
   |      |          | minutes.                                       | (bounded further by S1), and the       | at 100 kHz and 269 to 310 s at     |
   |      |          |                                                | corners run in parallel.               | 1 MHz in the CI run of commit      |
   |      |          |                                                |                                        | 5d0d5d4 (2 cores, another CI run   |
   |      |          |                                                |                                        | on 2 other cores beside it). The   |
   |      |          |                                                |                                        | trrandom step is set by the hold   |
   |      |          |                                                |                                        | rule of S1 alone, because the      |
   |      |          |                                                |                                        | static test is not built yet. The  |
   |      |          |                                                |                                        | CI time of the snr runs is taken   |
   |      |          |                                                |                                        | up in G4.                          |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R12  | medium   | At 5 nA the kit's sg13_lv_nmos needs almost no | Unit L stays between 5 and 10 um (the  | The sizing study keeps the unit at |
   |      |          | V_GS. A 12.5/2 um unit has -0.005 V of V_GS at | PCell maximum).                        | 3.07/10 um, and ``dac_linearity``  |
   |      |          | tt and puts 1.55 uA at code 64 at fast instead |                                        | prints the code 64 current and the |
   |      |          | of 0.32 uA.                                    |                                        | gain error at every corner (374 nA |
   |      |          |                                                |                                        | and +17 % at fast on the extracted |
   |      |          |                                                |                                        | bias_dac, against 1.55 uA in the   |
   |      |          |                                                |                                        | failing case).                     |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | R13  | medium   | The variance of a noise record of length T_rec | The static record lasts at least 1800  | Static noise test, now a pytest    |
   |      |          | spreads by sqrt(2 tau / T_rec). With           | time constants (S2 moves the test from | run on the schematic tile. Not     |
   |      |          | tau = 10 us a 4 ms static record spreads by    | the front end alone onto the tile with | built yet.                         |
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
   |      |          | keeps 0.907 of the true static variance, but   | 2.17 %).                               | ``snr`` holds its step to 0.046 of |
   |      |          | sampled with a reset every 10 us only about    |                                        | the shorter of R2 C2 and VOUT's    |
   |      |          | 0.876, and the SNR reads 0.58 dB high.         |                                        | window and fails a longer step     |
   |      |          |                                                |                                        | (434.8 ns at tt and slow and       |
   |      |          |                                                |                                        | 312.5 ns at fast at 100 kHz,       |
   |      |          |                                                |                                        | 32.3 ns at 1 MHz). It prints the   |
   |      |          |                                                |                                        | hold loss of its step (0.007 to    |
   |      |          |                                                |                                        | 0.046 dB) and takes it off snr_db. |
   |      |          |                                                |                                        | ``tests/test_hold_loss.py`` holds  |
   |      |          |                                                |                                        | the bench's hold loss to the       |
   |      |          |                                                |                                        | study's closed form for one RC     |
   |      |          |                                                |                                        | within 5e-4 (0.981 at 434.8 ns),   |
   |      |          |                                                |                                        | and a step 1.25 times the rule     |
   |      |          |                                                |                                        | loses over 2 %.                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | S2   | high     | One white source per group misses the filtered | The bias group's source carries the    | Held, and larger than filed, in    |
   |      |          | DAC reference noise when the sizing picks a    | shape of its .noise density, or is     | the second-review study, section   |
   |      |          | mirror gain of 8 with a 10 pF gate filter. The | sized from its integrate-and-reset     | 3: the integrate-and-dump keeps    |
   |      |          | static test runs the front end alone and       | weighted integral, and the static test | 0.36 of the reference noise and    |
   |      |          | cannot see it.                                 | runs on the tile with its DAC.         | passes 4.0 times the power of the  |
   |      |          |                                                |                                        | 100 kHz density. ``snr`` injects   |
   |      |          |                                                |                                        | the bias group as a white floor    |
   |      |          |                                                |                                        | plus one source through an RC      |
   |      |          |                                                |                                        | fitted to its falling .noise       |
   |      |          |                                                |                                        | density (within 5.4 % at tt). The  |
   |      |          |                                                |                                        | static test on the tile is not     |
   |      |          |                                                |                                        | built yet.                         |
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
   | D2   | high     | With 386 DAC devices, one per finger as        | Every transient of the SNR stack runs  | Every tile bench runs on the       |
   |      |          | extraction gives, a time point took 9.4 ms,    | on the extracted tile with identical   | extracted tile with its parallel   |
   |      |          | and the SNR runs in CI would take about 79     | parallel fingers merged into one       | MOS fingers merged, which takes it |
   |      |          | minutes against 60.                            | instance with m. The mismatch runs     | from 524 transistors to 45         |
   |      |          |                                                | never merge.                           | instances, and mismatch samples    |
   |      |          |                                                |                                        | are never merged.                  |
   |      |          |                                                |                                        | ``tests/test_merge.py`` holds the  |
   |      |          |                                                |                                        | merged tile at tt and code 77      |
   |      |          |                                                |                                        | within 0.01 % of the unmerged one  |
   |      |          |                                                |                                        | for Q0, Qd, P0, the mirror and     |
   |      |          |                                                |                                        | I(VDD) (1.6e-4 % at most) and      |
   |      |          |                                                |                                        | within 0.5 % for the noise density |
   |      |          |                                                |                                        | at VOUT. An op run took 4.4 s      |
   |      |          |                                                |                                        | unmerged and 0.70 s merged, and a  |
   |      |          |                                                |                                        | noise run 15.2 s and 0.70 s, on    |
   |      |          |                                                |                                        | one core with a load of about 4 on |
   |      |          |                                                |                                        | 8 cores. CI time is in the         |
   |      |          |                                                |                                        | README's CI time table and each    |
   |      |          |                                                |                                        | closing note (G4).                 |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | D3   | medium   | The bias path is 6.4 % of the noise at VIN at  | The static test runs one group's       | ``snr`` prints each group's share  |
   |      |          | tt and fast, so a static test of the summed    | source at a time against the .noise of | of the windowed variance at three  |
   |      |          | variance within 10 % passes with the bias      | that group's own devices, each within  | corners (the bias group 4.56 to    |
   |      |          | group's source left out or its power wrong by  | 10 %.                                  | 6.17 %). It reads the deck's       |
   |      |          | a factor of 2.                                 |                                        | source lines back and fails when a |
   |      |          |                                                |                                        | group's injected density lies more |
   |      |          |                                                |                                        | than 1 % from .noise at the sizing |
   |      |          |                                                |                                        | frequency. The per-group static    |
   |      |          |                                                |                                        | test and the planted factor-2      |
   |      |          |                                                |                                        | amplitude are not built yet.       |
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
   |      |          | 0.183e-26 A^2/Hz at 100 kHz against 0.18e-26,  | most 8 %). The sizing also takes the   | of the snr bench. The front end as |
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
   | E4   | medium   | P0's flicker is 86 % of the second stage's     | Flicker is injected above a 1 % share, | ``snr_noise``, the bench that      |
   |      |          | variance from 100 Hz at tt. A 100 Hz source    | and a smaller share is printed and     | ``snr`` replaced, printed a        |
   |      |          | held by an RC spreads by 12.8 % over 18 ms, so | taken off snr_db. The flicker sources  | flicker share of the windowed      |
   |      |          | a correct source fails a 10 % static bound in  | are tested in a run of their own of at | variance of 23.8, 23.7 and 25.9 %  |
   |      |          | about 44 % of seeds. Flicker under a 5 %       | least 80 ms (6.1 % spread).            | over 100 Hz to 100 MHz (35 to 38 % |
   |      |          | share, left out, reads snr_db up to 0.22 dB    |                                        | from 1 Hz), so flicker must be     |
   |      |          | high.                                          |                                        | injected. ``snr`` injects a        |
   |      |          |                                                |                                        | group's flicker at or above a 1 %  |
   |      |          |                                                |                                        | share as one RC source a decade    |
   |      |          |                                                |                                        | from 1/(N T), and takes a smaller  |
   |      |          |                                                |                                        | share off snr_db. At 100 kHz it    |
   |      |          |                                                |                                        | injected the vin group's flicker   |
   |      |          |                                                |                                        | at tt and slow (1.6 and 3.6 %) and |
   |      |          |                                                |                                        | the second stage group's at every  |
   |      |          |                                                |                                        | corner (2.8 to 3.5 %), and took    |
   |      |          |                                                |                                        | the bias group's 0.75 to 0.87 %    |
   |      |          |                                                |                                        | off. The static test of the        |
   |      |          |                                                |                                        | flicker sources is not built yet.  |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+

5  Review of the SNR bench change
=================================

The front end was sized (windowed SNR of 11.66, 11.71 and 11.29 dB on the
extracted tile at tt, slow and fast, at 7.1 uW), and measurements on the
extracted tile changed the plan for the SNR stack. Every tile bench now runs on
a merged netlist, the calibration runs once a corner and is shared, one snr
bench prints the windowed and the histogram figures, and the static tests move
to pytest on the schematic tile. One reviewer who was given only the
requirements and the plan worked cases through the change by hand and with a
short numerical integration. Five faults were found, and the plan was changed
for each.

The faults of this review are listed in table 5.

.. table:: Table 5. Faults of the review of the SNR bench change

   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | id   | severity | failing case                                   | fix                                    | covered by                         |
   +======+==========+================================================+========================================+====================================+
   | F1   | high     | The plan's own figure (100 symbols with four   | A static run without reset edges was   | The README's CI time table, which  |
   |      |          | sources in 9.8 s on the schematic tile) puts   | measured (2 ms in 11.1 s), which puts  | is to carry the static tests'      |
   |      |          | each 18 ms group run at about 176 s, and the   | the three group runs at about 5 CPU    | pytest time. The static tests are  |
   |      |          | three group runs with an 80 ms flicker run at  | minutes. The flicker sources are       | not built yet.                     |
   |      |          | about 22 minutes of pytest against the 6       | tested on a deck of the sources and    |                                    |
   |      |          | minutes budgeted, so CI would overrun.         | their RCs alone, and the plan's CI     |                                    |
   |      |          |                                                | table (section 9.4) carries the        |                                    |
   |      |          |                                                | measured figures.                      |                                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | F2   | medium   | An 80 ms flicker run spreads by 6.1 % against  | The flicker sources run on the deck of | The static test of the flicker     |
   |      |          | a 10 % bound, so a correct source fails in     | the sources alone over at least 300 ms | sources. Not built yet.            |
   |      |          | about one seed of ten, and with a fixed seed a | (3.2 % spread, about one seed in 600). |                                    |
   |      |          | correct design could be left with a standing   |                                        |                                    |
   |      |          | failure.                                       |                                        |                                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | F3   | high     | The devices of the extracted tile are          | The bench fails unless the groups'     | The checks of ``snr``.             |
   |      |          | noiseless in the transient, so a device that   | .noise contributions make up the total | ``tests/test_injection.py`` leaves |
   |      |          | the grouping misses drops out unseen, and the  | output noise within 1 % with every     | one group out of the deck and      |
   |      |          | static tests run on the schematic. A           | device in exactly one group, and       | ``check_sizing`` fails, and        |
   |      |          | matched-filter bound of three standard errors  | unless the histogram lies within three | ``tests/test_noise_analysis.py``   |
   |      |          | lets the histogram read up to 12.75 dB at fast | standard errors plus 0.3 dB of the     | fails a device in no group. At     |
   |      |          | against 11.29 dB expected (28 % of the noise   | windowed .noise figure over its own    | 100 kHz the histogram lay -0.37 to |
   |      |          | missing), so a lost bias group (0.28 dB) or a  | band. CI runs 1000 symbols (500 of     | +0.10 dB from the windowed figure, |
   |      |          | lost Q0 (1.13 dB) passes. With 250 symbols of  | each state).                           | within a bound of 0.92 to 0.93 dB. |
   |      |          | each state the bound is wider still.           |                                        |                                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | F4   | medium   | A calibration file named by the netlist and    | The file is named by a hash of every   | ``tests/test_calibration.py`` (61  |
   |      |          | header alone answers a target just past the    | input of the search (netlist, header,  | tests, about 3 s): a second call   |
   |      |          | reach (3.60 uA at slow) with the code found    | target, reference current, sensor      | reads the file, any changed input  |
   |      |          | for one inside it (3.40 uA), so the bracket    | current, bracket and the calibration's | searches again, a target 1e-9 past |
   |      |          | error is never raised, and a sizing that       | source), is written under a temporary  | the reach raises the bracket error |
   |      |          | changes only a target reuses the old code. A   | name and renamed, and carries the      | after a reachable one was          |
   |      |          | holder that stops with the bracket error       | holder's error, which every waiting    | calibrated, a truncated file and   |
   |      |          | writes nothing, and the waiting benches report | bench raises.                          | 16 kinds of garbled file fail, two |
   |      |          | only a missing file.                           |                                        | processes bisect once, and the     |
   |      |          |                                                |                                        | holder's bracket error reaches the |
   |      |          |                                                |                                        | waiter. The key leaves comments    |
   |      |          |                                                |                                        | out, so a signoff run makes three  |
   |      |          |                                                |                                        | calibrations, one a corner.        |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | F5   | low      | At 1 MHz the window is 0.98 us, only 2.5 held  | The step is held to 0.046 of the       | ``snr`` runs a step of 32.3 ns at  |
   |      |          | values of a 0.4 us step, so the held sources   | shorter of R2 C2 and the window (45 ns | 1 MHz, shorter than the plan's     |
   |      |          | give about 11 % less variance than white noise | at 1 MHz). The bench prints the hold   | 45 ns because the tile's reset     |
   |      |          | (6.5 % after VIN's pole), and snr_1m reads 0.3 | loss of its step and lowers snr_db by  | (200 ns with 50 ns edges) leaves a |
   |      |          | to 0.5 dB high. At 100 kHz the loss is about   | it.                                    | window of 0.715 us. The hold loss  |
   |      |          | 1 %.                                           |                                        | is printed and taken off snr_db    |
   |      |          |                                                |                                        | (S1), and                          |
   |      |          |                                                |                                        | ``tests/test_hold_loss.py`` holds  |
   |      |          |                                                |                                        | it to the closed form.             |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+

6  Faults found while building the SNR bench
============================================

The faults in table 6 were found in ngspice runs while the snr bench was built,
not by a review. Each was fixed in the bench or in the tile's decks.

.. table:: Table 6. Faults found while building the SNR bench

   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | id   | severity | failing case                                   | fix                                    | covered by                         |
   +======+==========+================================================+========================================+====================================+
   | G1   | high     | In ngspice 45 a trrandom current source steps  | Every source is a trrandom voltage,    | ``phase_offset`` refuses a symbol  |
   |      |          | only when a time point lands on its own grid   | stepped at the running sum of its      | without that clearance             |
   |      |          | (n times its step), and once one of its steps  | steps, into a G element. The symbols   | (``tests/test_injection.py``). An  |
   |      |          | met a corner of another source it held its     | start at an offset that keeps every    | ngspice test holds that the        |
   |      |          | value to the end of the run. With 10 us        | reset and state corner at least 5 % of | sources keep drawing to the end of |
   |      |          | symbols and a step that divides the symbol,    | a step from the steps (15.5 % at       | a record with reset and state      |
   |      |          | every symbol start met the state and reset     | 100 kHz and 1 MHz), and the sensor     | corners, and another that a        |
   |      |          | corners, and a lone 0.47 nA source into VOUT   | steps 50 ns into the symbol, after     | trrandom current beside a corner   |
   |      |          | moved every sample by a constant 188.5 uV with | reset's rising edge.                   | stops.                             |
   |      |          | no spread after the first symbol. The plan's   |                                        |                                    |
   |      |          | 0.47 s a symbol for four held sources (section |                                        |                                    |
   |      |          | 9.4) was probably measured with such sources.  |                                        |                                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | G2   | high     | With trrandom current and voltage sources in   | Only voltage sources are used. The     | ``tests/test_sources.py``          |
   |      |          | one deck, their steps fell a few ulps apart (n | deck's source lines are read back, and |                                    |
   |      |          | times the step against a running sum), and     | a line of any other form fails.        |                                    |
   |      |          | with the KLU solver the time step collapsed 2  |                                        |                                    |
   |      |          | steps into the run ("timestep too small" at    |                                        |                                    |
   |      |          | 0.87 us).                                      |                                        |                                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | G3   | medium   | The tile's transients ran three times faster   | Such nets take no nodeset              | The tile benches on the schematic  |
   |      |          | with ngspice's KLU solver (1.07 s against      | (``tile.resistor_nets``). Every tile   | in ``tests/test_tile_benches.py``  |
   |      |          | 3.04 s for 5 symbols), but KLU holds no matrix | transient uses KLU, and the op runs    | and ``tests/test_carry_over.py``.  |
   |      |          | element for a net that only resistor segments  | keep the default solver, with which an |                                    |
   |      |          | touch in the schematic tile, refuses a nodeset | op ran 0.67 s against 3.6 s with KLU.  |                                    |
   |      |          | there and ended the run "out of memory".       |                                        |                                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | G4   | medium   | The plan budgets 32 minutes of CI (section     | KLU, the merged netlists and the       | The README's CI time table: 2021 s |
   |      |          | 9.4), but each trrandom step is a breakpoint   | shared calibration cut the other tile  | before and 1993 s after, each on 2 |
   |      |          | after which ngspice restarts its step at a     | benches from 2253 to 63 CPU seconds in | cores with the other run on 2      |
   |      |          | tenth of the gap. A symbol takes about 175     | CI. The snr runs were not shortened    | other cores beside it, against the |
   |      |          | time points (5 to 6 a step, and about 35 at    | further.                               | plan's 32 minutes.                 |
   |      |          | the reset and state edges) at about 3.2 ms a   |                                        |                                    |
   |      |          | point with KLU, and the six snr runs took 269  |                                        |                                    |
   |      |          | to 517 s each in CI on 2 cores.                |                                        |                                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | G5   | low      | Merging Q0's eight npn fingers into one        | npn13g2 and dantenna are never merged, | ``tests/test_merge.py``            |
   |      |          | instance with m = 8 moved Q0 by 0.027 % and P0 | so the extracted tile keeps 45         |                                    |
   |      |          | by 0.09 % on the extracted tile at tt, over    | instances instead of the plan's 37,    |                                    |
   |      |          | the merge's 0.01 % bound, because ngspice adds | with 48 rail-tied transistors dropped. |                                    |
   |      |          | its gmin once to a VBIC instance whatever its  |                                        |                                    |
   |      |          | m. A dantenna with m = 2 drew 2 % less reverse |                                        |                                    |
   |      |          | current at -0.5 V than two copies.             |                                        |                                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+

7  Faults of the built tile
===========================

Table 7 lists the fault of the built tile that is still open.

.. table:: Table 7. Faults of the built tile

   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+
   | id   | severity | failing case                                   | fix                                    | covered by                         |
   +======+==========+================================================+========================================+====================================+
   | H1   | high     | At 27 C with ss transistors at 1.08 V and bcs  | None yet. The row stays unmet.         | The pending row                    |
   |      |          | resistors and capacitors, code 77 leaves P0    |                                        | unmet:crossing:ss_bcs_snr_100k.    |
   |      |          | nearly cut off, and the extracted tile misses  |                                        |                                    |
   |      |          | snr_100k.                                      |                                        |                                    |
   +------+----------+------------------------------------------------+----------------------------------------+------------------------------------+

8  Readings of the requirements
===============================

Two readings of the requirements shape the plan. The 1 MOhm bias resistor of
the testbench's sensor model is taken to be the tile's own Rb, as in the
amplifier of "A SiGe BiCMOS amplifier for spin-qubits low-frequency readout"
(section 4.1.1, table 4.1), and its thermal noise at 27 C therefore counts in
every SNR figure. The requirements name trnoise for the transient noise
sources, and that is met by trrandom, the form of ngspice transient noise that
repeats from run to run, because trnoise gives a new record on every run even
with a fixed seed (R5).
