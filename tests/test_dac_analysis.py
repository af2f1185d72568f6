# ============================================================================
# test_dac_analysis.py: DAC linearity, compliance and output reader
# ============================================================================

import os

import pytest

from goose_bias.analysis import dac
from goose_bias.analysis.dac import DacError, Linearity

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "dac")


def case(name):
    return os.path.join(CASES, name)


def figures(name):
    return dac.linearity(dac.read_codes(case(name)))


def line(lsb=5e-9, offset=0.5e-9):
    return [offset + code * lsb for code in range(dac.CODES)]


def bumped(bumps, lsb=5e-9):
    """The ideal line with codes moved by the given LSB each."""
    currents = line(lsb)
    for code, size in bumps.items():
        currents[code] += size * lsb
    return currents


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

def test_short_sequence_by_hand():
    # Currents of 1, 13, 20 and 31 nA over codes 0 to 3. The endpoint LSB is
    # (31 - 1) / 3 = 10 nA. The steps are 12, 7 and 11 nA, or 1.2, 0.7 and
    # 1.1 LSB, so the DNL is +0.2, -0.3 and +0.1. Against the line 1 + 10 k,
    # code 1 is 2 nA high and code 2 is 1 nA low, so the INL is 0, +0.2,
    # -0.1 and 0.
    result = Linearity((1e-9, 13e-9, 20e-9, 31e-9))
    assert result.lsb == pytest.approx(10e-9, rel=1e-12)
    assert result.dnl == pytest.approx((0.2, -0.3, 0.1), abs=1e-12)
    assert result.inl == pytest.approx((0.0, 0.2, -0.1, 0.0), abs=1e-12)
    assert result.dnl_lsb == pytest.approx(0.3, abs=1e-12)
    assert result.inl_lsb == pytest.approx(0.2, abs=1e-12)
    assert result.min_step_lsb == pytest.approx(0.7, abs=1e-12)
    assert result.monotonic == 1


def test_full_range_by_hand():
    # 0.5 nA + 5 nA a code, with code 64 raised by 2 nA: the endpoints stay,
    # so the LSB is 5 nA. Step 63 to 64 is 7 nA (DNL +0.4), step 64 to 65 is
    # 3 nA (DNL -0.4) and code 64 lies 0.4 LSB above the line.
    currents = line()
    currents[64] += 2e-9
    result = dac.linearity(currents)
    assert result.lsb == pytest.approx(5e-9, rel=1e-9)
    assert result.dnl[63] == pytest.approx(0.4, abs=1e-9)
    assert result.dnl[64] == pytest.approx(-0.4, abs=1e-9)
    assert result.inl[64] == pytest.approx(0.4, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(0.4, abs=1e-9)
    assert result.min_step_lsb == pytest.approx(0.6, abs=1e-9)


def test_compliance_by_hand():
    # 400, 404, 410 and 402 nA: (410 - 400) / 400 = 2.5 %, where a share of
    # the largest would give 2.439 % and a factor of 2 would give 5 or 1.25 %
    assert dac.deviation_pct([400e-9, 404e-9, 410e-9, 402e-9]) == pytest.approx(2.5, rel=1e-9)


# ----------------------------------------------------------------------------
# Spec limits
# ----------------------------------------------------------------------------

def test_ideal_case():
    result = figures("ideal.txt")
    assert result.lsb == pytest.approx(5e-9, rel=1e-9)
    assert result.dnl_lsb == pytest.approx(0.0, abs=1e-6)
    assert result.inl_lsb == pytest.approx(0.0, abs=1e-6)
    assert (result.monotonic, result.min_step_lsb) == (1, pytest.approx(1.0, abs=1e-6))


@pytest.mark.parametrize("name, value", [("dnl_past.txt", 0.5001), ("dnl_inside.txt", 0.4999)])
def test_dnl_at_its_limit(name, value):
    result = figures(name)
    assert result.dnl_lsb == pytest.approx(value, abs=1e-6)
    assert (result.dnl_lsb > 0.5) is (value > 0.5)
    assert result.inl_lsb < 1.0


@pytest.mark.parametrize("name, value", [("inl_past.txt", 1.0001), ("inl_inside.txt", 0.9999)])
def test_inl_at_its_limit(name, value):
    result = figures(name)
    assert result.inl_lsb == pytest.approx(value, abs=1e-6)
    assert (result.inl_lsb > 1.0) is (value > 1.0)
    assert result.dnl_lsb < 0.5


@pytest.mark.parametrize("name, monotonic, step", [("step_zero.txt", 0, 0.0),
                                                    ("step_below_zero.txt", 0, -2e-7),
                                                    ("step_above_zero.txt", 1, 2e-7)])
def test_monotonic_at_a_flat_step(name, monotonic, step):
    result = figures(name)
    assert result.monotonic == monotonic
    assert result.min_step_lsb == pytest.approx(step, abs=1e-9)


@pytest.mark.parametrize("name, value", [("compliance_past.txt", 2.001), ("compliance_inside.txt", 1.999),
                                         ("compliance_falling.txt", 2.001)])
def test_compliance_at_its_limit(name, value):
    columns = dac.read_sweep(case(name), ["current"], 15, 0.3, 1.0)
    deviation = dac.deviation_pct(columns["current"])
    assert deviation == pytest.approx(value, abs=1e-6)
    assert (deviation > 2.0) is (value > 2.0)


# ----------------------------------------------------------------------------
# Worst, least and greatest in either order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bumps", [{20: 0.2, 100: -0.35}, {20: -0.35, 100: 0.2},
                                   {20: 0.35, 100: -0.2}, {20: -0.2, 100: 0.35}])
def test_worst_dnl_and_inl_in_either_order(bumps):
    result = dac.linearity(bumped(bumps))
    assert result.dnl_lsb == pytest.approx(0.35, abs=1e-9)
    assert result.inl_lsb == pytest.approx(0.35, abs=1e-9)
    assert result.min_step_lsb == pytest.approx(0.65, abs=1e-9)


@pytest.mark.parametrize("first, second", [(-0.3, -0.6), (-0.6, -0.3)])
def test_least_step_in_either_order(first, second):
    # A step of s nominal LSB at code k moves every code from k on by s - 1
    currents = line()
    for start, step in ((10, first), (90, second)):
        for code in range(start, dac.CODES):
            currents[code] += (step - 1) * 5e-9
    result = dac.linearity(currents)
    assert result.monotonic == 0
    assert result.min_step_lsb == pytest.approx(min(first, second) * 5e-9 / result.lsb, rel=1e-9)
    assert result.steps.index(result.min_step_lsb) == (9 if first < second else 89)


@pytest.mark.parametrize("code, index", [(1, 0), (126, 126)])
def test_first_and_last_steps_count(code, index):
    # code 1 under code 0, or code 126 over code 127, by 1 nA
    currents = line()
    currents[code] = currents[0] - 1e-9 if code == 1 else currents[-1] + 1e-9
    result = dac.linearity(currents)
    assert result.monotonic == 0
    assert result.steps.index(result.min_step_lsb) == index
    assert result.min_step_lsb == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("currents", [[350e-9, 352e-9, 351e-9, 349e-9, 356e-9],
                                      [356e-9, 351e-9, 349e-9, 352e-9, 350e-9]])
def test_greatest_and_least_current_in_either_order(currents):
    assert dac.deviation_pct(currents) == pytest.approx(7 / 349 * 100, rel=1e-9)


# ----------------------------------------------------------------------------
# Figures that cannot be taken
# ----------------------------------------------------------------------------

def test_wrong_code_count_fails():
    with pytest.raises(DacError, match="127 code currents"):
        dac.linearity(line()[:-1])


def test_nan_current_fails():
    currents = line()
    currents[5] = float("nan")
    with pytest.raises(DacError, match="code 5 is nan"):
        dac.linearity(currents)


@pytest.mark.parametrize("top", [0.5e-9, 0.0])
def test_flat_or_falling_endpoints_fail(top):
    currents = line()
    currents[-1] = top
    with pytest.raises(DacError, match="no LSB"):
        dac.linearity(currents)


@pytest.mark.parametrize("currents, message", [([1e-9], "1 compliance points"), ([0.0, 1e-9], "no current sunk"),
                                               ([1e-9, float("inf")], "point 1 is inf")])
def test_compliance_without_a_figure_fails(currents, message):
    with pytest.raises(DacError, match=message):
        dac.deviation_pct(currents)


# ----------------------------------------------------------------------------
# Major carries
# ----------------------------------------------------------------------------

def carry_currents(steps=(), lsb=5e-9):
    """The ideal line at the carry codes, with the step into each upper code given set to that many LSB."""
    currents = line(lsb)
    for code, step in dict(steps).items():
        currents[code] = currents[code - 1] + step * lsb
    return {code: currents[code] for code in dac.CARRY_CODES}


def test_carry_codes():
    assert dac.CARRIES == ((0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64))
    assert dac.CARRY_CODES == (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127)


def test_ideal_carries():
    result = dac.carries(carry_currents())
    assert result.lsb == pytest.approx(5e-9, rel=1e-9)
    assert list(result.steps) == [1, 2, 4, 8, 16, 32, 64]
    assert list(result.steps.values()) == pytest.approx([1.0] * 7, abs=1e-9)
    assert result.monotonic == 1


def test_carry_steps_match_the_sweep():
    # Codes 31 and 64 moved: the endpoints stay, so both forms share the LSB
    currents = bumped({31: 0.3, 64: -0.45, 100: 0.2})
    swept = dac.linearity(currents)
    result = dac.carries({code: currents[code] for code in dac.CARRY_CODES})
    assert result.lsb == pytest.approx(swept.lsb, rel=1e-12)
    for high, step in result.steps.items():
        assert step == pytest.approx(swept.steps[high - 1], abs=1e-12), high
    assert (result.min_step_lsb, result.min_step_code) == (pytest.approx(0.55, abs=1e-9), 64)


@pytest.mark.parametrize("first, second", [(0.4, 0.6), (0.6, 0.4)])
def test_least_carry_step_in_either_order(first, second):
    result = dac.carries(carry_currents({32: first, 64: second}))
    assert result.min_step_lsb == pytest.approx(0.4, abs=1e-9)
    assert result.min_step_code == (32 if first < second else 64)
    assert result.monotonic == 1


@pytest.mark.parametrize("step, monotonic", [(-2e-7, 0), (0.0, 0), (2e-7, 1)])
def test_monotonic_at_a_flat_carry(step, monotonic):
    result = dac.carries(carry_currents({16: step}))
    assert result.monotonic == monotonic
    assert (result.min_step_lsb, result.min_step_code) == (pytest.approx(step, abs=1e-9), 16)


def test_one_falling_carry_is_not_monotonic():
    result = dac.carries(carry_currents({8: 1.2, 64: -0.05}))
    assert result.monotonic == 0
    assert (result.min_step_lsb, result.min_step_code) == (pytest.approx(-0.05, abs=1e-9), 64)


def test_missing_carry_code_fails():
    currents = carry_currents()
    del currents[63]
    with pytest.raises(DacError, match="no current for code 63 "):
        dac.carries(currents)


@pytest.mark.parametrize("value, message", [(float("nan"), "code 31 is nan"), ("3.1e-7x", "code 31 is '3.1e-7x'"),
                                            (None, "code 31 is None")])
def test_garbled_carry_current_fails(value, message):
    currents = carry_currents()
    currents[31] = value
    with pytest.raises(DacError, match=message):
        dac.carries(currents)


@pytest.mark.parametrize("top", [0.5e-9, 0.0])
def test_flat_or_falling_carry_endpoints_fail(top):
    currents = carry_currents()
    currents[127] = top
    with pytest.raises(DacError, match="no LSB"):
        dac.carries(currents)


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("codes_127.txt", "127 rows, expected 128"),
    ("codes_129.txt", "129 rows, expected 128"),
    ("codes_nan.txt", "current is nan"),
    ("codes_word.txt", "no number"),
    ("codes_short_row.txt", "holds 1 values, expected 2"),
    ("codes_out_of_order.txt", "row 10 is at code 11"),
    ("codes_header.txt", "columns v-sweep i\\(vout\\), expected v-sweep current"),
])
def test_garbled_codes_fail(name, message):
    with pytest.raises(DacError, match=message):
        dac.read_codes(case(name))


def test_missing_output_fails(tmp_path):
    with pytest.raises(DacError, match="wrote no table"):
        dac.read_codes(str(tmp_path / "linearity.txt"))


def test_empty_output_fails(tmp_path):
    (tmp_path / "linearity.txt").write_text("")
    with pytest.raises(DacError, match="empty table"):
        dac.read_codes(str(tmp_path / "linearity.txt"))


def test_short_sweep_fails():
    with pytest.raises(DacError, match="14 rows, expected 15"):
        dac.read_sweep(case("compliance_14.txt"), ["current"], 15, 0.3, 1.0)


def test_sweep_off_its_points_fails():
    with pytest.raises(DacError, match="point 1 is at 0.35, expected 0.4"):
        dac.read_sweep(case("compliance_past.txt"), ["current"], 15, 0.3, 1.7)


@pytest.mark.parametrize("text, message", [
    ("", "spot_0 0 times"),
    ("spot_0 = 1e-9\nspot_0 = 1e-9\n", "spot_0 2 times"),
    ("spot_0 = 1e-9x\n", "no number"),
    ("spot_0 = nan\n", "spot_0 = nan"),
    ("spot_1 = 1e-9\n", "spot_0 0 times"),
    ("spot_0 = \n", "spot_0 0 times"),
])
def test_bad_printed_values_fail(text, message):
    with pytest.raises(DacError, match=message):
        dac.read_printed(text, ["spot_0"])


def test_printed_values_are_read():
    text = "No. of Data Rows : 1\nspot_0 = 4.9292358604e-10\nspot_127 = 6.9457402615e-07\n"
    assert dac.read_printed(text, ["spot_0", "spot_127"]) == {"spot_0": pytest.approx(4.9292358604e-10),
                                                               "spot_127": pytest.approx(6.9457402615e-07)}
