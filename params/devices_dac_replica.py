# ============================================================================
# devices_dac_replica.py: DAC replica stack that sets VCAS
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

# The bottom device is narrower than a mirror unit, so that the mirror drains
# sit above the reference diode's voltage at every corner.
PARAMS = DeviceArray(
    name     = "devices_dac_replica",
    internal = ("VR",),
    groups   = (
        Group("CASR", fingers=1, width_um=2.5, length_um=10.0, gate="VCAS", source="VR", drain="VCAS"),
        Group("BOTR", fingers=1, width_um=0.3, length_um=10.0, gate="VR",   source="VSS", drain="VR"),
    ),
)
