# ============================================================================
# cells.py: parameter modules and the primitive that draws each
# ============================================================================

import importlib.util
import os

from goose_bias.blocks import bias_dac, frontend, readout_tile
from goose_bias.primitives import cap_array, device_array, guard_ring, mirror_array, npn_array, resistor_bank

GENERATORS = {
    mirror_array.MirrorArray: mirror_array,
    guard_ring.GuardRing: guard_ring,
    device_array.DeviceArray: device_array,
    npn_array.NpnArray: npn_array,
    resistor_bank.ResistorBank: resistor_bank,
    cap_array.CapArray: cap_array,
    bias_dac.BiasDac: bias_dac,
    frontend.Frontend: frontend,
    readout_tile.ReadoutTile: readout_tile,
}


class ParameterError(Exception):
    pass


def load(path):
    """PARAMS of one parameter module; its name must equal the module's file name."""
    stem = os.path.splitext(os.path.basename(path))[0]
    if not os.path.isfile(path):
        raise ParameterError(f"{path}: no such parameter module")
    spec = importlib.util.spec_from_file_location(f"params_{stem}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except ValueError as error:
        raise ParameterError(f"{path}: {error}") from error
    except Exception as error:
        raise ParameterError(f"{path}: cannot be read ({type(error).__name__}: {error})") from error
    params = getattr(module, "PARAMS", None)
    if params is None:
        raise ParameterError(f"{path}: defines no PARAMS")
    if type(params) not in GENERATORS:
        raise ParameterError(f"{path}: PARAMS is a {type(params).__name__}, which no primitive draws")
    if params.name != stem:
        raise ParameterError(f"{path}: PARAMS.name is {params.name!r}, but the file is {stem!r}")
    return params


def generator(params):
    return GENERATORS[type(params)]
