"""The sizing loop's chain bench: an N-bit HS chain with its clock drivers, and its delay and energy scores."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from isofeed import cell as cells
from isofeed.benches import reset_level
from isofeed.layout.tiler import chain_name
from isofeed.loop import provenance
from isofeed.layout.tiler import ports as chain_ports
from isofeed.timing import deck, measure, ngspice
from isofeed.views import liberty

STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_NETLIST = STDCELL / "spice/sg13g2_stdcell.spice"
LIBERTY = {"tt": STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib",
           "ss": STDCELL / "lib/sg13g2_stdcell_slow_1p08V_125C.lib"}
REGISTER = "sg13g2_dfrbp_1"
REGISTER_PIN = "D"
INVERTERS = tuple(f"sg13g2_inv_{size}" for size in (1, 2, 4, 8, 16))
TAPER = 4.0
CARRY = "ftl_hs_carry"
CARRY_NODE = "CON"

RESET = 1e-9
EVALUATION = 3e-9
EDGE = 20e-12
TIME_STEP = 10e-12
TIMEOUT = 600
# The registers launch the next operands this long after CK rises. CLK must have risen first, or
# the chain would evaluate the new operands before its reset.
LAUNCH = 0.2e-9
# A node that enters its band in the last fifth of the evaluation has not been seen to hold there,
# so it counts as not settled.
QUIET = 0.2
WAVEFORM = "chain.txt"
SUPPLIES = ("vvdd", "vvref", "vdrive")
MEASURE_LINE = re.compile(r"^\s*(q_\w+)\s*=\s*(\S+)", re.M)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cycle:
    """Operands of one cycle, each the same on every bit, in true value."""

    name: str
    a: int
    b: int
    c: int

    def carries(self, bits):
        """True carry into each bit and out of the last."""
        found = [self.c]
        for _ in range(bits):
            found.append(int(self.a + self.b + found[-1] >= 2))
        return found


# Each scored evaluation follows one that left every carry at the opposite level, and the first cycle
# only sets that level for the second. The full-propagate evaluations are not the slowest: the kill
# evaluation leaves every sum node to rise through its load, and the generate evaluation pulls every
# sum node down through its three-device stack, so all four are scored.
CYCLES = (Cycle("generate_first", 1, 1, 1), Cycle("kill", 0, 0, 0), Cycle("propagate_c1", 1, 0, 1),
          Cycle("propagate_c0", 1, 0, 0), Cycle("generate", 1, 1, 1))
SCORED = (1, 2, 3, 4)


@dataclass(frozen=True)
class ClockLoad:
    """Clocked gate width of a chain in um."""

    clk: float
    nclk: float


@dataclass(frozen=True)
class Stage:
    cell: str
    count: int
    width: float


@dataclass(frozen=True)
class Node:
    name: str
    probe: str
    carry: bool


@dataclass(frozen=True)
class Result:
    """Scores of one run. settle_ps holds each node's delay from CLK's fall by (cycle, node), and skew_ps
    is NCLK's rise after CLK's fall, the larger of the two scored cycles."""

    delay_ps: float
    energy_fj: float
    parts: dict
    settle_ps: dict
    worst: tuple
    stages: dict
    skew_ps: float


def clock_load(widths, bits):
    """Gate width on CLK and NCLK of a chain, from the sizes of its slices keyed by slice name.
    CLK drives each slice's load and reset NMOS, NCLK its reset PMOS and footer."""
    clk = nclk = 0.0
    for bit in range(bits):
        for name in (CARRY, "ftl_hs_sum_even" if bit % 2 == 0 else "ftl_hs_sum_odd"):
            try:
                sizes = widths[name]
                clk += sizes["pmos.load"] + sizes["nmos.reset"]
                nclk += sizes["pmos.reset"] + sizes["nmos.footer"]
            except KeyError as error:
                raise BenchError(f"the sizes of {name} give no {error.args[0]}") from None
    return ClockLoad(clk, nclk)


def spice_number(text, where):
    try:
        return ngspice.value(text)
    except ValueError as error:
        raise BenchError(f"{where}: {error}") from None


def kit_path(pdk_root, relative):
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk_root) / relative
    if not path.is_file():
        raise BenchError(f"no kit file {path}")
    return path


def input_widths(netlist):
    """Gate width on pin A of each kit inverter, in um, from the kit's SPICE netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"no kit netlist at {path}")
    widths, current, ports = {}, None, ()
    for line in ngspice.logical_lines(path.read_text()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1] in INVERTERS:
            current, ports = tokens[1], tokens[2:]
            widths[current] = 0.0
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith(("x", "m")):
            if tuple(ports) != ("Y", "A", "VDD", "VSS"):
                raise BenchError(f"{path}: {current} has the ports {' '.join(ports)}, not Y A VDD VSS")
            if len(tokens) > 2 and tokens[2] == "A":
                found = [token.split("=", 1)[1] for token in tokens if token.lower().startswith("w=")]
                if len(found) != 1:
                    raise BenchError(f"{path}: {current} has a device on A without one width")
                widths[current] += spice_number(found[0], f"{path}: {current}") * 1e6
    for name in INVERTERS:
        if not widths.get(name, 0) > 0:
            raise BenchError(f"{path}: no gate width on A of {name}")
    return widths


def stage_count(ratio, odd):
    """The stage count of the given parity whose even taper is nearest to four, fewer stages on a tie."""
    ideal = math.log(ratio, TAPER) if ratio > 1 else 0.0
    counts = range(1 if odd else 2, max(4, math.ceil(ideal) + 3), 2)
    return min(counts, key=lambda count: (abs(math.log(max(ratio, 1.0)) / count - math.log(TAPER)), count))


def kit_stage(target, widths):
    """The kit inverter nearest to a target input width, or parallel copies of the largest."""
    largest = INVERTERS[-1]
    if target > widths[largest]:
        count = max(1, round(target / widths[largest]))
        return Stage(largest, count, count * widths[largest])
    name = min(INVERTERS, key=lambda name: abs(math.log(widths[name] / target)))
    return Stage(name, 1, widths[name])


def driver(load, odd, widths):
    """A chain of kit inverters from an ideal clock to a gate load in um, tapered evenly from sg13g2_inv_1."""
    first = widths[INVERTERS[0]]
    if not (math.isfinite(load) and load > 0):
        raise BenchError(f"the clocked gate load is {load!r} um, not a positive width")
    count = stage_count(load / first, odd)
    taper = (load / first) ** (1 / count)
    return tuple(kit_stage(first * taper ** index, widths) for index in range(count))


def pin_capacitance(path, cell=REGISTER, pin=REGISTER_PIN):
    """Input capacitance of a kit cell's pin in farads, from a Liberty library."""
    try:
        library = liberty.read_library(path)
    except liberty.LibertyReadError as error:
        raise BenchError(str(error)) from None
    units = library.lists.get("capacitive_load_unit")
    if not units or len(units) != 1 or len(units[0]) != 2:
        raise BenchError(f"{path}: no capacitive_load_unit")
    scale, unit = units[0]
    farads = {"ff": 1e-15, "pf": 1e-12}.get(unit.lower())
    if farads is None:
        raise BenchError(f"{path}: capacitive_load_unit in {unit!r}, not ff or pf")
    found = [group for group in library.children("cell") if group.names == (cell,)]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} cells {cell}, not one")
    pins = [group for group in found[0].children("pin") if group.names == (pin,)]
    if len(pins) != 1 or "capacitance" not in pins[0].attributes:
        raise BenchError(f"{path}: {cell} has no capacitance on pin {pin}")
    where = f"{path}: {cell} pin {pin}"
    try:
        value = float(pins[0].attributes["capacitance"]) * float(scale) * farads
    except ValueError:
        raise BenchError(f"{where}: capacitance {pins[0].attributes['capacitance']!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{where}: capacitance of {value:g} F is not a positive number")
    return value


def register_load(path):
    """Input capacitance of the capture register's data pin in farads."""
    return pin_capacitance(path, REGISTER, REGISTER_PIN)


def wiring(netlist, top, net):
    """Capacitance in farads of every capacitor of the netlist's subcircuit top that touches net."""
    try:
        circuits = provenance.subcircuits(Path(netlist).read_text())
    except provenance.ProvenanceError as error:
        raise BenchError(f"{netlist}: {error}") from None
    if top not in circuits:
        raise BenchError(f"{netlist}: no subcircuit {top}")
    total = 0.0
    for tokens in circuits[top]["lines"]:
        if tokens[0].upper().startswith("C") and len(tokens) >= 4 and net.upper() in (tokens[1].upper(), tokens[2].upper()):
            try:
                total += provenance.farads(tokens[3], f"{tokens[0]} of {top}")
            except provenance.ProvenanceError as error:
                raise BenchError(f"{netlist}: {error}") from None
    return total


def chain_nodes(bits):
    """Carry nodes, the carry out among them, and the sums, each with its probe in the bench."""
    nodes = [Node(f"con{bit}", f"v(xchain.con{bit})", True) for bit in range(bits - 1)]
    nodes.append(Node("CO", "v(co)", True))
    return nodes + [Node(f"S{bit}", f"v(s{bit})", False) for bit in range(bits)]


def expected(cycle, bits):
    """Logic value of every node at the end of a cycle's evaluation. The carry node of an even bit is
    the inverted carry out and that of an odd bit the true one."""
    carries = cycle.carries(bits)
    values = {}
    for bit in range(bits):
        name = "CO" if bit == bits - 1 else f"con{bit}"
        values[name] = carries[bit + 1] if bit % 2 else 1 - carries[bit + 1]
        values[f"S{bit}"] = cycle.a ^ cycle.b ^ carries[bit]
    return values


def check_netlist(netlist, bits):
    """Stops unless the netlist defines the chain with its ports in order and every inner carry node."""
    path = Path(netlist)
    name = chain_name(bits)
    if not path.is_file():
        raise BenchError(f"no chain netlist at {path}")
    text = path.read_text()
    try:
        ports = ngspice.subckt_ports(text, name)
        nets = reset_level.subckt_nets(text, name)
    except (ngspice.NgspiceError, reset_level.BenchError) as error:
        raise BenchError(f"{path}: {error}") from None
    if [port.upper() for port in ports] != [port.upper() for port in chain_ports(bits)]:
        raise BenchError(f"{path}: {name} has the ports {' '.join(ports)}, not {' '.join(chain_ports(bits))}")
    missing = [f"con{bit}" for bit in range(bits - 1) if f"con{bit}" not in nets]
    if missing:
        raise BenchError(f"{path}: {name} has no carry node {', '.join(missing)}")


def settle(time, volts, start, end, final, swing, quiet=QUIET):
    """When a node enters, for the last time between start and end, the band within a tenth of swing
    around final. A node inside the band all along is evaluated at start."""
    time, volts = measure.samples(time, volts)
    if not time[0] <= start < end:
        raise BenchError(f"the window {start:.6g} to {end:.6g} s does not start within the waveform")
    if time[-1] < end:
        raise BenchError(f"the waveform ends at {time[-1]:.6g} s, before the evaluation ends at {end:.6g} s: "
                         "it was cut off")

    # window
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_volts = np.concatenate(([np.interp(start, time, volts)], volts[inside], [np.interp(end, time, volts)]))
    half = measure.BAND * swing
    if np.all(np.abs(window_volts - final) <= half):
        return start

    # last entry
    edge = "rise" if final >= window_volts[0] else "fall"
    low, high = (final - swing, final) if edge == "rise" else (final, final + swing)
    try:
        entry = measure.settle_time(window_time, window_volts, low, high, edge)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if entry > end - quiet * (end - start):
        raise BenchError(f"it enters its band at {entry:.6g} s, in the last {quiet:.0%} of the evaluation "
                         f"that ends at {end:.6g} s: it has not settled")
    return entry


def evaluated(time, volts, start, end, value, vdd, levels=None):
    """When a node is evaluated: its last entry into the band around its level at the end of the
    evaluation, after checking its logic value and, for a carry node with stated levels, that it
    ends beyond its stated level. A full-swing node has no levels and a band of a tenth of VDD."""
    time, volts = measure.samples(time, volts)
    if time[-1] < end:
        raise BenchError(f"the waveform ends at {time[-1]:.6g} s, before the evaluation ends at {end:.6g} s: "
                         "it was cut off")
    final = float(np.interp(end, time, volts))
    if (final > vdd / 2) != bool(value):
        raise BenchError(f"ends at {final:.4g} V, and its value is {value}")
    swing = vdd
    if levels is not None:
        low, high = measure.level_pair(levels, "the stated levels")
        if (value and final < high) or (not value and final > low):
            stated = f"high level {high:.4g} V" if value else f"low level {low:.4g} V"
            raise BenchError(f"ends at {final:.4g} V, short of its stated {stated}")
        swing = high - low
    return settle(time, volts, start, end, final, swing)


def worst(evaluations):
    """The largest settling delay of several evaluations, as (delay, evaluation, node); a tie keeps the first."""
    pick = None
    for evaluation, delays in evaluations.items():
        for node, value in delays.items():
            value = measure.number(value, f"the delay of {node} in {evaluation}")
            if pick is None or value > pick[0]:
                pick = (value, evaluation, node)
    if pick is None:
        raise BenchError("there are no delays to compare")
    return pick


class Bench:
    """One chain at one corner and Vref value, with its clock drivers, loads and operand sequence."""

    def __init__(self, netlist, bits, corner, load, vref="zero", reset=RESET, evaluation=EVALUATION,
                 pdk_root=None, liberty_path=None):
        if corner not in ngspice.CORNERS:
            raise BenchError(f"no corner {corner!r}; the corners are {', '.join(ngspice.CORNERS)}")
        if vref not in cells.VREF_SHARES:
            raise BenchError(f"Vref {vref!r} is not one of {', '.join(cells.VREF_SHARES)}")
        if not (isinstance(bits, int) and bits >= 2):
            raise BenchError(f"a chain of {bits!r} bits; the bench needs at least two")
        if not reset > LAUNCH + EDGE:
            raise BenchError(f"a reset of {reset:.3g} s ends before the operands launched at {LAUNCH:.3g} s settle")
        if not evaluation > 0:
            raise BenchError(f"an evaluation of {evaluation!r} s")
        self.netlist, self.bits, self.corner, self.load = Path(netlist), bits, corner, load
        self.vdd = ngspice.CORNERS[corner]["vdd"]
        self.vref = cells.VREF_SHARES[vref] * self.vdd
        self.reset, self.evaluation = reset, evaluation
        self.pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
        self.liberty_path = Path(liberty_path) if liberty_path else kit_path(self.pdk_root, LIBERTY[corner])
        self.kit_netlist = kit_path(self.pdk_root, KIT_NETLIST)
        self.register_load = register_load(self.liberty_path)
        widths = input_widths(self.kit_netlist)
        # The drivers see the wiring of the clock straps as well as the gates. It is taken as the gate
        # width of sg13g2_inv_1 that has the same input capacitance in the kit's Liberty.
        check_netlist(self.netlist, bits)
        per_width = pin_capacitance(self.liberty_path, INVERTERS[0], "A") / widths[INVERTERS[0]]
        self.wiring = {net: wiring(self.netlist, chain_name(bits), net) for net in ("CLK", "NCLK")}
        self.load = ClockLoad(load.clk + self.wiring["CLK"] / per_width, load.nclk + self.wiring["NCLK"] / per_width)
        self.stages = {"CLK": driver(self.load.clk, False, widths), "NCLK": driver(self.load.nclk, True, widths)}
        self.nodes = chain_nodes(bits)
        carry = cells.named(CARRY)
        low, high_offset = carry.levels[CARRY_NODE]
        self.carry_levels = (low, self.vdd + high_offset)

    @property
    def period(self):
        return self.reset + self.evaluation

    @property
    def stop(self):
        return len(CYCLES) * self.period

    def pwl(self, levels, at):
        """Levels of the cycles, each taken over one edge starting at at after its cycle starts."""
        points = [(0.0, levels[0])]
        for index, level in enumerate(levels[1:], 1):
            if level != points[-1][1]:
                begin = index * self.period + at
                points += [(begin, points[-1][1]), (begin + EDGE, level)]
        return "PWL(" + " ".join(f"{time * 1e12:.3f}p {volts:.4f}" for time, volts in points) + ")"

    def clock(self):
        """CK starts high, in the first reset, and falls and rises once in each cycle."""
        points = [(0.0, self.vdd)]
        for index in range(len(CYCLES)):
            start = index * self.period
            if index:
                points += [(start, 0.0), (start + EDGE, self.vdd)]
            points += [(start + self.reset, self.vdd), (start + self.reset + EDGE, 0.0)]
        return "PWL(" + " ".join(f"{time * 1e12:.3f}p {volts:.4f}" for time, volts in points) + ")"

    def operand_levels(self):
        """Level of each operand port and the carry in over the cycles. Odd bits take inverted operands."""
        levels = {}
        for bit in range(self.bits):
            for operand in ("A", "B"):
                inverted = bit % 2 == 1
                port = f"{operand}N{bit}" if inverted else f"{operand}{bit}"
                values = [getattr(cycle, operand.lower()) for cycle in CYCLES]
                levels[port] = [self.vdd * (1 - value if inverted else value) for value in values]
        levels["CI"] = [self.vdd * cycle.c for cycle in CYCLES]
        return levels

    def driver_lines(self, net, stages):
        lines = []
        for index, stage in enumerate(stages, 1):
            source = "ck" if index == 1 else f"{net}_{index - 1}"
            out = net if index == len(stages) else f"{net}_{index}"
            count = f" m={stage.count}" if stage.count > 1 else ""
            lines.append(f"x{net}_{index} {out} {source} drive 0 {stage.cell}{count}")
        return lines

    @property
    def probes(self):
        return ("v(ck)", "v(clk)", "v(nclk)", "i(vvdd)", "i(vvref)", "i(vvss)", "i(vdrive)",
                *(node.probe for node in self.nodes))

    def text(self, integrals=False):
        """The deck. With integrals, ngspice also prints the charge of each supply over each scored cycle."""
        ports = chain_ports(self.bits)
        lines = [
            f"* {chain_name(self.bits)} at {self.corner}, Vref {self.vref:.4g} V, written by isofeed.loop.bench",
            *ngspice.models(self.corner, self.pdk_root),
            f".include {self.kit_netlist.resolve()}",
            f".include {self.netlist.resolve()}",
            "",
            f"xchain {' '.join(port.lower() for port in ports)} {chain_name(self.bits)}",
            f"vvdd vdd 0 {self.vdd}",
            f"vvref vref 0 {self.vref:.6g}",
            "vvss vss 0 0",
            f"vdrive drive 0 {self.vdd}",
            f"vck ck 0 {self.clock()}",
        ]

        # clock drivers
        lines += self.driver_lines("clk", self.stages["CLK"]) + self.driver_lines("nclk", self.stages["NCLK"])

        # operands and loads
        lines += [f"v{port.lower()} {port.lower()} 0 {self.pwl(levels, LAUNCH)}"
                  for port, levels in self.operand_levels().items()]
        lines += [f"c{port.lower()} {port.lower()} 0 {self.register_load:.6g}"
                  for port in ports if port.startswith("S") or port == "CO"]

        # run
        lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                  f"tran {TIME_STEP * 1e12:.0f}p {self.stop * 1e12:.3f}p"]
        if integrals:
            for index in SCORED:
                start, end = index * self.period, (index + 1) * self.period
                for supply in SUPPLIES:
                    lines.append(f"meas tran q_{supply}_{index} integ i({supply}) from={start * 1e12:.3f}p "
                                 f"to={end * 1e12:.3f}p")
        lines += [f"wrdata {WAVEFORM} {' '.join(self.probes)}", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self, folder, integrals=False):
        """Runs the deck in folder and gives its waveforms by probe, and ngspice's charges with integrals."""
        check_netlist(self.netlist, self.bits)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / WAVEFORM).unlink(missing_ok=True)
        try:
            result = ngspice.run_checked(self.text(integrals), folder, self.pdk_root, "chain", TIMEOUT)
        except ngspice.NgspiceError as error:
            raise BenchError(f"{chain_name(self.bits)} at {self.corner}: {error}") from None
        data = read_waveform(folder / WAVEFORM, self.probes, self.stop)
        if integrals:
            data["charges"] = {name: float(value) for name, value in MEASURE_LINE.findall(result.log)}
            missing = [f"q_{supply}_{index}" for index in SCORED for supply in SUPPLIES
                       if f"q_{supply}_{index}" not in data["charges"]]
            if missing:
                raise BenchError(f"ngspice printed no charge {', '.join(missing)}, see {result.log_path}")
        return data

    def clock_edges(self, data, index):
        """CLK's fall and NCLK's rise through VDD/2 in a cycle, after checking that CLK rose before the launch."""
        start, end = index * self.period, (index + 1) * self.period

        def crossings(probe, edge):
            try:
                times = measure.crossings(data["time"], data[probe], self.vdd / 2, edge)
            except measure.MeasureError as error:
                raise BenchError(f"cycle {CYCLES[index].name}: {probe}: {error}") from None
            return times[(times > start) & (times < end)]

        edges = {probe: crossings(probe, edge) for probe, edge in (("v(clk)", "fall"), ("v(nclk)", "rise"))}
        for probe, times in edges.items():
            if len(times) != 1:
                raise BenchError(f"cycle {CYCLES[index].name}: {probe} crosses VDD/2 {len(times)} times "
                                 "in its edge's direction, not once")
        risen = crossings("v(clk)", "rise")
        if index and (len(risen) != 1 or risen[0] > start + LAUNCH):
            raise BenchError(f"cycle {CYCLES[index].name}: CLK has not risen through VDD/2 once before the "
                             f"operands launch {LAUNCH * 1e12:.0f} ps after CK")
        return float(edges["v(clk)"][0]), float(edges["v(nclk)"][0])

    def energy(self, data, start, end):
        """Energy in joules from each supply between start and end, by part."""
        time = data["time"]
        try:
            charge = {supply: -deck.integral(time, data[f"i({supply})"], start, end) for supply in SUPPLIES}
        except deck.CharacteriseError as error:
            raise BenchError(str(error)) from None
        return {"chain": self.vdd * charge["vvdd"], "vref": self.vref * charge["vvref"],
                "drivers": self.vdd * charge["vdrive"]}

    def settled(self, data, index):
        """CLK's fall and NCLK's rise in a cycle, and when each node of the chain is evaluated after it."""
        cycle = CYCLES[index]
        fall, rise = self.clock_edges(data, index)
        end = (index + 1) * self.period
        values = expected(cycle, self.bits)
        delays = {}
        for node in self.nodes:
            levels = self.carry_levels if node.carry else None
            try:
                delays[node.name] = evaluated(data["time"], data[node.probe], fall, end, values[node.name],
                                              self.vdd, levels) - fall
            except (BenchError, measure.MeasureError) as error:
                raise BenchError(f"cycle {cycle.name}, {node.name}: {error}") from None
        return fall, rise, delays

    def score(self, data):
        """Delay and energy of the scored evaluations of one run."""
        evaluations, falls, skews = {}, {}, []
        for index in SCORED:
            fall, rise, evaluations[CYCLES[index].name] = self.settled(data, index)
            falls[CYCLES[index].name] = fall
            skews.append(rise - fall)
        delay, cycle_name, node_name = worst(evaluations)

        # energy per addition
        energies = [self.energy(data, index * self.period, falls[CYCLES[index].name] + delay) for index in SCORED]
        parts = {part: sum(energy[part] for energy in energies) / len(energies) * 1e15 for part in energies[0]}
        settle_ps = {(cycle, node): value * 1e12
                     for cycle, delays in evaluations.items() for node, value in delays.items()}
        stages = {net: tuple((stage.cell, stage.count) for stage in chain) for net, chain in self.stages.items()}
        skew = max(skews, key=abs)
        return Result(delay * 1e12, sum(parts.values()), parts, settle_ps, (cycle_name, node_name), stages, skew * 1e12)


def read_waveform(path, probes, stop):
    if not path.is_file():
        raise BenchError(f"ngspice wrote no waveform {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}: no samples")
    names = lines[0].split()
    missing = [probe for probe in ("time", *probes) if probe not in names]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: unparsed waveform line") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BenchError(f"{path}: garbled waveform")
    if abs(rows[-1, 0] - stop) > 1e-12:
        raise BenchError(f"{path}: the waveform ends at {rows[-1, 0]:.6g} s, not {stop:.6g} s")
    return {name: rows[:, index] for index, name in enumerate(names)}


def run(netlist, bits, corner, load, folder, vref="zero", reset=RESET, evaluation=EVALUATION, pdk_root=None):
    """Simulates a chain netlist in folder, one ngspice process, and gives its scores."""
    bench = Bench(netlist, bits, corner, load, vref, reset, evaluation, pdk_root)
    return bench.score(bench.simulate(folder))
