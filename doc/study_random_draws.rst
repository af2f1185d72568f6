.. ======================================================================
   study_random_draws.rst
   Random parameter draws of the primitives
   ======================================================================

========================================
Random parameter draws of the primitives
========================================

1  Method
=========

``benches/studies/random_draws.py --seed N --count 16`` draws 16 parameter sets
of each primitive, uniformly inside the primitive's own rules and on the kit's
5 nm grid. Mirror arrays are kept small (1 to 4 bits, 1 or 3 rows, 2 or 4
reference units) with any legal unit W from 0.3 to 10 um and L from 0.5 to 10
um. In half the mirror draws the drain prefix is drawn instead of left at D,
as a letter of either case followed by up to seven letters or underscores.
Guard rings take either device, W from 0.3 to 10 um, L from 0.13 to 10 um
and a ring from 0.78 to 2.0 um. Device arrays take one to three groups of one
role, each of either device kind with 1 to 6 fingers, W from 0.3 to 10 um and L
from 0.13 to 10 um, on nets drawn from a small set that holds both rails,
grouped or interleaved in 1 or 3 rows. Interleaved groups share one W and L
and hold even finger counts. In half the device array draws that have a net
reaching two terminals or more, one or more such nets are kept internal (the
device array refuses a draw whose internal net reaches gates alone), and in
half the draws antenna diodes are placed on one or more of the signal ports left
(every port but VDD and VSS). npn arrays take one to three groups of 1 to 16
devices of 1 to 10 emitters, any centre group or none, the emitter on VSS or its
own net, and any strap metal. Resistor banks take either model, a width from
0.5 to 4 um on the bank's 10 nm step, a maximum segment length from 2.1 to
60 um and a total drawn log-uniform from 2 kOhm to 1 MOhm, which the bank
refuses when it needs more than 256 segments. Cap arrays take a side from
1.145 to 40 um and 1 to 4 rows and columns, either in parallel or as two groups
that fit common centroid, with or without the dummy ring, on VSS or another
bottom net. Every accepted draw is built, run
through the kit's KLayout LVS deck against its CDL, through the own interleave
(mirror arrays and interleaved device arrays), ring and well checks on its GDS
and the dummies check on its ``signoff extract`` netlist, and through ``signoff
run --only drc,lvs,pex``. With ``--only NAME,...`` the named draws of a seed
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
