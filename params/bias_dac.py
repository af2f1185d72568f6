# ============================================================================
# bias_dac.py: 7-bit bias DAC of the readout tile
# ============================================================================

from goose_bias.blocks.bias_dac import BiasDac

PARAMS = BiasDac(
    name                     = "bias_dac",
    lsb_na                   = 5.0,
    unit_width_um            = 2.5,
    unit_length_um           = 10.0,
    reference_units          = 8,
    mirror_rows              = 3,
    cascode_width_um         = 1.0,
    cascode_length_um        = 4.0,
    cascode_rows             = 5,
    switch_width_um          = 0.3,
    switch_length_um         = 0.13,
    switch_rows              = 3,
    replica_bottom_width_um  = 0.3,
    replica_bottom_length_um = 10.0,
    replica_bottom_series    = 2,
    turnaround_width_um      = 1.0,
    turnaround_length_um     = 10.0,
    turnaround_fingers       = 2,
)
