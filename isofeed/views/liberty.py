"""Writes a Liberty library for one corner and Vref value from the characteriser's results."""

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from isofeed import cell as cells
from isofeed.timing import ngspice, register
from isofeed.views import lef

LEAKAGE_SCALE = 1e12
ENERGY_SCALE = 1e12
TIME_SCALE = 1e9
CAPACITANCE_SCALE = 1e12


COMMAND = "isofeed.views.liberty"


class LibertyError(RuntimeError):
    pass


def library_name(corner, vref):
    return f"isofeed_{corner}_vref{'0' if vref == 'zero' else 'half'}"


def cell_area(cell, lef_dir="lef"):
    path = Path(lef_dir) / f"{cell}.lef"
    if not path.is_file():
        raise LibertyError(f"{cell}: no LEF at {path}")
    try:
        width, height = lef.size_of(lef.read_sizes(path), cell, path)
    except lef.LefReadError as error:
        raise LibertyError(str(error)) from None
    return width * height


def numbers(values, scale):
    return ", ".join(f"{value * scale:.6g}" for value in values)


def table(group, template, values, scale, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}  "{numbers(row, scale)}"' for row in values)
    return f"{pad}{group} ({template}) {{\n{pad}  values ( \\\n{rows} \\\n{pad}  );\n{pad}}}\n"


def register_text(result, area, description):
    lines = [f"  cell ({result['cell']}) {{", f"    area : {area:.4f};"]
    leakage = result["leakage"]
    lines.append(f"    cell_leakage_power : {sum(leakage.values()) / len(leakage) * LEAKAGE_SCALE:.6g};")
    for when, value in sorted(leakage.items()):
        lines += ["    leakage_power () {", f"      value : {value * LEAKAGE_SCALE:.6g};", f'      when : "{when}";', "    }"]
    clock = description.register.clock
    clocked_on = clock if description.register.edge == "rise" else f"!{clock}"
    captures = "rising" if description.register.edge == "rise" else "falling"
    for bit in description.register.bits:
        lines += [f"    ff (I{bit.output}, I{bit.inverted}) {{", f'      clocked_on : "{clocked_on}";',
                  f'      next_state : "{bit.data}";', "    }"]
    lines += [f"    pin ({clock}) {{", "      direction : input;", "      clock : true;",
              f"      capacitance : {result['capacitance'][clock] * CAPACITANCE_SCALE:.6g};", "    }"]
    # Every bit is drawn alike, so each takes the limits found on the first.
    limits = result["constraints"]
    for bit in description.register.bits:
        lines += [f"    pin ({bit.data}) {{", "      direction : input;",
                  f"      capacitance : {result['capacitance'][bit.data] * CAPACITANCE_SCALE:.6g};"]
        for kind in ("setup", "hold"):
            lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {kind}_{captures};"]
            text = "".join(table(f"{edge}_constraint", "constraint_2x2", limits[kind][edge], TIME_SCALE, 8) for edge in ("rise", "fall"))
            lines += [text.rstrip("\n"), "      }"]
        lines.append("    }")
    for output in result["outputs"]:
        arc = result["timing"][f"{clock}>{output}"]
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{result["functions"][output]}";',
                  f"      max_capacitance : {max(result['loads']) * CAPACITANCE_SCALE:.6g};",
                  "      timing () {", f'        related_pin : "{clock}";', "        timing_sense : non_unate;",
                  f"        timing_type : {captures}_edge;"]
        text = ""
        for edge in ("rise", "fall"):
            text += table(f"cell_{edge}", "delay_3x3", arc[f"{edge}_delay"], TIME_SCALE, 8)
            text += table(f"{edge}_transition", "delay_3x3", arc[f"{edge}_slew"], TIME_SCALE, 8)
        lines += [text.rstrip("\n"), "      }", "      internal_power () {", f'        related_pin : "{clock}";']
        text = "".join(table(f"{edge}_power", "energy_3x3", arc[f"{edge}_energy"], ENERGY_SCALE, 8) for edge in ("rise", "fall"))
        lines += [text.rstrip("\n"), "      }", "    }"]
    lines.append("  }")
    return "\n".join(lines) + "\n"


def cell_text(result, area):
    lines = [f"  cell ({result['cell']}) {{", f"    area : {area:.4f};"]
    leakage = result["leakage"]
    lines.append(f"    cell_leakage_power : {sum(leakage.values()) / len(leakage) * LEAKAGE_SCALE:.6g};")
    for when, value in sorted(leakage.items()):
        lines += ["    leakage_power () {", f"      value : {value * LEAKAGE_SCALE:.6g};", f'      when : "{when}";', "    }"]
    for pin in result["inputs"]:
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {result['capacitance'][pin] * CAPACITANCE_SCALE:.6g};", "    }"]
    if result.get("vref_pin"):
        # Vref is a bias, held by the sign-off's configuration, and needs only a direction here.
        lines += ["    pin (VREF) {", "      direction : input;", "    }"]
    for output in result["outputs"]:
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{result["functions"][output]}";',
                  f"      max_capacitance : {max(result['loads']) * CAPACITANCE_SCALE:.6g};"]
        arcs = {key: arc for key, arc in sorted(result["timing"].items()) if key.split(">")[1] == output}
        for key, arc in arcs.items():
            related = key.split(">")[0]
            lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {arc['sense']};",
                      "        timing_type : combinational;"] + [f'        when : "{result.get("when", "")}";'] * bool(result.get("when"))
            text = ""
            for edge in ("rise", "fall"):
                if f"{edge}_delay" in arc:
                    text += table(f"cell_{edge}", "delay_3x3", arc[f"{edge}_delay"], TIME_SCALE, 8)
                    text += table(f"{edge}_transition", "delay_3x3", arc[f"{edge}_slew"], TIME_SCALE, 8)
            lines += [text.rstrip("\n"), "      }"]
        for key, arc in arcs.items():
            related = key.split(">")[0]
            text = ""
            for edge in ("rise", "fall"):
                if f"{edge}_energy" in arc:
                    text += table(f"{edge}_power", "energy_3x3", arc[f"{edge}_energy"], ENERGY_SCALE, 8)
            if text:
                lines += ["      internal_power () {", f'        related_pin : "{related}";'] + \
                    [f'        when : "{result.get("when", "")}";'] * bool(result.get("when")) + [text.rstrip("\n"), "      }"]
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def library_text(corner, vref, results, areas, descriptions):
    settings = ngspice.CORNERS[corner]
    name = library_name(corner, vref)
    conditions = f"{corner}_{settings['vdd']:.2f}V_{settings['temp']}C".replace(".", "p")
    slews, loads = results[0]["slews"], results[0]["loads"]
    constraint_slews = register.CONSTRAINT_SLEWS
    head = f"""library ({name}) {{
  comment : "written by python3 -m {COMMAND} from the project's ngspice runs on extracted netlists";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : {settings['temp']};
  nom_voltage : {settings['vdd']};
  operating_conditions ({conditions}) {{
    process : 1;
    temperature : {settings['temp']};
    voltage : {settings['vdd']};
  }}
  default_operating_conditions : {conditions};
  lu_table_template (delay_3x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{numbers(slews, TIME_SCALE)}");
    index_2 ("{numbers(loads, CAPACITANCE_SCALE)}");
  }}
  lu_table_template (constraint_2x2) {{
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("{numbers(constraint_slews, TIME_SCALE)}");
    index_2 ("{numbers(constraint_slews, TIME_SCALE)}");
  }}
  power_lut_template (energy_3x3) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{numbers(slews, TIME_SCALE)}");
    index_2 ("{numbers(loads, CAPACITANCE_SCALE)}");
  }}
"""
    body = ""
    for result in results:
        description = descriptions[result["cell"]]
        if description.register:
            body += register_text(result, areas[result["cell"]], description)
        else:
            body += cell_text(result, areas[result["cell"]])
    return head + body + "}\n"


class LibertyReadError(ValueError):
    pass


@dataclass
class Group:
    """A Liberty group with its simple attributes, its complex attributes by name and its groups in file order."""

    kind: str
    names: tuple
    line: int
    attributes: dict = field(default_factory=dict)
    lists: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


TOKEN = re.compile(r'(?P<space>(?:\s|\\\r?\n)+)|(?P<comment>/\*.*?\*/)|(?P<string>"(?:[^"\\\n]|\\\r?\n|\\.)*")'
                   r'|(?P<mark>[(){}:;,])|(?P<word>[^\s(){}:;,"\\]+)', re.S)


def tokens(text, path):
    """(kind, value, line) of each word, string and mark, ending with an end-of-file token."""
    found, line, at = [], 1, 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match and text[at] == '"':
            raise LibertyReadError(f"{path}:{line}: a string runs past the end of its line")
        if not match:
            raise LibertyReadError(f"{path}:{line}: cannot read {text[at:at + 20]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "word" and "/*" in value:
            raise LibertyReadError(f"{path}:{line}: comment without an end")
        if kind == "string":
            found.append(("string", re.sub(r"\\\r?\n", "", value[1:-1]), line))
        elif kind in ("mark", "word"):
            found.append((kind, value, line))
        line += value.count("\n")
        at = match.end()
    found.append(("end", "end of file", line))
    return found


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.at = 0

    def fail(self, expected):
        kind, value, line = self.tokens[self.at]
        found = f"the string {value!r}" if kind == "string" else repr(value)
        raise LibertyReadError(f"{self.path}:{line}: expected {expected}, found {found}")

    def is_mark(self, value):
        return self.tokens[self.at][:2] == ("mark", value)

    def mark(self, value):
        if not self.is_mark(value):
            self.fail(value)
        self.at += 1

    def word(self):
        kind, value, line = self.tokens[self.at]
        if kind != "word":
            self.fail("a name")
        self.at += 1
        return value, line

    def value(self):
        kind, value = self.tokens[self.at][:2]
        if kind not in ("word", "string"):
            self.fail("a value")
        self.at += 1
        return value

    def statements(self, group):
        while not self.is_mark("}") and self.tokens[self.at][0] != "end":
            name, line = self.word()

            # simple attribute
            if self.is_mark(":"):
                self.mark(":")
                value = self.value()
                self.mark(";")
                if name in group.attributes:
                    raise LibertyReadError(f"{self.path}:{line}: second {name} in group {group.kind}")
                group.attributes[name] = value
                continue

            # complex attribute or group
            if not self.is_mark("("):
                self.fail(": or (")
            self.mark("(")
            values = []
            while not self.is_mark(")"):
                values.append(self.value())
                if self.is_mark(","):
                    self.mark(",")
                elif not self.is_mark(")"):
                    self.fail(", or )")
            self.mark(")")
            if self.is_mark("{"):
                self.mark("{")
                child = Group(name, tuple(values), line)
                self.statements(child)
                self.mark("}")
                group.groups.append(child)
            else:
                self.mark(";")
                group.lists.setdefault(name, []).append(tuple(values))

    def library(self):
        top = Group("file", (), 0)
        self.statements(top)
        if self.tokens[self.at][0] != "end":
            self.fail("end of file")
        libraries = top.children("library")
        if len(libraries) != 1 or top.attributes or top.lists or len(top.groups) != 1:
            raise LibertyReadError(f"{self.path}: has {len(libraries)} library groups among {len(top.groups)} groups "
                                   f"and {len(top.attributes) + len(top.lists)} attributes at the top, "
                                   "needs one library alone")
        return libraries[0]


def parse_library(text, path):
    return Parser(text, path).library()


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"{path}: no Liberty file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyReadError(f"{path}: cannot read it: {error}") from None
    return parse_library(text, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {COMMAND}")
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS), required=True)
    parser.add_argument("--vref", choices=sorted(cells.VREFS), required=True)
    parser.add_argument("--results", default="build/characterise")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        descriptions = {cell.name: cell for cell in cells.library()}
        results = []
        for cell in descriptions:
            vref = args.vref if args.vref in descriptions[cell].vrefs else "zero"
            path = Path(args.results) / f"{cell}_{args.corner}_{vref}.json"
            if not path.is_file():
                raise LibertyError(f"{cell}: no characterisation at {path}")
            try:
                results.append(json.loads(path.read_text()))
            except json.JSONDecodeError as error:
                raise LibertyError(f"{path}: not JSON: {error}") from None
        areas = {cell: cell_area(cell) for cell in descriptions}
        text = library_text(args.corner, args.vref, results, areas, descriptions)
    except (LibertyError, KeyError, cells.DescriptionError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    out = Path(args.out or f"lib/{library_name(args.corner, args.vref)}.lib")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"liberty: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
