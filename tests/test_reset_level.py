import os
import re
from pathlib import Path

import pytest

from isofeed import reset_level
from isofeed.reset_level import PATTERNS, BenchError, Reading

CASES = Path(__file__).parent / "cases" / "reset_level"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


def pwl_at(source_line, time):
    points = re.search(r"PWL\((.*)\)", source_line).group(1).split()
    pairs = [(float(t.rstrip("p")) * 1e-12, float(v)) for t, v in zip(points[::2], points[1::2])]
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return pairs[-1][1]


def source(deck_text, net):
    return next(line for line in deck_text.splitlines() if line.startswith(f"v{net} {net} 0 "))


def signoff_environment(monkeypatch, tmp_path, netlist, header):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


# worst reading

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_farthest_from_vref_in_either_order(order):
    readings = [Reading("kill_c0", "CON", 0.552), Reading("generate_c1", "CON", 0.521)][::order]
    pick = reset_level.worst(readings, 0.54)
    assert (pick.pattern, pick.node) == ("generate_c1", "CON")
    assert pick.offset_mv == pytest.approx(-19.0)
    assert pick.error_mv == pytest.approx(19.0)


@pytest.mark.parametrize("order", [1, -1])
def test_node_above_vref_wins_when_farther(order):
    readings = [Reading("kill_c0", "sn", 0.0195), Reading("generate_c1", "sn", -0.0120)][::order]
    pick = reset_level.worst(readings, 0.0)
    assert (pick.pattern, pick.offset_mv) == ("kill_c0", pytest.approx(19.5))


@pytest.mark.parametrize("offset", [0.0300001, -0.0300001])
def test_value_just_past_limit_is_printed_past_it(offset):
    pick = reset_level.worst([Reading("propagate_a_c0", "CON", 0.6 + offset)], 0.6)
    figure = reset_level.report(pick)[-1]
    name, value = figure.split(" = ")
    assert name == "reset_error_mv"
    assert float(value) > 30
    assert float(value) == pytest.approx(30.0001)


def test_no_readings_fail():
    with pytest.raises(BenchError):
        reset_level.worst([], 0.0)


# ngspice output

def test_recorded_output_gives_worst_reset():
    readings = reset_level.parse_output(case("carry_half_ss.out"), "ftl_hs_carry")
    assert [reading.pattern for reading in readings] == [pattern.name for pattern in PATTERNS]
    pick = reset_level.worst(readings, 0.54)
    assert pick.pattern == "propagate_b_c1"
    assert pick.offset_mv == pytest.approx(-42.1769)


def test_truncated_output_names_first_pattern_without_reading():
    with pytest.raises(BenchError, match="pattern propagate_b_c1: no reading of CON"):
        reset_level.parse_output(case("carry_truncated.out"), "ftl_hs_carry")


def test_garbled_value_fails():
    with pytest.raises(BenchError, match="pattern propagate_a_c0: .*not a number"):
        reset_level.parse_output(case("carry_garbled.out"), "ftl_hs_carry")


def test_ngspice_error_fails_with_its_pattern():
    with pytest.raises(BenchError, match="pattern kill_c0: ngspice: Error: no such vector"):
        reset_level.parse_output(case("sum_even_no_vector.out"), "ftl_hs_sum_even")


def test_aborted_transient_fails():
    with pytest.raises(BenchError, match="pattern propagate_a_c0: ngspice: .*Timestep too small"):
        reset_level.parse_output(case("carry_timestep.out"), "ftl_hs_carry")


def test_circuit_that_does_not_load_fails_every_pattern():
    text = "Error: unknown subckt: xdut.x1 con clk vdd vdd xdut.no_such_model\nngspice-45 done\n"
    with pytest.raises(BenchError, match="every pattern: ngspice: Error: unknown subckt"):
        reset_level.parse_output(text, "ftl_hs_carry")


def test_output_of_another_slice_fails():
    with pytest.raises(BenchError, match="pattern kill_c0: no reading of sn"):
        reset_level.parse_output(case("carry_half_ss.out"), "ftl_hs_sum_odd")


# netlist

def test_netlist_gives_ports_in_its_order():
    ports = reset_level.check_netlist("ftl_hs_sum_even", case("sum_even.spice"))
    assert ports == ("A", "B", "CI", "CON", "S", "CLK", "NCLK", "VREF", "VDD", "VSS")


def test_missing_ftl_node_fails():
    with pytest.raises(BenchError, match="no FTL node sn"):
        reset_level.check_netlist("ftl_hs_sum_even", case("sum_even_unlabelled.spice"))


def test_netlist_without_the_cell_fails():
    with pytest.raises(BenchError, match="no subcircuit ftl_hs_sum_odd"):
        reset_level.check_netlist("ftl_hs_sum_odd", case("sum_even.spice"))


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    signoff_environment(monkeypatch, tmp_path, tmp_path / "cells.spice", header)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert reset_level.main(["ftl_hs_carry", "--vref", "zero"]) == 1
    error = capsys.readouterr().err
    assert "ftl_hs_carry tt" in error and "cells.spice" in error


# deck

@pytest.mark.parametrize("cell", sorted(reset_level.SLICES))
def test_deck_holds_ftl_inputs_at_vref_in_reset_and_evaluates_them(cell):
    bench = reset_level.SLICES[cell]
    vdd, vref = 1.08, 0.54
    text = reset_level.deck(cell, bench.ports, vdd, vref, "header.spice", "cells.spice", "/kit")
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert "set num_threads=1" in lines
    assert sum(line.startswith("meas tran reset_") for line in lines) == len(PATTERNS) * len(bench.nodes)
    for index, pattern in enumerate(PATTERNS):
        evaluation = index * reset_level.PERIOD + reset_level.PERIOD / 2
        end = reset_level.reset_end(index)
        assert pwl_at(source(text, "clk"), end) == pytest.approx(vdd)
        assert pwl_at(source(text, "clk"), evaluation + 0.5e-9) == pytest.approx(0.0)
        assert pwl_at(source(text, "a"), evaluation + 0.5e-9) == pytest.approx(vdd * pattern.a)
        assert pwl_at(source(text, "b"), evaluation + 0.5e-9) == pytest.approx(vdd * pattern.b)
        for pin, level in bench.input_levels(pattern).items():
            assert pwl_at(source(text, pin.lower()), end) == pytest.approx(vref)
            assert pwl_at(source(text, pin.lower()), evaluation + 0.5e-9) == pytest.approx(vdd * level)


def test_legal_ftl_inputs_of_the_sum_forms():
    even, odd = reset_level.SLICES["ftl_hs_sum_even"], reset_level.SLICES["ftl_hs_sum_odd"]
    generate = next(pattern for pattern in PATTERNS if pattern.name == "generate_c0")
    kill = next(pattern for pattern in PATTERNS if pattern.name == "kill_c1")
    assert even.input_levels(generate) == {"CI": 0, "CON": 0}
    assert even.input_levels(kill) == {"CI": 1, "CON": 1}
    assert odd.input_levels(generate) == {"CIN": 1, "CO": 1}
    assert odd.input_levels(kill) == {"CIN": 0, "CO": 0}


# ngspice on the carry schematic

def test_carry_schematic_at_typical_corner(monkeypatch, tmp_path, capsys):
    kit = os.environ["PDK_ROOT"]
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {kit}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n")
    signoff_environment(monkeypatch, tmp_path, ROOT / "cells/ftl_hs_carry/ftl_hs_carry.spice", header)
    assert reset_level.main(["ftl_hs_carry", "--vref", "half"]) == 0
    figure = capsys.readouterr().out.splitlines()[-1]
    name, value = figure.split(" = ")
    assert name == "reset_error_mv"
    assert 0 < float(value) < 600
