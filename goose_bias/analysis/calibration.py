# ============================================================================
# calibration.py: one tile calibration shared by every bench
# ============================================================================

import fcntl
import hashlib
import json
import math
import os
import re
import tempfile

from goose_bias import ngspice
from goose_bias.analysis import bench, frontend, tile
from goose_bias.analysis.bench import BenchError
from goose_bias.analysis.tile import TileError

FOLDER          = os.path.join(frontend.ROOT, "build", "calibration")
FORMAT          = "goose-bias tile calibration 1"
CALIBRATED      = "calibrated"
FAILED          = "failed"

# modules whose code shapes the search and its decks
SOURCES         = (tile.__file__, frontend.__file__, bench.__file__, ngspice.__file__, os.path.abspath(__file__))

LOAD_LINE       = re.compile(r"^\s*\.(?:lib\s+(\S+)\s+\S+|inc(?:lude)?\s+(\S+))\s*$", re.IGNORECASE)
PARAM_LINE      = re.compile(r"^\s*\.param\s+([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$",
                             re.IGNORECASE)

RECORD_FIELDS   = {CALIBRATED: {"format", "key", "status", "corner", "folder", "code", "target_a", "points"},
                   FAILED:     {"format", "key", "status", "corner", "folder", "error"}}
POINT_FIELDS    = {"code", "vdd", "mirror_count", "values", "nodes"}


# ----------------------------------------------------------------------------
# Inputs and key
# ----------------------------------------------------------------------------

def read_text(path, what):
    if not os.path.isfile(path):
        raise TileError(f"{path}: no {what}")
    with open(path, errors="replace") as stream:
        return stream.read()


def loaded_files(text, folder, found=None):
    """The text of every file that .lib and .include cards load, and of the files
    that those load in turn, by path, with None for a missing file."""
    found = {} if found is None else found
    for line in text.splitlines():
        match = LOAD_LINE.match(line)
        if not match:
            continue
        path = os.path.normpath(os.path.join(folder, (match.group(1) or match.group(2)).strip("\"'")))
        if path in found:
            continue
        if not os.path.isfile(path):
            found[path] = None
            continue
        with open(path, errors="replace") as stream:
            found[path] = stream.read()
        loaded_files(found[path], os.path.dirname(path), found)
    return found


def named(name, texts):
    word = re.compile(rf"(?<!\w){re.escape(name)}(?!\w)", re.IGNORECASE)
    return any(word.search(text) for text in texts)


def comment(line):
    return not line.strip() or line.lstrip().startswith("*")


def netlist_cards(text):
    """The netlist's lines without its comments, which signoff heads with the bench's name.

    A comment followed by a continuation sits inside a card, so it stays.
    """
    lines = text.splitlines()
    following = lines[1:] + [""]
    return [line for line, after in zip(lines, following) if not comment(line) or after.lstrip().startswith("+")]


def header_cards(text, others):
    """The header's lines that can bear on an op run.

    Signoff heads each bench's header with a comment naming the point
    (* tt symbol_rate=100000.0), and a spec row's at = {...} adds its own
    .param lines. Comments and blank lines are left out. So is a .param of a
    plain number whose name appears neither in the header's other cards nor
    in others, the texts of every other file and deck line that ngspice
    reads, because no expression can then evaluate it. Where one of those
    files is missing (None), every .param line stays.
    """
    lines = text.splitlines()

    def continued(index):
        following = [line for line in lines[index + 1:] if not comment(line)]
        return bool(following) and following[0].lstrip().startswith("+")

    kept = []
    for index, line in enumerate(lines):
        # a comment followed by a continuation sits inside a card, so it stays
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if comment(line) and not following.lstrip().startswith("+"):
            continue
        match = PARAM_LINE.match(line)
        if match and not continued(index) and None not in others:
            rest = [other for number, other in enumerate(lines) if number != index and not comment(other)]
            if not named(match.group(1), [*others, *rest]):
                continue
        kept.append(line)
    return kept


def deck_cards(settings, ports, devices, reference_na):
    """The lines of a search's op deck that ngspice evaluates, for the header's .param scan.

    The title and the .include lines are left out, because signoff names a
    row's folder after its parameters (tt_symbol_rate_100000.0) and a path
    evaluates nothing. The nodesets of later codes name netlist nodes alone.
    """
    deck = tile.op_deck("calibration", settings, ports, devices, tile.CODE_LOW, reference_na)
    return "\n".join(line for line in deck.splitlines() if not line.lstrip().lower().startswith(("*", ".include")))


def search_inputs(settings, ports, devices, target_a, reference_na):
    """Everything that the search and its op decks depend on, the bench's own name aside."""
    header = read_text(settings.header, "header")
    netlist = read_text(settings.netlist, "netlist")
    sensor = read_text(frontend.SENSOR_DECK, "sensor deck")
    spiceinit = None
    if os.path.isfile(ngspice.spiceinit_path()):
        spiceinit = read_text(ngspice.spiceinit_path(), "kit set-up")

    # kit files and anything else that the decks load
    loads = {}
    for text, path in ((header, settings.header), (netlist, settings.netlist), (sensor, frontend.SENSOR_DECK)):
        loaded_files(text, os.path.dirname(os.path.abspath(path)), loads)

    others = [netlist, sensor, spiceinit, deck_cards(settings, ports, devices, reference_na), *loads.values()]
    return {"netlist":       netlist_cards(netlist),
            "header":        header_cards(header, others),
            "loads":         loads,
            "spiceinit":     spiceinit,
            "corner":        settings.corner,
            "vdd":           settings.vdd,
            "kelvin":        settings.kelvin,
            "ports":         list(ports),
            "probes":        tile.probes(devices),
            "target_a":      target_a,
            "reference_na":  reference_na,
            "sensor_bias_a": frontend.SENSOR_BIAS_A,
            "sensor_deck":   sensor,
            "bracket":       [tile.CODE_LOW, tile.CODE_HIGH, tile.STEPS],
            "sources":       {os.path.relpath(path, frontend.ROOT): read_text(path, "source") for path in SOURCES}}


def key(inputs):
    return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def encode(calibration):
    points = []
    for code, point in calibration.points.items():
        if point.code != code:
            raise TileError(f"the search filed its op point at code {point.code} under code {code}")
        points.append({"code": point.code, "vdd": point.vdd, "mirror_count": point.mirror_count,
                       "values": dict(point.values), "nodes": dict(point.nodes)})
    return {"code": calibration.code, "target_a": calibration.target_a, "points": points}


def garbled(path, problem):
    return TileError(f"{path}: the calibration record is garbled ({problem}), and must be removed to run the "
                     f"search again")


def _number(value, path, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise garbled(path, f"{what} is {value!r}, no number")
    return float(value)


def _code(value, path, what):
    if isinstance(value, bool) or not isinstance(value, int):
        raise garbled(path, f"{what} is {value!r}, no code")
    return value


def _numbers(table, path, what):
    if not isinstance(table, dict):
        raise garbled(path, f"{what} is no table")
    return {name: _number(value, path, f"{what} {name}") for name, value in table.items()}


def decode(record, path, devices):
    """The Calibration that a calibrated record holds, with its op points on these devices."""
    names = set(tile.probes(devices))
    points = {}
    if not isinstance(record["points"], list) or not record["points"]:
        raise garbled(path, "no op points")
    for entry in record["points"]:
        if not isinstance(entry, dict) or set(entry) != POINT_FIELDS:
            raise garbled(path, f"an op point holds {sorted(entry) if isinstance(entry, dict) else entry!r}, "
                                f"expected {', '.join(sorted(POINT_FIELDS))}")
        code = _code(entry["code"], path, "an op point's code")
        if code in points:
            raise garbled(path, f"code {code} has two op points")
        values = _numbers(entry["values"], path, f"the values at code {code}")
        if set(values) != names:
            raise garbled(path, f"the values at code {code} are not the probes of this netlist")
        mirror_count = _code(entry["mirror_count"], path, f"the mirror count at code {code}")
        if mirror_count != len(devices.mirror_input):
            raise garbled(path, f"code {code} counts {mirror_count} mirror devices, the netlist "
                                f"{len(devices.mirror_input)}")
        points[code] = tile.TilePoint(vdd=_number(entry["vdd"], path, f"VDD at code {code}"), values=values,
                                      devices=devices.frontend, code=code,
                                      nodes=_numbers(entry["nodes"], path, f"the nodes at code {code}"),
                                      mirror_count=mirror_count)

    code = _code(record["code"], path, "the calibrated code")
    for needed in (code, tile.CODE_LOW, tile.CODE_HIGH):
        if needed not in points:
            raise garbled(path, f"no op point at code {needed}")
    return tile.Calibration(code=code, target_a=_number(record["target_a"], path, "the target"), point=points[code],
                            points=points)


def write(path, record):
    """The record under a temporary name, then renamed, so that no reader takes a part of it."""
    folder = os.path.dirname(path)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{os.path.basename(path)}.", suffix=".tmp")
    try:
        # mkstemp makes the file private to its owner
        os.fchmod(handle, 0o644)
        with os.fdopen(handle, "w") as stream:
            json.dump(record, stream, indent=1, sort_keys=True, allow_nan=False)
            stream.write("\n")
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise


def read(path, name, devices):
    """The Calibration in a record, or the holder's error raised as this bench's own."""
    try:
        with open(path, encoding="utf-8") as stream:
            record = json.load(stream)
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise garbled(path, f"no JSON: {error}") from None

    if not isinstance(record, dict):
        raise garbled(path, "no table")
    if record.get("format") != FORMAT:
        raise garbled(path, f"format {record.get('format')!r}, expected {FORMAT!r}")
    if record.get("key") != name:
        raise garbled(path, f"key {record.get('key')!r} is not the file's own")
    status = record.get("status")
    if status not in RECORD_FIELDS:
        raise garbled(path, f"status {status!r}")
    if set(record) != RECORD_FIELDS[status]:
        raise garbled(path, f"fields {', '.join(sorted(record))}, expected {', '.join(sorted(RECORD_FIELDS[status]))}")

    if status == FAILED:
        if not isinstance(record["error"], str) or not record["error"]:
            raise garbled(path, "an empty error")
        raise TileError(f"{record['error']} (the calibration's error, read from {path})")
    return decode(record, path, devices)


# ----------------------------------------------------------------------------
# Shared search
# ----------------------------------------------------------------------------

def cached(settings, ports, devices, target_a, reference_na, search, folder=None):
    """search()'s Calibration, run by the first caller with these inputs and read by every later one.

    The holder of the lock runs search() and files its result or its
    BenchError. Every other caller waits on the lock and then reads the file.
    Any other exception leaves no file, so the next caller searches again.
    """
    folder = FOLDER if folder is None else folder
    name = key(search_inputs(settings, ports, devices, target_a, reference_na))
    path = os.path.join(folder, f"{name}.json")
    head = {"format": FORMAT, "key": name, "corner": settings.corner, "folder": os.path.abspath(settings.folder)}

    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.lock"), "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(path):
            return read(path, name, devices)

        try:
            calibration = search()
        except BenchError as error:
            write(path, dict(head, status=FAILED, error=str(error)))
            raise
        write(path, dict(head, status=CALIBRATED, **encode(calibration)))
        return calibration
