# ============================================================================
# devices_dac_switches.py: DAC bit switches sized by weight, drains on IOUT
# ============================================================================

# The block's parameter set holds every size, so that this cell is the part it places
from params.bias_dac import PARAMS as BIAS_DAC

PARAMS = BIAS_DAC.switches
