# ============================================================================
# test_calibration.py: shared tile calibration and its records
# ============================================================================

import dataclasses
import importlib.util
import json
import os
import subprocess
import sys
import time
from types import SimpleNamespace

import pytest

from goose_bias import ngspice
from goose_bias.analysis import calibration, frontend, tile
from goose_bias.analysis.tile import TileError
from goose_bias.blocks.readout_tile import CODE_HIGH, CODE_LOW, schematic
from params.readout_tile import PARAMS

ROOT            = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES           = os.path.join(ROOT, "tests", "cases", "calibration")
SCRIPT          = os.path.join(CASES, "fake_search.py")
MODELS          = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")

HEADER          = "* tt\n.temp 27\n.param vdd=1.2\n"
TARGET_A        = 2e-6
POLLS           = 3000
POLL_S          = 0.01


def load_fake():
    spec = importlib.util.spec_from_file_location("fake_search", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fake = load_fake()
NETLIST = schematic(PARAMS)
DEVICES = tile.find_tile_devices(NETLIST)
REACH_A = fake.table(CODE_HIGH)


def corner(folder, header=HEADER, netlist=NETLIST, bench="bench"):
    """Settings of a bench at tt whose header and netlist files hold these texts."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return fake.settings(folder / bench, folder / "header.spice", folder / "cells.spice")


def run(settings, cache, target_a=TARGET_A, devices=DEVICES):
    """A calibration through the cache, and the runs it made."""
    runs = fake.Runs(devices)
    return fake.calibrate(settings, devices, runs, target_a, str(cache)), runs


def key_of(settings, ports=None, devices=DEVICES, target_a=TARGET_A, reference_na=fake.REFERENCE_NA):
    ports = list(tile.BENCH_NETS) if ports is None else ports
    return calibration.key(calibration.search_inputs(settings, ports, devices, target_a, reference_na))


def records(cache):
    return sorted(path for path in os.listdir(cache) if path.endswith(".json"))


# ----------------------------------------------------------------------------
# Shared search
# ----------------------------------------------------------------------------

def test_a_second_call_reads_the_record(tmp_path):
    settings = corner(tmp_path / "corner")
    first, runs = run(settings, tmp_path / "cache")
    assert 3 < len(runs.calls) <= 3 + tile.STEPS

    second, again = run(settings, tmp_path / "cache")
    assert again.calls == [] and second == first
    assert len(records(tmp_path / "cache")) == 1


def test_the_bench_named_in_the_netlist_comment_keeps_the_key(tmp_path):
    # signoff heads each bench's copy of the netlist with its name
    first = key_of(corner(tmp_path / "a", netlist="* The cells of bench power\n" + NETLIST))
    assert key_of(corner(tmp_path / "b", netlist="* The cells of bench snr\n" + NETLIST)) == first
    commented = NETLIST.replace("\n.ends", "\n* a note\n.ends", 1)
    assert key_of(corner(tmp_path / "c", netlist="* The cells of bench snr\n" + commented)) == first


@pytest.mark.parametrize("change", ["netlist", "header", "target"])
def test_a_changed_input_searches_again(tmp_path, change):
    run(corner(tmp_path / "first"), tmp_path / "cache")
    if change == "netlist":
        _, runs = run(corner(tmp_path / "second", netlist=NETLIST + "Rother other 0 1k\n"), tmp_path / "cache")
    elif change == "header":
        _, runs = run(corner(tmp_path / "second", header=HEADER.replace(".temp 27", ".temp 28")), tmp_path / "cache")
    else:
        _, runs = run(corner(tmp_path / "second"), tmp_path / "cache", target_a=TARGET_A * 1.01)
    assert runs.calls
    assert len(records(tmp_path / "cache")) == 2


def test_a_target_just_past_the_reach_fails_after_one_inside(tmp_path):
    settings = corner(tmp_path / "corner")
    inside, _ = run(settings, tmp_path / "cache", target_a=REACH_A)
    assert inside.code == CODE_HIGH

    with pytest.raises(TileError, match="lies outside") as error:
        run(settings, tmp_path / "cache", target_a=REACH_A * (1 + 1e-9))
    message = str(error.value)
    assert "at code 127" in message and "read from" not in message

    # the error is filed, and a second bench takes it as its own
    runs = fake.Runs(DEVICES)
    with pytest.raises(TileError) as again:
        fake.calibrate(settings, DEVICES, runs, REACH_A * (1 + 1e-9), str(tmp_path / "cache"))
    assert runs.calls == []
    assert str(again.value).startswith(message + " (the calibration's error, read from ")
    assert str(again.value).endswith(".json)")

    assert run(settings, tmp_path / "cache", target_a=REACH_A)[0] == inside


def test_two_benches_share_one_search(tmp_path, monkeypatch):
    # the bench's own op runs are stood in for, so tile.calibrate's use of the cache is run
    runs = fake.Runs(DEVICES)
    search = tile.search
    monkeypatch.setattr(tile, "search", lambda _, target_a, corner, steps: search(runs, target_a, corner, steps))
    ports = list(tile.BENCH_NETS)
    settings = corner(tmp_path / "power", bench="power")
    other = corner(tmp_path / "psrr", header="* tt symbol_rate=100000.0\n" + HEADER, bench="psrr")

    first = tile.calibrate(settings, ports, DEVICES, PARAMS.q0_target_ua, 640.0, "power", str(tmp_path / "cache"))
    count = len(runs.calls)
    second = tile.calibrate(other, ports, DEVICES, PARAMS.q0_target_ua, 640.0, "psrr", str(tmp_path / "cache"))
    assert count and len(runs.calls) == count and second == first
    assert first.target_a == PARAMS.q0_target_ua["tt"] * 1e-6


def test_a_holder_that_crashes_leaves_no_record(tmp_path):
    settings = corner(tmp_path / "corner")

    def crash():
        raise RuntimeError("holder died")

    with pytest.raises(RuntimeError):
        calibration.cached(settings, list(tile.BENCH_NETS), DEVICES, TARGET_A, fake.REFERENCE_NA, crash,
                           str(tmp_path / "cache"))
    assert records(tmp_path / "cache") == []
    _, runs = run(settings, tmp_path / "cache")
    assert runs.calls


def test_the_rebuilt_calibration_equals_the_original(tmp_path):
    settings = corner(tmp_path / "corner")
    original, _ = run(settings, tmp_path / "cache", target_a=fake.table(58.4))
    rebuilt, _ = run(settings, tmp_path / "cache", target_a=fake.table(58.4))
    assert rebuilt is not original and rebuilt == original
    assert (rebuilt.code, rebuilt.target_a, rebuilt.error_pct, rebuilt.step_pct) == (
        original.code, original.target_a, original.error_pct, original.step_pct)
    assert list(rebuilt.points) == list(original.points)
    for code, point in original.points.items():
        assert rebuilt.points[code].values == point.values and rebuilt.points[code].nodes == point.nodes
        assert rebuilt.points[code].q0_ic == point.q0_ic and rebuilt.points[code].dac_ic == point.dac_ic
    assert rebuilt.point.code == 58 and rebuilt.current_at(CODE_LOW) == fake.table(CODE_LOW)


# ----------------------------------------------------------------------------
# Garbled records
# ----------------------------------------------------------------------------

def filed(tmp_path):
    settings = corner(tmp_path / "corner")
    run(settings, tmp_path / "cache")
    path = tmp_path / "cache" / records(tmp_path / "cache")[0]
    return settings, path


def test_a_truncated_record_fails(tmp_path):
    settings, path = filed(tmp_path)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(TileError, match=f"{path}: the calibration record is garbled .*no JSON"):
        run(settings, tmp_path / "cache")


def test_an_empty_record_fails(tmp_path):
    settings, path = filed(tmp_path)
    path.write_text("")
    with pytest.raises(TileError, match=f"{path}: the calibration record is garbled"):
        run(settings, tmp_path / "cache")


REMOVE = object()


def edit(record, *path, value=REMOVE):
    """The record with the field at path set to value, or removed."""
    inner = record
    for step in path[:-1]:
        inner = inner[step]
    if value is REMOVE:
        del inner[path[-1]]
    else:
        inner[path[-1]] = value
    return record


def failed(record):
    return dict({name: record[name] for name in ("format", "key", "corner", "folder")}, status="failed", error="")


GARBLES = {
    "not json":      (lambda record: "{]",                                             "no JSON"),
    "a list":        (lambda record: [],                                               "no table"),
    "format":        (lambda record: edit(record, "format", value="other 1"),          "format 'other 1'"),
    "key":           (lambda record: edit(record, "key", value="0" * 64),              "is not the file's own"),
    "status":        (lambda record: edit(record, "status", value="done"),             "status 'done'"),
    "field missing": (lambda record: edit(record, "target_a"),                         "fields "),
    "code":          (lambda record: edit(record, "code", value="58"),                 "the calibrated code is '58'"),
    "code not run":  (lambda record: edit(record, "code", value=2),                    "no op point at code 2"),
    "no points":     (lambda record: edit(record, "points", value=[]),                 "no op points"),
    "value":         (lambda record: edit(record, "points", 0, "values", "vin", value="0.63"),
                      "the values at code 1 vin is '0.63'"),
    "probe missing": (lambda record: edit(record, "points", 0, "values", "vin"),       "not the probes"),
    "node":          (lambda record: edit(record, "points", 0, "nodes", "vin", value=None), "the nodes at code 1 vin"),
    "point field":   (lambda record: edit(record, "points", 0, "vdd"),                 "an op point holds"),
    "mirror count":  (lambda record: edit(record, "points", 0, "mirror_count", value=3), "counts 3 mirror"),
    "twice":         (lambda record: edit(record, "points", value=record["points"] + record["points"][:1]),
                      "two op points"),
    "empty error":   (failed,                                                          "an empty error"),
}


@pytest.mark.parametrize("garble", list(GARBLES))
def test_a_garbled_record_fails(tmp_path, garble):
    settings, path = filed(tmp_path)
    change, message = GARBLES[garble]
    record = change(json.loads(path.read_text()))
    path.write_text(record if isinstance(record, str) else json.dumps(record))

    runs = fake.Runs(DEVICES)
    with pytest.raises(TileError) as error:
        fake.calibrate(settings, DEVICES, runs, TARGET_A, str(tmp_path / "cache"))
    assert str(error.value).startswith(f"{path}: the calibration record is garbled")
    assert message in str(error.value) and runs.calls == []


# ----------------------------------------------------------------------------
# Processes
# ----------------------------------------------------------------------------

def start(tmp_path, bench, target_a):
    folder = tmp_path / "corner"
    arguments = [tmp_path / "cache", folder / bench, folder / "header.spice", folder / "cells.spice", repr(target_a),
                 tmp_path / "searches", tmp_path / "gate"]
    return subprocess.Popen([sys.executable, SCRIPT, *map(str, arguments)], stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


def wait_for(condition, processes, what):
    for _ in range(POLLS):
        if condition():
            return
        for process in processes:
            if process.poll() is not None:
                raise AssertionError(f"a process ended before {what}: {process.communicate()}")
        time.sleep(POLL_S)
    raise AssertionError(f"{what} did not happen in {POLLS} polls")


def blocked(pid, path):
    """Whether /proc/locks shows the process waiting for a lock on the file."""
    inode = str(os.stat(path).st_ino)
    with open("/proc/locks") as stream:
        for line in stream:
            words = line.split()
            if len(words) > 6 and words[1] == "->" and words[5] == str(pid) and words[6].split(":")[-1] == inode:
                return True
    return False


@pytest.mark.parametrize("target_a, holder_says", [(TARGET_A, "code "),
                                                   (REACH_A * (1 + 1e-9), "error: at tt, the target")])
def test_two_processes_search_once(tmp_path, target_a, holder_says):
    corner(tmp_path / "corner")
    holder = start(tmp_path, "power", target_a)
    waiter = None
    try:
        wait_for(lambda: (tmp_path / "searches").exists(), [holder], "the holder's search")
        waiter = start(tmp_path, "psrr", target_a)
        lock = os.path.join(tmp_path / "cache", [name for name in os.listdir(tmp_path / "cache")
                                                 if name.endswith(".lock")][0])
        wait_for(lambda: blocked(waiter.pid, lock), [holder, waiter], "the waiter's wait on the lock")
        (tmp_path / "gate").touch()
        outputs = [process.communicate(timeout=120) for process in (holder, waiter)]
    finally:
        for process in (holder, waiter):
            if process and process.poll() is None:
                process.kill()

    assert (tmp_path / "searches").read_text() == f"{holder.pid}\n"
    held, waited = outputs[0][0].strip(), outputs[1][0].strip()
    assert held.startswith(holder_says), outputs
    if held.startswith("code"):
        assert waiter.returncode == 0 and waited == held.split(" after")[0] + " after 0 runs"
    else:
        assert holder.returncode == 1 and waiter.returncode == 1
        assert waited.startswith(held + " (the calibration's error, read from ")


# ----------------------------------------------------------------------------
# Key
# ----------------------------------------------------------------------------

def write_kit(folder, shift=1):
    """A kit corner library that loads a second file, and a header that loads it."""
    (folder / "kit").mkdir(parents=True, exist_ok=True)
    (folder / "kit" / "corner.lib").write_text(".lib typ\n.include inner.lib\n.endl typ\n")
    (folder / "kit" / "inner.lib").write_text(f".param kit_shift={shift}\n")
    return f"* tt\n.lib {folder / 'kit' / 'corner.lib'} typ\n.temp 27\n.param vdd=1.2\n"


@pytest.fixture
def case(tmp_path, monkeypatch):
    """A corner whose header loads a kit file, with copies of the sources, sensor deck and .spiceinit to change."""
    source = tmp_path / "tile.py"
    source.write_text(open(tile.__file__).read())
    monkeypatch.setattr(calibration, "SOURCES", (str(source),) + calibration.SOURCES[1:])
    sensor = tmp_path / "sensor.sp"
    sensor.write_text(open(frontend.SENSOR_DECK).read())
    monkeypatch.setattr(frontend, "SENSOR_DECK", str(sensor))
    spiceinit = tmp_path / ".spiceinit"
    spiceinit.write_text("set num_threads=1\n")
    monkeypatch.setattr(ngspice, "spiceinit_path", lambda: str(spiceinit))
    settings = corner(tmp_path / "corner", header=write_kit(tmp_path))
    return SimpleNamespace(folder=tmp_path, settings=settings, monkeypatch=monkeypatch)


def append(path, text):
    with open(path, "a") as stream:
        stream.write(text)


def change_netlist(case):
    append(case.settings.netlist, "Rother other 0 1k\n")


def change_header(case):
    append(case.settings.header, ".option gmin=1e-13\n")


def change_sensor_bias(case):
    case.monkeypatch.setattr(frontend, "SENSOR_BIAS_A", 1.001e-9)


def change_sensor_deck(case):
    path = case.folder / "sensor.sp"
    path.write_text(path.read_text().replace("Cwire  vin 0 2p", "Cwire  vin 0 3p"))


def change_code_low(case):
    case.monkeypatch.setattr(tile, "CODE_LOW", CODE_LOW + 1)


def change_code_high(case):
    case.monkeypatch.setattr(tile, "CODE_HIGH", CODE_HIGH - 1)


def change_steps(case):
    case.monkeypatch.setattr(tile, "STEPS", tile.STEPS + 1)


def change_source(case):
    append(case.folder / "tile.py", "\n# changed\n")


def change_kit_file(case):
    write_kit(case.folder, shift=2)


def change_spiceinit(case):
    append(case.folder / ".spiceinit", "set ngbehavior=hsa\n")


def flat_devices():
    with open(os.path.join(ROOT, "tests", "cases", "tile", "flat.spice")) as stream:
        return tile.find_tile_devices(stream.read())


# each change edits the case in place, or gives the key other arguments
CHANGES = {
    "netlist":     change_netlist,
    "header":      change_header,
    "target":      lambda case: {"target_a": TARGET_A * (1 + 1e-12)},
    "reference":   lambda case: {"reference_na": 640.5},
    "sensor bias": change_sensor_bias,
    "sensor deck": change_sensor_deck,
    "code low":    change_code_low,
    "code high":   change_code_high,
    "steps":       change_steps,
    "source":      change_source,
    "corner":      lambda case: {"settings": dataclasses.replace(case.settings, corner="slow")},
    "vdd":         lambda case: {"settings": dataclasses.replace(case.settings, vdd=1.3)},
    "kelvin":      lambda case: {"settings": dataclasses.replace(case.settings, kelvin=300.16)},
    "ports":       lambda case: {"ports": list(reversed(tile.BENCH_NETS))},
    "devices":     lambda case: {"devices": flat_devices()},
    "kit file":    change_kit_file,
    "spiceinit":   change_spiceinit,
}


@pytest.mark.parametrize("change", list(CHANGES))
def test_every_input_changes_the_key(case, change):
    base = key_of(case.settings)
    arguments = dict({"settings": case.settings}, **(CHANGES[change](case) or {}))
    assert key_of(**arguments) != base


def test_the_bench_name_and_folder_leave_the_key(tmp_path):
    assert key_of(corner(tmp_path / "power", bench="power")) == key_of(corner(tmp_path / "psrr", bench="psrr"))


def test_the_key_is_a_sha256(tmp_path):
    name = key_of(corner(tmp_path))
    assert len(name) == 64 and int(name, 16) >= 0


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def kit_header(point="tt", params=""):
    """A tt header in the form that signoff writes for a bench at one point."""
    libraries = "".join(f".lib {MODELS}/{library}.lib {section}\n" for library, section in (
        ("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"), ("cornerCAP", "cap_typ"),
        ("cornerHBT", "hbt_typ"), ("cornerDIO", "dio_tt")))
    return (f"* {point}\n{libraries}.include {MODELS}/sg13g2_bondpad.lib\n.option seed=1 \n.temp 27\n"
            f".param vdd=1.2\n{params}")


def test_the_symbol_rate_of_a_spec_row_leaves_the_key(tmp_path):
    plain = key_of(corner(tmp_path / "tile_calibration", header=kit_header()))
    rated = corner(tmp_path / "tt_symbol_rate_100000.0",
                   header=kit_header("tt symbol_rate=100000.0", ".param symbol_rate=100000.0\n"))
    assert key_of(rated) == plain
    inputs = calibration.search_inputs(rated, list(tile.BENCH_NETS), DEVICES, TARGET_A, 640.0)
    assert inputs["header"][-3:] == [".option seed=1 ", ".temp 27", ".param vdd=1.2"]
    assert all(text is not None for text in inputs["loads"].values()) and len(inputs["loads"]) > 7


@pytest.mark.parametrize("params", [
    ".param symbol_rate=200000.0\n",              # another value of a parameter that is left out
    "* symbol rate\n\n.param symbol_rate=1e5\n",  # comments, blank lines, another number form
])
def test_unused_numbers_and_comments_leave_the_key(tmp_path, params):
    assert key_of(corner(tmp_path / "a", header=HEADER)) == key_of(corner(tmp_path / "b", header=HEADER + params))


@pytest.mark.parametrize("params, netlist", [
    (".param vdd=1.3\n", NETLIST),                                          # vdd names a net
    (".param width=2\n", NETLIST.replace(".ends frontend", "* width\n.ends frontend")),  # named in a comment
    (".param r_shift={1+1}\n", NETLIST),                                    # no plain number
    (".param a=1\n+ b=2\n", NETLIST),                                       # continued
    (".param a=1 b=2\n", NETLIST),                                          # two on a line
    (".param gain=3\n", NETLIST),                                           # the deck alters gsense's gain
])
def test_params_that_may_be_read_stay_in_the_key(tmp_path, params, netlist):
    base = key_of(corner(tmp_path / "a", header=HEADER, netlist=netlist))
    assert key_of(corner(tmp_path / "b", header=HEADER + params, netlist=netlist)) != base


def test_a_param_named_in_a_kit_file_stays(tmp_path):
    header = write_kit(tmp_path)
    base = key_of(corner(tmp_path / "a", header=header))
    assert key_of(corner(tmp_path / "b", header=header + ".param kit_shift=3\n")) != base
    assert key_of(corner(tmp_path / "c", header=header + ".param symbol_rate=3\n")) == base


def test_a_missing_kit_file_keeps_every_param(tmp_path):
    header = f"{HEADER}.lib {tmp_path / 'nokit.lib'} typ\n"
    inputs = calibration.search_inputs(corner(tmp_path, header=header + ".param symbol_rate=1e5\n"),
                                       list(tile.BENCH_NETS), DEVICES, TARGET_A, 640.0)
    assert inputs["loads"] == {str(tmp_path / "nokit.lib"): None}
    assert ".param symbol_rate=1e5" in inputs["header"]


def test_a_comment_inside_a_card_stays():
    lines = ".option gmin=1e-13\n* inside\n+ reltol=1e-6\n* outside\n".splitlines()
    assert calibration.header_cards("\n".join(lines), []) == lines[:3]


def test_a_missing_header_fails(tmp_path):
    settings = dataclasses.replace(corner(tmp_path), header=str(tmp_path / "none.spice"))
    with pytest.raises(TileError, match="none.spice: no header"):
        key_of(settings)
