# ============================================================================
# res_rppd_1meg.py: bias resistor Rb, 1 MOhm rppd bank
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.frontend import PARAMS as FRONTEND

PARAMS = FRONTEND.rb
