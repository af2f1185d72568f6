# goose-bias

goose-bias is a Python library of layout primitives on IHP SG13G2 and one readout tile built only from it. The primitives are npn13G2 finger arrays, common-centroid sg13_lv mirror arrays, segmented resistor banks, unit cap_cmim arrays, and guard rings with well taps. The tile holds a 7-bit binary bias DAC and an integrating voltage-amplifier front end for spin-qubit charge sensors, laid out whole as one cell.

Every device is an instance of the kit's SG13_dev PCells, made in `klayout -zz`. Placement, straps, vias and rings are drawn with klayout.db. No cell of the kit's libraries is copied.

Every figure is simulated at 27 C with the kit's room-temperature models. No cryogenic models exist for this process, and no cryogenic figure is claimed.

## 1 Set-up

Two commands do all the set-up on a machine that has the tools listed below.

| command     | what it does                                                                  |
|-------------|-------------------------------------------------------------------------------|
| `make`      | builds every cell of params/ into build/CELL/ (GDS, SPICE, LEF, pin list)      |
| `make test` | builds, runs pytest, and runs `signoff run signoff/readout.toml` whole         |

`make views` copies the rebuilt LEF and pin lists into lef/ and pins/, where they are committed and held equal to the rebuilt ones.

The project needs these tools on the path, with the kit in `$PDK_ROOT` (default /opt/pdk):

- KLayout 0.30 with the ihp-sg13g2 PCells and decks;
- `signoff`, the sign-off command, which runs the kit's DRC, Magic and Netgen LVS, extraction and the specification's benches;
- Python 3.11 with numpy, scipy, pytest and the klayout module (`pip install -e ".[test]"`).

SciPy drives the sizing in place of Optuna, because it is smaller and its optimizers take a fixed seed.

## 2 Sign-off

Sign-off is `signoff run signoff/readout.toml`. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints. No release is cut while that list holds a row.

The specification is signoff/readout.limits.toml, an unchanged copy of the locked limits. Its binding rows hold at 27 C after extraction at the tt, slow and fast corners.

## 3 Cells

Each cell is made from one parameter set in params/, a frozen dataclass whose fields carry their unit. A set outside the kit's limits or a rule of its primitive raises ValueError naming the field and the limit. The schematic is written from the parameters alone, never from the drawn geometry.

The cells built now are listed below, with the areas that `signoff run signoff/readout.toml` reported from LVS.

| cell             | primitive    | configuration                                            | area (um2) |
|------------------|--------------|----------------------------------------------------------|------------|
| mirror_n3_r1     | mirror array | 3 bits, 1 row, 2.5/10 um units, 2 reference units        | 880        |
| mirror_n7_r3     | mirror array | 7 bits, 3 rows, 2.5/10 um units, 8 reference units       | 10177      |
| mirror_n7_r5     | mirror array | 7 bits, 5 rows, 2/5 um units, 64 reference units (1:1)   | 9327       |
| mirror_n8_r7     | mirror array | 8 bits, 7 rows, 0.5/2 um units, 6 reference units        | 5838       |
| mirror_n2_max    | mirror array | 2 bits, 1 row, 10/10 um units (PCell maximum)            | 1538       |
| mirror_n3_min    | mirror array | 3 bits, 3 rows, 0.3/0.5 um units (primitive minimum)     | 324        |
| guard_ring_nmos  | guard ring   | ptap ring around one 2/1 um sg13_lv_nmos                 | 36         |
| guard_ring_nwell | guard ring   | ptap ring around a 4/2 um sg13_lv_pmos in a tapped NWell | 89         |
| guard_ring_min   | guard ring   | 0.78 um ring around a 0.3/0.13 um sg13_lv_nmos           | 20         |

The primitives hold two rules of their own beyond the kit's device limits. A unit or guarded device is at least 0.3 um wide, because narrower PCells widen their source and drain around the gate pad. A mirror unit is at least 0.5 um long, so that its gate pad holds a contact.

## 4 Mirror array

The mirror array places sg13_lv_nmos unit fingers along one sequence: half the reference units, the bit slots 1 to 2^N - 1, and the other half of the reference. Bit k holds the slots 2^(N-1-k) + j 2^(N-k), so its fingers are 2^(N-k) slots apart and symmetric about slot 2^(N-1). The sequence is folded in serpentine order into an odd number of rows of an odd number of columns. The fold maps each position onto its point mirror about the array centre, so every bit and the reference keep their centroid on the centre. Where the sequence does not fill the last places, equal numbers of dummies pad both of its ends, and every row ends in a dummy at each side.

Each unit is turned so that its gate runs along the row and is contacted on its own pad, which gives every unit the same pitch. Gates join on the G track, each bit's drains on its own track, and sources on the row's ptap rail. Tracks of all rows meet on Metal3 buses at the right side, where the ports are labelled. Dummies have gate, source and drain on the rail, so LVS drops them. A ptap ring closes the array.

The ports are listed below.

| port      | direction | function                               |
|-----------|-----------|----------------------------------------|
| G         | input     | common gate                            |
| REF       | input     | drains of the reference units          |
| D0 to D(N-1) | output | drains of bit k, 2^k units each       |
| VSS       | supply    | sources, rails, ring and substrate     |

## 5 Repository

| path                 | contents                                                   |
|----------------------|------------------------------------------------------------|
| goose_bias/          | kit layer, drawing, primitives, views and the build step   |
| params/              | one parameter module for each cell                         |
| signoff/             | configuration, locked limits and the pending list          |
| lef/, pins/          | committed LEF and pin lists                                |
| doc/                 | design review and study reports                            |
| tests/               | pytest; cases/ for own inputs, fixtures/ for outside files |
