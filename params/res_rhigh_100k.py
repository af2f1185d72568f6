# ============================================================================
# res_rhigh_100k.py: second stage degeneration Rs2, 100 kOhm rhigh
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.frontend import PARAMS as FRONTEND

PARAMS = FRONTEND.rs2
