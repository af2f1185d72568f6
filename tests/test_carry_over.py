# ============================================================================
# test_carry_over.py: carry-over fit, its sequence and its deck
# ============================================================================

import math
import re
from itertools import product
from types import SimpleNamespace

import numpy as np
import pytest

from benchtools import bench, printed, whole_run, whole_run_with
from goose_bias.analysis import carry, tile
from goose_bias.analysis.carry import CarryError
from goose_bias.analysis.frontend import Settings
from goose_bias.blocks.readout_tile import PORTS, schematic
from params.readout_tile import PARAMS

RATE     = {"SIGNOFF_SYMBOL_RATE": "100000.0"}
SYMBOL_S = 10e-6

carrying = bench("carry_over")
STATES   = carrying.STATES
DROPPED  = carrying.DROPPED


def synthetic(step, share, share2=0.0, offset=0.45, states=STATES):
    """Samples of offset + step * present + carry * previous + carry2 * two back, carry a share of the step."""
    samples = []
    for index, state in enumerate(states):
        previous = states[index - 1] if index >= 1 else 0
        before = states[index - 2] if index >= 2 else 0
        samples.append(offset + step * (state + share * previous + share2 * before))
    return samples


def sample_lines(samples):
    return "\n".join(f"sample_{index} = {value:.10g}" for index, value in enumerate(samples)) + "\n"


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

def test_sequence_holds_every_history_twice():
    assert DROPPED >= carry.HISTORY and len(STATES) - DROPPED >= 16
    histories = [STATES[index - 2:index + 1] for index in range(DROPPED, len(STATES))]
    assert {history: histories.count(history) for history in set(histories)} == {
        history: 2 for history in product((0, 1), repeat=3)}
    assert carry.transitions(STATES, DROPPED) == {(0, 0): 4, (0, 1): 4, (1, 0): 4, (1, 1): 4}


@pytest.mark.parametrize("states, missing", [((0, 0, 0, 1, 1, 1), "1 to 0"),
                                             ((1, 1, 1, 0, 0, 0), "0 to 1"),
                                             ((1, 1, 0, 1, 1, 0, 1, 1), "0 to 0"),
                                             ((0, 0, 1, 0, 0, 1, 0, 0), "1 to 1")])
def test_a_sequence_without_a_transition_fails(states, missing):
    with pytest.raises(CarryError, match=f"hold no transition from {missing}"):
        carry.fit(synthetic(-0.01, 0.05, states=states), states, 2)


def test_every_missing_transition_is_named():
    states = (0, 0, 0, 0, 0, 1)
    with pytest.raises(CarryError, match="hold no transition from 1 to 0, 1 to 1, so"):
        carry.fit(synthetic(-0.01, 0.05, states=states), states, 2)


def test_a_sequence_that_ties_two_back_to_the_present_fails():
    # two back is always the opposite of the present state, so the second fit cannot part them
    states = (0, 0, 1, 1) * 4
    with pytest.raises(CarryError, match="does not set the 4 terms of two symbols of memory apart"):
        carry.fit(synthetic(-0.01, 0.05, states=states), states, 2)


@pytest.mark.parametrize("states, dropped, message", [(STATES, 1, "1 dropped symbols leave no 2"),
                                                      ((1, 1), 2, "keep none"),
                                                      ((1, 1, 0, 2, 1), 2, "other than 0 and 1")])
def test_a_sequence_that_cannot_be_fitted_fails(states, dropped, message):
    with pytest.raises(CarryError, match=message):
        carry.fit([0.4] * len(states), states, dropped)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_known_share():
    # a 10 mV step that keeps 0.5 mV of the previous state is a 5 % share
    result = carry.fit(synthetic(0.010, 0.05), STATES, DROPPED)
    assert result.carry_pct == pytest.approx(5.0, abs=1e-9)
    assert result.step == pytest.approx(0.010, abs=1e-12)
    assert result.offset == pytest.approx(0.45, abs=1e-12)
    assert result.carry2_pct == pytest.approx(0.0, abs=1e-9)
    assert result.residual < 1e-12


def test_figures_by_hand():
    result = dict(carry.figures(synthetic(-0.0087, 0.055, share2=0.004), STATES, DROPPED))
    assert result["carry2_pct"] == pytest.approx(0.4, abs=1e-9)
    assert result["symbols"] == 16

    # The two-back state is balanced against the others, so the first fit keeps
    # the step and the share and leaves that term over, 17.4 uV either way on
    # every sample around an offset 17.4 uV lower.
    assert result["step_mv"] == pytest.approx(-8.7, abs=1e-9)
    assert result["carry_pct"] == pytest.approx(5.5, abs=1e-9)
    assert result["residual_uv"] == pytest.approx(17.4, rel=1e-6)
    assert result["offset_mv"] == pytest.approx(450 - 0.0174, abs=1e-9)


@pytest.mark.parametrize("step, share, expected", [(-0.010, 0.05, 5.0), (-0.010, -0.05, -5.0),
                                                   (0.010, -0.05, -5.0), (-0.010, 0.0, 0.0)])
def test_share_sign_follows_the_step(step, share, expected):
    # a sample that leans toward the previous state's level is a positive share, whatever the step's sign
    assert carry.fit(synthetic(step, share), STATES, DROPPED).carry_pct == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("share", [0.0199, 0.0201, -0.0199, -0.0201])
def test_shares_either_side_of_two_percent(share):
    # the row's bound of 2 % is judged by signoff, so the fit must tell these apart
    result = carry.fit(synthetic(-0.0096, share), STATES, DROPPED)
    assert result.carry_pct == pytest.approx(share * 100, abs=1e-7)
    assert (abs(result.carry_pct) <= 2) == (abs(share) < 0.02)


def test_noise_leaves_the_share():
    noise = np.random.default_rng(7).normal(0.0, 20e-6, len(STATES))
    result = carry.fit(np.array(synthetic(-0.010, 0.05)) + noise, STATES, DROPPED)
    assert result.carry_pct == pytest.approx(5.0, abs=0.5)
    assert 5e-6 < result.residual < 40e-6


@pytest.mark.parametrize("count", [len(STATES) - 1, len(STATES) + 1])
def test_a_sample_count_other_than_the_symbols_fails(count):
    samples = (synthetic(-0.01, 0.05) * 2)[:count]
    with pytest.raises(CarryError, match=f"{count} samples for {len(STATES)} symbols"):
        carry.fit(samples, STATES, DROPPED)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "0.4x", None])
def test_a_sample_that_is_no_number_fails(bad):
    samples = synthetic(-0.01, 0.05)
    samples[5] = bad
    with pytest.raises(CarryError, match="sample 5"):
        carry.fit(samples, STATES, DROPPED)


def test_no_step_fails():
    with pytest.raises(CarryError, match="fitted step of .* no larger than the fit's resolution"):
        carry.fit([0.45] * len(STATES), STATES, DROPPED)


@pytest.mark.parametrize("step, fails", [(0.9e-9 * 0.45, True), (1.1e-9 * 0.45, False)])
def test_a_step_at_the_rounding_floor(step, fails):
    # samples near 0.45 V round at 1e-9 of that, and a step within it is no step
    samples = synthetic(step, 0.05)
    if fails:
        with pytest.raises(CarryError, match="no larger than the fit's resolution"):
            carry.fit(samples, STATES, DROPPED)
    else:
        assert carry.fit(samples, STATES, DROPPED).carry_pct == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("step, fails", [(-99e-6, True), (-101e-6, False), (99e-6, True), (101e-6, False)])
def test_a_step_at_the_fit_scatter(step, fails):
    # a two-back term of 200 uV leaves exactly 100 uV rms in the first fit, and no change to its step
    scatter = [200e-6 * (STATES[index - 2] - 0.5) for index in range(len(STATES))]
    samples = np.array(synthetic(step, 0.05)) + scatter
    if fails:
        with pytest.raises(CarryError, match="no larger than the fit's resolution of 0.0001 V"):
            carry.fit(samples, STATES, DROPPED)
    else:
        result = carry.fit(samples, STATES, DROPPED)
        assert result.residual == pytest.approx(100e-6) and result.carry_pct == pytest.approx(5.0)


# ----------------------------------------------------------------------------
# Printed samples
# ----------------------------------------------------------------------------

def test_printed_samples_are_read_in_order():
    samples = synthetic(-0.01, 0.05)
    assert carrying.read_samples("ngspice banner\n" + sample_lines(samples)) == pytest.approx(samples, abs=1e-10)


@pytest.mark.parametrize("change, message", [(("sample_7 = ", "sampled_7 = "), "sample_7 0 times"),
                                             (("sample_7 = ", "sample_7 = 0.4x"), "which is no number"),
                                             (("sample_7 = ", "sample_7 = nan\nsample_70 = "), "sample_7 = nan"),
                                             (("sample_3 = ", "sample_3 = 0.4\nsample_3 = "), "sample_3 2 times")])
def test_garbled_printed_samples_fail(change, message):
    text = sample_lines(synthetic(-0.01, 0.05)).replace(*change, 1)
    with pytest.raises(CarryError, match=message):
        carrying.read_samples(text)


def test_garbled_output_exits_non_zero(tmp_path, monkeypatch, capsys):
    # the calibration and the transient are stood in for, so the bench's own reading and fit are run
    samples = synthetic(-0.01, 0.05)
    point = SimpleNamespace(vin=0.63, nodes={"vin": 0.63})
    monkeypatch.setattr(tile, "calibrate", lambda *_: SimpleNamespace(code=58, point=point))
    monkeypatch.setattr(carrying.bench, "run", lambda *_: sample_lines(samples).replace("sample_9 = ", "sample_9 = --"))
    code, output = whole_run_with(carrying, tmp_path, monkeypatch, capsys, schematic(PARAMS), RATE)
    assert code == 1 and output.out == ""
    assert "carry_over: ngspice printed sample_9 = '--" in output.err

    monkeypatch.setattr(carrying.bench, "run", lambda *_: sample_lines(samples))
    code, output = whole_run_with(carrying, tmp_path, monkeypatch, capsys, schematic(PARAMS), RATE)
    assert code == 0, output.err
    assert "carry_pct = 5\n" in output.out and "code = 58\n" in output.out


def test_bench_without_a_symbol_rate_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_SYMBOL_RATE", raising=False)
    code, output = whole_run(carrying, tmp_path, monkeypatch, capsys, schematic(PARAMS))
    assert code == 1 and output.out == ""
    assert "SIGNOFF_SYMBOL_RATE is not set" in output.err


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_lines(tmp_path):
    settings = Settings(folder=str(tmp_path), header="/h/header.spice", netlist="/h/cells.spice", corner="tt",
                        vdd=1.2, seed="", kelvin=300.15)
    point = SimpleNamespace(vin=0.6306412345, nodes={"vin": 0.6306412345, "xdut.ibias": 0.8232})
    return carrying.deck_text(settings, PORTS, SimpleNamespace(code=58, point=point), 320.0, SYMBOL_S).splitlines()


def numbers(line, head):
    assert line.startswith(head) and line.endswith(")")
    return [float(word) for word in line[len(head):-1].split()]


def reset_asserted(times, pulse):
    """Whether reset is past the middle of its rising edge and not yet at the middle of its falling one."""
    high, low, delay, fall, rise, width, period = pulse
    assert (high, low) == (1.2, 0.0)
    phase = np.asarray(times) % period
    return (phase < delay + fall / 2) | (phase >= delay + fall + width + rise / 2)


def rising_edge(index, pulse):
    """Where reset starts to rise at the end of symbol index."""
    _, _, delay, fall, _, width, period = pulse
    return index * period + delay + fall + width


def test_deck_steps_the_sensor_while_reset_is_asserted(tmp_path):
    lines = deck_lines(tmp_path)
    assert lines[0] == "* carry_over: readout_tile at code 58 over 18 symbols of 10 us at tt"
    assert "VHOLD hold 0 DC 0.6306412345" in lines and ".nodeset v(xdut.ibias)=0.8232" in lines
    assert "tran 2e-08 0.00018 0 2e-08" in lines
    pulse = numbers(next(line for line in lines if line.startswith("VRESET")), "VRESET rst 0 PULSE(")
    points = numbers(next(line for line in lines if line.startswith("VSTATE")), "VSTATE state 0 PWL(")
    times, levels = points[0::2], points[1::2]
    assert times == sorted(times) and levels[0] == STATES[0]

    # every segment that moves the state lies inside one asserted reset, one a symbol start
    moves = [(start, stop) for start, stop, before, after in zip(times, times[1:], levels, levels[1:])
             if before != after]
    changes = [index for index in range(1, len(STATES)) if STATES[index] != STATES[index - 1]]
    assert [round(start / SYMBOL_S) for start, _ in moves] == changes
    for start, stop in moves:
        assert reset_asserted(np.linspace(start, stop, 11), pulse).all()

    # the level held through each symbol is its state
    held = [np.interp((index + 0.5) * SYMBOL_S, times, levels) for index in range(len(STATES))]
    assert held == list(STATES)


def test_deck_samples_just_before_each_reset_edge(tmp_path):
    lines = deck_lines(tmp_path)
    pulse = numbers(next(line for line in lines if line.startswith("VRESET")), "VRESET rst 0 PULSE(")
    samples = [re.fullmatch(r"meas tran at_(\d+) find v\(vout\) at=(\S+)", line) for line in lines]
    found = [(int(match.group(1)), float(match.group(2))) for match in samples if match]
    assert [index for index, _ in found] == list(range(len(STATES)))
    for index, time in found:
        assert f"print sample_{index}" in lines

        # the next reset's rising edge starts 10 ns later, and reset is still open then
        edge = rising_edge(index, pulse)
        assert edge == pytest.approx((index + 1) * SYMBOL_S - 50e-9)
        assert edge - 20e-9 < time < edge
        assert not reset_asserted([time, edge], pulse).any()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_carry_over_bench_on_the_schematic(tmp_path, monkeypatch, capsys):
    code, output = whole_run_with(carrying, tmp_path, monkeypatch, capsys, schematic(PARAMS), RATE)
    assert code == 0, output.err
    figures = printed(output.out)
    assert figures["symbols"] == 16 and 1 < figures["code"] < 127
    assert figures["step_mv"] < 0

    # V1 is still settling toward the previous state when integration starts, so the share is positive
    assert 0 < figures["carry_pct"] < 20


@pytest.mark.xfail(strict=True, reason="listed miss: the sized front end keeps 0.18 % of the step from two symbols "
                                       "back on the schematic tile at tt, where the front end as first built kept "
                                       "under 0.01 %, so the one-symbol fit leaves about 2 uV rms")
def test_two_symbols_back_hold_under_a_tenth_of_a_percent(tmp_path, monkeypatch, capsys):
    code, output = whole_run_with(carrying, tmp_path, monkeypatch, capsys, schematic(PARAMS), RATE)
    assert code == 0, output.err
    figures = printed(output.out)
    assert abs(figures["carry2_pct"]) < 0.1 and figures["residual_uv"] < 1
