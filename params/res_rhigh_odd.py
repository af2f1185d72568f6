# ============================================================================
# res_rhigh_odd.py: rhigh bank on an odd 5 nm width (0.505 um)
# ============================================================================

from goose_bias.primitives.resistor_bank import ResistorBank

PARAMS = ResistorBank(
    name          = "res_rhigh_odd",
    model         = "rhigh",
    total_ohm     = 100000,
    width_um      = 0.505,
    max_length_um = 25.0,
)
