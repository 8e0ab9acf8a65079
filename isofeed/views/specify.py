"""Port declarations of the Verilog models from the cell descriptions, and their specify blocks, with delays,
setups and holds taken from the Liberty files."""

import argparse
import re
import sys
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal, InvalidOperation
from pathlib import Path

from isofeed import cell as cells
from isofeed import committed
from isofeed.views import liberty

LIBRARIES = tuple(f"lib/isofeed_{corner}_vref0.lib" for corner in ("tt", "ss"))
# At Vref = VDD/2 the reset level is no logic value, so those libraries have no arcs from CLK and the
# FTL cells there take a second model, NAME_half.v, with the same body and their own specify block.
HALF_LIBRARIES = tuple(f"lib/isofeed_{corner}_vrefhalf.lib" for corner in ("tt", "ss"))
HALF_SUFFIX = "_half"
START = "// specify from Liberty"
END = "// end specify"
VREF_NOTE = (
    "  // The model does not read VREF, which carries the reset level of the FTL nodes. It is a port because",
    "  // the layout has one, and a block wired to the layout's pins must elaborate with this model.",
)
DECLARATION = re.compile(r"\s*(input|output|inout)\b")
MODULE = "isofeed.views.specify"
COMMAND = f"python3 -m {MODULE}"

TIME_NS = {"s": Decimal("1e9"), "ms": Decimal("1e6"), "us": Decimal("1e3"), "ns": Decimal(1),
           "ps": Decimal("1e-3"), "fs": Decimal("1e-6")}
DEFAULT_TIMESCALE = (Decimal(1), Decimal("1e-3"))
DELAYS = {"combinational": None, "rising_edge": "posedge", "falling_edge": "negedge"}
CHECKS = {"setup_rising": ("setup", "posedge"), "setup_falling": ("setup", "negedge"),
          "hold_rising": ("hold", "posedge"), "hold_falling": ("hold", "negedge")}
DELAY_TABLES = ("cell_rise", "cell_fall")
CHECK_TABLES = ("rise_constraint", "fall_constraint")


class SpecifyError(RuntimeError):
    pass


# arcs of one cell

@dataclass(frozen=True)
class Arc:
    pin: str
    related: str
    kind: str
    data: str = ""


def number(text, where):
    try:
        value = Decimal(text.strip())
    except InvalidOperation:
        raise SpecifyError(f"{where}: {text.strip()!r} is not a number") from None
    if not value.is_finite():
        raise SpecifyError(f"{where}: {text.strip()!r} is not a finite number")
    return value


def numbers(argument, where):
    return [number(part, where) for part in argument.split(",")]


def time_scale(library, path):
    unit = library.attributes.get("time_unit")
    found = re.fullmatch(r"\s*(1|10|100)\s*(ns|ps|us)\s*", unit) if isinstance(unit, str) else None
    if not found:
        raise SpecifyError(f"{path}: time_unit {unit!r} is not one of 1, 10 or 100 ps, ns or us")
    return int(found.group(1)) * TIME_NS[found.group(2)]


def single(group, name, where):
    """The arguments of the one complex attribute of a name in a group, None when it has none."""
    found = group.lists.get(name, [])
    if len(found) > 1:
        raise SpecifyError(f"{where}: {len(found)} {name} attributes")
    return found[0] if found else None


def table_range(library, table, where):
    where = f"{where} {table.kind}"
    rows = single(table, "values", where)
    if not rows:
        raise SpecifyError(f"{where}: no values")
    rows = [numbers(row, where) for row in rows]

    # shape against the index
    template = table.names[0] if table.names else "scalar"
    if template != "scalar":
        found = [group for group in library.children("lu_table_template") if group.names == (template,)]
        if not found:
            raise SpecifyError(f"{where}: no lu_table_template {template}")
        index = {}
        for key in ("index_1", "index_2"):
            own = single(table, key, where)
            index[key] = own if own is not None else single(found[0], key, f"{where} {template}")
        if not index["index_1"]:
            raise SpecifyError(f"{where}: no index_1")
        first = len(numbers(index["index_1"][0], where))
        if not index["index_2"]:
            fits = len(rows) == 1 and len(rows[0]) == first
        else:
            second = len(numbers(index["index_2"][0], where))
            fits = len(rows) == first and all(len(row) == second for row in rows)
        if not fits:
            raise SpecifyError(f"{where}: the values do not fit the index of {template}")

    values = [value for row in rows for value in row]
    return min(values), max(values)


def cell_arcs(library, path, cell):
    """Each arc of a cell with the range of each of its tables, in ns."""
    found = [group for group in library.children("cell") if group.names == (cell,)]
    if len(found) != 1:
        raise SpecifyError(f"{path}: no cell {cell}" if not found else f"{path}: cell {cell} appears {len(found)} times")
    group = found[0]
    for kind in ("bus", "bundle", "ff_bank", "latch", "latch_bank", "statetable"):
        if group.children(kind):
            raise SpecifyError(f"{path}: cell {cell} has a {kind} group, which is not read")
    scale = time_scale(library, path)
    pins = {name: pin for pin in group.children("pin") for name in pin.names}

    arcs = {}
    for name, pin in pins.items():
        for timing in pin.children("timing"):
            where = f"{path}:{timing.line}: cell {cell} pin {name} timing"
            related = timing.attributes.get("related_pin")
            if not isinstance(related, str) or not related.split():
                raise SpecifyError(f"{where}: no related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            if kind not in DELAYS and kind not in CHECKS:
                raise SpecifyError(f"{where}: timing_type {kind} has no specify form here")
            wanted = DELAY_TABLES if kind in DELAYS else CHECK_TABLES
            ranges = {}
            for table in timing.groups:
                if table.kind in wanted:
                    if table.kind in ranges:
                        raise SpecifyError(f"{where}: two {table.kind} tables")
                    low, high = table_range(library, table, where)
                    ranges[table.kind] = (low * scale, high * scale)
            if not ranges:
                raise SpecifyError(f"{where}: none of {', '.join(wanted)}")
            data = edge_data(group, pins, name, path) if DELAYS.get(kind) else ""
            for source in related.split():
                if source not in pins:
                    raise SpecifyError(f"{where}: related_pin {source} is no pin of the cell")
                arc = Arc(name, source, kind, data)
                if arc in arcs:
                    raise SpecifyError(f"{where}: a second {kind} arc from {source}")
                arcs[arc] = ranges
    return arcs


def edge_data(cell, pins, name, path):
    """The data pin and polarity of an edge arc's output, from the flip-flop that its function reads."""
    function = pins[name].attributes.get("function")
    if not isinstance(function, str):
        raise SpecifyError(f"{path}: cell {cell.names[0]} pin {name} has an edge arc and no function")
    state = function.replace(" ", "").strip("()")
    for ff in cell.children("ff"):
        next_state = ff.attributes.get("next_state", "").replace(" ", "").strip("()")
        if len(ff.names) != 2 or next_state not in pins:
            raise SpecifyError(f"{path}: cell {cell.names[0]} ff {', '.join(ff.names)} has no single next_state pin")
        true, inverted = ff.names
        if state == true:
            return f"+{next_state}"
        if state in (inverted, f"!{true}"):
            return f"-{next_state}"
    raise SpecifyError(f"{path}: cell {cell.names[0]} pin {name}: function {function!r} reads no ff state")


# value choice

def choose(ranges, step, label, floor=None):
    """The least multiple of step that lies within every (path, low, high) range, and at or above floor
    where one is given."""
    low = max(entry[1] for entry in ranges)
    high = min(entry[2] for entry in ranges)
    listed = "; ".join(f"{path} {low_ns} to {high_ns}" for path, low_ns, high_ns in ranges)
    if low > high:
        raise SpecifyError(f"{label}: the ranges do not overlap ({listed} ns)")
    if floor is not None and floor > high:
        raise SpecifyError(f"{label}: no value at or above {floor} ns lies within {listed} ns")
    low = low if floor is None else max(low, floor)
    value = (low / step).to_integral_value(rounding=ROUND_CEILING) * step
    if value > high:
        raise SpecifyError(f"{label}: the ranges overlap from {low} to {high} ns, with no multiple of {step} ns")
    return value if value else Decimal(0)


def merged(tables, kinds):
    """Rise and fall constraint tables are taken together as one range."""
    low = min(tables[kind][0] for kind in kinds if kind in tables)
    high = max(tables[kind][1] for kind in kinds if kind in tables)
    return low, high


# verilog model

def timescale(text, path):
    found = re.search(r"`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\b", text)
    if "`timescale" in text and not found:
        raise SpecifyError(f"{path}: unread `timescale")
    if not found:
        return None
    unit = int(found.group(1)) * TIME_NS[found.group(2)]
    precision = int(found.group(3)) * TIME_NS[found.group(4)]
    return unit, precision


def description(cell, models):
    folder = Path(models) / cell
    path = folder / "cell.toml"
    if not path.is_file():
        raise SpecifyError(f"{cell}: no description at {path}")
    return cells.parse(cell, path.read_text(), folder)


def declarations(described):
    """The module statement and port declarations of a model, with every signal port of the cell.
    Supply ports are left out, as the kit's models leave them out."""
    signals = [port for port in described.ports if port.use == "signal"]
    lines = [f"module {described.name} ({', '.join(port.name for port in signals)});"]
    for direction in cells.DIRECTIONS:
        names = [port.name for port in signals if port.direction == direction]
        if cells.VREF in names:
            lines += VREF_NOTE
        if names:
            lines.append(f"  {direction} {', '.join(names)};")
    return lines


def block(cell, arcs_by_path, step, unit):
    first = next(iter(arcs_by_path.values()))
    first_path = next(iter(arcs_by_path))
    for path, arcs in arcs_by_path.items():
        if set(arcs) != set(first):
            differ = sorted(f"{arc.related} -> {arc.pin} {arc.kind}" for arc in set(arcs) ^ set(first))
            raise SpecifyError(f"{cell}: {path} and {first_path} differ in arcs: {', '.join(differ)}")
        for arc in arcs:
            if set(arcs[arc]) != set(first[arc]):
                raise SpecifyError(f"{cell}: {path} and {first_path} differ in the tables of "
                                   f"{arc.related} -> {arc.pin} {arc.kind}")

    def shown(number):
        text = f"{number / unit:f}"
        return text.rstrip("0").rstrip(".") if "." in text else text

    def value(arc, kinds, label):
        ranges = [(path, *merged(arcs[arc], kinds)) for path, arcs in arcs_by_path.items()]
        return shown(choose(ranges, step, label))

    def corners(arc, kinds, label):
        """A delay of one library, or typical:typical:slow from the first and the last library, each
        within its own library's tables, since a delay at the typical corner and one at the slow corner
        need not share any value. A Liberty delay from 50% to 50% can be negative on a slow input, and
        a path delay cannot, so each is the least that is not negative."""
        paths = list(arcs_by_path)
        if len(paths) > 2:
            raise SpecifyError(f"{cell}: {len(paths)} libraries; a delay takes a typical and a slow one")
        found = [shown(choose([(path, *merged(arcs_by_path[path][arc], kinds))], step, label, floor=Decimal(0)))
                 for path in paths]
        return found[0] if len(found) == 1 else f"{found[0]}:{found[0]}:{found[1]}"

    paths, checks = [], []
    for arc in first:
        label = f"{cell}: {arc.related} -> {arc.pin} {arc.kind}"
        if arc.kind in CHECKS:
            check, edge = CHECKS[arc.kind]
            limit = value(arc, CHECK_TABLES, label)
            if check == "setup":
                checks.append(f"    $setup({arc.pin}, {edge} {arc.related}, {limit});")
            else:
                checks.append(f"    $hold({edge} {arc.related}, {arc.pin}, {limit});")
            continue

        # A delay arc with one table gets one value for both edges.
        tables = [kind for kind in DELAY_TABLES if kind in first[arc]]
        if tables == list(DELAY_TABLES):
            delay = f"({corners(arc, ('cell_rise',), label + ' rise')}, {corners(arc, ('cell_fall',), label + ' fall')})"
        else:
            delay = corners(arc, tuple(tables), f"{label} {tables[0]}")
            delay = f"({delay})" if ":" in delay else delay
        edge = DELAYS[arc.kind]
        if edge is None:
            paths.append(f"    ({arc.related} => {arc.pin}) = {delay};")
        elif arc.data.startswith("+"):
            paths.append(f"    ({edge} {arc.related} => ({arc.pin} +: {arc.data[1:]})) = {delay};")
        else:
            # Negative paths carry no polarity: Yosys 0.69 reads `-:` as an indexed part-select and stops.
            paths.append(f"    ({edge} {arc.related} => ({arc.pin} : {arc.data[1:]})) = {delay};")

    lines = [f"  {START}", f"  // written by {COMMAND} from {', '.join(str(path) for path in arcs_by_path)}", "  specify"]
    lines += paths
    if paths and checks:
        lines.append("")
    lines += checks
    lines += ["  endspecify", f"  {END}"]
    return lines


def code(line):
    return line.split("//")[0]


def statement_end(lines, index, path, cell):
    """The index after the line that ends the statement starting at lines[index]."""
    end = index
    while ";" not in code(lines[end]):
        end += 1
        if end == len(lines) or not lines[end].strip() or re.match(r"\s*endmodule\b", lines[end]):
            raise SpecifyError(f"{path}: the statement at line {index + 1} of module {cell} has no end before "
                               "a blank line")
    return end + 1


def with_declarations(old, path, cell, declared):
    """The model's lines with the module statement and the port declarations after it replaced by declared.
    The declarations run to the first blank line and may carry comments, which are replaced as well."""
    found = [index for index, line in enumerate(old) if re.match(rf"\s*module\s+{cell}\b", line)]
    if len(found) != 1:
        raise SpecifyError(f"{path}: no single module {cell}")
    start = found[0]
    end = statement_end(old, start, path, cell)
    if not re.fullmatch(rf"\s*module\s+{cell}\s*\([\w\s,]*\)\s*;\s*", " ".join(code(line) for line in old[start:end])):
        raise SpecifyError(f"{path}: the module statement of {cell} is not a list of port names")
    while end < len(old) and old[end].strip():
        if DECLARATION.match(old[end]):
            end = statement_end(old, end, path, cell)
        elif old[end].strip().startswith("//"):
            end += 1
        else:
            raise SpecifyError(f"{path}: line {end + 1} is no port declaration, and the declarations after the "
                               f"module statement of {cell} end at a blank line")

    stray = [index for index, line in enumerate(old) if index >= end and DECLARATION.match(line)]
    if stray:
        raise SpecifyError(f"{path}: line {stray[0] + 1} declares a port away from the module statement of {cell}")
    return old[:start] + declared + old[end:]


def rewrite(text, path, cell, declared, lines):
    """The model with its declarations replaced by declared and its marked block by lines, or lines put before
    endmodule when unmarked."""
    old = with_declarations(text.splitlines(), path, cell, declared)
    starts = [index for index, line in enumerate(old) if line.strip() == START]
    ends = [index for index, line in enumerate(old) if line.strip() == END]
    header = [index for index, line in enumerate(old) if re.match(rf"\s*module\s+{cell}\b", line)]
    if len(header) != 1:
        raise SpecifyError(f"{path}: no single module {cell}")
    closing = [index for index, line in enumerate(old) if index > header[0] and re.match(r"\s*endmodule\b", line)]
    if not closing:
        raise SpecifyError(f"{path}: module {cell} has no endmodule")
    closing = closing[0]

    if not starts and not ends:
        spacer = [""] if old[closing - 1].strip() else []
        new = old[:closing] + spacer + lines + old[closing:]
    elif len(starts) == 1 and len(ends) == 1 and header[0] < starts[0] < ends[0] < closing:
        new = old[:starts[0]] + lines + old[ends[0] + 1:]
    else:
        raise SpecifyError(f"{path}: the lines {START!r} and {END!r} are not one pair inside module {cell}")

    outside = old[:starts[0]] + old[ends[0] + 1:] if starts else old
    if any(re.search(r"\b(end)?specify\b", line.split("//")[0]) for line in outside):
        raise SpecifyError(f"{path}: a specify block outside the lines {START!r} and {END!r}")
    return "\n".join(new) + "\n"


def holds(library, described):
    """Libraries at Vref = VDD/2 hold only the cells with a Vref pin."""
    return not Path(library).stem.endswith("_vrefhalf") or described.has_vref


def model(described, libraries, models, read, suffix=""):
    cell = described.name
    path = Path(models) / cell / f"{cell}{suffix}.v"
    source = path if path.is_file() else Path(models) / cell / f"{cell}.v"
    if not source.is_file():
        raise SpecifyError(f"{cell}: no model at {source}")
    text = source.read_text()
    chosen = [library for library in libraries if holds(library, described)]
    if not chosen:
        raise SpecifyError(f"{cell}: none of the Liberty files holds it")

    arcs_by_path = {}
    for library in chosen:
        try:
            arcs_by_path[library] = cell_arcs(read(library), library, cell)
        except (SpecifyError, liberty.LibertyReadError) as error:
            raise SpecifyError(f"{cell}: {error}") from None
    ports = [port.name for port in described.ports if port.use == "signal"]
    for arc in next(iter(arcs_by_path.values())):
        for pin in (arc.pin, arc.related, arc.data[1:]):
            if pin and pin not in ports:
                raise SpecifyError(f"{cell}: {pin} of the Liberty arcs is no port of {described.folder / 'cell.toml'}")

    scale = timescale(text, path)
    note = None
    if scale is None:
        note = f"{path} has no `timescale; its delays are written in ns to 1 ps"
        scale = DEFAULT_TIMESCALE
    unit, precision = scale
    return path, rewrite(text, source, cell, declarations(described), block(cell, arcs_by_path, precision, unit)), note


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the port declarations of the Verilog models "
                                     "from the cell descriptions and their specify blocks from Liberty.")
    parser.add_argument("--cells", nargs="+", help="default the cells of the library")
    parser.add_argument("--liberty", nargs="+", default=list(LIBRARIES),
                        help="libraries at Vref = 0, for NAME.v, the typical corner first and the slow one last")
    parser.add_argument("--half-liberty", nargs="*", default=list(HALF_LIBRARIES),
                        help="libraries at Vref = VDD/2, for the FTL cells' NAME_half.v, in the same order; none given writes none")
    parser.add_argument("--models", default="cells", help="folder of the cells' NAME/cell.toml and NAME/NAME.v")
    parser.add_argument("--check", action="store_true", help="write nothing; fail when a model differs")
    args = parser.parse_args(argv)

    libraries = {}

    def read(library):
        if library not in libraries:
            libraries[library] = liberty.read_library(library)
        return libraries[library]

    try:
        names = args.cells or [cell.name for cell in cells.library()]
        described = [description(cell, args.models) for cell in names]
        written = [model(cell, args.liberty, args.models, read) for cell in described]
        if args.half_liberty:
            written += [model(cell, args.half_liberty, args.models, read, HALF_SUFFIX)
                        for cell in described if cell.has_vref]
    except (SpecifyError, cells.DescriptionError) as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1

    codes = []
    for path, new, note in written:
        if note:
            print(f"specify: note: {note}", file=sys.stderr)
        codes.append(committed.check_or_write("specify", MODULE, path, new, args.check))
    return max(codes, default=0)


if __name__ == "__main__":
    sys.exit(main())
