# ============================================================================
# res_rhigh_100k.py: 100 kOhm rhigh bank
# ============================================================================

from goose_bias.primitives.resistor_bank import ResistorBank

PARAMS = ResistorBank(
    name          = "res_rhigh_100k",
    model         = "rhigh",
    total_ohm     = 1e5,
    width_um      = 1.0,
    max_length_um = 15.0,
)
