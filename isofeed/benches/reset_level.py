"""Reset-level bench of one FTL slice, run by signoff as a command bench once per corner."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from isofeed import cell as cells
from isofeed.timing import ngspice

# The 8-bit chain's clock is not chosen yet. Until it is, the bench runs a 2 ns period with
# equal reset and evaluation phases in its place.
PERIOD = 2e-9
EDGE = 50e-12
TIME_STEP = 10e-12
TIMEOUT_SECONDS = 300


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Pattern:
    name: str
    a: int
    b: int
    c: int

    @property
    def values(self):
        return {"a": self.a, "b": self.b, "c": self.c}


# Each pattern gives operands a and b and carry in c, which a cell's [ftl] drive turns into its
# input levels. The operands change at the start of each reset, as the registers launch them, so
# the reset measured after one pattern's evaluation already sees the next pattern's A and B.
PATTERNS = (
    Pattern("kill_c0", 0, 0, 0),
    Pattern("generate_c1", 1, 1, 1),
    Pattern("propagate_a_c0", 1, 0, 0),
    Pattern("propagate_b_c1", 0, 1, 1),
    Pattern("generate_c0", 1, 1, 0),
    Pattern("kill_c1", 0, 0, 1),
    Pattern("propagate_b_c0", 0, 1, 0),
    Pattern("propagate_a_c1", 1, 0, 1),
)


@dataclass(frozen=True)
class Reading:
    pattern: str
    node: str
    volts: float


@dataclass(frozen=True)
class Worst:
    pattern: str
    node: str
    offset_mv: float

    @property
    def error_mv(self):
        return abs(self.offset_mv)


def ftl_cell(name):
    """The FTL cell of the library of that name."""
    try:
        found = cells.named(name)
    except cells.DescriptionError as error:
        raise BenchError(str(error)) from None
    if found.ftl is None:
        raise BenchError(f"{name} is a {found.family} cell, not an FTL cell")
    return found


def evaluation(cell, pattern):
    """Logic level of every input while the slice evaluates the pattern."""
    values = {pin: drive(pattern.values) for pin, drive in cell.ftl.drive.items()}
    values[cell.ftl.clock] = 0
    try:
        return cell.settle(values)
    except cells.DescriptionError as error:
        raise BenchError(f"pattern {pattern.name}: {error}") from None


def inputs(cell):
    """The operands, which the registers launch, and the FTL inputs, which a preceding slice drives."""
    data = [pin for pin in cell.inputs if pin not in (cell.ftl.clock, cell.ftl.complement)]
    return [pin for pin in data if not cell.port(pin).ftl], [pin for pin in data if cell.port(pin).ftl]


def measure_name(node, index):
    return f"reset_{node.lower()}_{index}"


def reset_end(index):
    """The instant CLK starts to fall after the reset that follows the evaluation of pattern index."""
    return (index + 1) * PERIOD + PERIOD / 2


def stop_time():
    return reset_end(len(PATTERNS) - 1) + EDGE


def pwl(steps):
    """Each step (time, level) starts a ramp of one edge towards level at that time."""
    level = steps[0][1]
    points = [(0.0, level)]
    for time, target in steps[1:]:
        if target == level:
            continue
        points += [(time, level), (time + EDGE, target)]
        level = target
    return "PWL(" + " ".join(f"{t * 1e12:.0f}p {v:.4f}" for t, v in points) + ")"


def clock_steps(high, low):
    """The bench starts in reset, so the first edge is the fall that starts the first evaluation."""
    steps = [(0.0, high)]
    for period in range(len(PATTERNS) + 1):
        start = period * PERIOD
        steps += [(start, high), (start + PERIOD / 2, low)]
    return steps


def operand_steps(cell, pin, vdd):
    steps = []
    for index in range(len(PATTERNS) + 1):
        pattern = PATTERNS[index % len(PATTERNS)]
        steps.append((index * PERIOD, vdd * evaluation(cell, pattern)[pin]))
    return steps


def ftl_input_steps(cell, pin, vdd, vref):
    """A preceding slice holds the input at Vref during reset and at its evaluated level after."""
    steps = [(0.0, vref)]
    for index, pattern in enumerate(PATTERNS):
        start = index * PERIOD + PERIOD / 2
        steps += [(start, vdd * evaluation(cell, pattern)[pin]), (start + PERIOD / 2, vref)]
    return steps


def bench_net(cell, port):
    return "0" if cell.port(port).use == "ground" else port.lower()


def source(pin, value):
    net = pin.lower()
    return f"v{net} {net} 0 {value}"


def probe(cell, node):
    if node in cell.port_names:
        return f"v({bench_net(cell, node)})"
    return f"v(xdut.{node.lower()})"


def deck(cell, vdd, vref, header, netlist):
    """The bench of a cell whose netlist lists its ports in the described order."""
    operands, ftl_inputs = inputs(cell)
    lines = [
        f"* reset level of {cell.name}, written by isofeed.benches.reset_level",
        f".include {header}",
        f".include {netlist}",
        "",
        f"xdut {' '.join(bench_net(cell, port) for port in cell.port_names)} {cell.name}",
        *(source(port.name, f"{vdd:.4f}") for port in cell.ports if port.use == "power"),
        source(cells.VREF, f"{vref:.4f}"),
        source(cell.ftl.clock, pwl(clock_steps(vdd, 0.0))),
        source(cell.ftl.complement, pwl(clock_steps(0.0, vdd))),
    ]

    # operands and FTL inputs
    lines += [source(pin, pwl(operand_steps(cell, pin, vdd))) for pin in operands]
    # An evaluated FTL input goes to the rail rather than to the reduced low level of a preceding HS node.
    lines += [source(pin, pwl(ftl_input_steps(cell, pin, vdd, vref))) for pin in ftl_inputs]

    # run and measures
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP * 1e12:.0f}p {stop_time() * 1e12:.0f}p",
    ]
    for index in range(len(PATTERNS)):
        for node in cell.ftl.nodes:
            at = reset_end(index) * 1e12
            lines.append(f"meas tran {measure_name(node, index)} find {probe(cell, node)} at={at:.0f}p")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def subckt_nets(text, name):
    """Every net of the subcircuit name in a SPICE netlist: its ports and the nodes of its devices."""
    nets, inside = set(), False
    for line in ngspice.logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
            nets = {port.lower() for port in ngspice.subckt_ports(line, name)}
            inside = True
        elif inside and keyword == ".ends":
            return nets
        elif inside and keyword.startswith("x"):
            nodes = [token for token in tokens[1:] if "=" not in token][:-1]
            nets.update(node.lower() for node in nodes)
        elif inside and keyword.startswith("m"):
            nets.update(node.lower() for node in tokens[1:5])
        elif inside and not keyword.startswith("."):
            nets.update(node.lower() for node in tokens[1:3])
    if inside:
        raise BenchError(f"the subcircuit {name} has no .ends")
    raise BenchError(f"the netlist holds no subcircuit {name}")


def check_netlist(cell, netlist):
    """Stops unless the netlist lists the described ports in their order and holds every FTL node."""
    try:
        ngspice.check_ports(netlist, cell)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    nets = subckt_nets(Path(netlist).read_text(), cell.name)
    for node in cell.ftl.nodes:
        if node.lower() not in nets:
            raise BenchError(f"the subcircuit {cell.name} has no FTL node {node}")


MEASURE_LINE = re.compile(r"^\s*(reset_\w+)\s*=\s*(\S+)")
MEASURE_NAME = re.compile(r"\breset_(\w+)_(\d+)\b", re.IGNORECASE)


def owner(name):
    """Pattern and node of a measure name, or None for a name that the bench did not write."""
    match = MEASURE_NAME.fullmatch(name)
    if not match or int(match.group(2)) >= len(PATTERNS):
        return None
    return PATTERNS[int(match.group(2))].name, match.group(1)


def parse_output(text, cell):
    """Every reset reading in ngspice's output, refusing errors, failed measures and garbled values."""
    values = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        known = owner(name)
        if known is None:
            raise BenchError(f"ngspice printed a measure {name} that the bench did not ask for")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise BenchError(f"pattern {known[0]}: ngspice printed {known[1]} as {value!r}, not a number")
        if name in values and values[name] != number:
            raise BenchError(f"pattern {known[0]}: ngspice printed {known[1]} twice with different values")
        values[name] = number

    # readings in pattern order
    readings, missing = [], []
    for index, pattern in enumerate(PATTERNS):
        for node in cell.ftl.nodes:
            name = measure_name(node, index)
            if name in values:
                readings.append(Reading(pattern.name, node, values[name]))
            else:
                missing.append((pattern.name, node))

    errors = ngspice.errors(text)
    if errors:
        named = [owner(match.group(0).lower()) for line in errors for match in MEASURE_NAME.finditer(line)]
        named = [known for known in named if known]
        if named:
            where = f"pattern {named[0][0]}"
        elif not readings:
            where = "every pattern"
        elif missing:
            where = f"pattern {missing[0][0]}"
        else:
            where = "after every pattern was read"
        raise BenchError(f"{where}: ngspice: {errors[0]}")
    if missing:
        pattern, node = missing[0]
        raise BenchError(f"pattern {pattern}: no reading of {node} at the end of reset")
    return readings


def worst(readings, vref):
    """The reading farthest from Vref, above or below."""
    if not readings:
        raise BenchError("no readings")
    pick = None
    for reading in readings:
        offset_mv = (reading.volts - vref) * 1000
        if pick is None or abs(offset_mv) > pick.error_mv:
            pick = Worst(reading.pattern, reading.node, offset_mv)
    return pick


def report(pick):
    """The worst reading in words, and the figure for signoff.

    ngspice prints seven significant digits, so ten keep every digit of the difference and a
    value just past a limit is never rounded onto it.
    """
    side = "above" if pick.offset_mv >= 0 else "below"
    return [
        f"worst {pick.node} after pattern {pick.pattern}, {pick.error_mv:.3f} mV {side} Vref",
        f"reset_error_mv = {pick.error_mv:.10g}",
    ]


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def simulate(cell, vref_choice):
    vdd_text = environment("SIGNOFF_VDD")
    try:
        vdd = float(vdd_text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {vdd_text!r}, not a number") from None
    # Sign-off sets the corner, so the models come from its header and not from ngspice.models.
    return measure(cell, vref_choice, vdd, environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"),
                   environment("SIGNOFF_NETLIST"), environment("PDK_ROOT"))


def measure(cell, vref_choice, vdd, folder, header, netlist, pdk_root):
    """The worst reset reading of a cell's netlist, with the models that header includes."""
    vref = vdd * cells.VREF_SHARES[vref_choice]
    folder, header, netlist = Path(folder), Path(header), Path(netlist)
    if not header.is_file():
        raise BenchError(f"no file {header}")
    check_netlist(cell, netlist)

    # deck and run
    text = deck(cell, vdd, vref, header.resolve(), netlist.resolve())
    try:
        result = ngspice.run(text, folder, pdk_root, f"reset_level_{cell.name}", TIMEOUT_SECONDS)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    if result.returncode != 0:
        try:
            parse_output(result.log, cell)
        except BenchError as error:
            raise BenchError(f"{error} (ngspice exited with {result.returncode}, see {result.log_path})") from None
        raise BenchError(f"every pattern was read, but ngspice exited with {result.returncode}, see {result.log_path}")
    return worst(parse_output(result.log, cell), vref)


def main(argv=None):
    parser = argparse.ArgumentParser(description="reset level of one FTL slice, as a signoff command bench")
    parser.add_argument("cell", help="an FTL cell of the library")
    parser.add_argument("--vref", choices=cells.VREFS, required=True)
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER") or "unknown corner"
    try:
        pick = simulate(ftl_cell(args.cell), args.vref)
    except BenchError as error:
        print(f"reset_level: {args.cell} {corner} Vref {args.vref}: {error}", file=sys.stderr)
        return 1
    for line in report(pick):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
