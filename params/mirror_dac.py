# ============================================================================
# mirror_dac.py: mirror array of the bias DAC, drains M0 to M6
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.bias_dac import PARAMS as BIAS_DAC

PARAMS = BIAS_DAC.mirror
