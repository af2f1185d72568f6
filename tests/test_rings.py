# ============================================================================
# test_rings.py: guard rings and their device classes, built and drawn
# ============================================================================

import os
import sys

import klayout.db as db
import pytest

from goose_bias import cells, kit
from goose_bias.checks import rings
from goose_bias.checks.layout import trace
from goose_bias.blocks import bias_dac, frontend, readout_tile
from goose_bias.primitives import npn_array

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "rings"))

import cases  # noqa: E402

CELLS = sorted(name[:-3] for name in os.listdir(os.path.join(ROOT, "params")) if name.endswith(".py"))


def verdict(path):
    try:
        return rings.check_layout(str(path))
    except rings.RingError as error:
        return error


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------

def ring_count(cell):
    """One ring closes each cell, except the npn array, whose devices each sit in their own, and a
    block, whose parts each keep theirs."""
    return rings_of(cells.load(os.path.join(ROOT, "params", f"{cell}.py")))


def rings_of(params):
    if isinstance(params, npn_array.NpnArray):
        return len(npn_array.sequence(params))
    if isinstance(params, (bias_dac.BiasDac, frontend.Frontend, readout_tile.ReadoutTile)):
        return sum(rings_of(part) for part in params.parts)
    return 1


@pytest.mark.parametrize("cell", CELLS)
def test_every_cell_is_guarded(cell):
    report = rings.check_cell(cell, os.path.join(ROOT, "build"))
    count = ring_count(cell)
    assert report.startswith(f"rings {cell}: {count} ring{'' if count == 1 else 's'}, smallest width ")
    assert report.endswith("each inside a ring of one class")


def test_ring_width_of_the_wide_cell():
    assert "smallest width 1.760 um" in rings.check_cell("guard_ring_wide", os.path.join(ROOT, "build"))


def test_gap_cut_in_a_built_ring_fails(tmp_path):
    layout = db.Layout()
    layout.read(os.path.join(ROOT, "build", "guard_ring_nmos", "guard_ring_nmos.gds"))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)

    # 0.1 um across the left bar, through every layer of the ring
    gap = db.Region(cases.box(-1.0, 2.0, 1.5, 2.1))
    for name in ("Activ", "pSD", "Metal1", "Cont"):
        shapes = top.shapes(layout.layer(*kit.LAYERS[name]))
        kept = db.Region(shapes) - gap
        shapes.clear()
        shapes.insert(kept)
    path = tmp_path / "gap.gds"
    layout.write(str(path))

    error = verdict(path)
    assert isinstance(error, rings.RingError)
    assert "guard_ring_nmos: 0 rings, no width, 1 device" in str(error)
    assert "lies outside every ring's hole" in str(error)


# ----------------------------------------------------------------------------
# Drawn cases
# ----------------------------------------------------------------------------

def test_clean_case_passes(tmp_path):
    report = verdict(cases.guarded("clean").write(tmp_path / "clean.gds"))
    assert report == ("rings clean: 1 ring, smallest width 0.880 um, 1 device (1 analog), "
                      "each inside a ring of one class")


@pytest.mark.parametrize("width, passes", [(0.78, True), (0.775, False)])
def test_ring_width_limit(tmp_path, width, passes):
    result = verdict(cases.guarded("narrow", width=width).write(tmp_path / "narrow.gds"))
    assert isinstance(result, str) == passes
    if not passes:
        assert "is 0.775 um wide, below the ptap1's 0.78 um" in str(result)


@pytest.mark.parametrize("bottom, passes", [(0.88, True), (0.875, False)])
def test_channel_at_the_hole_edge(tmp_path, bottom, passes):
    # The hole starts at 0.88 um, so 0.875 um puts the channel one grid step into the ring
    result = verdict(cases.guarded("edge", device_at=(2.0, bottom)).write(tmp_path / "edge.gds"))
    assert isinstance(result, str) == passes
    if not passes:
        assert "device channel at 2.000, 0.875 to 2.500, 0.880 um lies outside" in str(result)


def test_gap_through_every_layer_fails(tmp_path):
    case = cases.guarded("gap")
    case.cut(("Activ", "pSD", "Metal1", "Cont"), -0.1, 3.0, 1.0, 3.1)
    error = verdict(case.write(tmp_path / "gap.gds"))
    assert isinstance(error, rings.RingError)
    assert "0 rings" in str(error) and "lies outside every ring's hole" in str(error)


def test_gap_in_metal1_only_fails(tmp_path):
    case = cases.guarded("metal_gap")
    case.cut(("Metal1",), 5.0, -0.1, 5.1, 1.0)
    error = verdict(case.write(tmp_path / "metal_gap.gds"))
    assert isinstance(error, rings.RingError)
    assert "its Metal1 is no closed loop" in str(error)
    assert "1 ring, smallest width 0.880 um" in str(error)


def test_ring_with_two_holes_fails(tmp_path):
    case = cases.guarded("two_holes")
    case.bar("Activ", 0.88, 4.0, 5.12, 4.4)
    case.bar("pSD", 0.88, 4.0, 5.12, 4.4)
    error = verdict(case.write(tmp_path / "two_holes.gds"))
    assert isinstance(error, rings.RingError)
    assert "has 2 holes, not one" in str(error)


def test_ring_that_is_no_rectangle_fails(tmp_path):
    case = cases.guarded("notched")
    case.bar("Activ", 6.0, 2.0, 7.0, 3.0)
    case.bar("pSD", 6.0, 2.0, 7.0, 3.0)
    error = verdict(case.write(tmp_path / "notched.gds"))
    assert isinstance(error, rings.RingError)
    assert "is a ring but no rectangular frame" in str(error)


def test_bar_without_contact_fails(tmp_path):
    case = cases.Case("no_contact")
    case.ring(0, 0, 6.0, 6.0, 0.88, contacts=("left", "right", "bottom"))
    case.device(2.0, 2.0)
    error = verdict(case.write(tmp_path / "no_contact.gds"))
    assert isinstance(error, rings.RingError)
    assert "no contact on its top bar" in str(error)


def test_device_without_ring_fails(tmp_path):
    case = cases.Case("bare")
    case.device(2.0, 2.0)
    error = verdict(case.write(tmp_path / "bare.gds"))
    assert isinstance(error, rings.RingError)
    assert "0 rings" in str(error)


@pytest.mark.parametrize("widths", [(0.9, 1.2), (1.2, 0.9)])
def test_smallest_width_of_two_rings(tmp_path, widths):
    case = cases.Case("pair")
    case.ring(0, 0, 6.0, 6.0, widths[0])
    case.ring(10.0, 0, 16.0, 6.0, widths[1])
    case.device(2.0, 2.0)
    case.device(12.0, 2.0)
    report = verdict(case.write(tmp_path / "pair.gds"))
    assert report == ("rings pair: 2 rings, smallest width 0.900 um, 2 devices (2 analog), "
                      "each inside a ring of one class")


@pytest.mark.parametrize("widths", [(0.9, 1.2), (1.2, 0.9)])
def test_smallest_ring_in_either_order(widths):
    found = [rings.Ring(db.Box(), db.Box(), width) for width in widths]
    assert rings.smallest_ring(found).width_um == 0.9


# ----------------------------------------------------------------------------
# Device classes
# ----------------------------------------------------------------------------

CASCODE = {"gate": "VCAS", "source": "VSS", "drain": "C0"}
SWITCH  = {"gate": "D0",   "source": "C0",  "drain": "IOUT"}
DUMMY   = {"gate": "VSS",  "source": "VSS", "drain": "VSS"}
RING    = "the ring at 0.000, 0.000 to 8.000, 6.000 um"


def shared_ring(name, left, right):
    case = cases.Case(name)
    case.ring(0, 0, 8.0, 6.0, 0.88)
    case.device(2.0, 2.0, **left)
    case.device(5.0, 2.0, **right)
    return case


@pytest.mark.parametrize("left, right, faults", [
    (CASCODE, SWITCH, [f"analog nmos (gate VCAS) at 2.250, 2.500 um shares {RING} with 1 switch device",
                       f"switch nmos (gate D0) at 5.250, 2.500 um shares {RING} with 1 analog device"]),
    (SWITCH, CASCODE, [f"switch nmos (gate D0) at 2.250, 2.500 um shares {RING} with 1 analog device",
                       f"analog nmos (gate VCAS) at 5.250, 2.500 um shares {RING} with 1 switch device"]),
])
def test_switch_in_an_analog_ring_fails(tmp_path, left, right, faults):
    error = verdict(shared_ring("shared", left, right).write(tmp_path / "shared.gds"))
    assert isinstance(error, rings.RingError)
    assert str(error).splitlines() == (
        ["rings shared: 1 ring, smallest width 0.880 um, 2 devices (1 analog, 1 switch)"]
        + [f"  fault: {fault}" for fault in faults])


def test_faults_do_not_follow_the_device_order(tmp_path):
    traced = trace(shared_ring("shared", CASCODE, SWITCH).write(tmp_path / "shared.gds"))
    forward = rings.judge(traced.regions, traced.devices)[1]
    backward = rings.judge(traced.regions, traced.devices[::-1])[1]
    assert forward == backward and len(forward) == 2


def test_each_class_in_its_own_ring_passes(tmp_path):
    case = cases.Case("apart")
    case.ring(0, 0, 6.0, 6.0, 0.88)
    case.ring(8.0, 0, 14.0, 6.0, 0.88)
    case.device(2.0, 2.0, **CASCODE)
    case.device(10.0, 2.0, **SWITCH)
    report = verdict(case.write(tmp_path / "apart.gds"))
    assert report == ("rings apart: 2 rings, smallest width 0.880 um, 2 devices (1 analog, 1 switch), "
                      "each inside a ring of one class")


def test_switch_beside_tied_dummies_passes(tmp_path):
    case = cases.Case("switches")
    case.ring(0, 0, 11.0, 6.0, 0.88)
    for x, nets in ((2.0, DUMMY), (5.0, SWITCH), (8.0, DUMMY)):
        case.device(x, 2.0, **nets)
    report = verdict(case.write(tmp_path / "switches.gds"))
    assert report == ("rings switches: 1 ring, smallest width 0.880 um, 3 devices (1 switch, 2 neutral), "
                      "each inside a ring of one class")


def nested(name, inner_devices, outer_devices):
    case = cases.Case(name)
    case.ring(0, 0, 14.0, 10.0, 0.88)
    case.ring(6.0, 2.0, 12.0, 8.0, 0.88)
    for x, nets in inner_devices + outer_devices:
        case.device(x, 4.0, **nets)
    return case


def test_inner_ring_keeps_its_switch(tmp_path):
    error = verdict(nested("nested", [(8.5, SWITCH)], [(2.0, CASCODE)]).write(tmp_path / "nested.gds"))
    assert isinstance(error, rings.RingError)
    assert str(error).splitlines()[1:] == [
        "  fault: analog nmos (gate VCAS) at 2.250, 4.500 um shares the ring at 0.000, 0.000 to 14.000, 10.000 um "
        "with 1 switch device"]


def test_mixed_inner_ring_is_named(tmp_path):
    error = verdict(nested("nested", [(7.5, CASCODE), (9.5, SWITCH)], []).write(tmp_path / "nested.gds"))
    assert isinstance(error, rings.RingError)
    faults = str(error).splitlines()[1:]
    assert len(faults) == 2
    assert all("shares the ring at 6.000, 2.000 to 12.000, 8.000 um" in fault for fault in faults)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_innermost_ring_in_either_order(order):
    found = [rings.Ring(cases.box(0, 0, 14.0, 10.0), cases.box(0.88, 0.88, 13.12, 9.12), 0.88),
             rings.Ring(cases.box(6.0, 2.0, 12.0, 8.0), cases.box(6.88, 2.88, 11.12, 7.12), 0.88)]
    assert rings.innermost(found, list(order)) == 1


# ----------------------------------------------------------------------------
# Inputs the check cannot read
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    error = verdict(tmp_path / "none.gds")
    assert isinstance(error, rings.RingError) and "no such layout" in str(error)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is no stream file\n")
    error = verdict(path)
    assert isinstance(error, rings.RingError) and "cannot be read" in str(error)


def test_unknown_layer_fails(tmp_path):
    error = verdict(cases.guarded("topmetal2").write(tmp_path / "topmetal2.gds", extra_layer=(134, 0)))
    assert isinstance(error, rings.RingError)
    assert "layer 134/0 is not one this check traces" in str(error)


def test_layout_without_device_fails(tmp_path):
    case = cases.Case("empty_ring")
    case.ring(0, 0, 6.0, 6.0, 0.88)
    error = verdict(case.write(tmp_path / "empty_ring.gds"))
    assert isinstance(error, rings.RingError) and "no device was found" in str(error)


def test_command_fails_on_a_missing_cell(tmp_path, capsys):
    assert rings.main(["guard_ring_nmos", "nosuch", "--build", os.path.join(ROOT, "build")]) == 1
    printed = capsys.readouterr().out
    assert "rings guard_ring_nmos: 1 ring" in printed
    assert "rings nosuch: FAIL: " in printed
