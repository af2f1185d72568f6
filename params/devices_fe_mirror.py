# ============================================================================
# devices_fe_mirror.py: front end PMOS bias mirror, interleaved pair
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name      = "devices_fe_mirror",
    placement = "interleaved",
    groups    = (
        Group("MIN",  fingers=4, width_um=2.0, length_um=5.0, gate="IBIAS", source="VDD", drain="IBIAS",
              device="pmos"),
        Group("MOUT", fingers=4, width_um=2.0, length_um=5.0, gate="IBIAS", source="VDD", drain="IQD",
              device="pmos"),
    ),
)
