# ============================================================================
# devices_fe_mirror.py: front end PMOS bias mirror, interleaved pair
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.frontend import PARAMS as FRONTEND

PARAMS = FRONTEND.mirror
