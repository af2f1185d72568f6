# ============================================================================
# frontend.py: front end sizing for the windowed SNR at its worst corner
# ============================================================================

import argparse
import dataclasses
import functools
import importlib.util
import math
import multiprocessing
import os
import sys
import time
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from goose_bias.analysis import bench, carry, frontend, snr, tile
from goose_bias.blocks import frontend as frontend_block
from goose_bias.blocks import readout_tile

ROOT            = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OUTPUT          = os.path.join(ROOT, "params", "sizing", "frontend.py")
COMMAND         = "python3 -m goose_bias.sizing.frontend"
DEFAULT_SEED    = 1
NAME            = "sizing"

# corners as signoff writes them: supply and (library, section) pairs
MODELS          = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
CORNERS         = {
    "tt":   (1.20, (("cornerMOSlv", "mos_tt"), ("cornerRES", "res_typ"), ("cornerCAP", "cap_typ"),
                    ("cornerHBT", "hbt_typ"), ("cornerDIO", "dio_tt"))),
    "slow": (1.08, (("cornerMOSlv", "mos_ss"), ("cornerRES", "res_wcs"), ("cornerCAP", "cap_wcs"),
                    ("cornerHBT", "hbt_wcs"), ("cornerDIO", "dio_ss"))),
    "fast": (1.32, (("cornerMOSlv", "mos_ff"), ("cornerRES", "res_bcs"), ("cornerCAP", "cap_bcs"),
                    ("cornerHBT", "hbt_bcs"), ("cornerDIO", "dio_ff"))),
}
KELVIN          = 300.15
SYMBOL_S        = 10e-6

# constraints
POWER_LIMIT_W   = 8e-6
BIAS_LIMIT_PCT  = 8.0
CARRY_LIMIT_PCT = 2.0
CODE_RANGE      = (16, 120)
IBIAS_FLOOR_V   = 0.3
Q0_FLOOR_MV     = 0.0
P0_FLOOR_MV     = 400.0

# A violation costs this many dB of SNR for each unit of its own scale
PENALTY_DB      = 10.0
FAILED          = 100.0

# Search space: field, low, high, step. P0 keeps L = W / 2, and R1 is set
# from its drop at Q0's current at tt, because headroom fixes that drop.
SPACE           = (("lsb_na", 5.0, 10.0, 0.5),
                   ("code", 40, 112, 1),
                   ("r1_drop_v", 0.35, 0.60, 0.01),
                   ("p0_width_um", 2.0, 10.0, 0.1),
                   ("c1_side_um", 8.0, 45.0, 0.1),
                   ("qd_devices", 1, 3, 1),
                   ("mirror_length_um", 5.0, 10.0, 0.5))
INTEGERS        = ("code", "qd_devices")

# The sizing runs each point at its code, so the targets that the benches
# calibrate to are read from those runs, and no netlist depends on them
UNSET_TARGETS   = {corner: 1.0 for corner in CORNERS}

# differential evolution, bounded by counts
POPULATION      = 2
GENERATIONS     = 6
WORKERS         = 6


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    lsb_na: float
    code: int
    r1_drop_v: float
    p0_width_um: float
    c1_side_um: float
    qd_devices: int
    mirror_length_um: float


# The front end as first built: IREF of 64 units of 5 nA, code 58 at tt, R1
# of 220 kOhm at 2.15 uA, P0 of 2/1 um, C1 of 3 pF, one Qd and a 2/5 um mirror
STARTING = Point(lsb_na=5.0, code=58, r1_drop_v=0.47, p0_width_um=2.0, c1_side_um=44.7, qd_devices=1,
                 mirror_length_um=5.0)


def point_of(vector):
    """The buildable point nearest a vector of the search space, each field on its step."""
    values = {}
    for (field, low, high, step), value in zip(SPACE, vector):
        value = min(max(float(value), low), high)
        value = round(round(value / step) * step, 6)
        values[field] = int(value) if field in INTEGERS else value
    return Point(**values)


def vector_of(point):
    return [getattr(point, field) for field, *_ in SPACE]


def bounds():
    return [(low, high) for _, low, high, _ in SPACE]


def base_params():
    from params.readout_tile import PARAMS
    return PARAMS


def tile_params(point, r1_ohm, bias_na, targets, base=None):
    """The tile with the point's sizes; targets map each corner to Q0's current in uA."""
    base = base or base_params()
    front = dataclasses.replace(base.frontend, qd_devices=point.qd_devices, mirror_length_um=point.mirror_length_um,
                                p0_width_um=point.p0_width_um, p0_length_um=round(point.p0_width_um / 2, 3),
                                c1_side_um=point.c1_side_um, r1_ohm=float(r1_ohm), bias_na=float(bias_na))
    dac = dataclasses.replace(base.dac, lsb_na=point.lsb_na)
    return dataclasses.replace(base, frontend=front, dac=dac, q0_target_ua=dict(targets))


# ----------------------------------------------------------------------------
# Runs at one corner
# ----------------------------------------------------------------------------

def corner_files(folder, corner, netlist_text):
    os.makedirs(folder, exist_ok=True)
    supply, sections = CORNERS[corner]
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as stream:
        stream.write(f"* {corner}\n")
        stream.write("".join(f".lib {MODELS}/{library}.lib {section}\n" for library, section in sections))
        stream.write(f".temp 27\n.param vdd={supply:g}\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as stream:
        stream.write(netlist_text)
    return bench.Settings(folder=folder, header=header, netlist=netlist, corner=corner, vdd=supply, seed="",
                          kelvin=KELVIN)


def tile_op(settings, code, reference_na):
    ports = bench.subckt_ports(settings.netlist, tile.CELL)
    devices = tile.read_tile_devices(settings.netlist)
    title = f"{NAME}: {tile.CELL} at code {code}, reset open, sensor's far end open"
    output = bench.run(tile.op_deck(title, settings, ports, devices, code, reference_na), settings.folder,
                       f"op_{code:03d}")
    return ports, devices, tile.tile_point(output, devices, settings.vdd, code)


def op_bench():
    """The front end's own operating point bench, whose rows the sizing must keep."""
    spec = importlib.util.spec_from_file_location("frontend_op", os.path.join(ROOT, "benches", "frontend_op.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def margins(folder, corner, params):
    """Q0's and P0's margins of the fe_q0_active and fe_p0_saturated rows, on the front end alone."""
    settings = corner_files(os.path.join(folder, "frontend"), corner, frontend_block.schematic(params.frontend))
    ports = bench.subckt_ports(settings.netlist, "frontend")
    devices = frontend.read_devices(settings.netlist)
    module = op_bench()
    output = frontend.run(module.deck_text(settings, ports, devices, params.frontend.bias_na), settings.folder,
                          module.NAME)
    point = frontend.op_point(output, devices, settings.vdd)
    frontend.run(module.saturation_text(settings, devices, point.vin), settings.folder, module.SATURATION,
                 [module.TABLE])
    sweep = frontend.read_sweep(os.path.join(settings.folder, module.TABLE), ["current"], module.POINTS, 0.0,
                                frontend.SATURATION_REFERENCE_V)
    vcesat = frontend.vcesat(sweep["v-sweep"], sweep["current"])
    return frontend.margin(point.v1, vcesat) * 1e3, point.p0_margin[0] * 1e3


def carry_of(folder):
    """The previous state's share from the kept and trailing symbols of the step transient."""
    times, values = snr.read_transient(os.path.join(folder, "step", "tran.txt"))
    count = snr.BASE + 1
    samples = [snr.at(times, values, tile.sample_time(index, SYMBOL_S)) for index in range(count)]
    return carry.fit(samples, snr.STATES[:count], carry.HISTORY).carry_pct


def corner_figures(folder, corner, params, code):
    """Every figure that the objective and the constraints need at one corner."""
    settings = corner_files(os.path.join(folder, "tile"), corner, readout_tile.schematic(params))
    reference_na = params.dac.reference_na
    ports, devices, point = tile_op(settings, code, reference_na)
    calibration = tile.Calibration(code=code, target_a=point.q0_ic, point=point, points={code: point})
    found, capacitance, rates, _ = snr.spectra_and_rates(NAME, settings, ports, devices, calibration, reference_na,
                                                         SYMBOL_S)
    figures = dict(snr.figures(found, *rates, capacitance, code))
    q0_margin, p0_margin = margins(folder, corner, params)
    return {"snr_window_db": figures["snr_window_db"], "bias_share_pct": figures["bias_share_pct"],
            "carry_pct": carry_of(settings.folder), "q0_ua": point.q0_ic * 1e6, "dac_na": point.dac_ic * 1e9,
            "ibias_v": point.ibias, "power_uw": point.i_vdd * settings.vdd * 1e6, "q0_margin_mv": q0_margin,
            "p0_margin_mv": p0_margin, "flicker_share_pct": figures["flicker_share_pct"],
            "snr_mf_db": figures["snr_mf_db"]}


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    point: Point
    r1_ohm: float
    bias_na: float
    corners: dict
    error: str = ""

    @property
    def worst_db(self):
        return min(figures["snr_window_db"] for figures in self.corners.values())

    def violations(self):
        """Each constraint's excess over its bound, on its own scale, that is zero where it holds."""
        found = {"power": max(0.0, self.corners["tt"]["power_uw"] / (POWER_LIMIT_W * 1e6) - 1)}
        for corner, figures in self.corners.items():
            found[f"bias_{corner}"] = max(0.0, figures["bias_share_pct"] / BIAS_LIMIT_PCT - 1)
            found[f"carry_{corner}"] = max(0.0, abs(figures["carry_pct"]) / CARRY_LIMIT_PCT - 1)
            found[f"ibias_{corner}"] = max(0.0, IBIAS_FLOOR_V - figures["ibias_v"]) / IBIAS_FLOOR_V
            found[f"q0_{corner}"] = max(0.0, Q0_FLOOR_MV - figures["q0_margin_mv"]) / 100.0
            found[f"p0_{corner}"] = max(0.0, P0_FLOOR_MV - figures["p0_margin_mv"]) / 100.0
        code = self.point.code
        found["code"] = max(0.0, CODE_RANGE[0] - code, code - CODE_RANGE[1]) / 10.0
        return found

    @property
    def cost(self):
        if self.error:
            return FAILED
        return -self.worst_db + PENALTY_DB * sum(self.violations().values())

    @property
    def feasible(self):
        return not self.error and not any(self.violations().values())


def r1_for(point, folder, base=None):
    """R1 for the point's drop at Q0's current at tt, read with a first R1 at the same drop and 2.2 uA."""
    first = point.r1_drop_v / 2.2e-6
    params = tile_params(point, round(first, -3), 320.0, UNSET_TARGETS, base)
    settings = corner_files(os.path.join(folder, "first"), "tt", readout_tile.schematic(params))
    _, _, found = tile_op(settings, point.code, params.dac.reference_na)
    current = frontend._positive(found.q0_ic, "Q0's current at tt")
    return round(point.r1_drop_v / current, -3), round(found.dac_ic * 1e9)


def evaluate(point, folder, base=None):
    """A point's figures at every corner, or the reason it could not be run."""
    try:
        r1_ohm, bias_na = r1_for(point, folder, base)
        params = tile_params(point, r1_ohm, bias_na, UNSET_TARGETS, base)
        corners = {corner: corner_figures(os.path.join(folder, corner), corner, params, point.code)
                   for corner in CORNERS}
    except (bench.BenchError, SizingError, ValueError) as error:
        return Result(point, 0.0, 0.0, {}, error=str(error).splitlines()[0][:200])
    return Result(point, r1_ohm, bias_na, corners)


def folder_of(root, point):
    text = "_".join(f"{value:g}" for value in vector_of(point))
    return os.path.join(root, text)


def evaluate_at(root, point):
    return evaluate(point, folder_of(root, point))


def evaluate_in(root):
    """A picklable evaluation of points under root, one folder a point."""
    return functools.partial(evaluate_at, root)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

class Search:
    """The objective of differential evolution, with every distinct point evaluated once."""

    def __init__(self, evaluate_point):
        self.evaluate_point = evaluate_point
        self.results = {}

    def cost(self, vector):
        point = point_of(vector)
        if point not in self.results:
            self.results[point] = self.evaluate_point(point)
        return self.results[point].cost

    def costs(self, vectors):
        """Every vector's cost, the new points evaluated in parallel."""
        points = [point_of(vector) for vector in vectors]
        new = sorted(set(point for point in points if point not in self.results), key=vector_of)
        if new:
            with multiprocessing.get_context("fork").Pool(min(WORKERS, len(new))) as pool:
                for point, result in zip(new, pool.map(self.evaluate_point, new)):
                    self.results[point] = result
        return [self.results[point].cost for point in points]

    def best(self):
        ranked = sorted(self.results.values(), key=lambda result: (result.cost, vector_of(result.point)))
        if not ranked or ranked[0].error:
            raise SizingError("no point of the search could be run")
        return ranked[0]


def search(evaluate_point, seed, start, generations=GENERATIONS, population=POPULATION, parallel=True):
    """Differential evolution over SPACE from start, every count fixed and the seed given."""
    found = Search(evaluate_point)

    def vectorized(columns):
        vectors = np.atleast_2d(columns).T
        return found.costs(vectors) if parallel else [found.cost(vector) for vector in vectors]

    optimize.differential_evolution(vectorized, bounds(), seed=seed, popsize=population, maxiter=generations,
                                    tol=0.0, atol=0.0, polish=False, init="sobol", x0=vector_of(start),
                                    integrality=[field in INTEGERS for field, *_ in SPACE],
                                    vectorized=True, updating="deferred")
    return found


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def rule(title):
    print()
    print(title)
    print("-" * len(title))


def result_line(result):
    if result.error:
        return f"{' '.join(f'{value:g}' for value in vector_of(result.point))}  failed: {result.error}"
    corners = " ".join(f"{figures['snr_window_db']:6.2f}" for figures in result.corners.values())
    shares = " ".join(f"{figures['bias_share_pct']:5.1f}" for figures in result.corners.values())
    carries = " ".join(f"{figures['carry_pct']:5.2f}" for figures in result.corners.values())
    return (f"{' '.join(f'{value:g}' for value in vector_of(result.point))}  R1 {result.r1_ohm / 1e3:.0f}k  "
            f"snr {corners}  bias {shares}  carry {carries}  power {result.corners['tt']['power_uw']:.2f}  "
            f"cost {result.cost:.3f}")


def module_text(command, result, seed, evaluations):
    lines = ["# " + "=" * 76,
             "# frontend.py: front end sizes chosen by the sizing run",
             "# " + "=" * 76,
             f"# Generated by `{command}`; run it again rather than editing.",
             "",
             f"# Differential evolution, seed {seed}, {evaluations} points run on the schematic tile at "
             f"{', '.join(CORNERS)}.",
             "# Windowed SNR at 100 kHz (dB), bias share (%), carry-over (%) and calibrated Q0 (uA) by corner:"]
    for corner, figures in result.corners.items():
        lines.append(f"#   {corner:<5} {figures['snr_window_db']:6.2f} dB  {figures['bias_share_pct']:5.2f} %  "
                     f"{figures['carry_pct']:5.2f} %  Q0 {figures['q0_ua']:.3f} uA  IBIAS {figures['ibias_v']:.3f} V")
    lines += [f"# Power at tt from the operating point {result.corners['tt']['power_uw']:.2f} uW", ""]
    point = result.point
    constants = [("LSB_NA", point.lsb_na), ("CODE", point.code),
                 ("Q0_TARGET_UA", {corner: round(figures["q0_ua"], 3) for corner, figures in result.corners.items()}),
                 ("BIAS_NA", result.bias_na), ("R1_OHM", result.r1_ohm), ("QD_DEVICES", point.qd_devices),
                 ("MIRROR_LENGTH_UM", point.mirror_length_um), ("P0_WIDTH_UM", point.p0_width_um),
                 ("P0_LENGTH_UM", round(point.p0_width_um / 2, 3)), ("C1_SIDE_UM", point.c1_side_um)]
    lines += [f"{name:<17}= {value!r}" for name, value in constants]
    return "\n".join(lines) + "\n"


def starting_point():
    """The front end as first built, so that no run starts from the module that the last one wrote."""
    return STARTING


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the front end for its windowed SNR at the worst corner")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED, help="seed of the differential evolution")
    arguments = parser.parse_args(argv)
    command = " ".join([COMMAND] + (sys.argv[1:] if argv is None else list(argv)))
    started = time.perf_counter()
    root = os.path.join(ROOT, "build", "sizing", f"frontend_seed{arguments.seed}")
    print(f"command = {command}")
    print(f"run_folder = {os.path.relpath(root, ROOT)}")

    found = search(evaluate_in(root), arguments.seed, starting_point())
    rule("Points, in the order of their fields: " + ", ".join(field for field, *_ in SPACE))
    for result in sorted(found.results.values(), key=lambda item: (item.cost, vector_of(item.point))):
        print(result_line(result))

    best = found.best()
    rule("Chosen point")
    print(result_line(best))
    for name, value in best.violations().items():
        if value:
            print(f"violation {name} = {value:.4f}")
    elapsed = time.perf_counter() - started
    print(f"points = {len(found.results)}")
    print(f"sizing_time_s = {elapsed:.0f}")
    if not best.feasible:
        print(f"FAIL: the best point breaks a constraint; {os.path.relpath(OUTPUT, ROOT)} is left as it was")
        return 1
    with open(OUTPUT, "w") as stream:
        stream.write(module_text(command, best, arguments.seed, len(found.results)))
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
