# ============================================================================
# test_device_array.py: device array parameters, placement and netlists
# ============================================================================

import os

import pytest

from goose_bias import cells
from goose_bias.primitives import device_array
from goose_bias.primitives.device_array import DeviceArray, Group

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

GROUP = dict(name="A", fingers=2, width_um=1.0, length_um=1.0, gate="G", source="VSS", drain="OUT")


def group(**changes):
    return Group(**{**GROUP, **changes})


def array(groups=None, **changes):
    if groups is None:
        groups = (group(),)
    return DeviceArray(**{"name": "array_test", "groups": groups, **changes})


def refusal(make):
    with pytest.raises(ValueError) as error:
        make()
    return str(error.value)


# ----------------------------------------------------------------------------
# Limits, each just inside and just past
# ----------------------------------------------------------------------------

INSIDE = [
    dict(width_um=0.3), dict(width_um=10.0), dict(length_um=0.13), dict(length_um=10.0), dict(fingers=1),
    dict(fingers=256), dict(gate="G" + "x" * 31), dict(width_um=7.385, length_um=6.665),
]

OUTSIDE = [
    (dict(width_um=0.295),          "groups.A.width_um",  "0.3 um from which"),
    (dict(width_um=10.005),         "groups.A.width_um",  "0.15 to 10.0"),
    (dict(length_um=0.125),         "groups.A.length_um", "0.13 to 10.0"),
    (dict(length_um=10.005),        "groups.A.length_um", "0.13 to 10.0"),
    (dict(length_um=1.002),         "groups.A.length_um", "grid"),
    (dict(fingers=0),               "groups.A.fingers",   "1 to 256"),
    (dict(fingers=257),             "groups.A.fingers",   "1 to 256"),
    (dict(fingers=2.0),             "groups.A.fingers",   "whole number"),
    (dict(gate="G" + "x" * 32),     "groups.A.gate",      "no legal port name"),
    (dict(gate="1G"),               "groups.A.gate",      "no legal port name"),
    (dict(source="V-S"),            "groups.A.source",    "no legal port name"),
    (dict(drain=""),                "groups.A.drain",     "no legal port name"),
    (dict(drain="VSS"),             "groups.A.drain",     "also the source"),
    (dict(name="A B"),              "groups: name",       "a letter followed"),
    (dict(device="npn"),            "groups.A.device",    "nmos, pmos"),
    (dict(role="buffer"),           "groups.A.role",      "analog, switch"),
    (dict(gate="D0"),               "groups.A.role",      "digital port"),
    (dict(gate="RST"),              "groups.A.role",      "digital port"),
]


@pytest.mark.parametrize("changes", INSIDE)
def test_inside_limits(changes):
    assert array((group(**changes),)).groups[0] == group(**changes)


@pytest.mark.parametrize("changes, field, limit", OUTSIDE)
def test_outside_limits(changes, field, limit):
    message = refusal(lambda: array((group(**changes),)))
    assert message.startswith(field) and limit in message


ARRAYS = [
    (dict(groups=(group(), group(drain="X"))),                                  "groups: the name 'A' is used twice"),
    (dict(groups=(group(), group(name="B", gate="D1", role="switch"))),       "analog group 'A' and switch group 'B'"),
    (dict(groups=(group(name="B", gate="D1", role="switch"), group())),       "analog group 'A' and switch group 'B'"),
    (dict(groups=(group(), group(name="B"))),                                 "'A' and 'B' join the same gate"),
    (dict(groups=(group(), group(name="B", source="OUT", drain="VSS"))),      "'A' and 'B' join the same gate"),
    (dict(kit="nokit"),                                                         "kit: 'nokit'"),
    (dict(groups=()),                                                           "groups: give a tuple"),
    (dict(groups=[group()]),                                                    "groups: give a tuple"),
    (dict(rows=2),                                                              "rows: 2 must be odd"),
    (dict(rows=3),                                                              "rows: 3 rows exceed the 2 nmos"),
    (dict(placement="random"),                                                  "placement: 'random'"),
    (dict(placement="interleaved", groups=(group(), group(name="B", drain="Y", width_um=2.0))), "share one W and L"),
    (dict(placement="interleaved", groups=(group(fingers=1), group(name="B", drain="Y", fingers=3))),
     "odd finger counts"),
    (dict(internal=("X",)),                                                     "internal: 'X' is no net"),
    (dict(internal=("OUT",)),                                                   "reaches only one terminal"),
    (dict(internal=["OUT"]),                                                    "internal: give a tuple"),
    (dict(groups=(group(), group(name="B", drain="Y")), internal=("G",)),      "internal: 'G' reaches gates alone"),
    (dict(diodes=("VSS",)),                                                     "diodes: 'VSS' is no signal port"),
    (dict(diodes=("X",)),                                                       "diodes: 'X' is no signal port"),
    (dict(diodes=("OUT", "OUT")),                                               "diodes: a net is named twice"),
    (dict(diodes=["OUT"]),                                                      "diodes: give a tuple"),
]


@pytest.mark.parametrize("changes, message", ARRAYS)
def test_refused_arrays(changes, message):
    assert message in refusal(lambda: array(**changes))


def test_groups_on_the_same_nets_of_two_device_kinds_are_taken():
    assert array((group(), group(name="B", device="pmos"))).devices == ["nmos", "pmos"]


def test_internal_net_on_a_gate_and_a_drain_is_taken():
    params = array((group(), group(name="B", gate="OUT", drain="Y")), internal=("OUT",))
    assert params.ports == ["G", "Y", "VSS"]


def test_internal_net_on_two_gates_alone_is_refused():
    message = refusal(lambda: array((group(), group(name="B", drain="Y")), internal=("G",)))
    assert message == ("internal: 'G' reaches gates alone, which would float inside the array, "
                       "so it must leave the array")


def test_every_refusal_names_its_field():
    for changes, field, _ in OUTSIDE:
        assert refusal(lambda: array((group(**changes),))).split(":")[0].startswith(field.split(":")[0])


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def names(row):
    return "".join(finger.group.name if finger.group else "-" for finger in row)


def test_pair_is_abba():
    params = array((group(fingers=2), group(name="B", fingers=2, drain="Y")), placement="interleaved")
    assert [names(row) for row in device_array.rows_of(params, "nmos")] == ["-ABBA-"]


def test_odd_group_takes_the_centre():
    params = array((group(fingers=4), group(name="B", fingers=3, drain="Y")), placement="interleaved")
    assert [names(row) for row in device_array.rows_of(params, "nmos")] == ["-ABABABA-"]


@pytest.mark.parametrize("counts", [(4, 4), (6, 2), (2, 6), (8, 5)])
def test_interleaved_rows_are_point_symmetric(counts):
    params = array((group(fingers=counts[0]), group(name="B", fingers=counts[1], drain="Y")), rows=3,
                   placement="interleaved")
    rows = [names(row) for row in device_array.rows_of(params, "nmos")]
    assert len({len(row) for row in rows}) == 1
    assert rows == ["".join(reversed(row)) for row in reversed(rows)]
    for name in "AB":
        cells_of = [(index, column) for index, row in enumerate(rows) for column, item in enumerate(row)
                    if item == name]
        assert sum(row for row, _ in cells_of) / len(cells_of) == pytest.approx(1.0)
        assert sum(column for _, column in cells_of) / len(cells_of) == pytest.approx((len(rows[0]) - 1) / 2)


def test_grouped_rows_keep_order_and_end_in_dummies():
    params = array((group(fingers=3), group(name="B", fingers=2, drain="Y")), rows=3)
    rows = [names(row) for row in device_array.rows_of(params, "nmos")]
    assert rows == ["-AA-", "-BA-", "-B-"]
    assert device_array.dummy_count(params) == 6


@pytest.mark.parametrize("fingers, rows, counts", [
    (4, 3, [2, 1, 1]), (6, 5, [2, 1, 1, 1, 1]), (7, 5, [2, 2, 1, 1, 1]), (8, 5, [2, 2, 2, 1, 1])])
def test_grouped_fingers_spread_over_every_row(fingers, rows, counts):
    params = array((group(fingers=fingers),), rows=rows)
    placed = [sum(finger.group is not None for finger in row) for row in device_array.rows_of(params, "nmos")]
    assert placed == counts


def test_full_rows_keep_a_short_last_row():
    params = array((group(fingers=7),), rows=3)
    placed = [sum(finger.group is not None for finger in row) for row in device_array.rows_of(params, "nmos")]
    assert placed == [3, 3, 1]


def test_spread_rows_build(tmp_path):
    import klayout.db as db

    from test_build import CASES, run_build

    cases = {"spread_4_in_3": [2, 1, 1], "spread_6_in_5": [2, 1, 1, 1, 1], "spread_7_in_5": [2, 2, 1, 1, 1],
             "spread_8_in_5": [2, 2, 2, 1, 1]}
    result = run_build([os.path.join(CASES, f"{name}.py") for name in cases], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    for name, counts in cases.items():
        layout = db.Layout()
        layout.read(str(tmp_path / name / f"{name}.gds"))
        heights = [round(instance.dtrans.disp.y, 3) for instance in layout.top_cell().each_inst()
                   if layout.cell(instance.cell_index).name.startswith("nmos")]
        # each row ends in a dummy at both sides
        assert [heights.count(height) - 2 for height in sorted(set(heights))] == counts, name


def test_row_end_dummies_take_their_neighbours_size():
    params = array((group(fingers=1, width_um=0.5), group(name="B", fingers=1, drain="Y", width_um=4.0)))
    row = device_array.rows_of(params, "nmos")[0]
    assert [(finger.group, finger.width_um) for finger in (row[0], row[-1])] == [(None, 0.5), (None, 4.0)]


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_schematic_lists_each_group_once_with_its_fingers():
    params = cells.load(os.path.join(ROOT, "params", "devices_dac_switches.py"))
    lines = device_array.schematic(params).splitlines()
    assert lines[1] == "XSW0 IOUT D0 C0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1"
    assert lines[7] == "XSW6 IOUT D6 C6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=64"
    assert lines[8] == "XANT_D0 VSS D0 dantenna w=0.78u l=0.78u"
    assert len(lines) == 16


def test_antenna_diode_reaches_the_kit_deck_as_a_diode():
    params = array(diodes=("G",))
    assert "DANT_G sub G dantenna A=0.6084p P=3.12u" in device_array.cdl(params)
    internal = array(groups=(group(), group(name="B", gate="OUT", drain="Y")), internal=("OUT",))
    assert refusal(lambda: DeviceArray(**{**internal.__dict__, "diodes": ("OUT",)})).startswith("diodes: 'OUT'")


@pytest.mark.parametrize("centres, rows", [
    ([0.0, 0.7, 1.4, 3.0], [0, 1, 0, 0]),
    ([3.0, 1.4, 0.7, 0.0], [0, 0, 1, 0]),
    ([0.0, 1.2, 2.4], [0, 0, 0]),
    ([0.0, 1.195], [0, 1]),
])
def test_diodes_closer_than_a_pitch_take_another_row(centres, rows):
    found = device_array._diode_rows(centres)
    assert found == rows
    for first, (centre, row) in enumerate(zip(centres, found)):
        for other, other_row in zip(centres[first + 1:], found[first + 1:]):
            assert row != other_row or abs(centre - other) >= device_array.DIODE_PITCH - 1e-6


def test_switch_array_places_one_diode_a_code_input():
    import klayout.db as db

    layout = db.Layout()
    layout.read(os.path.join(ROOT, "build", "devices_dac_switches", "devices_dac_switches.gds"))
    top = layout.top_cell()
    names = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert names.count("dantenna") == 7


def test_pmos_bulk_is_vdd_and_internal_nets_stay_inside():
    params = cells.load(os.path.join(ROOT, "params", "devices_dac_replica.py"))
    assert params.ports == ["VCAS", "IREF", "VT", "VSS"]
    assert set(params.internal) & set(params.ports) == set()
    turnaround = cells.load(os.path.join(ROOT, "params", "devices_dac_turnaround.py"))
    group = turnaround.groups[0]
    assert device_array.schematic(turnaround).splitlines()[1] == \
        f"XTIN VT VT VDD VDD sg13_lv_pmos w={group.width_um:g}u l={group.length_um:g}u ng=1 m={group.fingers}"


def test_inverter_holds_both_kinds():
    params = cells.load(os.path.join(ROOT, "params", "devices_fe_inverter.py"))
    assert params.devices == ["nmos", "pmos"]
    assert params.ports == ["RST", "RSTB", "VDD", "VSS"]
    cdl = device_array.cdl(params)
    assert "MDUMMY0 VSS VSS VSS sub sg13_lv_nmos W=1.5u L=0.13u M=2" in cdl
    assert "MDUMMY1 VDD VDD VDD well sg13_lv_pmos W=3u L=0.13u M=2" in cdl
    assert "RRAIL1 VDD well ntap1" in cdl
