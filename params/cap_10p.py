# ============================================================================
# cap_10p.py: integrating capacitor C2, 10 pF in parallel
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.frontend import PARAMS as FRONTEND

PARAMS = FRONTEND.c2
