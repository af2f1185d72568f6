# ============================================================================
# test_bench.py: settings that signoff hands a bench command
# ============================================================================

import pytest

from goose_bias.analysis import bench
from goose_bias.analysis.bench import BenchError


def environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_SEED": ""}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_settings_without_a_temperature(tmp_path):
    found = bench.settings(environment(tmp_path))
    assert (found.corner, found.vdd, found.kelvin) == ("tt", 1.2, None)


@pytest.mark.parametrize("celsius, kelvin", [("27", 300.15), ("-273.1", 0.05)])
def test_temperature_in_kelvin(tmp_path, celsius, kelvin):
    assert bench.settings(environment(tmp_path, SIGNOFF_TEMP=celsius)).kelvin == pytest.approx(kelvin)


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_TEMP": "-273.15"}, "no temperature"),
    ({"SIGNOFF_TEMP": "warm"}, "no number"),
    ({"SIGNOFF_VDD": "0"}, "no supply"),
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "missing"),
])
def test_bad_settings_fail(tmp_path, changes, message):
    with pytest.raises(BenchError, match=message):
        bench.settings(environment(tmp_path, **changes))
