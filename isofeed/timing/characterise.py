"""Characterises a cell from its extracted netlist in one ngspice process for each corner."""

import argparse
import itertools
import json
import os
import sys
from pathlib import Path

from isofeed import cell as cells
from isofeed.timing import measure, ngspice, register
from isofeed.timing.arcs import Change, arcs, euler_walk, level, sense, spec, swing
from isofeed.timing.deck import (LOADS, SETTLE, SLEWS, TIME_STEP, CharacteriseError, Deck, Run, charge, mean_power,
                                 static_power, transition_energy, window)

CONTENDERS = 0.15


def edge_of(state_before, state_after, pin):
    return "rise" if state_after[pin] > state_before[pin] else "fall"


def output_levels(deck, run, change):
    """The levels between which an output's thresholds lie. A pin with a stated swing must pass its
    stated level, and its thresholds are then taken between the levels that the edge starts and ends
    at, as sign-off's arcs take them, since an HS node's low level depends on the inputs that hold it."""
    volts = run[f"v({change.output})"]
    levels = swing(deck.spec, change.output, deck.vdd)
    if change.output not in deck.spec.levels:
        return levels
    measure.passes_level(run["time"], volts, *levels, change.edge)
    return float(min(volts[0], volts[-1])), float(max(volts[0], volts[-1]))


def measure_arc(deck, run, change, pin):
    """Delay and slew of change's output against pin's edge, in seconds."""
    before, after = change.state("before"), change.state("after")
    time = run["time"]
    out_volts = run[f"v({change.output})"]
    out_levels = output_levels(deck, run, change)
    in_levels = swing(deck.spec, pin, deck.vdd)
    delay = measure.delay(time, run[f"v({pin})"], out_volts, in_levels, out_levels, edge_of(before, after, pin), change.edge)
    slew = measure.slew(time, out_volts, *out_levels, change.edge)
    return delay, slew


def output_time(deck, run, change):
    return measure.output_time(run["time"], run[f"v({change.output})"], *output_levels(deck, run, change), change.edge)


def grid_energy(deck, run, change, slew, load):
    """The energy of a grid run, from the start of the input ramp to the end of the run, with the
    state before read from the start of the run and the state after from its end.

    An input edge that switches several outputs gives each of them an equal part of the run's energy,
    since a power tool adds the energies of every output that switches."""
    start = SETTLE - slew / 1.2
    before = mean_power(deck, run, 0.0, start)
    energy = transition_energy(deck, run, start, run["time"][-1], output_time(deck, run, change), before,
                               static_power(deck, run), load)
    old, new = deck.spec.evaluate(change.state("before")), deck.spec.evaluate(change.state("after"))
    return energy / sum(old[output] != new[output] for output in deck.spec.outputs)


def keep_slowest(timing, table, arc, point, delay, slew, energy):
    """Enters an arc's delay, slew and energy at a grid point when the delay is the slowest there so
    far. energy is called only then."""
    pin, output, edge = arc
    i, j = point
    entry = timing.setdefault(f"{pin}>{output}", {"sense": sense(table[(pin, output)], pin)})
    delays = entry.setdefault(f"{edge}_delay", [[None] * len(LOADS) for _ in SLEWS])
    if delays[i][j] is not None and delay <= delays[i][j]:
        return
    delays[i][j] = delay
    entry.setdefault(f"{edge}_slew", [[0.0] * len(LOADS) for _ in SLEWS])[i][j] = slew
    entry.setdefault(f"{edge}_energy", [[0.0] * len(LOADS) for _ in SLEWS])[i][j] = energy()


def characterise(cell, corner, vref, netlist, folder, pdk_root):
    evaluating = spec(cell, vref)
    table = arcs(evaluating)
    middle_slew, middle_load = SLEWS[1], LOADS[1]
    by_change = {}
    for key, found in table.items():
        for change in found:
            by_change.setdefault(change, []).append(key)

    # side states at the middle of the grid
    # At Vref = VDD/2 the walk measures every state instead, so there are none to choose.
    first = Deck(cell, evaluating, netlist, corner, vref, pdk_root)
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
                raise CharacteriseError(f"{cell.name} at {corner}, arc {pin} to {output}, {change.edge}: {error}") from None
            states.setdefault((pin, output, change.edge), {})[change] = delay
    # The slowest side state at the middle of the grid need not be the slowest at its corners, so
    # every state within CONTENDERS of it goes on through the grid and each point keeps the slowest.
    slowest = {}
    for key, found in states.items():
        _, worst = measure.slowest(found)
        ranked = sorted(found, key=lambda change: -found[change])
        slowest[key] = [change for change in ranked if found[change] >= (1 - CONTENDERS) * worst][:3]

    # the grid, on the slowest side states of each arc
    grid = Deck(cell, evaluating, netlist, corner, vref, pdk_root)
    plan = sorted({change for chosen in slowest.values() for change in chosen}, key=lambda c: (c.output, c.moved, c.before, c.edge))
    points = list(itertools.product(range(len(SLEWS)), range(len(LOADS))))
    for index, change in enumerate(plan):
        for i, j in points:
            grid.add(f"grid{index}_{i}_{j}", change.state("before"), change.state("after"), change.moved, SLEWS[i], LOADS[j],
                     SETTLE + window(SLEWS[i], LOADS[j], corner))

    # leakage in every state, and input charge on slow edges
    static = list(itertools.product((0, 1), repeat=len(evaluating.inputs)))
    for values in static:
        state = evaluating.full(dict(zip(evaluating.inputs, values)))
        grid.add(f"leak{values}", state, state, (), SLEWS[0], LOADS[0], 0)
    inputs = [pin for pin in grid.pins if pin not in evaluating.outputs]
    # Charge over swing is measured on the pin alone, so a pin that follows another is moved by itself
    # here, with the other inputs all low and then all high; an FTL cell keeps evaluating.
    for pin in inputs:
        for others in (0, 1):
            base = dict.fromkeys(evaluating.inputs, others)
            if cell.ftl and pin != cell.ftl.clock:
                base[cell.ftl.clock] = 0
            low_state = {**evaluating.full(base), pin: 0}
            high_state = {**low_state, pin: 1}
            grid.add(f"cap_{pin}_{others}", low_state, high_state, (pin,), SLEWS[-1], LOADS[0], SETTLE + 1.5e-9)
    results = grid.simulate(Path(folder) / "grid")
    if vref == "half":
        walked = characterise_walk(cell, corner, netlist, folder, pdk_root)

    runs = iter(results)
    timing = {}
    for change in plan:
        for i, j in points:
            run = next(runs)
            where = f"{cell.name} at {corner}, slew {SLEWS[i] * 1e12:.0f} ps, load {LOADS[j] * 1e15:.0f} fF"
            try:
                energy = grid_energy(grid, run, change, SLEWS[i], LOADS[j])
            except measure.MeasureError as error:
                raise CharacteriseError(f"{where}, energy of {change.output} {change.edge}: {error}") from None
            for (pin, output, edge), chosen in slowest.items():
                if change not in chosen:
                    continue
                try:
                    delay, slew = measure_arc(grid, run, change, pin)
                except measure.MeasureError as error:
                    raise CharacteriseError(f"{where}, arc {pin} to {output}, {edge}: {error}") from None
                keep_slowest(timing, table, (pin, output, edge), (i, j), delay, slew, lambda: energy)
    if vref == "half":
        timing = walked
    leakage = {}
    for values in static:
        run = next(runs)
        power = -grid.vdd * run["i(vvdd)"][-1] - grid.vref * run["i(vvref)"][-1]
        leakage["&".join(f"{'' if bit else '!'}{pin}" for pin, bit in zip(evaluating.inputs, values))] = float(power)
    capacitance = {}
    for pin in inputs:
        low, high = swing(evaluating, pin, grid.vdd)
        values = [abs(charge(next(runs), pin, SETTLE - SLEWS[-1])) / (high - low) for _ in (0, 1)]
        capacitance[pin] = max(values)
    return {"cell": cell.name, "corner": corner, "vref": vref, "vdd": grid.vdd, "slews": SLEWS, "loads": LOADS,
            "timing": timing, "leakage": leakage, "capacitance": capacitance,
            "functions": evaluating.function_text(), "inputs": inputs, "outputs": list(evaluating.outputs),
            "vref_pin": cell.has_vref, "when": evaluating.when}


class WalkDeck(Deck):
    """The cell in evaluation, stepped through the walk of arcs.walk_vectors, one grid point a run."""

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

    def text(self):
        lines = self.head(f"{self.cell.name} walk at {self.corner}")
        lines += [f"Vvdd VDD 0 {self.vdd}", "Vvss VSS 0 0", f"Vvref VREF 0 {self.vref:.6g}"]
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
        lines.append(f"Xcell {' '.join(self.cell.port_names)} {self.cell.name}")
        lines += self.control(TIME_STEP)
        return "\n".join(lines)


def characterise_walk(cell, corner, netlist, folder, pdk_root):
    """The library at Vref = VDD/2, measured along the same walk as the sign-off's vectors, so that
    the inner nodes of the NMOS block carry the same history into each change."""
    evaluating = spec(cell, "half")
    # The carry's narrow load leaves a rising CON still charging 30 fF two nanoseconds after its
    # change at ss, and the static power after a change is taken from 0.4 to 0.5 of a step after it,
    # so ss steps are 6 ns.
    step = 6e-9 if corner == "ss" else 4e-9
    deck = WalkDeck(cell, evaluating, netlist, corner, "half", pdk_root, step=step)
    points = list(itertools.product(range(len(SLEWS)), range(len(LOADS))))
    for i, j in points:
        deck.add_point(f"walk_{i}_{j}", SLEWS[i], LOADS[j])
    results = deck.simulate(Path(folder) / "walk")
    table = arcs(evaluating)
    timing = {}
    for (i, j), run in zip(points, results):
        time = run["time"]
        for index, at in enumerate(deck.times()):
            before, after = deck.states[index], deck.states[index + 1]
            part = (time >= at - step / 2) & (time <= at + step / 2)
            change = Change("", "", tuple(pin for pin in before if before[pin] != after[pin]),
                            tuple(sorted(before.items())), tuple(sorted(after.items())))
            outputs = evaluating.evaluate({pin: before[pin] for pin in evaluating.inputs}), evaluating.evaluate({pin: after[pin] for pin in evaluating.inputs})
            for output in evaluating.outputs:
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
                        crossing = output_time(deck, piece, moved)
                    except measure.MeasureError as error:
                        raise CharacteriseError(f"{cell.name} at {corner}, walk step {index}, arc {pin} to {output}, {edge}: {error}") from None

                    # energy from the input ramp to halfway to the next change
                    def energy():
                        start, end = at - SLEWS[i] / 1.2, at + step / 2
                        quiet_before = mean_power(deck, run, at - step / 2, start)
                        quiet_after = mean_power(deck, run, at + 0.4 * step, end)
                        return transition_energy(deck, run, start, end, crossing, quiet_before, quiet_after, LOADS[j])

                    keep_slowest(timing, table, (pin, output, edge), (i, j), delay, slew, energy)
    return timing


def arc_list(cell):
    """Each arc of the cell at each of its Vref values, as the characteriser measures it."""
    lines = []
    for vref in cell.vrefs:
        if cell.register:
            lines += [f"{cell.name} {vref} {cell.register.clock}>{pin} {cell.register.edge}_edge" for pin in cell.outputs]
            continue
        for (pin, output), found in arcs(spec(cell, vref)).items():
            lines.append(f"{cell.name} {vref} {pin}>{output} {sense(found, pin)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isofeed.timing.characterise")
    parser.add_argument("cell", nargs="?", help="a cell of the library")
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--vref", choices=cells.VREFS, default="zero")
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--out", help="default: build/characterise/CELL_CORNER_VREF.json")
    parser.add_argument("--arcs", action="store_true", help="list the arcs of every cell of the library, and simulate nothing")
    args = parser.parse_args(argv)
    try:
        if args.arcs:
            for cell in cells.library():
                print("\n".join(arc_list(cell)))
            return 0
        if not args.cell or not args.corner:
            parser.error("name a cell and a corner, or give --arcs")
        cell = cells.named(args.cell)
        if args.vref not in cell.vrefs:
            raise CharacteriseError(f"{cell.name} has no {cells.VREF} pin and is characterised at Vref = 0 only")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CharacteriseError("PDK_ROOT is not set")
        name = f"{cell.name}_{args.corner}_{args.vref}"
        folder = Path("build/characterise") / name
        out = Path(args.out or f"build/characterise/{name}.json")
        netlist = args.netlist or f"build/extracted/{cell.name}.spice"
        ngspice.check_ports(netlist, cell)
        if cell.register:
            result = register.characterise_register(cell, args.corner, netlist, folder, pdk_root)
        else:
            result = characterise(cell, args.corner, args.vref, netlist, folder, pdk_root)
    except (CharacteriseError, measure.MeasureError, ngspice.NgspiceError, cells.DescriptionError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
