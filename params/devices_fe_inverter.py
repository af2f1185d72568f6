# ============================================================================
# devices_fe_inverter.py: RST inverter that makes the reset complement
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.frontend import PARAMS as FRONTEND

PARAMS = FRONTEND.inverter
