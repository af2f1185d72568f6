# ============================================================================
# test_sizing.py: bias DAC sizing arithmetic, choices and runs
# ============================================================================

import math
import os

import numpy as np
import pytest

from goose_bias import cells
from goose_bias.sizing import dac, spice
from goose_bias.sizing.dac import (CascodeCandidate, ReferenceCandidate, ReplicaCandidate, SizingError,
                                   UnitCandidate)
from goose_bias.sizing.spice import SpiceError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EDGE = dac.sigma_for_z(dac.Z_TARGET)


def runs(folder, seed=1):
    return dac.Runs(str(folder), seed)


# ----------------------------------------------------------------------------
# Step spread and z-score
# ----------------------------------------------------------------------------

def test_step_spread_is_root_127_unit_spreads():
    assert dac.step_spread_lsb(0.02) == pytest.approx(math.sqrt(127) * 0.02)
    assert dac.z_score(0.02) == pytest.approx(1 / (math.sqrt(127) * 0.02))
    assert dac.z_score(EDGE) == pytest.approx(dac.Z_TARGET)


def test_unit_just_past_the_margin_is_refused():
    inside = UnitCandidate(3.0, 10.0, EDGE * 0.999)
    outside = UnitCandidate(2.0, 10.0, EDGE * 1.001)
    assert inside.z >= dac.Z_TARGET > outside.z
    assert dac.least_area([outside, inside]) == inside
    with pytest.raises(SizingError, match="no unit candidate"):
        dac.least_area([outside])


def test_zero_spread_has_no_z_score():
    with pytest.raises(SizingError):
        dac.z_score(0.0)


def test_hand_figure_is_pelgrom_times_gm_over_id():
    assert dac.hand_sigma(2.5, 10.0) == pytest.approx(31 * 3.9e-3 / 5.0)


@pytest.mark.parametrize("value, snapped", [(3.061, 3.07), (3.07, 3.07), (3.0700001, 3.08), (0.3, 0.3),
                                            (10 * 0.307, 3.07)])
def test_snap_up_lands_on_the_step(value, snapped):
    assert dac.snap_up(value) == snapped


# ----------------------------------------------------------------------------
# Choices, in both orders
# ----------------------------------------------------------------------------

def test_least_area_in_both_orders():
    long = UnitCandidate(3.07, 10.0, EDGE * 0.99)
    short = UnitCandidate(6.26, 5.0, EDGE * 0.99)
    assert dac.least_area([long, short]) == long
    assert dac.least_area([short, long]) == long


def test_least_area_takes_the_longer_unit_on_a_tie():
    long = UnitCandidate(3.0, 10.0, EDGE * 0.99)
    short = UnitCandidate(6.0, 5.0, EDGE * 0.99)
    assert dac.least_area([short, long]) == long
    assert dac.least_area([long, short]) == long


def test_smaller_unit_that_misses_the_target_is_passed_over():
    small = UnitCandidate(2.5, 10.0, EDGE * 1.01)
    large = UnitCandidate(3.1, 10.0, EDGE * 0.99)
    assert dac.least_area([small, large]) == large
    assert dac.least_area([large, small]) == large


def reference(units, tt, fast=0.0):
    return ReferenceCandidate(units, {"tt": tt, "fast": fast})


def test_reference_takes_the_fewest_units_within_budget():
    budget = dac.BIAS_BUDGET["tt"]
    over = reference(32, budget * 1.001)
    inside = reference(64, budget * 0.999)
    assert not over.meets() and inside.meets()
    assert dac.choose_reference([over, inside]) == inside
    assert dac.choose_reference([inside, over]) == inside

    quieter = reference(32, budget * 0.5)
    assert dac.choose_reference([inside, quieter]) == quieter
    assert dac.choose_reference([quieter, inside]) == quieter


def test_reference_over_budget_everywhere_takes_the_quietest():
    budget = dac.BIAS_BUDGET["tt"]
    louder, quieter = reference(16, budget * 3), reference(64, budget * 1.2)
    assert dac.choose_reference([louder, quieter]) == quieter
    assert dac.choose_reference([quieter, louder]) == quieter


def test_reference_above_the_iref_limit_is_refused():
    with pytest.raises(SizingError, match="IREF limit"):
        dac.choose_reference([reference(66, 0.0)])


def cascode(width, length, fast):
    return CascodeCandidate(width, length, {"tt": 0.005, "slow": 0.006, "fast": fast})


def test_cascode_takes_the_shortest_within_target():
    target = dac.COMPLIANCE_TARGET
    short_over = cascode(1.0, 3.0, target * 1.0001)
    inside = cascode(0.3, 3.81, target * 0.9999)
    longer = cascode(0.5, 8.47, target * 0.5)
    assert not short_over.meets and inside.meets
    assert dac.choose_cascode([short_over, inside, longer]) == inside
    assert dac.choose_cascode([longer, inside, short_over]) == inside


def test_cascode_without_a_length_in_target_takes_the_smallest_worst():
    worse, better = cascode(1.0, 10.0, 0.0125), cascode(0.5, 10.0, 0.0105)
    assert dac.choose_cascode([worse, better]) == better
    assert dac.choose_cascode([better, worse]) == better
    with pytest.raises(SizingError):
        dac.choose_cascode([])


def replica(series, fast, slow=0.26, tt=0.22):
    return ReplicaCandidate(series, 0.3, 10.0, {"tt": tt, "slow": slow, "fast": fast})


def test_replica_floor_just_past():
    floor = dac.DRAIN_FLOOR_V
    assert replica(2, floor).holds()
    assert not replica(2, floor - 1e-4).holds()
    assert not replica(2, floor + 0.01).holds(dac.DRAIN_MARGIN_V)
    assert not replica(2, 0.18, slow=floor - 1e-4).holds()


def test_replica_takes_the_lowest_level_with_margin():
    floor, margin = dac.DRAIN_FLOOR_V, dac.DRAIN_MARGIN_V
    high, low, short = replica(2, 0.18), replica(1, floor + margin + 0.005), replica(1, floor + margin - 0.005)
    assert dac.choose_replica([high, low, short]) == low
    assert dac.choose_replica([short, low, high]) == low
    with pytest.raises(SizingError, match="no replica bottom"):
        dac.choose_replica([short])


# ----------------------------------------------------------------------------
# Noise and compliance arithmetic
# ----------------------------------------------------------------------------

def test_white_density_passes_the_integrator_unchanged():
    frequency = np.geomspace(10.0, 10e6, 121)
    density = np.full(frequency.shape, 2e-25)
    assert dac.equivalent_density(frequency, density) == pytest.approx(2e-25, rel=0.01)


def test_low_frequency_excess_raises_the_equivalent_density():
    frequency = np.geomspace(10.0, 10e6, 121)
    density = 2e-25 * (1 + 20e3 / frequency)
    assert dac.equivalent_density(frequency, density) > 1.5 * 2e-25


def test_transfer_to_vin_through_qd_and_rb():
    assert dac.transfer_to_input() == pytest.approx((0.025865 / 0.3) ** 2, rel=1e-3)


def test_deviation_is_span_over_the_least_current():
    assert dac.deviation([-3.5e-7, -3.52e-7, -3.535e-7]) == pytest.approx(0.01)
    with pytest.raises(SizingError):
        dac.deviation([3.5e-7, 0.0])


# ----------------------------------------------------------------------------
# ngspice output that must not pass
# ----------------------------------------------------------------------------

LOG = "v(x1.m6) = 2.227761e-01\nv(iref) = 1.006060e-01\n"


def test_printed_values_are_read():
    assert spice.values(LOG, ["v(x1.m6)", "v(iref)"]) == {"v(x1.m6)": 0.2227761, "v(iref)": 0.100606}


@pytest.mark.parametrize("log, message", [
    ("v(iref) = 1.006060e-01\n", "0 values of v(x1.m6)"),
    (LOG + LOG, "2 values of v(x1.m6)"),
    ("v(x1.m6) = 2.2277#1e-01\nv(iref) = 1.0e-01\n", "no number"),
    ("v(x1.m6) = nan\nv(iref) = 1.0e-01\n", "v(x1.m6) = nan"),
    ("", "0 values"),
])
def test_missing_or_garbled_values_raise(log, message):
    with pytest.raises(SpiceError, match=message.replace("(", r"\(").replace(")", r"\)")):
        spice.values(log, ["v(x1.m6)", "v(iref)"])


def test_unit_log_short_of_one_unit_raises():
    log = "".join(f"i(vu{index}) = 5.0e-09\n" for index in range(3))
    assert len(dac.unit_currents(log, 3)) == 3
    with pytest.raises(SpiceError, match=r"i\(vu3\)"):
        dac.unit_currents(log, 4)


def test_tables_that_are_missing_short_or_garbled_raise(tmp_path):
    with pytest.raises(SpiceError, match="no table"):
        spice.table(str(tmp_path / "missing.txt"), 1)
    good = tmp_path / "good.txt"
    good.write_text(" 3.0e-01 -3.47e-07\n 3.5e-01 -3.48e-07\n")
    axis, values = spice.table(str(good), 1, rows=2)
    assert list(axis) == [0.3, 0.35] and values.shape == (2, 1)
    with pytest.raises(SpiceError, match="2 rows, expected 15"):
        spice.table(str(good), 1, rows=15)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 3.0e-01 -3.47e-07\n 3.5e-01 overflow\n")
    with pytest.raises(SpiceError, match="garbled"):
        spice.table(str(garbled), 1)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(SpiceError, match="no table"):
        spice.table(str(empty), 1)


def test_deck_that_ngspice_rejects_raises(tmp_path):
    folder = spice.prepare(str(tmp_path))
    deck = "nokit corner\n.lib cornerMOSlv.lib mos_nokit\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        spice.run(folder, "nokit", deck)


def test_analysis_that_aborts_raises(tmp_path):
    folder = spice.prepare(str(tmp_path))
    deck = ("noise without an ac source\nI1 0 a dc 1u\nR1 a 0 1k\n.control\n"
            "noise v(a) I1 dec 5 1k 10k\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="aborted"):
        spice.run(folder, "aborted", deck)


@pytest.mark.parametrize("command, message", [("wrdata missing.txt v(b)", "no such vector"),
                                              ("print v(b)", "not available")])
def test_vector_that_ngspice_lacks_raises(tmp_path, command, message):
    folder = spice.prepare(str(tmp_path))
    deck = f"missing vector\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nop\n{command}\n.endc\n.end\n"
    with pytest.raises(SpiceError, match=f"reported.*{message}"):
        spice.run(folder, "missing", deck)


def test_run_without_ngspice_raises(tmp_path, monkeypatch):
    folder = spice.prepare(str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not installed"):
        spice.run(folder, "bare", "bare\n.end\n")


def test_run_without_the_kit_setup_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="spiceinit"):
        spice.run(str(tmp_path / "run"), "bare", "bare\n.end\n")


# ----------------------------------------------------------------------------
# Short ngspice runs
# ----------------------------------------------------------------------------

def test_unit_spread_agrees_with_the_hand_figure(tmp_path):
    sigma = runs(tmp_path).unit_sigma(2.5, 10.0, units=200)
    assert 1 / 1.3 < sigma / dac.hand_sigma(2.5, 10.0) < 1.3


def test_unit_spread_repeats_with_its_seed(tmp_path):
    first = runs(tmp_path / "first", seed=3).unit_sigma(2.5, 10.0, units=60)
    again = runs(tmp_path / "again", seed=3).unit_sigma(2.5, 10.0, units=60)
    other = runs(tmp_path / "other", seed=4).unit_sigma(2.5, 10.0, units=60)
    assert first == again != other


def test_starting_block_compliance_at_tt(tmp_path):
    figure = runs(tmp_path).compliance(dac.STARTING, "tt")
    assert figure["drain"] == pytest.approx(0.2228, abs=0.002)
    assert figure["diode"] == pytest.approx(0.1006, abs=0.002)
    assert figure["deviation"] == pytest.approx(0.0078, abs=0.0005)


def test_output_noise_agrees_with_shot_noise_by_hand(tmp_path):
    # In weak inversion each unit's drain noise is 2 q I. The output units give
    # 2 q I_out, and the reference group's 2 q IREF reaches the output times the
    # square of the gain G = I_out / IREF, so the sum is 2 q I_out (1 + G). At
    # 10 kHz a little 1/f noise sits above it, and the gate capacitance has not
    # yet rolled it off. A factor of 2, or a reference left out, falls outside.
    params = cells.load(os.path.join(ROOT, "params", "bias_dac.py"))
    current, frequency, density = runs(tmp_path).noise(params, "tt")
    at_10k = np.interp(4.0, np.log10(frequency), density)
    gain = current / (params.reference_na * 1e-9)
    hand = 2 * 1.602e-19 * current * (1 + gain)
    assert at_10k == pytest.approx(hand, rel=0.25)


# ----------------------------------------------------------------------------
# Generated module and the block's parameters
# ----------------------------------------------------------------------------

def test_generated_module_names_its_command():
    with open(os.path.join(ROOT, "params", "sizing", "dac.py")) as stream:
        lines = stream.read().splitlines()
    assert lines[0] == lines[2] == "# " + "=" * 76
    assert lines[1].startswith("# dac.py: ")
    assert lines[3].startswith(f"# Generated by `{dac.COMMAND} --seed ")


def test_block_takes_the_sized_fields():
    from params.bias_dac import PARAMS
    from params.sizing import dac as sized

    assert (PARAMS.unit_width_um, PARAMS.unit_length_um) == (sized.UNIT_WIDTH_UM, sized.UNIT_LENGTH_UM)
    assert PARAMS.reference_units == sized.REFERENCE_UNITS
    assert (PARAMS.cascode_width_um, PARAMS.cascode_length_um) == (sized.CASCODE_WIDTH_UM, sized.CASCODE_LENGTH_UM)
    assert (PARAMS.replica_bottom_width_um, PARAMS.replica_bottom_length_um, PARAMS.replica_bottom_series) \
        == (sized.REPLICA_BOTTOM_WIDTH_UM, sized.REPLICA_BOTTOM_LENGTH_UM, sized.REPLICA_BOTTOM_SERIES)


def test_sizing_holds_the_block_fields_it_does_not_size():
    from params.bias_dac import PARAMS

    for field in ("name", "switch_width_um", "switch_length_um", "turnaround_width_um",
                  "turnaround_length_um", "turnaround_fingers", "kit"):
        assert getattr(dac.STARTING, field) == getattr(PARAMS, field), field


@pytest.mark.xfail(strict=True, reason="listed miss: the front end's sizing raised the DAC's LSB to 10 nA after "
                                       "the DAC's own sizing ran at 5 nA, which has not been run again; the DAC "
                                       "rows are judged at 10 nA in CI")
def test_sizing_ran_at_the_block_lsb():
    from params.bias_dac import PARAMS

    assert dac.STARTING.lsb_na == PARAMS.lsb_na
