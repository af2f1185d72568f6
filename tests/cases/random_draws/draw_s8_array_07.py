# ============================================================================
# draw_s8_array_07.py: random device array, seed 8
# ============================================================================
# Written by python3 benches/studies/random_draws.py --seed 8 --count 8 as
# build/draws8/params/draw_s8_array_07.py, and kept as drawn. Both groups join
# RST, A and B, and the interleave check found G1 without a finger.

from goose_bias.primitives.device_array import DeviceArray, Group

PARAMS = DeviceArray(
    name      = "draw_s8_array_07",
    groups    = (Group(name='G0', fingers=12, width_um=8.01, length_um=8.4, gate='RST', source='A', drain='B', device='pmos', role='switch'), Group(name='G1', fingers=2, width_um=8.01, length_um=8.4, gate='RST', source='A', drain='B', device='pmos', role='switch')),
    rows      = 5,
    placement = "interleaved",
    internal  = (),
    diodes    = (),
)
