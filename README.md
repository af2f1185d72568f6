# goose-bias

goose-bias is a Python library of layout primitives on IHP SG13G2 and one readout tile built only from it. The primitives are npn13G2 finger arrays, common-centroid sg13_lv mirror arrays, sg13_lv device arrays, segmented resistor banks, unit cap_cmim arrays, and guard rings with well taps. The tile holds a 7-bit binary bias DAC and an integrating voltage-amplifier front end for spin-qubit charge sensors, laid out whole as one cell.

Every device is an instance of the kit's SG13_dev PCells, made in `klayout -zz`. Placement, straps, vias and rings are drawn with klayout.db. No cell of the kit's libraries is copied.

Every figure is simulated at 27 C with the kit's room-temperature models. No cryogenic models exist for this process, and no cryogenic figure is claimed.

## 1 Set-up

Two commands do all the set-up on a machine that has the tools listed below.

| command     | what it does                                                                                                                              |
|-------------|-------------------------------------------------------------------------------------------------------------------------------------------|
| `make`      | builds every cell of params/ into build/CELL/ (GDS, SPICE, CDL, LEF, pin list)                                                            |
| `make test` | builds, runs pytest, `make kit-lvs`, `make antenna`, `make checks` and `make passives`, and runs `signoff run signoff/readout.toml` whole |

`make views` copies the rebuilt LEF and pin lists into lef/ and pins/, where they are committed and held equal to the rebuilt ones.

The project needs these tools on the path, with the kit in `$PDK_ROOT` (default /opt/pdk):

- KLayout 0.30 with the ihp-sg13g2 PCells and decks;
- `signoff`, the sign-off command, which runs the kit's DRC, Magic and Netgen LVS, extraction and the specification's benches;
- Python 3.11 with numpy, scipy, pytest and the klayout module (`pip install -e ".[test]"`).

SciPy drives the sizing in place of Optuna, because it is smaller and its optimizers take a fixed seed.

## 2 Sign-off

Sign-off is `signoff run signoff/readout.toml`. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints. No release is cut while that list holds a row.

The specification is signoff/readout.limits.toml, an unchanged copy of the locked limits. Its binding rows hold at 27 C after extraction at the tt, slow and fast corners. At the crossing of ss transistors at 1.08 V with bcs resistors and capacitors, the tile fails snr_100k at code 77, because P0 is nearly cut off (signoff/pending).

### 2.1 CI time

CI must end within 60 minutes on a machine of 2 cores. The times below come from two runs of `.ci/run` on fresh clones with an empty HOME, started together on 2026-12-21 on one machine of 8 cores, each pinned to 2 cores of its own, with nothing else running beside them: the tree before the SNR testbench (commit c12430c) and the tree with it (commit 5d0d5d4). signoff runs drc, lvs, pex and the testbenches partly at the same time and beside pytest, so its steps do not add up to the whole run, and the build, the kit's LVS and the own checks are not timed on their own.

| step                                        | before (min) | after (min) |
|---------------------------------------------|--------------|-------------|
| pytest                                      | 7.8          | 9.3         |
| signoff drc                                 | 3.6          | 9.4         |
| signoff lvs and pex                         | 5.5          | 10.6        |
| signoff spec, every testbench               | 27.4         | 26.8        |
| signoff faults (4 entries)                  | 1.5          | 1.6         |
| whole `.ci/run`                             | 33.7         | 33.2        |

The tile's testbenches run on the merged netlist with one calibration a corner in the tree after, and the snr testbench takes 2344 of the spec step's 3004 CPU seconds. The time of each tile testbench run in the two CI runs, from the first to the last file of its folder, is listed below. In the tree after, the snr run at 100 kHz made each corner's calibration (6 to 8 s on the merged tile) and the other testbenches read it. The plan's budget for an idle machine is 32 minutes, and each run here had the other beside it on the machine's other cores.

| testbench          | before tt (s) | before slow (s) | before fast (s) | after tt (s) | after slow (s) | after fast (s) |
|--------------------|---------------|-----------------|-----------------|--------------|----------------|----------------|
| tile_calibration   | 60            | 35              | 53              | 0            | 1              | 0              |
| power              | 308           |                 |                 | 9            |                |                |
| reset_swing        | 91            | 64              | 89              | 3            | 3              | 3              |
| psrr               | 80            | 39              | 92              | 1            | 1              | 1              |
| carry_over         | 209           | 183             | 211             | 13           | 13             | 15             |
| snr_noise          | 274           | 198             | 267             |              |                |                |
| snr at 100 kHz     |               |                 |                 | 516          | 517            | 423            |
| snr at 1 MHz       |               |                 |                 | 309          | 310            | 269            |

## 3 Cells

Each cell is made from one parameter set in params/, a frozen dataclass whose fields carry their unit. A set outside the kit's limits or a rule of its primitive raises ValueError naming the field and the limit. The schematic is written from the parameters alone, never from the drawn geometry.

The cells built now are listed below. The areas are those that `signoff run signoff/readout.toml` reported from LVS in a run of this tree outside CI on 2026-12-21, and the kit LVS column is the outcome of `make kit-lvs` on the same build.

| cell                   | primitive     | configuration                                                                                                                    | area (um2) | kit LVS |
|------------------------|---------------|----------------------------------------------------------------------------------------------------------------------------------|------------|---------|
| mirror_n3_r1           | mirror array  | 3 bits, 1 row, 2.5/10 um units, 2 reference units                                                                                | 880        | match   |
| mirror_n7_r3           | mirror array  | 7 bits, 3 rows, 2.5/10 um units, 8 reference units                                                                               | 10177      | match   |
| mirror_n7_r5           | mirror array  | 7 bits, 5 rows, 2/5 um units, 64 reference units (1:1)                                                                           | 9327       | match   |
| mirror_n8_r7           | mirror array  | 8 bits, 7 rows, 0.5/2 um units, 6 reference units                                                                                | 5838       | match   |
| mirror_n2_max          | mirror array  | 2 bits, 1 row, 10/10 um units (PCell maximum)                                                                                    | 1538       | match   |
| mirror_n3_min          | mirror array  | 3 bits, 3 rows, 0.3/0.5 um units (primitive minimum)                                                                             | 324        | match   |
| mirror_n3_odd          | mirror array  | 3 bits, 1 row, 2.505/0.895 um units (odd 5 nm steps)                                                                             | 454        | match   |
| guard_ring_nmos        | guard ring    | ptap ring around one 2/1 um sg13_lv_nmos                                                                                         | 36         | match   |
| guard_ring_nwell       | guard ring    | ptap ring around a 4/2 um sg13_lv_pmos in a tapped NWell                                                                         | 89         | match   |
| guard_ring_min         | guard ring    | 0.78 um ring around a 0.3/0.13 um sg13_lv_nmos                                                                                   | 20         | match   |
| guard_ring_odd         | guard ring    | 0.885 um ring around a 1.235/6.665 um sg13_lv_pmos                                                                               | 93         | match   |
| guard_ring_wide        | guard ring    | 1.76 um ring around a 6.52/7.935 um sg13_lv_pmos                                                                                 | 234        | match   |
| devices_dac_cascodes   | device array  | bias_dac's cascodes CAS0 to CAS6, 1 to 64 fingers of 0.3/3.81 um, gates on VCAS, 5 rows                                          | 5396       | match   |
| devices_dac_switches   | device array  | bias_dac's switches SW0 to SW6, 1 to 64 fingers of 0.3/0.13 um, gates D0 to D6, drains on IOUT, 3 rows, a diode on each gate net | 1906       | match   |
| devices_dac_replica    | device array  | bias_dac's replica: 0.3/3.81 um cascode diode on two 0.3/10 um in series, and the 3.07/10 um unit that feeds the turnaround      | 847        | match   |
| devices_dac_turnaround | device array  | bias_dac's PMOS turnaround, 2 + 2 fingers of 1/10 um, ABBA                                                                       | 783        | match   |
| mirror_dac             | mirror array  | bias_dac's mirror: 7 bits, 5 rows, 3.07/10 um units, 64 reference units (1:1), drains M0 to M6                                   | 16830      | match   |
| devices_fe_mirror      | device array  | front end PMOS bias mirror, MIN on IBIAS and MOUT to VB, 4 + 4 fingers of 2/8.5 um, interleaved                                  | 1194       | match   |
| devices_fe_p0          | device array  | P0, one finger of 6.2/3.1 um sg13_lv_pmos, gate V1, source VS2, drain VOUT                                                       | 336        | match   |
| devices_fe_reset_n     | device array  | reset gate NMOS half, 1.5/0.13 um, gate RST, a diode on RST                                                                      | 121        | match   |
| devices_fe_reset_p     | device array  | reset gate PMOS half, 1.5/0.13 um, gate RSTB                                                                                     | 138        | match   |
| devices_fe_inverter    | device array  | RST inverter, 1.5/0.13 um nmos and 3/0.13 um pmos, a diode on RST                                                                | 229        | match   |
| devices_min            | device array  | one nmos and one pmos finger of 0.3/0.13 um (smallest)                                                                           | 174        | match   |
| devices_max            | device array  | one nmos and one pmos finger of 10/10 um (largest)                                                                               | 1401       | match   |
| devices_spread         | device array  | 7 grouped fingers of 1/0.5 um in 5 rows, spread 2, 2, 1, 1, 1 because full rows of 2 would leave the last empty                  | 363        | match   |
| bias_dac               | block         | 7-bit cascoded current sink from the five DAC cells above, section 11                                                            | 28565      | match   |
| npn_q0_qd              | npn array     | Q0 of 8 devices (V1, VIN) and Qd of 2 at the centre (diode on VB), Nx 1, emitters on VSS                                         | 918        | match   |
| npn_nx10               | npn array     | QA of 2 devices and QB of 1 at the centre, Nx 10, own emitter net VE, Metal5 straps                                              | 1256       | match   |
| res_rppd_1meg          | resistor bank | Rb: 1 MOhm rppd from VB to VIN, 49 segments of 0.5 x 39.91 um                                                                    | 2145       | match   |
| res_rhigh_1meg         | resistor bank | R2: 1 MOhm rhigh from VOUT to R2L, 23 segments of 1 x 29.3 um                                                                    | 1300       | match   |
| res_rhigh_100k         | resistor bank | Rs2: 100 kOhm rhigh from VDD to VS2, 5 segments of 1 x 13.42 um                                                                  | 247        | match   |
| res_rhigh_r1           | resistor bank | R1: 182 kOhm rhigh from VDD to V1, 9 segments of 1 x 13.57 um                                                                    | 350        | match   |
| res_rppd_odd           | resistor bank | 20 kOhm rppd on an odd 5 nm width, 8 segments of 1.005 x 9.51 um                                                                 | 255        | match   |
| res_rhigh_odd          | resistor bank | 100 kOhm rhigh on an odd 5 nm width, 2 segments of 0.505 x 15.53 um                                                              | 151        | match   |
| cap_10p                | cap array     | C2: 10 pF on VOUT, 2 x 2 units of 40.77 um in parallel                                                                           | 7702       | match   |
| cap_c1                 | cap array     | C1: 0.155 pF on V1, one unit of 10.1 um                                                                                          | 229        | match   |
| cap_ratio              | cap array     | 8 units against 1 of 10 um in common centroid, ring of 16 dummies                                                                | 5544       | match   |
| frontend               | block         | integrating voltage-amplifier front end from the twelve front end cells above, section 12                                       | 30752      | match   |
| readout_tile           | tile          | bias_dac and frontend side by side in a Metal1 VSS ring, IOUT joined to IBIAS, with the kit's fill, section 13                   | 66499      | match   |

The primitives hold two rules of their own beyond the kit's device limits. A unit, guarded device or device array finger is at least 0.3 um wide, because narrower PCells widen their source and drain around the gate pad. A mirror unit is at least 0.5 um long, so that its gate pad holds a contact.

Every shape that a primitive draws lies on the kit's 5 nm grid, also for sizes on an odd 5 nm step. A contact row or a via whose centre falls half a step off the grid is moved onto the grid as a whole, because its two edges would otherwise round apart.

## 4 Verification

The check that holds each invariant of the primitives is listed below. `make test` runs every check that is built.

| invariant                               | held by                                                                                    |
|-----------------------------------------|--------------------------------------------------------------------------------------------|
| clean on the kit's KLayout DRC deck     | `signoff run`, drc, with the density rules on readout_tile                                 |
| clean on the kit's antenna rules        | `make antenna`: the kit's run_drc.py --antenna_only on bias_dac, frontend and readout_tile |
| LVS-exact on the kit's KLayout LVS deck | `make kit-lvs`: the kit's run_lvs.py on every cell against CELL.cdl                        |
| LVS-exact for sign-off                  | `signoff run`, lvs (Magic and Netgen) against CELL.spice                                   |
| ptap ring closed, one class to a ring   | `make checks`: goose_bias/checks/rings.py on the GDS                                       |
| analog wells apart from switch wells    | `make checks`: goose_bias/checks/wells.py on the GDS                                       |
| bits interleaved and centred            | `make checks`: goose_bias/checks/interleave.py on the GDS                                  |
| dummies tied                            | both LVS runs, and `make checks`: goose_bias/checks/dummies.py on `signoff extract` output |
| resistance and capacitance as designed  | `make passives`: goose_bias/analysis/passives.py on `signoff extract` output               |

The two LVS runs read different views, written from the same parameter set. The kit's deck reads MOS devices only from M lines, keeps shorted dummies, and extracts every ptap1 and ntap1 as a device between its rail and the substrate or well net, with area and perimeter compared. CELL.cdl is written in that form, with the tap figures counted in grid steps from the constants the generator draws with. The deck compares them exactly: in a probe outside CI, mirror_n3_r1 failed with one ring bar's area 0.01 % high. signoff treats taps as wires and drops shorted dummies, so it compares against CELL.spice. run_lvs.py exits 0 on a mismatch, so `make kit-lvs` takes the outcome from the deck's log and from the cross-reference in its .lvsdb, and fails unless both report a match. Each run has its own folder in build/kit_lvs/.

signoff does not run the kit's antenna rules, so `make antenna` runs them with the kit's run_drc.py and --antenna_only on bias_dac, frontend and readout_tile, each once its parameter module is in params/ and each in a folder of its own in build/antenna/. The runner exits 1 on a violation and on a failed run alike, so the check counts the items of each rule in the .lyrdb result database it writes, and fails on any item, on a report that is missing, unreadable or names no antenna rule, and on an exit status that disagrees with the report. The deck runs 31 rules. Ant.b flags a gate net whose cumulative metal area is 200 times its gate area or more, unless the net reaches a diode, and such a net is reported once for each metal level from the one that crosses the ratio up to TopMetal2. The deck takes any contacted source or drain diffusion on the net as a diode, which raises the net's limit to 20000 (Ant.e).

At each review, random parameter sets of every primitive are drawn on the 5 nm grid with a new seed, built, and run through the kit's LVS deck, the own checks, and signoff's drc, lvs and pex by `python3 benches/studies/random_draws.py --seed N`. The draws are a score outside CI. The runs so far and the faults they found are reported in "Random parameter draws of the primitives".

The bias DAC's unit, reference ratio, cascode and replica bottom are sized outside CI by `python3 -m goose_bias.sizing.dac --seed 1`, which writes params/sizing/dac.py and is reported in "Bias DAC sizing". The front end, the DAC's LSB and the tile's Q0 targets are sized outside CI by `python3 -m goose_bias.sizing.frontend --seed 1` (about 18 minutes on 6 cores), which writes params/sizing/frontend.py and is reported in "Front end sizing".

### 4.1 Own checks

The own checks read what was built, never the generator's record, and each prints one line of figures for every cell. A check that cannot run fails: a missing or unreadable GDS, netlist, pin list or parameter module, a line it cannot parse, or a GDS layer that the tracer does not know. `make checks` runs all four on every cell.

The GDS checks flatten the cell and trace it with klayout.db. Nets run through diffusion, poly, contacts, Metal1 to TopMetal1 and their vias, the npn13G2 emitter window, and the MIM plate with its Vmim, and take their names from the port labels. MOS devices are found where GatPoly crosses Activ, outside an NWell for nmos and inside one for pmos. The other devices are found by their kit layers, and their terminals are the nets at the contacts that the kit's LVS deck uses, as listed below.

| device   | found by                    | terminals                                                                               |
|----------|-----------------------------|-----------------------------------------------------------------------------------------|
| npn13G2  | each TRANS polygon          | C at the contacts on Activ, B at the contacts on the nSD block, E at the emitter window |
| rppd     | each PolyRes polygon        | the GatPoly heads at its two ends, which the body does not join                         |
| rhigh    | a PolyRes polygon under nSD | as rppd                                                                                 |
| cap_cmim | each MIM polygon            | top at the MIM and its Vmim, bottom at the Metal5 under it                              |

The Activ mask, nSD, SalBlock, RES, EXTBlock, Substrate, nBuLay, HeatTrans, HeatRes, TEXT and diode recognition layers of the PCells are read past, because they carry no net of their own here (n diffusion is told from p diffusion by pSD alone). Any other layer stops the check.

The rules of each check are listed below.

| check      | reads                                  | passes when                                                                                                                                                                                                                                                                                                                                                                    |
|------------|----------------------------------------|--------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| interleave | GDS of each mirror array               | each bit k holds exactly the slots 2^(N-1-k) + j 2^(N-k), so its pitch is 2^(N-k), each bit's and the reference's centroid lies less than one grid step (5 nm) from the array centre on both axes, and every finger has the unit's W and L                                                                                                                                     |
| interleave | GDS of each interleaved device array   | every finger belongs to a group by its nets or is a tied dummy, each internal net name maps to one unlabelled traced net and no two names to the same one, each group has its finger count, and each group's centroid lies less than one grid step from the centre of its device kind's rows on both axes                                                                      |
| rings      | GDS of every cell                      | every p+ tap polygon with a hole has exactly one hole, is a rectangular frame at least 0.78 um wide (the ptap1 minimum), carries a closed Metal1 loop and a contact on each bar, every MOS channel and the centre of every npn, resistor and capacitor lie in a ring's hole, and every analog or switch device lies in a ring whose analog and switch devices are of one class |
| wells      | GDS of every cell                      | no NWell polygon holds analog and switch devices together, and every pmos lies in an NWell                                                                                                                                                                                                                                                                                     |
| dummies    | `signoff extract` netlist and pin list | every MOS with drain and source on one supply has its gate and bulk there too, an npn, resistor or capacitor with every terminal on one supply counts as tied, the number of tied dummies equals the parameter set's (on each rail where the primitive counts them by rail), and every gate net reaches a port or a terminal other than a gate                                 |

The interleave check judges the mirror arrays and the interleaved device arrays as cells of their own. A block places those same cells unchanged (`tests/test_bias_dac.py` and `tests/test_frontend.py` hold each part equal to its cell), and the check reports a block as having nothing to judge, because the block's GDS carries no part's labels. The interleave check finds each unit finger, gathers the fingers into rows by height, and reads them in serpentine order, the even rows from the left and the odd rows from the right. Tied dummies are skipped, and the bit fingers are numbered 1 to 2^N - 1 in that order. The array centre is taken from the median row ends and the median row heights, so that one displaced finger does not move the centre with it. Rings are found as drawn (Activ with pSD outside an NWell), so that poly laid across a ring shows as a channel outside the hole and not as a notch.

In an interleaved device array a finger belongs to a group when its traced nets carry the labels of the group's named nets and are unlabelled where the group has internal nets, with source and drain in either order. An internal net has no port label, so the tracer names it by its cluster ($2). Every mapping of the internal names onto the unlabelled nets they could take is tried, and the one that leaves the fewest fingers without a group is kept. Two names mapped to one net, and a finger whose internal net is not the one its name maps to, are faults.

The ring and well checks read each device's class from the traced nets. VDD and VSS are the rails. A net is digital when it carries a digital port (D followed by a number, or RST), or when it is the diffusion of a device whose gate is digital and whose other diffusion sits on a rail (an inverter's output), repeated until no net changes. A device whose gate is digital is a switch, a device with every terminal on one rail is a neutral dummy, and every other device is analog. An npn, resistor or capacitor has no gate, so it is analog unless it is such a dummy. Where a device lies in nested rings, the innermost ring that holds one class passes it.

The known limits of the checks are these. The dummies check tells nets apart by name, so a rail split into sub-nodes by wire resistors would hide its dummies and fail the count (a listed miss, `tests/test_dummies.py`, case rail_subnodes). The device array counts its dummies by rail, and the check compares the count on each rail. The mirror array and the guard ring give one total, because all their dummies sit on VSS. The class rule sees only the layout it reads, so a gate driven from outside the cell by a complement of RST (RSTB in devices_fe_reset_p) reads as analog. The front end makes RSTB with its own inverter, which the rule then traces, and the case of a reset PMOS in P0's NWell without that inverter is a listed miss (`tests/test_class_cases.py`). The mirror arrays name their bit drains D0 to D(N-1) by default, which the rule reads as digital ports. No gate sits on those nets inside the mirror cells, so no class changes. bias_dac's mirror names them M0 to M6, because its code inputs are D0 to D6.

### 4.2 Passive values

`make passives` runs each resistor bank and cap array from its `signoff extract` netlist in ngspice at tt (res_typ, cap_typ), one thread and one run folder a cell in build/passives/. A bank is driven by 1 V at its first end with the other end and VSS at 0 V, and its resistance is the inverse of the current. A cap array is driven by 1 V of AC at 100 kHz on one group's top net with every other port at 0 V, and its capacitance is the imaginary part of the current over 2 pi f. Each figure is set beside a hand value, and the check fails a figure more than 10 % away, a netlist that is missing or cannot be simulated, and simulator output it cannot read.

The hand resistance is N (R_s l / (w + 2 dw) + 2 r_z / w), from the typical sheet value R_s (260 ohm/sq for rppd, 1360 for rhigh), the width offset dw (+0.006 um and -0.04 um) and the head resistance r_z (35 and 80 ohm um) of the kit's model cards. The hand capacitance is the unit count times 1.5 fF/um2 of area plus 0.04 fF/um of edge. Both were held against ngspice runs of two-segment and two-unit netlists, which agreed within 0.1 % (`tests/test_passives.py`).

The figures of the same `make test` run are listed below. The extraction carries wiring capacitance but no wire resistance, so a bank's figure is its segments alone and matches the hand value, and a cap array's figure is above it by its top plate's wiring to the other nets.

| cell           | driven | extracted    | hand         | deviation |
|----------------|--------|--------------|--------------|-----------|
| res_rppd_1meg  | VB     | 999.935 kOhm | 999.933 kOhm | +0.00 %   |
| res_rhigh_1meg | VOUT   | 999.882 kOhm | 999.880 kOhm | +0.00 %   |
| res_rhigh_100k | VDD    | 99.992 kOhm  | 99.991 kOhm  | +0.00 %   |
| res_rhigh_r1   | VDD    | 181.980 kOhm | 181.980 kOhm | +0.00 %   |
| cap_10p        | VOUT   | 10.029 pF    | 9.999 pF     | +0.29 %   |
| cap_c1         | V1     | 0.157 pF     | 0.155 pF     | +1.67 %   |
| cap_ratio      | TOPM   | 1.254 pF     | 1.213 pF     | +3.38 %   |
| cap_ratio      | TOPU   | 0.163 pF     | 0.152 pF     | +7.46 %   |

The extracted ratio of cap_ratio is 1.254 / 0.163 = 7.69 instead of 8, because the wiring of each top net adds capacitance that does not scale with the unit count (41 fF on TOPM and 11 fF on TOPU).

## 5 Guard ring

A ptap ring is four ptap1 PCells. The two side bars stop 0.1 um short of the end bars, and the gaps are closed with p+ Activ without contacts, because each PCell centres its own contact array and contacts of abutting bars could otherwise come closer than the 0.20 um of a large array. Metal1 is laid over the full width of every bar, which covers each PCell's own Metal1. To the kit's LVS deck the ring is four ptap1 devices in parallel.

An NWell is tapped by one ntap1 stripe at its left side. The pmos bulk is the well net, which the ntap1 ties to VDD.

## 6 Mirror array

The mirror array places sg13_lv_nmos unit fingers along one sequence: half the reference units, the bit slots 1 to 2^N - 1, and the other half of the reference. Bit k holds the slots 2^(N-1-k) + j 2^(N-k), so its fingers are 2^(N-k) slots apart and symmetric about slot 2^(N-1). The sequence is folded in serpentine order into an odd number of rows of an odd number of columns. The fold maps each position onto its point mirror about the array centre, so every bit and the reference keep their centroid on the centre. Where the sequence does not fill the last places, equal numbers of dummies pad both of its ends, and every row ends in a dummy at each side.

Each unit is turned so that its gate runs along the row and is contacted on its own pad, which gives every unit the same pitch. Gates join on the G track, each bit's drains on its own track, and sources on the row's ptap rail. Tracks of all rows meet on Metal3 buses at the right side, where the ports are labelled. Dummies have gate, source and drain on the rail, so LVS drops them. A ptap ring closes the array.

The ports are listed below.

| port         | direction | function                                                      |
|--------------|-----------|---------------------------------------------------------------|
| G            | input     | common gate                                                   |
| REF          | input     | drains of the reference units                                 |
| D0 to D(N-1) | output    | drains of bit k, 2^k units each (the prefix D is a parameter) |
| VSS          | supply    | sources, rails, ring and substrate                            |

## 7 Device array

The device array places sg13_lv_nmos and sg13_lv_pmos fingers in named groups, each with its finger count, W and L, its gate, source and drain nets, and its role, analog or switch. One array holds one role only, so that each ring holds one class. The fingers of each device kind fill an odd number of rows in serpentine order, grouped in the order of the parameter set or interleaved. Grouped fingers fill full rows of ceil(fingers / rows), which leaves at most the last row short. Where that would leave the last row empty (4 fingers in 3 rows, or 6 to 8 in 5), the fingers are spread evenly instead, the longer rows first, so that every row holds a finger. Interleaved groups share one W and L, and their fingers form a palindrome (ABBA for a pair), with dummies padding both ends so that the rows are full and every group keeps its centroid on the array centre. Every row ends in a dummy at each side, sized like its neighbour, with gate, source and drain on the row's rail.

Each finger is a single-gate PCell whose gate is contacted on a head above the channel, as in the guard ring, so that lengths down to 0.13 um hold a contact. Source and drain stubs run down to Metal2 tracks under the row, or straight to the rail when their net is the row's rail, and gate stubs run up to tracks above the row. Every net's tracks meet on its Metal3 bus at the right side, where the ports are labelled. nmos rows sit on ptap1 rails on VSS. pmos rows sit above them in one NWell on ntap1 rails on VDD, with one pSD band over each row because the PCells' own pSD would leave notches between fingers. A ptap ring on VSS closes the array.

A net named in the parameter set's internal list stays inside, without a port. It must reach two terminals or more, and at least one of them must be a source or drain, because a net that reaches gates alone would float. A net named in its diodes list gets a 0.78 um dantenna diode to the substrate on its bus, above the rows. A code input that reaches gates alone needs one, because the wiring of the block above it would exceed the kit's antenna ratio by far, and the cumulative rule is met wherever on the net the diode sits. The schematic lists each group as one device with m equal to its fingers, bulk on VSS for nmos and VDD for pmos, and leaves the tied dummies out.

## 8 npn13G2 finger array

The npn array places npn13G2 PCells of Nx emitters (1 to 10, each 0.07 x 0.9 um) in one row, in named groups. Each group has its own collector and base nets, and all groups share one emitter net, VSS by default. A group named as the centre takes the middle of the row, and every other group splits evenly between both sides, so each of them needs an even count. One dummy device at each end has collector, base and emitter on VSS.

The PCell draws its own p+ substrate ring, 0.5 um wide and without contacts. The kit's LVS deck finds an npn only inside such a hole of p+, so the ring stays. A contacted 0.88 um ptap1 ring on VSS is drawn over it, and the rings of neighbouring devices stay 0.3 um apart, joined by Metal1, so that each device sits alone in one ring and no merged p+ polygon has two holes. A pSD frame encloses each ring by 0.2 um (rule npnG2.c). Collector and base leave each ring on Metal2 stubs to their tracks on the strap metal (Metal3, Metal4 or Metal5). The emitters share the PCell's Metal2 stripe, which drops onto the ring bars where the emitter net is VSS.

The collector is the PCell's upper Metal1 bar and the base the lower one. The schematic lists each group as one `npn13G2` with Nx and m equal to its device count. The CDL gives both m and Nx, because the kit's deck reads the symbol's form (m equal to Nx, and no Nx) as Nx = 1 and then fails against an extracted device of Nx > 1.

## 9 Resistor bank

The resistor bank places equal straight rppd or rhigh segments (b = 0) side by side and joins them in series by Metal1 straps at alternating ends, with one dummy segment at each side whose two ends are on VSS. The parameter set gives the model, the total value, the segment width and the maximum segment length. The width may take any point of the kit's 5 nm grid from 0.5 to 10 um. Banks at odd 5 nm widths (rppd at 1.005 and 2.335 um, rhigh at 0.505 and 3.875 um) passed signoff's drc, lvs and pex, the kit's LVS deck and the ring and well checks in a run outside CI, and res_rppd_odd and res_rhigh_odd keep that case in CI. The bank takes the fewest segments no longer than the maximum and sets their length, on a 10 nm step, so that the series value at the typical corner equals the total within 1 %. Each segment is valued as the kit's ngspice model values it, at sheet x l / (w + 2 dw) + 2 rzspec / w, with dw of +0.006 um for rppd and -0.04 um for rhigh and rzspec of 35 and 80 ohm um. The offset counts twice, because the subcircuit and its model card each add it. The segment count is at most 256.

The ends A and B are Metal1 pads inside the ring, and the inner nodes are named mid1, mid2 and so on. The schematic lists every segment as its own device, because signoff merges series resistors before it compares them, and leaves the tied dummies out. The kit's deck reads the CDL's R lines with the model in `$[...]` and sums the lengths of the series chain.

The value is set at 27 C. The temperature coefficients (rhigh tc1 is -2300 ppm/K) are not applied.

## 10 Cap array

The cap array places equal square cap_cmim units in rows and columns, all in parallel or split into two named groups, each group with its own top-plate net and every unit sharing one bottom-plate net (VSS by default). The top plate is the MIM, reached through Vmim and TopMetal1, and is always the first terminal. The bottom plate is the PCell's Metal5. The unit side runs from 1.145 um, the smallest square that meets the 1.3 um2 of MIM.f, to 72.975 um, where a unit reaches the kit's 8 pF. The MIM of the whole array, dummies included, must stay within 174800 um2, the chip total of the kit's rule MIM.gR. The kit's deck sums the MIM of the layout it is given, and signoff's drc judges the rule on all cells of one run together, so the cells of signoff/readout.toml hold about 20000 um2 of MIM between them. A 16 x 16 array reaches that bound at a side of 26.13 um. The array pitch holds the PCell's 1.2 um margin beyond its MIM on each axis.

Units in parallel sit 1.2 um apart under one TopMetal1 sheet and one Metal5 sheet. The units of two groups sit in mirrored pairs about the array centre, and a group with an odd count takes the centre unit, so both groups keep their centroid on the centre. Their rows are 5.04 um apart, and each gap is a TopMetal1 channel that serves one group, alternating between the two. The channels join a spine at the left for the first group and at the right for the second, where the top ports are labelled. A ring of dummy units is drawn only around two groups, with each dummy's top plate taken through TopVia1 to the bottom plate, which must then be a supply. A ptap ring on VSS closes every array.

The kit's LVS deck removes a MIM whose plates sit on one net before it compares, so the CDL leaves the dummies out, as the schematic does. The case that expects them in the CDL stays in `tests/test_cap_array.py` as a listed miss.

## 11 Bias DAC

bias_dac is a 7-bit binary NMOS current sink with an LSB of 10 nA, which the front end's sizing chose (see "Front end sizing"). The reference current IREF enters a diode-connected group of 64 units, so the mirror gain is 1:1 and mid code is 640 nA. Bit k has 2^k mirror units, 2^k cascode fingers and 2^k switch units, so every cascode finger carries one unit's current and holds its mirror drain at the same voltage in every bit. The switches, driven by D0 to D6, join the cascode drains to IOUT.

The cascode gate VCAS comes from a replica stack, a cascode finger on a bottom device made of two 0.3/10 um transistors in series. The bottom device is much weaker than a unit, so the mirror drains sit well above the reference diode's own voltage, where a unit's current hardly moves with its drain. One more unit on the mirror's gate sinks the input of a PMOS turnaround from VDD, whose output feeds the replica one unit's current. The offset between the drains and the reference diode, and the mismatch of the turnaround, change every bit together, which is a gain error that the front end's calibration absorbs.

The ports are listed below.

| port     | direction | function                                            |
|----------|-----------|-----------------------------------------------------|
| IREF     | input     | reference current, 640 nA sunk into the block       |
| D0 to D6 | input     | code, 0 V or VDD                                    |
| IOUT     | output    | output current, sunk, for 0.3 V to 1.0 V at the pin |
| VDD      | supply    | the turnaround and its NWell                        |
| VSS      | supply    | sources, rails, rings and substrate                 |

The block places five library cells, each in its own ring, and nothing else but wiring. They are listed below, with the sizes that the sizing chose (see "Bias DAC sizing").

| cell                   | contents                                                                                                    |
|------------------------|-------------------------------------------------------------------------------------------------------------|
| mirror_dac             | 127 bit units and 64 reference units of 3.07/10 um, common centroid in 5 rows                               |
| devices_dac_cascodes   | 127 cascode fingers of 0.3/3.81 um in seven groups, gates on VCAS                                           |
| devices_dac_switches   | 127 switch units of 0.3/0.13 um in seven groups, in a switch ring, with an antenna diode on each code input |
| devices_dac_replica    | the replica stack, and the unit that feeds the turnaround                                                   |
| devices_dac_turnaround | PMOS turnaround, 2 + 2 fingers of 1/10 um, ABBA, in its own NWell                                           |

Each cell's parameter module takes its part from params/bias_dac.py, so the cell that is signed off alone is the one the block places. The mirror sits at the bottom, the cascodes above it, and the switches beside the replica and the turnaround at the top. The parts' labels are removed in the block, and each net runs from its Metal3 bus in a part on a Metal4 strap to a Metal5 trunk, which joins the other parts' buses of that net. The ports are Metal5 pins at the top edge. The CDL for the kit's deck is written flat, because the deck reads the layout flat and merges the taps of all five rings into one device.

### 11.1 Figures

The figures below come from the specification's benches on the extracted block, in a `signoff run signoff/readout.toml` of this tree outside CI (6 cores, 2026-12-21), with the LSB at 10 nA. The units were sized at 5 nA ("Bias DAC sizing"), and that sizing has not been run again at 10 nA, a listed miss of tests/test_sizing.py. dac_linearity holds IOUT at 0.7 V. At the three corners and in the first mismatch sample it sweeps all 128 codes in one DC sweep whose code bits come from bench sources, and checks fifteen codes against separate operating points, the six spot codes 0, 1, 63, 64, 126 and 127 and both sides of every major carry. Every later mismatch sample runs only codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64 and 127, each as its own operating point, and judges monotonicity from the seven carry steps from 2^k - 1 to 2^k. The bits do not add exactly (code 127 exceeds the sum of its bit currents by about 0.3 LSB), but that excess only enlarges a step that has higher bits set, so the smallest step lies at a pure carry. A full sweep fails when its smallest step and its smallest carry step differ by more than 0.01 LSB. dac_compliance holds code 64 and sweeps IOUT from 0.3 V to 1.0 V in 15 points. The LSB is the endpoint LSB, (I127 - I0) / 127.

| corner | DNL (LSB) | INL (LSB) | smallest step (LSB) | compliance (%) | MSB drain (mV) | reference diode (mV) | code 64 (nA) | code 0 (nA) |
|--------|-----------|-----------|---------------------|----------------|----------------|----------------------|--------------|-------------|
| tt     | 0.0035    | 0.112     | 0.997               | 0.768          | 253.4          | 113.4                | 702.4        | 0.49        |
| slow   | 0.0021    | 0.067     | 0.998               | 1.478          | 296.9          | 144.5                | 707.4        | 0.02        |
| fast   | 0.0050    | 0.157     | 0.995               | 0.815          | 208.6          | 84.1                 | 712.6        | 4.24        |

The limits are 0.5 LSB of DNL, 1 LSB of INL and 2 % of compliance, so every row holds with margin. The project's own row dac_drain_level holds the MSB mirror drain at or above 130 mV at every corner. The code 64 current lies 10 to 11 % above 640 nA, which is the common gain error described above. Code 0 is the leakage of the 127 off switches (0.38 LSB at fast). It grows with the number of switches that are off, in step with the code, so it moves the gain and the offset but not the DNL.

The 40 mismatch samples at tt were all monotonic, with a smallest carry step of 0.522 LSB (sample 20, into code 64). Sample 1, the one full sweep among them, reached a DNL of 0.41 LSB and an INL of 0.32 LSB, and its smallest swept step of 0.5922 LSB lay at the carry into code 64, 0.00003 LSB from the same step measured at separate operating points. At 5 nA, in the earlier form of the bench, which swept every sample, the 40 samples reached a DNL of up to 0.56 LSB and an INL of up to 0.48 LSB. The specification judges DNL and INL at the three corners without mismatch and monotonicity in the samples, so no row is missed. Holding the DNL within 0.5 LSB in every sample, with the sizing's margin of z = 4, would need half the unit spread, which is about four times the unit area.

### 11.2 Planted faults

The faults that the block carries are listed below. Each is a patch in tests/faults/ that signoff applies to a copy, after which `make build/bias_dac.built` rebuilds the block.

| fault               | patch                                                     | must fail           |
|---------------------|-----------------------------------------------------------|---------------------|
| msb_fingers_cut_lvs | the MSB unit in slot 1 drawn as a tied dummy, layout only | lvs of bias_dac     |
| msb_fingers_cut_dnl | the same patch                                            | spec dac_dnl        |
| output_length_short | the MSB cascode cut to 0.13 um, in layout and schematic   | spec dac_compliance |

In the same CI run all three were caught. The LVS of the cut mirror found the MSB group at a merged width of 193.41 um in the layout against 196.48 um in the schematic, and its DNL rose to 0.98 LSB at every corner. With the MSB cascode at 0.13 um the code 64 current moved by 1.20 to 5.89 % over the corners, past the limit at tt and fast.

## 12 Front end

frontend is the integrating voltage amplifier that turns the sensor's 300 pA step into a step at VOUT for a later comparator. Q0, a group of 8 npn13G2 devices with its emitters on VSS, senses VIN. Its bias diode Qd, two devices at the centre of the same array, sets V_B, and Rb (1 MOhm of rppd) joins V_B to VIN, so Q0 carries about four times Qd's current less the drop of its base current across Rb. A PMOS mirror (2/8.5 um) turns the current that the DAC sinks out of IBIAS into Qd's current. R1 (182 kOhm of rhigh) loads Q0 and sets a first-stage gain of about 19, and C1 (0.155 pF) lets V1 settle within the reset. The second stage P0 (6.2/3.1 um) with its source degeneration Rs2 (100 kOhm) drives its current into R2 (1 MOhm) and C2 (10 pF), so R2 C2 is 10 us, one symbol. These sizes come from the front end's sizing ("Front end sizing"). A transmission gate resets VOUT to VRST while RST is high, and an inverter inside the block makes the gate's complement RSTB. VRST must be held by a low-impedance source. Every figure is for the testbenches' ideal 0.3 V source, and a source of 10 kOhm fails the SNR row at slow, because the reset then leaves part of each symbol on VOUT. VIN is not reset, because its time constant is far shorter than a symbol.

The ports are listed below.

| port  | direction | function                                                         |
|-------|-----------|------------------------------------------------------------------|
| VIN   | inout     | sensor node                                                      |
| IBIAS | input     | bias current, 845 nA at the sized point at tt, sunk by bias_dac  |
| RST   | input     | reset, active high, 0 V or VDD                                   |
| VRST  | input     | reset level of VOUT, from a low-impedance source (see above)     |
| VOUT  | output    | integrator output, sampled at the end of each symbol             |
| VDD   | supply    | R1, Rs2, the mirror, the reset gate's PMOS half and the inverter |
| VSS   | supply    | emitters, R2, C1, C2, rings and substrate                        |

The block places twelve library cells and nothing else but wiring. They are listed below. Each cell's parameter module takes its part from params/frontend.py, so the cell that is signed off alone is the one the block places. R1 is 182 kOhm instead of the starting value of 100 kOhm, because R1 must drop P0's V_SG and its degeneration at Q0's current (0.50 V at tt), and C2 is 10 pF instead of 100 fF, so that R2 C2 is one symbol. The reset gate and the inverter are 1.5 um wide because the kit's antenna rule Ant.e counts the MIM bottom plates on VSS against the gate area of the VSS-tied dummies, and at 0.5 um those 0.13 um dummies reached a ratio of 36200 against 20000.

| cell                | contents                                                              |
|---------------------|-----------------------------------------------------------------------|
| npn_q0_qd           | Q0 (8 devices, collector V1, base VIN) and Qd (2, on VB) at the centre |
| res_rppd_1meg       | Rb, VB to VIN                                                         |
| res_rhigh_r1        | R1, VDD to V1                                                         |
| res_rhigh_100k      | Rs2, VDD to VS2                                                       |
| res_rhigh_1meg      | R2, VOUT to VSS                                                       |
| cap_c1              | C1, V1 to VSS, no dummy ring                                          |
| cap_10p             | C2, VOUT to VSS, no dummy ring                                        |
| devices_fe_mirror   | PMOS mirror, MIN on IBIAS and MOUT to VB, ABBA, in its own NWell      |
| devices_fe_p0       | P0, in its own NWell                                                  |
| devices_fe_reset_n  | the reset gate's NMOS half, in a switch ring                          |
| devices_fe_reset_p  | the reset gate's PMOS half, in a switch ring and NWell                |
| devices_fe_inverter | the RST inverter, in a switch ring and NWell                          |

The caps and Rb sit in the bottom row, the other banks above them with the stack of P0 and the reset gate and the inverter at their side, and the npn array and the mirror in the top row. The top row is at least 180 um wide, because a tile built with every front end size at the low end of its range fell to 34.8 % Activ against the 35 % of rule AFil.g. Each part keeps its own ring. A resistor bank's ends and every ring are carried up on Metal2 into the channel above their row, where they become short Metal3 buses. From there, and from the device arrays' Metal3 buses and the npn array's Metal3 tracks, each net runs on Metal4 straps to one Metal5 trunk, and the ports are Metal5 pins at the top edge. No trunk crosses a cap, because the caps' bottom plates are Metal5. The top plates leave the caps on TopMetal1 and drop onto their trunks through TopVia1 in the channel above the caps. This routing is shared with bias_dac. RST carries an antenna diode in both arrays it reaches, because the tile will wire it across its width, and RSTB, an inverter drain, needs none.

### 12.1 Figures

The figures below come from the project's two front end testbenches on the extracted block, in a `signoff run signoff/readout.toml` of this tree outside CI (6 cores, 2026-12-21). The testbenches sink IBIAS with an 845 nA current source, the DAC's current at the sized code at tt, and put the sensor model of `benches/sensor.sp` on VIN, whose 133 kOhm far end is held at VIN's own operating point. frontend_op holds RST at VDD and VRST at 0.3 V. Q0's V_CE,sat is the V_CE at which a lone npn13G2 of Q0's size at Q0's own V_BE carries 1 % less than at 1.0 V, and P0's V_DS,sat is the PSP model's own vdss. The operating point is listed below, in mV unless marked.

| corner | Q0 (uA) | Qd (uA) | VIN   | Q0 V_CE | Q0 V_CE,sat | Q0 margin | P0 (uA) | P0 V_SD | P0 V_DS,sat | P0 margin | VOUT at reset | IBIAS pin | beta | r_pi (MOhm) |
|--------|---------|---------|-------|---------|-------------|-----------|---------|---------|-------------|-----------|---------------|-----------|------|-------------|
| tt     | 2.750   | 0.840   | 637.1 | 699.5   | 141.7       | 557.9     | 0.728   | 826.8   | 133.6       | 693.2     | 300.4         | 728.0     | 639  | 6.15        |
| slow   | 2.421   | 0.833   | 641.7 | 530.1   | 141.9       | 388.2     | 0.644   | 698.9   | 131.4       | 567.5     | 300.7         | 558.9     | 362  | 3.96        |
| fast   | 2.999   | 0.845   | 633.3 | 909.5   | 141.5       | 768.0     | 0.620   | 973.2   | 128.8       | 844.4     | 300.1         | 899.6     | 1175 | 10.37       |

The project's own rows hold Q0's margin at or above 0 mV (fe_q0_active) and P0's at or above 400 mV (fe_p0_saturated) at every corner. P0's bound covers the rise of VOUT over a symbol, because the margin is taken with VOUT at the reset level and VOUT climbs toward I_P0 R2 during integration, by up to about 0.50 V at slow. The least margins are both at slow, 388.2 mV for Q0 and 168 mV above its bound for P0. The IBIAS pin sits at 900 mV at fast, inside the 0.3 V to 1.0 V over which bias_dac's compliance is held.

frontend_step runs eight 10 us symbols at 100 kHz with the sensor stepping between its two states in the fixed order 0, 1, 1, 0, 0, 1, 1, 0. RST is high for the first 200 ns of each symbol, with 50 ns edges, and VOUT is sampled 10 ns before each reset. The first two symbols are dropped, and mu0 and mu1 are the means of the kept samples of each state. The hand figure is -300 pA x R_in x gm_Q0 R1 x Gm2 x R2 x (1 - exp(-t_s / R2 C2)) from the testbench's own operating point, with R_in = 133 kOhm || Rb || r_pi, Gm2 = gm_P0 / (1 + gm_P0 Rs2) and t_s = 9.715 us from the end of reset. The step of each corner is listed below.

| corner | mu0 (mV) | mu1 (mV) | mu1 - mu0 (mV) | hand (mV) | ratio | first stage gain | R2 C2 (us) |
|--------|----------|----------|----------------|-----------|-------|------------------|------------|
| tt     | 563.508  | 561.538  | -1.970         | -2.218    | 0.888 | 18.9             | 10.0       |
| slow   | 553.491  | 551.637  | -1.854         | -2.106    | 0.880 | 20.8             | 13.7       |
| fast   | 425.175  | 423.511  | -1.664         | -1.833    | 0.908 | 15.5             | 6.8        |

The step is negative, because more current out of VIN lowers Q0's current, raises V1 and cuts P0's current. The row fe_step_sense holds that sense at every corner, and fe_step_ratio holds the ratio at tt between 0.8 and 1.25, which a factor of 2 in the gain chain or an exchanged sense would leave. The hand figure leaves out the settling of VIN after each state change and P0's output resistance in parallel with R2, so the simulated step falls 9 to 12 % short of it. A sample keeps 0.8 to 1.7 % of the previous symbol's step (carry_over, section 13.2), and the order of the states cancels that share out of mu1 - mu0.

The input pole of the sensor model, 1 / (2 pi (133 kOhm || 1 MOhm) 2 pF), is 677.9 kHz, beside the figure of about 600 kHz of "A SiGe BiCMOS amplifier for spin-qubits low-frequency readout" (section 3.3.3), which is a comparison only. With Q0's r_pi in parallel it is 690.9, 698.0 and 685.6 kHz at tt, slow and fast on the sized front end (the study "Input pole" holds the figures of the front end as first built). These figures take the 2 pF alone. Q0's base capacitance and its collector-base capacitance, which the first stage's gain multiplies, put the pole of the tile lower.

### 12.2 Planted fault

ring_gap is a patch in tests/faults/ that stops the left side bar of every Q0 device's guard ring 0.6 um short of its top bar, on Activ and on Metal1. The gap is wider than the spacing rules, and the ring's other three sides still join both ends of the bar, so signoff's DRC and LVS pass on the patched copy (`signoff run --only drc,lvs` on such a copy passed both). The ring check fails it, because each of Q0's devices then lies outside every ring's hole. signoff runs it as a [[fault]] whose command is the ring check on frontend.

## 13 Readout tile

readout_tile is the finished layout of the two blocks. bias_dac sits at the left and frontend 2 um to its right, both inside a 4 um Metal1 ring on VSS that keeps 1 um from them. The DAC's IOUT joins the front end's IBIAS on a Metal4 strap in a channel above both blocks, and VDD and VSS are joined on straps of their own beside it. The VSS strap also reaches both sides of the ring through via stacks. Every other block port rises on Metal5 to the tile's top edge, where the ports are Metal5 pins, and each supply leaves the tile once, from the DAC's pin.

The ports are listed below.

| port   | direction | function                                                      |
|--------|-----------|---------------------------------------------------------------|
| VDD    | supply    | both blocks                                                   |
| VSS    | supply    | both blocks and the tile's ring                               |
| IREF   | input     | the DAC's reference current (640 nA in the testbenches)       |
| D0..D6 | input     | the DAC's code, D0 the LSB                                    |
| VIN    | inout     | sensor node                                                   |
| RST    | input     | reset, active high                                            |
| VRST   | input     | reset level of VOUT, from a low-impedance source (section 12) |
| VOUT   | output    | integrator output                                             |

The floorplan is drawn from the blocks' own sizes, as listed below. The tile's area is readout_tile.area_um2 from signoff's LVS.

| part                                  | size (um)       | area (um2) | share of the tile |
|---------------------------------------|-----------------|------------|-------------------|
| bias_dac                              | 178.62 x 159.92 | 28565      | 43.0 %            |
| frontend                              | 194.39 x 158.20 | 30752      | 46.2 %            |
| ring, strap channel and gaps          |                 | 7182       | 10.8 %            |
| readout_tile                          | 385.01 x 172.72 | 66499      | 100 %             |

The tile is the finished layout, so signoff holds it to the kit's density rules as well (density = true), and it takes its fill from the kit's own filler script, libs.tech/klayout/tech/scripts/filler.py, which `make` calls as the kit ships it. That script fills only the hole of a seal ring on EdgeSeal, which a tile does not have, so `goose_bias/fill.py` draws a frame on EdgeSeal around the tile for the filler's run and takes it away after. The build fails when the filler leaves a fill layer empty or places fill outside the tile. The fill alone left Metal1 at 33 % of the tile as first built against the 35 % of rule M1.j, and the ring lifts it to 37.3 % in the sized tile. A count of the sized tile's filled GDS with klayout.db (drawn and fill shapes merged, over the bounding box, on 2026-12-21) gave the global densities below, in percent, against the kit's minimum.

| layer     | Activ | GatPoly | Metal1 | Metal2 | Metal3 | Metal4 | Metal5 | TopMetal1 | TopMetal2 |
|-----------|-------|---------|--------|--------|--------|--------|--------|-----------|-----------|
| density   | 35.8  | 23.3    | 37.3   | 37.6   | 40.2   | 37.9   | 43.6   | 46.2      | 44.0      |
| minimum   | 35    | 15      | 35     | 35     | 35     | 35     | 35     | 25        | 25        |

The fill is floating, so the own checks read past the filler's layers (purpose 22). Magic assigns the area of some Activ fill to the source of a rail-tied dummy in the extracted netlist (an sg13_lv_nmos dummy on VSS with 8743 um2 of source area), which adds no current or charge, because all four terminals of that dummy sit on one rail.

### 13.1 Figures

The figures below come from the project's tile testbenches on the extracted tile, in the CI run of commit 5d0d5d4 of section 2.1, which printed the same figures as a `signoff run signoff/readout.toml` of that tree outside CI to the last digit. Every tile testbench runs on the extracted netlist with its parallel devices merged (goose_bias/analysis/merge.py). MOS fingers of one model whose four nets, W, L and shared-source choice (as = 0) agree become one instance with m equal to their count, with their junction areas and perimeters averaged, and a device whose terminals all sit on one net is dropped. The extracted tile's 524 transistors become 45 instances, and 48 rail-tied transistors are dropped. The npn13G2 fingers and the antenna diodes stay apart, because ngspice adds its gmin once to an instance whatever its m: in a probe outside CI at tt and code 77 (a script that was not kept), Q0's eight fingers merged into one moved Q0's current by 0.027 %. A mismatch sample never merges, because each finger carries its own mismatch. `tests/test_merge.py` holds the op currents of Q0, Qd, P0, the PMOS mirror and VDD merged and unmerged within 0.01 % at tt (they differ by at most 1.6e-4 %) and the noise density at VOUT at 10 kHz within 0.5 % (5.3e-6 %). Every transient of the tile runs with ngspice's KLU solver, about three times faster than the default one on the extracted tile (5 symbols at tt in 1.07 s against 3.04 s, in a probe outside CI on one core, with other simulations running on the machine), and a net that only resistor segments touch takes no nodeset, because KLU holds no matrix element for such a net in the schematic tile and a nodeset there voids the run.

Every testbench needs the calibrated DAC code of its corner. With reset open, the code sources of D0 to D6 at 0 V or VDD, IREF at 640 nA from VDD and the sensor's 1 nA DC current in place with its far end open, a bisection over the code from 1 to 127 brings Q0's collector current nearest the corner's target in params/readout_tile.py. Each code is its own operating point, started from the node voltages of the nearest code already run, and code 127 from those of code 126. Codes 1, 126 and 127 are run first, and a target outside the currents at codes 1 and 127 stops the bench with an error that names the corner and both currents. Seven bisection steps then close the bracket. The targets are the Q0 currents that the front end's sizing found at code 77 on the schematic tile.

The calibration runs once for each set of its inputs (goose_bias/analysis/calibration.py). The first testbench that needs it at a corner bisects under a lock and writes the code, the node voltages and the printed values of every code it ran to build/calibration/, in a file named by a SHA-256 of every input of the search: the netlist's and the header's cards (comments left out, and .param lines that nothing reads), every file they load, the Q0 target, IREF, the sensor's DC current and model, the bracket, the corner's supply and temperature, and the source of the calibration code. The result, or the holder's error (a target past the reach, say), is written under a temporary name and renamed, and every other testbench at that corner waits on the lock and reads it, or reports the holder's error as its own. A changed input gives another file, so a target just past the reach is never answered with the code of one inside it, and a truncated or garbled file fails with its name. A signoff run therefore makes three calibrations, one a corner, where it made 16. The calibration is listed below. It equals the one of the CI run of commit c12430c, where each testbench calibrated on its own on the unmerged tile, to the printed digit.

| corner | code | Q0 (uA) | target (uA) | error (%) | one code (%) | IBIAS pin (mV) | DAC current (nA) | Q0 at code 1 (uA) | Q0 at code 127 (uA) |
|--------|------|---------|-------------|-----------|--------------|----------------|------------------|-------------------|---------------------|
| tt     | 77   | 2.751   | 2.752       | -0.02     | 1.20         | 728            | 845.4            | 0.040             | 4.188               |
| slow   | 77   | 2.434   | 2.435       | -0.03     | 1.14         | 558            | 850.8            | 0.038             | 3.548               |
| fast   | 77   | 3.043   | 3.043       | -0.01     | 1.23         | 898            | 858.2            | 0.061             | 4.775               |

The project's row tile_calibration_error holds the error within 1 %, against 1.1 to 1.2 % for one code, and tile_ibias_level holds the IBIAS pin at or above 300 mV, the floor of the DAC's compliance span. At fast the pin sits at 898 mV, inside that span (1.0 V at the top).

power runs ten 10 us symbols at the calibrated code, with RST high for the first 200 ns of each symbol and the sensor stepping between its states, and averages the power of every source over the last eight. IREF counts as its current at VDD. A source that takes in power on average counts as zero, so that the total is never read low: VRST sinks P0's current during reset. The hand sum is VDD times the budget's branch currents (Q0, Qd, the mirror's input, P0 and IREF) at the calibrated operating point, and the project's row tile_power_hand holds the ratio within 0.8 to 1.25, which a factor of 2 would leave. reset_swing holds the sensor in one state for four symbols and prints the larger peak-to-peak swing at VIN over the third and the fourth, after two symbols that settle from the operating point, and psrr prints the ratio of the gains from VIN and from VDD to VOUT at 10 kHz from AC runs with reset open. The power at tt is listed below.

| figure               | tt    |
|----------------------|-------|
| power (uW)           | 7.104 |
| VDD (uW)             | 6.335 |
| IREF (uW)            | 0.768 |
| VRST (uW)            | -0.082, counted as 0 |
| RST and D0 to D6 (uW)| 0.001 |
| hand sum (uW)        | 6.962 |
| power over hand sum  | 1.020 |

The power testbench runs at tt alone, where the specification's power row applies. The reset swing and the PSRR are listed below for every corner.

| corner | reset swing (mV) | gain from VIN (V/V) | gain from VDD (V/V) | PSRR (dB) |
|--------|------------------|---------------------|---------------------|-----------|
| tt     | 0.742            | 77.84               | 0.0462              | 64.5      |
| slow   | 0.680            | 79.22               | 0.0703              | 61.0      |
| fast   | 0.823            | 60.65               | 0.0321              | 65.5      |

The specification's power row (at most 10 uW at tt) and its stretch rows reset_swing (at most 1 mV) and psrr (at least 40 dB) are met at every corner where they apply. The reset swing rose from 0.02 to 0.03 mV in the tile as first built to 0.68 to 0.82 mV with the sizing, which made C1 20 times smaller and P0 9.6 times larger.

The merge, KLU and the shared calibration leave the other testbenches' figures as they were. The figures of the CI runs of commits c12430c (each testbench on the unmerged tile, calibrating on its own) and 5d0d5d4 of section 2.1 are listed below.

| figure                      | corner | before   | after    |
|-----------------------------|--------|----------|----------|
| tile_calibration error (%)  | slow   | -0.02675 | -0.02669 |
| power (uW)                  | tt     | 7.1037   | 7.1037   |
| power over hand sum         | tt     | 1.02036  | 1.02036  |
| reset swing (mV)            | fast   | 0.823061 | 0.82306  |
| PSRR (dB)                   | slow   | 61.0379  | 61.0378  |
| carry_pct (%)               | tt     | 1.23561  | 1.23369  |
| carry_pct (%)               | slow   | 1.68707  | 1.68175  |
| carry_pct (%)               | fast   | 0.81324  | 0.81324  |

### 13.2 Noise and SNR

The snr testbench (benches/snr.py, goose_bias/analysis/injection.py) gives the specification's figure snr.snr_db at 100 kHz (row snr_100k) and at 1 MHz (stretch row snr_1m), and the windowed .noise figures of the project's rows snr_window_100k and fe_bias_share. It runs at each corner and rate as follows.

1. The shared calibration gives the code and the node voltages.
2. A noise-free transient of 11 symbols (20 ns steps) gives the step and VOUT's own response to a current step from the end of reset to the sample (the window). The sensor steps 50 ns into each symbol, after reset's rising edge.
3. An op, AC and `.noise` run at VOUT, with reset open and VOUT held where the samples lie by a noiseless DC current, gives every element's output density and VOUT's impedance. Every element goes to one group by where its noise enters: the VIN group (Rb, Q0 and the sensor's shot noise), the bias group (the DAC, the front end's PMOS mirror and Qd), the second stage (R1, P0, Rs2 and R2) and the reset group (the reset gate and its inverter). Each group enters VOUT as a stationary current weighted by the window, kT/C of the reset is added, and snr_window_db is the squared half-step over that variance, with the band from 1/(N T) of the histogram (100 Hz for 1000 symbols at 100 kHz) to 100 MHz. The method is that of the study "Front end noise".
4. Each injected group becomes trrandom sources at its node, the VIN and bias groups as currents into VIN and the second stage as a current into VOUT. Every source is a Gaussian trrandom voltage (TD = 0) into a 1 nS G element, sized so that the group's density at its node equals its `.noise` density at a tenth of the symbol rate. The bias group's white part falls behind the mirror's gate filter, so it is a white floor and one source through an RC, fitted to its density. A group whose flicker noise makes 1 % or more of the sampled variance carries it as one RC source a decade from 1/(N T) up, fitted to its flicker density (the worst point of the fit is 5 to 6 % off), and a smaller share is left out and counted below. The reset group is not injected.
5. The trrandom step is the longest that divides the symbol and stays at or below 0.046 of the shorter of R2 C2 (from the op's R2 and VOUT's capacitance) and the window, which keeps the sampled loss of the hold under 2 %. The symbols start at an offset against the steps that keeps every corner of the reset and state sources at least 5 % of a step away from them (15.5 % at both rates).
6. The sensor steps through 1000 symbols of a fixed-seed pseudo-random sequence (509 of state 0 and 491 of state 1) after two symbols that settle the run, and VOUT is read 60 ns before each reset.
7. mu0, mu1 and the pooled sigma come from the two histograms. snr_db is the squared half-step over the histogram's variance, scaled by the `.noise` variance that the sources stand for over the variance that their held sequences give (the hold loss and the fit's shape), with the variance that no source carries added (flicker under its share, the reset group, unassigned elements and kT/C). snr_se_db is 4.34 sqrt(4 (1/N0 + 1/N1) / d^2 + 2 / (N0 + N1 - 2)) for d = (mu1 - mu0) / sigma, and ber is Q(sqrt(SNR)).

The testbench checks itself on the extracted tile, where no static test reaches, and fails when a device that can make noise is in no group or in two, when the elements in no group make over 1 % of the windowed variance, when a group's density from the deck's own source lines misses its `.noise` density by over 1 % at the sizing frequency, when the trrandom step breaks the rule of step 5, when a sample lies outside the run, when the histogram SNR lies more than three standard errors plus 0.3 dB from snr_window_db over its own band, or when it exceeds the matched-filter bound snr_mf_db over the same band by more than three standard errors.

Two faults of ngspice 45 shape the sources. A trrandom current source steps only where a time point lands on its own grid, and once one of its steps met a corner of another source it held its value for the rest of the run: with a step that divides the symbol, a lone source into VOUT moved every sample by a constant 188.5 uV after the first symbol. Voltage sources step at the running sum of their steps instead, and current and voltage sources in one deck then stepped a few ulps apart and stalled the time step. Every source is therefore a voltage source, and the offset of step 5 keeps the other sources' corners off the steps.

The figures of the CI run of commit 5d0d5d4 are listed below, at each corner and rate, with the windowed `.noise` figure over the histogram's own band (1/(N T): 100 Hz at 100 kHz, 1 kHz at 1 MHz), the matched filter over the same band, the hold loss taken off snr_db and the trrandom step.

| corner | rate    | snr_db (dB) | SE (dB) | window (dB) | apart (dB) | matched filter (dB) | hold loss (dB) | step (ns) |
|--------|---------|-------------|---------|-------------|------------|---------------------|----------------|-----------|
| tt     | 100 kHz | 11.741      | 0.207   | 11.643      | +0.098     | 12.047              | 0.026          | 434.8     |
| slow   | 100 kHz | 11.774      | 0.207   | 11.687      | +0.087     | 12.001              | 0.021          | 434.8     |
| fast   | 100 kHz | 10.906      | 0.209   | 11.273      | -0.366     | 11.864              | 0.028          | 312.5     |
| tt     | 1 MHz   | -0.833      | 0.344   | -0.610      | -0.223     | 1.646               | 0.010          | 32.3      |
| slow   | 1 MHz   | -1.342      | 0.357   | -0.741      | -0.601     | 1.592               | 0.007          | 32.3      |
| fast   | 1 MHz   | -0.713      | 0.340   | -0.106      | -0.606     | 1.488               | 0.046          | 32.3      |

The specification's row snr_100k (at least 10 dB) is met at every corner, with 0.91 dB to spare at fast, and at every corner and rate the histogram lies within three standard errors plus 0.3 dB of the windowed `.noise` figure over the same band, which is the second method that each histogram figure is held against. The windowed figure over 100 Hz and from 1 Hz, the group densities at VIN, the group and part shares, the flicker share and the decades of the variance are printed beside. The project's rows at 100 kHz are listed below with the carry-over.

| corner | snr_window_db | from 1 Hz (dB) | bias share (%) | flicker share (%) | carry_pct (%) |
|--------|---------------|----------------|----------------|-------------------|---------------|
| tt     | 11.64         | 11.46          | 5.50           | 5.5               | 1.23          |
| slow   | 11.69         | 11.46          | 4.56           | 7.1               | 1.68          |
| fast   | 11.27         | 11.11          | 6.17           | 4.9               | 0.81          |

The rows snr_window_100k (at least 10 dB), fe_bias_share (at most 8 %) and fe_carry_over (within 2 %) are met at every corner. The windowed figures lie 0.02 dB under those of the snr_noise testbench that the snr testbench replaces (11.66, 11.71 and 11.29 dB), because the sensor now steps 50 ns later within reset, which makes the step 0.2 % smaller.

At 1 MHz the histogram gives -0.83, -1.34 and -0.71 dB against a windowed figure of -0.61, -0.74 and -0.11 dB and a matched filter of 1.5 to 1.6 dB, while Rb alone allows 4.2 to 5.0 dB. The stretch row snr_1m (10 dB at 1 MHz) is therefore out of reach with a 1 MOhm Rb at 27 C, and it stands unmet in signoff/pending with these figures.

The bench's hold loss is held against the closed form of the study "Second-review studies: trrandom hold loss and filtered reference noise" for one RC in `tests/test_hold_loss.py` (0.981 at a 434.8 ns step against R2 C2 of 10 us, within 5e-4), and one source's amplitude against sqrt(S / (2 dt)) worked by hand in `tests/test_sources.py`. The static tests of each group's sources against `.noise`, the flicker sources' own run and the long form of 4000 symbols are the next work, and stand in signoff/pending.

carry_over fits each sample of an 18-symbol sequence to the present and the previous state, as the study "Front end noise" describes.

## 14 Repository

| path                 | contents                                                                                   |
|----------------------|--------------------------------------------------------------------------------------------|
| goose_bias/          | kit layer, drawing, primitives, views, the build step and the tile's fill frame            |
| goose_bias/blocks/   | bias_dac, frontend and readout_tile, and the blocks' shared netlists and routing           |
| goose_bias/checks/   | the project's own checks: kit LVS, antenna, interleave, rings, wells, dummies              |
| goose_bias/analysis/ | figures computed from simulator output                                                     |
| goose_bias/sizing/   | SciPy sizing over batch ngspice runs                                                       |
| params/              | one parameter module for each cell                                                         |
| params/sizing/       | sizes written by the sizing, read by the parameter modules                                 |
| signoff/             | configuration, locked limits and the pending list                                          |
| lef/, pins/          | committed LEF and pin lists                                                                |
| benches/             | signoff benches and their Python commands, and the studies                                 |
| doc/                 | design review and study reports                                                            |
| tests/               | pytest; cases/ for own inputs, fixtures/ for outside files, faults/ for the planted faults |
