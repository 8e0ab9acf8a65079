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

    @property
    def body(self):
        return "VSS" if self.kind == "nmos" else "VDD"


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    devices: tuple
    sizes: dict
    outputs: tuple = ()

    def direction(self, port):
        if port in ("VDD", "VSS", "VREF"):
            return "inout"
        return "output" if port in self.outputs else "input"

    def use(self, port):
        return {"VDD": "power", "VSS": "ground"}.get(port, "signal")


HS_CARRY_SIZES = {
    "nmos": ("block", "footer", "reset"),
    "pmos": ("load", "reset"),
}

HS_SUM_SIZES = {
    "nmos": ("block", "footer", "reset", "buffer", "output"),
    "pmos": ("load", "reset", "buffer", "output"),
}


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
        Device("pair_ab_top", "nmos", "CON", "B", "n1", "nmos.block"),
        Device("pair_ab_bottom", "nmos", "n1", "A", "f", "nmos.block"),
        Device("pair_ba_top", "nmos", "CON", "A", "n2", "nmos.block"),
        Device("pair_ba_bottom", "nmos", "n2", "B", "f", "nmos.block"),
        Device("carry_a_top", "nmos", "CON", "CI", "n3", "nmos.block"),
        Device("carry_a_bottom", "nmos", "n3", "A", "f", "nmos.block"),
        Device("carry_b_top", "nmos", "CON", "CI", "n4", "nmos.block"),
        Device("carry_b_bottom", "nmos", "n4", "B", "f", "nmos.block"),
    ]
    ports = ("A", "B", "CI", "CON", "CLK", "NCLK", "VREF", "VDD", "VSS")
    return Circuit("ftl_hs_carry", ports, tuple(ftl_gate("CON", "f") + block), HS_CARRY_SIZES, ("CON",))


def hs_sum(form):
    """The even form works on true operands, the odd form on inverted ones."""
    if form == "even":
        carry_in, own_carry, x, y = "CI", "CON", "ab", "bb"
        ports = ("A", "B", "CI", "CON", "S", "CLK", "NCLK", "VREF", "VDD", "VSS")
    elif form == "odd":
        carry_in, own_carry, x, y = "CIN", "CO", "an", "bn"
        ports = ("A", "B", "CIN", "CO", "S", "CLK", "NCLK", "VREF", "VDD", "VSS")
    else:
        raise ValueError(f"no sum form {form!r}")
    devices = inverter("buffer_a1", "A", "an", "buffer") + inverter("buffer_a2", "an", "ab", "buffer")
    devices += inverter("buffer_b1", "B", "bn", "buffer") + inverter("buffer_b2", "bn", "bb", "buffer")
    devices += ftl_gate("sn", "f")
    devices += [
        Device("all_c", "nmos", "sn", carry_in, "m1", "nmos.block"),
        Device("all_y", "nmos", "m1", y, "m2", "nmos.block"),
        Device("all_x", "nmos", "m2", x, "f", "nmos.block"),
        Device("carry", "nmos", "sn", own_carry, "p", "nmos.block"),
        Device("any_x", "nmos", "p", x, "f", "nmos.block"),
        Device("any_y", "nmos", "p", y, "f", "nmos.block"),
        Device("any_c", "nmos", "p", carry_in, "f", "nmos.block"),
    ]
    if form == "even":
        devices += inverter("output", "sn", "S", "output")
    else:
        devices += inverter("output1", "sn", "so", "output") + inverter("output2", "so", "S", "output")
    return Circuit(f"ftl_hs_sum_{form}", ports, tuple(devices), HS_SUM_SIZES, ("S",))


MIRROR_SIZES = {
    "nmos": ("carry", "sum", "output"),
    "pmos": ("carry", "sum", "output"),
}

REGISTER_SIZES = {
    "nmos": ("clock", "pass", "latch", "output"),
    "pmos": ("clock", "pass", "latch", "output"),
}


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
    return Circuit("mirror_adder", ("A", "B", "CI", "S", "CO", "VDD", "VSS"), tuple(devices), MIRROR_SIZES, ("S", "CO"))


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


def ms_reg2():
    # Both bits share one clock driver: ckn = !CK and ckp = CK. The master is open while CK is
    # low and the slave while CK is high, so each bit captures D on the rising edge of CK.
    # Each latch passes data through a transmission gate and holds it with a clocked inverter,
    # and QN comes from its own inverter so that no load on QN sits on the stored node.
    devices = inverter("clock_n", "CK", "ckn", "clock") + inverter("clock_p", "ckn", "ckp", "clock")
    for bit in (0, 1):
        m, mb, s = (f"{net}{bit}" for net in ("m", "mb", "s"))
        q, qn = f"Q{bit}", f"QN{bit}"
        devices += transmission_gate(f"input{bit}", f"D{bit}", m, "ckn", "ckp", "pass")
        devices += inverter(f"master{bit}", m, mb, "latch")
        devices += clocked_inverter(f"master_keep{bit}", mb, m, "ckp", "ckn", "latch")
        devices += transmission_gate(f"slave_pass{bit}", mb, s, "ckp", "ckn", "pass")
        devices += inverter(f"slave{bit}", s, q, "output")
        devices += clocked_inverter(f"slave_keep{bit}", q, s, "ckn", "ckp", "latch")
        devices += inverter(f"slave_out{bit}", q, qn, "output")
    ports = ("CK", "D0", "D1", "Q0", "Q1", "QN0", "QN1", "VDD", "VSS")
    return Circuit("ms_reg2", ports, tuple(devices), REGISTER_SIZES, ("Q0", "Q1", "QN0", "QN1"))


CIRCUITS = {
    "ftl_hs_carry": hs_carry,
    "ftl_hs_sum_even": lambda: hs_sum("even"),
    "ftl_hs_sum_odd": lambda: hs_sum("odd"),
    "mirror_adder": mirror_adder,
    "ms_reg2": ms_reg2,
}
