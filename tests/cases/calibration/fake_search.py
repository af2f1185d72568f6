#!/usr/bin/env python3
# ============================================================================
# fake_search.py: tile calibration on a synthetic Q0 current
# ============================================================================

import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from goose_bias.analysis import bench, calibration, tile  # noqa: E402
from goose_bias.analysis.bench import Settings  # noqa: E402

REFERENCE_NA    = 640.0
GATE_POLLS      = 20000
POLL_S          = 0.01


def table(code):
    """A rising Q0 current with a bend, 4.66 uA at code 127."""
    return 40e-9 + 30e-9 * code + 0.05e-9 * code ** 2


def point(devices, code):
    """An op point at code whose values and nodes carry many digits, to test their round trip."""
    names = list(tile.probes(devices))
    q0 = [name for name in names if name.startswith("q0_ic_")]
    values = {name: (index + 1) / 3 * 1e-7 + code / 7e3 for index, name in enumerate(names)}
    values.update({name: table(code) / len(q0) for name in q0})
    nodes = {"vin": 0.63 + code / 3e4, "xdut.ibias": 0.8 - code / 7e3, "xdut.xfrontend.v1": 1 / (code + 3)}
    return tile.TilePoint(vdd=1.2, values=values, devices=devices.frontend, code=code, nodes=nodes,
                          mirror_count=len(devices.mirror_input))


class Runs:
    """Stands in for the op runs and counts them.

    With a log, the first run appends this process's id to it, and with a
    gate it then waits until the gate file exists, so that a test can start
    another process while this one holds the lock.
    """

    def __init__(self, devices, log=None, gate=None):
        self.devices = devices
        self.log = log
        self.gate = gate
        self.calls = []

    def __call__(self, code, nodes):
        if not self.calls and self.log:
            with open(self.log, "a") as stream:
                stream.write(f"{os.getpid()}\n")
        if not self.calls and self.gate:
            for _ in range(GATE_POLLS):
                if os.path.exists(self.gate):
                    break
                time.sleep(POLL_S)
            else:
                raise RuntimeError(f"{self.gate} never appeared")
        self.calls.append((code, nodes))
        return point(self.devices, code)


def settings(folder, header, netlist, corner="tt"):
    return Settings(folder=str(folder), header=str(header), netlist=str(netlist), corner=corner, vdd=1.2, seed="",
                    kelvin=300.15)


def calibrate(found, devices, runs, target_a, folder):
    ports = bench.subckt_ports(found.netlist, tile.CELL)
    return calibration.cached(found, ports, devices, target_a, REFERENCE_NA,
                              lambda: tile.search(runs, target_a, found.corner), folder)


def main(arguments):
    """fake_search.py CACHE BENCH_FOLDER HEADER NETLIST TARGET_A LOG GATE"""
    cache, folder, header, netlist, target, log, gate = arguments
    devices = tile.read_tile_devices(netlist)
    runs = Runs(devices, log, gate)
    try:
        result = calibrate(settings(folder, header, netlist), devices, runs, float(target), cache)
    except tile.TileError as error:
        print(f"error: {error}")
        return 1
    print(f"code {result.code} after {len(runs.calls)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
