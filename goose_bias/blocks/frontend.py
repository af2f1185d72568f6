# ============================================================================
# frontend.py: integrating voltage-amplifier front end with reset
# ============================================================================

from dataclasses import dataclass

from goose_bias import kit
from goose_bias.blocks import netlists
from goose_bias.primitives import cap_array, device_array, npn_array, resistor_bank
from goose_bias.primitives import cap_array as caps
from goose_bias.primitives.cap_array import CapArray
from goose_bias.primitives.device_array import DeviceArray, Group
from goose_bias.primitives.npn_array import NpnArray
from goose_bias.primitives.resistor_bank import ResistorBank

PORTS = ["VIN", "IBIAS", "RST", "VRST", "VOUT", "VDD", "VSS"]
DIRECTIONS = {"VIN": "inout", "VOUT": "output", "VDD": "supply", "VSS": "supply"}

# R2's lower end joins VSS in the block, because a bank's end may not be its own rail
R2_LOW = "R2L"


@dataclass(frozen=True)
class Frontend:
    name: str
    q0_devices: int
    qd_devices: int
    emitter_count: int
    rb_ohm: float
    rb_width_um: float
    rb_max_length_um: float
    r1_ohm: float
    r1_width_um: float
    r1_max_length_um: float
    rs2_ohm: float
    rs2_width_um: float
    rs2_max_length_um: float
    r2_ohm: float
    r2_width_um: float
    r2_max_length_um: float
    c1_side_um: float
    c1_rows: int
    c1_columns: int
    c2_side_um: float
    c2_rows: int
    c2_columns: int
    mirror_width_um: float
    mirror_length_um: float
    mirror_fingers: int
    p0_width_um: float
    p0_length_um: float
    p0_fingers: int
    reset_width_um: float
    reset_length_um: float
    inverter_n_width_um: float
    inverter_p_width_um: float
    inverter_length_um: float
    bias_na: float
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        if not isinstance(self.bias_na, (int, float)) or not 0 < self.bias_na <= 1000:
            raise ValueError(f"bias_na: {self.bias_na!r} must lie above 0 and at most 1000 nA, the range "
                             f"the mirror is drawn for")

        # the parts check their own fields as they are made
        self.parts

    # ------------------------------------------------------------------------
    # Parts, each a cell of the library
    # ------------------------------------------------------------------------

    @property
    def npn(self):
        return NpnArray(name="npn_q0_qd", emitter_count=self.emitter_count, centre="Qd", kit=self.kit,
                        groups=(npn_array.Group("Q0", devices=self.q0_devices, collector="V1", base="VIN"),
                                npn_array.Group("Qd", devices=self.qd_devices, collector="VB", base="VB")))

    @property
    def rb(self):
        return ResistorBank(name="res_rppd_1meg", model="rppd", total_ohm=self.rb_ohm, width_um=self.rb_width_um,
                            max_length_um=self.rb_max_length_um, end_a="VB", end_b="VIN", kit=self.kit)

    @property
    def r1(self):
        return ResistorBank(name="res_rhigh_r1", model="rhigh", total_ohm=self.r1_ohm, width_um=self.r1_width_um,
                            max_length_um=self.r1_max_length_um, end_a="VDD", end_b="V1", kit=self.kit)

    @property
    def rs2(self):
        return ResistorBank(name="res_rhigh_100k", model="rhigh", total_ohm=self.rs2_ohm,
                            width_um=self.rs2_width_um, max_length_um=self.rs2_max_length_um,
                            end_a="VDD", end_b="VS2", kit=self.kit)

    @property
    def r2(self):
        return ResistorBank(name="res_rhigh_1meg", model="rhigh", total_ohm=self.r2_ohm, width_um=self.r2_width_um,
                            max_length_um=self.r2_max_length_um, end_a="VOUT", end_b=R2_LOW, kit=self.kit)

    @property
    def c1(self):
        return CapArray(name="cap_3p", side_um=self.c1_side_um, rows=self.c1_rows, columns=self.c1_columns,
                        groups=(caps.Group("C1", units=self.c1_rows * self.c1_columns, top="V1"),), kit=self.kit)

    @property
    def c2(self):
        return CapArray(name="cap_10p", side_um=self.c2_side_um, rows=self.c2_rows, columns=self.c2_columns,
                        groups=(caps.Group("C2", units=self.c2_rows * self.c2_columns, top="VOUT"),),
                        kit=self.kit)

    @property
    def mirror(self):
        size = dict(fingers=self.mirror_fingers, width_um=self.mirror_width_um, length_um=self.mirror_length_um,
                    device="pmos")
        return DeviceArray(
            name="devices_fe_mirror", placement="interleaved", kit=self.kit,
            groups=(Group("MIN", gate="IBIAS", source="VDD", drain="IBIAS", **size),
                    Group("MOUT", gate="IBIAS", source="VDD", drain="VB", **size)))

    @property
    def p0(self):
        return DeviceArray(
            name="devices_fe_p0", kit=self.kit,
            groups=(Group("P0", fingers=self.p0_fingers, width_um=self.p0_width_um, length_um=self.p0_length_um,
                          gate="V1", source="VS2", drain="VOUT", device="pmos"),))

    # The reset and inverter inputs reach gates alone, so each array carries
    # an antenna diode on them
    @property
    def reset_n(self):
        return DeviceArray(
            name="devices_fe_reset_n", kit=self.kit, diodes=("RST",),
            groups=(Group("RN", fingers=1, width_um=self.reset_width_um, length_um=self.reset_length_um,
                          gate="RST", source="VRST", drain="VOUT", role="switch"),))

    @property
    def reset_p(self):
        return DeviceArray(
            name="devices_fe_reset_p", kit=self.kit, diodes=("RSTB",),
            groups=(Group("RP", fingers=1, width_um=self.reset_width_um, length_um=self.reset_length_um,
                          gate="RSTB", source="VRST", drain="VOUT", device="pmos", role="switch"),))

    @property
    def inverter(self):
        return DeviceArray(
            name="devices_fe_inverter", kit=self.kit, diodes=("RST",),
            groups=(Group("INVN", fingers=1, width_um=self.inverter_n_width_um, length_um=self.inverter_length_um,
                          gate="RST", source="VSS", drain="RSTB", role="switch"),
                    Group("INVP", fingers=1, width_um=self.inverter_p_width_um, length_um=self.inverter_length_um,
                          gate="RST", source="VDD", drain="RSTB", device="pmos", role="switch")))

    @property
    def parts(self):
        return [self.c2, self.c1, self.rb, self.r2, self.r1, self.rs2, self.npn, self.mirror, self.p0,
                self.reset_n, self.reset_p, self.inverter]

    @property
    def ports(self):
        return list(PORTS)


GENERATORS = {NpnArray: npn_array, ResistorBank: resistor_bank, CapArray: cap_array, DeviceArray: device_array}


def generator(part):
    return GENERATORS[type(part)]


def connections(part):
    """The block net on each port of a part."""
    return {port: "VSS" if port == R2_LOW else port for port in part.ports}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def schematic(params):
    return netlists.schematic(params, generator, connections)


def cdl(params):
    return netlists.cdl(params, generator, connections)


def dummy_rails(params):
    return netlists.dummy_rails(params, generator)
