# ============================================================================
# test_merge.py: parallel kit devices merged, on cases and the tile
# ============================================================================

import os
import time
from dataclasses import dataclass

import pytest

from benchtools import ROOT, corner_files
from goose_bias.analysis import bench, frontend, merge, noise, tile
from goose_bias.analysis.bench import BenchError
from goose_bias.analysis.frontend import Settings
from params.readout_tile import PARAMS

CASES        = os.path.join(ROOT, "tests", "cases", "merge")
EXTRACTED    = os.path.join(ROOT, "build", "extracted", "readout_tile.spice")

CODE         = 77
REFERENCE_NA = PARAMS.dac.reference_na
TRANSISTORS  = ("sg13_lv_nmos", "sg13_lv_pmos", "npn13g2")

CURRENT_TOLERANCE = 1e-4
NOISE_TOLERANCE   = 5e-3
NOISE_HZ          = 10e3
HOLD_V            = 0.6

NMOS = "sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0"


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def cell(*lines):
    return "\n".join([".subckt cell VDD VSS A B", *lines, ".ends cell", ""])


def calls(text):
    return [line for line in text.splitlines() if line.startswith("X")]


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def test_fingers_merge():
    merged, summary = merge.merge_text(case("fingers.spice"))
    assert calls(merged) == [
        "X1 OUT IN VSS VSS sg13_lv_nmos ad=5.1e-13 pd=3.68e-06 as=5.1e-13 ps=3.68e-06 w=1.5u l=0.13u pre_layout=0 m=3",
        "X2 OUT BIAS VDD VDD sg13_lv_pmos ad=6.8e-13 pd=4.68e-06 as=6.8e-13 ps=4.68e-06 w=2u l=8.5u pre_layout=0 m=2",
        "X7 VSS IN dantenna l=0.78u w=0.78u",
        "X8 VSS IN dantenna l=0.78u w=0.78u",
        "X9 BIAS BIAS VSS VSS npn13g2 nx=1",
        "X10 BIAS BIAS VSS VSS npn13g2 nx=1",
        "X12 OUT VSS cap_cmim l=10.1u w=10.1u m=2",
        "X15 OUT net_1 VSS rppd l=39.91u w=0.5u b=0"]
    assert (summary.devices, summary.instances, summary.dropped) == (16, 8, 4)
    assert summary.model("sg13_lv_nmos") == merge.ModelCount("sg13_lv_nmos", 4, 1, 1)
    assert summary.among(TRANSISTORS) == merge.ModelCount("+".join(TRANSISTORS), 10, 4, 3)


def test_other_lines_kept():
    text = case("fingers.spice")
    merged, _ = merge.merge_text(text)
    kept = [line for line in text.splitlines() if not line.startswith("X")]
    assert [line for line in merged.splitlines() if not line.startswith("X")] == kept
    assert "Cw1 OUT VSS\n+ 3.4e-15\n" in merged


def test_subckt_calls_kept():
    text = "\n".join([".subckt inner A B", f"X1 A B B B {NMOS}", ".ends inner",
                      cell("XA A B inner", "XB A B inner", f"X1 A B VSS VSS {NMOS}"), ""])
    merged, summary = merge.merge_text(text)
    assert "XA A B inner" in merged and "XB A B inner" in merged
    assert (summary.devices, summary.instances) == (2, 2)


def test_shared_source_apart():
    merged, _ = merge.merge_text(cell(
        "X1 A B VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0 ps=0 w=1.5u l=0.13u",
        "X2 A B VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u",
        "X3 A B VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0 ps=0 w=1.5u l=0.13u"))
    assert calls(merged) == ["X1 A B VSS VSS sg13_lv_nmos ad=5.1e-13 pd=3.68e-06 as=0 ps=0 w=1.5u l=0.13u m=2",
                             "X2 A B VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u"]


def test_shared_source_limit():
    # the kit draws the junctions itself at as <= 1e-50
    merged, _ = merge.merge_text(cell(
        "X1 A B VSS VSS sg13_lv_nmos as=0 w=1.5u l=0.13u",
        "X2 A B VSS VSS sg13_lv_nmos as=1.01e-50 w=1.5u l=0.13u",
        "X3 A B VSS VSS sg13_lv_nmos as=1e-50 w=1.5u l=0.13u"))
    assert calls(merged) == ["X1 A B VSS VSS sg13_lv_nmos as=5e-51 w=1.5u l=0.13u m=2",
                             "X2 A B VSS VSS sg13_lv_nmos as=1.01e-50 w=1.5u l=0.13u"]


@pytest.mark.parametrize("changed", ["w=1.51u l=0.13u", "w=1.5u l=0.14u", "w=1.5u l=0.13u ng=2"])
def test_geometry_apart(changed):
    merged, _ = merge.merge_text(cell(f"X1 A B VSS VSS {NMOS}",
                                      f"X2 A B VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u {changed} "
                                      f"pre_layout=0"))
    assert len(calls(merged)) == 2


def test_nets_in_terminal_order():
    merged, _ = merge.merge_text(cell(f"X1 A B VSS VSS {NMOS}", f"X2 VSS B A VSS {NMOS}"))
    assert len(calls(merged)) == 2


def test_same_value_written_two_ways():
    merged, _ = merge.merge_text(cell(f"X2 A B VSS VSS {NMOS}", f"X1 A B VSS VSS {NMOS.replace('w=1.5u', 'w=1500n')}"))
    assert calls(merged) == [
        "X1 A B VSS VSS sg13_lv_nmos ad=5.1e-13 pd=3.68e-06 as=5.1e-13 ps=3.68e-06 w=1500n l=0.13u pre_layout=0 m=2"]


def test_unequal_junctions_either_order():
    small = "sg13_lv_nmos ad=0.4p pd=3u as=0.3p ps=2u w=1.5u l=0.13u"
    large = "sg13_lv_nmos ad=0.6p pd=4u as=0.7p ps=3.5u w=1.5u l=0.13u"
    forward, _ = merge.merge_text(cell(f"X9 A B VSS VSS {small}", f"X10 A B VSS VSS {large}"))
    backward, _ = merge.merge_text(cell(f"X10 A B VSS VSS {large}", f"X9 A B VSS VSS {small}"))
    assert calls(forward) == calls(backward) == [
        "X9 A B VSS VSS sg13_lv_nmos ad=5e-13 pd=3.5e-06 as=5e-13 ps=2.75e-06 w=1.5u l=0.13u m=2"]


def test_reordered_cell_same_lines():
    text = case("fingers.spice")
    lines = text.splitlines()
    body = [line for line in lines if line.startswith("X")]
    shuffled = "\n".join([*lines[:3], *reversed(body), *lines[3 + len(body):]]) + "\n"
    assert sorted(calls(merge.merge_text(shuffled)[0])) == sorted(calls(merge.merge_text(text)[0]))


def test_rail_tied_dropped():
    merged, summary = merge.merge_text(cell(
        "X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=8.87085n ps=0.01303 w=0.3u l=0.13u",
        "X1 VDD vdd VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=8.5u",
        "X2 VSS VSS VSS A sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u"))
    assert calls(merged) == ["X2 VSS VSS VSS A sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u"]
    assert (summary.devices, summary.instances, summary.dropped) == (3, 1, 2)


def test_existing_m_counted():
    merged, summary = merge.merge_text(cell(
        "X1 A B VSS VSS sg13_lv_nmos ad=0.4p pd=3u as=0.4p ps=3u w=1.5u l=0.13u m=3",
        "X2 A B VSS VSS sg13_lv_nmos ad=0.8p pd=3u as=0.8p ps=3u w=1.5u l=0.13u"))
    assert calls(merged) == ["X1 A B VSS VSS sg13_lv_nmos ad=5e-13 pd=3e-06 as=5e-13 ps=3e-06 w=1.5u l=0.13u m=4"]
    assert (summary.devices, summary.instances) == (4, 1)


def test_single_finger_untouched():
    line = f"X1 A B VSS VSS {NMOS} m=2"
    assert calls(merge.merge_text(cell(line))[0]) == [line]


# ----------------------------------------------------------------------------
# Unreadable netlists
# ----------------------------------------------------------------------------

UNREADABLE = {
    "no model":            (cell("* fingers", "X1 w=1u l=1u"), 3, "names no nets and model"),
    "no value":            (cell(f"X1 A B VSS VSS {NMOS}", "X2 A B VSS VSS sg13_lv_nmos l=1u w="), 3, "has no value"),
    "bad number":          (cell("X1 A B VSS VSS sg13_lv_nmos w=1.5x l=1u"), 2, "is no number"),
    "expression":          (cell("X1 A B VSS VSS sg13_lv_nmos w={wide} l=1u"), 2, "is no number"),
    "fractional m":        (cell(f"X1 A B VSS VSS {NMOS} m=1.5"), 2, "no whole device count"),
    "zero m":              (cell(f"X1 A B VSS VSS {NMOS} m=0"), 2, "no whole device count"),
    "net after params":    (cell("X1 A B VSS sg13_lv_nmos w=1u VSS"), 2, "follows the parameters"),
    "twice given":         (cell("X1 A B VSS VSS sg13_lv_nmos w=1u W=2u"), 2, "given twice"),
    "unknown model":       (cell("X1 A B VSS VSS nokit_nmos w=1u l=1u"), 2, "no kit model"),
    "terminals":           (cell("X1 A B VSS sg13_lv_nmos w=1u l=1u"), 2, "which has 4 terminals"),
    "named twice":         (cell(f"X1 A B VSS VSS {NMOS}", f"x1 A B VSS VSS {NMOS}"), 3, "named again after line 2"),
    "orphan continuation": ("* no line before\n\n+ w=1u\n", 3, "continuation follows no line"),
    "nested subckt":       (cell(".subckt inner A"), 2, "opens inside"),
    "stray ends":          ("* cell\n.ends cell\n", 2, ".ends without .subckt"),
    "no ends":             ("* cell\n.subckt cell A B\nX1 A B VSS rppd l=1u w=0.5u b=0\n", 2, "has no .ends"),
}


@pytest.mark.parametrize("kind", UNREADABLE)
def test_unreadable_line_fails(kind):
    text, number, words = UNREADABLE[kind]
    with pytest.raises(BenchError, match=rf"^line {number}: .*{words}"):
        merge.merge_text(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(merge.MergeError, match="nothing.spice: no netlist"):
        merge.merged_netlist(str(tmp_path / "nothing.spice"), str(tmp_path))


def test_unreadable_file_names_path(tmp_path):
    path = tmp_path / "broken.spice"
    path.write_text(cell("X1 A B VSS VSS nokit_nmos w=1u"))
    with pytest.raises(merge.MergeError, match=r"broken.spice: line 2: "):
        merge.merged_netlist(str(path), str(tmp_path / "out"))
    assert not (tmp_path / "out").exists()


def test_merged_file(tmp_path):
    source = os.path.join(CASES, "fingers.spice")
    path = merge.merged_netlist(source, str(tmp_path))
    with open(path) as stream:
        lines = stream.read().splitlines()
    assert lines[0] == "* generated by goose_bias.analysis.merge from fingers.spice"
    assert "\n".join(lines[1:]) + "\n" == merge.merge_text(case("fingers.spice"))[0]


def test_copies_in_two_folders_merge_alike(tmp_path):
    # every bench gets its own copy of the netlist, and the shared calibration is keyed by the merged text
    texts = []
    for folder in ("one", "two"):
        (tmp_path / folder).mkdir()
        copy = tmp_path / folder / "cells.spice"
        copy.write_text(case("fingers.spice"))
        with open(merge.merged_netlist(str(copy), str(tmp_path / folder))) as stream:
            texts.append(stream.read())
    assert texts[0] == texts[1]


# ----------------------------------------------------------------------------
# Extracted tile
# ----------------------------------------------------------------------------

def extracted():
    assert os.path.isfile(EXTRACTED), f"{EXTRACTED} is missing, so make extract has not run"
    with open(EXTRACTED) as stream:
        return stream.read()


def test_tile_counts():
    _, summary = merge.merge_text(extracted())
    transistors = summary.among(TRANSISTORS)
    assert (transistors.devices, transistors.instances, transistors.dropped) == (524, 45, 48)
    assert summary.model("npn13g2").instances == 10


def test_tile_walks():
    text = extracted()
    merged, _ = merge.merge_text(text)
    before, after = tile.find_tile_devices(text), tile.find_tile_devices(merged)
    for group in ("q0", "qd", "p0", "c2"):
        assert sum(device.count for device in getattr(after.frontend, group)) == \
               sum(device.count for device in getattr(before.frontend, group))
    assert [device.count for device in after.mirror_input] == [4]
    assert after.ibias_net == before.ibias_net

    groups = noise.tile_groups(merged, tile.CELL, after)
    assert sum(device.count for device in groups.mirror) == 8
    live = [device for device in frontend.walk(text, tile.CELL, noise.TERMINALS)
            if len(set(device.terminals.values())) > 1]
    assert sum(device.count for device in frontend.walk(merged, tile.CELL, noise.TERMINALS)) == len(live)


@dataclass(frozen=True)
class TileRun:
    settings: object
    ports: list
    devices: object
    point: object
    outputs: tuple
    seconds: float


def mirror_outputs(text, devices):
    """The mirror's output devices: PMOS on the IBIAS gate that are not diode-connected."""
    return tuple(device for device in frontend.walk(text, tile.CELL) if device.model == "sg13_lv_pmos"
                 and device.terminals["g"] == devices.ibias_net and device.terminals["d"] != devices.ibias_net)


def op_run(folder, path):
    folder.mkdir()
    with open(path) as stream:
        text = stream.read()
    header, netlist = corner_files(folder, text)
    settings = Settings(folder=str(folder), header=str(header), netlist=str(netlist), corner="tt", vdd=1.2, seed="",
                        kelvin=300.15)
    ports = bench.subckt_ports(str(netlist), tile.CELL)
    devices = tile.find_tile_devices(text)
    outputs = mirror_outputs(text, devices)

    lines = tile.deck_head(f"merge: {tile.CELL} at code {CODE}, reset open, sensor's far end open", settings, ports,
                           CODE, REFERENCE_NA)
    lines += tile.op_control(devices)
    for index, device in enumerate(outputs):
        lines += [f"let mirror_out_{index} = {device.probe('ids')}", f"print mirror_out_{index}"]
    lines += [".endc", ".end", ""]

    start = time.perf_counter()
    output = bench.run("\n".join(lines), str(folder), "op")
    seconds = time.perf_counter() - start
    point = tile.tile_point(output, devices, settings.vdd, CODE)
    values = bench.read_printed(output, [f"mirror_out_{index}" for index in range(len(outputs))])
    return TileRun(settings, ports, devices, point, tuple(values.values()), seconds)


@pytest.fixture(scope="module")
def tile_runs(tmp_path_factory):
    extracted()
    folder = tmp_path_factory.mktemp("merge_tile")
    merged = merge.merged_netlist(EXTRACTED, str(folder))
    return {"unmerged": op_run(folder / "unmerged", EXTRACTED), "merged": op_run(folder / "merged", merged)}


def currents(run):
    point = run.point
    return {"q0": point.q0_ic, "qd": point.qd_ic, "p0": point.p0_ids, "mirror_in": point.dac_ic,
            "mirror_out": abs(sum(run.outputs)), "vdd": point.i_vdd}


def test_tile_op_currents(tile_runs):
    before, after = currents(tile_runs["unmerged"]), currents(tile_runs["merged"])
    differences = {name: after[name] / before[name] - 1 for name in before}
    print(f"op {tile_runs['unmerged'].seconds:.2f} s unmerged, {tile_runs['merged'].seconds:.2f} s merged, "
          + ", ".join(f"{name} {value * 100:+.2e} %" for name, value in differences.items()))
    assert all(value > 0 for value in before.values())
    assert all(abs(value) < CURRENT_TOLERANCE for value in differences.values()), differences


def noise_deck(run, hold_v, hold_a):
    title = f"merge: {tile.CELL} at code {CODE}, reset open, VOUT held, noise at VOUT at {NOISE_HZ:g} Hz"
    lines = tile.deck_head(title, run.settings, run.ports, CODE, REFERENCE_NA, hold_v=hold_v)
    lines += ["* input for .noise and a fixed hold on VOUT",
              "IDRIVE 0 vin DC 0 AC 1",
              f"IHOLD vout 0 DC {hold_a:.10g}",
              ""]
    lines += bench.CONTROL
    lines += [f"noise v(vout) idrive lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
              "* a single frequency leaves no integrated plot, so the spectrum is the current plot",
              "let density = onoise_spectrum",
              "print density",
              ".endc", ".end", ""]
    return "\n".join(lines)


def test_tile_noise(tile_runs):
    # One hold current from the unmerged op, so that both runs see the same
    # circuit. Each op with the sensor connected took about 14 s unmerged, so
    # the hold is set by hand rather than by snr.hold_steps.
    point = tile_runs["unmerged"].point
    hold_a = (point.vout - HOLD_V) / point.r2

    densities, seconds = {}, {}
    for label, run in tile_runs.items():
        folder = os.path.join(run.settings.folder, "noise")
        start = time.perf_counter()
        output = bench.run(noise_deck(run, point.vin, hold_a), folder, "noise")
        seconds[label] = time.perf_counter() - start
        densities[label] = bench.read_printed(output, ["density"])["density"] ** 2

    difference = densities["merged"] / densities["unmerged"] - 1
    print(f"noise {seconds['unmerged']:.2f} s unmerged, {seconds['merged']:.2f} s merged, "
          f"{densities['unmerged']:.6e} V^2/Hz, merged {difference * 100:+.2e} %")
    assert densities["unmerged"] > 0
    assert abs(difference) < NOISE_TOLERANCE
