# ============================================================================
# internal_cascode.py: interleaved cascode pairs with internal nets
# ============================================================================

from goose_bias.primitives.device_array import DeviceArray, Group

SIZE = dict(width_um=1.0, length_um=0.5)

# A and B fit each other's nets by their labels alone, so the cascodes C and D
# are what tell X from Y
PARAMS = DeviceArray(
    name      = "internal_cascode",
    groups    = (Group("A", fingers=4, gate="G", source="VSS", drain="X", **SIZE),
                 Group("B", fingers=4, gate="G", source="VSS", drain="Y", **SIZE),
                 Group("C", fingers=2, gate="H", source="X", drain="OUTA", **SIZE),
                 Group("D", fingers=2, gate="H", source="Y", drain="OUTB", **SIZE)),
    placement = "interleaved",
    internal  = ("X", "Y"),
)
