import itertools
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from isofeed import cell as cells
from isofeed.timing import ngspice
from isofeed.views import circuits
from switch_level import conducts, reached

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "static_cells"
CELLS = ("mirror_adder", "ms_reg2")
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RAILS = {"VDD": 1, "VSS": 0}
VDD = 1.2
BAND = 0.1
TOOL_SECONDS = 60
NGSPICE_WALL_SECONDS = 20
NGSPICE_WORK_SECONDS = 10


def circuit_of(cell):
    return circuits.build(cells.named(cell))


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


def run(command, cwd, timeout):
    """A finished run of a tool; a missing tool, a time-out or a non-zero exit fails the test."""
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        pytest.fail(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} ran past {timeout} s")
    if done.returncode != 0:
        pytest.fail(f"{command[0]} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done


def write_schematic(cell, sizes, out):
    command = [sys.executable, "-m", "isofeed.views.schematic", cell, "--sizes", str(sizes), "--out", str(out)]
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=TOOL_SECONDS)


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematics")
    for cell in CELLS:
        done = write_schematic(cell, ROOT / "cells" / cell / "sizes.toml", folder / f"{cell}.spice")
        assert done.returncode == 0, done.stderr
    return folder


def transistors(text, cell):
    """The devices of one subcircuit; a line that does not read as a device fails."""
    found, inside = [], False
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = tokens[1:2] == [cell]
        elif keyword == ".ends":
            if inside:
                return found
        elif inside:
            nodes = [token for token in tokens if "=" not in token]
            if not keyword.startswith("x") or len(nodes) != 6 or nodes[5] not in KINDS:
                raise CheckError(f"{cell}: unread line {line!r}")
            name, drain, gate, source, _, model = nodes
            found.append(Transistor(name, KINDS[model], drain, gate, source))
    raise CheckError(f"no subcircuit {cell} with its .ends")


def case_devices(name):
    return transistors((CASES / f"{name}.spice").read_text(), name)


# switch level

def evaluate(devices, inputs, outputs):
    """Net values at switch level. A net that reaches both levels is a short, and a gate or an
    output that reaches neither floats; both fail. A series node between two off devices may float."""
    fixed = {**RAILS, **inputs}
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)} - set(fixed)
    values = {}
    for _ in range(len(nets) + 1):
        known = {**fixed, **values}
        on = [device for device in devices if conducts(device.kind, known.get(device.gate))]
        settled = {}
        for net in nets:
            levels = {fixed[there] for there in reached(net, on, fixed)}
            if len(levels) > 1:
                raise CheckError(f"{net} is shorted at {inputs}")
            if levels:
                settled[net] = levels.pop()
        if settled == values:
            break
        values = settled
    else:
        raise CheckError(f"no settled state at {inputs}")
    floating = sorted(net for net in {device.gate for device in devices} | set(outputs) if net not in {**fixed, **values})
    if floating:
        raise CheckError(f"{', '.join(floating)} floats at {inputs}")
    return values


def test_switch_level_short_fails():
    devices = case_devices("pseudo_nmos")
    assert evaluate(devices, {"A": 0}, ("Y",))["Y"] == 1
    with pytest.raises(CheckError, match="Y is shorted"):
        evaluate(devices, {"A": 1}, ("Y",))


def test_switch_level_float_fails():
    devices = case_devices("pull_down_only")
    assert evaluate(devices, {"A": 1}, ("Y",))["Y"] == 0
    with pytest.raises(CheckError, match="Y floats"):
        evaluate(devices, {"A": 0}, ("Y",))


@pytest.mark.parametrize("case", ["missing_node", "unknown_model"])
def test_unread_device_line_fails(case):
    with pytest.raises(CheckError, match="unread line"):
        case_devices(case)


def test_missing_subcircuit_fails():
    with pytest.raises(CheckError, match="no subcircuit mirror_adder"):
        transistors((CASES / "pseudo_nmos.spice").read_text(), "mirror_adder")


# verilog

def simulate_verilog(bench, model, folder):
    (folder / "bench.v").write_text(bench)
    run(["iverilog", "-o", "bench.vvp", "bench.v", str(model)], folder, TOOL_SECONDS)
    return run(["vvp", "-n", "bench.vvp"], folder, TOOL_SECONDS).stdout


def printed(text, labels, width):
    """Bits that a bench printed after each label, as 0, 1, "x" or "z"; a missing, repeated or garbled line fails."""
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] not in labels:
            continue
        label, bits = tokens[0], tokens[1:]
        if len(bits) != width or any(bit not in ("0", "1", "x", "z") for bit in bits):
            raise CheckError(f"unread line {line!r}")
        if label in found:
            raise CheckError(f"{label} printed twice")
        found[label] = tuple(int(bit) if bit in ("0", "1") else bit for bit in bits)
    missing = [label for label in labels if label not in found]
    if missing:
        raise CheckError(f"nothing printed for {', '.join(missing)}")
    return found


def test_printed_bits_are_read():
    assert printed((CASES / "iverilog_good.out").read_text(), ["start", "q_0_high"], 4) == {
        "start": ("x", "x", "x", "x"), "q_0_high": (1, 0, 0, 1)}


def test_unknown_printed_bits_do_not_match():
    read = printed((CASES / "iverilog_unknown.out").read_text(), ["q_0_high"], 4)
    assert read["q_0_high"] != (1, 0, 0, 1)


def test_garbled_printed_line_fails():
    with pytest.raises(CheckError, match="unread line"):
        printed((CASES / "iverilog_garbled.out").read_text(), ["q_0_high"], 4)


def test_missing_printed_line_fails():
    with pytest.raises(CheckError, match="nothing printed for q_1_high"):
        printed((CASES / "iverilog_good.out").read_text(), ["q_0_high", "q_1_high"], 4)


# mirror adder

def majority(a, b, c):
    return int(a + b + c >= 2)


ADDER_VECTORS = [((a, b, c), (a ^ b ^ c, majority(a, b, c))) for a, b, c in itertools.product((0, 1), repeat=3)]


def test_mirror_adder_at_switch_level(schematics):
    devices = transistors((schematics / "mirror_adder.spice").read_text(), "mirror_adder")
    for (a, b, c), expected in ADDER_VECTORS:
        values = evaluate(devices, {"A": a, "B": b, "CI": c}, ("S", "CO"))
        assert (values["S"], values["CO"]) == expected, (a, b, c)


def adder_bench():
    lines = [
        "`timescale 1ns/10ps",
        "module bench;",
        "  reg A, B, CI;",
        "  wire S, CO;",
        "",
        "  mirror_adder dut (.A(A), .B(B), .CI(CI), .S(S), .CO(CO));",
        "",
        "  initial begin",
    ]
    for (a, b, c), _ in ADDER_VECTORS:
        lines += [f"    A = {a}; B = {b}; CI = {c};", f'    #1 $display("v{a}{b}{c} %b %b", S, CO);']
    lines += ["  end", "endmodule", ""]
    return "\n".join(lines)


def test_mirror_adder_model_in_iverilog(tmp_path):
    output = simulate_verilog(adder_bench(), ROOT / "cells" / "mirror_adder" / "mirror_adder.v", tmp_path)
    labels = [f"v{a}{b}{c}" for (a, b, c), _ in ADDER_VECTORS]
    read = printed(output, labels, 2)
    for label, (_, expected) in zip(labels, ADDER_VECTORS):
        assert read[label] == expected, label


# register sequence

EDGE_NS = 0.05
HIGH_NS = 1.0
RISES_NS = (1.0, 3.0, 5.0, 7.0, 9.0)
STOP_NS = 11.0

# D0 falls at 5.4 ns and D1 rises at 7.4 ns, while CK is high: neither may reach Q before the next rise.
D_STEPS = ((0.0, 1, 0), (2.5, 0, 1), (4.5, 1, 1), (5.4, 0, 1), (6.5, 0, 0), (7.4, 0, 1), (8.5, 1, 1))
CAPTURED = ((1, 0), (0, 1), (1, 1), (0, 0), (1, 1))
CHECKS_AFTER_RISE_NS = (("high", 0.7), ("low", 1.9))


def data_at(ns):
    return [bits for at, *bits in D_STEPS if at <= ns][-1]


def checks():
    """Each output check as its label, its time in ns and the bits captured at the rise before it."""
    for index, (rise, bits) in enumerate(zip(RISES_NS, CAPTURED)):
        for phase, after in CHECKS_AFTER_RISE_NS:
            yield f"{index}_{phase}", rise + after, bits


def clock_steps():
    steps = [(0.0, 0)]
    for rise in RISES_NS:
        steps += [(rise, 1), (rise + HIGH_NS, 0)]
    return steps


def test_sequence_covers_the_cases():
    assert [tuple(data_at(rise)) for rise in RISES_NS] == list(CAPTURED)
    assert any(q0 != q1 for q0, q1 in CAPTURED)
    late = [at - rise for at, *bits in D_STEPS for rise, captured in zip(RISES_NS, CAPTURED)
            if rise < at < rise + HIGH_NS and tuple(bits) != captured]
    assert late
    assert all(after < CHECKS_AFTER_RISE_NS[0][1] for after in late)


# register in ngspice

@dataclass(frozen=True)
class Probe:
    name: str
    node: str
    ns: float
    level: int


def output_probes():
    found = []
    for label, at, (q0, q1) in checks():
        for node, level in (("q0", q0), ("qn0", 1 - q0), ("q1", q1), ("qn1", 1 - q1)):
            found.append(Probe(f"{node}_{label}", node, at, level))
    return found


def clock_probes():
    found = [Probe("ckn_start", "xdut.ckn", 0.5, 1), Probe("ckp_start", "xdut.ckp", 0.5, 0)]
    for index, rise in enumerate(RISES_NS):
        for phase, after, ck in (("high", 0.5, 1), ("low", 1.5, 0)):
            found.append(Probe(f"ckn_{index}_{phase}", "xdut.ckn", rise + after, 1 - ck))
            found.append(Probe(f"ckp_{index}_{phase}", "xdut.ckp", rise + after, ck))
    return found


def pwl(steps):
    """Each step (time in ns, level) starts a ramp of one edge towards that level."""
    level = steps[0][1]
    points = [(0.0, level)]
    for at, target in steps[1:]:
        if target != level:
            points += [(at, level), (at + EDGE_NS, target)]
            level = target
    return "PWL(" + " ".join(f"{at:g}n {VDD * value:g}" for at, value in points) + ")"


def register_deck(netlist, pdk_root):
    probes = output_probes() + clock_probes()
    lines = [
        "* ms_reg2 transient at the typical corner",
        *ngspice.models("tt", pdk_root),
        f".include {netlist}",
        ".option seed=1",
        "",
        "xdut ck d0 d1 q0 q1 qn0 qn1 vdd 0 ms_reg2",
        f"vvdd vdd 0 {VDD:g}",
        f"vck ck 0 {pwl(clock_steps())}",
        f"vd0 d0 0 {pwl([(at, d0) for at, d0, _ in D_STEPS])}",
        f"vd1 d1 0 {pwl([(at, d1) for at, _, d1 in D_STEPS])}",
        "",
        "* output loads",
        *(f"c{node} {node} 0 5f" for node in ("q0", "q1", "qn0", "qn1")),
        "",
        ".control",
        "set num_threads=1",
        f"tran 5p {STOP_NS:g}n",
        *(f"meas tran {probe.name} find v({probe.node}) at={probe.ns:g}n" for probe in probes),
        "rusage time",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


MEASURE = re.compile(r"(\w+)\s*=\s*(\S+)")
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def measures(text, names):
    """Each named measure in ngspice's output; an error line or a failed, garbled or missing measure fails."""
    values = {}
    for line in text.splitlines():
        if ngspice.ERROR_LINE.search(line):
            raise CheckError(f"ngspice: {line.strip()}")
        match = MEASURE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, printed_value = match.groups()
        try:
            value = float(printed_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CheckError(f"ngspice printed {name} as {printed_value!r}")
        if name in values:
            raise CheckError(f"ngspice printed {name} twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise CheckError(f"no measure {', '.join(missing)}")
    return values


def analysis_seconds(text):
    match = ANALYSIS.search(text)
    if not match:
        raise CheckError("ngspice printed no analysis time")
    try:
        return float(match.group(1))
    except ValueError:
        raise CheckError(f"ngspice printed the analysis time as {match.group(1)!r}") from None


def level(volts):
    """1 or 0 within the band of a rail, None between the bands."""
    if volts >= VDD * (1 - BAND):
        return 1
    if volts <= VDD * BAND:
        return 0
    return None


def test_measures_are_read():
    text = (CASES / "ngspice_good.out").read_text()
    assert measures(text, ["q0_0_high", "qn0_0_high"]) == {"q0_0_high": 1.2, "qn0_0_high": pytest.approx(2.211858e-07)}
    assert analysis_seconds(text) == pytest.approx(0.611658)


@pytest.mark.parametrize("case, message", [
    ("ngspice_failed_measure.out", "failed"),
    ("ngspice_garbled.out", "printed q0_0_high as"),
    ("ngspice_timestep.out", "Timestep too small"),
])
def test_bad_ngspice_output_fails(case, message):
    with pytest.raises(CheckError, match=message):
        measures((CASES / case).read_text(), ["q0_0_high", "qn0_0_high"])


def test_missing_measure_fails():
    with pytest.raises(CheckError, match="no measure q1_0_high"):
        measures((CASES / "ngspice_good.out").read_text(), ["q0_0_high", "q1_0_high"])


def test_missing_analysis_time_fails():
    with pytest.raises(CheckError, match="no analysis time"):
        analysis_seconds((CASES / "ngspice_no_time.out").read_text())


@pytest.mark.parametrize("volts, expected", [
    (0.1199, 0), (0.1201, None), (1.0799, None), (1.0801, 1), (0.6, None), (-0.01, 0), (1.25, 1),
])
def test_level_band(volts, expected):
    assert level(volts) == expected


@pytest.fixture(scope="module")
def register_run(schematics, tmp_path_factory):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    folder = tmp_path_factory.mktemp("ms_reg2_tran")
    # the instance line follows the described order, which the netlist must keep
    ngspice.check_ports(schematics / "ms_reg2.spice", cells.named("ms_reg2"))
    deck = register_deck(schematics / "ms_reg2.spice", pdk_root)
    start = time.monotonic()
    try:
        result = ngspice.run(deck, folder, pdk_root, "ms_reg2_tran", NGSPICE_WALL_SECONDS)
    except ngspice.NgspiceError as error:
        pytest.fail(str(error))
    wall = time.monotonic() - start
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode} (see {result.log_path})")
    try:
        values = measures(result.log, [probe.name for probe in output_probes() + clock_probes()])
        seconds = analysis_seconds(result.log)
    except CheckError as error:
        pytest.fail(f"{error} (see {result.log_path})")
    return values, seconds, wall


def misread(probes, values):
    return [f"{probe.name} = {values[probe.name]:.3f} V at {probe.ns:g} ns, expected {probe.level}"
            for probe in probes if level(values[probe.name]) != probe.level]


def test_register_captures_on_rising_edges(register_run):
    values, _, _ = register_run
    assert misread(output_probes(), values) == []


def test_register_clock_driver_is_complementary(register_run):
    values, _, _ = register_run
    assert misread(clock_probes(), values) == []


def test_register_run_is_short(register_run):
    _, seconds, wall = register_run
    assert seconds < NGSPICE_WORK_SECONDS
    assert wall < NGSPICE_WALL_SECONDS


# register model

def register_bench():
    first, d0, d1 = D_STEPS[0]
    lines = [
        "`timescale 1ns/10ps",
        "module bench;",
        "  reg CK, D0, D1;",
        "  wire Q0, Q1, QN0, QN1;",
        "",
        "  ms_reg2 dut (.CK(CK), .D0(D0), .D1(D1), .Q0(Q0), .Q1(Q1), .QN0(QN0), .QN1(QN1));",
        "",
        f"  initial begin CK = 0; D0 = {d0}; D1 = {d1}; end",
        '  initial #0.5 $display("start %b %b %b %b", Q0, QN0, Q1, QN1);',
    ]
    lines += [f"  initial #{at:g} CK = {ck};" for at, ck in clock_steps()[1:]]
    lines += [f"  initial #{at:g} begin D0 = {d0}; D1 = {d1}; end" for at, d0, d1 in D_STEPS[1:]]
    lines += [f'  initial #{at:g} $display("q_{label} %b %b %b %b", Q0, QN0, Q1, QN1);' for label, at, _ in checks()]
    lines += [f"  initial #{STOP_NS:g} $finish;", "endmodule", ""]
    return "\n".join(lines)


def test_register_model_in_iverilog(tmp_path):
    output = simulate_verilog(register_bench(), ROOT / "cells" / "ms_reg2" / "ms_reg2.v", tmp_path)
    read = printed(output, ["start"] + [f"q_{label}" for label, _, _ in checks()], 4)
    assert read["start"] == ("x", "x", "x", "x")
    for label, _, (q0, q1) in checks():
        assert read[f"q_{label}"] == (q0, 1 - q0, q1, 1 - q1), label


# sizes files

@pytest.mark.parametrize("cell, case", [(cell, case) for cell in CELLS for case in ("absent", "garbled")])
def test_bad_sizes_file_writes_nothing(cell, case, tmp_path):
    sizes = CASES / f"{cell}_{case}.toml"
    assert sizes.exists() == (case == "garbled")
    out = tmp_path / "out"
    out.mkdir()
    done = write_schematic(cell, sizes, out / f"{cell}.spice")
    assert done.returncode != 0
    assert done.stderr.startswith("schematic: ")
    assert "Traceback" not in done.stderr
    assert list(out.iterdir()) == []


# circuit descriptions

CLOCK_DRIVER = [
    ("nmos", "CK", "ckn", "VSS"),
    ("nmos", "ckn", "ckp", "VSS"),
    ("pmos", "CK", "ckn", "VDD"),
    ("pmos", "ckn", "ckp", "VDD"),
]


def clock_inverters(devices):
    """Devices gated by CK or ckn with a channel end on ckn or ckp, as (kind, gate, that end, the other end)."""
    found = []
    for device in devices:
        ends = (device.drain, device.source)
        for output in ("ckn", "ckp"):
            if device.gate in ("CK", "ckn") and output in ends:
                found.append((device.kind, device.gate, output, ends[1 - ends.index(output)]))
    return sorted(found)


def test_one_clock_driver_pair_for_both_bits(schematics):
    assert clock_inverters(circuit_of("ms_reg2").devices) == CLOCK_DRIVER
    assert clock_inverters(transistors((schematics / "ms_reg2.spice").read_text(), "ms_reg2")) == CLOCK_DRIVER


def test_a_clock_driver_for_each_bit_is_caught():
    devices = circuit_of("ms_reg2").devices
    extra = tuple(replace(device, name=f"{device.name}_bit1") for device in devices if device.name.startswith("clock_"))
    assert len(extra) == 4
    assert clock_inverters(devices + extra) != CLOCK_DRIVER


@pytest.mark.parametrize("cell, count", [("mirror_adder", 28), ("ms_reg2", 40)])
def test_transistor_count(cell, count, schematics):
    assert len(circuit_of(cell).devices) == count
    assert len(transistors((schematics / f"{cell}.spice").read_text(), cell)) == count
