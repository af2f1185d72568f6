#!/usr/bin/env python3
# ============================================================================
# generate.py: DAC analysis cases in the benches' wrdata form
# ============================================================================

import os

FOLDER     = os.path.dirname(os.path.abspath(__file__))
COMMAND    = "python3 tests/cases/dac/generate.py"
CODES      = 128
OFFSET_A   = 0.5e-9
LSB_A      = 5e-9
POINTS     = 15
START_V    = 0.3
STEP_V     = 0.05
SMALLEST_A = 350e-9
HEADER     = ["v-sweep", "current"]


def row(*values):
    # the column layout of ngspice's wrdata with numdgt=10
    return "".join(f" {value:.10e} " for value in values).rstrip() + " \n"


def write(name, about, header, rows):
    with open(os.path.join(FOLDER, name), "w") as stream:
        stream.write(f"# {name}: {about}\n# written by {COMMAND}\n")
        stream.write(" " + "".join(f"{word:<18}" for word in header).rstrip() + "\n")
        stream.writelines(rows)


def ideal():
    return [OFFSET_A + code * LSB_A for code in range(CODES)]


def codes(name, about, currents):
    write(name, about, HEADER, [row(code, current) for code, current in enumerate(currents)])


def bumped(code, lsb):
    """The ideal line with one code moved by lsb; the endpoints stay, so DNL and INL are lsb there."""
    currents = ideal()
    currents[code] += lsb * LSB_A
    return currents


def bowed(peak):
    """The ideal line with a parabola of peak * 16128/16129 LSB at codes 63 and 64, the largest INL."""
    scale = peak * (CODES - 1) ** 2 / (4 * 63 * 64)
    return [current + scale * LSB_A * 4 * code * (CODES - 1 - code) / (CODES - 1) ** 2
            for code, current in enumerate(ideal())]


def stepped(delta_a):
    """Code 40 set to code 39 plus delta_a."""
    currents = ideal()
    currents[40] = currents[39] + delta_a
    return currents


def sweep(name, about, currents, points=POINTS):
    write(name, about, HEADER,
          [row(START_V + index * STEP_V, current) for index, current in enumerate(currents[:points])])


def spread(percent, rising=True):
    """A sweep from the smallest to the smallest plus percent, rising or falling."""
    currents = [SMALLEST_A * (1 + percent / 100 * index / (POINTS - 1)) for index in range(POINTS)]
    return currents if rising else currents[::-1]


def main():
    # linearity
    codes("ideal.txt", "5 nA a code from 0.5 nA", ideal())
    codes("dnl_past.txt", "code 40 up by 0.5001 LSB", bumped(40, 0.5001))
    codes("dnl_inside.txt", "code 40 up by 0.4999 LSB", bumped(40, 0.4999))
    codes("inl_past.txt", "a bow of 1.0001 LSB at codes 63 and 64", bowed(1.0001))
    codes("inl_inside.txt", "a bow of 0.9999 LSB at codes 63 and 64", bowed(0.9999))
    codes("step_zero.txt", "code 40 sinks exactly what code 39 does", stepped(0.0))
    codes("step_below_zero.txt", "code 40 sinks 1 fA less than code 39", stepped(-1e-15))
    codes("step_above_zero.txt", "code 40 sinks 1 fA more than code 39", stepped(1e-15))

    # compliance
    sweep("compliance_past.txt", "code 64 rising by 2.001 %", spread(2.001))
    sweep("compliance_inside.txt", "code 64 rising by 1.999 %", spread(1.999))
    sweep("compliance_falling.txt", "code 64 falling by 2.001 %", spread(2.001, rising=False))

    # garbled output
    currents = ideal()
    rows = [row(code, current) for code, current in enumerate(currents)]
    codes("codes_127.txt", "code 127 left out", currents[:-1])
    codes("codes_129.txt", "a code 128 added", currents + [currents[-1] + LSB_A])
    codes("codes_nan.txt", "code 64 is nan", currents[:64] + [float("nan")] + currents[65:])
    write("codes_out_of_order.txt", "codes 10 and 11 swapped", HEADER, rows[:10] + [rows[11], rows[10]] + rows[12:])
    write("codes_word.txt", "the current of code 50 ends in Q", HEADER,
          rows[:50] + [rows[50].rstrip() + "Q \n"] + rows[51:])
    write("codes_short_row.txt", "code 50 has no current", HEADER, rows[:50] + [rows[50].split()[0] + "\n"] + rows[51:])
    write("codes_header.txt", "a column named i(vout) in place of current", ["v-sweep", "i(vout)"], rows)
    sweep("compliance_14.txt", "the last point left out", spread(1.0), points=POINTS - 1)


if __name__ == "__main__":
    main()
