"""Characterises a cell from its extracted netlist in one ngspice process for each corner."""

import argparse
import itertools
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from isofeed import measure
from isofeed.circuits import CIRCUITS

CORNERS = {"tt": {"process": "tt", "vdd": 1.2, "temp": 25}, "ss": {"process": "ss", "vdd": 1.08, "temp": 125}}
VREFS = {"zero": 0.0, "half": 0.5}
SLEWS = (0.02e-9, 0.1e-9, 0.4e-9)
LOADS = (1e-15, 8e-15, 30e-15)
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TIME_STEP = 10e-12
SETTLE = 0.5e-9
CONTENDERS = 0.15
WINDOW = 3e-9
TIMEOUT = 900


class CharacteriseError(RuntimeError):
    pass


def majority(a, b, c):
    return int(a + b + c >= 2)


@dataclass
class Spec:
    """What a cell does, for characterisation: its free inputs, the pins that follow them, and its outputs."""
    inputs: tuple
    outputs: dict
    follow: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    vref: bool = False
    functions: dict = field(default_factory=dict)
    quiet: tuple = ()
    evaluation: dict = field(default_factory=dict)

    def evaluating(self):
        """The cell held in evaluation, as the library at Vref = VDD/2 describes it: the reset level
        there is no logic value, so CLK leaves the function and the arcs hold only while CLK is low."""
        follow = {"CLK": lambda v: 0, **self.follow}
        return Spec(tuple(pin for pin in self.inputs if pin != "CLK"), self.outputs, follow, self.levels, self.vref,
                    self.evaluation, self.quiet + ("CLK",))

    def full(self, state):
        values = dict(state)
        for pin, rule in self.follow.items():
            values[pin] = rule(values)
        return values

    def evaluate(self, state):
        values = self.full(state)
        return {pin: rule(values) for pin, rule in self.outputs.items()}


def carry_out(v):
    return 0 if v["CLK"] else 1 - majority(v["A"], v["B"], v["CI"])


SPECS = {
    "ms_reg2": Spec(("CK", "D0", "D1"), {"Q0": None, "Q1": None, "QN0": None, "QN1": None},
                    functions={"Q0": "IQ0", "Q1": "IQ1", "QN0": "IQN0", "QN1": "IQN1"}),
    "mirror_adder": Spec(
        ("A", "B", "CI"),
        {"S": lambda v: v["A"] ^ v["B"] ^ v["CI"], "CO": lambda v: majority(v["A"], v["B"], v["CI"])},
        functions={"S": "(A^B^CI)", "CO": "((A&B)|(A&CI)|(B&CI))"}),
    "ftl_hs_carry": Spec(
        ("A", "B", "CI", "CLK"),
        {"CON": carry_out},
        follow={"NCLK": lambda v: 1 - v["CLK"]},
        levels={"CON": (0.35, -0.05)}, vref=True, quiet=("NCLK",),
        functions={"CON": "(!CLK&!((A&B)|(A&CI)|(B&CI)))"},
        evaluation={"CON": "!((A&B)|(A&CI)|(B&CI))"}),
    "ftl_hs_sum_even": Spec(
        ("A", "B", "CI", "CLK"),
        {"S": lambda v: 1 if v["CLK"] else v["A"] ^ v["B"] ^ v["CI"]},
        follow={"NCLK": lambda v: 1 - v["CLK"], "CON": lambda v: 1 - majority(v["A"], v["B"], v["CI"])},
        levels={"CI": (0.35, 0.0), "CON": (0.35, 0.0)}, vref=True, quiet=("NCLK",),
        functions={"S": "(CLK|(A&B&CI)|(CON&(A|B|CI)))"},
        evaluation={"S": "((A&B&CI)|(CON&(A|B|CI)))"}),
    "ftl_hs_sum_odd": Spec(
        ("A", "B", "CIN", "CLK"),
        {"S": lambda v: 0 if v["CLK"] else v["A"] ^ v["B"] ^ (1 - v["CIN"])},
        follow={"NCLK": lambda v: 1 - v["CLK"], "CO": lambda v: majority(v["A"], v["B"], 1 - v["CIN"])},
        levels={"CIN": (0.35, 0.0), "CO": (0.35, 0.0)}, vref=True, quiet=("NCLK",),
        functions={"S": "(!CLK&!((!A&!B&CIN)|(CO&(!A|!B|CIN))))"},
        evaluation={"S": "!((!A&!B&CIN)|(CO&(!A|!B|CIN)))"}),
}


def level(spec, pin, bit, vdd):
    """Volts for a logic level. A stated level is (low, high offset from VDD)."""
    low, high = spec.levels.get(pin, (0.0, 0.0))
    return low if bit == 0 else vdd + high


def swing(spec, pin, vdd):
    return level(spec, pin, 0, vdd), level(spec, pin, 1, vdd)


@dataclass(frozen=True)
class Change:
    output: str
    edge: str
    moved: tuple
    before: tuple
    after: tuple

    def state(self, which):
        return dict(self.before if which == "before" else self.after)


def changes(spec):
    """Every single-input change that moves an output, with the pins that follow it."""
    found = []
    for values in itertools.product((0, 1), repeat=len(spec.inputs)):
        before = dict(zip(spec.inputs, values))
        for pin in spec.inputs:
            if before[pin]:
                continue
            for start, end in ((before, {**before, pin: 1}), ({**before, pin: 1}, before)):
                full_start, full_end = spec.full(start), spec.full(end)
                moved = tuple(name for name in full_start if full_start[name] != full_end[name])
                out_start, out_end = spec.evaluate(start), spec.evaluate(end)
                for output in spec.outputs:
                    if out_start[output] != out_end[output]:
                        found.append(Change(output, "rise" if out_end[output] else "fall", moved,
                                            tuple(sorted(full_start.items())), tuple(sorted(full_end.items()))))
    return found


def arcs(spec):
    """(related pin, output) -> its changes. A pin in quiet moves only with another and has no arcs."""
    table = {}
    for change in changes(spec):
        for pin in change.moved:
            if pin not in spec.quiet:
                table.setdefault((pin, change.output), []).append(change)
    return table


def sense(changes_of_arc, pin):
    same = {(dict(c.after)[pin] == 1) == (c.edge == "rise") for c in changes_of_arc}
    if same == {True}:
        return "positive_unate"
    if same == {False}:
        return "negative_unate"
    return "non_unate"


def header(corner, pdk_root):
    settings = CORNERS[corner]
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return [f".lib {models}/cornerMOSlv.lib mos_{settings['process']}", f".temp {settings['temp']}"]


@dataclass
class Run:
    name: str
    params: dict
    stop: float
    probes: tuple


class Deck:
    """One ngspice deck: the cell, a source on every input pin, a load on every output, and a list of runs."""

    def __init__(self, cell, spec, netlist, corner, vref, pdk_root):
        self.cell, self.spec, self.corner = cell, spec, corner
        self.circuit = CIRCUITS[cell]()
        self.vdd = CORNERS[corner]["vdd"]
        self.vref = VREFS[vref] * self.vdd
        self.netlist = Path(netlist)
        self.pdk_root = pdk_root
        self.pins = [p for p in self.circuit.ports if p not in ("VDD", "VSS", "VREF")]
        self.runs = []

    def base_params(self):
        params = {}
        for pin in self.pins:
            if pin in self.spec.outputs:
                params[f"load_{pin}"] = 1e-15
            else:
                params.update({f"{pin}_from": 0.0, f"{pin}_to": 0.0, f"{pin}_at": 1e-9, f"{pin}_ramp": 1e-11})
        return params

    def add(self, name, state_before, state_after, moving, slew, load, stop):
        params = self.base_params()
        ramp = slew / 0.6
        at = SETTLE
        for pin in self.pins:
            if pin in self.spec.outputs:
                params[f"load_{pin}"] = load
                continue
            params[f"{pin}_from"] = level(self.spec, pin, state_before[pin], self.vdd)
            params[f"{pin}_to"] = level(self.spec, pin, state_after[pin], self.vdd)
            params[f"{pin}_at"] = at - ramp / 2 if pin in moving else stop
            params[f"{pin}_ramp"] = ramp
        probes = tuple(f"v({pin})" for pin in self.pins) + ("i(vvdd)", "i(vvref)") + tuple(
            f"i(v{pin})" for pin in self.pins if pin not in self.spec.outputs)
        self.runs.append(Run(name, params, stop, probes))

    def text(self, folder):
        lines = [f"{self.cell} characterisation at {self.corner}", *header(self.corner, self.pdk_root),
                 f".include {self.netlist.resolve()}"]
        lines.append(".param " + " ".join(f"{k}={v:.6g}" for k, v in self.base_params().items()))
        lines += [f"Vvdd VDD 0 {self.vdd}", "Vvss VSS 0 0", f"Vvref VREF 0 {self.vref:.6g}"]
        for pin in self.pins:
            if pin in self.spec.outputs:
                lines.append(f"C{pin} {pin} 0 {{load_{pin}}}")
            else:
                lines.append(f"V{pin} {pin} 0 PWL(0 {{{pin}_from}} {{{pin}_at}} {{{pin}_from}} {{{pin}_at + {pin}_ramp}} {{{pin}_to}})")
        ports = " ".join(self.circuit.ports)
        lines.append(f"Xcell {ports} {self.cell}")
        lines += self.control(TIME_STEP)
        return "\n".join(lines)

    def control(self, step):
        """ngspice's control section, in which each run sets its parameters, resets and writes its probes.
        A run that stops at 0 is an operating point."""
        lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
        for index, run in enumerate(self.runs):
            for key, value in run.params.items():
                lines.append(f"alterparam {key}={value:.6g}")
            if run.stop == 0:
                lines += ["reset", "op", f"wrdata run{index}.txt i(vvdd) i(vvref)"]
            else:
                lines += ["reset", f"tran {step:.3g} {run.stop:.6g}", f"wrdata run{index}.txt {' '.join(run.probes)}"]
        return lines + ["quit", ".endc", ".end", ""]

    def simulate(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("run*.txt"):
            old.unlink()
        if not self.netlist.is_file():
            raise CharacteriseError(f"{self.cell}: no netlist at {self.netlist}")
        (folder / "deck.sp").write_text(self.text(folder))
        osdi = Path(self.pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        (folder / ".spiceinit").write_text("".join(f"osdi {osdi / model}\n" for model in OSDI_MODELS))
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
        except FileNotFoundError:
            raise CharacteriseError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise CharacteriseError(f"{self.cell} at {self.corner}: ngspice did not finish in {TIMEOUT} s") from None
        log = done.stdout + done.stderr
        (folder / "ngspice.log").write_text(log)
        errors = [line for line in log.splitlines() if re.search(r"^\s*error|fatal|singular|timestep too small|aborted", line, re.I)]
        if done.returncode != 0 or errors:
            raise CharacteriseError(f"{self.cell} at {self.corner}: ngspice failed: {'; '.join(errors[:3]) or log[-300:]}")
        results = []
        for index, run in enumerate(self.runs):
            results.append(read_run(folder / f"run{index}.txt", run, self.cell, self.corner))
        return results


def read_run(path, run, cell, corner):
    if not path.is_file():
        raise CharacteriseError(f"{cell} at {corner}, {run.name}: ngspice wrote no waveform")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharacteriseError(f"{cell} at {corner}, {run.name}: empty waveform")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError:
        raise CharacteriseError(f"{cell} at {corner}, {run.name}: unparsed waveform line") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < (1 if run.stop == 0 else 10):
        raise CharacteriseError(f"{cell} at {corner}, {run.name}: garbled waveform")
    if run.stop and abs(data[-1, 0] - run.stop) > 1e-12:
        raise CharacteriseError(f"{cell} at {corner}, {run.name}: waveform ends at {data[-1, 0]:.3g} s, not {run.stop:.3g} s")
    return {name: data[:, index] for index, name in enumerate(names)}


def window(slew, load, corner="tt"):
    """Simulated time after the input edge: enough for the slowest edge at this slew and load. The
    slow corner doubles it, for the HS sum's output settles slowly on its reduced-swing input."""
    return (0.6e-9 + 2 * slew + load * 25e3) * (2 if corner == "ss" else 1)


def edge_of(state_before, state_after, pin):
    return "rise" if state_after[pin] > state_before[pin] else "fall"


def measure_arc(deck, run, change, pin):
    """Delay and slew of change's output against pin's edge, in seconds."""
    before, after = change.state("before"), change.state("after")
    vdd = deck.vdd
    time = run["time"]
    out_volts = run[f"v({change.output})"]
    out_levels = swing(deck.spec, change.output, vdd)
    if change.output in deck.spec.levels:
        # A reduced-swing output is measured on its own final level, which lies beyond the stated one.
        settled = out_volts[-1] >= out_levels[1] if change.edge == "rise" else out_volts[-1] <= out_levels[0]
        if not settled:
            raise measure.MeasureError(f"{change.output} ends at {out_volts[-1]:.3f} V, short of its stated level")
        out_levels = (min(out_volts[0], out_volts[-1]), max(out_volts[0], out_volts[-1]))
    in_levels = swing(deck.spec, pin, vdd)
    delay = measure.delay(time, run[f"v({pin})"], out_volts, in_levels, out_levels, edge_of(before, after, pin), change.edge)
    slew = measure.slew(time, out_volts, *out_levels, change.edge)
    return delay, slew


def supply_energy(deck, run, start):
    """Energy drawn from VDD and Vref after start, in joules."""
    time = run["time"]
    keep = time >= start
    power = -deck.vdd * run["i(vvdd)"] - deck.vref * run["i(vvref)"]
    return float(np.trapezoid(power[keep], time[keep]))


def static_power(deck, run):
    """Mean power over the last fifth of a run that holds still. A single sample at this time step
    carries the integrator's ringing, which is larger than a small cell's leakage."""
    time = run["time"]
    keep = time >= time[-1] - (time[-1] - time[0]) / 5
    power = -deck.vdd * run["i(vvdd)"][keep] - deck.vref * run["i(vvref)"][keep]
    return float(np.trapezoid(power, time[keep]) / (time[keep][-1] - time[keep][0]))


def mean_power(deck, run, start, end):
    time = run["time"]
    keep = (time >= start) & (time <= end)
    power = -deck.vdd * run["i(vvdd)"][keep] - deck.vref * run["i(vvref)"][keep]
    return float(np.trapezoid(power, time[keep]) / (time[keep][-1] - time[keep][0]))


def charge(run, pin, start):
    time = run["time"]
    keep = time >= start
    return float(np.trapezoid(-run[f"i(v{pin})"][keep], time[keep]))


def characterise(cell, corner, vref, netlist, folder, pdk_root):
    spec = SPECS[cell].evaluating() if vref == "half" else SPECS[cell]
    table = arcs(spec)
    middle_slew, middle_load = SLEWS[1], LOADS[1]
    by_change = {}
    for key, found in table.items():
        for change in found:
            by_change.setdefault(change, []).append(key)

    # side states at the middle of the grid; at Vref = VDD/2 the walk measures every state instead
    first = Deck(cell, spec, netlist, corner, vref, pdk_root)
    order = [] if vref == "half" else sorted(by_change, key=lambda c: (c.output, c.moved, c.before, c.edge))
    for index, change in enumerate(order):
        first.add(f"state{index}", change.state("before"), change.state("after"), change.moved, middle_slew, middle_load,
                  SETTLE + window(middle_slew, middle_load, corner))
    states = {}
    for change, run in zip(order, first.simulate(Path(folder) / "states") if order else []):
        for pin, output in by_change[change]:
            try:
                delay, _ = measure_arc(first, run, change, pin)
            except measure.MeasureError as error:
                raise CharacteriseError(f"{cell} at {corner}, arc {pin} to {output}, {change.edge}: {error}") from None
            states.setdefault((pin, output, change.edge), {})[change] = delay
    # The slowest side state at the middle of the grid need not be the slowest at its corners, so
    # every state within CONTENDERS of it goes on through the grid and each point keeps the slowest.
    slowest = {}
    for key, found in states.items():
        _, worst = measure.slowest(found)
        ranked = sorted(found, key=lambda change: -found[change])
        slowest[key] = [change for change in ranked if found[change] >= (1 - CONTENDERS) * worst][:3]

    # the grid, on the slowest side states of each arc
    grid = Deck(cell, spec, netlist, corner, vref, pdk_root)
    plan = sorted({change for chosen in slowest.values() for change in chosen}, key=lambda c: (c.output, c.moved, c.before, c.edge))
    points = list(itertools.product(range(len(SLEWS)), range(len(LOADS))))
    for index, change in enumerate(plan):
        for i, j in points:
            grid.add(f"grid{index}_{i}_{j}", change.state("before"), change.state("after"), change.moved, SLEWS[i], LOADS[j],
                     SETTLE + window(SLEWS[i], LOADS[j], corner))

    # leakage in every state, and input charge on slow edges
    static = list(itertools.product((0, 1), repeat=len(spec.inputs)))
    for values in static:
        state = spec.full(dict(zip(spec.inputs, values)))
        grid.add(f"leak{values}", state, state, (), SLEWS[0], LOADS[0], 0)
    inputs = [pin for pin in grid.pins if pin not in spec.outputs]
    # Charge over swing is measured on the pin alone, so a pin that follows another is moved by itself
    # here, with the other inputs all low and then all high; an FTL cell keeps evaluating.
    for pin in inputs:
        for others in (0, 1):
            base = dict.fromkeys(spec.inputs, others)
            if "CLK" in base and pin != "CLK":
                base["CLK"] = 0
            low_state = {**spec.full(base), pin: 0}
            high_state = {**low_state, pin: 1}
            grid.add(f"cap_{pin}_{others}", low_state, high_state, (pin,), SLEWS[-1], LOADS[0], SETTLE + 1.5e-9)
    results = grid.simulate(Path(folder) / "grid")
    if vref == "half":
        walked = characterise_walk(cell, corner, netlist, folder, pdk_root)

    runs = iter(results)
    timing, internal = {}, {}
    for change in plan:
        for i, j in points:
            run = next(runs)
            start = SETTLE - SLEWS[i] / 1.2
            # energy beyond the static power of the states before and after the edge, which an HS
            # gate draws while its node is low, and beyond the charge that reaches the rising loads
            before = mean_power(grid, run, 0.0, start)
            after = static_power(grid, run)
            energy = supply_energy(grid, run, start) - before * (SETTLE - start) - after * (run["time"][-1] - SETTLE)
            for output in spec.outputs:
                volts = run[f"v({output})"]
                if volts[-1] > volts[0]:
                    energy -= LOADS[j] * grid.vdd * (volts[-1] - volts[0])
            internal[(change, i, j)] = energy
            start = SETTLE - SLEWS[i] / 1.2
            for (pin, output, edge), chosen in slowest.items():
                if change not in chosen:
                    continue
                try:
                    delay, slew = measure_arc(grid, run, change, pin)
                except measure.MeasureError as error:
                    raise CharacteriseError(f"{cell} at {corner}, arc {pin} to {output}, {edge}, "
                                            f"slew {SLEWS[i] * 1e12:.0f} ps, load {LOADS[j] * 1e15:.0f} fF: {error}") from None
                entry = timing.setdefault(f"{pin}>{output}", {"sense": sense(table[(pin, output)], pin)})
                delays = entry.setdefault(f"{edge}_delay", [[None] * len(LOADS) for _ in SLEWS])
                if delays[i][j] is None or delay > delays[i][j]:
                    delays[i][j] = delay
                    entry.setdefault(f"{edge}_slew", [[0.0] * len(LOADS) for _ in SLEWS])[i][j] = slew
                    entry.setdefault(f"{edge}_energy", [[0.0] * len(LOADS) for _ in SLEWS])[i][j] = internal[(change, i, j)]
    if vref == "half":
        timing = walked
    leakage = {}
    for values in static:
        run = next(runs)
        power = -grid.vdd * run["i(vvdd)"][-1] - grid.vref * run["i(vvref)"][-1]
        leakage["&".join(f"{'' if bit else '!'}{pin}" for pin, bit in zip(spec.inputs, values))] = float(power)
    capacitance = {}
    for pin in inputs:
        low, high = swing(spec, pin, grid.vdd)
        values = [abs(charge(next(runs), pin, SETTLE - SLEWS[-1])) / (high - low) for _ in (0, 1)]
        capacitance[pin] = max(values)
    return {"cell": cell, "corner": corner, "vref": vref, "vdd": grid.vdd, "slews": SLEWS, "loads": LOADS,
            "timing": timing, "leakage": leakage, "capacitance": capacitance,
            "functions": spec.functions, "inputs": inputs, "outputs": list(spec.outputs), "vref_pin": spec.vref,
            "when": "!CLK" if vref == "half" else ""}


CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[-1])
SEARCH_RESOLUTION = 3e-12


class RegisterDeck(Deck):
    """ms_reg2 driven through a capture of the old values, a falling clock, and the measured rising edge."""

    CAPTURE, RELEASE, EDGE = 0.2e-9, 1.0e-9, 2.7e-9
    gear = False
    step = TIME_STEP

    def base_params(self):
        params = {"ck_ramp": 20e-12}
        for bit in (0, 1):
            params.update({f"D{bit}_pre": 0.0, f"D{bit}_old": 0.0, f"D{bit}_new": 0.0, f"D{bit}_at": 1.4e-9, f"D{bit}_ramp": 20e-12})
        params.update({f"load_{pin}": 1e-15 for pin in self.spec.outputs})
        return params

    def add_register(self, name, old, new, d_at, d_slew, ck_slew, load, stop, pre=None):
        """pre is what the preamble captures, old what D holds until d_at, new what it moves to then."""
        params = self.base_params()
        params["ck_ramp"] = ck_slew / 0.6
        pre = old if pre is None else pre
        for bit in (0, 1):
            params[f"D{bit}_pre"] = pre[bit] * self.vdd
            params[f"D{bit}_old"] = old[bit] * self.vdd
            params[f"D{bit}_new"] = new[bit] * self.vdd
            params[f"D{bit}_ramp"] = d_slew / 0.6
            params[f"D{bit}_at"] = d_at - d_slew / 1.2
        for pin in self.spec.outputs:
            params[f"load_{pin}"] = load
        probes = tuple(f"v({pin})" for pin in self.pins) + ("i(vvdd)", "i(vvref)", "i(vCK)", "i(vD0)", "i(vD1)")
        self.runs.append(Run(name, params, stop, probes))

    def text(self, folder):
        vdd = self.vdd
        lines = [f"{self.cell} characterisation at {self.corner}", *header(self.corner, self.pdk_root),
                 f".include {self.netlist.resolve()}"]
        lines.append(".param " + " ".join(f"{k}={v:.6g}" for k, v in self.base_params().items()))
        lines += [f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", "Vvref VREF 0 0"]
        # preamble edges are fixed and quick; the measured edge takes the grid's slew with its middle at EDGE
        lines.append(f"VCK CK 0 PWL(0 0 {self.CAPTURE:.6g} 0 {self.CAPTURE + 20e-12:.6g} {vdd} {self.RELEASE:.6g} {vdd} "
                     f"{self.RELEASE + 20e-12:.6g} 0 {{{self.EDGE:.6g} - ck_ramp / 2}} 0 {{{self.EDGE:.6g} + ck_ramp / 2}} {vdd})")
        change = self.RELEASE + 0.1e-9
        for bit in (0, 1):
            lines.append(f"VD{bit} D{bit} 0 PWL(0 {{D{bit}_pre}} {change:.6g} {{D{bit}_pre}} {change + 20e-12:.6g} {{D{bit}_old}} "
                         f"{{D{bit}_at}} {{D{bit}_old}} {{D{bit}_at + D{bit}_ramp}} {{D{bit}_new}})")
        for pin in self.spec.outputs:
            lines.append(f"C{pin} {pin} 0 {{load_{pin}}}")
        lines.append(f"Xcell {' '.join(self.circuit.ports)} {self.cell}")
        # Gear integration damps the trapezoidal rule's ringing on the supply current, which would
        # swamp a latch's leakage; it is used only for the leakage runs, whose edges are not measured.
        lines += [".options method=gear"] * self.gear
        lines += self.control(self.step)
        return "\n".join(lines)


def stored(run, bit, value, vdd):
    """Whether bit ends holding value, on Q and QN both within 30% of a rail."""
    q, qn = run[f"v(Q{bit})"][-1] / vdd, run[f"v(QN{bit})"][-1] / vdd
    return (q > 0.7 and qn < 0.3) if value else (q < 0.3 and qn > 0.7)


def register_leakage(cell, corner, netlist, folder, pdk_root, vdd):
    """Leakage in four stored states, each by an operating point that starts from the stored values.

    A transient would need tens of nanoseconds for the clocked inverters' inner nodes to settle."""
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    circuit = CIRCUITS[cell]()
    leakage = {}
    for value, clock in (((0, 0), 0), ((1, 1), 1), ((0, 1), 0), ((1, 0), 1)):
        folder_state = Path(folder) / f"leakage_{clock}{value[0]}{value[1]}"
        folder_state.mkdir(parents=True, exist_ok=True)
        (folder_state / ".spiceinit").write_text("".join(f"osdi {osdi / model}\n" for model in OSDI_MODELS))
        guesses = {"ckn": 1 - clock, "ckp": clock}
        for bit in (0, 1):
            guesses.update({f"m{bit}": value[bit], f"mb{bit}": 1 - value[bit], f"s{bit}": 1 - value[bit],
                            f"Q{bit}": value[bit], f"QN{bit}": 1 - value[bit]})
        lines = [f"{cell} leakage at {corner}", *header(corner, pdk_root), f".include {Path(netlist).resolve()}",
                 f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", f"VCK CK 0 {clock * vdd}",
                 *(f"VD{bit} D{bit} 0 {value[bit] * vdd}" for bit in (0, 1)),
                 f"Xcell {' '.join(circuit.ports)} {cell}",
                 ".nodeset " + " ".join(f"v(xcell.{node})={level * vdd}" for node, level in guesses.items()
                                        if node not in circuit.ports) + " " +
                 " ".join(f"v({node})={level * vdd}" for node, level in guesses.items() if node in circuit.ports),
                 ".control", "set wr_singlescale", "set wr_vecnames", "op",
                 "wrdata leakage.txt i(vvdd) v(Q0) v(Q1)", "quit", ".endc", ".end", ""]
        (folder_state / "deck.sp").write_text("\n".join(lines))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder_state, capture_output=True, text=True, timeout=TIMEOUT)
        result = folder_state / "leakage.txt"
        if done.returncode != 0 or not result.is_file():
            raise CharacteriseError(f"{cell} at {corner}: the leakage run in {folder_state} failed")
        names, row = [line.split() for line in result.read_text().splitlines()[:2]]
        data = dict(zip(names, map(float, row)))
        if any(abs(data[f"v(Q{bit})"] - value[bit] * vdd) > 0.1 * vdd for bit in (0, 1)):
            raise CharacteriseError(f"{cell} at {corner}: the operating point lost the stored values {value}")
        when = "&".join(f"{'' if level else '!'}{pin}" for pin, level in (("CK", clock), ("D0", value[0]), ("D1", value[1])))
        leakage[when] = -vdd * data["i(vvdd)"]
    return leakage


def characterise_register(cell, corner, netlist, folder, pdk_root):
    spec = SPECS[cell]
    edge_at = RegisterDeck.EDGE
    stop_after = lambda slew, load: edge_at + window(slew, load, corner)
    grid = RegisterDeck(cell, spec, netlist, corner, "zero", pdk_root)
    points = list(itertools.product(range(len(SLEWS)), range(len(LOADS))))

    # clock to output: one bit moves at a time while the other holds
    cases = (((0, 0), (1, 0)), ((1, 0), (0, 0)), ((0, 0), (0, 1)), ((0, 1), (0, 0)))
    for old, new in cases:
        for i, j in points:
            grid.add_register(f"clock{new}_{i}_{j}", old, new, RegisterDeck.RELEASE + 0.7e-9, SLEWS[0], SLEWS[i], LOADS[j],
                              stop_after(SLEWS[i], LOADS[j]))

    # input charge on slow edges, with the clock low after a capture of zeros
    for bit in (0, 1):
        new = (1, 0) if bit == 0 else (0, 1)
        grid.add_register(f"cap_D{bit}", (0, 0), new, RegisterDeck.RELEASE + 0.8e-9, SLEWS[-1], SLEWS[0], LOADS[0],
                          RegisterDeck.RELEASE + 1.3e-9)
    results = grid.simulate(Path(folder) / "grid")
    runs = iter(results)

    timing, clock_charges = {}, []
    for old, new in cases:
        for i, j in points:
            run = next(runs)
            if (i, j) == (len(SLEWS) - 1, 0):
                keep = run["time"] >= edge_at - SLEWS[i] / 0.6
                clock_charges.append(abs(float(np.trapezoid(-run["i(vCK)"][keep], run["time"][keep]))) / grid.vdd)
            for bit in (0, 1):
                if old[bit] == new[bit]:
                    continue
                for pin, value in ((f"Q{bit}", new[bit]), (f"QN{bit}", 1 - new[bit])):
                    edge = "rise" if value else "fall"
                    # only the measured clock edge, after the preamble's capture and release
                    part = run["time"] > RegisterDeck.RELEASE + 0.2e-9
                    try:
                        delay = measure.delay(run["time"][part], run["v(CK)"][part], run[f"v({pin})"][part], (0, grid.vdd), (0, grid.vdd), "rise", edge)
                        slew = measure.slew(run["time"][part], run[f"v({pin})"][part], 0, grid.vdd, edge)
                    except measure.MeasureError as error:
                        raise CharacteriseError(f"{cell} at {corner}, CK to {pin}, {edge}: {error}") from None
                    power = -grid.vdd * run["i(vvdd)"]
                    start = edge_at - SLEWS[i] / 1.2
                    keep = run["time"] >= start
                    energy = float(np.trapezoid(power[keep], run["time"][keep])) - static_power(grid, run) * (run["time"][-1] - start)
                    volts = run[f"v({pin})"]
                    if value:
                        energy -= LOADS[j] * grid.vdd * (volts[-1] - float(np.interp(start, run["time"], volts)))
                    entry = timing.setdefault(f"CK>{pin}", {"sense": "non_unate", "type": "rising_edge"})
                    for kind, number in (("delay", delay), ("slew", slew), ("energy", energy)):
                        entry.setdefault(f"{edge}_{kind}", [[0.0] * len(LOADS) for _ in SLEWS])[i][j] = number
    leakage = register_leakage(cell, corner, netlist, folder, pdk_root, grid.vdd)
    capacitance = {"CK": max(clock_charges)}
    for bit in (0, 1):
        run = next(runs)
        keep = run["time"] >= RegisterDeck.RELEASE + 0.8e-9 - SLEWS[-1] / 1.2
        capacitance[f"D{bit}"] = abs(float(np.trapezoid(-run[f"i(vD{bit})"][keep], run["time"][keep]))) / grid.vdd
    constraints = search_constraints(cell, corner, netlist, folder, pdk_root)
    return {"cell": cell, "corner": corner, "vref": "zero", "vdd": grid.vdd, "slews": SLEWS, "loads": LOADS,
            "timing": timing, "leakage": leakage, "capacitance": capacitance, "constraints": constraints,
            "constraint_slews": CONSTRAINT_SLEWS, "inputs": ["CK", "D0", "D1"], "outputs": list(spec.outputs),
            "functions": spec.functions, "vref_pin": False, "register": True}


def search_constraints(cell, corner, netlist, folder, pdk_root):
    """Setup and hold of bit 0 for each pair of clock and data slews, by bisection; bit 1 is drawn the same.

    Each pass runs the middle of every open interval in one ngspice process, so the search takes a
    dozen short processes rather than one long sweep."""
    spec = SPECS[cell]
    edge_at = RegisterDeck.EDGE
    pairs = list(itertools.product(range(2), range(2)))
    combos = [((kind, edge), pair) for kind in ("setup", "hold") for edge in ("rise", "fall") for pair in pairs]

    def run_gaps(gaps, stage):
        deck = RegisterDeck(cell, spec, netlist, corner, "zero", pdk_root)
        # each run only asks which value was stored, which a coarser step decides as well
        deck.step = 2 * TIME_STEP
        order = []
        for ((kind, edge), (a, b)), gap in gaps:
            ck_slew, d_slew = CONSTRAINT_SLEWS[a], CONSTRAINT_SLEWS[b]
            old, new = ((0, 0), (1, 1)) if edge == "rise" else ((1, 1), (0, 0))
            d_at = edge_at - gap if kind == "setup" else edge_at + gap
            # a hold race starts from the other stored value, so that the edge moves Q while D moves
            pre = new if kind == "hold" else old
            settle = ck_slew / 0.6 + (1.0e-9 if corner == "ss" else 0.5e-9)
            deck.add_register(f"{kind}{edge}{a}{b}", old, new, d_at, d_slew, ck_slew, LOADS[0], max(edge_at, d_at) + settle, pre)
            order.append(new[0] if kind == "setup" else old[0])
        outcome = []
        for (((kind, _), _), _), wanted, run in zip(gaps, order, deck.simulate(Path(folder) / f"constraints{stage}")):
            outcome.append(stored(run, 0, wanted, deck.vdd))
        return outcome

    # bracket: far before fails and far after works
    bounds = {}
    for combo in combos:
        reach = CONSTRAINT_SLEWS[combo[1][0]] / 0.6 + 0.3e-9
        bounds[combo] = [-reach, reach]
    ends = [(combo, bounds[combo][0]) for combo in combos] + [(combo, bounds[combo][1]) for combo in combos]
    found = run_gaps(ends, 0)
    for (combo, gap), ok in zip(ends, found):
        if ok != (gap > 0):
            raise CharacteriseError(f"{cell} at {corner}: the {combo[0][0]} of D0 {combo[0][1]} is not bracketed by "
                                    f"{bounds[combo][0] * 1e12:.0f} to {bounds[combo][1] * 1e12:.0f} ps")

    # bisect every interval together
    stage = 1
    while any(high - low > SEARCH_RESOLUTION for low, high in bounds.values()):
        middles = [(combo, (low + high) / 2) for combo, (low, high) in bounds.items()]
        for (combo, middle), ok in zip(middles, run_gaps(middles, stage)):
            bounds[combo][1 if ok else 0] = middle
        stage += 1
    table = {}
    for ((kind, edge), (a, b)), (_, high) in bounds.items():
        table.setdefault(kind, {}).setdefault(edge, [[0.0, 0.0], [0.0, 0.0]])[a][b] = high
    return table


def euler_walk(count):
    """A closed walk over the cube of count inputs that takes every single-input change once in
    each direction, from all inputs low."""
    out = {state: [state ^ (1 << bit) for bit in range(count)] for state in range(1 << count)}
    stack, walk = [0], []
    while stack:
        here = stack[-1]
        if out[here]:
            stack.append(out[here].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return [tuple((state >> (count - 1 - bit)) & 1 for bit in range(count)) for state in walk]


def walk_vectors(cell):
    """The sign-off vectors of an FTL cell at Vref = VDD/2: one reset and one evaluation, then the walk."""
    spec = SPECS[cell].evaluating()
    pins = [pin for pin in spec.inputs]
    shown = lambda state: " ".join(f"{pin}={value}" for pin, value in state.items()
                                   if pin not in ("CLK", "NCLK"))
    first = spec.full(dict.fromkeys(pins, 0))
    lines = [f"? CLK=1 NCLK=0 {shown(first)}", "CLK=0 NCLK=1"]
    for values in euler_walk(len(pins))[1:]:
        lines.append(shown(spec.full(dict(zip(pins, values)))))
    return lines


class WalkDeck(Deck):
    """The cell in evaluation, stepped through the walk of walk_vectors, one grid point a run."""

    def __init__(self, *args, step):
        super().__init__(*args)
        self.step = step
        self.states = [self.spec.full(dict(zip(self.spec.inputs, values))) for values in euler_walk(len(self.spec.inputs))]

    def base_params(self):
        return {"ramp": 20e-12, **{f"load_{pin}": 1e-15 for pin in self.spec.outputs}}

    def times(self):
        return [SETTLE + index * self.step for index in range(1, len(self.states))]

    def add_point(self, name, slew, load):
        params = {"ramp": slew / 0.6, **{f"load_{pin}": load for pin in self.spec.outputs}}
        probes = tuple(f"v({pin})" for pin in self.pins) + ("i(vvdd)", "i(vvref)")
        self.runs.append(Run(name, params, SETTLE + len(self.states) * self.step, probes))

    def text(self, folder):
        lines = [f"{self.cell} walk at {self.corner}", *header(self.corner, self.pdk_root), f".include {self.netlist.resolve()}",
                 ".param " + " ".join(f"{k}={v:.6g}" for k, v in self.base_params().items()),
                 f"Vvdd VDD 0 {self.vdd}", "Vvss VSS 0 0", f"Vvref VREF 0 {self.vref:.6g}"]
        for pin in self.pins:
            if pin in self.spec.outputs:
                lines.append(f"C{pin} {pin} 0 {{load_{pin}}}")
                continue
            levels = [level(self.spec, pin, state[pin], self.vdd) for state in self.states]
            points = [f"0 {levels[0]:.6g}"]
            for at, before, after in zip(self.times(), levels, levels[1:]):
                if before != after:
                    points.append(f"{{{at:.6g} - ramp / 2}} {before:.6g} {{{at:.6g} + ramp / 2}} {after:.6g}")
            lines.append(f"V{pin} {pin} 0 PWL({' '.join(points)})")
        lines.append(f"Xcell {' '.join(self.circuit.ports)} {self.cell}")
        lines += self.control(TIME_STEP)
        return "\n".join(lines)


def characterise_walk(cell, corner, netlist, folder, pdk_root):
    """The library at Vref = VDD/2, measured along the same walk as the sign-off's vectors, so that
    the inner nodes of the NMOS block carry the same history into each change."""
    spec = SPECS[cell].evaluating()
    step = 5e-9 if corner == "ss" else 4e-9
    deck = WalkDeck(cell, spec, netlist, corner, "half", pdk_root, step=step)
    points = list(itertools.product(range(len(SLEWS)), range(len(LOADS))))
    for i, j in points:
        deck.add_point(f"walk_{i}_{j}", SLEWS[i], LOADS[j])
    results = deck.simulate(Path(folder) / "walk")
    table = arcs(spec)
    timing = {}
    for (i, j), run in zip(points, results):
        time = run["time"]
        for index, at in enumerate(deck.times()):
            before, after = deck.states[index], deck.states[index + 1]
            part = (time >= at - step / 2) & (time <= at + step / 2)
            change = Change("", "", tuple(pin for pin in before if before[pin] != after[pin]),
                            tuple(sorted(before.items())), tuple(sorted(after.items())))
            outputs = spec.evaluate({pin: before[pin] for pin in spec.inputs}), spec.evaluate({pin: after[pin] for pin in spec.inputs})
            for output in spec.outputs:
                if outputs[0][output] == outputs[1][output]:
                    continue
                edge = "rise" if outputs[1][output] else "fall"
                moved = Change(output, edge, change.moved, change.before, change.after)
                piece = {name: values[part] for name, values in run.items()}
                for pin in moved.moved:
                    if (pin, output) not in table:
                        continue
                    try:
                        delay, slew = measure_arc(deck, piece, moved, pin)
                    except measure.MeasureError as error:
                        raise CharacteriseError(f"{cell} at {corner}, walk step {index}, arc {pin} to {output}, {edge}: {error}") from None
                    entry = timing.setdefault(f"{pin}>{output}", {"sense": sense(table[(pin, output)], pin)})
                    delays = entry.setdefault(f"{edge}_delay", [[None] * len(LOADS) for _ in SLEWS])
                    if delays[i][j] is None or delay > delays[i][j]:
                        delays[i][j] = delay
                        entry.setdefault(f"{edge}_slew", [[0.0] * len(LOADS) for _ in SLEWS])[i][j] = slew
                        start = at - SLEWS[i] / 1.2
                        keep = (time >= start) & (time <= at + step / 2)
                        power = -deck.vdd * run["i(vvdd)"] - deck.vref * run["i(vvref)"]
                        energy = float(np.trapezoid(power[keep], time[keep]))
                        quiet_before = mean_power(deck, run, at - step / 2, start)
                        quiet_after = mean_power(deck, run, at + 0.4 * step, at + step / 2)
                        energy -= quiet_before * (at - start) + quiet_after * (at + step / 2 - at)
                        volts = run[f"v({output})"]
                        if edge == "rise":
                            energy -= LOADS[j] * deck.vdd * (float(np.interp(at + step / 2, time, volts)) - float(np.interp(start, time, volts)))
                        entry.setdefault(f"{edge}_energy", [[0.0] * len(LOADS) for _ in SLEWS])[i][j] = energy
    return timing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isofeed.characterise")
    parser.add_argument("cell", choices=sorted(SPECS))
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--vref", choices=sorted(VREFS), default="zero")
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--out", help="default: build/characterise/CELL_CORNER_VREF.json")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("characterise: PDK_ROOT is not set", file=sys.stderr)
        return 1
    name = f"{args.cell}_{args.corner}_{args.vref}"
    folder = Path("build/characterise") / name
    out = Path(args.out or f"build/characterise/{name}.json")
    netlist = args.netlist or f"build/extracted/{args.cell}.spice"
    try:
        if args.cell == "ms_reg2":
            result = characterise_register(args.cell, args.corner, netlist, folder, pdk_root)
        else:
            result = characterise(args.cell, args.corner, args.vref, netlist, folder, pdk_root)
    except (CharacteriseError, measure.MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
