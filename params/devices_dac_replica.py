# ============================================================================
# devices_dac_replica.py: DAC replica stack that sets VCAS
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.bias_dac import PARAMS as BIAS_DAC

PARAMS = BIAS_DAC.replica
