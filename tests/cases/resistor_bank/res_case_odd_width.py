# ============================================================================
# res_case_odd_width.py: rppd bank of a width off the 0.1 um step
# ============================================================================

from goose_bias.primitives.resistor_bank import ResistorBank

PARAMS = ResistorBank(
    name          = "res_case_odd_width",
    model         = "rppd",
    total_ohm     = 47e3,
    width_um      = 0.73,
    max_length_um = 12.5,
)
