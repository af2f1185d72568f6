# ============================================================================
# bias_dac.py: 7-bit bias DAC of the readout tile
# ============================================================================

from goose_bias.blocks.bias_dac import BiasDac
from params.sizing import dac as SIZING
from params.sizing import frontend as FRONTEND_SIZING

PARAMS = BiasDac(
    name                     = "bias_dac",
    lsb_na                   = FRONTEND_SIZING.LSB_NA,
    unit_width_um            = SIZING.UNIT_WIDTH_UM,
    unit_length_um           = SIZING.UNIT_LENGTH_UM,
    reference_units          = SIZING.REFERENCE_UNITS,
    mirror_rows              = 5,
    cascode_width_um         = SIZING.CASCODE_WIDTH_UM,
    cascode_length_um        = SIZING.CASCODE_LENGTH_UM,
    cascode_rows             = 5,
    switch_width_um          = 0.3,
    switch_length_um         = 0.13,
    switch_rows              = 3,
    replica_bottom_width_um  = SIZING.REPLICA_BOTTOM_WIDTH_UM,
    replica_bottom_length_um = SIZING.REPLICA_BOTTOM_LENGTH_UM,
    replica_bottom_series    = SIZING.REPLICA_BOTTOM_SERIES,
    turnaround_width_um      = 1.0,
    turnaround_length_um     = 10.0,
    turnaround_fingers       = 2,
)
