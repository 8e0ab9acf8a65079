import os
import re
from pathlib import Path

import numpy as np
import pytest

from isofeed import cell as cells
from isofeed.loop import bench
from isofeed.loop.bench import BenchError, ClockLoad
from isofeed.timing import measure, ngspice
from loop_chain import SLICES, slice_widths, write_chain

CASES = Path(__file__).parent / "cases" / "loop"
SS_VDD = ngspice.CORNERS["ss"]["vdd"]
PS = 1e-12


def recorded():
    """The recorded evaluation: time, v(CLK), v(con2) and v(CO), and the CLK fall that starts it."""
    time, clk, con2, co = np.loadtxt(CASES / "chain_ss.txt", skiprows=2, unpack=True)
    (fall,) = measure.crossings(time, clk, SS_VDD / 2, "fall")
    return time, {"con2": con2, "CO": co}, float(fall)


def carry_levels(vdd):
    low, offset = cells.named("ftl_hs_carry").levels["CON"]
    return low, vdd + offset


def kit(relative):
    return Path(os.environ["PDK_ROOT"]) / relative


# delay on the recorded run

@pytest.mark.parametrize("node, value, edge", [("con2", 0, "fall"), ("CO", 1, "rise")])
def test_waiting_carry_scores_at_its_late_settling(node, value, edge):
    # Both nodes rise above VDD/2 together when CLK falls and wait there until the carry reaches
    # them, then con2 falls and CO goes on to its high level. A score at the VDD/2 crossing would be
    # over 200 ps short, the fault of row 18 of the design review.
    time, nodes, start = recorded()
    volts = nodes[node]
    levels = carry_levels(SS_VDD)
    settled = bench.evaluated(time, volts, start, time[-1], value, SS_VDD, levels)

    crossings = measure.crossings(time, volts, SS_VDD / 2, edge)
    assert len(crossings) == 1
    assert settled - crossings[0] > 200 * PS
    assert settled - start > 400 * PS

    # the band edge at the last entry, and inside from there on
    final = volts[-1]
    half = measure.BAND * (levels[1] - levels[0])
    assert abs(np.interp(settled, time, volts) - final) == pytest.approx(half, abs=1e-6)
    assert np.all(np.abs(volts[time > settled] - final) <= half)
    assert np.abs(volts[time < settled][-1] - final) > half


@pytest.mark.parametrize("node", ["con2", "CO"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("share, passes", [(1.01, False), (0.99, True)])
def test_final_level_just_past_the_band_fails(node, side, share, passes):
    time, nodes, start = recorded()
    volts = nodes[node]
    low, high = carry_levels(SS_VDD)
    final = volts[-1] + side * share * measure.BAND * (high - low)
    if passes:
        assert start < bench.settle(time, volts, start, time[-1], final, high - low) < time[-1]
    else:
        with pytest.raises(BenchError, match="outside the band"):
            bench.settle(time, volts, start, time[-1], final, high - low)


@pytest.mark.parametrize("node, value", [("con2", 0), ("CO", 1)])
def test_truncated_waveform_fails(node, value):
    time, nodes, start = recorded()
    keep = time <= start + 300 * PS
    with pytest.raises(BenchError, match="cut off"):
        bench.evaluated(time[keep], nodes[node][keep], start, time[-1], value, SS_VDD, carry_levels(SS_VDD))


@pytest.mark.parametrize("node, value", [("con2", 0), ("CO", 1)])
def test_node_still_moving_at_the_end_fails(node, value):
    # cut where the node is past VDD/2 and still on its way to its level
    time, nodes, start = recorded()
    levels = carry_levels(SS_VDD)
    volts = nodes[node]
    cut = bench.evaluated(time, volts, start, time[-1], value, SS_VDD, levels) - 50 * PS
    keep = time <= cut
    with pytest.raises(BenchError, match="has not settled"):
        bench.settle(time[keep], volts[keep], start, time[keep][-1], volts[keep][-1], levels[1] - levels[0])


@pytest.mark.parametrize("entry_ps, passes", [(799.0, True), (801.0, False)])
def test_entry_just_inside_or_past_the_quiet_end_of_the_evaluation(entry_ps, passes):
    # a ramp from 0 to 1 V over 100 ps enters the band from 0.9 V after 90 ps; a 1000 ps evaluation
    # must see the node in its band for its last 200 ps
    time = np.arange(0, 1001) * PS
    begin = entry_ps - 90
    volts = np.clip((time / PS - begin) / 100, 0.0, 1.0)
    if passes:
        assert bench.settle(time, volts, 0.0, 1000 * PS, 1.0, 1.0) == pytest.approx(entry_ps * PS)
    else:
        with pytest.raises(BenchError, match="has not settled"):
            bench.settle(time, volts, 0.0, 1000 * PS, 1.0, 1.0)


@pytest.mark.parametrize("node, value", [("con2", 1), ("CO", 0)])
def test_wrong_logic_value_fails(node, value):
    time, nodes, start = recorded()
    with pytest.raises(BenchError, match="its value is"):
        bench.evaluated(time, nodes[node], start, time[-1], value, SS_VDD, carry_levels(SS_VDD))


@pytest.mark.parametrize("node, value", [("con2", 0), ("CO", 1)])
@pytest.mark.parametrize("margin, passes", [(0.001, True), (-0.001, False)])
def test_carry_just_short_of_its_stated_level_fails(node, value, margin, passes):
    # the waveform moved so that it ends 1 mV beyond or 1 mV short of its stated level
    time, nodes, start = recorded()
    low, high = carry_levels(SS_VDD)
    volts = nodes[node]
    target = (high + margin) if value else (low - margin)
    moved = volts + (target - volts[-1])
    if passes:
        assert bench.evaluated(time, moved, start, time[-1], value, SS_VDD, (low, high)) > start
    else:
        with pytest.raises(BenchError, match="short of its stated"):
            bench.evaluated(time, moved, start, time[-1], value, SS_VDD, (low, high))


@pytest.mark.parametrize("value", [0, 1])
def test_full_swing_sum_band_is_a_tenth_of_vdd(value):
    # a ramp between the rails over 100-200 ps is within 0.108 V of its end from 190 ps
    time = np.arange(0, 1001) * PS
    rise = np.clip((time / PS - 100) / 100, 0.0, 1.0) * SS_VDD
    volts = rise if value else SS_VDD - rise
    assert bench.evaluated(time, volts, 0.0, 1000 * PS, value, SS_VDD) == pytest.approx(190 * PS)


def test_full_swing_node_held_at_its_level_is_evaluated_at_the_start():
    time = np.arange(0, 101) * 10 * PS
    volts = np.full_like(time, 0.002)
    assert bench.evaluated(time, volts, 100 * PS, 900 * PS, 0, SS_VDD) == 100 * PS


# worst of two evaluations

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_evaluations_in_either_order(order):
    evaluations = [("propagate_c1", {"con2": 634e-12, "S3": 500e-12}), ("propagate_c0", {"CO": 749e-12, "S3": 686e-12})]
    assert bench.worst(dict(evaluations[::order])) == (749e-12, "propagate_c0", "CO")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_node_within_one_evaluation_in_either_order(order):
    nodes = [("con2", 400e-12), ("S3", 401e-12)]
    assert bench.worst({"propagate_c1": dict(nodes[::order])}) == (401e-12, "propagate_c1", "S3")


def test_no_delays_fail():
    with pytest.raises(BenchError):
        bench.worst({"propagate_c1": {}})


# logic of the sequence

@pytest.mark.parametrize("index", bench.SCORED)
def test_scored_evaluation_follows_carries_at_the_opposite_level(index):
    before, scored = (bench.expected(bench.CYCLES[i], 4) for i in (index - 1, index))
    for node in ("con0", "con1", "con2", "CO"):
        assert before[node] != scored[node]


def test_every_evaluation_but_the_first_is_scored():
    assert bench.SCORED == tuple(range(1, len(bench.CYCLES)))
    assert {bench.CYCLES[index].name for index in bench.SCORED} == {"kill", "propagate_c1", "propagate_c0", "generate"}


def test_expected_levels_of_a_full_propagate():
    values = bench.expected(bench.CYCLES[2], 4)
    assert values == {"con0": 0, "con1": 1, "con2": 0, "CO": 1, "S0": 0, "S1": 0, "S2": 0, "S3": 0}


# clock drivers

def test_kit_inverters_read_from_the_kit_netlist():
    widths = bench.input_widths(kit(bench.KIT_NETLIST))
    assert widths["sg13g2_inv_1"] == pytest.approx(0.74 + 1.12)
    for size in (2, 4, 8, 16):
        assert widths[f"sg13g2_inv_{size}"] == pytest.approx(size * widths["sg13g2_inv_1"])


def test_kit_netlist_without_an_inverter_width_fails(tmp_path):
    text = kit(bench.KIT_NETLIST).read_text()
    garbled = tmp_path / "stdcell.spice"
    garbled.write_text(re.sub(r"(\.subckt sg13g2_inv_4 .*?\n.*?) w=\S+", r"\1", text, count=1, flags=re.S))
    with pytest.raises(BenchError, match="sg13g2_inv_4"):
        bench.input_widths(garbled)


@pytest.mark.parametrize("load", [2.0, 9.2, 20.0, 40.0, 150.0, 900.0])
def test_clk_chain_is_even_and_nclk_odd_from_inv_1(load):
    widths = bench.input_widths(kit(bench.KIT_NETLIST))
    for odd in (False, True):
        stages = bench.driver(load, odd, widths)
        assert len(stages) % 2 == odd
        assert stages[0] == bench.Stage("sg13g2_inv_1", 1, widths["sg13g2_inv_1"])
        assert all(later.width >= earlier.width for earlier, later in zip(stages, stages[1:]))


@pytest.mark.parametrize("ratio, odd, count", [(21.5, True, 3), (9.9, False, 2), (3.0, True, 1), (300.0, False, 4)])
def test_stage_count_keeps_the_taper_near_four(ratio, odd, count):
    assert bench.stage_count(ratio, odd) == count


def test_stage_past_inv_16_is_parallel_inv_16():
    widths = bench.input_widths(kit(bench.KIT_NETLIST))
    stage = bench.kit_stage(3.2 * widths["sg13g2_inv_16"], widths)
    assert (stage.cell, stage.count) == ("sg13g2_inv_16", 3)
    assert bench.kit_stage(0.9 * widths["sg13g2_inv_16"], widths).count == 1


@pytest.mark.parametrize("load", [0.0, -1.0, float("nan")])
def test_clocked_load_that_is_not_a_width_fails(load):
    with pytest.raises(BenchError, match="not a positive width"):
        bench.driver(load, False, bench.input_widths(kit(bench.KIT_NETLIST)))


def test_clocked_load_of_the_committed_slices():
    load = bench.clock_load({name: {"pmos.load": 0.5, "nmos.reset": 0.8, "pmos.reset": 0.9, "nmos.footer": 1.6}
                             for name in SLICES}, 4)
    assert (load.clk, load.nclk) == (pytest.approx(8 * 1.3), pytest.approx(8 * 2.5))


# register load

def test_register_load_of_the_kit_at_ss():
    assert bench.register_load(kit(bench.LIBERTY["ss"])) == pytest.approx(1.46328e-15)


def test_register_load_read_with_its_unit():
    assert bench.register_load(CASES / "d_pin.lib") == pytest.approx(1.46328e-15)


@pytest.mark.parametrize("name, message", [
    ("garbled_d_pin.lib", "not a number"),
    ("no_unit.lib", "no capacitive_load_unit"),
    ("no_capacitance.lib", "no capacitance"),
    ("absent.lib", "no Liberty file"),
])
def test_unreadable_register_load_fails(name, message):
    with pytest.raises(BenchError, match=message):
        bench.register_load(CASES / name)


def test_zero_register_load_fails(tmp_path):
    path = tmp_path / "zero.lib"
    path.write_text((CASES / "d_pin.lib").read_text().replace("0.00146328", "0"))
    with pytest.raises(BenchError, match="not a positive number"):
        bench.register_load(path)


def test_bench_with_a_garbled_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="not a number"):
        bench.Bench(tmp_path / "chain.spice", 4, "ss", ClockLoad(9.2, 20.0), liberty_path=CASES / "garbled_d_pin.lib")


# netlist

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no chain netlist"):
        bench.run(tmp_path / "absent.spice", 4, "ss", ClockLoad(9.2, 20.0), tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_netlist_without_the_chain_fails(tmp_path):
    netlist = tmp_path / "chain.spice"
    write_chain(netlist, 4)
    with pytest.raises(BenchError, match="no subcircuit ftl_hs_rca8"):
        bench.run(netlist, 8, "ss", ClockLoad(9.2, 20.0), tmp_path / "run")


def test_netlist_with_swapped_ports_fails(tmp_path):
    netlist = tmp_path / "chain.spice"
    write_chain(netlist, 4)
    netlist.write_text(netlist.read_text().replace(" AN1 BN1 ", " BN1 AN1 ", 1))
    with pytest.raises(BenchError, match="has the ports"):
        bench.run(netlist, 4, "ss", ClockLoad(9.2, 20.0), tmp_path / "run")


def test_netlist_without_a_carry_node_fails(tmp_path):
    netlist = tmp_path / "chain.spice"
    write_chain(netlist, 4)
    netlist.write_text(netlist.read_text().replace("con1", "carry1"))
    with pytest.raises(BenchError, match="no carry node con1"):
        bench.run(netlist, 4, "ss", ClockLoad(9.2, 20.0), tmp_path / "run")


@pytest.mark.parametrize("rise_ps, passes", [(bench.LAUNCH / PS - 1, True), (bench.LAUNCH / PS + 1, False)])
def test_clk_must_rise_before_the_operands_launch(tmp_path, rise_ps, passes):
    write_chain(tmp_path / "chain.spice", 4)
    chain = bench.Bench(tmp_path / "chain.spice", 4, "ss", ClockLoad(9.2, 20.0))
    start = chain.period
    fall = start + chain.reset + 30 * PS
    time = np.arange(0, int(chain.stop / PS) + 1) * PS
    corners = [(0, SS_VDD), (chain.reset / PS, SS_VDD), (chain.reset / PS + 2, 0.0), (start / PS + rise_ps - 1, 0.0),
               (start / PS + rise_ps + 1, SS_VDD), (fall / PS - 1, SS_VDD), (fall / PS + 1, 0.0)]
    clk = np.interp(time / PS, *zip(*corners))
    data = {"time": time, "v(clk)": clk, "v(nclk)": SS_VDD - clk}
    if passes:
        assert chain.clock_edges(data, 1) == (pytest.approx(fall), pytest.approx(fall))
    else:
        with pytest.raises(BenchError, match="before the operands launch"):
            chain.clock_edges(data, 1)


def test_deck_loads_and_drives_the_chain(tmp_path):
    netlist = tmp_path / "chain.spice"
    load = write_chain(netlist, 4)
    text = bench.Bench(netlist, 4, "ss", load).text()
    loads = re.findall(r"^c(s\d|co) \1 0 (\S+)$", text, re.M)
    assert sorted(name for name, _ in loads) == ["co", "s0", "s1", "s2", "s3"]
    assert all(float(value) == pytest.approx(1.46328e-15) for _, value in loads)
    assert re.search(r"^xclk_1 clk_1 ck drive 0 sg13g2_inv_1$", text, re.M)
    assert re.search(r"^xnclk_\d nclk nclk_\d drive 0 sg13g2_inv_\d+$", text, re.M)
    # odd bits start low, since the first cycle's operands are 1 in true value
    assert re.search(r"^van1 an1 0 PWL\(0\.000p 0\.0000 ", text, re.M)
    assert re.search(r"^va0 a0 0 PWL\(0\.000p 1\.0800 ", text, re.M)


def with_wiring(netlist, lines):
    text = netlist.read_text()
    head = ".subckt ftl_hs_rca4"
    start = text.index(head)
    end = text.index(".ends", start)
    netlist.write_text(text[:end] + "\n".join(lines) + "\n" + text[end:])


def test_wiring_sums_every_capacitor_on_the_net(tmp_path):
    netlist = tmp_path / "chain.spice"
    write_chain(netlist, 4)
    with_wiring(netlist, ["Cw1 CLK VSS 10f", "Cw2 NCLK CLK 4e-15", "Cw3 NCLK VSS 2f", "Cw4 con0 VSS 1f"])
    assert bench.wiring(netlist, "ftl_hs_rca4", "CLK") == pytest.approx(14e-15)
    assert bench.wiring(netlist, "ftl_hs_rca4", "NCLK") == pytest.approx(6e-15)
    assert bench.wiring(netlist, "ftl_hs_rca4", "VREF") == 0


def test_garbled_wiring_fails(tmp_path):
    netlist = tmp_path / "chain.spice"
    write_chain(netlist, 4)
    with_wiring(netlist, ["Cw1 CLK VSS lots"])
    with pytest.raises(BenchError, match="not a number"):
        bench.wiring(netlist, "ftl_hs_rca4", "CLK")


def test_clock_wiring_enlarges_the_drivers(tmp_path):
    # 200 fF on CLK is about a hundred times the input of sg13g2_inv_1, so the chain grows
    netlist = tmp_path / "chain.spice"
    load = write_chain(netlist, 4)
    bare = bench.Bench(netlist, 4, "ss", load)
    with_wiring(netlist, ["Cw1 CLK VSS 200f"])
    wired = bench.Bench(netlist, 4, "ss", load)
    assert bare.wiring["CLK"] == 0 and wired.wiring["CLK"] == pytest.approx(200e-15)
    assert wired.load.clk > bare.load.clk + 50 and wired.load.nclk == bare.load.nclk
    assert sum(stage.width for stage in wired.stages["CLK"]) > sum(stage.width for stage in bare.stages["CLK"])


# runs

def test_energy_matches_ngspice_integrals(tmp_path):
    # Vref = VDD/2, so that the Vref term is not zero
    netlist = tmp_path / "chain.spice"
    chain = bench.Bench(netlist, 4, "tt", write_chain(netlist, 4), vref="half")
    data = chain.simulate(tmp_path / "run", integrals=True)
    for index in bench.SCORED:
        parts = chain.energy(data, index * chain.period, (index + 1) * chain.period)
        charges = {part: data["charges"][f"q_{supply}_{index}"]
                   for part, supply in (("chain", "vvdd"), ("vref", "vvref"), ("drivers", "vdrive"))}
        volts = {"chain": chain.vdd, "vref": chain.vref, "drivers": chain.vdd}
        for part, charge in charges.items():
            assert parts[part] > 0
            assert parts[part] == pytest.approx(-volts[part] * charge, rel=0.01)
    result = chain.score(data)
    assert result.energy_fj == pytest.approx(sum(result.parts.values()))
    assert result.parts["vref"] > 0


def test_clock_drivers_count_in_the_energy(tmp_path):
    results = {}
    for name, scale in (("committed", 1), ("wide_reset", 2)):
        edits = {}
        for slice_name in SLICES:
            widths = slice_widths(slice_name)
            edits[slice_name] = {size: scale * widths[size] for size in ("nmos.reset", "pmos.reset")}
        netlist = tmp_path / name / "chain.spice"
        netlist.parent.mkdir()
        load = write_chain(netlist, 4, edits)
        results[name] = (load, bench.run(netlist, 4, "ss", load, tmp_path / name / "run"))
    (narrow_load, narrow), (wide_load, wide) = results["committed"], results["wide_reset"]
    assert wide_load.clk > narrow_load.clk and wide_load.nclk > narrow_load.nclk
    assert wide.energy_fj > narrow.energy_fj
    assert wide.parts["drivers"] > narrow.parts["drivers"]

