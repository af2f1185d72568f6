# ============================================================================
# readout_tile.py: the readout tile, bias DAC beside the front end
# ============================================================================

from goose_bias.blocks.readout_tile import ReadoutTile
from params.bias_dac import PARAMS as BIAS_DAC
from params.frontend import PARAMS as FRONTEND
from params.sizing import frontend as SIZING

# Q0's current at each corner at the code that the front end's sizing chose,
# from its runs on the schematic tile. The DAC's code is searched to reach it.
PARAMS = ReadoutTile(
    name         = "readout_tile",
    dac          = BIAS_DAC,
    frontend     = FRONTEND,
    q0_target_ua = SIZING.Q0_TARGET_UA,
)
