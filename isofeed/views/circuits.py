"""Transistor-level descriptions of the cells, from which the schematics are written."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    size: str
    # Devices of one stack are in series through nodes of their own. A stack whose devices need k
    # fingers is drawn and written as k stacks, each with its own inner nodes, and any other device
    # as k parallel fingers.
    stack: str = ""

    @property
    def body(self):
        return "VSS" if self.kind == "nmos" else "VDD"


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    devices: tuple

    @property
    def sizes(self):
        """The sizes that the cell's sizes file must give, by device kind."""
        found = {"nmos": [], "pmos": []}
        for device in self.devices:
            kind, size = device.size.split(".")
            if size not in found[kind]:
                found[kind].append(size)
        return {kind: tuple(names) for kind, names in found.items() if names}


class CircuitError(ValueError):
    pass


def ftl_gate(out, foot):
    """Load, reset transmission gate and footer of one FTL gate."""
    return [
        Device("load", "pmos", out, "CLK", "VDD", "pmos.load"),
        Device("reset_p", "pmos", out, "NCLK", "VREF", "pmos.reset"),
        Device("reset_n", "nmos", out, "CLK", "VREF", "nmos.reset"),
        Device("footer", "nmos", foot, "NCLK", "VSS", "nmos.footer"),
    ]


def inverter(name, data, out, size):
    return [
        Device(f"{name}_n", "nmos", out, data, "VSS", f"nmos.{size}"),
        Device(f"{name}_p", "pmos", out, data, "VDD", f"pmos.{size}"),
    ]


def hs_carry():
    # The block is four series pairs from CON to the footer, CON = !MAJ(A, B, CI).
    # A-B and B-A are the compensated pairs: whichever of A and B is high, CON sees one
    # branch with its upper device on and one with its lower device on. CI sits at the
    # top of its two pairs, next to CON, because it arrives last.
    block = [
        Device("pair_ab_top", "nmos", "CON", "B", "n1", "nmos.block", "pair_ab"),
        Device("pair_ab_bottom", "nmos", "n1", "A", "f", "nmos.block", "pair_ab"),
        Device("pair_ba_top", "nmos", "CON", "A", "n2", "nmos.block", "pair_ba"),
        Device("pair_ba_bottom", "nmos", "n2", "B", "f", "nmos.block", "pair_ba"),
        Device("carry_a_top", "nmos", "CON", "CI", "n3", "nmos.block", "carry_a"),
        Device("carry_a_bottom", "nmos", "n3", "A", "f", "nmos.block", "carry_a"),
        Device("carry_b_top", "nmos", "CON", "CI", "n4", "nmos.block", "carry_b"),
        Device("carry_b_bottom", "nmos", "n4", "B", "f", "nmos.block", "carry_b"),
    ]
    return ftl_gate("CON", "f") + block


def hs_sum(form):
    """The even form works on true operands and ends in one inverter, the odd form on inverted
    operands and ends in two. MAJN is the carry slice's node of the same bit in either form."""
    x, y, carry_in = ("A", "B", "CI") if form == "even" else ("AN", "BN", "CIN")
    devices = ftl_gate("sn", "f")
    devices += [
        Device("all_c", "nmos", "sn", carry_in, "m1", "nmos.block", "all"),
        Device("all_y", "nmos", "m1", y, "m2", "nmos.block", "all"),
        Device("all_x", "nmos", "m2", x, "f", "nmos.block", "all"),
        Device("carry", "nmos", "sn", "MAJN", "p", "nmos.block"),
        Device("any_x", "nmos", "p", x, "f", "nmos.block"),
        Device("any_y", "nmos", "p", y, "f", "nmos.block"),
        Device("any_c", "nmos", "p", carry_in, "f", "nmos.block"),
    ]
    if form == "even":
        devices += inverter("output", "sn", "S", "output")
    else:
        devices += inverter("output1", "sn", "so", "output") + inverter("output2", "so", "S", "output")
    return devices


def mirrored(name, size, drain, gate, source):
    """An NMOS device to VSS-side nets and its PMOS mirror to the VDD-side ones."""
    def side(net, kind):
        if net in ("VSS", "VDD"):
            return "VSS" if kind == "nmos" else "VDD"
        return net if net in ("cn", "sn") else f"{net}_{kind[0]}"
    return [
        Device(f"{name}_n", "nmos", side(drain, "nmos"), gate, side(source, "nmos"), f"nmos.{size}"),
        Device(f"{name}_p", "pmos", side(drain, "pmos"), gate, side(source, "pmos"), f"pmos.{size}"),
    ]


def mirror_adder():
    # The carry and sum stages are mirrored: each NMOS network to VSS has a PMOS twin of the
    # same topology to VDD, which the majority function's self-duality allows.
    devices = []
    for name, drain, gate, source in (
        ("carry_pair_a", "x", "A", "VSS"), ("carry_pair_b", "cn", "B", "x"),
        ("carry_in", "cn", "CI", "y"), ("carry_either_a", "y", "A", "VSS"), ("carry_either_b", "y", "B", "VSS"),
    ):
        devices += mirrored(name, "carry", drain, gate, source)
    for name, drain, gate, source in (
        ("sum_all_a", "p1", "A", "VSS"), ("sum_all_b", "p2", "B", "p1"), ("sum_all_c", "sn", "CI", "p2"),
        ("sum_carry", "sn", "cn", "q"), ("sum_any_c", "q", "CI", "VSS"), ("sum_any_b", "q", "B", "VSS"),
        ("sum_any_a", "q", "A", "VSS"),
    ):
        devices += mirrored(name, "sum", drain, gate, source)
    devices += inverter("carry_out", "cn", "CO", "output") + inverter("sum_out", "sn", "S", "output")
    return devices


def transmission_gate(name, left, right, on_high, on_low, size):
    """Conducts while on_high is 1 and on_low is 0."""
    return [
        Device(f"{name}_n", "nmos", right, on_high, left, f"nmos.{size}"),
        Device(f"{name}_p", "pmos", right, on_low, left, f"pmos.{size}"),
    ]


def clocked_inverter(name, data, out, on_high, on_low, size):
    """Drives out with !data while on_high is 1 and on_low is 0; the clock devices sit next to out."""
    return [
        Device(f"{name}_clock_n", "nmos", out, on_high, f"{name}_n", f"nmos.{size}"),
        Device(f"{name}_data_n", "nmos", f"{name}_n", data, "VSS", f"nmos.{size}"),
        Device(f"{name}_clock_p", "pmos", out, on_low, f"{name}_p", f"pmos.{size}"),
        Device(f"{name}_data_p", "pmos", f"{name}_p", data, "VDD", f"pmos.{size}"),
    ]


def master_slave(cell):
    # Every bit shares one clock driver: ckn = !CK and ckp = CK. The master is open while CK is
    # low and the slave while CK is high, so each bit captures D on the rising edge of CK.
    # Each latch passes data through a transmission gate and holds it with a clocked inverter,
    # and QN comes from its own inverter so that no load on QN sits on the stored node.
    register = cell.register
    devices = inverter("clock_n", register.clock, "ckn", "clock") + inverter("clock_p", "ckn", "ckp", "clock")
    for index, bit in enumerate(register.bits):
        m, mb, s = (f"{net}{index}" for net in ("m", "mb", "s"))
        q, qn = bit.output, bit.inverted
        devices += transmission_gate(f"input{index}", bit.data, m, "ckn", "ckp", "pass")
        devices += inverter(f"master{index}", m, mb, "latch")
        devices += clocked_inverter(f"master_keep{index}", mb, m, "ckp", "ckn", "latch")
        devices += transmission_gate(f"slave_pass{index}", mb, s, "ckp", "ckn", "pass")
        devices += inverter(f"slave{index}", s, q, "output")
        devices += clocked_inverter(f"slave_keep{index}", q, s, "ckn", "ckp", "latch")
        devices += inverter(f"slave_out{index}", q, qn, "output")
    return devices


def master_slave_nodes(index, value, clock):
    """Levels of one bit's stored nodes and of the clock driver, for an operating point that holds value."""
    return {"ckn": 1 - clock, "ckp": clock, f"m{index}": value, f"mb{index}": 1 - value, f"s{index}": 1 - value}


TOPOLOGIES = {
    "hs_carry": lambda cell: hs_carry(),
    "hs_sum_even": lambda cell: hs_sum("even"),
    "hs_sum_odd": lambda cell: hs_sum("odd"),
    "mirror_adder": lambda cell: mirror_adder(),
    "master_slave": master_slave,
}


HELD_NODES = {"master_slave": master_slave_nodes}


def held_nodes(cell, index, value, clock):
    """Inner nodes of a register's bit index that hold value while the clock sits at clock."""
    if cell.circuit not in HELD_NODES:
        raise CircuitError(f"{cell.name}: the {cell.circuit} topology names no stored nodes")
    return HELD_NODES[cell.circuit](index, value, clock)


def inner_nodes(devices):
    """The nets that lie inside a stack: joined only to devices of that one stack."""
    users = {}
    for device in devices:
        for net in (device.drain, device.source):
            users.setdefault(net, set()).add(device.stack)
    return {net for net, stacks in users.items() if len(stacks) == 1 and "" not in stacks}


def build(cell):
    """The circuit of a described cell, whose ports must be the nets that its topology leaves open."""
    if cell.circuit not in TOPOLOGIES:
        raise CircuitError(f"{cell.name}: no circuit topology {cell.circuit!r}; the topologies are {', '.join(TOPOLOGIES)}")
    devices = tuple(TOPOLOGIES[cell.circuit](cell))
    for name in {device.stack for device in devices if device.stack}:
        sizes = {device.size for device in devices if device.stack == name}
        if len(sizes) > 1:
            raise CircuitError(f"{cell.name}: the devices of stack {name} have the sizes {' '.join(sorted(sizes))}, "
                               "and a stack is drawn with one finger count")
    nets = {net for device in devices for net in (device.drain, device.gate, device.source, device.body)}
    open_nets = sorted(net for net in nets if net[0].isupper())
    if sorted(cell.port_names) != open_nets:
        raise CircuitError(f"{cell.name}: the ports are {' '.join(cell.port_names)}, and the {cell.circuit} "
                           f"topology leaves open {' '.join(open_nets)}")
    return Circuit(cell.name, cell.port_names, devices)
