import os
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from isofeed import cell as cells
from isofeed.timing import arcs, characterise, deck, measure, ngspice, register
from isofeed.views import liberty

ROOT = Path(__file__).resolve().parent.parent


# arcs from the functions

def arcs_of(cell, half=False):
    return arcs.arcs(arcs.spec(cells.named(cell), "half" if half else "zero"))


def test_mirror_adder_arcs_and_senses():
    table = arcs_of("mirror_adder")
    assert sorted(table) == sorted((pin, out) for pin in ("A", "B", "CI") for out in ("S", "CO"))
    assert arcs.sense(table[("A", "CO")], "A") == "positive_unate"
    assert arcs.sense(table[("A", "S")], "A") == "non_unate"


def test_carry_arcs_at_vref_zero_include_the_clock():
    table = arcs_of("ftl_hs_carry")
    assert ("CLK", "CON") in table and ("NCLK", "CON") not in table
    assert arcs.sense(table[("CLK", "CON")], "CLK") == "negative_unate"
    assert arcs.sense(table[("A", "CON")], "A") == "negative_unate"


def test_arcs_at_vref_half_leave_the_clock_out():
    table = arcs_of("ftl_hs_sum_odd", half=True)
    assert not any(pin in ("CLK", "NCLK") for pin, _ in table)
    assert ("MAJN", "S") in table


def test_own_carry_moves_with_the_operands():
    table = arcs_of("ftl_hs_sum_even")
    moved = {change.moved for change in table[("MAJN", "S")]}
    assert all(len(pins) > 1 for pins in moved)


# waveform files

def run_of(stop=1e-9):
    return deck.Run("r", {}, stop, ())


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(deck.CharacteriseError, match="no waveform"):
        deck.read_run(tmp_path / "run0.txt", run_of(), "cell", "tt")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text("time v(A)\n0 0\n1e-12 nonsense\n")
    with pytest.raises(deck.CharacteriseError, match="unparsed"):
        deck.read_run(path, run_of(), "cell", "tt")


def test_cut_waveform_fails(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text("time v(A)\n" + "".join(f"{k * 1e-11} 0\n" for k in range(20)))
    with pytest.raises(deck.CharacteriseError, match="ends at"):
        deck.read_run(path, run_of(stop=1e-9), "cell", "tt")


# a recorded reduced-swing edge

RECORDED_FALL = ROOT / "tests" / "cases" / "characterise" / "carry_con_fall.txt"


def recorded_fall():
    """The CON falling edge of ftl_hs_carry at tt that tests/cases/characterise/record_con_fall.py
    recorded: CI rises with A = 1 and B = 0, slew 100 ps, load 8 fF."""
    time, ci, con = np.loadtxt(RECORDED_FALL, skiprows=2, unpack=True)
    evaluating = arcs.spec(cells.named("ftl_hs_carry"), "zero")
    low = evaluating.full({"A": 1, "B": 0, "CI": 0, "CLK": 0})
    change = arcs.Change("CON", "fall", ("CI",), tuple(sorted(low.items())), tuple(sorted({**low, "CI": 1}.items())))
    assert change in arcs.arcs(evaluating)[("CI", "CON")]
    return SimpleNamespace(vdd=1.2, spec=evaluating), {"time": time, "v(CI)": ci, "v(CON)": con}, change


def falling_crossing(time, volts, level):
    """When a waveform that falls once, and only once, passes level, read on the reversed samples."""
    falling = time >= time[np.argmax(volts < volts[0])]
    assert np.all(np.diff(volts[falling]) <= 0)
    return float(np.interp(level, volts[falling][::-1], time[falling][::-1]))


def test_recorded_edge_settles_between_the_two_lower_thresholds():
    # CON ends near 0.31 V, above 20% of 0 to VDD (0.24 V) and below its stated low level (0.35 V)
    _, run, _ = recorded_fall()
    assert 0.24 < run["v(CON)"][-1] < 0.35
    assert run["v(CON)"].min() > 0.24


def test_recorded_edge_is_measured_between_its_own_levels():
    # The edge falls from VDD to its settled low level, which passes the stated 0.35 V, and its 50%,
    # 80% and 20% points lie between those two levels; CI crosses 0.6 V at 500 ps.
    carry, run, change = recorded_fall()
    time, con = run["time"], run["v(CON)"]
    high, low = con[0], con[-1]
    assert high == pytest.approx(1.2, abs=1e-3) and low < 0.35
    delay, slew = characterise.measure_arc(carry, run, change, "CI")
    start = measure.input_time(time, run["v(CI)"], 0.0, 1.2, "rise")
    assert start == pytest.approx(500e-12, abs=0.01e-12)
    share = lambda fraction: low + fraction * (high - low)
    assert delay == pytest.approx(falling_crossing(time, con, share(0.5)) - start, abs=0.01e-12)
    assert slew == pytest.approx(falling_crossing(time, con, share(0.2)) - falling_crossing(time, con, share(0.8)), abs=0.01e-12)

    # the stated swing, 0.35 V to 1.15 V, would put 20% at 0.51 V and 80% at 0.99 V, more than 20 mV
    # inside this edge's points, and give a shorter slew
    assert share(0.2) < 0.51 - 0.02 and share(0.8) > 0.99 + 0.02
    assert slew > falling_crossing(time, con, 0.51) - falling_crossing(time, con, 0.99)


def test_recorded_edge_has_no_slew_on_the_full_swing():
    # on 0 to VDD the 20% point is 0.24 V, which the edge never reaches
    _, run, _ = recorded_fall()
    with pytest.raises(measure.MeasureError, match="never crosses 0.24 V falling"):
        measure.slew(run["time"], run["v(CON)"], 0.0, 1.2, "fall")


@pytest.mark.parametrize("final, passes", [(0.349, True), (0.351, False)])
def test_recorded_edge_must_pass_the_stated_low_level(final, passes):
    # the recorded edge moved up so that it ends just below or just above the stated 0.35 V
    carry, run, change = recorded_fall()
    run["v(CON)"] = run["v(CON)"] + (final - run["v(CON)"][-1])
    if passes:
        characterise.measure_arc(carry, run, change, "CI")
    else:
        with pytest.raises(measure.MeasureError, match="short of its stated low level 0.35 V"):
            characterise.measure_arc(carry, run, change, "CI")


@pytest.mark.parametrize("cut", ["columns", "text"])
def test_garbled_recorded_edge_fails(cut):
    carry, run, change = recorded_fall()
    if cut == "columns":
        run["v(CON)"] = run["v(CON)"][:-1]
    else:
        run["v(CON)"] = run["v(CON)"].astype(str)
        run["v(CON)"][40] = "high"
    with pytest.raises(measure.MeasureError):
        characterise.measure_arc(carry, run, change, "CI")


FIRST_BIT = cells.Bit("D0", "Q0", "QN0")


def test_register_stored_value():
    vdd = 1.2
    run = {"v(Q0)": np.array([0.0, 1.19]), "v(QN0)": np.array([1.2, 0.02])}
    assert register.stored(run, FIRST_BIT, 1, vdd)
    assert not register.stored(run, FIRST_BIT, 0, vdd)
    # within 30% of the rail, just inside and just past
    run = {"v(Q0)": np.array([0.0, 0.85]), "v(QN0)": np.array([1.2, 0.02])}
    assert register.stored(run, FIRST_BIT, 1, vdd)
    run = {"v(Q0)": np.array([0.0, 0.83]), "v(QN0)": np.array([1.2, 0.02])}
    assert not register.stored(run, FIRST_BIT, 1, vdd)


# ngspice

def test_missing_netlist_fails(tmp_path):
    adder = cells.named("mirror_adder")
    run = deck.Deck(adder, arcs.spec(adder, "zero"), tmp_path / "absent.spice", "tt", "zero", os.environ["PDK_ROOT"])
    run.add("r", {"A": 0, "B": 0, "CI": 0}, {"A": 1, "B": 0, "CI": 0}, ("A",), 20e-12, 1e-15, 1e-9)
    with pytest.raises(deck.CharacteriseError, match="no netlist"):
        run.simulate(tmp_path / "run")


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt mirror_adder A B CI S CO VDD VSS\nXbad S A VSS VSS no_such_model w=1u l=0.13u\n.ends\n")
    adder = cells.named("mirror_adder")
    run = deck.Deck(adder, arcs.spec(adder, "zero"), netlist, "tt", "zero", os.environ["PDK_ROOT"])
    run.add("r", {"A": 0, "B": 0, "CI": 0}, {"A": 1, "B": 0, "CI": 0}, ("A",), 20e-12, 1e-15, 1e-9)
    with pytest.raises(deck.CharacteriseError, match="ngspice failed"):
        run.simulate(tmp_path / "run")


# the libraries

def test_missing_characterisation_fails(tmp_path, capsys):
    assert liberty.main(["--corner", "tt", "--vref", "zero", "--results", str(tmp_path)]) == 1
    assert "no characterisation" in capsys.readouterr().err


def test_garbled_characterisation_fails(tmp_path, capsys):
    (tmp_path / "ftl_hs_carry_tt_zero.json").write_text("{not json")
    assert liberty.main(["--corner", "tt", "--vref", "zero", "--results", str(tmp_path)]) == 1
    assert "not JSON" in capsys.readouterr().err


def committed_table(path, cell, output, related, group):
    text = Path(path).read_text()
    cell_text = text[text.index(f"cell ({cell})"):]
    pin_text = cell_text[cell_text.index(f"pin ({output})"):]
    arc = pin_text[pin_text.index(f'related_pin : "{related}"'):]
    values = arc[arc.index(f"{group} (delay_3x3)"):]
    values = values[values.index("values"):values.index(");")]
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]


def test_a_table_corner_agrees_with_a_second_simulation(tmp_path):
    """The sign-off re-simulates one grid point of each table; this deck, written apart from the
    characteriser with ngspice's own measures, checks the far corner of one delay table at the
    output threshold that the library's header states."""
    path = ROOT / "lib" / "isofeed_tt_vref0.lib"
    table = committed_table(path, "mirror_adder", "CO", "CI", "cell_rise")
    stated = table[2][2] * 1e-9
    threshold = float(liberty.read_library(path).attributes["output_threshold_pct_rise"]) / 100 * 1.2
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {pdk / 'osdi' / name}\n" for name in ngspice.OSDI_MODELS))
    ramp = 0.4e-9 / 0.6
    deck = f"""mirror adder carry at the far corner of its table
.lib {pdk / 'models' / 'cornerMOSlv.lib'} mos_tt
.temp 25
.include {ROOT / 'build' / 'extracted' / 'mirror_adder.spice'}
Vvdd VDD 0 1.2
Vvss VSS 0 0
VA A 0 1.2
VB B 0 0
VCI CI 0 PWL(0 0 {1e-9 - ramp / 2} 0 {1e-9 + ramp / 2} 1.2)
Xcell A B CI S CO VDD VSS mirror_adder
CS S 0 30f
CCO CO 0 30f
.control
set num_threads=1
tran 2p 3n
meas tran delay trig v(CI) val=0.6 rise=1 targ v(CO) val={threshold:.6g} rise=1
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"^delay\s*=\s*(\S+)", done.stdout, re.M)
    assert done.returncode == 0 and found, done.stdout[-500:]
    assert float(found.group(1)) == pytest.approx(stated, rel=0.05)


def test_half_configuration_walks_as_the_characteriser_does():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "cells_vrefhalf.toml").read_text())
    vectors = {cell["name"]: cell.get("vectors") for cell in config["cell"]}
    for cell in ("ftl_hs_carry", "ftl_hs_sum_even", "ftl_hs_sum_odd"):
        assert vectors[cell] == arcs.walk_vectors(cells.named(cell))


def test_walk_takes_every_change_both_ways():
    walk = arcs.euler_walk(3)
    steps = list(zip(walk, walk[1:]))
    assert walk[0] == walk[-1] == (0, 0, 0)
    assert len(steps) == len(set(steps)) == 24
    assert all(sum(a != b for a, b in zip(before, after)) == 1 for before, after in steps)


def test_specify_blocks_are_current():
    done = subprocess.run(["python3", "-m", "isofeed.views.specify", "--check"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr


# port order of the extracted netlist

def swapped_netlist(tmp_path, cell):
    """The extracted netlist of cell with its first and third ports swapped on the .subckt line."""
    text = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    ports = header.split()[2:]
    ports[0], ports[2] = ports[2], ports[0]
    path = tmp_path / f"{cell}.spice"
    path.write_text(text.replace(header, " ".join(header.split()[:2] + ports)))
    return path


def test_swapped_ports_stop_the_characteriser(tmp_path, capsys):
    netlist = swapped_netlist(tmp_path, "ftl_hs_carry")
    out = tmp_path / "result.json"
    code = characterise.main(["ftl_hs_carry", "--corner", "tt", "--netlist", str(netlist), "--out", str(out)])
    error = capsys.readouterr().err
    assert code == 1
    assert "has the ports CI B A CON" in error and "the description gives A B CI CON" in error
    assert not out.exists()


def test_netlist_without_the_cell_stops_the_characteriser(tmp_path, capsys):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    assert characterise.main(["mirror_adder", "--corner", "tt", "--netlist", str(netlist), "--out", str(tmp_path / "r.json")]) == 1
    assert "no subcircuit mirror_adder" in capsys.readouterr().err


def test_static_cell_has_no_half_characterisation(capsys):
    assert characterise.main(["mirror_adder", "--corner", "tt", "--vref", "half"]) == 1
    assert "Vref = 0 only" in capsys.readouterr().err


def test_arc_list_names_every_cell(capsys):
    assert characterise.main(["--arcs"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "ftl_hs_carry zero CLK>CON negative_unate" in lines
    assert "ftl_hs_carry half CI>CON negative_unate" in lines
    assert "ms_reg2 zero CK>QN1 rise_edge" in lines
    assert {line.split()[0] for line in lines} == {cell.name for cell in cells.library()}


@pytest.mark.parametrize("count, states", [
    (1, [((0,), 0), ((1,), 1)]),
    (2, [((0, 0), 0), ((1, 1), 1), ((0, 1), 0), ((1, 0), 1)]),
    (4, [((0, 0, 0, 0), 0), ((1, 1, 1, 1), 1), ((0, 1, 0, 1), 0), ((1, 0, 1, 0), 1)]),
])
def test_stored_states(count, states):
    assert register.stored_states(count) == states
