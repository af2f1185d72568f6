# ======================================================================
# test_study_trrandom_hold.py: trrandom hold and reference filter studies
# ======================================================================

import math

import numpy as np
import pytest

from studies import load


hold = load("trrandom_hold")
reference = load("reference_filter_noise")


# ----------------------------------------------------------------------
# Hold loss, hand values
# ----------------------------------------------------------------------

def test_static_ratio_at_three_tenths():
    # e^-0.3 = 0.740818, (1 - 0.740818) / 0.3 = 0.863939, 2 / 0.3 * 0.136061
    assert hold.static_hold_ratio(0.3) == pytest.approx(0.907072, abs=1e-5)


def test_sampled_ratio_at_three_tenths():
    # A = 0.136061, B = (e^0.3 - 1) / 0.3 - 1 = 0.166196, e^2 = 7.389056
    # 2 / 0.3 * (7.389056 A - B) / 6.389056 = 0.875627
    assert hold.sampled_hold_ratio(0.3, 1.0) == pytest.approx(0.875627, abs=1e-5)
    assert hold.snr_error_db(0.875627) == pytest.approx(0.5769, abs=1e-3)


def test_edge_ratio_at_three_tenths():
    assert hold.edge_hold_ratio(0.3) == pytest.approx(2 * math.tanh(0.15) / 0.3, rel=1e-12)
    assert hold.edge_hold_ratio(0.3) == pytest.approx(0.992567, abs=1e-5)


def test_continuous_variances():
    assert hold.continuous_static_variance(4e-17, 1e6, 10e-6) == pytest.approx(1.0)
    assert hold.continuous_sampled_variance(4e-17, 1e6, 10e-6, 10e-6) \
        == pytest.approx(1 - math.exp(-2), rel=1e-12)
    assert hold.source_sigma(4e-17, 3e-6) == pytest.approx(2.58199e-6, rel=1e-5)


def test_window_sum_agrees_with_closed_form():
    step = 3e-6
    ratios = [hold.window_hold_ratio(step, 10e-6, 1e-3 + phase, 1e-3 + phase + 10e-6)
              for phase in np.linspace(0.0, step, 600, endpoint=False)]
    assert np.mean(ratios) == pytest.approx(hold.sampled_hold_ratio(0.3, 1.0), abs=2e-4)


def test_window_on_hold_edges_matches_edge_ratio():
    assert hold.window_hold_ratio(3e-6, 10e-6, 0.0, 30e-6) \
        == pytest.approx(hold.edge_hold_ratio(0.3), rel=1e-9)


def test_sampled_ratio_tends_to_static():
    assert hold.sampled_hold_ratio(0.3, 30.0) == pytest.approx(hold.static_hold_ratio(0.3), rel=1e-9)


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

def test_largest_step_sits_on_the_loss_limit():
    window = 10e-6 - 20e-9
    limit = hold.largest_step(10e-6, window, 0.02)
    y = window / 10e-6
    assert 1 - hold.sampled_hold_ratio(limit / 10e-6, y) == pytest.approx(0.02, abs=1e-9)
    assert 1 - hold.sampled_hold_ratio(1.01 * limit / 10e-6, y) > 0.02
    assert 1 - hold.sampled_hold_ratio(0.99 * limit / 10e-6, y) < 0.02


def test_static_test_edges():
    assert hold.passes_static_test(0.9001)
    assert not hold.passes_static_test(0.8999)
    assert hold.passes_static_test(1.0999)
    assert not hold.passes_static_test(1.1001)


def test_static_fail_probability_hand_value():
    # z = (0.9 - 0.907072) / (0.907072 * sqrt(2 / 1800)) = -0.2339, Q(0.2339) = 0.4075
    assert hold.static_fail_probability(0.907072, 1800) == pytest.approx(0.4075, abs=2e-3)


@pytest.mark.parametrize("call", [
    lambda: hold.static_hold_ratio(0.0),
    lambda: hold.edge_hold_ratio(-0.1),
    lambda: hold.sampled_hold_ratio(1.2, 1.0),
    lambda: hold.largest_step(10e-6, 10e-6, 0.0),
    lambda: hold.window_hold_ratio(1e-6, 10e-6, 5e-6, 5e-6),
    lambda: hold.snr_error_db(0.0),
    lambda: hold.static_fail_probability(0.9, 0.0),
])
def test_bad_arguments_raise(call):
    with pytest.raises(ValueError):
        call()


# ----------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------

def write_raw(path, names, table, points=None, flags="real"):
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(np.asarray(table, dtype="<f8").tobytes())


def test_raw_round_trip(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, ["time", "v(out)"], [[0.0, 1.0], [1e-6, 2.0], [1e-6, 2.0], [2e-6, 3.0]])
    time, value = hold.read_raw(str(path))
    assert list(value) == [1.0, 2.0, 2.0, 3.0]


def test_raw_missing_raises(tmp_path):
    with pytest.raises(RuntimeError):
        hold.read_raw(str(tmp_path / "absent.raw"))


def test_raw_truncated_raises(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(out)"], [[0.0, 1.0], [1e-6, 2.0]], points=3)
    with pytest.raises(RuntimeError):
        hold.read_raw(str(path))


def test_raw_garbled_header_raises(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: test\nNo. Variables: two\nBinary:\n" + bytes(32))
    with pytest.raises(RuntimeError):
        hold.read_raw(str(path))


def test_raw_without_output_node_raises(tmp_path):
    path = tmp_path / "other.raw"
    write_raw(path, ["time", "v(rst)"], [[0.0, 1.0], [1e-6, 2.0]])
    with pytest.raises(RuntimeError):
        hold.read_raw(str(path))


def test_raw_time_backwards_raises(tmp_path):
    path = tmp_path / "backwards.raw"
    write_raw(path, ["time", "v(out)"], [[0.0, 1.0], [2e-6, 2.0], [1e-6, 3.0]])
    with pytest.raises(RuntimeError):
        hold.read_raw(str(path))


def test_sample_without_time_point_raises():
    time = np.array([0.0, 1e-5, 2e-5])
    value = np.array([0.0, 1.0, 2.0])
    assert list(hold.sample_at(time, value, np.array([1e-5, 2e-5]))) == [1.0, 2.0]
    with pytest.raises(RuntimeError):
        hold.sample_at(time, value, np.array([1.5e-5]))
    with pytest.raises(RuntimeError):
        hold.sample_at(time, value, np.array([3e-5]))


def test_run_without_raw_raises(tmp_path):
    deck = "broken deck\nInoise 0 out dc 0 trrandom(2 1u 0 1 0)\n.control\nset num_threads=1\n" \
           "tran 1u 10u\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        hold.run_deck(deck, str(tmp_path))


# ----------------------------------------------------------------------
# Short ngspice runs
# ----------------------------------------------------------------------

def test_static_run_repeats_with_fixed_seed(tmp_path):
    first = hold.run_static(3e-6, str(tmp_path), record_tau=300)
    second = hold.run_static(3e-6, str(tmp_path), record_tau=300)
    assert first["ratio"] == second["ratio"]
    assert 0.7 < first["ratio"] < 1.1


def test_sampled_run_counts_symbols(tmp_path):
    result = hold.run_sampled(3e-6, str(tmp_path), symbols=300, offsets=3)
    assert result["symbols"] == 300
    assert 0.6 < result["ratio"] < 1.2


# ----------------------------------------------------------------------
# Reference filter, sinc-squared weighting
# ----------------------------------------------------------------------

FREQUENCY = np.geomspace(1.0, 100e6, 401)


def test_white_density_passes_whole():
    density = np.full(FREQUENCY.size, 3e-25)
    assert reference.passed_fraction(FREQUENCY, density, 10e-6) \
        == pytest.approx(1.0 - 2 * 10e-6 * 10.0, abs=5e-4)


def test_single_pole_against_hand_value():
    # tau = 7.9577 us, 1 - 0.79577 (1 - e^-1.25664) = 0.43070
    assert reference.single_pole_fraction(20e3, 10e-6) == pytest.approx(0.43070, abs=1e-4)
    shape = 1.0 / (1.0 + (FREQUENCY / 20e3) ** 2)
    kept = reference.passed_fraction(FREQUENCY, shape, 10e-6, flat_hz=1.0)
    assert kept == pytest.approx(0.43070, abs=2e-3)


def test_corner_of_single_pole():
    gain = 1.0 / np.sqrt(1.0 + (FREQUENCY / 20e3) ** 2)
    assert reference.corner_frequency(FREQUENCY, gain) == pytest.approx(20e3, rel=5e-3)


def test_corner_just_past_the_sweep_raises():
    gain = np.sqrt(np.linspace(1.0, 0.51, FREQUENCY.size))
    with pytest.raises(ValueError):
        reference.corner_frequency(FREQUENCY, gain)
    gain = np.sqrt(np.linspace(1.0, 0.49, FREQUENCY.size))
    assert reference.corner_frequency(FREQUENCY, gain) < FREQUENCY[-1]


def test_density_outside_sweep_raises():
    with pytest.raises(ValueError):
        reference.density_at(FREQUENCY, np.ones(FREQUENCY.size), 200e6)


@pytest.mark.parametrize("text", [
    "",
    "1.0 2.0\nnot a number\n",
    "\n".join(f"{f:e} {-1.0:e} {f:e} {1.0:e}" for f in FREQUENCY),
    "\n".join(f"{f:e} {1.0:e}" for f in FREQUENCY),
])
def test_bad_spectrum_raises(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        reference.read_spectrum(str(path), 2)


def test_missing_spectrum_raises(tmp_path):
    with pytest.raises(RuntimeError):
        reference.read_spectrum(str(tmp_path / "absent.txt"), 1)


def test_operating_point_missing_or_garbled_raises():
    names = reference.OPERATING_NAMES
    good = "\n".join(f"{name} = 1.0e-07" for name in names)
    assert reference.parse_operating_point(good)["matched_current"] == pytest.approx(1e-7)
    with pytest.raises(RuntimeError):
        reference.parse_operating_point("\n".join(good.splitlines()[1:]))
    with pytest.raises(RuntimeError):
        reference.parse_operating_point(good.replace("matched_current = 1.0e-07",
                                                     "matched_current = nan-ish"))


def test_reference_deck_runs(tmp_path):
    operating, spectra = reference.run_deck(str(tmp_path))
    assert abs(operating["matched_current"]) == pytest.approx(320e-9, rel=0.01)
    assert operating["@n.xref.nsg13_lv_nmos[gm]"] == pytest.approx(1.24e-6, rel=0.05)
    frequency, values = spectra["filtered"]
    assert frequency[0] == pytest.approx(1.0) and frequency[-1] == pytest.approx(100e6)
