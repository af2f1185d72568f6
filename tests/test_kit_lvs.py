# ============================================================================
# test_kit_lvs.py: CDL views and the kit's LVS deck step
# ============================================================================

import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from goose_bias import cells
from goose_bias.checks import kit_lvs
from goose_bias.primitives import guard_ring, mirror_array
from test_build import run_build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "kit_lvs")
FIXTURES = os.path.join(ROOT, "tests", "fixtures", "kit_lvs")


def edit(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, pattern
    return changed


def scale_area(factor):
    return lambda match: f"{match.group(1)}{float(match.group(2)) * factor:.6f}p"


# Each case is a CDL edit on one built cell; every one but the first must fail
EDITS = {
    "clean":         ("mirror_n3_r1", None, None),
    "dummy_short":   ("mirror_n3_r1", r"^(MDUMMY .* M=)2$", r"\g<1>1"),
    "tap_area_high": ("mirror_n3_r1", r"^(RRING2 .* A=)([0-9.]+)p", scale_area(1.1)),
    "bit_m_short":   ("mirror_n3_r1", r"^(MB2 .* M=)4$", r"\g<1>3"),
    "bulk_on_vdd":   ("guard_ring_nwell", r"^(M1 D G S )well ", r"\g<1>VDD "),
    "well_tap_low":  ("guard_ring_nwell", r"^(RWELL .* A=)([0-9.]+)p", scale_area(0.9)),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every case run once through the kit's deck, two at a time."""
    folder = tmp_path_factory.mktemp("kit_lvs")
    result = run_build([os.path.join(ROOT, "params", f"{cell}.py") for cell in ("mirror_n3_r1", "guard_ring_nwell")],
                       folder)
    assert result.returncode == 0, result.stdout + result.stderr

    def one(case):
        cell, pattern, replacement = EDITS[case]
        text = (folder / cell / f"{cell}.cdl").read_text()
        netlist = folder / f"{case}.cdl"
        netlist.write_text(text if pattern is None else edit(text, pattern, replacement))
        run_dir = str(folder / "runs" / case)
        try:
            return run_dir, kit_lvs.run(cell, str(folder / cell / f"{cell}.gds"), str(netlist), run_dir)
        except kit_lvs.KitLvsError as error:
            return run_dir, error

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(EDITS, pool.map(one, EDITS))) | {"folder": folder}


# ----------------------------------------------------------------------------
# Runs on the deck
# ----------------------------------------------------------------------------

def test_clean_cdl_matches(runs):
    _, devices = runs["clean"]
    assert devices == 6


@pytest.mark.parametrize("case", [case for case in EDITS if case != "clean"])
def test_edited_cdl_fails(runs, case):
    _, error = runs[case]
    assert isinstance(error, kit_lvs.KitLvsError)
    assert "netlists do not match" in str(error)


def test_garbled_cdl_fails(runs):
    folder = runs["folder"]
    with pytest.raises(kit_lvs.KitLvsError, match="exited 1: .*four nodes"):
        kit_lvs.run("mirror_n3_r1", str(folder / "mirror_n3_r1" / "mirror_n3_r1.gds"),
                    os.path.join(CASES, "garbled.cdl"), str(folder / "runs" / "garbled"))


def test_missing_cdl_fails(runs, tmp_path):
    folder = runs["folder"]
    with pytest.raises(kit_lvs.KitLvsError, match="missing"):
        kit_lvs.run("mirror_n3_r1", str(folder / "mirror_n3_r1" / "mirror_n3_r1.gds"),
                    str(tmp_path / "absent.cdl"), str(tmp_path / "run"))


def test_missing_deck_fails(runs, tmp_path, monkeypatch):
    folder = runs["folder"]
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit_lvs.KitLvsError, match="deck is missing"):
        kit_lvs.run("mirror_n3_r1", str(folder / "mirror_n3_r1" / "mirror_n3_r1.gds"),
                    str(folder / "mirror_n3_r1" / "mirror_n3_r1.cdl"), str(tmp_path / "run"))


def test_match_log_over_mismatched_xref_fails(runs, tmp_path):
    run_dir = tmp_path / "run"
    shutil.copytree(runs["tap_area_high"][0], run_dir)
    shutil.copy(os.path.join(FIXTURES, "match.log"), run_dir / "mirror_n3_r1.log")
    with pytest.raises(kit_lvs.KitLvsError, match="cross-reference does not"):
        kit_lvs.outcome(str(run_dir), "mirror_n3_r1")


# ----------------------------------------------------------------------------
# Reading a run's outcome
# ----------------------------------------------------------------------------

def test_log_verdicts():
    assert kit_lvs.log_verdict(os.path.join(FIXTURES, "match.log")) is True
    assert kit_lvs.log_verdict(os.path.join(FIXTURES, "mismatch.log")) is False


@pytest.mark.parametrize("path, message", [
    (os.path.join(CASES, "cut_short.log"), "no verdict"),
    (os.path.join(CASES, "both_verdicts.log"), "both verdicts"),
    (os.path.join(CASES, "absent.log"), "no log"),
])
def test_unreadable_log_fails(path, message):
    with pytest.raises(kit_lvs.KitLvsError, match=message):
        kit_lvs.log_verdict(path)


@pytest.mark.parametrize("name, message", [("garbled.lvsdb", "holds no cross-reference"), ("absent.lvsdb", "no .lvsdb")])
def test_unreadable_lvsdb_fails(name, message):
    with pytest.raises(kit_lvs.KitLvsError, match=message):
        kit_lvs.xref_summary(os.path.join(CASES, name))


def test_truncated_lvsdb_fails(runs, tmp_path):
    run_dir, _ = runs["clean"]
    text = open(os.path.join(run_dir, "mirror_n3_r1.lvsdb")).read()
    truncated = tmp_path / "truncated.lvsdb"
    truncated.write_text(text[:len(text) // 2])
    with pytest.raises(kit_lvs.KitLvsError, match="cannot be read"):
        kit_lvs.xref_summary(str(truncated))


# ----------------------------------------------------------------------------
# Tap figures
# ----------------------------------------------------------------------------

def test_mirror_taps_by_hand():
    params = cells.load(os.path.join(ROOT, "params", "mirror_n3_r1.py"))
    lines = mirror_array.cdl(params).splitlines()

    # ring of 46.79 x 18.72 um with 0.88 um bars, the side bars 0.1 um short of
    # each end bar, and one rail of 38.93 x 0.88 um
    end_bar = (46.79 * 0.88, 2 * (46.79 + 0.88))
    side_bar = (0.88 * (18.72 - 2 * 0.88 - 0.2), 2 * (0.88 + 18.72 - 2 * 0.88 - 0.2))
    rail = (38.93 * 0.88, 2 * (38.93 + 0.88))
    assert [tuple(round(value, 4) for value in bar) for bar in (end_bar, side_bar, rail)] == [
        (41.1752, 95.34), (14.7488, 35.28), (34.2584, 79.62)]
    assert lines[-6:-1] == [
        "RRING0 VSS sub ptap1 A=41.1752p P=95.34u",
        "RRING1 VSS sub ptap1 A=41.1752p P=95.34u",
        "RRING2 VSS sub ptap1 A=14.7488p P=35.28u",
        "RRING3 VSS sub ptap1 A=14.7488p P=35.28u",
        "RRAIL0 VSS sub ptap1 A=34.2584p P=79.62u",
    ]


def test_taps_sum_to_the_extracted_tap(runs):
    """The deck merges parallel taps, so the CDL's bars must add up to what it extracted."""
    run_dir, _ = runs["clean"]
    extracted = open(os.path.join(run_dir, "mirror_n3_r1_extracted.cir")).read()
    area, perimeter = map(float, re.search(r"ptap1 A=([0-9.]+)p P=([0-9.]+)u", extracted).groups())
    assert (area, perimeter) == pytest.approx((2 * 41.1752 + 2 * 14.7488 + 34.2584, 2 * 95.34 + 2 * 35.28 + 79.62))


def test_tap_figures_count_grid_steps():
    assert guard_ring.tap_figures(1.0, 4.5) == pytest.approx((4.5, 11.0))
    assert guard_ring.tap_figures(2.505, 0.885) == pytest.approx((2.216925, 6.78))


def test_every_dummy_is_listed():
    params = cells.load(os.path.join(ROOT, "params", "mirror_n7_r5.py"))
    placed = sum(1 for unit in mirror_array.placement(params) if unit[2] == "dummy")
    assert mirror_array.dummy_count(params) == placed
    assert f"MDUMMY VSS VSS VSS sub sg13_lv_nmos W=2u L=5u M={placed}" in mirror_array.cdl(params)
