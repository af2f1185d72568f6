# ============================================================================
# res_case_wide.py: rhigh bank at the widest segment
# ============================================================================

from goose_bias.primitives.resistor_bank import ResistorBank

PARAMS = ResistorBank(
    name          = "res_case_wide",
    model         = "rhigh",
    total_ohm     = 20e3,
    width_um      = 10.0,
    max_length_um = 20.0,
)
