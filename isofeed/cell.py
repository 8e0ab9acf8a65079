"""The cell descriptions, cells/NAME/cell.toml, and the library that the Makefile lists."""

import argparse
import itertools
import re
import sys
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from isofeed import logic

ROOT = Path(__file__).resolve().parent.parent
FAMILIES = ("ftl_hs", "static", "register")
VREFS = ("zero", "half")
VREF_SHARES = {"zero": 0.0, "half": 0.5}
VREF = "VREF"
USES = ("signal", "power", "ground")
DIRECTIONS = ("input", "output", "inout")
EDGES = ("rise", "fall")
LIBRARY_LINE = re.compile(r"^CELLS \+= (\S+)\s*$")
HIGH_LEVEL = re.compile(r"^vdd(?:\s*([-+])\s*([0-9.]+))?$")
PATTERN_NAMES = ("a", "b", "c")


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str
    levels: tuple | None
    follows: bool
    ftl: bool


@dataclass(frozen=True)
class Bit:
    data: str
    output: str
    inverted: str


@dataclass(frozen=True)
class Register:
    clock: str
    edge: str
    bits: tuple


@dataclass(frozen=True)
class Ftl:
    clock: str
    complement: str
    nodes: tuple
    drive: dict


@dataclass(frozen=True)
class KitArc:
    related: str
    pin: str
    kit: tuple
    inverted: bool


@dataclass(frozen=True, eq=False)
class Cell:
    name: str
    folder: Path
    summary: str
    family: str
    circuit: str
    ports: tuple
    functions: dict
    legal: logic.Expression | None
    ftl: Ftl | None
    register: Register | None
    kit_area: str | None
    kit_delay: tuple
    source: dict

    @property
    def port_names(self):
        return tuple(port.name for port in self.ports)

    def port(self, name):
        found = [port for port in self.ports if port.name == name]
        if not found:
            raise DescriptionError(f"{self.name}: no port {name}")
        return found[0]

    @property
    def pins(self):
        """Signal pins without the Vref strap, in port order."""
        return tuple(port.name for port in self.ports if port.use == "signal" and port.name != VREF)

    @property
    def inputs(self):
        return tuple(port.name for port in self.ports if port.direction == "input")

    @property
    def outputs(self):
        return tuple(port.name for port in self.ports if port.direction == "output")

    @property
    def follows(self):
        return tuple(port.name for port in self.ports if port.follows)

    @property
    def levels(self):
        """Stated levels of reduced-swing pins, as (low volts, high offset from VDD)."""
        return {port.name: port.levels for port in self.ports if port.levels}

    @property
    def has_vref(self):
        return VREF in self.port_names

    @property
    def vrefs(self):
        return VREFS if self.has_vref else VREFS[:1]

    def settle(self, values):
        """values with every following pin set as the legal relation ties it to the others."""
        missing = [pin for pin in self.inputs if pin not in values and pin not in self.follows]
        if missing:
            raise DescriptionError(f"{self.name}: no value for {', '.join(missing)}")
        settled = dict(values)
        if self.follows:
            solved = dict(_settled(self, tuple(sorted(values.items()))))
            settled.update({pin: solved[pin] for pin in self.follows})
        return settled


@cache
def _settled(cell, items):
    values = dict(items)
    found = []
    for bits in itertools.product((0, 1), repeat=len(cell.follows)):
        trial = {**values, **dict(zip(cell.follows, bits))}
        if cell.legal(trial):
            found.append(trial)
    if len(found) != 1:
        shown = " ".join(f"{pin}={bit}" for pin, bit in items)
        raise DescriptionError(f"{cell.name}: the legal relation gives {len(found)} values of "
                               f"{', '.join(cell.follows)} at {shown}, not one")
    return tuple(found[0].items())


def high_offset(text, where):
    match = HIGH_LEVEL.match(text.strip()) if isinstance(text, str) else None
    if not match:
        raise DescriptionError(f"{where}: the high level {text!r} is not vdd, vdd - X or vdd + X")
    if match.group(1) is None:
        return 0.0
    return float(match.group(2)) * (-1 if match.group(1) == "-" else 1)


def _expression(text, where):
    try:
        return logic.parse(text)
    except logic.LogicError as error:
        raise DescriptionError(f"{where}: {error}") from None


def _table(data, key, where, required=True):
    value = data.get(key)
    if value is None and not required:
        return {}
    if not isinstance(value, dict):
        raise DescriptionError(f"{where}: no [{key}] table")
    return value


def _text(data, key, where):
    value = data.get(key)
    if not isinstance(value, str) or not value.strip():
        raise DescriptionError(f"{where}: {key} is {value!r}, not a text")
    return value


def _unknown(data, known, where):
    extra = sorted(set(data) - set(known))
    if extra:
        raise DescriptionError(f"{where}: unknown keys {', '.join(extra)}")


def _ports(entries, where):
    if not isinstance(entries, list) or not entries:
        raise DescriptionError(f"{where}: ports is not a list of ports")
    ports = []
    for entry in entries:
        if not isinstance(entry, dict):
            raise DescriptionError(f"{where}: port {entry!r} is not a table")
        _unknown(entry, ("name", "direction", "use", "levels", "follows", "ftl"), f"{where}: port {entry.get('name')}")
        name = _text(entry, "name", f"{where}: a port")
        here = f"{where}: port {name}"
        direction = entry.get("direction")
        if direction not in DIRECTIONS:
            raise DescriptionError(f"{here}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
        use = entry.get("use", "signal")
        if use not in USES:
            raise DescriptionError(f"{here}: use {use!r} is not one of {', '.join(USES)}")
        levels = entry.get("levels")
        if levels is not None:
            if not (isinstance(levels, list) and len(levels) == 2 and isinstance(levels[0], (int, float))
                    and not isinstance(levels[0], bool)):
                raise DescriptionError(f"{here}: levels is {levels!r}, not [low volts, high level]")
            levels = (float(levels[0]), high_offset(levels[1], here))
        flags = {}
        for flag in ("follows", "ftl"):
            value = entry.get(flag, False)
            if not isinstance(value, bool):
                raise DescriptionError(f"{here}: {flag} is {value!r}, not true or false")
            if value and direction != "input":
                raise DescriptionError(f"{here}: only an input can be {flag}")
            flags[flag] = value
        ports.append(Port(name, direction, use, levels, flags["follows"], flags["ftl"]))
    names = [port.name for port in ports]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DescriptionError(f"{where}: port {', '.join(repeated)} is listed twice")
    return tuple(ports)


def parse(name, text, folder):
    where = f"{folder / 'cell.toml'}"
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{where}: not TOML: {error}") from None
    _unknown(data, ("summary", "family", "circuit", "ports", "legal", "function", "ftl", "register", "kit"), where)
    family = data.get("family")
    if family not in FAMILIES:
        raise DescriptionError(f"{where}: family {family!r} is not one of {', '.join(FAMILIES)}")
    ports = _ports(data.get("ports"), where)
    names = [port.name for port in ports]
    inputs = [port.name for port in ports if port.direction == "input"]
    outputs = [port.name for port in ports if port.direction == "output"]

    def known(expression, allowed, here):
        strangers = [pin for pin in expression.names() if pin not in allowed]
        if strangers:
            raise DescriptionError(f"{here}: {', '.join(strangers)} is no input of the cell")
        return expression

    legal = None
    if "legal" in data:
        legal = known(_expression(data["legal"], f"{where}: legal"), inputs, f"{where}: legal")
    follows = [port.name for port in ports if port.follows]
    if follows and legal is None:
        raise DescriptionError(f"{where}: {', '.join(follows)} follows, and there is no legal relation")

    # function at each Vref value
    vrefs = VREFS if VREF in names else VREFS[:1]
    functions = {}
    table = _table(data, "function", where, required=family != "register")
    if family == "register" and table:
        raise DescriptionError(f"{where}: a register's function is its [register] table")
    if family != "register":
        _unknown(table, vrefs, f"{where}: [function]")
        for vref in vrefs:
            outputs_here = _table(table, vref, f"{where}: [function]")
            if sorted(outputs_here) != sorted(outputs):
                raise DescriptionError(f"{where}: [function.{vref}] gives {', '.join(outputs_here) or 'nothing'}, "
                                       f"the outputs are {', '.join(outputs)}")
            functions[vref] = {output: known(_expression(outputs_here[output], f"{where}: [function.{vref}] {output}"),
                                             inputs, f"{where}: [function.{vref}] {output}") for output in outputs}

    # the FTL gate's clocks, nodes and drive
    ftl = None
    if family == "ftl_hs":
        entry = _table(data, "ftl", where)
        _unknown(entry, ("clock", "complement", "nodes", "drive"), f"{where}: [ftl]")
        clock, complement = _text(entry, "clock", f"{where}: [ftl]"), _text(entry, "complement", f"{where}: [ftl]")
        for pin in (clock, complement):
            if pin not in inputs:
                raise DescriptionError(f"{where}: [ftl] clock {pin} is no input of the cell")
        if VREF not in names:
            raise DescriptionError(f"{where}: an FTL cell has a {VREF} port")
        if any(clock in function.names() for function in functions["half"].values()):
            raise DescriptionError(f"{where}: [function.half] reads {clock}, which holds no logic value in reset there")
        nodes = entry.get("nodes")
        if not isinstance(nodes, list) or not nodes or not all(isinstance(node, str) and node for node in nodes):
            raise DescriptionError(f"{where}: [ftl] nodes is {nodes!r}, not a list of node names")
        drive = _table(entry, "drive", f"{where}: [ftl]")
        free = [pin for pin in inputs if pin not in follows and pin not in (clock, complement)]
        if sorted(drive) != sorted(free):
            raise DescriptionError(f"{where}: [ftl] drive sets {', '.join(drive) or 'nothing'}, "
                                   f"the free inputs are {', '.join(free)}")
        drive = {pin: known(_expression(drive[pin], f"{where}: [ftl] drive {pin}"), PATTERN_NAMES,
                            f"{where}: [ftl] drive {pin}") for pin in free}
        ftl = Ftl(clock, complement, tuple(nodes), drive)
    elif "ftl" in data:
        raise DescriptionError(f"{where}: [ftl] belongs to an FTL cell")

    # register pins
    register = None
    if family == "register":
        entry = _table(data, "register", where)
        _unknown(entry, ("clock", "edge", "bits"), f"{where}: [register]")
        clock = _text(entry, "clock", f"{where}: [register]")
        if clock not in inputs:
            raise DescriptionError(f"{where}: [register] clock {clock} is no input of the cell")
        edge = entry.get("edge")
        if edge not in EDGES:
            raise DescriptionError(f"{where}: [register] edge {edge!r} is not one of {', '.join(EDGES)}")
        bits = []
        for bit in entry.get("bits") or []:
            if not isinstance(bit, dict) or sorted(bit) != ["data", "inverted", "output"]:
                raise DescriptionError(f"{where}: [register] bit {bit!r} is not data, output and inverted")
            if bit["data"] not in inputs or bit["output"] not in outputs or bit["inverted"] not in outputs:
                raise DescriptionError(f"{where}: [register] bit {bit} names a pin the cell lacks")
            bits.append(Bit(bit["data"], bit["output"], bit["inverted"]))
        if not bits:
            raise DescriptionError(f"{where}: [register] has no bits")
        named = sorted(pin for bit in bits for pin in (bit.output, bit.inverted))
        if named != sorted(outputs):
            raise DescriptionError(f"{where}: [register] bits name outputs {', '.join(named)}, "
                                   f"the cell has {', '.join(outputs)}")
        register = Register(clock, edge, tuple(bits))
    elif "register" in data:
        raise DescriptionError(f"{where}: [register] belongs to a register")

    # comparisons with the kit
    kit = _table(data, "kit", where, required=False)
    _unknown(kit, ("area", "delay"), f"{where}: [kit]")
    area = kit.get("area")
    if area is not None and (not isinstance(area, str) or not area):
        raise DescriptionError(f"{where}: [kit] area is {area!r}, not a text")
    arcs = []
    for arc in kit.get("delay", []):
        if not isinstance(arc, dict):
            raise DescriptionError(f"{where}: [kit] delay {arc!r} is not a table")
        _unknown(arc, ("from", "to", "kit", "inverted"), f"{where}: [kit] delay")
        if arc.get("from") not in inputs or arc.get("to") not in outputs:
            raise DescriptionError(f"{where}: [kit] delay {arc} is no arc from an input to an output of the cell")
        pair = arc.get("kit")
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(pin, str) and pin for pin in pair)):
            raise DescriptionError(f"{where}: [kit] delay kit is {pair!r}, not two pin names")
        arcs.append(KitArc(arc["from"], arc["to"], tuple(pair), bool(arc.get("inverted", False))))

    return Cell(name, folder, _text(data, "summary", where), family, _text(data, "circuit", where), ports, functions,
                legal, ftl, register, area, tuple(arcs), data)


@cache
def load(name, root=ROOT):
    folder = Path(root) / "cells" / name
    path = folder / "cell.toml"
    if not path.is_file():
        raise DescriptionError(f"{name}: no description at {path}")
    return parse(name, path.read_text(), folder)


@cache
def library(root=ROOT):
    """The cells of the library, in the order of the Makefile's CELLS lines."""
    path = Path(root) / "Makefile"
    if not path.is_file():
        raise DescriptionError(f"no Makefile at {path}")
    names = [match.group(1) for line in path.read_text().splitlines() if (match := LIBRARY_LINE.match(line))]
    if not names:
        raise DescriptionError(f"{path} has no CELLS += lines")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DescriptionError(f"{path} lists {', '.join(repeated)} twice")
    return tuple(load(name, Path(root)) for name in names)


def named(name, root=ROOT):
    """A cell of the library by name."""
    for cell in library(root):
        if cell.name == name:
            return cell
    raise DescriptionError(f"{name} is not a cell of the library")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isofeed.cell", description="List the library's cells.")
    parser.add_argument("--vref", choices=VREFS, help="only the cells characterised at this Vref value")
    args = parser.parse_args(argv)
    try:
        names = [cell.name for cell in library() if args.vref is None or args.vref in cell.vrefs]
    except DescriptionError as error:
        print(f"cell: {error}", file=sys.stderr)
        return 1
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
