# ============================================================================
# readout_tile.py: the readout tile, bias DAC beside the front end
# ============================================================================

from goose_bias.blocks.readout_tile import ReadoutTile
from params.bias_dac import PARAMS as BIAS_DAC
from params.frontend import PARAMS as FRONTEND

# Q0's current at each corner with the front end's own 320 nA bias, from its
# operating point bench on the extracted block. The DAC's code is searched
# to reach it.
PARAMS = ReadoutTile(
    name         = "readout_tile",
    dac          = BIAS_DAC,
    frontend     = FRONTEND,
    q0_target_ua = {"tt": 2.15, "slow": 1.92, "fast": 2.32},
)
