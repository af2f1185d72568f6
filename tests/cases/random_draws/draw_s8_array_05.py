# ============================================================================
# draw_s8_array_05.py: random device array, seed 8
# ============================================================================
# Written by python3 benches/studies/random_draws.py --seed 8 --count 16 --only draw_s8_array_05
# as build/draws/params/draw_s8_array_05.py, and kept as drawn.

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name      = "draw_s8_array_05",
    groups    = (Group(name='G0', fingers=6, width_um=6.49, length_um=6.12, gate='D1', source='VDD', drain='B', device='pmos', role='switch'), Group(name='G1', fingers=4, width_um=6.49, length_um=6.12, gate='D1', source='B', drain='A', device='nmos', role='switch'), Group(name='G2', fingers=4, width_um=6.49, length_um=6.12, gate='D1', source='A', drain='C', device='pmos', role='switch')),
    rows      = 3,
    placement = "interleaved",
    internal  = ('D1', 'B', 'A'),
    diodes    = (),
)
