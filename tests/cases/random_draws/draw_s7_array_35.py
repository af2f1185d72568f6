# ============================================================================
# draw_s7_array_35.py: random device array, seed 7
# ============================================================================
# Written by python3 benches/studies/random_draws.py --seed 7 --count 40 --only draw_s7_array_35
# as build/draws/params/draw_s7_array_35.py, and kept as drawn.

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name      = "draw_s7_array_35",
    groups    = (Group(name='G0', fingers=6, width_um=5.265, length_um=4.515, gate='D1', source='C', drain='B', device='nmos', role='switch'), Group(name='G1', fingers=2, width_um=5.265, length_um=4.515, gate='D0', source='A', drain='C', device='pmos', role='switch')),
    rows      = 1,
    placement = "interleaved",
    internal  = ('C',),
    diodes    = (),
)
