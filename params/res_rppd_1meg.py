# ============================================================================
# res_rppd_1meg.py: 1 MOhm rppd bank for the bias resistor Rb
# ============================================================================

from goose_bias.primitives.resistor_bank import ResistorBank

# The narrowest rppd keeps Rb, the largest bank of the tile, near 2100 um2.
# Segments of at most 40 um give a bank about as tall as it is wide.
PARAMS = ResistorBank(
    name          = "res_rppd_1meg",
    model         = "rppd",
    total_ohm     = 1e6,
    width_um      = 0.5,
    max_length_um = 40.0,
)
