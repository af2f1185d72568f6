# ============================================================================
# res_rhigh_1meg.py: integrator resistor R2, 1 MOhm rhigh bank
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.frontend import PARAMS as FRONTEND

PARAMS = FRONTEND.r2
