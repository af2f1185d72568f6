# ============================================================================
# merge.py: parallel kit devices of a netlist merged
# ============================================================================

import math
import os
import re
from dataclasses import dataclass

from goose_bias.analysis.bench import BenchError

# kit models with their terminal counts
KIT_MODELS      = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "npn13g2": 4, "rppd": 3, "rhigh": 3, "cap_cmim": 2,
                   "dantenna": 2}

# Lines of these models are never merged. ngspice adds its gmin once to a
# VBIC instance whatever its m, so eight Q0 fingers as m=8 lose seven gmin
# leaks at VIN. On the extracted tile at tt that moved Q0 by 0.027 % and P0
# by 0.09 %. dantenna's diodes with m=2 drew 2 % less reverse current at
# -0.5 V than two copies.
SINGLE_MODELS   = ("npn13g2", "dantenna")

# junction areas and perimeters of the MOS models, which the kit scales linearly
JUNCTIONS       = ("ad", "pd", "as", "ps")
JUNCTION_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# the kit takes as at or below this as unset and draws both junctions from w and ng
SHARED_AS       = 1e-50

NUMBER          = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)
SCALES          = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
                   "p": 1e-12, "f": 1e-15}
DIGITS          = re.compile(r"(\d+)")


class MergeError(BenchError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

@dataclass
class Statement:
    number: int
    raw: list
    text: str


def number(word, where):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(word)
    if not match:
        raise MergeError(f"{where}: {word!r} is no number")
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MergeError(f"{where}: {word!r} is no finite number")
    return value


def statements(text):
    """Comment and blank lines as strings, every other line as a Statement with its continuations."""
    entries = []
    held = []
    last = None
    for index, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            held.append(raw)
            continue
        if raw.startswith("+"):
            if last is None:
                raise MergeError(f"line {index}: continuation follows no line")
            last.raw += held + [raw]
            last.text += " " + strip_comment(raw[1:])
            held = []
            continue
        entries += held
        held = []
        last = Statement(index, [raw], strip_comment(raw))
        entries.append(last)
    return entries + held


def strip_comment(line):
    return line.split(";")[0].split(" $ ")[0]


@dataclass
class Call:
    name: str
    nets: tuple
    model: str
    params: list
    values: dict
    count: int
    statement: Statement
    scope: str


def read_call(statement, scope):
    """An X line's nets, model and parameters, each parameter a number."""
    where = f"line {statement.number}"
    words = re.sub(r"\s*=\s*", "=", statement.text.strip()).split()
    plain = []
    params = []
    for word in words[1:]:
        if "=" not in word:
            if params:
                raise MergeError(f"{where}: {word!r} follows the parameters")
            plain.append(word)
            continue
        key, value = word.split("=", 1)
        if not value:
            raise MergeError(f"{where}: parameter {key} has no value")
        params.append((key, value))
    if len(plain) < 2:
        raise MergeError(f"{where}: {words[0]} names no nets and model")

    values = {}
    for key, value in params:
        if key.lower() in values:
            raise MergeError(f"{where}: parameter {key} is given twice")
        values[key.lower()] = number(value, f"{where}: {key}")
    count = values.pop("m", 1.0)
    if count < 1 or count != int(count):
        raise MergeError(f"{where}: m={count:g} is no whole device count")
    return Call(words[0], tuple(plain[:-1]), plain[-1], params, values, int(count), statement, scope)


def subckt_names(entries):
    names = set()
    for entry in entries:
        if isinstance(entry, Statement):
            words = entry.text.split()
            if words[0].lower() == ".subckt" and len(words) > 1:
                names.add(words[1].lower())
    return names


def kit_calls(entries):
    """Every X line that calls a kit model, with the subcircuit it sits in."""
    defined = subckt_names(entries)
    calls = []
    scope = None
    opened = None
    for entry in entries:
        if not isinstance(entry, Statement):
            continue
        words = entry.text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MergeError(f"line {entry.number}: .subckt without a name")
            if scope is not None:
                raise MergeError(f"line {entry.number}: .subckt {words[1]} opens inside .subckt {scope}")
            scope, opened = words[1], entry.number
        elif keyword == ".ends":
            if scope is None:
                raise MergeError(f"line {entry.number}: .ends without .subckt")
            scope = None
        elif keyword.startswith("x"):
            call = read_call(entry, scope)
            model = call.model.lower()
            if model in defined:
                continue
            if model not in KIT_MODELS:
                raise MergeError(f"line {entry.number}: {call.name} calls {call.model}, "
                                 f"which is no kit model and no subcircuit of the netlist")
            if len(call.nets) != KIT_MODELS[model]:
                raise MergeError(f"line {entry.number}: {call.name} joins {len(call.nets)} nets to {call.model}, "
                                 f"which has {KIT_MODELS[model]} terminals")
            calls.append(call)
    if scope is not None:
        raise MergeError(f"line {opened}: .subckt {scope} has no .ends")
    return calls


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ModelCount:
    model: str
    devices: int
    instances: int
    dropped: int


@dataclass(frozen=True)
class Summary:
    """Kit devices read (m counted), kit X lines written and devices dropped, in all and by model."""
    devices: int
    instances: int
    dropped: int
    models: tuple

    def model(self, name):
        for found in self.models:
            if found.model == name:
                return found
        return ModelCount(name, 0, 0, 0)

    def among(self, names):
        """The counts summed over the models named."""
        chosen = [self.model(name) for name in names]
        return ModelCount("+".join(names), sum(found.devices for found in chosen),
                          sum(found.instances for found in chosen), sum(found.dropped for found in chosen))


def natural(name):
    """X2 before X10; the plain name breaks ties, so the order is total."""
    return [int(part) if part.isdigit() else part.lower() for part in DIGITS.split(name)], name


def junctions(call):
    return JUNCTIONS if call.model.lower() in JUNCTION_MODELS else ()


def group_key(call):
    averaged = junctions(call)
    shared = bool(averaged) and call.values.get("as", 0.0) <= SHARED_AS
    given = tuple(sorted(key for key in call.values if key in averaged))
    others = tuple(sorted((key, value) for key, value in call.values.items() if key not in averaged))
    return ((call.scope or "").lower(), call.model.lower(), tuple(net.lower() for net in call.nets), shared, given,
            others)


def merged_line(members):
    """One X line for a group, the same whatever the order of its members."""
    members = sorted(members, key=lambda call: natural(call.name))
    first = members[0]
    count = sum(call.count for call in members)
    averaged = junctions(first)
    words = [first.name, *first.nets, first.model]
    for key, value in first.params:
        lowered = key.lower()
        if lowered == "m":
            continue
        if lowered in averaged:
            weighted = sorted(call.values[lowered] * call.count for call in members)
            words.append(f"{key}={math.fsum(weighted) / count:.10g}")
        else:
            words.append(f"{key}={value}")
    words.append(f"m={count}")
    return " ".join(words)


def merge_text(text):
    """The netlist with each group of parallel kit devices as one X line with m, and rail-tied devices dropped.

    Mismatch runs must not use the merged netlist, because each finger draws
    its own mismatch there.
    """
    entries = statements(text)
    calls = kit_calls(entries)

    seen = {}
    for call in calls:
        key = ((call.scope or "").lower(), call.name.lower())
        if key in seen:
            raise MergeError(f"line {call.statement.number}: {call.name} is named again after line {seen[key]}")
        seen[key] = call.statement.number

    replaced = {}
    counts = {}
    groups = {}
    for call in calls:
        model = call.model.lower()
        tally = counts.setdefault(model, [0, 0, 0])
        tally[0] += call.count
        if len({net.lower() for net in call.nets}) == 1:
            replaced[id(call.statement)] = None
            tally[2] += call.count
        elif model in SINGLE_MODELS:
            tally[1] += 1
        else:
            groups.setdefault(group_key(call), []).append(call)

    for members in groups.values():
        counts[members[0].model.lower()][1] += 1
        if len(members) == 1:
            continue
        named = min(members, key=lambda call: natural(call.name))
        for call in members:
            replaced[id(call.statement)] = None
        replaced[id(named.statement)] = merged_line(members)

    lines = []
    for entry in entries:
        if not isinstance(entry, Statement):
            lines.append(entry)
        elif id(entry) not in replaced:
            lines += entry.raw
        elif replaced[id(entry)] is not None:
            lines.append(replaced[id(entry)])

    models = tuple(ModelCount(model, *counts[model]) for model in sorted(counts))
    summary = Summary(devices=sum(found.devices for found in models),
                      instances=sum(found.instances for found in models),
                      dropped=sum(found.dropped for found in models), models=models)
    return "\n".join(lines) + "\n", summary


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def merged_netlist(path, folder):
    """The merged netlist of the one at path, written into folder; returns its path."""
    if not os.path.isfile(path):
        raise MergeError(f"{path}: no netlist")
    with open(path, errors="replace") as stream:
        text = stream.read()
    try:
        merged, _ = merge_text(text)
    except MergeError as error:
        raise MergeError(f"{path}: {error}") from None

    stem = os.path.splitext(os.path.basename(path))[0]
    target = os.path.join(folder, f"{stem}_merged.spice")
    os.makedirs(folder, exist_ok=True)
    with open(target, "w") as stream:
        stream.write(f"* generated by goose_bias.analysis.merge from {os.path.basename(path)}\n")
        stream.write(merged)
    return target
