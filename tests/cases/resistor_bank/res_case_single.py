# ============================================================================
# res_case_single.py: one rhigh segment with its own end names
# ============================================================================

from goose_bias.primitives.resistor_bank import ResistorBank

PARAMS = ResistorBank(
    name          = "res_case_single",
    model         = "rhigh",
    total_ohm     = 5e3,
    width_um      = 0.5,
    max_length_um = 5.0,
    end_a         = "TOP",
    end_b         = "BOT",
)
