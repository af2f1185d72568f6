# ============================================================================
# benchtools.py: signoff bench commands run in tests
# ============================================================================

import importlib.util
import os
from types import SimpleNamespace

from goose_bias import kit
from goose_bias.analysis.bench import Settings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), kit.KIT, "libs.tech", "ngspice", "models")
TT_SECTIONS = (("cornerMOSlv", "mos_tt"), ("cornerRES", "res_typ"), ("cornerCAP", "cap_typ"),
               ("cornerHBT", "hbt_typ"), ("cornerDIO", "dio_tt"))


def bench(name):
    """A bench command of benches/ as a module."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corner_files(folder, netlist_text):
    """A tt header as signoff writes it and a netlist, in folder."""
    header = folder / "header.spice"
    libraries = "".join(f".lib {MODELS}/{library}.lib {section}\n" for library, section in TT_SECTIONS)
    header.write_text(f"* tt\n{libraries}.temp 27\n.param vdd=1.2\n")
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    return header, netlist


def environment(folder, header, netlist):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}


def printed(text):
    pairs = [line.split(" = ") for line in text.splitlines()]
    return {name: float(value) for name, value in pairs}


def whole_run(module, folder, monkeypatch, capsys, netlist_text):
    """A bench command on netlist_text at tt, as signoff would run it; its exit code and output."""
    header, netlist = corner_files(folder, netlist_text)
    for key, value in environment(folder, header, netlist).items():
        monkeypatch.setenv(key, value)
    code = module.main()
    return code, capsys.readouterr()


def whole_run_at_seed(module, folder, monkeypatch, capsys, netlist_text, seed):
    """A bench command as signoff runs it in the mismatch sample that SIGNOFF_SEED names."""
    header, netlist = corner_files(folder, netlist_text)
    for key, value in dict(environment(folder, header, netlist), SIGNOFF_SEED=seed).items():
        monkeypatch.setenv(key, value)
    code = module.main()
    return code, capsys.readouterr()


def whole_run_with(module, folder, monkeypatch, capsys, netlist_text, extra):
    """A bench command as signoff runs it for a spec row whose at = {...} sets the extra SIGNOFF_ variables."""
    header, netlist = corner_files(folder, netlist_text)
    for key, value in dict(environment(folder, header, netlist), **extra).items():
        monkeypatch.setenv(key, value)
    code = module.main()
    return code, capsys.readouterr()


def deck_settings(folder):
    """Settings at tt for deck tests, whose header and netlist are never read."""
    return Settings(folder=str(folder), header="/h/header.spice", netlist="/h/cells.spice", corner="tt", vdd=1.2,
                    seed="", kelvin=300.15)


def calibrated():
    """A calibration at code 58 with VIN's and IBIAS's nodes, for deck tests."""
    point = SimpleNamespace(vin=0.6306412345, nodes={"vin": 0.6306412345, "xdut.ibias": 0.8232})
    return SimpleNamespace(code=58, point=point)
