#!/usr/bin/env python3
# ============================================================================
# random_draws.py: random primitive draws through build and sign-off
# ============================================================================

import argparse
import json
import math
import os
import random
import shutil
import string
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from goose_bias import kit  # noqa: E402
from goose_bias.checks import dummies, interleave, kit_lvs, rings, wells  # noqa: E402
from goose_bias.primitives import cap_array, npn_array, resistor_bank  # noqa: E402
from goose_bias.primitives.cap_array import CapArray  # noqa: E402
from goose_bias.primitives.device_array import DeviceArray, Group  # noqa: E402
from goose_bias.primitives.guard_ring import GuardRing  # noqa: E402
from goose_bias.primitives.mirror_array import MirrorArray  # noqa: E402
from goose_bias.primitives.npn_array import NpnArray  # noqa: E402
from goose_bias.primitives.resistor_bank import ResistorBank  # noqa: E402

# ----------------------------------------------------------------------------
# Draw ranges (um)
# ----------------------------------------------------------------------------

MIRROR_BITS       = (1, 8)
MIRROR_ROWS       = (1, 3, 5, 7, 9)
MIRROR_REFERENCE  = (2, 4)
MIRROR_WIDTH_UM   = (0.3, 10.0)
MIRROR_LENGTH_UM  = (0.5, 10.0)
MIRROR_PREFIX     = (1, 8)

RING_DEVICES      = ("nmos", "pmos")
RING_DEVICE_W_UM  = (0.3, 10.0)
RING_DEVICE_L_UM  = (0.13, 10.0)
RING_WIDTH_UM     = (0.78, 2.0)

ARRAY_GROUPS      = (1, 2, 3)
ARRAY_FINGERS     = (1, 16)
ARRAY_ROWS        = (1, 3, 5, 7)
ARRAY_WIDTH_UM    = (0.3, 10.0)
ARRAY_LENGTH_UM   = (0.13, 10.0)
ARRAY_NETS        = ("A", "B", "C", "VDD", "VSS")
ARRAY_GATES       = {"analog": ("G", "H"), "switch": ("D0", "D1", "RST")}
SINGLE_FINGERS    = (1, 64)

NPN_GROUPS        = (1, 2, 3)
NPN_DEVICES       = (1, npn_array.MAX_DEVICES)
NPN_EMITTERS      = (1, 10)
NPN_NETS          = ("C0", "C1", "C2", "B0", "B1", "VB")
NPN_EMITTER_NETS  = ("VSS", "VE")

BANK_MODELS       = ("rppd", "rhigh")
BANK_WIDTH_UM     = (resistor_bank.MODELS["rppd"].min_width_um, resistor_bank.MAX_WIDTH_UM)
BANK_LONGEST_UM   = resistor_bank.MAX_LENGTH_UM
BANK_TOTAL_OHM    = (1e3, 1e7)

CAP_SIDE_UM       = (cap_array.SIDE_MIN_UM, cap_array.SIDE_MAX_UM)
CAP_ACROSS        = (1, cap_array.MAX_ACROSS)
CAP_BOTTOMS       = ("VSS", "VREF")

CHECKS            = "drc,lvs,pex"
CONFIG_NAME       = "random_draws"
BUILD_MINUTES     = 5

FIELD_LABELS = {
    "bits": "bits", "rows": "rows", "reference_units": "ref", "device": "dev",
    "unit_width_um": "W", "unit_length_um": "L", "device_width_um": "W", "device_length_um": "L",
    "ring_width_um": "ring", "placement": "place", "groups": "groups", "emitter_count": "Nx", "emitter": "E",
    "strap_metal": "strap", "centre": "centre", "model": "model", "total_ohm": "R", "width_um": "W",
    "max_length_um": "Lmax", "side_um": "side", "columns": "cols", "bottom": "bottom", "dummy_ring": "dummies",
    "drain_prefix": "prefix", "internal": "internal", "diodes": "diodes",
}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw_on_grid(rng, limits, step=kit.GRID_UM):
    """A length drawn uniformly from the grid points between the limits (5 nm unless a step is given)."""
    low, high = (round(limit / step) for limit in limits)
    return round(rng.randint(low, high) * step, 3)


def draw_prefix(rng):
    """The default D in half the draws, otherwise a letter and up to seven letters or underscores."""
    if rng.random() < 0.5:
        return "D"
    rest = rng.randint(*MIRROR_PREFIX) - 1
    return rng.choice(string.ascii_letters) + "".join(rng.choice(string.ascii_letters + "_") for _ in range(rest))


def draw_mirror(rng):
    bits, reference = rng.randint(*MIRROR_BITS), rng.choice(MIRROR_REFERENCE)
    units = 2 ** bits - 1 + reference
    return dict(bits=bits, rows=rng.choice([row for row in MIRROR_ROWS if row <= units]),
                unit_width_um=draw_on_grid(rng, MIRROR_WIDTH_UM), unit_length_um=draw_on_grid(rng, MIRROR_LENGTH_UM),
                reference_units=reference, drain_prefix=draw_prefix(rng))


def draw_ring(rng):
    return dict(device=rng.choice(RING_DEVICES), device_width_um=draw_on_grid(rng, RING_DEVICE_W_UM),
                device_length_um=draw_on_grid(rng, RING_DEVICE_L_UM), ring_width_um=draw_on_grid(rng, RING_WIDTH_UM))


def draw_group(rng, index, role, size=None, even=False):
    device = rng.choice(RING_DEVICES)
    width, length = size or (draw_on_grid(rng, ARRAY_WIDTH_UM), draw_on_grid(rng, ARRAY_LENGTH_UM))
    fingers = rng.randint(*ARRAY_FINGERS)
    if even and fingers % 2:
        fingers += 1
    source, drain = rng.sample(ARRAY_NETS, 2)
    return Group(name=f"G{index}", fingers=fingers, width_um=width, length_um=length,
                 gate=rng.choice(ARRAY_GATES[role]), source=source, drain=drain, device=device, role=role)


def draw_array(rng):
    """Groups of one role; interleaved groups share one size and hold even finger counts."""
    role = rng.choice(("analog", "switch"))
    placement = rng.choice(("grouped", "interleaved"))
    count = rng.choice(ARRAY_GROUPS)
    if placement == "interleaved":
        size = (draw_on_grid(rng, ARRAY_WIDTH_UM), draw_on_grid(rng, ARRAY_LENGTH_UM))
        groups = [draw_group(rng, index, role, size, even=True) for index in range(count)]
    else:
        groups = [draw_group(rng, index, role) for index in range(count)]
    least = min(sum(group.fingers for group in groups if group.device == device)
                for device in {group.device for group in groups})
    rows = max(row for row in ARRAY_ROWS if row <= least)
    fields = dict(groups=tuple(groups), rows=rng.choice([row for row in ARRAY_ROWS if row <= rows]),
                  placement=placement)
    return dict(fields, **draw_array_nets(rng, groups))


def draw_subset(rng, items):
    """None of the items in half the draws, otherwise one or more of them in their own order."""
    if not items or rng.random() < 0.5:
        return ()
    chosen = set(rng.sample(items, rng.randint(1, len(items))))
    return tuple(item for item in items if item in chosen)


def draw_array_nets(rng, groups):
    """Internal nets among those that reach two terminals or more, then diodes on the signal ports left."""
    nets = []
    for group in groups:
        nets += [net for net in group.nets if net not in ("VDD", "VSS") and net not in nets]
    shared = [net for net in nets if sum(group.nets.count(net) for group in groups) >= 2]
    internal = draw_subset(rng, shared)
    return dict(internal=internal, diodes=draw_subset(rng, [net for net in nets if net not in internal]))


def draw_npn(rng):
    """Groups of devices; with a centre group the others take even counts to split about it."""
    count = rng.choice(NPN_GROUPS)
    centre = rng.choice([None] + [f"Q{index}" for index in range(count)])
    groups = []
    for index in range(count):
        devices = rng.randint(*NPN_DEVICES)
        if centre and f"Q{index}" != centre and devices % 2:
            devices += 1
        groups.append(npn_array.Group(f"Q{index}", devices=devices, collector=rng.choice(NPN_NETS),
                                      base=rng.choice(NPN_NETS)))
    return dict(groups=tuple(groups), emitter_count=rng.randint(*NPN_EMITTERS),
                emitter=rng.choice(NPN_EMITTER_NETS), strap_metal=rng.choice(npn_array.STRAP_METALS),
                centre=centre)


def draw_single(rng):
    """One grouped group on any odd row count up to its fingers."""
    role = rng.choice(("analog", "switch"))
    group = draw_group(rng, 0, role)
    group = replace(group, fingers=rng.randint(*SINGLE_FINGERS))
    rows = rng.choice(range(1, group.fingers + 1, 2))
    return dict(dict(groups=(group,), rows=rows, placement="grouped"), **draw_array_nets(rng, [group]))


def draw_bank(rng):
    """Width on the grid, the maximum length on the grid from the model's Lmin, the total log-uniform."""
    model = rng.choice(BANK_MODELS)
    total = math.exp(rng.uniform(*(math.log(limit) for limit in BANK_TOTAL_OHM)))
    lengths = (resistor_bank.MODELS[model].min_length_um, BANK_LONGEST_UM)
    return dict(model=model, total_ohm=float(round(total)), width_um=draw_on_grid(rng, BANK_WIDTH_UM),
                max_length_um=draw_on_grid(rng, lengths))


def draw_caps(rng):
    """One group in parallel, or two groups whose counts fit common centroid, with or without dummies.

    The side is drawn last, up to the largest that keeps the array's MIM within the kit's MIM.gR total."""
    rows, columns = rng.randint(*CAP_ACROSS), rng.randint(*CAP_ACROSS)
    units = rows * columns
    if units < 3 or rng.random() < 0.5:
        fields = dict(groups=(cap_array.Group("CA", units=units, top="TA"),), bottom=rng.choice(CAP_BOTTOMS))
    else:
        first = rng.randrange(2, units - (1 if units % 2 else 0), 2) if units >= 4 else 2
        groups = (cap_array.Group("CA", units=first, top="TA"),
                  cap_array.Group("CB", units=units - first, top="TB"))
        ring = rng.random() < 0.5
        fields = dict(groups=groups, bottom="VSS" if ring else rng.choice(CAP_BOTTOMS), dummy_ring=ring)
    border = 2 if fields.get("dummy_ring") else 0
    largest = kit.snap_down(math.sqrt(kit.MIM_TOTAL_MAX_UM2 / ((rows + border) * (columns + border))))
    side = draw_on_grid(rng, (CAP_SIDE_UM[0], min(CAP_SIDE_UM[1], largest)))
    return dict(dict(side_um=side, rows=rows, columns=columns), **fields)


# Name part, primitive, description and drawing function, in the order drawn
PRIMITIVES = [
    ("mirror", MirrorArray,  "mirror array",                draw_mirror),
    ("guard",  GuardRing,    "guard ring",                  draw_ring),
    ("array",  DeviceArray,  "device array",                draw_array),
    ("single", DeviceArray,  "single grouped device array", draw_single),
    ("npn",    NpnArray,     "npn array",                   draw_npn),
    ("bank",   ResistorBank, "resistor bank",               draw_bank),
    ("caps",   CapArray,     "cap array",                   draw_caps),
]


def draws(seed, count):
    """count random draws of each primitive, all from one seeded stream."""
    rng = random.Random(seed)
    result = []
    for index in range(1, count + 1):
        for short, primitive, about, draw in PRIMITIVES:
            result.append(dict(name=f"draw_s{seed}_{short}_{index:02d}", primitive=primitive,
                               about=f"random {about}, seed {seed}", fields=draw(rng)))
    return result


def named(every, names):
    """The draws named, to replay some draws of a seed; a name that was not drawn is an error."""
    if not names:
        return every
    missing = set(names) - {draw["name"] for draw in every}
    if missing:
        raise ValueError(f"--only: {', '.join(sorted(missing))} not among the draws of this seed and count")
    return [draw for draw in every if draw["name"] in names]


def accept(draw):
    """The primitive's own checks; a refused draw keeps the message."""
    try:
        draw["params"] = draw["primitive"](name=draw["name"], **draw["fields"])
    except ValueError as error:
        draw["params"] = None
        draw["result"] = f"refused: {error}"
    return draw["params"] is not None


# ----------------------------------------------------------------------------
# Parameter modules and build
# ----------------------------------------------------------------------------

def literal(value):
    return f'"{value}"' if isinstance(value, str) else repr(value)


def module_text(draw):
    module = draw["primitive"].__module__
    primitive = draw["primitive"].__name__
    fields = {"name": draw["name"], **draw["fields"]}
    width = max(len(field) for field in fields)
    rule = "# " + "=" * 76
    imported = primitive + (", Group" if draw["primitive"] in (DeviceArray, NpnArray, CapArray) else "")
    lines = [rule, f"# {draw['name']}.py: {draw['about']}", rule, "",
             f"from {module} import {imported}", "", f"PARAMS = {primitive}("]
    lines += [f"    {field:<{width}} = {literal(value)}," for field, value in fields.items()]
    lines.append(")")
    return "\n".join(lines) + "\n"


def write_module(draw, folder):
    path = os.path.join(folder, f"{draw['name']}.py")
    with open(path, "w") as stream:
        stream.write(module_text(draw))
    draw["module"] = path


def build(draw, cells, scratch):
    """One klayout run in a TMPDIR of its own, because the kit's PCell library writes fixed temporary names."""
    tmpdir = os.path.join(scratch, draw["name"])
    os.makedirs(tmpdir, exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=kit.klayout_path(), TMPDIR=tmpdir)
    command = ["klayout", "-zz", "-r", "goose_bias/build.py", "-rd", f"params={draw['module']}",
               "-rd", f"out={cells}"]
    try:
        run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                             timeout=60 * BUILD_MINUTES)
    except subprocess.TimeoutExpired:
        draw["result"] = f"build timed out after {BUILD_MINUTES} min"
        return
    gds = os.path.join(cells, draw["name"], f"{draw['name']}.gds")
    if run.returncode != 0 or not os.path.isfile(gds):
        tail = (run.stdout + run.stderr).strip().splitlines()[-1:] or ["no output"]
        draw["result"] = f"build failed ({run.returncode}): {tail[0]}"
        return
    draw["built"] = True


# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

def batches(built):
    """Draws split so that no sign-off run holds more MIM than the kit's MIM.gR total.

    signoff's drc judges MIM.gR on the MIM of every cell of a run together, so
    cap arrays that each keep the rule would fail it side by side. The largest
    arrays are placed first, each into the first batch with room for it."""
    caps = sorted((draw for draw in built if isinstance(draw.get("params"), CapArray)),
                  key=lambda draw: -draw["params"].mim_um2)
    groups = [[draw for draw in built if draw not in caps]]
    totals = [0.0]
    for draw in caps:
        area = draw["params"].mim_um2
        index = next((index for index, total in enumerate(totals) if total + area <= kit.MIM_TOTAL_MAX_UM2), None)
        if index is None:
            groups.append([])
            totals.append(0.0)
            index = len(groups) - 1
        groups[index].append(draw)
        totals[index] += area
    return [group for group in groups if group]


def config_name(index):
    return CONFIG_NAME if index == 0 else f"{CONFIG_NAME}_{index + 1}"


def config_text(name, names, cells):
    rule = "# " + "=" * 76
    listed = ",\n             ".join(", ".join(f'"{cell}"' for cell in names[start:start + 3])
                                    for start in range(0, len(names), 3))
    return "\n".join([
        rule, f"# {name}.toml: sign-off of the random parameter draws", rule, "",
        f'name = "{name}"',
        'kind = "analog"',
        f'kit  = "{kit.KIT}"', "",
        "[library]",
        f"cells     = [{listed}]",
        f'layout    = "{cells}/{{cell}}/{{cell}}.gds"',
        f'schematic = "{cells}/{{cell}}/{{cell}}.spice"',
        f'lef       = ["{cells}/{{cell}}/{{cell}}.lef"]', ""])


def signoff(config, name, cores, log):
    command = ["signoff", "run", config, "--only", CHECKS, "-j", str(cores)]
    with open(log, "w") as stream:
        run = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, text=True)
    report = os.path.join(ROOT, "build", "signoff", name, "report.json")
    if not os.path.isfile(report):
        raise RuntimeError(f"signoff wrote no report (exit {run.returncode}); see {log}")
    with open(report) as stream:
        return json.load(stream), report


def record(draw, check, error=None):
    draw[check] = "fail" if error else "pass"
    if error:
        draw.setdefault("failures", []).append(check)
        draw.setdefault("details", []).append(f"{check} {draw['name']}: {error}")


def kit_lvs_result(draw, cells, runs):
    name = draw["name"]
    folder = os.path.join(cells, name)
    try:
        kit_lvs.run(name, os.path.join(folder, f"{name}.gds"), os.path.join(folder, f"{name}.cdl"),
                    os.path.join(runs, name))
        record(draw, "kit_lvs")
    except kit_lvs.KitLvsError as error:
        record(draw, "kit_lvs", error)


def own_checks(draw, cells):
    """The interleave, ring and well checks on the draw's GDS."""
    gds = os.path.join(cells, draw["name"], f"{draw['name']}.gds")
    if interleaved(draw.get("params")):
        judge = interleave.check_layout if isinstance(draw["params"], MirrorArray) else interleave.check_groups
        try:
            judge(gds, draw["params"])
            record(draw, "interleave")
        except interleave.InterleaveError as error:
            record(draw, "interleave", error)
    try:
        rings.check_layout(gds)
        record(draw, "rings")
    except rings.RingError as error:
        record(draw, "rings", error)
    try:
        wells.check_layout(gds)
        record(draw, "wells")
    except wells.WellError as error:
        record(draw, "wells", error)


def extract(config, log):
    with open(log, "w") as stream:
        run = subprocess.run(["signoff", "extract", config], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise RuntimeError(f"signoff extract exited {run.returncode}; see {log}")


def dummies_result(draw, cells, extracted):
    """The dummies check on the netlist that signoff extract wrote for the draw."""
    name = draw["name"]
    try:
        verdict = dummies.check_files(os.path.join(extracted, f"{name}.spice"),
                                      os.path.join(cells, name, f"{name}.pins"), draw["params"])
        record(draw, "dummies", "; ".join(verdict.faults) or None)
    except dummies.DummiesError as error:
        record(draw, "dummies", error)


def interleaved(params):
    return isinstance(params, MirrorArray) or (isinstance(params, DeviceArray) and params.placement == "interleaved")


def own_checks_expected(draw):
    return (["interleave"] if interleaved(draw.get("params")) else []) + ["rings", "wells", "dummies"]


def apply_report(report, by_name):
    """Failing checks and DRC rules of each draw; DRC names its failing items CELL/RULE."""
    for check, content in report["checks"].items():
        for item in content.get("items", []):
            cell, _, rule = item["name"].partition("/")
            draw = by_name.get(cell)
            if draw is None:
                continue
            draw.setdefault("checks", {})[check] = item["status"]
            if item["status"] != "pass":
                draw.setdefault("failures", []).append(f"{check}:{rule}" if rule else check)
                draw.setdefault("details", []).append(f"{check} {item['name']}: {item.get('text', '')}")
    for draw in by_name.values():
        missing = [check for check in CHECKS.split(",") if check not in draw.get("checks", {})]
        missing += [check for check in ["kit_lvs"] + own_checks_expected(draw) if check not in draw]
        if draw.get("failures"):
            draw["result"] = "fail " + " ".join(sorted(set(draw["failures"])))
        elif missing:
            draw["result"] = "not judged: " + ",".join(missing)
        else:
            draw["result"] = "pass"


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def group_text(group):
    if isinstance(group, npn_array.Group):
        return f"{group.name}x{group.devices}:{group.collector},{group.base}"
    if isinstance(group, cap_array.Group):
        return f"{group.name}x{group.units}:{group.top}"
    return (f"{group.name}:{group.device}x{group.fingers}:{group.width_um}/{group.length_um}:"
            f"{group.gate},{group.source},{group.drain}")


def value_text(field, value):
    if field == "groups":
        return " ".join(map(group_text, value))
    if isinstance(value, tuple):
        return ",".join(value) or "-"
    return str(value)


def parameters(draw):
    return " ".join(f"{FIELD_LABELS[field]}={value_text(field, value)}" for field, value in draw["fields"].items())


def print_table(rows):
    header = ("draw", "primitive", "parameters", "result")
    table = [(draw["name"], draw["primitive"].__name__, parameters(draw), draw["result"]) for draw in rows]
    widths = [max(len(line[column]) for line in [header] + table) for column in range(3)]
    for line in [header] + table:
        print("  ".join(f"{cell:<{width}}" for cell, width in zip(line, widths)) + "  " + line[3])


def main(argv=None):
    parser = argparse.ArgumentParser(description="random draws of the primitives through build and sign-off")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--count", type=int, default=16, help="random draws of each primitive")
    parser.add_argument("--jobs", type=int, default=4, help="parallel klayout runs and signoff cores")
    parser.add_argument("--out", default="build/draws", help="scratch folder, relative to the repository")
    parser.add_argument("--only", default="", help="comma-separated draw names to replay, the others skipped")
    args = parser.parse_args(argv)
    try:
        every = named(draws(args.seed, args.count), [name for name in args.only.split(",") if name])
    except ValueError as error:
        parser.error(str(error))
    start = time.monotonic()

    # scratch folders
    out = os.path.join(ROOT, args.out)
    params_folder, cells, scratch = (os.path.join(out, part) for part in ("params", "cells", "tmp"))
    for folder in (params_folder, cells, scratch, os.path.join(out, "kit_lvs")):
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)

    # check the draws
    accepted = [draw for draw in every if accept(draw)]
    for draw in accepted:
        write_module(draw, params_folder)

    # build
    with ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(lambda draw: build(draw, cells, scratch), accepted))
    built = [draw for draw in accepted if draw.get("built")]
    built_s = time.monotonic() - start
    print(f"{len(every)} draws, {len(accepted)} accepted, {len(built)} built in {built_s:.0f} s")

    # kit LVS and own checks, then sign-off
    if built:
        runs = os.path.join(out, "kit_lvs")
        with ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(lambda draw: kit_lvs_result(draw, cells, runs), built))
        for draw in built:
            own_checks(draw, cells)
        relative = os.path.relpath(cells, ROOT)
        verdicts = []
        for index, batch in enumerate(batches(built)):
            name = config_name(index)
            config = os.path.join(out, f"{name}.toml")
            with open(config, "w") as stream:
                stream.write(config_text(name, [draw["name"] for draw in batch], relative))
            extract(os.path.relpath(config, ROOT), os.path.join(out, f"{name}_extract.log"))
            for draw in batch:
                dummies_result(draw, cells, os.path.join(ROOT, "build", "extracted"))
            report, path = signoff(os.path.relpath(config, ROOT), name, args.jobs,
                                   os.path.join(out, f"{name}.log"))
            apply_report(report, {draw["name"]: draw for draw in batch})
            verdicts.append(f"{name} {report.get('verdict')}")
        print(f"signoff {', '.join(verdicts)} in {time.monotonic() - start - built_s:.0f} s")

    # results
    print()
    print_table(every)
    failing = [draw for draw in every if draw.get("details")]
    if failing:
        print()
        for draw in failing:
            for line in draw["details"]:
                print(f"{draw['name']}  {line}")
    passed = sum(draw["result"] == "pass" for draw in every)
    print()
    print(f"{passed} of {len(every)} draws pass, {len(every) - len(accepted)} refused, "
          f"{len(accepted) - len(built)} not built; wall time {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
