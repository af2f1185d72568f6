# ============================================================================
# devices_fe_p0.py: front end second stage PMOS P0
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.frontend import PARAMS as FRONTEND

PARAMS = FRONTEND.p0
