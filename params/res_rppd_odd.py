# ============================================================================
# res_rppd_odd.py: rppd bank on an odd 5 nm width (1.005 um)
# ============================================================================

from goose_bias.primitives.resistor_bank import ResistorBank

PARAMS = ResistorBank(
    name          = "res_rppd_odd",
    model         = "rppd",
    total_ohm     = 20000,
    width_um      = 1.005,
    max_length_um = 10.0,
)
