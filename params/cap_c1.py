# ============================================================================
# cap_c1.py: first stage capacitor C1, one unit
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.frontend import PARAMS as FRONTEND

PARAMS = FRONTEND.c1
