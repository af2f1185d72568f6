# ============================================================================
# draw_s8_array_16.py: random device array, seed 8
# ============================================================================
# Written by python3 benches/studies/random_draws.py --seed 8 --count 16 --only draw_s8_array_16
# as build/draws/params/draw_s8_array_16.py, and kept as drawn.

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name      = "draw_s8_array_16",
    groups    = (Group(name='G0', fingers=4, width_um=6.725, length_um=9.555, gate='G', source='A', drain='B', device='nmos', role='analog'), Group(name='G1', fingers=3, width_um=8.115, length_um=4.305, gate='G', source='B', drain='C', device='nmos', role='analog')),
    rows      = 1,
    placement = "grouped",
    internal  = ('G', 'B'),
    diodes    = ('A', 'C'),
)
