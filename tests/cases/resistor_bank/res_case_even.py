# ============================================================================
# res_case_even.py: rppd bank of four segments, ending at the bottom
# ============================================================================

from goose_bias.primitives.resistor_bank import ResistorBank

PARAMS = ResistorBank(
    name          = "res_case_even",
    model         = "rppd",
    total_ohm     = 20e3,
    width_um      = 0.5,
    max_length_um = 10.0,
)
