import math
import os
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from isofeed import cell as cells
from isofeed.timing import arcs, characterise, deck, measure, ngspice, register
from isofeed.timing.arcs import Change
from isofeed.timing.deck import LOADS, SETTLE, SLEWS, CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
FS = 1e-15
VDD = 1.2
VREF = 0.6


def pwl(time, corners):
    """Values at each time on the polyline through (ps, value) corners, flat past both ends."""
    times, values = zip(*corners)
    return np.interp(time, np.array(times) * PS, values)


def synthetic_run(outputs, quiet_before, quiet_after, step_ps, stop_ps, pulse_ps=550):
    """A run of static power quiet_before up to step_ps and quiet_after from it on, with a triangle of
    10 fC from VDD over 40 ps from pulse_ps and of 5 fC from Vref over the middle 20 ps of it; outputs
    maps each output to its (ps, volts) corners. The step spans half a sample either side of step_ps,
    which integrates as a sharp step."""
    time = np.arange(0.0, stop_ps + 0.5) * PS
    static = pwl(time, [(step_ps - 0.5, quiet_before), (step_ps + 0.5, quiet_after)])
    pulse_vdd = pwl(time, [(pulse_ps, 0.0), (pulse_ps + 20, 0.5e-3), (pulse_ps + 40, 0.0)])
    pulse_vref = pwl(time, [(pulse_ps + 10, 0.0), (pulse_ps + 20, 0.5e-3), (pulse_ps + 30, 0.0)])
    run = {"time": time, "i(vvdd)": -static / VDD - pulse_vdd, "i(vvref)": -pulse_vref}
    run.update({f"v({pin})": pwl(time, corners) for pin, corners in outputs.items()})
    return run


def carry_change(edge):
    evaluating = arcs.spec(cells.named("ftl_hs_carry"), "zero")
    low = evaluating.full({"A": 1, "B": 0, "CI": 0, "CLK": 0})
    high = {**low, "CI": 1}
    before, after = (low, high) if edge == "fall" else (high, low)
    return evaluating, Change("CON", edge, ("CI",), tuple(sorted(before.items())), tuple(sorted(after.items())))


def carry_deck(vref=VREF):
    evaluating, _ = carry_change("fall")
    return SimpleNamespace(vdd=VDD, vref=vref, spec=evaluating, cell=cells.named("ftl_hs_carry"))


def con_edge(edge, crossing_ps):
    """CON through 0.75 V, the middle of its stated swing 0.35 V to 1.15 V, at crossing_ps."""
    low, high = 0.3, VDD
    begin, end = (high, low) if edge == "fall" else (low, high)
    return [(crossing_ps - 45, begin), (crossing_ps + 45, end)]


# the energy of a grid run

@pytest.mark.parametrize("edge, crossing_ps, expected_fj", [
    ("fall", 600, 10.0),
    ("fall", 700, 20.0),
    ("rise", 600, 1.36),
    ("rise", 700, 11.36),
])
def test_grid_energy_by_hand(edge, crossing_ps, expected_fj):
    # The pulses give 1.2 V x 10 fC + 0.6 V x 5 fC = 15 fJ. The static power steps from 10 uW to
    # 110 uW at 650 ps, and the definition charges 110 uW from the output's 50% point on, so an output
    # that crosses at 600 ps has 100 uW x 50 ps = 5 fJ too much taken off, one at 700 ps 5 fJ too little:
    # 10 fJ and 20 fJ. A rising output charges its 8 fF load by 0.9 V from VDD, 8 fF x 1.2 V x 0.9 V = 8.64 fJ,
    # which leaves 1.36 fJ and 11.36 fJ. Up to the crossing the supply gives 15 fJ or more beyond the
    # static power, more than the 4.32 fJ of load charge there, so nothing is held at zero.
    _, change = carry_change(edge)
    run = synthetic_run({"CON": con_edge(edge, crossing_ps)}, 10e-6, 110e-6, 650, 1500)
    energy = characterise.grid_energy(carry_deck(), run, change, SLEWS[1], LOADS[1])
    assert energy / FS == pytest.approx(expected_fj, abs=1e-4)


@pytest.mark.parametrize("crossing_ps, expected_fj", [(700, 10.0), (900, 0.0)])
def test_static_power_that_stops_early_is_not_taken_below_nothing(crossing_ps, expected_fj):
    # The static power falls from 110 uW to 10 uW at 650 ps, before the output crosses, as a sum
    # slice's node settles before its inverter does. From the ramp's start at 416.67 ps to 700 ps the
    # supply gives 15 + 25.67 + 0.5 = 41.17 fJ against 110 uW x 283.33 ps = 31.17 fJ, which leaves 10 fJ.
    # To 900 ps it gives 43.17 fJ against 53.17 fJ, a shortfall that is held at 0 fJ. After either
    # crossing 10 uW flows and 10 uW comes off.
    _, change = carry_change("fall")
    run = synthetic_run({"CON": con_edge("fall", crossing_ps)}, 110e-6, 10e-6, 650, 1500)
    energy = characterise.grid_energy(carry_deck(), run, change, SLEWS[1], LOADS[1])
    assert energy / FS == pytest.approx(expected_fj, abs=1e-4)


def test_vref_at_zero_gives_no_energy():
    # the same run with Vref at 0 V loses the 3 fJ of the Vref pulse: 10 fJ - 3 fJ = 7 fJ
    _, change = carry_change("fall")
    run = synthetic_run({"CON": con_edge("fall", 600)}, 10e-6, 110e-6, 650, 1500)
    assert characterise.grid_energy(carry_deck(vref=0.0), run, change, SLEWS[1], LOADS[1]) / FS == pytest.approx(7.0, abs=1e-6)


def test_output_short_of_its_stated_level_has_no_energy():
    _, change = carry_change("fall")
    run = synthetic_run({"CON": [(0, VDD), (1500, 0.8)]}, 10e-6, 110e-6, 650, 1500)
    with pytest.raises(measure.MeasureError, match="ends at 0.8 V, short of its stated low level 0.35 V"):
        characterise.grid_energy(carry_deck(), run, change, SLEWS[1], LOADS[1])


def test_crossing_outside_the_window_fails():
    run = synthetic_run({"CON": con_edge("fall", 600)}, 10e-6, 110e-6, 650, 1500)
    for crossing in (399 * PS, 1501 * PS):
        with pytest.raises(CharacteriseError, match="outside the window"):
            deck.transition_energy(carry_deck(), run, 400 * PS, 1500 * PS, crossing, 10e-6, 110e-6, LOADS[1])


def test_window_outside_the_run_fails():
    run = synthetic_run({"CON": con_edge("fall", 600)}, 10e-6, 110e-6, 650, 1500)
    with pytest.raises(CharacteriseError, match="not within the run"):
        deck.transition_energy(carry_deck(), run, 400 * PS, 1600 * PS, 600 * PS, 10e-6, 110e-6, LOADS[1])
    with pytest.raises(CharacteriseError, match="not within the run"):
        deck.mean_power(carry_deck(), run, -1 * PS, 400 * PS)


@pytest.mark.parametrize("probe", ["i(vvdd)", "i(vvref)", "v(CON)"])
def test_garbled_probe_fails(probe):
    run = synthetic_run({"CON": con_edge("fall", 600)}, 10e-6, 110e-6, 650, 1500)
    run[probe] = run[probe].copy()
    run[probe][800] = math.nan
    with pytest.raises(CharacteriseError, match="not a finite number"):
        deck.transition_energy(carry_deck(), run, 400 * PS, 1500 * PS, 600 * PS, 10e-6, 110e-6, LOADS[1])


@pytest.mark.parametrize("probe", ["i(vvdd)", "i(vvref)", "v(CON)"])
def test_missing_probe_fails(probe):
    run = synthetic_run({"CON": con_edge("fall", 600)}, 10e-6, 110e-6, 650, 1500)
    del run[probe]
    with pytest.raises(KeyError):
        deck.transition_energy(carry_deck(), run, 400 * PS, 1500 * PS, 600 * PS, 10e-6, 110e-6, LOADS[1])


# outputs that switch on one input edge share its energy

@pytest.mark.parametrize("side, switching, expected_fj", [
    ({"B": 1, "CI": 0}, ("CO", "S"), 0.24),
    ({"B": 1, "CI": 1}, ("S",), 0.48),
])
def test_outputs_of_one_edge_share_its_energy(side, switching, expected_fj):
    # A rises on the mirror adder. The supply gives 1.2 V x 10 fC = 12 fJ with Vref at 0 V and no
    # static power, and the rising output's 8 fF take 8 fF x 1.2 V x 1.2 V = 11.52 fJ. With B = 1 and
    # CI = 0 both S and CO switch and each is given half of the 0.48 fJ; with CI = 1 only S switches.
    mirror = cells.named("mirror_adder")
    evaluating = arcs.spec(mirror, "zero")
    before, after = evaluating.full({"A": 0, **side}), evaluating.full({"A": 1, **side})
    old, new = evaluating.evaluate(before), evaluating.evaluate(after)
    assert tuple(sorted(pin for pin in evaluating.outputs if old[pin] != new[pin])) == switching
    levels = {pin: ((0, old[pin] * VDD), (1500, old[pin] * VDD)) if old[pin] == new[pin] else
              ((590, old[pin] * VDD), (630, new[pin] * VDD)) for pin in evaluating.outputs}
    run = synthetic_run(levels, 0.0, 0.0, 650, 1500)
    change = Change("S", "rise" if new["S"] else "fall", ("A",), tuple(sorted(before.items())), tuple(sorted(after.items())))
    mirror_deck = SimpleNamespace(vdd=VDD, vref=0.0, spec=evaluating, cell=mirror)
    energy = characterise.grid_energy(mirror_deck, run, change, SLEWS[1], LOADS[1])
    assert energy / FS == pytest.approx(expected_fj, abs=1e-6)


# the register's outputs share the energy of their run

def register_deck():
    reg = cells.named("ms_reg2")
    return SimpleNamespace(vdd=VDD, vref=0.0, spec=arcs.spec(reg, "zero"), cell=reg)


@pytest.mark.parametrize("rising", ["Q0", "QN0"])
def test_register_outputs_share_their_run(rising):
    # Q0 and QN0 switch on one clock edge while bit 1 holds, with no static power. The supply gives
    # 1.2 V x 10 fC = 12 fJ, the rising output's 8 fF take 8 fF x 1.2 V x 1.2 V = 11.52 fJ of it, and
    # each of the two outputs is given half of the 0.48 fJ left: 0.24 fJ.
    falling = "QN0" if rising == "Q0" else "Q0"
    outputs = {rising: [(600, 0.0), (640, VDD)], falling: [(590, VDD), (630, 0.0)],
               "Q1": [(0, 0.0)], "QN1": [(0, VDD)]}
    run = synthetic_run(outputs, 0.0, 0.0, 650, 1500)
    crossings = {rising: 620 * PS, falling: 610 * PS}
    energies = register.shared_energies(register_deck(), run, crossings, 500 * PS, 200 * PS, LOADS[1])
    assert sorted(energies) == sorted(crossings)
    for pin in crossings:
        assert energies[pin] / FS == pytest.approx(0.24, abs=1e-6)


def test_register_share_follows_each_output_crossing():
    # The leakage steps from 1 uW to 101 uW at 650 ps, so Q0 crossing at 620 ps has 100 uW x 30 ps = 3 fJ
    # too much taken off and QN0 crossing at 680 ps 3 fJ too little, before the halving:
    # (0.48 fJ - 3 fJ) / 2 = -1.26 fJ and (0.48 fJ + 3 fJ) / 2 = 1.74 fJ.
    outputs = {"Q0": [(600, 0.0), (640, VDD)], "QN0": [(660, VDD), (700, 0.0)], "Q1": [(0, 0.0)], "QN1": [(0, VDD)]}
    run = synthetic_run(outputs, 1e-6, 101e-6, 650, 1500)
    energies = register.shared_energies(register_deck(), run, {"Q0": 620 * PS, "QN0": 680 * PS}, 500 * PS, 200 * PS, LOADS[1])
    assert energies["Q0"] / FS == pytest.approx(-1.26, abs=1e-6)
    assert energies["QN0"] / FS == pytest.approx(1.74, abs=1e-6)


def test_register_reads_the_state_after_from_the_end_of_its_edge():
    # A late edge from 1000 ps, with its 12 fJ pulse over 1210-1250 ps, lies in the last fifth of the
    # 1500 ps run; the state after is read from the last fifth after the edge, 1400-1500 ps, at 1 uW,
    # so each output is given (12 fJ - 11.52 fJ) / 2 = 0.24 fJ again.
    outputs = {"Q0": [(1230, 0.0), (1270, VDD)], "QN0": [(1220, VDD), (1260, 0.0)], "Q1": [(0, 0.0)], "QN1": [(0, VDD)]}
    run = synthetic_run(outputs, 1e-6, 1e-6, 650, 1500, pulse_ps=1210)
    energies = register.shared_energies(register_deck(), run, {"Q0": 1250 * PS, "QN0": 1240 * PS}, 1000 * PS, 700 * PS, LOADS[1])
    for pin in ("Q0", "QN0"):
        assert energies[pin] / FS == pytest.approx(0.24, abs=1e-6)


def test_register_edge_that_switches_nothing_fails():
    run = synthetic_run({"Q0": [(0, 0.0)], "QN0": [(0, VDD)], "Q1": [(0, 0.0)], "QN1": [(0, VDD)]}, 1e-6, 1e-6, 650, 1500)
    with pytest.raises(CharacteriseError, match="switches no output"):
        register.shared_energies(register_deck(), run, {}, 500 * PS, 200 * PS, LOADS[1])


# one grid point against ngspice's own measures

HAND_DECK = """carry CI to CON energy by ngspice's own measures
.lib {models} mos_tt
.temp 25
.include {netlist}
Vvdd VDD 0 1.2
Vvss VSS 0 0
Vvref VREF 0 0
VA A 0 1.2
VB B 0 0
VCLK CLK 0 0
VNCLK NCLK 0 1.2
VCI CI 0 PWL(0 0 {fall_start} 0 {fall_end} 1.2 {rise_start} 1.2 {rise_end} 0)
Xcell A B CI CON CLK NCLK VREF VDD VSS ftl_hs_carry
CCON CON 0 {load}
.control
set num_threads=1
tran 1p 4n
meas tran fall_before avg i(vvdd) from=0.2n to={fall_start}
meas tran fall_after avg i(vvdd) from=1.6n to=2n
meas tran fall_early integ i(vvdd) from={fall_start} to={fall_cross}
meas tran fall_late integ i(vvdd) from={fall_cross} to=2n
meas tran fall_crossing when v(CON)={fall_level} fall=1 td=0.9n
meas tran rise_before avg i(vvdd) from=2.1n to={rise_start}
meas tran rise_after avg i(vvdd) from=3.6n to=4n
meas tran rise_early integ i(vvdd) from={rise_start} to={rise_cross}
meas tran rise_late integ i(vvdd) from={rise_cross} to=4n
meas tran rise_crossing when v(CON)={rise_level} rise=1 td=2.4n
meas tran fall_high find v(CON) at={fall_start}
meas tran rise_low find v(CON) at={rise_start}
meas tran rise_middle find v(CON) at={rise_cross}
meas tran rise_high find v(CON) at=4n
.endc
.end
"""


def hand_energies(folder, netlist, pdk_root):
    """The energy of the CON fall at 1 ns and of the CON rise at 2.5 ns, by the library's definition,
    from a transient whose supply charge, static currents and crossings ngspice measures itself. The
    transient runs three times: for the levels of each edge, for the crossings at their middle, and
    for the charge on either side of each crossing. Vref is at 0 V and gives no energy."""
    ramp = SLEWS[1] / 0.6
    times = {"fall": (1e-9 - ramp / 2, 2e-9), "rise": (2.5e-9 - ramp / 2, 4e-9)}
    kit = Path(pdk_root) / ngspice.MODELS
    names = [f"{edge}_{item}" for edge in times for item in ("before", "after", "early", "late", "crossing")]
    names += ["fall_high", "rise_low", "rise_middle", "rise_high"]
    marks = {"fall_level": 0.75, "rise_level": 0.75, "fall_cross": 1.5e-9, "rise_cross": 3e-9}
    for attempt in ("levels", "crossings", "charges"):
        text = HAND_DECK.format(models=kit / "cornerMOSlv.lib", netlist=Path(netlist).resolve(), load=LOADS[1],
                                fall_start=times["fall"][0], fall_end=times["fall"][0] + ramp,
                                rise_start=times["rise"][0], rise_end=times["rise"][0] + ramp, **marks)
        result = ngspice.run_checked(text, folder / attempt, pdk_root, name="hand")
        found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.log, re.M))
        missing = [name for name in names if name not in found]
        assert not missing, f"ngspice measured no {', '.join(missing)}: {result.log[-500:]}"
        value = {name: float(found[name]) for name in names}

        # the fall ends where the rise starts, at CON's low level
        if attempt == "levels":
            marks.update(fall_level=(value["fall_high"] + value["rise_low"]) / 2, rise_level=(value["rise_low"] + value["rise_high"]) / 2)
        elif attempt == "crossings":
            marks.update(fall_cross=value["fall_crossing"], rise_cross=value["rise_crossing"])
    energies = {}
    for edge, (start, end) in times.items():
        crossing = marks[f"{edge}_cross"]
        early = -VDD * value[f"{edge}_early"] + VDD * value[f"{edge}_before"] * (crossing - start)
        late = -VDD * value[f"{edge}_late"] + VDD * value[f"{edge}_after"] * (end - crossing)
        if edge == "rise":
            early -= LOADS[1] * VDD * (value["rise_middle"] - value["rise_low"])
            late -= LOADS[1] * VDD * (value["rise_high"] - value["rise_middle"])
        energies[edge] = max(early, 0.0) + late
    return energies


def test_carry_energy_agrees_with_a_hand_integration(tmp_path):
    """The characteriser's energies of CI to CON at the middle of the grid, falling and rising with
    A = 1 and B = 0, against a second transient whose supply charge, static currents and crossings
    ngspice measures itself."""
    pdk_root = os.environ["PDK_ROOT"]
    netlist = ROOT / "build" / "extracted" / "ftl_hs_carry.spice"
    runs = deck.Deck(cells.named("ftl_hs_carry"), carry_deck().spec, netlist, "tt", "zero", pdk_root)
    changes = {edge: carry_change(edge)[1] for edge in ("fall", "rise")}
    for edge, change in changes.items():
        runs.add(edge, change.state("before"), change.state("after"), change.moved, SLEWS[1], LOADS[1],
                 SETTLE + deck.window(SLEWS[1], LOADS[1]))
    found = {edge: characterise.grid_energy(runs, run, changes[edge], SLEWS[1], LOADS[1])
             for edge, run in zip(changes, runs.simulate(tmp_path / "characteriser"))}
    hand = hand_energies(tmp_path / "hand", netlist, pdk_root)

    # The two edges differ by more than three times the tolerance, so a swapped edge fails, and so
    # does a factor of 2 on the falling edge.
    tolerance = 0.05 * abs(hand["fall"])
    assert abs(hand["fall"] - hand["rise"]) > 3 * tolerance
    for edge in changes:
        assert found[edge] == pytest.approx(hand[edge], abs=tolerance), f"{edge}: {found} against {hand}"
