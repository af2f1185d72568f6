# ============================================================================
# test_noise_analysis.py: noise groups, windowed variance and their checks
# ============================================================================

import math
import struct

import numpy as np
import pytest

from goose_bias.analysis import frontend, noise, tile
from goose_bias.analysis.bench import BenchError
from goose_bias.blocks.readout_tile import schematic
from params.readout_tile import PARAMS

KELVIN = 300.15
WHITE = 1.66e-26


def flat(value, low=1e-3, high=1e10):
    return np.array([low, high]), np.array([value, value])


# ----------------------------------------------------------------------------
# Window and variance against closed forms
# ----------------------------------------------------------------------------

def rc_variance(density, resistance, capacitance, length):
    """White current into R || C, reset at zero and sampled after length, over every frequency."""
    tau = resistance * capacitance
    return density / 2 * tau / (2 * capacitance ** 2) * (1 - math.exp(-2 * length / tau))


@pytest.mark.parametrize("tau_over_length", [0.3, 1.0, 30.0])
def test_windowed_variance_of_white_current_into_rc(tau_over_length):
    length = 9.7e-6
    capacitance = 10e-12
    resistance = tau_over_length * length / capacitance
    frequency, density = flat(WHITE)
    shape = noise.rc_window(resistance, capacitance, length)
    found = noise.windowed_variance(frequency, density, shape, 1e-2, 1e9)
    assert found == pytest.approx(rc_variance(WHITE, resistance, capacitance, length), rel=0.01)


def test_band_edges_take_their_share():
    length, capacitance, resistance = 9.7e-6, 10e-12, 1e6
    frequency, density = flat(WHITE)
    shape = noise.rc_window(resistance, capacitance, length)
    whole = noise.windowed_variance(frequency, density, shape, 1e-2, 1e9)
    band = noise.windowed_variance(frequency, density, shape, 100.0, 100e6)

    # below 100 Hz the weight is the final response squared; above 100 MHz it falls as 1/f^2
    low = 100.0 * WHITE * shape.final ** 2
    high = WHITE / (2 * math.pi * capacitance) ** 2 * (1 + math.exp(-2 * length / 1e-5)) / 100e6
    assert whole - band == pytest.approx(low + high, rel=0.05)


def test_transform_of_rc_response():
    length, capacitance, resistance = 9.7e-6, 10e-12, 1e6
    tau = resistance * capacitance
    shape = noise.rc_window(resistance, capacitance, length, points=4001)
    for hertz in (10.0, 1e5, 3e6):
        pole = 1 / tau + 2j * math.pi * hertz
        exact = (1 - np.exp(-pole * length)) / (capacitance * pole)
        assert abs(shape.transform([hertz])[0]) == pytest.approx(abs(exact), rel=0.005)


def test_reset_variance_decays_over_the_window():
    length, capacitance, resistance = 9.7e-6, 10e-12, 1e6
    shape = noise.rc_window(resistance, capacitance, length, points=8001)
    decay = math.exp(-length / (resistance * capacitance))
    expected = 1.380649e-23 * KELVIN / capacitance * decay ** 2
    assert noise.reset_variance(KELVIN, capacitance, shape) == pytest.approx(expected, rel=0.002)


# ----------------------------------------------------------------------------
# Matched filter
# ----------------------------------------------------------------------------

def test_matched_filter_of_white_input_is_integrate_and_dump():
    frequency, density = flat(WHITE)
    symbol = 10e-6
    found = noise.matched_filter_snr(frequency, density, 300e-12, symbol, 1e-2, 1e10)
    assert found == pytest.approx(noise.ideal_snr(300e-12, symbol, WHITE), rel=0.005)


@pytest.mark.parametrize("tau_over_symbol, ratio", [(1.0, 2 * (1 - math.exp(-1)) ** 2 / (1 - math.exp(-2))),
                                                    (1000.0, 1.0)])
def test_windowed_snr_lies_under_the_matched_filter(tau_over_symbol, ratio):
    # A step of current into R || C over the whole symbol against the same white current:
    # tau = T is 0.34 dB under the matched filter, a long tau meets it.
    symbol, capacitance, step = 10e-6, 10e-12, 300e-12
    resistance = tau_over_symbol * symbol / capacitance
    frequency, density = flat(WHITE)
    shape = noise.rc_window(resistance, capacitance, symbol, points=4001)
    window = noise.snr_db(step * shape.final / 2, noise.windowed_variance(frequency, density, shape, 1e-2, 1e10))
    bound = 10 * math.log10(noise.matched_filter_snr(frequency, density, step, symbol, 1e-2, 1e10))
    assert window - bound == pytest.approx(10 * math.log10(ratio), abs=0.02)
    assert noise.check_bound(window, bound) >= -noise.BOUND_SLACK_DB


def test_windowed_snr_above_the_bound_fails():
    assert noise.check_bound(10.0, 10.0 + noise.BOUND_SLACK_DB) == pytest.approx(noise.BOUND_SLACK_DB)
    assert noise.check_bound(10.0 + noise.BOUND_SLACK_DB, 10.0) == pytest.approx(-noise.BOUND_SLACK_DB)
    with pytest.raises(BenchError, match="exceeds the matched-filter bound"):
        noise.check_bound(10.0 + 2 * noise.BOUND_SLACK_DB, 10.0)
    with pytest.raises(BenchError, match="exceeds the matched-filter bound"):
        noise.check_bound(12.0, 11.0)
    assert noise.check_bound(11.0, 12.0) == pytest.approx(1.0)


# ----------------------------------------------------------------------------
# Figures and their inputs
# ----------------------------------------------------------------------------

def test_snr_from_half_step_and_variance():
    assert noise.snr_db(1e-3, 1e-7) == pytest.approx(10.0)
    assert noise.snr_db(-1e-3, 1e-7) == pytest.approx(10.0)
    for half, variance in [(0.0, 1e-7), (1e-3, 0.0), (1e-3, -1e-7), (float("nan"), 1e-7), ("word", 1e-7)]:
        with pytest.raises(BenchError):
            noise.snr_db(half, variance)


def test_shares():
    assert noise.share_pct(8.0, 100.0) == pytest.approx(8.0)
    assert noise.share_pct(8.01, 100.0) > 8.0
    for part, whole in [(-1.0, 100.0), (1.0, 0.0), (float("inf"), 1.0)]:
        with pytest.raises(BenchError):
            noise.share_pct(part, whole)


def test_interpolation_is_straight_on_log_axes():
    frequency = np.array([1.0, 1e4, 1e8])
    density = 1e-24 / frequency + 1e-26
    found = noise.interpolate(frequency, density, [1.0, 1e4, 1e8])
    assert np.allclose(found, density)
    halfway = noise.interpolate(frequency, density, [100.0])[0]
    assert halfway == pytest.approx(math.sqrt(density[0] * density[1]))


@pytest.mark.parametrize("density, grid, message", [
    ([1.0, -1.0], [2.0], "negative"),
    ([1.0, float("nan")], [2.0], "negative or not finite"),
    ([1.0, 1.0], [0.5], "leaves the simulated"),
    ([1.0, 1.0], [20.0], "leaves the simulated"),
    ([1.0], [2.0], "densities for"),
])
def test_bad_densities_fail(density, grid, message):
    with pytest.raises(BenchError, match=message):
        noise.interpolate([1.0, 10.0], density, grid)


def test_falling_frequencies_fail():
    with pytest.raises(BenchError, match="do not rise"):
        noise.interpolate([10.0, 1.0], [1.0, 1.0], [5.0])


@pytest.mark.parametrize("times, response, message", [
    ([0.0, 1e-6], [0.0, 1.0], "at least three"),
    ([1e-9, 1e-6, 2e-6], [0.0, 1.0, 2.0], "start at zero"),
    ([0.0, 2e-6, 1e-6], [0.0, 1.0, 2.0], "start at zero and rise"),
    ([0.0, 1e-6, 2e-6], [0.0, -1.0, -2.0], "does not raise it"),
    ([0.0, 1e-6, 2e-6], [0.0, float("nan"), 2.0], "not finite"),
])
def test_bad_step_responses_fail(times, response, message):
    with pytest.raises(BenchError, match=message):
        noise.window(times, response)


# ----------------------------------------------------------------------------
# Raw files and element terms
# ----------------------------------------------------------------------------

def raw_file(path, names, rows, flags="real", count=None, cut=0):
    header = ["Title: case", "Date: none", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {count or len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tunit" for index, name in enumerate(names)]
    body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return str(path)


# PSP103 names two components flicker, of which one carries the 1/f noise
NAMES = ["frequency", "inoise_spectrum", "onoise_r.xdut.x1.nr1", "onoise_r.xdut.x1.nr1_1overf",
         "onoise_r.xdut.x1.nr1_thermal", "onoise_n.xdut.x2.nsg13_lv_pmos", "onoise_n.xdut.x2.nsg13_lv_pmos_flicker",
         "onoise_n.xdut.x2.nsg13_lv_pmos_flicker", "onoise_n.xdut.x2.nsg13_lv_pmos_idid", "onoise_r.xsensor.rshot",
         "onoise_spectrum"]


def rows():
    found = []
    for hertz in (1.0, 1e3, 1e6):
        resistor, flicker_r, mos, flicker_m, shot = 3.0, 0.1, 4.0, 2.0, 1.0
        thermal_m = math.sqrt(mos ** 2 - flicker_m ** 2)
        thermal_r = math.sqrt(resistor ** 2 - flicker_r ** 2)
        total = math.sqrt(resistor ** 2 + mos ** 2 + shot ** 2)
        found.append([hertz, total / 2, resistor, flicker_r, thermal_r, mos, 0.0, flicker_m, thermal_m, shot, total])
    return found


def test_terms_split_totals_from_components(tmp_path):
    found = noise.terms(noise.read_raw(raw_file(tmp_path / "noise.raw", NAMES, rows())))
    assert sorted(found.devices) == ["n.xdut.x2.nsg13_lv_pmos", "r.xdut.x1.nr1", "r.xsensor.rshot"]
    assert found.devices["n.xdut.x2.nsg13_lv_pmos"] == pytest.approx([16.0] * 3)
    assert found.flicker["n.xdut.x2.nsg13_lv_pmos"] == pytest.approx([4.0] * 3)
    assert found.flicker["r.xdut.x1.nr1"] == pytest.approx([0.01] * 3)
    assert found.input_total == pytest.approx(found.total / 4)


def test_parts_add_up_and_the_rest_is_unassigned(tmp_path):
    found = noise.terms(noise.read_raw(raw_file(tmp_path / "noise.raw", NAMES, rows())))
    sums, flicker = noise.part_densities(found, {"rb": ("xdut.x1.",), "sensor": ("xsensor.",)})
    assert sums["rb"] == pytest.approx([9.0] * 3)
    assert sums["sensor"] == pytest.approx([1.0] * 3)
    assert sums[noise.UNASSIGNED] == pytest.approx([16.0] * 3)
    assert flicker[noise.UNASSIGNED] == pytest.approx([4.0] * 3)
    assert "other" not in sums


def test_a_prefix_claims_no_longer_name(tmp_path):
    found = noise.terms(noise.read_raw(raw_file(tmp_path / "noise.raw", NAMES, rows())))
    sums, _ = noise.part_densities(found, {"rb": ("xdut.x",), "x2": ("xdut.x2.",)})
    assert sums["x2"] == pytest.approx([0.0] * 3)
    sums, _ = noise.part_densities(found, {"x2": ("xdut.x2.",), "rb": ("xdut.x",)})
    assert sums["x2"] == pytest.approx([16.0] * 3)


def test_a_shared_name_counts_as_flicker_where_it_falls(tmp_path):
    # r3_cmc names its 1/f and its thermal term both body
    names = ["frequency", "inoise_spectrum", "onoise_n.xdut.x3.nr1", "onoise_n.xdut.x3.nr1_body",
             "onoise_n.xdut.x3.nr1_body", "onoise_spectrum"]
    table = []
    for hertz, fall in [(1.0, 1.0), (10.0, 1 / 4.9), (100.0, 0.01)]:
        table.append([hertz, 1.0, math.sqrt(1 + fall), math.sqrt(fall), 1.0, math.sqrt(1 + fall)])
    found = noise.terms(noise.read_raw(raw_file(tmp_path / "just.raw", names, table)))
    assert "n.xdut.x3.nr1" not in found.flicker
    table[1][3] = math.sqrt(1 / 5.0)
    table[1][2] = table[1][5] = math.sqrt(1 + 1 / 5.0)
    found = noise.terms(noise.read_raw(raw_file(tmp_path / "past.raw", names, table)))
    assert found.flicker["n.xdut.x3.nr1"] == pytest.approx([1.0, 0.2, 0.01])


def test_a_total_named_twice_fails(tmp_path):
    names = NAMES[:-1] + ["onoise_r.xsensor.rshot", "onoise_spectrum"]
    table = [row[:-1] + [row[-2], row[-1]] for row in rows()]
    with pytest.raises(BenchError, match="twice"):
        noise.terms(noise.read_raw(raw_file(tmp_path / "noise.raw", names, table)))


def test_terms_that_miss_the_total_fail(tmp_path):
    table = rows()
    for row in table:
        row[-1] *= 1.01
    found = noise.terms(noise.read_raw(raw_file(tmp_path / "noise.raw", NAMES, table)))
    with pytest.raises(BenchError, match="add up"):
        noise.part_densities(found, {"rb": ("xdut.x1.",)})


def test_element_paths():
    assert noise.element_path("n.xdut.x12.nsg13_lv_nmos") == "xdut.x12.nsg13_lv_nmos"
    assert noise.element_path("r1") == "r1"
    with pytest.raises(BenchError):
        noise.element_path("r.")


@pytest.mark.parametrize("change, message", [
    ({"cut": 8}, "bytes of values"),
    ({"flags": "complex"}, "expected a real plot"),
    ({"count": 12}, "variables listed"),
])
def test_garbled_raw_files_fail(tmp_path, change, message):
    path = raw_file(tmp_path / "noise.raw", NAMES, rows(), **change)
    with pytest.raises(BenchError, match=message):
        noise.read_raw(path)


def test_missing_raw_file_and_missing_vectors_fail(tmp_path):
    with pytest.raises(BenchError, match="no raw file"):
        noise.read_raw(str(tmp_path / "none.raw"))
    (tmp_path / "ascii.raw").write_text("Title: x\nValues:\n")
    with pytest.raises(BenchError, match="no binary section"):
        noise.read_raw(str(tmp_path / "ascii.raw"))
    names = [name for name in NAMES if name != "inoise_spectrum"]
    table = [[value for index, value in enumerate(row) if index != 1] for row in rows()]
    with pytest.raises(BenchError, match="inoise_spectrum"):
        noise.terms(noise.read_raw(raw_file(tmp_path / "noise.raw", names, table)))


def test_raw_file_of_ngspice(tmp_path):
    deck = ("noise of one resistor\nR1 a 0 1meg\nC1 a 0 1p\nI1 0 a dc 0 ac 1\n.control\nset num_threads=1\n"
            "noise v(a) I1 dec 1 10 1k 1\nsetplot noise1\nset filetype=binary\nwrite noise.raw\n.endc\n.end\n")
    frontend.run(deck, str(tmp_path), "noise")
    found = noise.terms(noise.read_raw(str(tmp_path / "noise.raw")))
    assert list(found.devices) == ["r1"]
    assert found.input_total == pytest.approx([4 * 1.380649e-23 * KELVIN / 1e6] * 3, rel=1e-4)


# ----------------------------------------------------------------------------
# Resistor chains
# ----------------------------------------------------------------------------

def resistor(name, one, two):
    return frontend.Device((name,), "rppd", {"1": one, "2": two, "bn": "VSS"}, 1)


def test_chains_follow_mid_points_to_their_ends():
    devices = [resistor("xa", "VIN", "m1"), resistor("xb", "m1", "m2"), resistor("xc", "m2", "VB"),
               resistor("xd", "VSS", "VSS"), resistor("xe", "VDD", "V1"),
               frontend.Device(("xq",), "npn13g2", {"c": "V1", "b": "VIN", "e": "VSS", "bn": "VSS"}, 1)]
    chains = noise.resistor_chains(devices)
    assert sorted(len(members) for members in chains.values()) == [1, 3]
    assert {device.path[0] for device in chains[frozenset(("VIN", "VB"))]} == {"xa", "xb", "xc"}


def test_a_junction_ends_three_chains():
    devices = [resistor("xa", "VIN", "m1"), resistor("xb", "m1", "VB"), resistor("xc", "m1", "VSS")]
    assert sorted(noise.resistor_chains(devices)) == sorted(frozenset(("m1", end)) for end in ("VIN", "VB", "VSS"))


def test_a_closed_loop_fails():
    devices = [resistor("xa", "m1", "m2"), resistor("xb", "m2", "m1")]
    with pytest.raises(BenchError, match="0 ends"):
        noise.resistor_chains(devices)


def test_two_chains_on_one_pair_fail():
    devices = [resistor("xa", "VIN", "VB"), resistor("xb", "VIN", "m1"), resistor("xc", "m1", "VB")]
    with pytest.raises(BenchError, match="two resistor chains"):
        noise.resistor_chains(devices, ports=("VIN", "VB"))


# ----------------------------------------------------------------------------
# Groups of the tile
# ----------------------------------------------------------------------------

def test_groups_of_the_schematic_tile():
    text = schematic(PARAMS)
    groups = noise.tile_groups(text, tile.CELL, tile.find_tile_devices(text))
    counts = {name: sum(device.count for device in getattr(groups, name)) for name in groups.__dataclass_fields__}
    front = PARAMS.frontend
    assert counts == {"rb": front.rb.segments, "q0": front.q0_devices, "qd": front.qd_devices,
                      "mirror": front.mirror_fingers * (1 + front.mirror_gain), "dac": 460, "r1": front.r1.segments,
                      "p0": front.p0_fingers, "rs2": front.rs2.segments, "r2": front.r2.segments, "reset": 6}
    assert counts["rb"] == 49 and counts["r2"] == 23
    assert sorted(device.path[-1] for device in groups.reset) == ["xant_rst", "xant_rst", "xinvn", "xinvp", "xrn",
                                                                   "xrp"]
    prefixes = groups.prefixes()
    assert prefixes["sensor"] == ("xsensor.",)
    assert prefixes["p0"] == ("xdut.xfrontend.xdevices_fe_p0.xp0.",)
    assert "xdut.xfrontend.xdevices_fe_reset_p.xrp." in prefixes["reset"]


def with_device(line):
    return schematic(PARAMS).replace(".ends devices_fe_p0", f"{line}\n.ends devices_fe_p0")


@pytest.mark.parametrize("line, holds", [
    ("XLEAK VOUT VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1", False),
    ("XTIED VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1", True),
    ("XEXTRA VOUT VSS cap_cmim w=5u l=5u m=1", True),
])
def test_a_device_that_no_part_reaches_fails(line, holds):
    text = with_device(line)
    if holds:
        noise.tile_groups(text, tile.CELL, tile.find_tile_devices(text))
    else:
        with pytest.raises(BenchError, match=r"1 devices are in no noise group \(xfrontend.xdevices_fe_p0.xleak\)"):
            noise.tile_groups(text, tile.CELL, tile.find_tile_devices(text))


def test_a_group_that_no_part_reaches_fails():
    # the inverter off RST leaves it and the PMOS switch that it drives in no group
    text = schematic(PARAMS).replace("Xdevices_fe_inverter RST RSTB", "Xdevices_fe_inverter RSTX RSTB")
    with pytest.raises(BenchError, match="4 devices are in no noise group"):
        noise.tile_groups(text, tile.CELL, tile.find_tile_devices(text))


def test_a_missing_chain_fails():
    text = schematic(PARAMS).replace("Xres_rhigh_1meg VOUT VSS VSS", "Xres_rhigh_1meg VOUT R2X VSS")
    with pytest.raises(BenchError, match="no resistor chain from VOUT to VSS"):
        noise.tile_groups(text, tile.CELL, tile.find_tile_devices(text))
