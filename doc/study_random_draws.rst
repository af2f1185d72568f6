.. ======================================================================
   study_random_draws.rst
   Random parameter draws of the primitives
   ======================================================================

========================================
Random parameter draws of the primitives
========================================

1  Method
=========

``benches/studies/random_draws.py --seed N --count M`` draws M parameter sets
of each primitive, uniformly inside the range that the primitive's constructor
accepts and on the kit's 5 nm grid. Mirror arrays take 1 to 8 bits, any odd
row count up to 9 that the units fill, 2 or 4 reference units, unit W from 0.3
to 10 um and L from 0.5 to 10 um. In half the mirror draws the drain prefix is
drawn instead of left at D, as a letter of either case followed by up to seven
letters or underscores. Guard rings take either device, W from 0.3 to 10 um, L
from 0.13 to 10 um and a ring from 0.78 to 2.0 um. Device arrays take one to
three groups of one role, each of either device kind with 1 to 16 fingers, W
from 0.3 to 10 um and L from 0.13 to 10 um, on nets drawn from a small set that
holds both rails, grouped or interleaved in 1 to 7 rows. Interleaved groups
share one W and L and hold even finger counts. In half the device array draws
that have a net reaching two terminals or more, one or more such nets are kept
internal, and in half the draws antenna diodes are placed on one or more of the
signal ports left (every port but VDD and VSS). A second kind of device array
draw holds one grouped group of 1 to 64 fingers on any odd row count up to its
fingers. npn arrays take one to three groups of 1 to 64 devices of 1 to 10
emitters, any centre group or none, the emitter on VSS or its own net, and any
strap metal. Resistor banks take either model, a width from 0.5 to 10 um on the
grid, a maximum segment length from the model's Lmin to 1000 um and a total
drawn log-uniform from 1 kOhm to 10 MOhm, which the bank refuses when it needs
more than 256 segments. Cap arrays take 1 to 16 rows and columns, either in
parallel or as two groups that fit common centroid, with or without the dummy
ring, on VSS or another bottom net, and a side from 1.145 um up to 72.975 um or
the largest side that keeps the array's MIM within the kit's MIM.gR total of
174800 um2. Every accepted draw is built, run
through the kit's KLayout LVS deck against its CDL, through the own interleave
(mirror arrays and interleaved device arrays), ring and well checks on its GDS
and the dummies check on its ``signoff extract`` netlist, and through ``signoff
run --only drc,lvs,pex``. signoff's drc judges MIM.gR on the MIM of all cells
of one run together, so the cap arrays are spread over as many runs as keep
each run's total within the bound, the largest first.
With ``--only NAME,...`` the named draws of a seed
and count are replayed alone. The draws are a score and gate nothing.
A new seed is drawn at each review.

2  Results
==========

The runs are listed in table 1. The first run was made on the tree before the
repairs of section 3, with the script's first form, which added the two
known failing sizes as forced draws and did not yet run the kit's LVS deck.

.. table:: Table 1. Runs of the random draws

   +------+----------------------+-------+--------+----------------------------------------------+
   | seed | tree                 | draws | passed | failures                                     |
   +======+======================+=======+========+==============================================+
   | 1    | before the repairs   | 34    | 21     | V1.a (7 mirrors), Cnt.b, CntB.a1, CntB.b,    |
   |      |                      |       |        | CntB.b2, CntB.h1 (3 rings), M1.b (3 rings)   |
   +------+----------------------+-------+--------+----------------------------------------------+
   | 1    | after the repairs    | 34    | 34     | none                                         |
   +------+----------------------+-------+--------+----------------------------------------------+
   | 2    | after the repairs    | 34    | 34     | none                                         |
   +------+----------------------+-------+--------+----------------------------------------------+
   | 3    | after the repairs,   | 32    | 32     | none                                         |
   |      | with kit LVS         |       |        |                                              |
   +------+----------------------+-------+--------+----------------------------------------------+
   | 4    | with kit LVS and the | 32    | 32     | none                                         |
   |      | three own checks     |       |        |                                              |
   +------+----------------------+-------+--------+----------------------------------------------+
   | 5    | device arrays added, | 48    | 48     | none                                         |
   |      | kit LVS and the four |       |        |                                              |
   |      | own checks           |       |        |                                              |
   +------+----------------------+-------+--------+----------------------------------------------+
   | 6    | npn arrays, resistor | 96    | 94     | none; 2 resistor banks refused (912 and 298  |
   |      | banks and cap arrays |       |        | segments, above the bound of 256)            |
   |      | added                |       |        |                                              |
   +------+----------------------+-------+--------+----------------------------------------------+
   | 7    | drain prefixes,      | 96    | 95     | none; 1 resistor bank refused (506 segments, |
   |      | antenna diodes and   |       |        | above the bound of 256)                      |
   |      | internal nets drawn  |       |        |                                              |
   +------+----------------------+-------+--------+----------------------------------------------+
   | 8    | whole accepted       | 56    | 46     | MIM.gR (8 cap arrays in one run), interleave |
   |      | ranges, before the   |       |        | (1 device array); 1 device array refused     |
   |      | repairs of section 5 |       |        | (internal net on gates alone)                |
   +------+----------------------+-------+--------+----------------------------------------------+
   | 8    | after the repairs of | 56    | 54     | none; 2 device arrays refused (internal net  |
   |      | section 5            |       |        | on gates alone, two groups on one set of     |
   |      |                      |       |        | nets)                                        |
   +------+----------------------+-------+--------+----------------------------------------------+

LVS and extraction passed in every run. The runs of seeds 1 and 2 after the
repairs used the script's first form without the kit's LVS deck, and seeds 1
to 3 ran before the own checks existed. The run of seed 4 took 151 s with four
jobs. The run of seed 5, the first with device arrays, took 158 s with six
jobs, and every one of its 16 device arrays (11 of them interleaved, 8 with both
device kinds) was drawn clean. The run of seed 6, the first with npn arrays, resistor
banks and cap arrays, took 336 s with six jobs. Every one of its 16 npn arrays,
14 accepted resistor banks and 16 cap arrays (5 of them two groups, 2 with the
dummy ring) passed every check, and its two
refused banks were refused with the reason given in table 1.
The run of seed 7, the first with drain prefixes, internal nets and antenna
diodes drawn, took 472 s with four jobs. Every one of its 16 mirror arrays passed,
8 of them with a prefix other than D (4 of those in mixed or lower case, 1 with
an underscore), and so did its 16 device arrays, 8 of which carried 1 to 4
antenna diodes (14 in all). None of its device arrays drew an internal net,
although 7 of them had a net that could be kept inside, so internal nets were
tried by the replays of section 4. Its one refused bank needed 506 segments.
The run of seed 8 (``--seed 8 --count 8 --jobs 2``), the first over the whole
accepted ranges, took 903 s. Its replay of the nine failing draws after the
repairs (``--only`` with the eight cap arrays and draw_s8_array_07) took 174 s.

3  Failures and repairs
=======================

Four causes were found. Each is repaired, and each is kept as a cell of the
sign-off configuration.

1. A mirror unit width on an odd 5 nm step put the drain via's centre half a
   step off the grid, and its two edges rounded apart into a 0.185 or 0.195 um
   Via1 (V1.a). Vias are now centred on a grid point. Cell: mirror_n3_odd.
2. A guarded device length on an odd 5 nm step did the same to the gate
   contacts, which became 0.165 um bars (CntB.a1, CntB.b2, Cnt.b, CntB.h1).
   Contact rows now start on the grid, and the gate head is placed from the
   gate's own edge. Cell: guard_ring_odd.
3. A mirror unit length below 0.9 um on an odd step shortened the gate pad
   around an off-grid centre, with the same effect on its contacts. The
   repair of item 2 covers it. Cell: mirror_n3_odd (L = 0.895 um).
4. At some ring widths the ptap1 PCells placed their own Metal1 outside the
   ring's Metal1 overlay (M1.b at the corners), and the contacts of abutting
   bars came within 0.15 um of each other (Cnt.b). The side bars now stop
   0.1 um short of the end bars, the gaps are closed with p+ Activ without
   contacts, and the Metal1 overlay covers each bar's full width. Cell:
   guard_ring_wide (1.76 um ring).

4  Internal nets
================

Because seed 7 drew no internal net, the five device arrays with internal nets
among the first 40 draws of seed 7 and the first 16 draws of seed 8 were
replayed with ``--only``, before and after the repairs below. They are listed
in table 2. Before the repairs each of them passed DRC, both LVS runs,
extraction and the ring and well checks, and four of them failed the
interleave or dummies check.

.. table:: Table 2. Replayed device arrays with internal nets

   +------------------+-------------+----------+---------------------------+---------------------------+
   | draw             | placement   | internal | before the repairs        | after the repairs         |
   +==================+=============+==========+===========================+===========================+
   | draw_s7_array_20 | grouped     | C        | pass                      | pass                      |
   +------------------+-------------+----------+---------------------------+---------------------------+
   | draw_s7_array_35 | interleaved | C        | fail interleave           | pass                      |
   +------------------+-------------+----------+---------------------------+---------------------------+
   | draw_s7_array_40 | interleaved | C        | fail interleave           | pass                      |
   +------------------+-------------+----------+---------------------------+---------------------------+
   | draw_s8_array_05 | interleaved | D1, B, A | fail dummies, interleave  | refused (D1 reaches gates |
   |                  |             |          |                           | alone)                    |
   +------------------+-------------+----------+---------------------------+---------------------------+
   | draw_s8_array_16 | grouped     | G, B     | fail dummies              | refused (G reaches gates  |
   |                  |             |          |                           | alone)                    |
   +------------------+-------------+----------+---------------------------+---------------------------+

After the repairs, the replay of seed 7 (``--seed 7 --count 40 --only
draw_s7_array_20,draw_s7_array_35,draw_s7_array_40 --jobs 4``) built its three
draws and passed them through the kit's LVS deck, the four own checks and
signoff's drc, lvs and pex in 32 s. The replay of seed 8 (``--seed 8 --count 16
--only draw_s8_array_05,draw_s8_array_16``) refused both draws, so nothing was
built or signed off.

Two causes were found. Both are repaired, and the draws are kept in
tests/cases/random_draws/ as cases of tests/test_random_draws.py.

1. The interleave check gave each finger to a group by the names of its nets,
   which it took from the port labels. An internal net has no label and is
   traced as an unnamed net, so every finger on it belonged to no group (in
   draw_s7_array_40, "finger at 13.010, 5.847 um has gate RST, source VSS and
   drain $2, which is no group"), although both LVS runs matched these
   layouts. A finger now belongs to a group when its labelled nets carry the
   group's named nets and its unlabelled nets stand where the group has
   internal nets. Each internal name must map to one traced net across every
   finger, and no two names to the same net. Cases: draw_s7_array_35 and
   draw_s7_array_40, and internal_cascode of tests/cases/interleave/, which
   passes as drawn and fails with its two internal buses joined or with the
   drain via of one finger taken out.
2. The device array accepted an internal net that reaches gates alone, and such
   a net floats. The dummies check failed it on the extracted netlist ("gate
   net d1 floats" in draw_s8_array_05 and "gate net g floats" in
   draw_s8_array_16). The device array now refuses an internal net that reaches
   no source or drain, with the reason, and the draws count such a draw as
   refused. The draws take gate nets and diffusion nets from separate sets, so
   every internal gate net they draw is refused. Among the first 40 draws of
   seeds 1 to 5, 32 of the 200 device arrays are refused for this reason, as
   counted by the primitive's own checks alone. Cases: draw_s8_array_05 and
   draw_s8_array_16.

5  Whole accepted ranges
========================

Seed 8 was the first run over the whole range that each constructor accepts,
with 8 draws of each primitive. Every mirror array (up to 8 bits and 9 rows),
guard ring, npn array (up to 63 devices in one group and 139 in all, Nx up to
10) and resistor bank passed, among them seven banks at odd 5 nm widths from
1.495 to 8.495 um and a 1.1 MOhm rppd bank of 697.55 um segments. So did the
eight single grouped device arrays, of 12 to 61 fingers in 1 to 29 rows, five
of which fill their rows by the even spread because full rows would leave the
last one empty, and draw_s8_array_08, whose 8 pmos fingers in 7 rows take the
spread as well. Two causes of failure were found, and both are repaired.

1. Every cap array failed MIM.gR, with a total MIM area of 370824 um2, although
   the largest of them held 117672 um2. signoff's drc applies the kit's chip
   total to the sum of all cells of a run. The draws script now signs off the
   cap arrays in as many runs as keep each total within 174800 um2, and the
   cap array refuses an array whose own MIM exceeds it. In the replay the eight
   arrays took two runs, and all passed.
2. draw_s8_array_07 held two interleaved groups on the same gate, source and
   drain (RST, A and B). Both LVS runs matched, because the two groups are one
   device, but the interleave check gave all 14 fingers to the first group and
   reported the second without a finger. No layout check can tell such groups
   apart, so the device array now refuses two groups of one device kind whose
   gate is the same and whose source and drain are the same pair, with the
   reason. Case: draw_s8_array_07 in tests/cases/random_draws/.

The device arrays that full rows would leave with an empty row, and the cap
arrays above the MIM total, were found by an earlier run with seed 20261221 and
were repaired before this run, so this run drew them inside the primitives'
rules. Cells devices_spread (7 fingers in 5 rows), res_rppd_odd (1.005 um) and
res_rhigh_odd (0.505 um) keep those cases in the sign-off configuration.

