# ============================================================================
# res_case_short.py: rppd bank of three segments near Lmin
# ============================================================================

from goose_bias.primitives.resistor_bank import ResistorBank

PARAMS = ResistorBank(
    name          = "res_case_short",
    model         = "rppd",
    total_ohm     = 2e3,
    width_um      = 0.5,
    max_length_um = 1.5,
)
