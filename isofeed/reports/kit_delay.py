"""Delay of the Isofeed cells beside the kit's full adder at the typical corner, written to doc/kit_delay.md."""

import argparse
import math
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from isofeed import cell as cells
from isofeed import committed
from isofeed.cell import ROOT
from isofeed.reports import kit_area
from isofeed.reports.kit_area import KitAreaError
from isofeed.views.liberty import LibertyReadError, read_library

PROJECT_LIBERTY = ROOT / "lib" / "isofeed_tt_vref0.lib"
BUILD = ROOT / "build" / "kit_delay"
REPORT = ROOT / "doc" / "kit_delay.md"
NETLIST = "full_adder.v"
STA_SCRIPT = "full_adder.tcl"
STA_FLAGS = ("-no_init", "-no_splash", "-exit")
WRITE_NETLIST = "write_verilog -noattr {netlist}"

SLEW = 0.1
LOAD = 0.008
# outputs of the kit's full adder
KIT_OUTPUTS = {"S": "sum", "CO": "carry"}
LOADED = tuple(KIT_OUTPUTS)
EDGES = ("rise", "fall")
EDGE_MARKS = {"rise": "^", "fall": "v"}
DIGITS = 4
TIME_UNIT = "1ns"
LOAD_UNIT = ("1", "pf")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")

# The A to S path has no Isofeed arc beside it and is listed for reference.
REFERENCE_PATH = ("A", "S")
MARKER = "kit_delay path"


class KitDelayError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    cell: str
    related: str
    pin: str
    kit: tuple
    inverted: bool = False


def compared_arcs():
    """The arcs that the cells' descriptions set beside a path of the kit's full adder, in library order."""
    found = [Arc(cell.name, arc.related, arc.pin, arc.kit, arc.inverted)
             for cell in cells.library() for arc in cell.kit_delay]
    if not found:
        raise KitDelayError("no cell of the library has a kit delay arc")
    for arc in found:
        if arc.kit[1] not in KIT_OUTPUTS:
            raise KitDelayError(f"{arc.cell}: kit delay path {arc.kit[0]} to {arc.kit[1]} ends at no output of the "
                                f"kit's full adder, {', '.join(KIT_OUTPUTS)}")
    return tuple(found)


def kit_paths(arcs):
    """The kit paths that the arcs stand beside, then the reference path."""
    paths = []
    for arc in arcs:
        if arc.kit not in paths:
            paths.append(arc.kit)
    return tuple(paths) + ((REFERENCE_PATH,) if REFERENCE_PATH not in paths else ())


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise KitDelayError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise KitDelayError(f"{where}: {text!r} is not a finite number")
    return value


def numbers(text, where):
    return [number(part, where) for part in text.split(",")]


def one(groups, kind, name, where):
    found = [group for group in groups if group.kind == kind and group.names == (name,)]
    if len(found) != 1:
        raise KitDelayError(f"{where} has {len(found)} {kind} groups named {name}, needs one")
    return found[0]


def check_units(library, path):
    time = library.attributes.get("time_unit")
    if time != TIME_UNIT:
        raise KitDelayError(f"{path}: time_unit is {time!r}, not {TIME_UNIT!r}")
    load = library.lists.get("capacitive_load_unit")
    if not load or len(load) != 1 or tuple(part.strip().lower() for part in load[0]) != LOAD_UNIT:
        raise KitDelayError(f"{path}: capacitive_load_unit is {load}, not (1, pf)")


def thresholds(library, path):
    values = {}
    for name in THRESHOLDS:
        if name not in library.attributes:
            raise KitDelayError(f"{path}: no {name}")
        value = number(library.attributes[name], f"{path}: {name}")
        if not 0 < value < 100:
            raise KitDelayError(f"{path}: {name} is {value:g}, not between 0 and 100")
        values[name] = value
    return values


def timing_groups(library, cell, pin, related, path):
    cell_group = one(library.groups, "cell", cell, str(path))
    pin_group = one(cell_group.groups, "pin", pin, f"{path}: cell {cell}")
    return [group for group in pin_group.groups
            if group.kind == "timing" and group.attributes.get("related_pin") == related]


def timing_group(library, cell, pin, related, path):
    found = timing_groups(library, cell, pin, related, path)
    if len(found) != 1:
        raise KitDelayError(f"{path}: cell {cell} has {len(found)} timing arcs from {related} to {pin}, needs one")
    return found[0]


def axes(library, table, where):
    """The two indexes of a table, its own or its template's, slew first."""
    if len(table.names) != 1:
        raise KitDelayError(f"{where} names no template")
    template = one(library.groups, "lu_table_template", table.names[0], where)
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
        raise KitDelayError(f"{where}: template {table.names[0]} has variables {variables}, "
                            f"not ({SLEW_VARIABLE}, {LOAD_VARIABLE})")
    indexes = []
    for name in ("index_1", "index_2"):
        entries = table.lists.get(name) or template.lists.get(name)
        if not entries or len(entries) != 1 or len(entries[0]) != 1:
            raise KitDelayError(f"{where} has no single {name}")
        indexes.append(numbers(entries[0][0], f"{where} {name}"))
    return indexes


def position(index, value, name, where):
    found = [place for place, entry in enumerate(index) if math.isclose(entry, value, rel_tol=1e-6)]
    if len(found) != 1:
        raise KitDelayError(f"{where}: {name} ({', '.join(f'{entry:g}' for entry in index)}) does not hold {value:g}")
    return found[0]


def table_point(library, timing, kind, where, slew=SLEW, load=LOAD):
    tables = [group for group in timing.groups if group.kind == kind]
    where = f"{where} {kind}"
    if len(tables) != 1:
        raise KitDelayError(f"{where}: {len(tables)} tables, needs one")
    table = tables[0]
    slews, loads = axes(library, table, where)
    rows = table.lists.get("values")
    if not rows or len(rows) != 1:
        raise KitDelayError(f"{where} has no single values list")
    values = [numbers(row, f"{where} values") for row in rows[0]]
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise KitDelayError(f"{where}: values are not {len(slews)} by {len(loads)}")
    return values[position(slews, slew, "index_1", where)][position(loads, load, "index_2", where)]


def arc_delays(library, arc, path):
    timing = timing_group(library, arc.cell, arc.pin, arc.related, path)
    where = f"{path}: {arc.cell} {arc.related} to {arc.pin}"
    return {edge: table_point(library, timing, f"cell_{edge}", where) for edge in EDGES}


def check_thresholds(project, kit, project_path, kit_path):
    """The report compares delays only when both libraries measure them at the same points."""
    differing = [f"{name} is {project[name]:g} in the project's and {kit[name]:g} in the kit's"
                 for name in THRESHOLDS if project[name] != kit[name]]
    if differing:
        raise KitDelayError(f"the project's {shown(project_path)} and the kit's {shown(kit_path)} measure at "
                            f"different points: {', '.join(differing)}")


# yosys mapping
def yosys_command(liberty, netlist):
    argv = kit_area.yosys_command(liberty)
    return argv[:-1] + [f"{argv[-1]}; {WRITE_NETLIST.format(netlist=netlist)}"]


def command_text(argv):
    return " ".join(argv[:-1]) + f' "{argv[-1]}"'


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def tool_environment():
    # scratch folder for yosys-abc
    return {**os.environ, "TMPDIR": os.environ.get("TMPDIR") or tempfile.gettempdir()}


def tool_version(argv, pattern, env):
    if shutil.which(argv[0]) is None:
        raise KitDelayError(f"{argv[0]} is not on PATH")
    done = kit_area.run(argv, env)
    found = re.match(pattern, done.stdout.strip())
    if done.returncode != 0 or not found:
        raise KitDelayError(f"{' '.join(argv)} ended with exit {done.returncode} and {done.stdout.strip()[:80]!r}")
    return found.group(0)


def failed(tool, done):
    tail = "\n".join((done.stderr.strip() or done.stdout.strip()).splitlines()[-5:])
    return KitDelayError(f"{tool} ended with exit {done.returncode}:\n{tail}")


def map_adder(liberty, build, env):
    """Maps the full adder onto the kit and writes its netlist; gives the Yosys version and mapped cells."""
    if not liberty.is_file():
        raise KitDelayError(f"no Liberty file at {liberty}")
    version = tool_version(["yosys", "-V"], kit_area.VERSION.pattern, env)
    build.mkdir(parents=True, exist_ok=True)
    netlist = build / NETLIST
    netlist.unlink(missing_ok=True)

    done = kit_area.run(yosys_command(liberty, shown(netlist)), env)
    if done.returncode != 0:
        raise failed("yosys", done)
    stat = kit_area.parse_stat(done.stdout)
    if not netlist.is_file():
        raise KitDelayError(f"yosys ended without writing {netlist}")
    return version, stat.cells


# sta run
def sta_script(netlist, paths):
    lines = [
        f'read_liberty "$env(PDK_ROOT)/{kit_area.LIBERTY}"',
        f"read_verilog {shown(netlist)}",
        f"link_design {kit_area.TOP}",
        f"set_input_transition {SLEW:g} [all_inputs]",
        f"set_load {LOAD:g} [get_ports {{{' '.join(LOADED)}}}]",
        # No clock constrains these paths, and sta reports unconstrained paths only with this variable set.
        "set sta_report_unconstrained_paths 1",
    ]
    for start, end in paths:
        for edge in EDGES:
            lines += [f'puts "{MARKER} {start} {end} {edge}"',
                      f"report_checks -path_delay max -from [get_ports {start}] -{edge}_to [get_ports {end}] "
                      f"-fields {{slew cap input_pins}} -digits {DIGITS}"]
    return "\n".join(lines) + "\n"


def sta_command(script):
    return ["sta", *STA_FLAGS, shown(script)]


def run_sta(build, env, paths):
    version = tool_version(["sta", "-version"], r"[0-9]+\.[0-9]+\.[0-9]+\S*", env)
    script = build / STA_SCRIPT
    script.write_text(sta_script(build / NETLIST, paths))
    done = kit_area.run(sta_command(script), env)
    if done.returncode != 0 or done.stderr.strip():
        raise failed("sta", done)
    return version, done.stdout


# sta report parsing
@dataclass(frozen=True)
class KitPath:
    start: str
    end: str
    edge: str
    delay: float
    slew: float
    cells: tuple


NUMBER = r"-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
SECTION = re.compile(rf"^{MARKER} (\S+) (\S+) (rise|fall)$")
STARTPOINT = re.compile(r"^Startpoint: (\S+) \((.+)\)$")
ENDPOINT = re.compile(r"^Endpoint: (\S+) \((.+)\)$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
PATH_LINE = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([\^v])\s+(\S.*)$")
PORT = re.compile(r"^(\S+) \((in|out)\)$")
PIN = re.compile(r"^(\S+)/(\S+) \((\S+)\)$")
OTHER_LINES = (re.compile(r"^Path Group: \S+$"), re.compile(r"^Cap\s+Slew\s+Delay\s+Time\s+Description$"),
               re.compile(r"^-+$"), re.compile(r"^\(Path is unconstrained\)$"))
NO_PATHS = "No paths found."


def parse_path(lines, start, end, edge):
    name = f"{start} to {end}, {edge}"
    points, arrivals, starts, ends, types = [], [], [], [], []
    for line in lines:
        text = line.strip()
        if not text:
            continue
        if text == NO_PATHS:
            raise KitDelayError(f"sta found no path from {start} to {end} with a {edge} at {end}")
        for pattern, found in ((STARTPOINT, starts), (ENDPOINT, ends), (PATH_TYPE, types), (ARRIVAL, arrivals)):
            match = pattern.match(line if pattern is ARRIVAL else text)
            if match:
                found.append(match)
                break
        else:
            match = PATH_LINE.match(line)
            if match and not arrivals:
                points.append(match)
            elif not any(pattern.match(text) for pattern in OTHER_LINES):
                raise KitDelayError(f"{name}: cannot read sta line {text!r}")

    if len(arrivals) != 1:
        raise KitDelayError(f"{name}: sta report has {len(arrivals)} data arrival time lines, needs one")
    if [match.group(1) for match in starts] != [start] or [match.group(1) for match in ends] != [end]:
        raise KitDelayError(f"{name}: sta report runs from {[m.group(1) for m in starts]} to {[m.group(1) for m in ends]}")
    if [match.group(1) for match in types] != ["max"]:
        raise KitDelayError(f"{name}: sta report is not one max path")
    if not points:
        raise KitDelayError(f"{name}: sta report has no path lines")

    # path points
    instances = {}
    ports = []
    for point in points:
        description = point.group(3)
        if description == "input external delay":
            continue
        port, pin = PORT.match(description), PIN.match(description)
        if port:
            ports.append((port.group(1), port.group(2)))
        elif pin:
            instances.setdefault(pin.group(1), pin.group(3))
        else:
            raise KitDelayError(f"{name}: cannot read sta path point {description!r}")
    if (start, "in") not in ports:
        raise KitDelayError(f"{name}: sta path does not pass input {start}")

    # endpoint
    last = points[-1]
    values = [number(value, name) for value in last.group(1).split()]
    if PORT.match(last.group(3)) is None or PORT.match(last.group(3)).groups() != (end, "out") or len(values) != 3:
        raise KitDelayError(f"{name}: sta path ends at {last.group(0).strip()!r}, not at output {end} with its slew")
    if last.group(2) != EDGE_MARKS[edge]:
        raise KitDelayError(f"{name}: sta path ends on a {last.group(2)} edge at {end}")
    slew, arrival = values[0], number(arrivals[0].group(1), name)
    if not math.isclose(values[2], arrival, abs_tol=1e-9):
        raise KitDelayError(f"{name}: sta path ends at {values[2]:g} ns but its data arrival time is {arrival:g} ns")
    if not (arrival > 0 and slew > 0):
        raise KitDelayError(f"{name}: sta gives a delay of {arrival:g} ns and a slew of {slew:g} ns")
    return KitPath(start, end, edge, arrival, slew, tuple(instances.values()))


def parse_report(text, paths):
    sections = {}
    current = None
    for line in text.splitlines():
        found = SECTION.match(line.strip())
        if found:
            current = found.groups()
            if current in sections:
                raise KitDelayError(f"sta output has path {' '.join(current)} twice")
            sections[current] = []
        elif current is None:
            if line.strip():
                raise KitDelayError(f"cannot read sta line {line.strip()!r}")
        else:
            sections[current].append(line)

    wanted = [(start, end, edge) for start, end in paths for edge in EDGES]
    for key in sections:
        if key not in wanted:
            raise KitDelayError(f"sta output has an unasked-for path {' '.join(key)}")
    paths = {}
    for key in wanted:
        if key not in sections:
            raise KitDelayError(f"sta output has no report for {key[0]} to {key[1]}, {key[2]}")
        paths[key] = parse_path(sections[key], *key)
    return paths


# report
def ns(value):
    return f"{value:.3f}"


def percent(value):
    return f"{value:g}%"


def slew_span(values, edge):
    return (f"{percent(values[f'slew_lower_threshold_pct_{edge}'])} to "
            f"{percent(values[f'slew_upper_threshold_pct_{edge}'])}")


def threshold_row(name, values):
    return (f"| {name} | {percent(values['input_threshold_pct_rise'])}, {percent(values['input_threshold_pct_fall'])} | "
            f"{percent(values['output_threshold_pct_rise'])} | {percent(values['output_threshold_pct_fall'])} | "
            f"{slew_span(values, 'rise')} | {slew_span(values, 'fall')} |")


def of_edges(rise, fall, noun):
    """Where on the edge a threshold lies, once when the rising and falling edges share it."""
    if rise == fall:
        return f"{rise} of the {noun}"
    return f"{rise} of a rising {noun} and {fall} of a falling one"


def swing_text(volts):
    low, high = volts
    offset = "VDD" if high == 0 else f"VDD {'-' if high < 0 else '+'} {abs(high):g} V"
    return f"{low:g} V to {offset}"


def swings(arcs):
    """Pins of the compared arcs that their cells' descriptions give a reduced swing."""
    found = []
    for arc in arcs:
        levels = cells.named(arc.cell).levels
        for pin in (arc.related, arc.pin):
            if pin in levels and (arc.cell, pin, levels[pin]) not in found:
                found.append((arc.cell, pin, levels[pin]))
    return found


@dataclass
class Figures:
    arcs: tuple
    paths: tuple
    project: dict
    kit: dict
    project_thresholds: dict
    kit_thresholds: dict
    cells: dict
    yosys: str
    sta: str
    script: str
    yosys_argv: list
    sta_argv: list
    project_path: str


def report(figures):
    project, kit = figures.project_thresholds, figures.kit_thresholds
    inputs = of_edges(percent(project["input_threshold_pct_rise"]), percent(project["input_threshold_pct_fall"]),
                      "input")
    outputs = of_edges(percent(project["output_threshold_pct_rise"]), percent(project["output_threshold_pct_fall"]),
                       "output")
    slews = of_edges(slew_span(project, "rise"), slew_span(project, "fall"), "edge")
    lines = [
        "# Kit delay comparison",
        "",
        "This file is written by `python3 -m isofeed.reports.kit_delay` (`make compare-delay`). Rebuild it rather than edit it.",
        "",
        "## Delays",
        "",
        f"Each Isofeed arc is read from `{figures.project_path}` at an input slew of {SLEW:g} ns and a load of "
        f"{LOAD:g} pF, entries that its tables hold, so no Isofeed figure is interpolated. Each kit path is the "
        "worst path that OpenSTA finds through the kit's full adder, mapped by Yosys from "
        f"`flow/compare/full_adder.v`, with a {SLEW:g} ns transition on every input and {LOAD:g} pF on "
        f"{' and '.join(LOADED)}. Rise and fall name the output's edge.",
        "",
        "The kit's output slew is the slew that OpenSTA carries at the output port. It is the worst over every arc "
        "into the cell that drives the port, so on a path from CI it can come from another input of that cell.",
        "",
        "| Isofeed arc | rise (ns) | fall (ns) | kit path | kit rise (ns) | kit fall (ns) | "
        "kit output slew, rise (ns) | kit output slew, fall (ns) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for arc in figures.arcs:
        delays = figures.project[arc]
        rise, fall = (figures.kit[(*arc.kit, edge)] for edge in EDGES)
        lines.append(f"| `{arc.cell}` {arc.related} to {arc.pin} | {ns(delays['rise'])} | {ns(delays['fall'])} | "
                     f"{arc.kit[0]} to {arc.kit[1]} | {ns(rise.delay)} | {ns(fall.delay)} | "
                     f"{ns(rise.slew)} | {ns(fall.slew)} |")
    lines.append("")
    inverted = [f"`{arc.pin}` of `{arc.cell}` is the complement of the {KIT_OUTPUTS[arc.kit[1]]}, so its rising edge "
                f"is the same logic event as a falling edge on the kit's {arc.kit[1]}."
                for arc in figures.arcs if arc.inverted]
    if inverted:
        lines += [" ".join(inverted), ""]
    lines += [
        "## Thresholds",
        "",
        "| library | input, rise and fall | output, rise | output, fall | slew, rise | slew, fall |",
        "|---|---|---|---|---|---|",
        threshold_row(f"`{figures.project_path}`", project),
        threshold_row(f"kit, `{Path(kit_area.LIBERTY).name}`", kit),
        "",
        "The project's library and the kit's state the same thresholds, so both sides of the delay table are "
        f"measured alike. Each delay runs from {inputs} to {outputs}, and each slew from {slews}.",
        "",
    ]
    reduced = swings(figures.arcs)
    if reduced:
        lines += [
            "Some of the Isofeed pins have a reduced swing, which the cells' descriptions (`cells/NAME/cell.toml`) "
            "state. Such an input is driven across its stated swing, and such an output must pass it, with its "
            "thresholds taken between the levels that its edge starts and ends at, as sign-off's `arcs` take them. "
            "The kit's pins swing from rail to rail.",
            "",
            "| cell | pin | stated swing |",
            "|---|---|---|",
            *(f"| `{cell}` | `{pin}` | {swing_text(volts)} |" for cell, pin, volts in reduced),
            "",
        ]

    lines += [
        "## Kit paths",
        "",
        "| kit path | output edge | cells on the path | delay (ns) | output slew (ns) |",
        "|---|---|---|---|---|",
    ]
    for start, end in figures.paths:
        for edge in EDGES:
            path = figures.kit[(start, end, edge)]
            lines.append(f"| {start} to {end} | {edge} | {', '.join(path.cells)} | {ns(path.delay)} | {ns(path.slew)} |")
    held = f"The mapped adder holds {kit_area.cell_list(figures.cells)}."
    if all(arc.kit != REFERENCE_PATH for arc in figures.arcs):
        held += (f" No Isofeed arc above stands beside the {REFERENCE_PATH[0]} to {REFERENCE_PATH[1]} path, "
                 "which is listed for reference.")
    lines += [
        "",
        held,
        "",
        "## Run",
        "",
        f"The figures come from {figures.yosys} and OpenSTA {figures.sta}, run from the top of the repository by "
        "`python3 -m isofeed.reports.kit_delay`. Yosys maps the adder and writes its netlist:",
        "",
        "```sh",
        f"LIB=$PDK_ROOT/{kit_area.LIBERTY}",
        command_text(figures.yosys_argv),
        "```",
        "",
        f"OpenSTA then runs `{' '.join(figures.sta_argv)}` on the script that the command writes:",
        "",
        "```tcl",
        figures.script.rstrip("\n"),
        "```",
        "",
        f"The Isofeed delays are the `cell_rise` and `cell_fall` entries at index_1 = {SLEW:g} ns and index_2 = "
        f"{LOAD:g} pF in `{figures.project_path}`, and the thresholds are read from that file and from "
        f"`$PDK_ROOT/{kit_area.LIBERTY}`.",
    ]
    return "\n".join(lines) + "\n"


def gather(project_path, root, build):
    arcs = compared_arcs()
    paths = kit_paths(arcs)
    kit_liberty = root / kit_area.LIBERTY
    project_library = read_library(project_path)
    check_units(project_library, project_path)
    project = {arc: arc_delays(project_library, arc, project_path) for arc in arcs}
    kit_library = read_library(kit_liberty)
    check_units(kit_library, kit_liberty)
    project_thresholds = thresholds(project_library, project_path)
    kit_thresholds = thresholds(kit_library, kit_liberty)
    check_thresholds(project_thresholds, kit_thresholds, project_path, kit_liberty)

    env = tool_environment()
    netlist = build / NETLIST
    yosys_version, mapped = map_adder(kit_liberty, build, env)
    sta_version, text = run_sta(build, env, paths)
    return Figures(arcs, paths, project, parse_report(text, paths), project_thresholds, kit_thresholds, mapped,
                   yosys_version, sta_version, sta_script(netlist, paths), yosys_command("$LIB", shown(netlist)),
                   sta_command(build / STA_SCRIPT), shown(project_path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isofeed.reports.kit_delay",
                                     description="Compare the Isofeed cells' delays with the kit's full adder.")
    parser.add_argument("--check", action="store_true", help="exit 1 when the report differs from what would be written")
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--liberty", default=str(PROJECT_LIBERTY), help="the project's typical Liberty file")
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        figures = gather(Path(args.liberty), kit_area.pdk_root(), BUILD)
        text = report(figures)
    except (KitDelayError, KitAreaError, LibertyReadError, cells.DescriptionError) as error:
        print(f"kit_delay: {error}", file=sys.stderr)
        return 1

    return committed.check_or_write("kit_delay", "isofeed.reports.kit_delay", out, text, args.check)


if __name__ == "__main__":
    sys.exit(main())
