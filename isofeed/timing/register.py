"""Characterisation of a register: clock-to-output arcs, leakage in stored states, and setup and hold by bisection."""

import itertools
from pathlib import Path

import numpy as np

from isofeed.timing import measure, ngspice
from isofeed.timing.arcs import spec
from isofeed.timing.deck import (LOADS, SLEWS, TIME_STEP, CharacteriseError, Deck, Run, mean_power, static_power,
                                 transition_energy, window)
from isofeed.views import circuits

CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[-1])
SEARCH_RESOLUTION = 3e-12


class RegisterDeck(Deck):
    """A register driven through a capture of the old values, a falling clock, and the measured rising edge."""

    CAPTURE, RELEASE, EDGE = 0.2e-9, 1.0e-9, 2.7e-9
    step = TIME_STEP

    @property
    def clock(self):
        return self.cell.register.clock

    @property
    def bits(self):
        return self.cell.register.bits

    def base_params(self):
        params = {"ck_ramp": 20e-12}
        for bit in self.bits:
            data = bit.data
            params.update({f"{data}_pre": 0.0, f"{data}_old": 0.0, f"{data}_new": 0.0, f"{data}_at": 1.4e-9,
                           f"{data}_ramp": 20e-12})
        params.update({f"load_{pin}": 1e-15 for pin in self.spec.outputs})
        return params

    def add_register(self, name, old, new, d_at, d_slew, ck_slew, load, stop, pre=None):
        """pre is what the preamble captures, old what D holds until d_at, new what it moves to then."""
        params = self.base_params()
        params["ck_ramp"] = ck_slew / 0.6
        pre = old if pre is None else pre
        for index, bit in enumerate(self.bits):
            data = bit.data
            params[f"{data}_pre"] = pre[index] * self.vdd
            params[f"{data}_old"] = old[index] * self.vdd
            params[f"{data}_new"] = new[index] * self.vdd
            params[f"{data}_ramp"] = d_slew / 0.6
            params[f"{data}_at"] = d_at - d_slew / 1.2
        for pin in self.spec.outputs:
            params[f"load_{pin}"] = load
        probes = tuple(f"v({pin})" for pin in self.pins) + ("i(vvdd)", "i(vvref)", f"i(v{self.clock})") + tuple(
            f"i(v{bit.data})" for bit in self.bits)
        self.runs.append(Run(name, params, stop, probes))

    def text(self):
        vdd = self.vdd
        lines = self.head(f"{self.cell.name} characterisation at {self.corner}")
        lines += [f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", "Vvref VREF 0 0"]

        # The preamble's edges are fixed and quick. The measured edge takes the grid's slew with its middle at EDGE.
        clock = self.clock
        lines.append(f"V{clock} {clock} 0 PWL(0 0 {self.CAPTURE:.6g} 0 {self.CAPTURE + 20e-12:.6g} {vdd} {self.RELEASE:.6g} {vdd} "
                     f"{self.RELEASE + 20e-12:.6g} 0 {{{self.EDGE:.6g} - ck_ramp / 2}} 0 {{{self.EDGE:.6g} + ck_ramp / 2}} {vdd})")
        change = self.RELEASE + 0.1e-9
        for bit in self.bits:
            data = bit.data
            lines.append(f"V{data} {data} 0 PWL(0 {{{data}_pre}} {change:.6g} {{{data}_pre}} {change + 20e-12:.6g} {{{data}_old}} "
                         f"{{{data}_at}} {{{data}_old}} {{{data}_at + {data}_ramp}} {{{data}_new}})")
        for pin in self.spec.outputs:
            lines.append(f"C{pin} {pin} 0 {{load_{pin}}}")
        lines.append(f"Xcell {' '.join(self.cell.port_names)} {self.cell.name}")
        lines += self.control(self.step)
        return "\n".join(lines)


def stored(run, bit, value, vdd):
    """Whether bit ends holding value, on its output and inverted output both within 30% of a rail."""
    q, qn = run[f"v({bit.output})"][-1] / vdd, run[f"v({bit.inverted})"][-1] / vdd
    return (q > 0.7 and qn < 0.3) if value else (q < 0.3 and qn > 0.7)


def stored_states(count):
    """Stored values with the clock level that holds them: all low, all high and both alternations."""
    states = [((0,) * count, 0), ((1,) * count, 1), (tuple(index % 2 for index in range(count)), 0),
              (tuple(1 - index % 2 for index in range(count)), 1)]
    return list(dict.fromkeys(states))


def register_leakage(cell, corner, netlist, folder, pdk_root, vdd):
    """Leakage in the stored states, each by an operating point that starts from the stored values.

    A transient would need tens of nanoseconds for the clocked inverters' inner nodes to settle."""
    register = cell.register
    leakage = {}
    for value, clock in stored_states(len(register.bits)):
        folder_state = Path(folder) / f"leakage_{clock}{''.join(str(bit) for bit in value)}"
        guesses = {}
        for index, bit in enumerate(register.bits):
            guesses.update(circuits.held_nodes(cell, index, value[index], clock))
            guesses.update({bit.output: value[index], bit.inverted: 1 - value[index]})
        inner = [f"v(xcell.{node})={level * vdd}" for node, level in guesses.items() if node not in cell.port_names]
        outer = [f"v({node})={level * vdd}" for node, level in guesses.items() if node in cell.port_names]
        lines = [f"{cell.name} leakage at {corner}", *ngspice.models(corner, pdk_root), f".include {Path(netlist).resolve()}",
                 f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", f"V{register.clock} {register.clock} 0 {clock * vdd}",
                 *(f"V{bit.data} {bit.data} 0 {value[index] * vdd}" for index, bit in enumerate(register.bits)),
                 f"Xcell {' '.join(cell.port_names)} {cell.name}",
                 ".nodeset " + " ".join(inner) + " " + " ".join(outer),
                 ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
                 "wrdata leakage.txt i(vvdd) " + " ".join(f"v({bit.output})" for bit in register.bits),
                 "quit", ".endc", ".end", ""]
        (folder_state / "leakage.txt").unlink(missing_ok=True)
        try:
            ngspice.run_checked("\n".join(lines), folder_state, pdk_root)
        except ngspice.NgspiceError as error:
            raise CharacteriseError(f"{cell.name} at {corner}: the leakage run in {folder_state} failed: {error}") from None
        result = folder_state / "leakage.txt"
        if not result.is_file():
            raise CharacteriseError(f"{cell.name} at {corner}: the leakage run in {folder_state} wrote nothing")
        names, row = [line.split() for line in result.read_text().splitlines()[:2]]
        data = dict(zip(names, map(float, row)))
        if any(abs(data[f"v({bit.output})"] - value[index] * vdd) > 0.1 * vdd for index, bit in enumerate(register.bits)):
            raise CharacteriseError(f"{cell.name} at {corner}: the operating point lost the stored values {value}")
        pins = ((register.clock, clock), *((bit.data, value[index]) for index, bit in enumerate(register.bits)))
        leakage["&".join(f"{'' if level else '!'}{pin}" for pin, level in pins)] = -vdd * data["i(vvdd)"]
    return leakage


def shared_energies(deck, run, crossings, start, quiet, load):
    """The energy of a clock edge for each output that it switches, crossings giving each one's 50% point.
    The state before is read from quiet to start, once the master holds the new data, and the state
    after from the last fifth of the time after start, since the preamble makes the run's own last
    fifth reach back over the edge.

    Both outputs of a bit switch in one run, and a power tool adds the energies of the two. So every
    rising output's load charge comes off the run's energy, and what is left is divided equally
    between the outputs that switch in the run."""
    if not crossings:
        raise CharacteriseError(f"{deck.cell.name}: a clock edge that switches no output has no energy to share")
    before = mean_power(deck, run, quiet, start)
    after = static_power(deck, run, since=start)
    end = run["time"][-1]
    return {pin: transition_energy(deck, run, start, end, crossing, before, after, load) / len(crossings)
            for pin, crossing in crossings.items()}


def characterise_register(cell, corner, netlist, folder, pdk_root):
    register = cell.register
    if register.edge != "rise":
        raise CharacteriseError(f"{cell.name}: only registers that capture on the rising edge are characterised")
    evaluating = spec(cell, "zero")
    bits = register.bits
    count = len(bits)
    edge_at = RegisterDeck.EDGE
    stop_after = lambda slew, load: edge_at + window(slew, load, corner)
    grid = RegisterDeck(cell, evaluating, netlist, corner, "zero", pdk_root)
    points = list(itertools.product(range(len(SLEWS)), range(len(LOADS))))
    zeros = (0,) * count
    ones = [tuple(int(index == one) for index in range(count)) for one in range(count)]

    # clock to output, one bit moving at a time while the others hold
    data_at = RegisterDeck.RELEASE + 0.7e-9
    cases = [pair for one in ones for pair in ((zeros, one), (one, zeros))]
    for old, new in cases:
        for i, j in points:
            grid.add_register(f"clock{new}_{i}_{j}", old, new, data_at, SLEWS[0], SLEWS[i], LOADS[j], stop_after(SLEWS[i], LOADS[j]))

    # input charge on slow edges, with the clock low after a capture of zeros
    for index, bit in enumerate(bits):
        grid.add_register(f"cap_{bit.data}", zeros, ones[index], RegisterDeck.RELEASE + 0.8e-9, SLEWS[-1], SLEWS[0], LOADS[0],
                          RegisterDeck.RELEASE + 1.3e-9)
    results = grid.simulate(Path(folder) / "grid")
    runs = iter(results)

    timing, clock_charges = {}, []
    for old, new in cases:
        for i, j in points:
            run = next(runs)
            if (i, j) == (len(SLEWS) - 1, 0):
                keep = run["time"] >= edge_at - SLEWS[i] / 0.6
                clock_charges.append(abs(float(np.trapezoid(-run[f"i(v{register.clock})"][keep], run["time"][keep]))) / grid.vdd)
            # only the measured clock edge, after the preamble's capture and release
            part = run["time"] > RegisterDeck.RELEASE + 0.2e-9
            time = run["time"][part]
            switching = {}
            for index, bit in enumerate(bits):
                if old[index] == new[index]:
                    continue
                for pin, value in ((bit.output, new[index]), (bit.inverted, 1 - new[index])):
                    edge = "rise" if value else "fall"
                    volts = run[f"v({pin})"][part]
                    try:
                        delay = measure.delay(time, run[f"v({register.clock})"][part], volts, (0, grid.vdd), (0, grid.vdd), "rise", edge)
                        slew = measure.slew(time, volts, 0, grid.vdd, edge)
                        switching[pin] = (edge, measure.output_time(time, volts, 0, grid.vdd, edge))
                    except measure.MeasureError as error:
                        raise CharacteriseError(f"{cell.name} at {corner}, {register.clock} to {pin}, {edge}: {error}") from None
                    entry = timing.setdefault(f"{register.clock}>{pin}", {"sense": "non_unate", "type": "rising_edge"})
                    for kind, number in (("delay", delay), ("slew", slew)):
                        entry.setdefault(f"{edge}_{kind}", [[0.0] * len(LOADS) for _ in SLEWS])[i][j] = number
            crossings = {pin: crossing for pin, (_, crossing) in switching.items()}
            energies = shared_energies(grid, run, crossings, edge_at - SLEWS[i] / 1.2, data_at + 0.3e-9, LOADS[j])
            for pin, (edge, _) in switching.items():
                timing[f"{register.clock}>{pin}"].setdefault(f"{edge}_energy", [[0.0] * len(LOADS) for _ in SLEWS])[i][j] = energies[pin]
    leakage = register_leakage(cell, corner, netlist, folder, pdk_root, grid.vdd)
    capacitance = {register.clock: max(clock_charges)}
    for bit in bits:
        run = next(runs)
        keep = run["time"] >= RegisterDeck.RELEASE + 0.8e-9 - SLEWS[-1] / 1.2
        capacitance[bit.data] = abs(float(np.trapezoid(-run[f"i(v{bit.data})"][keep], run["time"][keep]))) / grid.vdd
    constraints = search_constraints(cell, corner, netlist, folder, pdk_root)
    functions = {pin: f"I{pin}" for bit in bits for pin in (bit.output, bit.inverted)}
    return {"cell": cell.name, "corner": corner, "vref": "zero", "vdd": grid.vdd, "slews": SLEWS, "loads": LOADS,
            "timing": timing, "leakage": leakage, "capacitance": capacitance, "constraints": constraints,
            "constraint_slews": CONSTRAINT_SLEWS, "inputs": list(cell.inputs), "outputs": list(evaluating.outputs),
            "functions": {pin: functions[pin] for pin in evaluating.outputs}, "vref_pin": False, "register": True}


def search_constraints(cell, corner, netlist, folder, pdk_root):
    """Setup and hold of the first bit for each pair of clock and data slews, by bisection; the other
    bits are drawn the same.

    Each pass runs the middle of every open interval in one ngspice process, so the search takes a
    dozen short processes rather than one long sweep."""
    evaluating = spec(cell, "zero")
    first = cell.register.bits[0]
    count = len(cell.register.bits)
    edge_at = RegisterDeck.EDGE
    pairs = list(itertools.product(range(2), range(2)))
    combos = [((kind, edge), pair) for kind in ("setup", "hold") for edge in ("rise", "fall") for pair in pairs]

    def run_gaps(gaps, stage):
        deck = RegisterDeck(cell, evaluating, netlist, corner, "zero", pdk_root)
        # Each run only asks which value was stored, which a coarser step decides as well.
        deck.step = 2 * TIME_STEP
        order = []
        for ((kind, edge), (a, b)), gap in gaps:
            ck_slew, d_slew = CONSTRAINT_SLEWS[a], CONSTRAINT_SLEWS[b]
            old, new = ((0,) * count, (1,) * count) if edge == "rise" else ((1,) * count, (0,) * count)
            d_at = edge_at - gap if kind == "setup" else edge_at + gap
            # A hold race starts from the other stored value, so that the edge moves Q while D moves.
            pre = new if kind == "hold" else old
            settle = ck_slew / 0.6 + (1.0e-9 if corner == "ss" else 0.5e-9)
            deck.add_register(f"{kind}{edge}{a}{b}", old, new, d_at, d_slew, ck_slew, LOADS[0], max(edge_at, d_at) + settle, pre)
            order.append(new[0] if kind == "setup" else old[0])
        outcome = []
        for (((kind, _), _), _), wanted, run in zip(gaps, order, deck.simulate(Path(folder) / f"constraints{stage}")):
            outcome.append(stored(run, first, wanted, deck.vdd))
        return outcome

    # bracket every search
    # Each search must work at its largest gap and fail at its most negative one.
    bounds = {}
    for combo in combos:
        reach = CONSTRAINT_SLEWS[combo[1][0]] / 0.6 + 0.3e-9
        bounds[combo] = [-reach, reach]
    ends = [(combo, bounds[combo][0]) for combo in combos] + [(combo, bounds[combo][1]) for combo in combos]
    found = run_gaps(ends, 0)
    for (combo, gap), ok in zip(ends, found):
        if ok != (gap > 0):
            raise CharacteriseError(f"{cell.name} at {corner}: the {combo[0][0]} of {first.data} {combo[0][1]} is not bracketed by "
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
