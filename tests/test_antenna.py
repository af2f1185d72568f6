# ============================================================================
# test_antenna.py: the kit's antenna rules on drawn gates
# ============================================================================

import json
import os
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from conftest import draw_cases
from goose_bias import kit
from goose_bias.checks import antenna

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "antenna")
DRAWN = ("wire_past", "wire_under", "wire_short")


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every drawn gate run once through the kit's antenna rules, two at a time."""
    folder = tmp_path_factory.mktemp("antenna")
    drawn = draw_cases("tests/cases/antenna/make_cases.py", folder)

    def one(name):
        try:
            return antenna.run(name, str(drawn(name)), str(folder / "runs" / name))
        except antenna.AntennaError as error:
            return error

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(DRAWN, pool.map(one, DRAWN))) | {"drawn": drawn, "folder": folder}


def metal_over_gate(path):
    """Metal1 area on the contacted gate's net over the gate area."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))

    gate = region("GatPoly") & region("Activ")
    wire = region("Metal1").merged().interacting(region("Cont") & region("GatPoly"))
    return wire.area() / gate.area()


# ----------------------------------------------------------------------------
# Drawn gates on the kit's rules
# ----------------------------------------------------------------------------

def test_wires_sit_either_side_of_the_kit_ratio(runs):
    rules = os.path.join(kit.klayout_path(), "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")
    assert json.load(open(rules))["drc_rules"]["Ant_b"] == 200.0
    ratios = [metal_over_gate(runs["drawn"](name)) for name in DRAWN]
    assert ratios == pytest.approx([202.0, 198.0, 10.0], abs=0.01)


def test_planted_antenna_fails(runs):
    error = runs["wire_past"]
    assert isinstance(error, antenna.AntennaError)
    assert "31 rules run, 7 violations (Ant.b_Metal1 1, Ant.b_Metal2 1," in str(error)


@pytest.mark.parametrize("name", ["wire_under", "wire_short"])
def test_wire_under_the_ratio_passes(runs, name):
    counts = runs[name]
    assert len(counts) == 31 and sum(counts.values()) == 0


def test_missing_topcell_writes_no_report_and_fails(runs):
    with pytest.raises(antenna.AntennaError, match="exited 1 .*not found.* no result database"):
        antenna.run("nocell", str(runs["drawn"]("wire_short")), str(runs["folder"] / "runs" / "nocell"))


def test_missing_klayout_fails(runs, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(antenna.AntennaError, match="KLayout is not found.* no result database"):
        antenna.run("wire_short", str(runs["drawn"]("wire_short")), str(tmp_path / "run"))


def test_missing_runner_fails(runs, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(antenna.AntennaError, match="runner is missing"):
        antenna.run("wire_short", str(runs["drawn"]("wire_short")), str(tmp_path / "run"))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="missing"):
        antenna.run("wire_short", str(tmp_path / "absent.gds"), str(tmp_path / "run"))


# ----------------------------------------------------------------------------
# Reading a run's outcome
# ----------------------------------------------------------------------------

def test_report_counts():
    assert antenna.read_report(case("clean.lyrdb"), "wire_short") == {"Ant.a": 0, "Ant.b_Metal1": 0}
    assert antenna.read_report(case("one_violation.lyrdb"), "wire_short") == {"Ant.a": 0, "Ant.b_Metal1": 1}


def test_clean_report_passes():
    assert antenna.outcome("wire_short", 0, "", case("clean.lyrdb"), "run") == {"Ant.a": 0, "Ant.b_Metal1": 0}


def test_one_violation_fails():
    with pytest.raises(antenna.AntennaError, match=r"2 rules run, 1 violation \(Ant.b_Metal1 1\)"):
        antenna.outcome("wire_short", 1, "", case("one_violation.lyrdb"), "run")


@pytest.mark.parametrize("name, cell, message", [
    ("garbled.lyrdb", "wire_short", "cannot be read"),
    ("absent.lyrdb", "wire_short", "no result database"),
    ("no_rule.lyrdb", "wire_short", "names no antenna rule"),
    ("clean.lyrdb", "wire_past", "reports top cell 'wire_short'"),
])
def test_unreadable_report_fails(name, cell, message):
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.outcome(cell, 0, "", case(name), "run")


@pytest.mark.parametrize("status, name, message", [
    (0, "one_violation.lyrdb", "exited 0 over a report of 2 rules run, 1 violation"),
    (1, "clean.lyrdb", "exited 1 over a report without violations"),
    (2, "clean.lyrdb", "exited 2"),
])
def test_status_against_report_fails(status, name, message):
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.outcome("wire_short", status, "", case(name), "run")
