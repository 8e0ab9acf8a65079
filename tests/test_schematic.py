import itertools
from dataclasses import dataclass
from pathlib import Path

import pytest

from isofeed import cell as cells
from isofeed.layout import sizes, template
from isofeed.views import circuits, schematic
from switch_level import conducts, reached

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sizes"
CELLS = sorted(cell.name for cell in cells.library())
FTL_CELLS = [cell for cell in CELLS if cell.startswith("ftl_")]
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
BODIES = {"nmos": "VSS", "pmos": "VDD"}
SUPPLIES = {"VDD": 1, "VSS": 0, "VREF": "VREF"}


def circuit_of(cell):
    return circuits.build(cells.named(cell))


@dataclass(frozen=True)
class Line:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict

    @property
    def kind(self):
        return {model: kind for kind, model in MODELS.items()}[self.model]

    @property
    def width(self):
        return float(self.params["w"].removesuffix("u")) * int(self.params["m"])


def committed_widths(cell):
    return sizes.load(ROOT / "cells" / cell / "sizes.toml", circuit_of(cell).sizes)


def written(cell, widths=None):
    return schematic.write(circuit_of(cell), widths or committed_widths(cell))


def header(text):
    return next(line for line in text.splitlines() if line.startswith(".subckt")).split()


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, *params = line.split()
            found.append(Line(name, drain, gate, source, body, model, dict(param.split("=") for param in params)))
    return found


def size_keys(cell):
    return [f"{table}.{size}" for table, names in circuit_of(cell).sizes.items() for size in names]


# writer

@pytest.mark.parametrize("cell", CELLS)
def test_subckt_has_the_ports_in_order(cell):
    text = written(cell)
    assert header(text) == [".subckt", cell, *circuit_of(cell).ports]
    assert text.splitlines()[0].startswith("*")
    assert text.rstrip().splitlines()[-1] == ".ends"


@pytest.mark.parametrize("cell", CELLS)
def test_one_line_per_device(cell):
    circuit = circuit_of(cell)
    names = [line.name for line in devices(written(cell))]
    assert names == [f"X{device.name}" for device in circuit.devices]
    assert len(set(names)) == len(names)


@pytest.mark.parametrize("cell", CELLS)
def test_device_lines(cell):
    widths = committed_widths(cell)
    for device, line in zip(circuit_of(cell).devices, devices(written(cell)), strict=True):
        assert (line.drain, line.gate, line.source) == (device.drain, device.gate, device.source)
        assert line.model == MODELS[device.kind]
        assert line.body == BODIES[device.kind]
        assert line.params["l"] == f"{template.GATE_LENGTH:.2f}u"
        assert line.params["ng"] == "1"
        assert line.width == pytest.approx(widths[device.size], abs=0.001)


@pytest.mark.parametrize("cell, key", [(cell, key) for cell in CELLS for key in size_keys(cell)])
def test_one_size_changes_only_its_devices(cell, key, write_sizes):
    widths = committed_widths(cell)
    # a narrower width keeps every device at one finger, unless it would pass under the least width
    changed = round(widths[key] - 0.05, 3)
    if changed < template.MIN_WIDTH:
        changed = round(widths[key] + 0.05, 3)
    before = devices(written(cell))
    after = devices(written(cell, sizes.load(write_sizes({**widths, key: changed}), circuit_of(cell).sizes)))
    users = {f"X{device.name}" for device in circuit_of(cell).devices if device.size == key}
    assert users
    assert {old.name for old, new in zip(before, after, strict=True) if old != new} == users
    for line in after:
        if line.name in users:
            assert line.width == pytest.approx(changed, abs=0.001)


@pytest.mark.parametrize("cell", CELLS)
def test_width_over_one_finger_is_two_fingers(cell):
    nmos, pmos = 1.2, 1.5
    assert template.CHANNEL_FINGER < nmos <= 2 * template.CHANNEL_FINGER
    assert template.PMOS_FINGER < pmos <= 2 * template.PMOS_FINGER
    widths = {**committed_widths(cell), "nmos.block": nmos, "pmos.load": pmos}
    lines = {line.name: line for line in devices(written(cell, widths))}
    for device in circuit_of(cell).devices:
        if device.size == "pmos.load" or (device.size == "nmos.block" and not device.stack):
            expected = {"nmos.block": "0.600u", "pmos.load": "0.750u"}[device.size]
            assert (lines[f"X{device.name}"].params["w"], lines[f"X{device.name}"].params["m"]) == (expected, "2")


@pytest.mark.parametrize("cell", ["ftl_hs_carry", "ftl_hs_sum_even", "ftl_hs_sum_odd"])
def test_a_stack_over_one_finger_is_two_stacks(cell):
    widths = {**committed_widths(cell), "nmos.block": 1.2}
    circuit = circuit_of(cell)
    inner = circuits.inner_nodes(circuit.devices)
    lines = {line.name: line for line in devices(written(cell, widths))}
    stacked = [device for device in circuit.devices if device.stack]
    assert stacked and inner
    for device in stacked:
        assert f"X{device.name}" not in lines
        for finger in (1, 2):
            line = lines[f"X{device.name}_{finger}"]
            assert (line.params["w"], line.params["m"]) == ("0.600u", "1")
            for net, written_net in ((device.drain, line.drain), (device.source, line.source)):
                assert written_net == (f"{net}_{finger}" if net in inner else net)


def test_inner_nodes_are_those_of_one_stack():
    carry = circuit_of("ftl_hs_carry").devices
    assert circuits.inner_nodes(carry) == {"n1", "n2", "n3", "n4"}
    assert circuits.inner_nodes(circuit_of("ftl_hs_sum_even").devices) == {"m1", "m2"}
    assert circuits.inner_nodes(circuit_of("mirror_adder").devices) == set()


# committed schematics

@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_regenerated(cell):
    assert (ROOT / "cells" / cell / f"{cell}.spice").read_text() == written(cell)


# main

def test_main_writes_the_schematic(tmp_path):
    out = tmp_path / "out.spice"
    assert schematic.main(["ftl_hs_carry", "--sizes", str(CASES / "good.toml"), "--out", str(out)]) == 0
    assert out.read_text() == written("ftl_hs_carry", sizes.load(CASES / "good.toml", circuit_of("ftl_hs_carry").sizes))


@pytest.mark.parametrize("case, message", [("absent.toml", "no sizes file"), ("not_toml.toml", "not TOML")])
def test_main_fails_on_a_bad_sizes_file(case, message, tmp_path, capsys):
    out = tmp_path / "out.spice"
    assert schematic.main(["ftl_hs_carry", "--sizes", str(CASES / case), "--out", str(out)]) != 0
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_main_rejects_an_unknown_cell(tmp_path, capsys):
    assert schematic.main(["no_such_cell", "--out", str(tmp_path / "out.spice")]) == 1
    assert "no_such_cell is not a cell of the library" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_main_lists_the_library(capsys):
    assert schematic.main(["--list"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "ftl_hs_carry 12 devices", "ftl_hs_sum_even 13 devices", "ftl_hs_sum_odd 15 devices",
        "mirror_adder 28 devices", "ms_reg2 40 devices"]


def test_ports_must_be_the_nets_the_topology_leaves_open():
    text = (ROOT / "cells" / "ftl_hs_carry" / "cell.toml").read_text()
    spare = '  { name = "SPARE", direction = "inout" },\n'
    extra = cells.parse("ftl_hs_carry", text.replace('  { name = "VREF"', spare + '  { name = "VREF"'), ROOT / "cells" / "ftl_hs_carry")
    with pytest.raises(circuits.CircuitError, match="SPARE VREF VDD VSS, and the hs_carry topology leaves open A B CI CLK CON"):
        circuits.build(extra)
    unknown = cells.parse("ftl_hs_carry", text.replace('circuit = "hs_carry"', 'circuit = "hs_carry2"'),
                          ROOT / "cells" / "ftl_hs_carry")
    with pytest.raises(circuits.CircuitError, match="no circuit topology 'hs_carry2'"):
        circuits.build(unknown)


# switch-level logic

def settle(lines, inputs):
    """Net values at switch level. The load PMOS is weaker than any path through the NMOS block,
    so a net with a strong path ignores the load. A net with no path is Z, and one driven two ways is X."""
    fixed = {**SUPPLIES, **inputs}
    nets = {net for line in lines for net in (line.drain, line.gate, line.source)} - set(fixed)
    values = dict(fixed)
    for _ in range(len(nets) + 2):
        on = [line for line in lines if conducts(line.kind, values.get(line.gate))]
        strong = [line for line in on if line.name != "Xload"]
        new = {}
        for net in nets:
            found = reached(net, strong, fixed) or reached(net, on, fixed)
            levels = {fixed[driver] for driver in found}
            new[net] = levels.pop() if len(levels) == 1 else ("X" if levels else "Z")
        if all(values.get(net) == value for net, value in new.items()):
            return values
        values.update(new)
    raise AssertionError("the circuit does not settle")


def majority(a, b, c):
    return int(a + b + c >= 2)


def vectors(cell):
    """Inputs and expected outputs in evaluation, for every input."""
    for a, b, c in itertools.product((0, 1), repeat=3):
        if cell == "ftl_hs_carry":
            yield {"A": a, "B": b, "CI": c}, {"CON": 1 - majority(a, b, c)}
        elif cell == "ftl_hs_sum_even":
            yield {"A": a, "B": b, "CI": c, "MAJN": 1 - majority(a, b, c)}, {"S": a ^ b ^ c}
        elif cell == "ftl_hs_sum_odd":
            yield {"AN": a, "BN": b, "CIN": c, "MAJN": 1 - majority(a, b, c)}, {"S": a ^ b ^ (1 - c)}
        else:
            raise AssertionError(f"no logic stated for {cell}")


def ftl_node(lines):
    return next(line.drain for line in lines if line.name == "Xload")


@pytest.mark.parametrize("cell", FTL_CELLS)
def test_logic_in_evaluation(cell):
    lines = devices(written(cell))
    for inputs, outputs in vectors(cell):
        values = settle(lines, {**inputs, "CLK": 0, "NCLK": 1})
        assert values[ftl_node(lines)] in (0, 1), inputs
        assert {port: values[port] for port in outputs} == outputs, inputs


@pytest.mark.parametrize("cell", FTL_CELLS)
def test_reset_holds_the_node_at_vref(cell):
    lines = devices(written(cell))
    footer = next(line for line in lines if line.name == "Xfooter")
    load = next(line for line in lines if line.name == "Xload")
    for inputs, _ in vectors(cell):
        values = settle(lines, {**inputs, "CLK": 1, "NCLK": 0})
        assert values[ftl_node(lines)] == "VREF", inputs
        assert not conducts(footer.kind, values[footer.gate])
        assert not conducts(load.kind, values[load.gate])


def test_swapped_reset_clocks_are_caught():
    lines = devices(written("ftl_hs_carry"))
    swap = {"CLK": "NCLK", "NCLK": "CLK"}
    swapped = [Line(line.name, line.drain, swap[line.gate], line.source, line.body, line.model, line.params)
               if line.name in ("Xreset_n", "Xreset_p") else line for line in lines]
    assert settle(swapped, {"A": 0, "B": 0, "CI": 0, "CLK": 1, "NCLK": 0})["CON"] != "VREF"
    assert settle(swapped, {"A": 1, "B": 1, "CI": 0, "CLK": 0, "NCLK": 1})["CON"] not in (0, 1)
