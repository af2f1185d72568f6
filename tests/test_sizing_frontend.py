# ============================================================================
# test_sizing_frontend.py: front end sizing, its constraints and one point
# ============================================================================

import contextlib
import dataclasses
import io
import math
from types import SimpleNamespace

import pytest

from benchtools import corner_files, environment, printed
from goose_bias.analysis import calibration, injection, noise, snr, tile
from goose_bias.analysis.tile import TileError
from goose_bias.blocks import readout_tile
from goose_bias.sizing import frontend as sizing

RATE = {"SIGNOFF_SYMBOL_RATE": "100000.0"}

FIGURES = {"snr_window_db": 11.0, "bias_share_pct": 5.0, "carry_pct": 1.0, "q0_ua": 3.0, "dac_na": 900.0,
           "ibias_v": 0.7, "power_uw": 7.0, "q0_margin_mv": 500.0, "p0_margin_mv": 600.0,
           "flicker_share_pct": 4.0, "snr_mf_db": 12.0}
POINT = sizing.Point(lsb_na=7.5, code=100, r1_drop_v=0.48, p0_width_um=8.0, c1_side_um=12.0, qd_devices=2,
                     mirror_length_um=10.0)


def result(point=POINT, **changes):
    corners = {corner: dict(FIGURES) for corner in sizing.CORNERS}
    for key, value in changes.items():
        corner, figure = key.split("__")
        corners[corner][figure] = value
    return sizing.Result(point, 160e3, 900.0, corners)


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def test_points_lie_on_their_steps_and_bounds():
    point = sizing.point_of([7.3, 99.6, 0.477, 8.04, 60.0, 2.4, 4.0])
    assert point == sizing.Point(lsb_na=7.5, code=100, r1_drop_v=0.48, p0_width_um=8.0, c1_side_um=45.0,
                                 qd_devices=2, mirror_length_um=5.0)
    assert isinstance(point.code, int) and isinstance(point.qd_devices, int)
    assert sizing.point_of(sizing.vector_of(point)) == point


def test_tile_params_carry_the_point():
    params = sizing.tile_params(POINT, 160e3, 900.0, sizing.UNSET_TARGETS)
    assert params.dac.lsb_na == 7.5 and params.dac.reference_na == pytest.approx(480.0)
    front = params.frontend
    assert (front.qd_devices, front.p0_width_um, front.p0_length_um, front.c1_side_um, front.r1_ohm) == \
        (2, 8.0, 4.0, 12.0, 160e3)


# ----------------------------------------------------------------------------
# Constraints and cost
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, name", [
    ({"tt__power_uw": 8.01}, "power"),
    ({"slow__bias_share_pct": 8.01}, "bias_slow"),
    ({"fast__carry_pct": 2.01}, "carry_fast"),
    ({"fast__carry_pct": -2.01}, "carry_fast"),
    ({"slow__ibias_v": 0.299}, "ibias_slow"),
    ({"tt__q0_margin_mv": -0.1}, "q0_tt"),
    ({"fast__p0_margin_mv": 399.9}, "p0_fast"),
])
def test_a_figure_just_past_its_bound_breaks_one_constraint(change, name):
    found = result(**change)
    broken = [key for key, value in found.violations().items() if value > 0]
    assert broken == [name] and not found.feasible
    assert found.cost > -found.worst_db


@pytest.mark.parametrize("change", [{"tt__power_uw": 8.0}, {"slow__bias_share_pct": 8.0}, {"fast__carry_pct": -2.0},
                                    {"slow__ibias_v": 0.3}, {"tt__q0_margin_mv": 0.0}, {"fast__p0_margin_mv": 400.0}])
def test_a_figure_on_its_bound_holds(change):
    found = result(**change)
    assert found.feasible and found.cost == pytest.approx(-11.0)


@pytest.mark.parametrize("code, holds", [(15, False), (16, True), (120, True), (121, False)])
def test_code_range(code, holds):
    assert result(dataclasses.replace(POINT, code=code)).feasible == holds


@pytest.mark.parametrize("first, second", [(10.2, 11.5), (11.5, 10.2)])
def test_worst_corner_is_taken_in_either_order(first, second):
    found = result(tt__snr_window_db=first, fast__snr_window_db=second)
    assert found.worst_db == 10.2 and found.cost == pytest.approx(-10.2)


def test_a_failed_point_costs_most_and_cannot_be_chosen():
    failed = sizing.Result(POINT, 0.0, 0.0, {}, error="ngspice on op_100.cir failed")
    assert failed.cost == sizing.FAILED and not failed.feasible
    search = sizing.Search(lambda point: failed)
    search.cost(sizing.vector_of(POINT))
    with pytest.raises(sizing.SizingError, match="no point"):
        search.best()


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def synthetic(point):
    """A smooth stand-in for the runs, best near LSB 7.5 nA, code 100 and a 0.48 V drop."""
    snr = 12.0 - (point.lsb_na - 7.5) ** 2 / 10 - ((point.code - 100) / 40) ** 2 - (point.r1_drop_v - 0.48) ** 2
    figures = dict(FIGURES, snr_window_db=snr, bias_share_pct=4.0 + 10.0 / point.lsb_na / point.qd_devices)
    return sizing.Result(point, 160e3, 900.0, {corner: dict(figures) for corner in sizing.CORNERS})


def test_a_rerun_with_the_same_seed_finds_the_same_point():
    start = sizing.starting_point()
    texts = []
    for _ in range(2):
        found = sizing.search(synthetic, 3, start, generations=2, population=2, parallel=False)
        best = found.best()
        texts.append(sizing.module_text("python3 -m goose_bias.sizing.frontend --seed 3", best, 3, len(found.results)))
    assert texts[0] == texts[1]
    assert "Q0_TARGET_UA     = {'tt': 3.0, 'slow': 3.0, 'fast': 3.0}" in texts[0]
    other = sizing.search(synthetic, 4, start, generations=2, population=2, parallel=False)
    assert set(other.results) != set(found.results)


def test_module_names_its_command():
    text = sizing.module_text("python3 -m goose_bias.sizing.frontend --seed 1", result(), 1, 57)
    lines = text.splitlines()
    assert lines[3] == "# Generated by `python3 -m goose_bias.sizing.frontend --seed 1`; run it again rather than editing."
    assert "CODE             = 100" in lines and "LSB_NA           = 7.5" in lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def one_point(tmp_path_factory):
    """The sizing's figures at tt, then the snr bench's windowed figures at the Q0 current the sizing read."""
    folder = tmp_path_factory.mktemp("one_point")
    output, errors = io.StringIO(), io.StringIO()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(calibration, "FOLDER", str(folder / "calibration"))
        point = dataclasses.replace(sizing.starting_point(), code=60)
        r1_ohm, bias_na = sizing.r1_for(point, str(folder / "first"))
        params = sizing.tile_params(point, r1_ohm, bias_na, sizing.UNSET_TARGETS)
        figures = sizing.corner_figures(str(folder / "tt"), "tt", params, point.code)

        targets = dict(sizing.UNSET_TARGETS, tt=figures["q0_ua"])
        (folder / "bench").mkdir()
        header, netlist = corner_files(folder / "bench", readout_tile.schematic(params))
        for key, value in dict(environment(folder / "bench", header, netlist), **RATE).items():
            patch.setenv(key, value)
        measure = windowed_measure(dataclasses.replace(params, q0_target_ua=targets))
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = tile.run_bench("snr", measure)
    return SimpleNamespace(point=point, figures=figures, code=code, error=errors.getvalue(),
                           direct=printed(output.getvalue()) if code == 0 else {})


def windowed_measure(params):
    """The snr bench up to its windowed figures, made as injection.measure makes them ahead of the transient."""
    def measure(settings, ports, devices):
        symbol_s = 1.0 / tile.symbol_rate()
        reference_na = params.dac.reference_na
        calibrated = tile.calibrate(settings, ports, devices, params.q0_target_ua, reference_na, "snr")
        with open(settings.netlist, errors="replace") as stream:
            groups = noise.tile_groups(stream.read(), tile.CELL, devices)
        timing = snr.Timing(symbol_s, lag_s=injection.STATE_LAG_S)
        step = snr.step_run("snr", settings, ports, calibrated, reference_na, timing, "step")
        found, capacitance, _ = snr.noise_run("snr", settings, ports, groups, calibrated, reference_na, step.level)
        rate = snr.rate(found, step.step, step.shape, symbol_s, settings.kelvin, capacitance)
        return snr.window_figures(found, rate, capacitance, calibrated.code, snr.lower_edge(symbol_s))

    return measure


def test_one_point_against_a_direct_run_of_the_bench(one_point):
    assert one_point.code == 0, one_point.error
    direct, figures = one_point.direct, one_point.figures
    assert direct["code"] == one_point.point.code
    assert direct["edge_hz"] == pytest.approx(100.0)
    assert direct["bias_share_pct"] == pytest.approx(figures["bias_share_pct"], rel=0.01)
    assert direct["flicker_share_pct"] == pytest.approx(figures["flicker_share_pct"], rel=0.01)
    assert direct["snr_mf_db"] == pytest.approx(figures["snr_mf_db"], abs=0.02)
    assert math.isfinite(figures["carry_pct"]) and figures["power_uw"] > 0


def test_one_point_window_snr_against_the_bench(one_point):
    assert one_point.code == 0, one_point.error
    assert one_point.direct["snr_window_db"] == pytest.approx(one_point.figures["snr_window_db"], abs=0.02)


def test_a_target_above_the_slow_corners_reach_stops_the_calibration(tmp_path):
    params = sizing.base_params()
    settings = sizing.corner_files(str(tmp_path), "slow", readout_tile.schematic(params))
    ports, devices, _ = sizing.tile_op(settings, 127, params.dac.reference_na)
    with pytest.raises(TileError, match="at slow, the target of 20 uA lies outside"):
        tile.calibrate(settings, ports, devices, {"slow": 20.0}, params.dac.reference_na, "reach")
