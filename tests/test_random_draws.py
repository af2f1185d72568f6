# ============================================================================
# test_random_draws.py: random primitive draws and their scoring
# ============================================================================

import os
import re

import pytest

from goose_bias import cells, kit
from goose_bias.checks import interleave
from goose_bias.primitives.cap_array import CapArray
from goose_bias.primitives.device_array import DeviceArray, Group
from goose_bias.primitives.guard_ring import GuardRing
from goose_bias.primitives.mirror_array import MirrorArray
from goose_bias.primitives.npn_array import NpnArray
from goose_bias.primitives.resistor_bank import ResistorBank
from studies import load


draws = load("random_draws")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def test_a_seed_repeats_and_another_differs():
    first, again, other = draws.draws(7, 4), draws.draws(7, 4), draws.draws(8, 4)
    assert [draw["fields"] for draw in first] == [draw["fields"] for draw in again]
    assert [draw["fields"] for draw in first] != [draw["fields"] for draw in other]


def test_draws_lie_inside_the_rules_and_on_the_grid():
    every = draws.draws(3, 40)
    assert sum(draw["primitive"] is MirrorArray for draw in every) == 40
    assert sum(draw["primitive"] is GuardRing for draw in every) == 40
    assert sum(draw["primitive"] is DeviceArray for draw in every) == 80
    assert sum(draw["primitive"] is NpnArray for draw in every) == 40
    assert sum(draw["primitive"] is ResistorBank for draw in every) == 40
    assert sum(draw["primitive"] is CapArray for draw in every) == 40
    for draw in every:
        # A bank's total may need more segments than the bank's bound, and an array's
        # internal net may reach gates alone, which the primitives refuse
        if not draws.accept(draw):
            assert (draw["primitive"] is ResistorBank and draw["result"].startswith("refused: total_ohm")
                    or draw["primitive"] is DeviceArray and ("reaches gates alone" in draw["result"]
                                                             or "join the same gate" in draw["result"])), draw
        lengths = [value for field, value in draw["fields"].items() if field.endswith("_um")]
        lengths += [value for group in draw["fields"].get("groups", ()) if isinstance(group, Group)
                    for value in (group.width_um, group.length_um)]
        assert all(kit.on_grid(value) for value in lengths), draw["fields"]


def test_a_refused_draw_keeps_its_reason():
    draw = dict(name="draw_refused", primitive=MirrorArray, about="", fields=dict(
        bits=2, rows=2, unit_width_um=2.5, unit_length_um=5.0, reference_units=2))
    assert not draws.accept(draw)
    assert draw["result"].startswith("refused: rows")


# ----------------------------------------------------------------------------
# Drain prefixes, internal nets and diodes
# ----------------------------------------------------------------------------

def drawn(primitive, seeds=range(1, 6), count=40):
    return [draw for seed in seeds for draw in draws.draws(seed, count) if draw["primitive"] is primitive]


def test_a_seed_repeats_its_prefixes_and_nets():
    def names(seed):
        return [(draw["fields"].get("drain_prefix"), draw["fields"].get("internal"), draw["fields"].get("diodes"))
                for draw in draws.draws(seed, 16)]
    assert names(7) == names(7)
    assert names(7) != names(8)


def test_every_prefix_is_accepted():
    mirrors = drawn(MirrorArray)
    for draw in mirrors:
        assert draws.accept(draw), draw["result"]
        assert re.fullmatch(r"[A-Za-z][A-Za-z_]{0,7}", draw["fields"]["drain_prefix"])


def on_gates_alone(fields):
    return [net for net in fields["internal"]
            if not any(net in (group.source, group.drain) for group in fields["groups"])]


def parallel(fields):
    keys = [(group.device, group.gate, frozenset((group.source, group.drain))) for group in fields["groups"]]
    return len(set(keys)) < len(keys)


def test_every_internal_and_diode_list_is_accepted_unless_a_net_reaches_gates_alone():
    for draw in drawn(DeviceArray):
        floating = on_gates_alone(draw["fields"])
        if parallel(draw["fields"]):
            assert not draws.accept(draw) and "join the same gate" in draw["result"]
            continue
        assert draws.accept(draw) != bool(floating), draw["result"] if "result" in draw else draw["fields"]
        if floating:
            assert draw["result"] == (f"refused: internal: {floating[0]!r} reaches gates alone, which would float "
                                      f"inside the array, so it must leave the array")
            continue
        params, fields = draw["params"], draw["fields"]
        signal = [port for port in params.ports if port not in ("VDD", "VSS")]
        assert set(fields["diodes"]) <= set(signal)
        for net in fields["internal"]:
            assert sum(group.nets.count(net) for group in fields["groups"]) >= 2


def test_prefixes_and_nets_are_drawn_off_their_defaults():
    prefixes = [draw["fields"]["drain_prefix"] for draw in drawn(MirrorArray)]
    arrays = [draw["fields"] for draw in drawn(DeviceArray)]
    assert "D" in prefixes
    assert {len(prefix) for prefix in prefixes} >= {1, 8}
    assert any("_" in prefix for prefix in prefixes)
    assert any(prefix != prefix.upper() for prefix in prefixes)
    assert any(fields["diodes"] for fields in arrays) and any(not fields["diodes"] for fields in arrays)
    assert any(len(fields["diodes"]) > 1 for fields in arrays)
    assert any(fields["internal"] for fields in arrays) and any(not fields["internal"] for fields in arrays)


def test_no_shared_net_gives_no_internal_net():
    groups = (Group("A", fingers=2, width_um=1.0, length_um=1.0, gate="G", source="VSS", drain="OUT"),)
    for seed in range(20):
        nets = draws.draw_array_nets(draws.random.Random(seed), groups)
        assert nets["internal"] == ()
        assert set(nets["diodes"]) <= {"G", "OUT"}


GATES_ALONE = (Group("A", fingers=2, width_um=1.0, length_um=1.0, gate="G", source="VSS", drain="OUT"),
               Group("B", fingers=2, width_um=1.0, length_um=1.0, gate="G", source="VSS", drain="Y"))


@pytest.mark.parametrize("primitive, fields, reason", [
    (MirrorArray, dict(drain_prefix="_D"), "refused: drain_prefix"),
    (MirrorArray, dict(drain_prefix="DRAINSOUT"), "refused: drain_prefix"),
    (DeviceArray, dict(diodes=("VSS",)), "refused: diodes"),
    (DeviceArray, dict(internal=("OUT",)), "refused: internal: 'OUT' reaches only one terminal"),
    (DeviceArray, dict(groups=GATES_ALONE, internal=("G",)), "refused: internal: 'G' reaches gates alone"),
])
def test_a_refused_prefix_or_net_keeps_its_reason(primitive, fields, reason):
    base = dict(bits=2, rows=1, unit_width_um=2.5, unit_length_um=5.0, reference_units=2)
    if primitive is DeviceArray:
        base = dict(groups=PAIR)
    draw = dict(name="draw_refused", primitive=primitive, about="", fields=dict(base, **fields))
    assert not draws.accept(draw)
    assert draw["result"].startswith(reason)


def test_a_written_module_gives_the_drawn_parameter_set():
    written = set()
    for draw in draws.draws(7, 4):
        if draws.accept(draw):
            namespace = {}
            exec(draws.module_text(draw), namespace)
            assert namespace["PARAMS"] == draw["params"]
            written.add(draw["primitive"])
    assert written == {primitive for _, primitive, _, _ in draws.PRIMITIVES}


def test_name_lists_print_joined():
    draw = dict(fields=dict(internal=(), diodes=("G", "OUT"), drain_prefix="M_"))
    assert draws.parameters(draw) == "internal=- diodes=G,OUT prefix=M_"


def test_named_draws_are_replayed_alone():
    every = draws.draws(7, 40)
    replayed = draws.named(every, ["draw_s7_array_35", "draw_s7_mirror_02"])
    assert [draw["name"] for draw in replayed] == ["draw_s7_mirror_02", "draw_s7_array_35"]
    assert replayed[1]["fields"] == draws.draws(7, 40)[len(draws.PRIMITIVES) * 34 + 2]["fields"]
    assert draws.named(every, []) == every


@pytest.mark.parametrize("names", [["draw_s7_array_41"], ["draw_s8_array_01"], ["draw_s7_array_1"]])
def test_a_name_that_was_not_drawn_fails(names):
    with pytest.raises(ValueError, match="not among the draws"):
        draws.named(draws.draws(7, 40), names)


def test_a_garbled_only_list_stops_the_run(capsys):
    with pytest.raises(SystemExit):
        draws.main(["--seed", "7", "--count", "2", "--only", "draw_s7_mirror_01;draw_s7_array_01"])
    assert "not among the draws" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Scoring
# ----------------------------------------------------------------------------

def report(*items):
    checks = {}
    for check, name, status in items:
        checks.setdefault(check, {"items": []})["items"].append({"name": name, "status": status, "text": "t"})
    return {"checks": checks}


def scored(report_items, kit_lvs="pass"):
    draw = {"name": "draw_a", "kit_lvs": kit_lvs, "rings": "pass", "wells": "pass", "dummies": "pass"}
    if kit_lvs == "fail":
        draw["failures"] = ["kit_lvs"]
    draws.apply_report(report(*report_items), {"draw_a": draw})
    return draw["result"]


def test_every_check_passed():
    assert scored([("drc", "draw_a", "pass"), ("lvs", "draw_a", "pass"), ("pex", "draw_a", "pass")]) == "pass"


def test_failing_rule_is_named():
    result = scored([("drc", "draw_a/V1.a", "fail"), ("lvs", "draw_a", "pass"), ("pex", "draw_a", "pass")])
    assert result == "fail drc:V1.a"


def test_kit_lvs_failure_counts():
    items = [("drc", "draw_a", "pass"), ("lvs", "draw_a", "pass"), ("pex", "draw_a", "pass")]
    assert scored(items, kit_lvs="fail") == "fail kit_lvs"


@pytest.mark.parametrize("items, missing", [
    ([("drc", "draw_a", "pass"), ("pex", "draw_a", "pass")], "lvs"),
    ([("drc", "draw_b", "pass"), ("lvs", "draw_a", "pass"), ("pex", "draw_a", "pass")], "drc"),
])
def test_unjudged_check_is_no_pass(items, missing):
    assert scored(items) == f"not judged: {missing}"


def test_draw_without_kit_lvs_is_no_pass():
    draw = {"name": "draw_a", "rings": "pass", "wells": "pass", "dummies": "pass"}
    items = [("drc", "draw_a", "pass"), ("lvs", "draw_a", "pass"), ("pex", "draw_a", "pass")]
    draws.apply_report(report(*items), {"draw_a": draw})
    assert draw["result"] == "not judged: kit_lvs"


PAIR = (Group("A", fingers=2, width_um=1.0, length_um=1.0, gate="G", source="VSS", drain="G"),
        Group("B", fingers=2, width_um=1.0, length_um=1.0, gate="G", source="VSS", drain="OUT"))


@pytest.mark.parametrize("params", [
    MirrorArray(name="draw_a", bits=2, rows=1, unit_width_um=2.5, unit_length_um=5.0, reference_units=2),
    DeviceArray(name="draw_a", groups=PAIR, placement="interleaved"),
])
def test_interleaved_draw_without_interleave_is_no_pass(params):
    draw = {"name": "draw_a", "params": params, "kit_lvs": "pass", "rings": "pass", "wells": "pass", "dummies": "pass"}
    items = [("drc", "draw_a", "pass"), ("lvs", "draw_a", "pass"), ("pex", "draw_a", "pass")]
    draws.apply_report(report(*items), {"draw_a": draw})
    assert draw["result"] == "not judged: interleave"


def test_own_check_failure_counts():
    draw = {"name": "draw_a", "kit_lvs": "pass", "dummies": "pass"}
    draws.record(draw, "rings", "ring at 0, 0 to 6, 6 um: its Metal1 is no closed loop")
    items = [("drc", "draw_a", "pass"), ("lvs", "draw_a", "pass"), ("pex", "draw_a", "pass")]
    draws.apply_report(report(*items), {"draw_a": draw})
    assert draw["result"] == "fail rings"
    assert draw["details"] == ["rings draw_a: ring at 0, 0 to 6, 6 um: its Metal1 is no closed loop"]


def test_draw_with_missing_layout_fails_its_own_checks(tmp_path):
    params = MirrorArray(name="draw_a", bits=2, rows=1, unit_width_um=2.5, unit_length_um=5.0, reference_units=2)
    draw = {"name": "draw_a", "params": params}
    draws.own_checks(draw, str(tmp_path))
    draws.dummies_result(draw, str(tmp_path), str(tmp_path))
    assert (draw["interleave"], draw["rings"], draw["dummies"]) == ("fail", "fail", "fail")


def test_missing_signoff_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(draws, "ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="no report"):
        draws.signoff(str(tmp_path / "absent.toml"), "absent", 1, str(tmp_path / "signoff.log"))


# ----------------------------------------------------------------------------
# Replayed draws with internal nets
# ----------------------------------------------------------------------------

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "random_draws")


@pytest.mark.parametrize("name", ["draw_s7_array_35", "draw_s7_array_40"])
def test_interleaved_array_with_an_internal_net_passes_interleave(name, tmp_path):
    draw = {"name": name, "module": os.path.join(CASES, f"{name}.py")}
    draws.build(draw, str(tmp_path / "cells"), str(tmp_path / "tmp"))
    assert draw.get("built"), draw.get("result")
    interleave.check_groups(str(tmp_path / "cells" / name / f"{name}.gds"), cells.load(draw["module"]))


@pytest.mark.parametrize("name, net", [("draw_s8_array_05", "D1"), ("draw_s8_array_16", "G")])
def test_internal_net_on_gates_alone_is_refused(name, net):
    with pytest.raises(cells.ParameterError, match=f"internal: '{net}' reaches gates alone"):
        cells.load(os.path.join(CASES, f"{name}.py"))


def test_draw_with_an_internal_net_on_gates_alone_counts_as_refused():
    draw = next(draw for draw in draws.draws(8, 8) if draw["name"] == "draw_s8_array_02")
    assert not draws.accept(draw)
    assert draw["result"].startswith("refused: internal: ") and "reaches gates alone" in draw["result"]


def test_groups_on_the_same_nets_are_refused():
    with pytest.raises(cells.ParameterError, match="'G0' and 'G1' join the same gate, source and drain"):
        cells.load(os.path.join(CASES, "draw_s8_array_07.py"))


# ----------------------------------------------------------------------------
# Sign-off runs within the kit's MIM total
# ----------------------------------------------------------------------------

def cap_draw(name, side_um, across=16):
    params = CapArray(name=name, side_um=side_um, rows=across, columns=across,
                      groups=(draws.cap_array.Group("CA", units=across * across, top="TA"),))
    return {"name": name, "params": params}


def batch_names(built):
    return [[draw["name"] for draw in batch] for batch in draws.batches(built)]


def test_caps_that_fit_together_share_one_run():
    mirror = {"name": "mirror", "params": None}
    built = [cap_draw("small", 10.0), mirror, cap_draw("large", 18.0)]
    assert batch_names(built) == [["mirror", "large", "small"]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_caps_past_the_total_take_runs_of_their_own(order):
    sides = (26.13, 20.0)
    built = [cap_draw(f"cap{index}", sides[index]) for index in order]
    assert batch_names(built) == [["cap0"], ["cap1"]]
    assert [draws.config_name(index) for index in range(2)] == ["random_draws", "random_draws_2"]


@pytest.mark.parametrize("side_um, runs", [(3.015, [["full", "unit"]]), (3.02, [["full"], ["unit"]])])
def test_a_cap_just_past_the_room_left_takes_another_run(side_um, runs):
    built = [cap_draw("full", 26.13), cap_draw("unit", side_um, across=1)]
    assert batch_names(built) == runs
