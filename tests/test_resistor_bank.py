# ============================================================================
# test_resistor_bank.py: resistor bank limits, split and netlists
# ============================================================================

import glob
import math
import os

import pytest

from goose_bias import cells
from goose_bias.primitives import resistor_bank
from goose_bias.primitives.resistor_bank import ResistorBank, segment_ohm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "resistor_bank")

BANK = dict(name="bank_test", model="rppd", total_ohm=20e3, width_um=0.5, max_length_um=10.0)

# One rppd segment of 0.5 x 0.5 um: 260 * 0.5 / (0.5 + 2 * 0.006) + 2 * 35 / 0.5
RPPD_SHORTEST = 260 * 0.5 / 0.512 + 140
assert RPPD_SHORTEST == pytest.approx(393.90625)


def bank(**changes):
    return ResistorBank(**{**BANK, **changes})


def refusal(make):
    with pytest.raises(ValueError) as error:
        make()
    return str(error.value)


# ----------------------------------------------------------------------------
# Limits, each just inside and just past
# ----------------------------------------------------------------------------

INSIDE = [
    dict(width_um=0.5),
    dict(width_um=10.0),
    dict(width_um=0.505),
    dict(model="rhigh", width_um=3.875),
    dict(max_length_um=0.5, total_ohm=RPPD_SHORTEST),
    dict(model="rhigh", max_length_um=0.96, total_ohm=1360 * 0.96 / 0.42 + 320),
    dict(max_length_um=1000.0),
    dict(total_ohm=RPPD_SHORTEST),
    dict(max_length_um=0.5, total_ohm=256 * RPPD_SHORTEST),
    dict(max_length_um=0.91, total_ohm=600.0),
    dict(end_a="A" + "x" * 31),
    dict(end_a="B", end_b="A"),
    dict(end_a="VSSA"),
    dict(end_b="mid"),
]

OUTSIDE = [
    (dict(kit="nokit"),                         "kit",           "'ihp-sg13g2'"),
    (dict(model="rsil"),                        "model",         "rppd, rhigh"),
    (dict(model=["rppd"]),                      "model",         "rppd, rhigh"),
    (dict(total_ohm=0),                         "total_ohm",     "above 0"),
    (dict(total_ohm=-1e3),                      "total_ohm",     "above 0"),
    (dict(total_ohm=393.9),                     "total_ohm",     "Lmin 0.5 um"),
    (dict(total_ohm="20k"),                     "total_ohm",     "no number"),
    (dict(total_ohm=None),                      "total_ohm",     "no number"),
    (dict(total_ohm=float("nan")),              "total_ohm",     "no number"),
    (dict(total_ohm=True),                      "total_ohm",     "no number"),
    (dict(width_um=0.49),                       "width_um",      "Wmin 0.5 um"),
    (dict(model="rhigh", width_um=0.49),        "width_um",      "Wmin 0.5 um"),
    (dict(width_um=10.01),                      "width_um",      "bound of 10.0 um"),
    (dict(width_um=0.5025),                     "width_um",      "off the 0.005 um grid"),
    (dict(width_um="0.5u"),                     "width_um",      "no number"),
    (dict(max_length_um=0.49),                  "max_length_um", "Lmin 0.5 um"),
    (dict(model="rhigh", max_length_um=0.95),   "max_length_um", "Lmin 0.96 um"),
    (dict(max_length_um=1000.01),               "max_length_um", "maximum 1000.0 um"),
    (dict(max_length_um=None),                  "max_length_um", "no number"),
    (dict(max_length_um=0.5, total_ohm=256 * RPPD_SHORTEST + 1), "total_ohm", "257 segments"),
    (dict(max_length_um=0.6, total_ohm=600.0),  "max_length_um", "at least 0.91 um"),
    (dict(end_a="A" + "x" * 32),                "end_a",         "no legal port name"),
    (dict(end_a="1A"),                          "end_a",         "no legal port name"),
    (dict(end_b=""),                            "end_b",         "no legal port name"),
    (dict(end_b=None),                          "end_b",         "no legal port name"),
    (dict(end_b="A"),                           "end_b",         "also end_a"),
    (dict(end_b="a"),                           "end_b",         "also end_a"),
    (dict(end_a="VSS"),                         "end_a",         "substrate rail"),
    (dict(end_b="vss"),                         "end_b",         "substrate rail"),
    (dict(end_b="mid3"),                        "end_b",         "inner nodes"),
]


@pytest.mark.parametrize("changes", INSIDE)
def test_inside_limits(changes):
    params = bank(**changes)
    figures = resistor_bank.MODELS[params.model]
    assert figures.min_length_um <= params.segment_length_um <= params.max_length_um
    assert 1 <= params.segments <= resistor_bank.MAX_SEGMENTS


@pytest.mark.parametrize("changes, field, limit", OUTSIDE)
def test_outside_limits(changes, field, limit):
    message = refusal(lambda: bank(**changes))
    assert message.startswith(field + ":") and limit in message


def test_segment_bound_is_reached_exactly():
    assert bank(max_length_um=0.5, total_ohm=256 * RPPD_SHORTEST).segments == 256


# ----------------------------------------------------------------------------
# Segment value against ngspice
# ----------------------------------------------------------------------------

def test_segment_formula_matches_ngspice():
    # op runs of the rppd and rhigh subcircuits under res_typ at 27 C
    assert segment_ohm("rppd", 1.0, 10.0) == pytest.approx(2639.170, rel=1e-6)
    assert segment_ohm("rppd", 0.5, 10.0) == pytest.approx(5218.125, rel=1e-6)
    assert segment_ohm("rhigh", 1.0, 10.0) == pytest.approx(14942.61, rel=1e-6)
    assert segment_ohm("rhigh", 0.5, 100.0) == pytest.approx(324129.5, rel=1e-6)


# ----------------------------------------------------------------------------
# Split
# ----------------------------------------------------------------------------

# Hand calculation: a segment of length l is sheet * l / (w + 2 dw) + 2 rz / w,
# the count is the total over the longest segment rounded up, and l solves
# total / count = sheet * l / (w + 2 dw) + 2 rz / w, rounded to 10 nm.
SPLITS = [
    # rppd 1 MOhm, 0.5 um: longest 260 * 40 / 0.512 + 140 = 20452.5 ohm, so
    # 48.89 rounds up to 49, and (1e6 / 49 - 140) * 0.512 / 260 = 39.913 um
    (dict(model="rppd", total_ohm=1e6, width_um=0.5, max_length_um=40.0), 49, 39.91),
    # rhigh 1 MOhm, 1 um: longest 1360 * 30 / 0.92 + 160 = 44507.8 ohm, so
    # 22.47 rounds up to 23, and (1e6 / 23 - 160) * 0.92 / 1360 = 29.304 um
    (dict(model="rhigh", total_ohm=1e6, width_um=1.0, max_length_um=30.0), 23, 29.30),
    # rhigh 100 kOhm, 1 um: longest 1360 * 15 / 0.92 + 160 = 22333.9 ohm, so
    # 4.48 rounds up to 5, and (20000 - 160) * 0.92 / 1360 = 13.421 um
    (dict(model="rhigh", total_ohm=1e5, width_um=1.0, max_length_um=15.0), 5, 13.42),
    # rppd 20 kOhm, 0.5 um: longest 260 * 10 / 0.512 + 140 = 5218.1 ohm, so
    # 3.83 rounds up to 4, and (5000 - 140) * 0.512 / 260 = 9.570 um
    (dict(model="rppd", total_ohm=20e3, width_um=0.5, max_length_um=10.0), 4, 9.57),
    # rhigh, two segments of exactly 10 um: 2 * (1360 * 10 / 0.42 + 320)
    (dict(model="rhigh", total_ohm=2 * (1360 * 10 / 0.42 + 320), width_um=0.5, max_length_um=10.0), 2, 10.0),
    # rppd 2 kOhm in one segment: (2000 - 7) * 10.012 / 260 = 76.747 um
    (dict(model="rppd", total_ohm=2e3, width_um=10.0, max_length_um=100.0), 1, 76.75),
]


@pytest.mark.parametrize("changes, count, length", SPLITS)
def test_split_by_hand(changes, count, length):
    params = bank(**changes)
    assert params.segments == count
    assert params.segment_length_um == pytest.approx(length, abs=1e-9)
    assert abs(params.error) <= resistor_bank.TOLERANCE


@pytest.mark.parametrize("model", ["rppd", "rhigh"])
@pytest.mark.parametrize("width", [0.5, 0.73, 2.0])
def test_split_stays_within_tolerance(model, width):
    for step in range(31):
        total = 10 ** (4 + step / 15)
        params = bank(model=model, width_um=width, max_length_um=50.0, total_ohm=total)
        assert abs(params.error) <= resistor_bank.TOLERANCE, total
        assert params.segment_length_um <= params.max_length_um
        assert math.isclose(params.segment_length_um * 100, round(params.segment_length_um * 100), abs_tol=1e-6)
        if params.segments > 1:
            longest = segment_ohm(model, width, params.max_length_um)
            assert (params.segments - 1) * longest < total


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

SMALL = dict(model="rhigh", total_ohm=5e4, width_um=1.0, max_length_um=15.0, end_a="IN", end_b="OUT")


def test_schematic_lists_each_segment_and_no_dummy():
    # 1360 * 15 / 0.92 + 160 = 22333.9 ohm, so three segments of
    # (50000 / 3 - 160) * 0.92 / 1360 = 11.166 um
    assert resistor_bank.schematic(bank(**SMALL)) == (
        ".subckt bank_test IN OUT VSS\n"
        "XR1 IN mid1 VSS rhigh w=1u l=11.17u m=1 b=0\n"
        "XR2 mid1 mid2 VSS rhigh w=1u l=11.17u m=1 b=0\n"
        "XR3 mid2 OUT VSS rhigh w=1u l=11.17u m=1 b=0\n"
        ".ends bank_test\n")


def test_single_segment_joins_the_ends():
    text = resistor_bank.schematic(bank(total_ohm=5e3))
    assert text.splitlines()[1:-1] == ["XR1 A B VSS rppd w=0.5u l=9.57u m=1 b=0"]


def test_cdl_keeps_the_dummies():
    params = bank(**SMALL)
    lines = resistor_bank.cdl(params).splitlines()
    value = f"{segment_ohm('rhigh', 1.0, 11.17):.6g}"
    assert lines[:6] == [
        ".SUBCKT bank_test IN OUT VSS",
        f"RR1 IN mid1 {value} $SUB=sub $[rhigh] w=1u l=11.17u b=0 m=1",
        f"RR2 mid1 mid2 {value} $SUB=sub $[rhigh] w=1u l=11.17u b=0 m=1",
        f"RR3 mid2 OUT {value} $SUB=sub $[rhigh] w=1u l=11.17u b=0 m=1",
        f"RDUMMY0 VSS VSS {value} $SUB=sub $[rhigh] w=1u l=11.17u b=0 m=1",
        f"RDUMMY1 VSS VSS {value} $SUB=sub $[rhigh] w=1u l=11.17u b=0 m=1",
    ]
    assert [line.split()[0] for line in lines[6:-1]] == ["RRING0", "RRING1", "RRING2", "RRING3"]
    assert lines[-1] == ".ENDS bank_test"
    assert resistor_bank.dummy_rails(params) == {"VSS": 2}


def test_ring_encloses_every_segment():
    # five slots of 1 um at a 1.36 um pitch between two 2.08 um margins, and
    # 11.17 um of body with 0.61 um heads between two 1.88 um margins
    frame = resistor_bank.Frame(bank(**SMALL))
    assert frame.ring_size == pytest.approx((2.08 + 4 * 1.36 + 1.0 + 2.08, 2.49 + 11.17 + 2.49))


# ----------------------------------------------------------------------------
# Parameter modules
# ----------------------------------------------------------------------------

MODULES = {
    "res_rppd_1meg":      (49, 39.91),
    "res_rhigh_1meg":     (23, 29.30),
    "res_rhigh_100k":     (5, 13.42),
    "res_rhigh_r1":       (9, 13.57),
    "res_rppd_odd":       (8, 9.51),
    "res_rhigh_odd":      (2, 15.53),
    "res_case_even":      (4, 9.57),
    "res_case_single":    (1, 1.45),
    "res_case_short":     (3, 1.04),
    "res_case_wide":      (8, 18.12),
    "res_case_odd_width": (11, 11.92),
}


def module_path(name):
    folder = os.path.join(ROOT, "params") if not name.startswith("res_case") else CASES
    return os.path.join(folder, f"{name}.py")


@pytest.mark.parametrize("name, split", MODULES.items())
def test_modules_split_as_planned(name, split):
    params = cells.load(module_path(name))
    assert (params.segments, params.segment_length_um) == pytest.approx(split)
    assert cells.generator(params) is resistor_bank


def test_every_case_module_is_listed():
    stems = {os.path.splitext(os.path.basename(path))[0] for path in glob.glob(os.path.join(CASES, "*.py"))}
    assert stems == {name for name in MODULES if name.startswith("res_case")}


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def test_even_bank_ends_at_the_bottom(tmp_path):
    import klayout.db as db

    from test_build import run_build

    result = run_build([module_path("res_case_even")], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    folder = tmp_path / "res_case_even"
    pins = {line.split()[0]: line.split() for line in (folder / "res_case_even.pins").read_text().splitlines()[1:]}
    assert list(pins) == ["A", "B", "VSS"]
    assert all(row[2] == "Metal1" for row in pins.values())

    # four segments leave B beside A below the bodies, one 0.86 um pitch per segment
    assert float(pins["B"][4]) == pytest.approx(float(pins["A"][4]))
    assert float(pins["B"][3]) - float(pins["A"][3]) == pytest.approx(3 * 0.86)

    layout = db.Layout()
    layout.read(str(folder / "res_case_even.gds"))
    placed = [instance.cell.name for instance in layout.top_cell().each_inst()]
    assert sum(name.startswith("rppd") for name in placed) == 6
