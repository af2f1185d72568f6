# ============================================================================
# test_routing.py: block straps and trunks
# ============================================================================

import klayout.db as db
import pytest

from goose_bias import kit
from goose_bias.blocks import routing
from goose_bias.draw import Canvas


def canvas():
    layout = db.Layout()
    layout.technology_name = kit.TECHNOLOGY
    return Canvas(layout, "block")


def shapes(board, layer):
    region = db.Region(board.cell.shapes(board.layer(layer)))
    return [box.to_dtype(kit.DBU_UM) for box in (polygon.bbox() for polygon in region.each())]


# ----------------------------------------------------------------------------
# Slots and tracks
# ----------------------------------------------------------------------------

def test_trunks_that_share_a_span_take_their_own_slots():
    spans = {"A": (0.0, 10.0), "B": (5.0, 20.0), "C": (30.0, 40.0)}
    slots = routing.trunk_slots(spans, {"A": 1.0, "B": 1.0, "C": 1.0}, 0.0, {})
    assert abs(slots["A"] - slots["B"]) >= routing.TRUNK_PITCH - 1e-6
    # C shares no span with either, so it takes the slot nearest its buses
    assert slots["C"] == pytest.approx(0.7)


def test_pinned_trunk_keeps_its_place_whatever_the_order():
    spans = {"D0": (0.0, 10.0), "X": (0.0, 10.0)}
    pinned = {"D0": 1.4}
    forward = routing.trunk_slots(spans, {"D0": 1.4, "X": 1.4}, 0.0, pinned)
    backward = routing.trunk_slots(dict(reversed(spans.items())), {"X": 1.4, "D0": 1.4}, 0.0, pinned)
    assert forward == backward
    assert forward["D0"] == pytest.approx(1.4)
    assert abs(forward["X"] - 1.4) >= routing.TRUNK_PITCH - 1e-6


def test_range_holds_a_trunk_away_from_its_buses():
    spans = {"A": (0.0, 10.0)}
    slots = routing.trunk_slots(spans, {"A": 1.0}, 0.0, {}, {"A": (6.0, 9.0)})
    assert slots["A"] == pytest.approx(6.3)
    slots = routing.trunk_slots(spans, {"A": 20.0}, 0.0, {}, {"A": (6.0, 9.0)})
    assert slots["A"] == pytest.approx(8.4)


def test_empty_range_is_refused():
    with pytest.raises(RuntimeError, match="no trunk slot"):
        routing.trunk_slots({"A": (0.0, 10.0)}, {"A": 1.0}, 0.0, {}, {"A": (6.1, 6.2)})


def test_straps_that_overlap_take_their_own_tracks():
    straps = [("A", 0.0, 10.0, 5.0)]
    assert routing.strap_track(straps, 2.0, 4.0, 5.0, 9.0, "B") == pytest.approx(5.6)
    assert routing.strap_track(straps, 10.3, 12.0, 5.0, 9.0, "B") == pytest.approx(5.0)


def test_full_bus_is_refused():
    straps = [("A", 0.0, 10.0, 5.0)]
    with pytest.raises(RuntimeError, match="no strap track"):
        routing.strap_track(straps, 2.0, 4.0, 5.0, 5.5, "B")


# ----------------------------------------------------------------------------
# Drawn wiring
# ----------------------------------------------------------------------------

def test_track_meets_its_trunk_inside_its_span():
    board = canvas()
    trunks = routing.route(board, [routing.Bus("A", 20.0, 0.0, 3.0)], ["A"], 10.0, {},
                           tracks=[routing.Track("A", 5.0, 2.0, 8.0)])
    assert 2.0 <= trunks["A"] <= 8.0
    vias = shapes(board, "Via4")
    assert any(abs(box.center().x - trunks["A"]) < 1e-6 and abs(box.center().y - 5.0) < 1e-6 for box in vias)


def test_track_under_another_strap_is_refused():
    board = canvas()
    with pytest.raises(RuntimeError, match="no strap track is left on a B bus"):
        routing.route(board, [], [], 10.0, {}, pinned={"A": 4.0, "B": 4.0},
                      tracks=[routing.Track("A", 5.0, 2.0, 8.0), routing.Track("B", 5.3, 2.0, 8.0)])


def test_bus_under_its_own_strap_takes_a_via_only():
    board = canvas()
    buses = [routing.Bus("A", 1.0, 5.0, 5.0), routing.Bus("A", 4.0, 4.0, 8.0)]
    routing.route(board, buses, ["A"], 12.0, {}, pinned={"A": 9.0})
    straps = shapes(board, "Metal4")
    assert len(straps) == 1 and straps[0].bottom < 5.0 < straps[0].top
    assert len(shapes(board, "Via3")) == 2


def test_end_stretches_the_trunk():
    board = canvas()
    trunks = routing.route(board, [routing.Bus("A", 1.0, 5.0, 6.0)], ["A"], 12.0, {}, ends=[("A", -3.0)])
    trunk = [box for box in shapes(board, "Metal5") if abs(box.center().x - trunks["A"]) < 1e-6]
    assert min(box.bottom for box in trunk) == pytest.approx(-3.0 - routing.VIA_REACH)
    assert max(box.top for box in trunk) == pytest.approx(12.0)
