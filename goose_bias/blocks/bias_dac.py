# ============================================================================
# bias_dac.py: 7-bit cascoded binary current sink
# ============================================================================

from dataclasses import dataclass

from goose_bias import kit
from goose_bias.primitives import device_array, mirror_array
from goose_bias.primitives.device_array import DeviceArray, Group
from goose_bias.primitives.mirror_array import MirrorArray

BITS = 7
PORTS = ["IREF"] + [f"D{bit}" for bit in range(BITS)] + ["IOUT", "VDD", "VSS"]
DIRECTIONS = {"IREF": "input", "IOUT": "output", "VDD": "supply", "VSS": "supply"}
SERIES = (1, 2)


@dataclass(frozen=True)
class BiasDac:
    name: str
    lsb_na: float
    unit_width_um: float
    unit_length_um: float
    reference_units: int
    mirror_rows: int
    cascode_width_um: float
    cascode_length_um: float
    cascode_rows: int
    switch_width_um: float
    switch_length_um: float
    switch_rows: int
    replica_bottom_width_um: float
    replica_bottom_length_um: float
    replica_bottom_series: int
    turnaround_width_um: float
    turnaround_length_um: float
    turnaround_fingers: int
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        if not isinstance(self.lsb_na, (int, float)) or not 0 < self.lsb_na <= 100:
            raise ValueError(f"lsb_na: {self.lsb_na!r} must lie above 0 and at most 100 nA, where the "
                             f"units stay in weak inversion")
        if self.replica_bottom_series not in SERIES:
            raise ValueError(f"replica_bottom_series: {self.replica_bottom_series!r} must be 1 or 2")
        if not isinstance(self.turnaround_fingers, int) or self.turnaround_fingers < 1:
            raise ValueError(f"turnaround_fingers: {self.turnaround_fingers!r} must be a whole number from 1")

        # the parts check their own fields as they are made
        self.parts

    # ------------------------------------------------------------------------
    # Parts, each a cell of the library
    # ------------------------------------------------------------------------

    @property
    def mirror(self):
        return MirrorArray(name="mirror_dac", bits=BITS, rows=self.mirror_rows,
                           unit_width_um=self.unit_width_um, unit_length_um=self.unit_length_um,
                           reference_units=self.reference_units, drain_prefix="M", kit=self.kit)

    @property
    def cascodes(self):
        return DeviceArray(
            name="devices_dac_cascodes", rows=self.cascode_rows, kit=self.kit,
            groups=tuple(Group(f"CAS{bit}", fingers=2 ** bit, width_um=self.cascode_width_um,
                               length_um=self.cascode_length_um, gate="VCAS", source=f"M{bit}",
                               drain=f"C{bit}") for bit in range(BITS)))

    @property
    def switches(self):
        return DeviceArray(
            name="devices_dac_switches", rows=self.switch_rows, kit=self.kit,
            groups=tuple(Group(f"SW{bit}", fingers=2 ** bit, width_um=self.switch_width_um,
                               length_um=self.switch_length_um, gate=f"D{bit}", source=f"C{bit}",
                               drain="IOUT", role="switch") for bit in range(BITS)))

    @property
    def replica(self):
        # The bottom of the stack is narrower or longer than a unit, so that
        # the cascodes hold the mirror drains above the reference diode's voltage
        bottom = dict(width_um=self.replica_bottom_width_um, length_um=self.replica_bottom_length_um)
        if self.replica_bottom_series == 1:
            stack = (Group("BOTR", fingers=1, gate="VR", source="VSS", drain="VR", **bottom),)
            internal = ("VR",)
        else:
            stack = (Group("BOTR", fingers=1, gate="VR", source="VX", drain="VR", **bottom),
                     Group("BOTX", fingers=1, gate="VR", source="VSS", drain="VX", **bottom))
            internal = ("VR", "VX")
        return DeviceArray(
            name="devices_dac_replica", internal=internal, kit=self.kit,
            groups=(Group("CASR", fingers=1, width_um=self.cascode_width_um, length_um=self.cascode_length_um,
                          gate="VCAS", source="VR", drain="VCAS"),) + stack
                   + (Group("SINK", fingers=1, width_um=self.unit_width_um, length_um=self.unit_length_um,
                            gate="IREF", source="VSS", drain="VT"),))

    @property
    def turnaround(self):
        size = dict(fingers=self.turnaround_fingers, width_um=self.turnaround_width_um,
                    length_um=self.turnaround_length_um, device="pmos")
        return DeviceArray(
            name="devices_dac_turnaround", placement="interleaved", kit=self.kit,
            groups=(Group("TIN", gate="VT", source="VDD", drain="VT", **size),
                    Group("TOUT", gate="VT", source="VDD", drain="VCAS", **size)))

    @property
    def parts(self):
        return [self.mirror, self.cascodes, self.switches, self.replica, self.turnaround]

    @property
    def reference_na(self):
        return self.reference_units * self.lsb_na

    @property
    def ports(self):
        return list(PORTS)


def generator(part):
    return mirror_array if isinstance(part, MirrorArray) else device_array


def connections(part):
    """The block net on each port of a part; the mirror's reference is a diode on IREF."""
    if isinstance(part, MirrorArray):
        return {port: "IREF" if port in ("G", "REF") else port for port in part.ports}
    return {port: port for port in part.ports}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def _calls(params, keyword):
    lines = []
    for part in params.parts:
        nets = connections(part)
        lines.append(f"X{part.name} {' '.join(nets[port] for port in part.ports)} {keyword}{part.name}")
    return lines


def schematic(params):
    """The parts' subcircuits and the block over them, from the parameter set alone."""
    text = "".join(generator(part).schematic(part) for part in params.parts)
    lines = [f".subckt {params.name} {' '.join(params.ports)}"] + _calls(params, "") + [f".ends {params.name}"]
    return text + "\n".join(lines) + "\n"


def cdl(params):
    """The kit deck's view, with the parts' own CDL as subcircuits."""
    text = "".join(generator(part).cdl(part) for part in params.parts)
    lines = [f".SUBCKT {params.name} {' '.join(params.ports)}"] + _calls(params, "") + [f".ENDS {params.name}"]
    return text + "\n".join(lines) + "\n"
