#!/usr/bin/env python3
# ============================================================================
# frontend_op.py: front end operating point and saturation margins
# ============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goose_bias.analysis import bench, frontend  # noqa: E402
from params.frontend import PARAMS  # noqa: E402

NAME        = "frontend_op"
SATURATION  = "saturation"
TABLE       = "saturation.txt"
POINTS      = 1001


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck_text(settings, ports, devices, bias_na):
    title = f"{NAME}: {PARAMS.name} held in reset, sensor in state 0"
    lines = frontend.deck_head(title, settings, ports, bias_na)
    lines += ["* reset asserted, sensor in state 0",
              f"VRESET rst 0 DC {settings.vdd:g}",
              "VSTATE state 0 DC 0",
              ""]
    lines += frontend.op_control(devices)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def saturation_text(settings, devices, vbe):
    """A lone npn13G2 of Q0's size at Q0's V_BE, with V_CE swept up to the reference."""
    params = " ".join(f"{key}={value}" for key, value in devices.q0_params.items())
    step = frontend.SATURATION_REFERENCE_V / (POINTS - 1)
    return "\n".join([f"* {SATURATION}: {devices.q0_count} npn13G2 at V_BE {vbe:.10g} V at {settings.corner}",
                      f".include {settings.header}",
                      f".options {frontend.OPTIONS}",
                      "",
                      f"XQ0 c b 0 0 npn13G2 {params} m={devices.q0_count}".replace("  ", " "),
                      f"VBE b 0 DC {vbe:.10g}",
                      f"VCE c 0 DC {frontend.SATURATION_REFERENCE_V:g}",
                      "",
                      *bench.CONTROL,
                      f"dc vce 0 {frontend.SATURATION_REFERENCE_V:g} {step:.10g}",
                      "let current = -i(vce)",
                      f"wrdata {TABLE} current",
                      ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(point, vcesat):
    p0_margin, p0_vsd, p0_vdsat = point.p0_margin
    rpi = point.q0_rpi
    return [("q0_ua", point.q0_ic * 1e6),
            ("qd_ua", point.qd_ic * 1e6),
            ("vin_mv", point.vin * 1e3),
            ("q0_vce_mv", point.v1 * 1e3),
            ("q0_vcesat_mv", vcesat * 1e3),
            ("q0_margin_mv", frontend.margin(point.v1, vcesat) * 1e3),
            ("p0_ua", point.p0_ids * 1e6),
            ("p0_vsd_mv", abs(p0_vsd) * 1e3),
            ("p0_vdsat_mv", abs(p0_vdsat) * 1e3),
            ("p0_margin_mv", p0_margin * 1e3),
            ("vout_mv", point.vout * 1e3),
            ("q0_beta", point.q0_beta),
            ("q0_gm_us", point.q0_gm * 1e6),
            ("q0_rpi_kohm", rpi * 1e-3),
            ("input_pole_khz", frontend.input_pole_hz(rpi) * 1e-3),
            ("vb_mv", point.vb * 1e3),
            ("vs2_mv", point.vs2 * 1e3),
            ("p0_gm_us", point.p0_gm * 1e6),
            ("rb_kohm", point.rb * 1e-3),
            ("sensor_hold_pa", point.sensor_current * 1e12),
            ("ibias_mv", point.ibias * 1e3)]


def measure(settings, ports, devices):
    output = frontend.run(deck_text(settings, ports, devices, PARAMS.bias_na), settings.folder, NAME)
    point = frontend.op_point(output, devices, settings.vdd)

    # Q0's emitter is on VSS, the bench's ground
    frontend.run(saturation_text(settings, devices, point.vin), settings.folder, SATURATION, [TABLE])
    sweep = frontend.read_sweep(os.path.join(settings.folder, TABLE), ["current"], POINTS, 0.0,
                                frontend.SATURATION_REFERENCE_V)
    return figures(point, frontend.vcesat(sweep["v-sweep"], sweep["current"]))


def main():
    return frontend.run_bench(NAME, measure)


if __name__ == "__main__":
    sys.exit(main())
