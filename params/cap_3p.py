# ============================================================================
# cap_3p.py: first stage capacitor C1, 3 pF as one unit
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.frontend import PARAMS as FRONTEND

PARAMS = FRONTEND.c1
