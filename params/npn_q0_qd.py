# ============================================================================
# npn_q0_qd.py: front end input stage Q0 with its bias diode Qd
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.frontend import PARAMS as FRONTEND

PARAMS = FRONTEND.npn
