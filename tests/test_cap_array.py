# ============================================================================
# test_cap_array.py: cap array limits, values, netlists and centroid
# ============================================================================

import os

import pytest

from goose_bias import cells, kit
from goose_bias.primitives import cap_array
from goose_bias.primitives.cap_array import CapArray, Group
from test_build import run_build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "cap_array")

BASE = dict(name="cap_test", side_um=10.0, rows=2, columns=2)
PAIR = (Group("A", units=2, top="TA"), Group("B", units=2, top="TB"))


def single(units=4, **changes):
    return CapArray(**{**BASE, "groups": (Group("C", units=units, top="TOP"),), **changes})


def pair(groups=PAIR, **changes):
    return CapArray(**{**BASE, "groups": groups, **changes})


def refusal(make):
    with pytest.raises(ValueError) as error:
        make()
    return str(error.value)


def load(name):
    return cells.load(os.path.join(ROOT, "params", f"{name}.py"))


# ----------------------------------------------------------------------------
# Limits, each just inside and just past
# ----------------------------------------------------------------------------

INSIDE = [
    lambda: single(side_um=1.145),
    lambda: single(side_um=72.975),
    lambda: single(side_um=7.385),
    lambda: single(units=16, rows=16, columns=1),
    lambda: single(units=16, rows=1, columns=16),
    lambda: single(units=1, rows=1, columns=1),
    lambda: single(bottom="B" + "x" * 31),
    lambda: pair(dummy_ring=True),
    lambda: pair(dummy_ring=True, bottom="VDD"),
    lambda: pair(groups=(Group("A", 8, "TA"), Group("B", 1, "TB")), rows=3, columns=3),
    lambda: pair(groups=(Group("A", 2, "TA"), Group("B", 1, "TB")), rows=1, columns=3),
    lambda: pair(groups=(Group("A", 6, "TA"), Group("B", 2, "TB")), rows=2, columns=4),
    lambda: single(units=256, rows=16, columns=16, side_um=26.13),
    lambda: pair(groups=(Group("A", 98, "TA"), Group("B", 98, "TB")), rows=14, columns=14, side_um=26.135),
]

OUTSIDE = [
    (lambda: single(side_um=1.14),                 "side_um",            "below 1.145 um"),
    (lambda: single(side_um=72.98),                "side_um",            "above the kit's 8 pF (at most 72.975 um)"),
    (lambda: single(side_um=7.382),                "side_um",            "off the 0.005 um grid"),
    (lambda: single(side_um="10u"),                "side_um",            "no length"),
    (lambda: single(units=0, rows=0),              "rows",               "from 1 to 16"),
    (lambda: single(units=17, rows=17, columns=1), "rows",               "from 1 to 16"),
    (lambda: single(units=17, rows=1, columns=17), "columns",            "from 1 to 16"),
    (lambda: single(rows=2.0),                     "rows",               "whole number"),
    (lambda: single(units=3),                      "groups",             "3 units do not fill the 2 x 2 array of 4"),
    (lambda: single(units=5),                      "groups",             "5 units do not fill the 2 x 2 array of 4"),
    (lambda: single(units=0),                      "groups.C.units",     "at least 1"),
    (lambda: single(kit="nokit"),                  "kit",                "'nokit' is not a kit"),
    (lambda: single(bottom="V-S"),             "bottom",         "no legal port name"),
    (lambda: single(bottom="B" + "x" * 32),    "bottom",         "no legal port name"),
    (lambda: single(bottom="TOP"),             "groups.C.top",   "also the bottom net"),
    (lambda: single(bottom="VREF", groups=(Group("C", 4, "VSS"),)), "groups.C.top", "guard ring's net"),
    (lambda: single(groups=(Group("C", 4, "1TOP"),)), "groups.C.top", "no legal port name"),
    (lambda: single(groups=(Group("C D", 4, "TOP"),)), "groups",          "must be a letter"),
    (lambda: single(groups=[Group("C", 4, "TOP")]), "groups",            "give a tuple"),
    (lambda: single(groups=()),                    "groups",             "give a tuple"),
    (lambda: single(dummy_ring=True),              "dummy_ring",         "only a ratioed array"),
    (lambda: pair(dummy_ring=1),                   "dummy_ring",         "True or False"),
    (lambda: pair(dummy_ring=True, bottom="VREF"), "dummy_ring",     "must be a supply"),
    (lambda: pair(groups=(Group("A", 2, "TA"), Group("A", 2, "TB"))), "groups", "'A' is used twice"),
    (lambda: pair(groups=(Group("A", 2, "TA"), Group("B", 2, "TA"))), "groups.B.top", "top net of group 'A'"),
    (lambda: pair(groups=PAIR + (Group("C", 1, "TC"),), columns=5, rows=1), "groups", "at most 2 fit"),
    (lambda: pair(groups=(Group("A", 3, "TA"), Group("B", 1, "TB"))), "groups",
     "every group's count even, except one group that takes the centre unit when rows and columns are both odd"),
    (lambda: pair(groups=(Group("A", 3, "TA"), Group("B", 3, "TB")), rows=2, columns=3), "groups",
     "A (3) and B (3) have odd unit counts"),
    (lambda: single(units=256, rows=16, columns=16, side_um=26.135), "side_um",
     "174858 um2 of MIM in 256 units of 26.135 um exceeds the kit's MIM.gR total of 174800 um2"),
    (lambda: pair(groups=(Group("A", 98, "TA"), Group("B", 98, "TB")), rows=14, columns=14, side_um=26.135,
                  dummy_ring=True), "side_um", "in 256 units of 26.135 um exceeds the kit's MIM.gR"),
]


@pytest.mark.parametrize("make", INSIDE)
def test_inside_limits(make):
    assert isinstance(make(), CapArray)


@pytest.mark.parametrize("make, field, limit", OUTSIDE)
def test_outside_limits(make, field, limit):
    message = refusal(make)
    assert message.startswith(f"{field}:") or message.startswith(f"{field} ")
    assert limit in message


def test_largest_side_is_the_last_grid_step_under_8_pf():
    assert cap_array.SIDE_MAX_UM == pytest.approx(72.975)
    assert cap_array.unit_ff(72.975) <= 8000.0 < cap_array.unit_ff(72.98)


@pytest.mark.parametrize("case, message", [
    ("cap_missing_groups.py", "cannot be read (TypeError"),
    ("cap_short_fill.py",     "groups: 3 units do not fill"),
])
def test_bad_module_fails(case, message):
    with pytest.raises(cells.ParameterError) as error:
        cells.load(os.path.join(CASES, case))
    assert message in str(error.value)


# ----------------------------------------------------------------------------
# Configurations against the hand value
# ----------------------------------------------------------------------------

# unit = 1.5 fF/um2 * side^2 + 0.04 fF/um * 4 * side
#   40.77 um: 2493.2894 + 6.5232 = 2499.8126 fF
#   10.10 um:  153.0150 + 1.6160 =  154.6310 fF
#   10.00 um:  150.0000 + 1.6000 =  151.6000 fF
HAND = [
    ("cap_10p",   {"C2": (4, 9999.2502)},                      10000.0),
    ("cap_c1",    {"C1": (1, 154.631)},                        None),
    ("cap_ratio", {"CM": (8, 1212.8), "CU": (1, 151.6)},       None),
]


@pytest.mark.parametrize("name, groups, target", HAND)
def test_configuration_matches_the_hand_value(name, groups, target):
    params = load(name)
    assert {group.name: group.units for group in params.groups} == {key: units for key, (units, _) in groups.items()}
    for group in params.groups:
        assert params.value_ff(group) == pytest.approx(groups[group.name][1], abs=1e-3)
    if target is not None:
        total = sum(value for _, value in groups.values())
        assert abs(total - target) / target < 0.02


def test_ratio_is_eight_to_one_with_its_dummy_ring():
    params = load("cap_ratio")
    assert params.dummy_ring
    assert cap_array.dummy_rails(params) == {"VSS": 16}
    assert cap_array.dummy_rails(load("cap_10p")) == {"VSS": 0}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_schematic_puts_the_top_plate_first():
    assert cap_array.schematic(load("cap_10p")) == (
        ".subckt cap_10p VOUT VSS\n"
        "XC2 VOUT VSS cap_cmim w=40.77u l=40.77u m=4\n"
        ".ends cap_10p\n")
    assert cap_array.schematic(load("cap_ratio")).splitlines()[1:3] == [
        "XCM TOPM VSS cap_cmim w=10u l=10u m=8",
        "XCU TOPU VSS cap_cmim w=10u l=10u m=1"]


def test_schematic_leaves_the_dummies_out():
    assert "VSS VSS" not in cap_array.schematic(load("cap_ratio"))


def test_other_bottom_becomes_a_port_before_the_ring():
    params = single(bottom="VREF")
    assert params.ports == ["TOP", "VREF", "VSS"]
    assert cap_array.schematic(params).splitlines()[1] == "XC TOP VREF cap_cmim w=10u l=10u m=4"


@pytest.mark.xfail(strict=True, reason="the kit's LVS deck purges a MIM whose plates share one net from the "
                                       "layout (purge_devices in rfmos_model_mapping.lvs), so a CDL that keeps "
                                       "the dummies does not match; the CDL leaves them out")
def test_cdl_keeps_the_dummies():
    assert "VSS VSS cap_cmim w=10u l=10u m=16" in cap_array.cdl(load("cap_ratio"))


def test_cdl_holds_the_groups_and_the_ring():
    lines = cap_array.cdl(load("cap_ratio")).splitlines()
    assert lines[:3] == [".SUBCKT cap_ratio TOPM TOPU VSS",
                         "CCM TOPM VSS cap_cmim w=10u l=10u m=8",
                         "CCU TOPU VSS cap_cmim w=10u l=10u m=1"]
    assert [line.split()[:4] for line in lines[3:7]] == [[f"RRING{index}", "VSS", "sub", "ptap1"]
                                                         for index in range(4)]
    assert lines[7] == ".ENDS cap_ratio"


# ----------------------------------------------------------------------------
# Common centroid
# ----------------------------------------------------------------------------

def centroids(grid):
    found = {}
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            found.setdefault(name, []).append((row, column))
    return {name: (sum(row for row, _ in spots) / len(spots), sum(column for _, column in spots) / len(spots))
            for name, spots in found.items()}


@pytest.mark.parametrize("shape, counts", [
    ((2, 4), (4, 4)), ((3, 3), (8, 1)), ((3, 3), (4, 5)), ((4, 4), (8, 8)), ((2, 4), (6, 2)),
    ((1, 3), (2, 1)), ((5, 3), (12, 3)), ((4, 6), (20, 4)),
])
def test_groups_share_the_array_centre(shape, counts):
    rows, columns = shape
    groups = (Group("A", counts[0], "TA"), Group("B", counts[1], "TB"))
    grid = cap_array.core(pair(groups=groups, rows=rows, columns=columns))
    found = centroids(grid)
    assert {name: sum(row.count(name) for row in grid) for name in "AB"} == {"A": counts[0], "B": counts[1]}
    for name in "AB":
        assert found[name] == pytest.approx(((rows - 1) / 2, (columns - 1) / 2))


def test_equal_pair_is_a_checkerboard():
    grid = cap_array.core(pair(groups=(Group("A", 8, "TA"), Group("B", 8, "TB")), rows=4, columns=4))
    assert ["".join(row) for row in grid] == ["ABAB", "BABA", "ABAB", "BABA"]


def test_dummy_ring_surrounds_the_core():
    grid = cap_array.placement(load("cap_ratio"))
    assert ["".join(name[1] if name else "-" for name in row) for row in grid] == [
        "-----", "-MMM-", "-MUM-", "-MMM-", "-----"]


def trace_units(path):
    """MIM centres of a built GDS by the top net that Vmim and TopMetal1 lead to; dummies by the plate's net."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5")
    mim, vmim, top_metal, top_via, metal5 = (netlist.make_layer(layout.layer(*kit.LAYERS[name]), name)
                                             for name in names)
    labels = netlist.make_text_layer(layout.layer(kit.LAYERS["TopMetal1"][0], kit.LABEL_PURPOSE), "labels")
    for layer in (mim, vmim, top_metal, top_via, metal5):
        netlist.connect(layer)
    for lower, upper in ((mim, vmim), (vmim, top_metal), (top_metal, top_via), (top_via, metal5)):
        netlist.connect(lower, upper)
    netlist.connect(top_metal, labels)
    netlist.extract_netlist()

    centres = [polygon.bbox().center() for polygon in
               db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["MIM"]))).each()]

    def probe(layer, point):
        return netlist.probe_net(layer, db.DPoint(point.x * layout.dbu, point.y * layout.dbu))

    # every MIM lies over the bottom plate
    plate = probe(metal5, centres[0])
    units = {}
    for centre in centres:
        net = probe(mim, centre)
        name = "dummy" if net.cluster_id == plate.cluster_id else net.expanded_name()
        units.setdefault(name, []).append((centre.x, centre.y))
    return units


@pytest.mark.parametrize("path, counts", [
    (os.path.join(ROOT, "params", "cap_ratio.py"),    {"TOPM": 8, "TOPU": 1, "dummy": 16}),
    (os.path.join(CASES, "cap_checker.py"),           {"TA": 4, "TB": 4}),
])
def test_built_groups_share_the_array_centre(path, counts, tmp_path):
    params = cells.load(path)
    result = run_build([path], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    folder = tmp_path / params.name
    units = trace_units(folder / f"{params.name}.gds")

    assert {name: len(spots) for name, spots in units.items()} == counts
    everything = [spot for spots in units.values() for spot in spots]
    middle = (sum(x for x, _ in everything) / len(everything), sum(y for _, y in everything) / len(everything))
    for spots in units.values():
        centre = (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
        assert centre == pytest.approx(middle, abs=kit.GRID_UM / kit.DBU_UM)

    assert (folder / f"{params.name}.spice").read_text().endswith(cap_array.schematic(params))
    assert (folder / f"{params.name}.cdl").read_text().endswith(cap_array.cdl(params))
    pins = [line.split()[:3] for line in (folder / f"{params.name}.pins").read_text().splitlines()[1:]]
    assert pins == [[group.top, "inout", "TopMetal1"] for group in params.groups] + [["VSS", "supply", "Metal1"]]
