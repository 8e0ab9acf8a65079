"""Writes a Liberty library for one corner and Vref value from the characteriser's results."""

import argparse
import json
import re
import sys
from pathlib import Path

from isofeed import characterise

LEAKAGE_SCALE = 1e12
ENERGY_SCALE = 1e12
TIME_SCALE = 1e9
CAPACITANCE_SCALE = 1e12


class LibertyError(RuntimeError):
    pass


def library_name(corner, vref):
    return f"isofeed_{corner}_vref{'0' if vref == 'zero' else 'half'}"


def cell_area(cell, lef_dir="lef"):
    path = Path(lef_dir) / f"{cell}.lef"
    if not path.is_file():
        raise LibertyError(f"{cell}: no LEF at {path}")
    found = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text())
    if not found:
        raise LibertyError(f"{path}: no SIZE")
    return float(found.group(1)) * float(found.group(2))


def numbers(values, scale):
    return ", ".join(f"{value * scale:.6g}" for value in values)


def table(group, template, values, scale, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}  "{numbers(row, scale)}"' for row in values)
    return f"{pad}{group} ({template}) {{\n{pad}  values ( \\\n{rows} \\\n{pad}  );\n{pad}}}\n"


def register_text(result, area):
    lines = [f"  cell ({result['cell']}) {{", f"    area : {area:.4f};"]
    leakage = result["leakage"]
    lines.append(f"    cell_leakage_power : {sum(leakage.values()) / len(leakage) * LEAKAGE_SCALE:.6g};")
    for when, value in sorted(leakage.items()):
        lines += ["    leakage_power () {", f"      value : {value * LEAKAGE_SCALE:.6g};", f'      when : "{when}";', "    }"]
    for bit in (0, 1):
        lines += [f"    ff (IQ{bit}, IQN{bit}) {{", '      clocked_on : "CK";', f'      next_state : "D{bit}";', "    }"]
    lines += ["    pin (CK) {", "      direction : input;", "      clock : true;",
              f"      capacitance : {result['capacitance']['CK'] * CAPACITANCE_SCALE:.6g};", "    }"]
    # both bits are drawn alike, so bit 1 takes the limits found on bit 0
    limits = result["constraints"]
    for bit in (0, 1):
        lines += [f"    pin (D{bit}) {{", "      direction : input;",
                  f"      capacitance : {result['capacitance'][f'D{bit}'] * CAPACITANCE_SCALE:.6g};"]
        for kind in ("setup", "hold"):
            lines += ["      timing () {", '        related_pin : "CK";', f"        timing_type : {kind}_rising;"]
            text = "".join(table(f"{edge}_constraint", "constraint_2x2", limits[kind][edge], TIME_SCALE, 8) for edge in ("rise", "fall"))
            lines += [text.rstrip("\n"), "      }"]
        lines.append("    }")
    for output in result["outputs"]:
        arc = result["timing"][f"CK>{output}"]
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{result["functions"][output]}";',
                  f"      max_capacitance : {max(result['loads']) * CAPACITANCE_SCALE:.6g};",
                  "      timing () {", '        related_pin : "CK";', "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
        text = ""
        for edge in ("rise", "fall"):
            text += table(f"cell_{edge}", "delay_3x3", arc[f"{edge}_delay"], TIME_SCALE, 8)
            text += table(f"{edge}_transition", "delay_3x3", arc[f"{edge}_slew"], TIME_SCALE, 8)
        lines += [text.rstrip("\n"), "      }", "      internal_power () {", '        related_pin : "CK";']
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
        # Vref is a bias, held by the sign-off's configuration, and needs only a direction here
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


def library_text(corner, vref, results, areas):
    settings = characterise.CORNERS[corner]
    name = library_name(corner, vref)
    conditions = f"{corner}_{settings['vdd']:.2f}V_{settings['temp']}C".replace(".", "p")
    slews, loads = results[0]["slews"], results[0]["loads"]
    constraint_slews = characterise.CONSTRAINT_SLEWS
    head = f"""library ({name}) {{
  comment : "written by python3 -m isofeed.liberty from the project's ngspice runs on extracted netlists";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 90;
  output_threshold_pct_fall : 10;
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
    body = "".join((register_text if result.get("register") else cell_text)(result, areas[result["cell"]]) for result in results)
    return head + body + "}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isofeed.liberty")
    parser.add_argument("--corner", choices=sorted(characterise.CORNERS), required=True)
    parser.add_argument("--vref", choices=sorted(characterise.VREFS), required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--results", default="build/characterise")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        results = []
        for cell in args.cells:
            vref = args.vref if characterise.SPECS[cell].vref else "zero"
            path = Path(args.results) / f"{cell}_{args.corner}_{vref}.json"
            if not path.is_file():
                raise LibertyError(f"{cell}: no characterisation at {path}")
            try:
                results.append(json.loads(path.read_text()))
            except json.JSONDecodeError as error:
                raise LibertyError(f"{path}: not JSON: {error}") from None
        areas = {cell: cell_area(cell) for cell in args.cells}
        text = library_text(args.corner, args.vref, results, areas)
    except (LibertyError, KeyError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    out = Path(args.out or f"lib/{library_name(args.corner, args.vref)}.lib")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"liberty: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
