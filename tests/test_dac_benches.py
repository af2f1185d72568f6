# ============================================================================
# test_dac_benches.py: decks and figures of the two DAC benches
# ============================================================================

import os
import re

import pytest

from benchtools import bench, corner_files, environment, printed, whole_run, whole_run_at_seed
from goose_bias import ngspice
from goose_bias.analysis import dac
from goose_bias.analysis.dac import DacError, Settings
from goose_bias.blocks.bias_dac import PORTS, schematic
from params.bias_dac import PARAMS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


linearity = bench("dac_linearity")
compliance = bench("dac_compliance")


def settings(folder):
    return Settings(folder=str(folder), header="/h/header.spice", netlist="/h/cells.spice", corner="tt",
                    vdd=1.2, seed="")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_code_bits_follow_the_code(tmp_path):
    deck = ["* code bits over 128 codes", "VCODE code 0 DC 0"]
    deck += [linearity.bit_source(bit, 1.2) for bit in range(7)]
    deck += [f"R{bit} d{bit} 0 1k" for bit in range(7)]
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "dc vcode 0 127 1",
             "wrdata bits.txt " + " ".join(f"v(d{bit})" for bit in range(7)), ".endc", ".end", ""]
    dac.run("\n".join(deck), str(tmp_path), "bits")
    columns = dac.read_table(str(tmp_path / "bits.txt"), ["v-sweep"] + [f"v(d{bit})" for bit in range(7)], 128)
    for code in range(128):
        levels = [columns[f"v(d{bit})"][code] for bit in range(7)]
        assert levels == pytest.approx([1.2 * ((code >> bit) & 1) for bit in range(7)], abs=1e-9), code


def test_linearity_deck(tmp_path):
    text = linearity.deck_text(settings(tmp_path), list(reversed(PORTS)), 40.0)
    lines = text.splitlines()
    assert lines[0].startswith("* dac_linearity: bias_dac over codes 0 to 127 at tt")
    assert ".include /h/header.spice" in lines and ".include /h/cells.spice" in lines
    assert "XDUT 0 vdd iout d6 d5 d4 d3 d2 d1 d0 iref bias_dac" in lines
    assert {"VDD vdd 0 DC 1.2", "IREF vdd iref DC 40n", "VOUT iout 0 DC 0.7", "dc vcode 0 127 1",
            "set num_threads=1"} <= set(lines)
    assert sum(line == "op" for line in lines) == len(linearity.SWEEP_SPOTS)
    assert set(linearity.SPOT_CODES) | set(dac.CARRY_CODES) <= set(linearity.SWEEP_SPOTS)


def test_sample_deck_runs_only_the_carries(tmp_path):
    sample = Settings(folder=str(tmp_path), header="/h/header.spice", netlist="/h/cells.spice", corner="tt",
                      vdd=1.2, seed="2")
    lines = linearity.deck_text(sample, PORTS, 40.0, full=False).splitlines()
    assert lines[0] == ("* dac_linearity: bias_dac at codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64 and 127 "
                        "at tt, seed 2")
    assert [line for line in lines if line.startswith("alter ")] == [f"alter vcode dc = {code}"
                                                                      for code in dac.CARRY_CODES]
    assert sum(line == "op" for line in lines) == 14
    assert not [line for line in lines if line.startswith(("dc ", "wrdata"))]


def test_compliance_deck(tmp_path):
    lines = compliance.deck_text(settings(tmp_path), PORTS, 40.0).splitlines()
    assert "XDUT iref d0 d1 d2 d3 d4 d5 d6 iout vdd 0 bias_dac" in lines
    assert [line for line in lines if re.match(r"VD\d ", line)] == [f"VD{bit} d{bit} 0 DC 0" for bit in range(6)] \
        + ["VD6 d6 0 DC 1.2"]
    assert "dc vout 0.3 1 0.05" in lines
    assert {"let drain = v(xdut.m6)", "let diode = v(iref)", "alter vout dc = 0.7"} <= set(lines)


def test_seed_is_named_in_the_title(tmp_path):
    sample = Settings(folder=str(tmp_path), header="h", netlist="n", corner="tt", vdd=1.2, seed="7")
    assert linearity.deck_text(sample, PORTS, 40.0).splitlines()[0].endswith("at tt, seed 7")


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def test_ports_are_read_across_continuations(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other A B\n.ends\n.SUBCKT BIAS_DAC IREF D0 D1 D2\n+ D3 D4 D5 D6\n"
                       "+ IOUT VDD VSS w=1\nR1 IREF VSS 1k\n.ends\n")
    assert dac.subckt_ports(str(netlist), "bias_dac") == PORTS


def test_missing_subckt_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(DacError, match="no .subckt bias_dac"):
        dac.subckt_ports(str(netlist), "bias_dac")
    with pytest.raises(DacError, match="no netlist"):
        dac.subckt_ports(str(tmp_path / "nosuch.spice"), "bias_dac")


@pytest.mark.parametrize("ports, message", [
    (PORTS[:-1], "lacks VSS and has no other port"),
    (PORTS + ["VBIAS"], "lacks no port and has VBIAS"),
    (PORTS[:-1] + ["VDD"], "names a port twice"),
])
def test_port_mismatch_fails(ports, message):
    nets = {port: port.lower() for port in PORTS}
    with pytest.raises(DacError, match=message):
        dac.instance("XDUT", "bias_dac", ports, nets)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def sweep(lsb=5e-9):
    return [0.5e-9 + code * lsb for code in range(128)]


def spots_of(currents, codes):
    return {f"spot_{code}": currents[code] for code in codes}


@pytest.mark.parametrize("error_lsb, agrees", [(0.0009, True), (-0.0009, True), (0.0011, False),
                                               (-0.0011, False)])
def test_sweep_must_agree_with_op_points(error_lsb, agrees):
    currents = sweep()
    spots = spots_of(currents, linearity.SWEEP_SPOTS)
    spots["spot_64"] += error_lsb * 5e-9
    if agrees:
        names = [name for name, _ in linearity.figures(currents, spots, 5.0)]
        assert names[:4] == ["dnl_lsb", "inl_lsb", "monotonic", "min_step_lsb"]
    else:
        with pytest.raises(DacError, match="away from a separate op point"):
            linearity.figures(currents, spots, 5.0)


def test_linearity_figures_in_their_units():
    currents = sweep(5.5e-9)
    spots = spots_of(currents, linearity.SWEEP_SPOTS)
    result = dict(linearity.figures(currents, spots, 5.0))
    assert result["lsb_na"] == pytest.approx(5.5)
    assert result["gain_error_pct"] == pytest.approx(10.0)
    assert (result["i0_na"], result["i127_na"]) == (pytest.approx(0.5), pytest.approx(0.5 + 127 * 5.5))
    assert result["monotonic"] == 1


@pytest.mark.parametrize("gap_lsb, agrees", [(0.0099, True), (0.0101, False)])
def test_least_carry_step_must_match_the_least_swept_step(gap_lsb, agrees):
    # Code 5 lowered: step 4 to 5, which is no carry, is the least by gap_lsb
    currents = sweep()
    currents[5] -= gap_lsb * 5e-9
    spots = spots_of(currents, linearity.SWEEP_SPOTS)
    if agrees:
        result = dict(linearity.figures(currents, spots, 5.0))
        assert result["min_step_lsb"] == pytest.approx(1 - gap_lsb, abs=1e-9)
        assert result["min_carry_step_lsb"] == pytest.approx(1.0, abs=1e-9)
    else:
        with pytest.raises(DacError, match="least carry step .* is \\+0.0101 LSB from the least swept step "
                                           "\\(0.9899 LSB, into code 5\\)"):
            linearity.figures(currents, spots, 5.0)


@pytest.mark.parametrize("first, second", [(0.7, 0.6), (0.6, 0.7)])
def test_full_sweep_gives_its_least_carry_step_in_either_order(first, second):
    # Steps into codes 32 and 64 of first and second nominal LSB
    currents = sweep()
    for start, step in ((32, first), (64, second)):
        for code in range(start, 128):
            currents[code] += (step - 1) * 5e-9
    result = dict(linearity.figures(currents, spots_of(currents, linearity.SWEEP_SPOTS), 5.0))
    assert result["min_carry_step_lsb"] == pytest.approx(result["min_step_lsb"], abs=1e-12)
    assert result["min_carry_step_lsb"] == pytest.approx(0.6 * 127 / 126.3, abs=1e-9)
    assert result["min_carry_code"] == (32 if first < second else 64)


@pytest.mark.parametrize("seed, full", [("", True), ("1", True), ("2", False), ("40", False)])
def test_corners_and_the_first_sample_sweep_every_code(seed, full):
    assert linearity.sweeps_every_code(seed) is full


@pytest.mark.parametrize("seed", ["x", "0", "-1", "1.5"])
def test_unknown_seed_fails(seed):
    with pytest.raises(DacError, match="no sample number"):
        linearity.sweeps_every_code(seed)


def printed_ops(currents, codes=dac.CARRY_CODES):
    return "".join(f"spot_{code} = {currents[code]:.10e}\n" for code in codes)


def test_sample_figures_from_the_carries():
    currents = sweep(5.5e-9)
    currents[32] = currents[31] + 0.25 * 5.5e-9
    result = dict(linearity.measure("/nosuch/linearity.txt", printed_ops(currents), full=False))
    assert list(result)[:2] == ["monotonic", "min_carry_step_lsb"]
    assert result["monotonic"] == 1
    assert (result["min_carry_step_lsb"], result["min_carry_code"]) == (pytest.approx(0.25, abs=1e-9), 32)
    assert result["lsb_na"] == pytest.approx(5.5)
    assert "dnl_lsb" not in result and "min_step_lsb" not in result


def test_sample_with_a_falling_carry_is_not_monotonic():
    currents = sweep()
    currents[8] = currents[7] - 0.1 * 5e-9
    result = dict(linearity.measure("/nosuch/linearity.txt", printed_ops(currents), full=False))
    assert result["monotonic"] == 0
    assert (result["min_carry_step_lsb"], result["min_carry_code"]) == (pytest.approx(-0.1, abs=1e-9), 8)


def test_sample_without_a_carry_op_point_fails():
    codes = [code for code in dac.CARRY_CODES if code != 63]
    with pytest.raises(DacError, match="printed spot_63 0 times"):
        linearity.measure("/nosuch/linearity.txt", printed_ops(sweep(), codes), full=False)


@pytest.mark.parametrize("word, message", [("3.16e-07x", "no number"), ("nan", "spot_63 = nan")])
def test_sample_with_a_garbled_op_point_fails(word, message):
    text = printed_ops(sweep()).replace(f"spot_63 = {sweep()[63]:.10e}", f"spot_63 = {word}")
    with pytest.raises(DacError, match=message):
        linearity.measure("/nosuch/linearity.txt", text, full=False)


def test_compliance_figures_in_their_units():
    # 336 nA at 0.7 V against 64 x 5 nA = 320 nA is a gain error of +5 %
    values = {"current_probe": 336e-9, "drain": 0.2228, "diode": 0.1006}
    result = dict(compliance.figures([330e-9, 336e-9, 336.6e-9], values, 5.0))
    assert result["deviation_pct"] == pytest.approx(2.0)
    assert (result["drain_mv"], result["diode_mv"]) == (pytest.approx(222.8), pytest.approx(100.6))
    assert result["i64_na"] == pytest.approx(336.0)
    assert result["gain_error_pct"] == pytest.approx(5.0)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD"])
def test_settings_outside_signoff_fail(tmp_path, missing):
    header, netlist = corner_files(tmp_path, "")
    values = environment(tmp_path, header, netlist)
    del values[missing]
    with pytest.raises(DacError, match=f"{missing} is not set"):
        dac.settings(values)


@pytest.mark.parametrize("key, value, message", [("SIGNOFF_VDD", "1.2V", "no number"),
                                                 ("SIGNOFF_VDD", "-1.2", "no supply"),
                                                 ("SIGNOFF_HEADER", "/nosuch/header.spice", "is missing")])
def test_bad_settings_fail(tmp_path, key, value, message):
    header, netlist = corner_files(tmp_path, "")
    values = dict(environment(tmp_path, header, netlist), **{key: value})
    with pytest.raises(DacError, match=message):
        dac.settings(values)


@pytest.mark.parametrize("text, failed", [
    ("Error: unknown subckt: x1 a 0 nosuch\n", True),
    ("Warning: singular matrix:  check node b\nNote: Transient op finished successfully\n", True),
    ("dc simulation(s) aborted\n", True),
    ("No. of Data Rows : 128\nspot_0 = 4.9e-10\n", False),
])
def test_ngspice_failure_lines(text, failed):
    assert bool(ngspice.FAILURE.search(text)) is failed


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(DacError, match="exited 1"):
        dac.run("* broken\nV1 a 0 DC 1\nX1 a 0 nosuch\n.control\nop\n.endc\n.end\n", str(tmp_path), "broken")


def test_singular_circuit_fails(tmp_path):
    deck = "* singular\nI1 0 b DC 1m\nC1 b 0 1p\n.control\nop\nprint v(b)\n.endc\n.end\n"
    with pytest.raises(DacError, match="singular matrix"):
        dac.run(deck, str(tmp_path), "singular")


def test_earlier_table_is_removed(tmp_path):
    (tmp_path / "linearity.txt").write_text("left by an earlier run\n")
    dac.run("* divider\nV1 a 0 DC 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", str(tmp_path), "divider",
            ["linearity.txt"])
    assert not (tmp_path / "linearity.txt").exists()


def test_missing_kit_setup_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DacError, match="set-up is missing"):
        dac.run("* nothing\n.end\n", str(tmp_path / "run"), "nothing")


# ----------------------------------------------------------------------------
# Whole benches on the schematic at tt
# ----------------------------------------------------------------------------


def test_linearity_bench_on_the_schematic(tmp_path, monkeypatch, capsys):
    code, output = whole_run(linearity, tmp_path, monkeypatch, capsys, schematic(PARAMS))
    assert code == 0, output.err
    figures = printed(output.out)
    assert list(figures)[:4] == ["dnl_lsb", "inl_lsb", "monotonic", "min_step_lsb"]
    assert figures["monotonic"] in (0, 1)
    assert figures["sweep_error_lsb"] <= linearity.AGREEMENT_LSB
    assert (tmp_path / ".spiceinit").is_file() and (tmp_path / "dac_linearity.log").is_file()


def test_linearity_sample_on_the_schematic(tmp_path, monkeypatch, capsys):
    code, output = whole_run_at_seed(linearity, tmp_path, monkeypatch, capsys, schematic(PARAMS), "2")
    assert code == 0, output.err
    figures = printed(output.out)
    assert list(figures)[:2] == ["monotonic", "min_carry_step_lsb"]
    assert figures["min_carry_code"] in [high for _, high in dac.CARRIES]
    deck = (tmp_path / "dac_linearity.cir").read_text().splitlines()
    assert deck[0].endswith("at tt, seed 2") and "dc vcode 0 127 1" not in deck
    assert not (tmp_path / linearity.TABLE).exists()


def test_compliance_bench_on_the_schematic(tmp_path, monkeypatch, capsys):
    code, output = whole_run(compliance, tmp_path, monkeypatch, capsys, schematic(PARAMS))
    assert code == 0, output.err
    figures = printed(output.out)
    assert list(figures)[:3] == ["deviation_pct", "drain_mv", "diode_mv"]
    assert figures["min_na"] <= figures["i64_na"] <= figures["max_na"]


@pytest.mark.parametrize("module", [linearity, compliance])
def test_bench_without_the_block_fails(tmp_path, monkeypatch, capsys, module):
    code, output = whole_run(module, tmp_path, monkeypatch, capsys, ".subckt other A B\n.ends\n")
    assert code == 1
    assert "no .subckt bias_dac" in output.err and output.out == ""


@pytest.mark.parametrize("module", [linearity, compliance])
def test_bench_with_a_broken_netlist_fails(tmp_path, monkeypatch, capsys, module):
    # the block's ports over a device that ngspice cannot read
    netlist = f".subckt bias_dac {' '.join(PORTS)}\nXM1 IOUT D6 VSS VSS nosuch_device\n.ends\n"
    code, output = whole_run(module, tmp_path, monkeypatch, capsys, netlist)
    assert code == 1
    assert "ngspice on" in output.err and output.out == ""
