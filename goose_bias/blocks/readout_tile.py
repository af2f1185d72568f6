# ============================================================================
# readout_tile.py: bias DAC and front end as one tile
# ============================================================================

from dataclasses import dataclass

from goose_bias import kit
from goose_bias.blocks import bias_dac, frontend, netlists, routing
from goose_bias.blocks.bias_dac import BITS, BiasDac
from goose_bias.blocks.frontend import Frontend

PORTS = (["VDD", "VSS", "IREF"] + [f"D{bit}" for bit in range(BITS)] + ["VIN", "RST", "VRST", "VOUT"])
DIRECTIONS = {**bias_dac.DIRECTIONS, **frontend.DIRECTIONS}
CORNERS = ("tt", "slow", "fast")

# The DAC sinks its output current out of the front end's bias input
BIAS_NET = "IBIAS"

# Calibration bracket over the DAC code. Code 0 cannot supply the sensor's
# DC current, so the search starts at code 1.
CODE_LOW  = 1
CODE_HIGH = 2 ** BITS - 1


@dataclass(frozen=True)
class ReadoutTile:
    name: str
    dac: BiasDac
    frontend: Frontend
    q0_target_ua: dict
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        if not isinstance(self.dac, BiasDac):
            raise ValueError(f"dac: {self.dac!r} is no BiasDac")
        if not isinstance(self.frontend, Frontend):
            raise ValueError(f"frontend: {self.frontend!r} is no Frontend")
        if not isinstance(self.q0_target_ua, dict) or set(self.q0_target_ua) != set(CORNERS):
            raise ValueError(f"q0_target_ua: give a current in uA for each corner ({', '.join(CORNERS)})")
        for corner, current in self.q0_target_ua.items():
            if isinstance(current, bool) or not isinstance(current, (int, float)) or not 0 < current <= 100:
                raise ValueError(f"q0_target_ua: {corner} = {current!r} must lie above 0 and at most 100 uA")

    @property
    def parts(self):
        return [self.dac, self.frontend]

    @property
    def ports(self):
        return list(PORTS)


def generator(part):
    return bias_dac if isinstance(part, BiasDac) else frontend


def connections(part):
    """The tile net on each port of a block."""
    if isinstance(part, BiasDac):
        return {port: BIAS_NET if port == "IOUT" else port for port in part.ports}
    return {port: port for port in part.ports}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def schematic(params):
    return netlists.schematic(params, generator, connections)


def cdl(params):
    return netlists.cdl(params, generator, connections)


def dummy_rails(params):
    return netlists.dummy_rails(params, generator)
