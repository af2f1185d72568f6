# ============================================================================
# frontend.py: integrating voltage-amplifier front end of the readout tile
# ============================================================================

from goose_bias.blocks.frontend import Frontend
from params.sizing import frontend as SIZING

PARAMS = Frontend(
    name                = "frontend",
    q0_devices          = 8,
    qd_devices          = SIZING.QD_DEVICES,
    emitter_count       = 1,
    rb_ohm              = 1e6,
    rb_width_um         = 0.5,
    rb_max_length_um    = 40.0,
    r1_ohm              = SIZING.R1_OHM,
    r1_width_um         = 1.0,
    r1_max_length_um    = 15.0,
    rs2_ohm             = 1e5,
    rs2_width_um        = 1.0,
    rs2_max_length_um   = 15.0,
    r2_ohm              = 1e6,
    r2_width_um         = 1.0,
    r2_max_length_um    = 30.0,
    c1_side_um          = SIZING.C1_SIDE_UM,
    c1_rows             = 1,
    c1_columns          = 1,
    c2_side_um          = 40.77,
    c2_rows             = 2,
    c2_columns          = 2,
    mirror_width_um     = 2.0,
    mirror_length_um    = SIZING.MIRROR_LENGTH_UM,
    mirror_fingers      = 4,
    p0_width_um         = SIZING.P0_WIDTH_UM,
    p0_length_um        = SIZING.P0_LENGTH_UM,
    p0_fingers          = 1,
    reset_width_um      = 1.5,
    reset_length_um     = 0.13,
    inverter_n_width_um = 1.5,
    inverter_p_width_um = 3.0,
    inverter_length_um  = 0.13,
    bias_na             = SIZING.BIAS_NA,
)
