#!/usr/bin/env python3
# ======================================================================
# reference_filter_noise.py: DAC reference noise after integrate-and-dump
# ======================================================================

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

# ----------------------------------------------------------------------
# Study values
# ----------------------------------------------------------------------

DECK            = os.path.join(os.path.dirname(os.path.abspath(__file__)),
                               "reference_filter_noise.sp")
PDK_NAME        = "ihp-sg13g2"
INTEGRATION_S   = 10e-6
FLAT_HZ         = 100e3
LOW_HZ          = 10.0
REPORT_HZ       = (100.0, 1e3, 20e3, 100e3, 1e6)
REFERENCE_NA    = 40.0
OPERATING_NAMES = ("i(vdout)", "i(vdown)", "v(gref)", "v(gown)",
                   "@n.xref.nsg13_lv_nmos[gm]", "@n.xref.nsg13_lv_nmos[cgg]",
                   "@n.xout.nsg13_lv_nmos[cgg]", "matched_current")

# mirror spectrum, its output group alone
VARIANTS        = {"filtered":   "own",
                   "unfiltered": "own",
                   "matched":    "matched_own"}


# ----------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------

def read_spectrum(path, columns):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise RuntimeError(f"ngspice wrote no spectrum at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{path} is garbled") from error
    if table.shape[0] < 50 or table.shape[1] != 2 * columns:
        raise RuntimeError(f"{path} holds a {table.shape} table, expected {2 * columns} columns")
    frequency = table[:, 0]
    for index in range(1, columns):
        if not np.array_equal(table[:, 2 * index], frequency):
            raise RuntimeError(f"{path} has columns on different frequency axes")
    values = table[:, 1::2]
    if not np.all(np.isfinite(table)) or np.any(values <= 0.0) \
            or np.any(np.diff(frequency) <= 0.0):
        raise RuntimeError(f"{path} holds non-positive values or an unordered axis")
    return frequency, values


def density_at(frequency, density, at_hz):
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ValueError(f"{at_hz} Hz lies outside {frequency[0]} to {frequency[-1]} Hz")
    return float(np.exp(np.interp(np.log(at_hz), np.log(frequency), np.log(density))))


def sinc_weighted_power(frequency, density, integration_s, low_hz=LOW_HZ):
    if low_hz < frequency[0]:
        raise ValueError(f"lower limit {low_hz} Hz is below the first point {frequency[0]} Hz")

    # The weight has a zero every 1/T, so the grid is linear and fine
    # above 1/(10 T) and logarithmic below it. The density is
    # interpolated in log-log form between the .noise points.
    corner = 0.1 / integration_s
    low_grid = np.geomspace(low_hz, corner, 4000)
    high_grid = np.arange(corner, frequency[-1], 0.005 / integration_s)
    grid = np.concatenate([low_grid, high_grid[1:]])
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    weight = np.sinc(grid * integration_s) ** 2
    return float(np.trapezoid(values * weight, grid))


def passed_fraction(frequency, density, integration_s, flat_hz=FLAT_HZ, low_hz=LOW_HZ):
    flat = density_at(frequency, density, flat_hz)
    white = flat / (2.0 * integration_s)
    return sinc_weighted_power(frequency, density, integration_s, low_hz) / white


def corner_frequency(frequency, gain):
    power = (gain / gain[0]) ** 2
    below = np.nonzero(power <= 0.5)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the gain never falls to half power inside the sweep")
    upper = below[0]
    lower = upper - 1
    slope = (np.log(frequency[upper]) - np.log(frequency[lower])) \
        / (np.log(power[upper]) - np.log(power[lower]))
    return float(np.exp(np.log(frequency[lower]) + slope * (np.log(0.5) - np.log(power[lower]))))


def single_pole_fraction(corner_hz, integration_s):
    tau = 1.0 / (2.0 * math.pi * corner_hz)
    ratio = tau / integration_s
    return 1.0 - ratio * -math.expm1(-1.0 / ratio)


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def parse_operating_point(log):
    values = {}
    for name in OPERATING_NAMES:
        match = re.search(r"^" + re.escape(name) + r"\s*=\s*(\S+)", log, re.MULTILINE)
        if match is None:
            raise RuntimeError(f"ngspice printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError as error:
            raise RuntimeError(f"{name} reads {match.group(1)!r}") from error
    return values


def run_deck(workdir):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    spiceinit = os.path.join(pdk_root, PDK_NAME, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise RuntimeError(f"no .spiceinit at {spiceinit}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    shutil.copy(spiceinit, os.path.join(workdir, ".spiceinit"))
    shutil.copy(DECK, os.path.join(workdir, os.path.basename(DECK)))

    environment = dict(os.environ, PDK=PDK_NAME)
    result = subprocess.run([ngspice, "-b", os.path.basename(DECK)], cwd=workdir,
                            env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed ({result.returncode}):\n{log[-2000:]}")

    operating = parse_operating_point(log)
    spectra = {}
    for mirror, own in VARIANTS.items():
        for name, columns in ((mirror, 2), (own, 1)):
            path = os.path.join(workdir, f"reference_filter_noise_{name}.txt")
            spectra[name] = read_spectrum(path, columns)
    return operating, spectra


def main():
    with tempfile.TemporaryDirectory(prefix="reference_filter_noise_") as workdir:
        operating, spectra = run_deck(workdir)

    output_na = abs(operating["i(vdout)"]) * 1e9
    matched_na = abs(operating["matched_current"]) * 1e9
    gates = operating["@n.xref.nsg13_lv_nmos[cgg]"] + operating["@n.xout.nsg13_lv_nmos[cgg]"]
    print(f"output_current_na = {output_na:.2f}")
    print(f"mirror_gain = {output_na / REFERENCE_NA:.3f}")
    print(f"matched_current_na = {matched_na:.2f}")
    print(f"matched_mirror_gain = {matched_na / REFERENCE_NA:.3f}")
    print(f"gate_v = {operating['v(gref)']:.4f}")
    print(f"reference_gm_us = {operating['@n.xref.nsg13_lv_nmos[gm]'] * 1e6:.4f}")
    print(f"gate_capacitance_pf = {gates * 1e12:.3f}")

    # single pole from the reference gm alone
    gm = operating["@n.xref.nsg13_lv_nmos[gm]"]
    for node_pf in (10.0, 25.0):
        corner = gm / (2.0 * math.pi * node_pf * 1e-12)
        print(f"single_pole_{node_pf:g}pf_corner_khz = {corner / 1e3:.3f}")
        print(f"single_pole_{node_pf:g}pf_kept = {single_pole_fraction(corner, INTEGRATION_S):.4f}")

    for mirror, own_name in VARIANTS.items():
        frequency, values = spectra[mirror]
        own_axis, own = spectra[own_name]
        if not np.array_equal(own_axis, frequency):
            raise RuntimeError(f"{mirror} and {own_name} spectra lie on different axes")
        output = values[:, 0] ** 2
        own = own[:, 0] ** 2
        gain = values[:, 0] / values[:, 1]

        # densities
        for at_hz in REPORT_HZ:
            print(f"{mirror}_density_{at_hz:g}hz_a2_hz = "
                  f"{density_at(frequency, output, at_hz):.4e}")
        for at_hz in REPORT_HZ:
            print(f"{mirror}_own_density_{at_hz:g}hz_a2_hz = "
                  f"{density_at(frequency, own, at_hz):.4e}")
        share = 1.0 - density_at(frequency, own, FLAT_HZ) / density_at(frequency, output, FLAT_HZ)
        print(f"{mirror}_reference_share_100khz = {share:.4f}")

        # reference path alone, from the Iref to output gain
        corner = corner_frequency(frequency, gain)
        shape = (gain / gain[0]) ** 2
        print(f"{mirror}_corner_khz = {corner / 1e3:.3f}")
        print(f"{mirror}_reference_kept = "
              f"{passed_fraction(frequency, shape, INTEGRATION_S, flat_hz=frequency[0]):.4f}")
        print(f"{mirror}_reference_kept_single_pole = "
              f"{single_pole_fraction(corner, INTEGRATION_S):.4f}")

        # whole output against a white source at the 100 kHz density
        print(f"{mirror}_passed_fraction = "
              f"{passed_fraction(frequency, output, INTEGRATION_S):.4f}")
        print(f"{mirror}_passed_fraction_from_1khz = "
              f"{passed_fraction(frequency, output, INTEGRATION_S, low_hz=1e3):.4f}")
        print(f"{mirror}_own_passed_fraction = "
              f"{passed_fraction(frequency, own, INTEGRATION_S):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
