# ============================================================================
# draw_s7_array_40.py: random device array, seed 7
# ============================================================================
# Written by python3 benches/studies/random_draws.py --seed 7 --count 40 --only draw_s7_array_40
# as build/draws/params/draw_s7_array_40.py, and kept as drawn.

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name      = "draw_s7_array_40",
    groups    = (Group(name='G0', fingers=2, width_um=3.715, length_um=3.12, gate='RST', source='VSS', drain='C', device='pmos', role='switch'), Group(name='G1', fingers=2, width_um=3.715, length_um=3.12, gate='RST', source='VSS', drain='C', device='nmos', role='switch'), Group(name='G2', fingers=2, width_um=3.715, length_um=3.12, gate='RST', source='VDD', drain='VSS', device='pmos', role='switch')),
    rows      = 1,
    placement = "interleaved",
    internal  = ('C',),
    diodes    = (),
)
