import os
import re
from pathlib import Path

import pytest

from isofeed import cell as cells
from isofeed.benches import reset_level
from isofeed.benches.reset_level import PATTERNS, BenchError, Reading

CASES = Path(__file__).parent / "cases" / "reset_level"
ROOT = Path(__file__).parent.parent
FTL_CELLS = ("ftl_hs_carry", "ftl_hs_sum_even", "ftl_hs_sum_odd")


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
    readings = reset_level.parse_output(case("carry_half_ss.out"), cells.named("ftl_hs_carry"))
    assert [reading.pattern for reading in readings] == [pattern.name for pattern in PATTERNS]
    pick = reset_level.worst(readings, 0.54)
    assert pick.pattern == "propagate_b_c1"
    assert pick.offset_mv == pytest.approx(-42.1769)


def test_truncated_output_names_first_pattern_without_reading():
    with pytest.raises(BenchError, match="pattern propagate_b_c1: no reading of CON"):
        reset_level.parse_output(case("carry_truncated.out"), cells.named("ftl_hs_carry"))


def test_garbled_value_fails():
    with pytest.raises(BenchError, match="pattern propagate_a_c0: .*not a number"):
        reset_level.parse_output(case("carry_garbled.out"), cells.named("ftl_hs_carry"))


def test_ngspice_error_fails_with_its_pattern():
    with pytest.raises(BenchError, match="pattern kill_c0: ngspice: Error: no such vector"):
        reset_level.parse_output(case("sum_even_no_vector.out"), cells.named("ftl_hs_sum_even"))


def test_aborted_transient_fails():
    with pytest.raises(BenchError, match="pattern propagate_a_c0: ngspice: .*Timestep too small"):
        reset_level.parse_output(case("carry_timestep.out"), cells.named("ftl_hs_carry"))


def test_circuit_that_does_not_load_fails_every_pattern():
    text = "Error: unknown subckt: xdut.x1 con clk vdd vdd xdut.no_such_model\nngspice-45 done\n"
    with pytest.raises(BenchError, match="every pattern: ngspice: Error: unknown subckt"):
        reset_level.parse_output(text, cells.named("ftl_hs_carry"))


def test_output_of_another_slice_fails():
    with pytest.raises(BenchError, match="pattern kill_c0: no reading of sn"):
        reset_level.parse_output(case("carry_half_ss.out"), cells.named("ftl_hs_sum_odd"))


# netlist

def write_netlist(tmp_path, old="", new=""):
    text = case("sum_even.spice")
    assert old in text
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new))
    return path


def run_bench(monkeypatch, tmp_path, capsys, netlist, name="ftl_hs_sum_even"):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    signoff_environment(monkeypatch, tmp_path, netlist, header)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code = reset_level.main([name, "--vref", "zero"])
    return code, capsys.readouterr().err


def test_netlist_in_the_described_order_passes(tmp_path):
    reset_level.check_netlist(cells.named("ftl_hs_sum_even"), write_netlist(tmp_path))


def test_missing_ftl_node_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(case("sum_even_unlabelled.spice"))
    with pytest.raises(BenchError, match="no FTL node sn"):
        reset_level.check_netlist(cells.named("ftl_hs_sum_even"), path)


def test_subcircuit_without_its_end_fails(tmp_path):
    with pytest.raises(BenchError, match="no .ends"):
        reset_level.check_netlist(cells.named("ftl_hs_sum_even"), write_netlist(tmp_path, ".ends\n", ""))


def test_swapped_ports_stop_the_bench(monkeypatch, tmp_path, capsys):
    netlist = write_netlist(tmp_path, "ftl_hs_sum_even A B CI", "ftl_hs_sum_even CI B A")
    code, error = run_bench(monkeypatch, tmp_path, capsys, netlist)
    assert code == 1
    assert "has the ports CI B A MAJN S CLK NCLK VREF VDD VSS" in error
    assert "the description gives A B CI MAJN S CLK NCLK VREF VDD VSS" in error
    assert not (tmp_path / "run" / "reset_level_ftl_hs_sum_even.sp").exists()


def test_missing_port_stops_the_bench(monkeypatch, tmp_path, capsys):
    netlist = write_netlist(tmp_path, "CLK NCLK\n", "CLK\n")
    code, error = run_bench(monkeypatch, tmp_path, capsys, netlist)
    assert code == 1
    assert "has the ports A B CI MAJN S CLK VREF VDD VSS" in error


def test_netlist_without_the_cell_stops_the_bench(monkeypatch, tmp_path, capsys):
    code, error = run_bench(monkeypatch, tmp_path, capsys, write_netlist(tmp_path), "ftl_hs_sum_odd")
    assert code == 1
    assert "no subcircuit ftl_hs_sum_odd" in error


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    code, error = run_bench(monkeypatch, tmp_path, capsys, tmp_path / "cells.spice", "ftl_hs_carry")
    assert code == 1
    assert "ftl_hs_carry tt" in error and "no netlist at" in error and "cells.spice" in error


def test_missing_header_fails(monkeypatch, tmp_path, capsys):
    netlist = write_netlist(tmp_path)
    signoff_environment(monkeypatch, tmp_path, netlist, tmp_path / "header.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert reset_level.main(["ftl_hs_sum_even", "--vref", "zero"]) == 1
    assert "no file" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("mirror_adder", "mirror_adder is a static cell, not an FTL cell"),
    ("ms_reg2", "ms_reg2 is a register cell, not an FTL cell"),
    ("ftl_hs_none", "ftl_hs_none is not a cell of the library"),
])
def test_bench_takes_only_ftl_cells_of_the_library(monkeypatch, tmp_path, capsys, name, message):
    code, error = run_bench(monkeypatch, tmp_path, capsys, write_netlist(tmp_path), name)
    assert code == 1
    assert message in error


# deck

@pytest.mark.parametrize("name", FTL_CELLS)
def test_deck_holds_ftl_inputs_at_vref_in_reset_and_evaluates_them(name):
    cell = cells.named(name)
    vdd, vref = 1.08, 0.54
    text = reset_level.deck(cell, vdd, vref, "header.spice", "cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert "set num_threads=1" in lines
    assert not any("osdi" in line for line in lines)
    assert sum(line.startswith("meas tran reset_") for line in lines) == len(PATTERNS) * len(cell.ftl.nodes)
    operands, ftl_inputs = reset_level.inputs(cell)
    assert len(operands) == 2
    for index, pattern in enumerate(PATTERNS):
        evaluation = index * reset_level.PERIOD + reset_level.PERIOD / 2
        end = reset_level.reset_end(index)
        levels = reset_level.evaluation(cell, pattern)
        assert pwl_at(source(text, "clk"), end) == pytest.approx(vdd)
        assert pwl_at(source(text, "clk"), evaluation + 0.5e-9) == pytest.approx(0.0)
        assert pwl_at(source(text, "nclk"), evaluation + 0.5e-9) == pytest.approx(vdd)
        # an odd bit takes its operands inverted
        inverted = operands == ["AN", "BN"]
        for pin, bit in zip(operands, (pattern.a, pattern.b)):
            assert pwl_at(source(text, pin.lower()), evaluation + 0.5e-9) == pytest.approx(vdd * (1 - bit if inverted else bit))
        for pin in ftl_inputs:
            assert pwl_at(source(text, pin.lower()), end) == pytest.approx(vref)
            assert pwl_at(source(text, pin.lower()), evaluation + 0.5e-9) == pytest.approx(vdd * levels[pin])


@pytest.mark.parametrize("name", FTL_CELLS)
def test_deck_instantiates_the_cell_in_the_described_order(name):
    cell = cells.named(name)
    text = reset_level.deck(cell, 1.2, 0.0, "header.spice", "cells.spice")
    instance = next(line for line in text.splitlines() if line.startswith("xdut "))
    nets = [port.lower() if port != "VSS" else "0" for port in cell.port_names]
    assert instance.split() == ["xdut", *nets, name]


def test_ftl_inputs_come_from_the_descriptions():
    assert reset_level.inputs(cells.named("ftl_hs_carry")) == (["A", "B"], ["CI"])
    assert reset_level.inputs(cells.named("ftl_hs_sum_even")) == (["A", "B"], ["CI", "MAJN"])
    assert reset_level.inputs(cells.named("ftl_hs_sum_odd")) == (["AN", "BN"], ["CIN", "MAJN"])


def test_legal_ftl_inputs_of_the_sum_forms():
    even, odd = cells.named("ftl_hs_sum_even"), cells.named("ftl_hs_sum_odd")
    generate = next(pattern for pattern in PATTERNS if pattern.name == "generate_c0")
    kill = next(pattern for pattern in PATTERNS if pattern.name == "kill_c1")
    assert reset_level.evaluation(even, generate) == {"A": 1, "B": 1, "CI": 0, "MAJN": 0, "CLK": 0, "NCLK": 1}
    assert reset_level.evaluation(even, kill) == {"A": 0, "B": 0, "CI": 1, "MAJN": 1, "CLK": 0, "NCLK": 1}
    assert reset_level.evaluation(odd, generate) == {"AN": 0, "BN": 0, "CIN": 1, "MAJN": 1, "CLK": 0, "NCLK": 1}
    assert reset_level.evaluation(odd, kill) == {"AN": 1, "BN": 1, "CIN": 0, "MAJN": 0, "CLK": 0, "NCLK": 1}


def test_carry_in_of_every_pattern():
    carry = cells.named("ftl_hs_carry")
    assert [reset_level.evaluation(carry, pattern)["CI"] for pattern in PATTERNS] == [pattern.c for pattern in PATTERNS]


# runs that fail

def fake_ngspice(monkeypatch, tmp_path, output, code):
    """An ngspice on PATH that prints a recorded output and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n/bin/cat {CASES / output}\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def test_non_zero_exit_fails_after_every_reading(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, tmp_path, "carry_half_ss.out", 2)
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells/ftl_hs_carry/ftl_hs_carry.spice").read_text())
    code, error = run_bench(monkeypatch, tmp_path, capsys, netlist, "ftl_hs_carry")
    assert code == 1
    assert "every pattern was read, but ngspice exited with 2" in error
    assert (tmp_path / "run" / "reset_level_ftl_hs_carry.log").read_text() == case("carry_half_ss.out")


def test_non_zero_exit_names_the_failed_pattern(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, tmp_path, "sum_even_no_vector.out", 1)
    code, error = run_bench(monkeypatch, tmp_path, capsys, write_netlist(tmp_path))
    assert code == 1
    assert "pattern kill_c0: ngspice: Error: no such vector" in error and "exited with 1" in error


def test_missing_ngspice_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, error = run_bench(monkeypatch, tmp_path, capsys, write_netlist(tmp_path))
    assert code == 1
    assert "ngspice is not on PATH" in error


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
