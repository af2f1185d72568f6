# ============================================================================
# res_rhigh_r1.py: first stage load R1, rhigh bank
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.frontend import PARAMS as FRONTEND

PARAMS = FRONTEND.r1
