# ============================================================================
# res_rhigh_1meg.py: 1 MOhm rhigh bank
# ============================================================================

from goose_bias.primitives.resistor_bank import ResistorBank

# At 1 um the model's 0.08 um width loss is 8 % of the body rather than the
# 16 % of the narrowest segment, and the bank stays near 1300 um2.
PARAMS = ResistorBank(
    name          = "res_rhigh_1meg",
    model         = "rhigh",
    total_ohm     = 1e6,
    width_um      = 1.0,
    max_length_um = 30.0,
)
