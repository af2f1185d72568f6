# ============================================================================
# devices_fe_reset_p.py: PMOS half of the reset transmission gate
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.frontend import PARAMS as FRONTEND

PARAMS = FRONTEND.reset_p
