"""Reset-level bench of one FTL slice, run by signoff as a command bench once per corner."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# The 8-bit chain's clock is not chosen yet. Until it is, the bench runs a 2 ns period with
# equal reset and evaluation phases in its place.
PERIOD = 2e-9
EDGE = 50e-12
TIME_STEP = 10e-12
TIMEOUT_SECONDS = 300

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
VREF_CHOICES = ("zero", "half")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Pattern:
    name: str
    a: int
    b: int
    carry: int


# The operands change at the start of each reset, as the registers launch them, so the reset
# measured after one pattern's evaluation already sees the next pattern's A and B.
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


def majority(a, b, c):
    return int(a + b + c >= 2)


@dataclass(frozen=True)
class SliceBench:
    ports: tuple
    nodes: tuple
    ftl_inputs: object

    def input_levels(self, pattern):
        """Logic level of each FTL input pin while the slice evaluates the pattern."""
        return self.ftl_inputs(pattern)


SLICES = {
    "ftl_hs_carry": SliceBench(
        ("A", "B", "CI", "CON", "CLK", "NCLK", "VREF", "VDD", "VSS"),
        ("CON",),
        lambda p: {"CI": p.carry},
    ),
    "ftl_hs_sum_even": SliceBench(
        ("A", "B", "CI", "CON", "S", "CLK", "NCLK", "VREF", "VDD", "VSS"),
        ("sn",),
        lambda p: {"CI": p.carry, "CON": 1 - majority(p.a, p.b, p.carry)},
    ),
    "ftl_hs_sum_odd": SliceBench(
        ("A", "B", "CIN", "CO", "S", "CLK", "NCLK", "VREF", "VDD", "VSS"),
        ("sn",),
        lambda p: {"CIN": 1 - p.carry, "CO": majority(p.a, p.b, p.carry)},
    ),
}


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


def operand_steps(operand, vdd):
    steps = []
    for index in range(len(PATTERNS) + 1):
        pattern = PATTERNS[index % len(PATTERNS)]
        steps.append((index * PERIOD, vdd * getattr(pattern, operand)))
    return steps


def ftl_input_steps(bench, pin, vdd, vref):
    """A preceding slice holds the input at Vref during reset and at its evaluated level after."""
    steps = [(0.0, vref)]
    for index, pattern in enumerate(PATTERNS):
        evaluation = index * PERIOD + PERIOD / 2
        steps += [(evaluation, vdd * bench.input_levels(pattern)[pin]), (evaluation + PERIOD / 2, vref)]
    return steps


def bench_net(port):
    return "0" if port == "VSS" else port.lower()


def probe(node, ports):
    if node in ports:
        return f"v({bench_net(node)})"
    return f"v(xdut.{node.lower()})"


def deck(cell, ports, vdd, vref, header, netlist, pdk_root):
    bench = SLICES[cell]
    lines = [
        f"* reset level of {cell}, written by isofeed.reset_level",
        f".include {header}",
        f".include {netlist}",
        "",
        f"xdut {' '.join(bench_net(port) for port in ports)} {cell}",
        f"vvdd vdd 0 {vdd:.4f}",
        f"vvref vref 0 {vref:.4f}",
        f"vclk clk 0 {pwl(clock_steps(vdd, 0.0))}",
        f"vnclk nclk 0 {pwl(clock_steps(0.0, vdd))}",
    ]

    # operands and FTL inputs
    for operand in ("a", "b"):
        lines.append(f"v{operand} {operand} 0 {pwl(operand_steps(operand, vdd))}")
    # An evaluated FTL input goes to the rail rather than to the reduced low level of a preceding HS node.
    for pin in sorted(bench.input_levels(PATTERNS[0])):
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(ftl_input_steps(bench, pin, vdd, vref))}")

    # run and measures
    lines += [
        "",
        ".control",
        *(f"pre_osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{model}" for model in OSDI_MODELS),
        "set num_threads=1",
        f"tran {TIME_STEP * 1e12:.0f}p {stop_time() * 1e12:.0f}p",
    ]
    for index in range(len(PATTERNS)):
        for node in bench.nodes:
            at = reset_end(index) * 1e12
            lines.append(f"meas tran {measure_name(node, index)} find {probe(node, ports)} at={at:.0f}p")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def subckt_nets(text, cell):
    """Ports and every net of the cell's subcircuit in a SPICE netlist, or None without one."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, nets, inside = None, set(), False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            ports = tuple(token for token in tokens[2:] if "=" not in token)
            nets = {port.lower() for port in ports}
            inside = True
        elif inside and keyword == ".ends":
            return ports, nets
        elif inside and keyword.startswith("x"):
            nodes = [token for token in tokens[1:] if "=" not in token][:-1]
            nets.update(node.lower() for node in nodes)
        elif inside and keyword.startswith("m"):
            nets.update(node.lower() for node in tokens[1:5])
        elif inside and not keyword.startswith("."):
            nets.update(node.lower() for node in tokens[1:3])
    if inside:
        raise BenchError(f"the subcircuit {cell} has no .ends")
    return None


def check_netlist(cell, text):
    """The cell's ports in the netlist's order, once every port and FTL node is found."""
    found = subckt_nets(text, cell)
    if found is None:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    ports, nets = found
    bench = SLICES[cell]
    by_name = {port.lower(): port for port in bench.ports}
    if sorted(port.lower() for port in ports) != sorted(by_name):
        raise BenchError(f"the subcircuit {cell} has ports {' '.join(ports)}, expected {' '.join(bench.ports)}")
    for node in bench.nodes:
        if node.lower() not in nets:
            raise BenchError(f"the subcircuit {cell} has no FTL node {node}")
    return tuple(by_name[port.lower()] for port in ports)


ERROR_LINE = re.compile(r"\berror\b|timestep too small|aborted|no such vector|failed", re.IGNORECASE)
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
    bench = SLICES[cell]
    values, errors = {}, []
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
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
        elif ERROR_LINE.search(line):
            errors.append(line.strip())

    # readings in pattern order
    readings, missing = [], []
    for index, pattern in enumerate(PATTERNS):
        for node in bench.nodes:
            name = measure_name(node, index)
            if name in values:
                readings.append(Reading(pattern.name, node, values[name]))
            else:
                missing.append((pattern.name, node))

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
    vref = 0.0 if vref_choice == "zero" else vdd / 2
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    pdk_root = environment("PDK_ROOT")
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    ports = check_netlist(cell, netlist.read_text())

    # deck and run
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"reset_level_{cell}.sp"
    log_path = folder / f"reset_level_{cell}.log"
    deck_path.write_text(deck(cell, ports, vdd, vref, header.resolve(), netlist.resolve(), pdk_root))
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_SECONDS)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {TIMEOUT_SECONDS} s") from None
    output = done.stdout + done.stderr
    log_path.write_text(output)
    if done.returncode != 0:
        try:
            parse_output(output, cell)
        except BenchError as error:
            raise BenchError(f"{error} (ngspice exited with {done.returncode}, see {log_path})") from None
        raise BenchError(f"every pattern was read, but ngspice exited with {done.returncode}, see {log_path}")
    return worst(parse_output(output, cell), vref)


def main(argv=None):
    parser = argparse.ArgumentParser(description="reset level of one FTL slice, as a signoff command bench")
    parser.add_argument("cell", choices=sorted(SLICES))
    parser.add_argument("--vref", choices=VREF_CHOICES, required=True)
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER") or "unknown corner"
    try:
        pick = simulate(args.cell, args.vref)
    except BenchError as error:
        print(f"reset_level: {args.cell} {corner} Vref {args.vref}: {error}", file=sys.stderr)
        return 1
    for line in report(pick):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
