# ============================================================================
# frontend.py: integrating voltage-amplifier front end of the readout tile
# ============================================================================

from goose_bias.blocks.frontend import Frontend

PARAMS = Frontend(
    name                = "frontend",
    q0_devices          = 8,
    qd_devices          = 2,
    emitter_count       = 1,
    rb_ohm              = 1e6,
    rb_width_um         = 0.5,
    rb_max_length_um    = 40.0,
    r1_ohm              = 1.6e5,
    r1_width_um         = 1.0,
    r1_max_length_um    = 15.0,
    rs2_ohm             = 1e5,
    rs2_width_um        = 1.0,
    rs2_max_length_um   = 15.0,
    r2_ohm              = 1e6,
    r2_width_um         = 1.0,
    r2_max_length_um    = 30.0,
    c1_side_um          = 12.0,
    c1_rows             = 1,
    c1_columns          = 1,
    c2_side_um          = 40.77,
    c2_rows             = 2,
    c2_columns          = 2,
    mirror_width_um     = 2.0,
    mirror_length_um    = 10.0,
    mirror_fingers      = 4,
    mirror_gain         = 1,
    p0_width_um         = 8.0,
    p0_length_um        = 4.0,
    p0_fingers          = 1,
    reset_width_um      = 1.5,
    reset_length_um     = 0.13,
    inverter_n_width_um = 1.5,
    inverter_p_width_um = 3.0,
    inverter_length_um  = 0.13,
    bias_na             = 750.0,
)
