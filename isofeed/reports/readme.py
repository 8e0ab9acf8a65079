"""Writes the generated parts of README.md from the cell descriptions, the slice template, the cell generators,
the kit reports and the libraries.
"""

import argparse
import importlib.machinery
import importlib.util
import sys
from pathlib import Path

from isofeed import cell as cells
from isofeed.cell import ROOT
from isofeed.layout import template
from isofeed.reports import kit_area, kit_delay
from isofeed.views.liberty import LibertyReadError, read_library

# words of the cell table for each function of the kit area report
KIT_WORDS = {kit_area.FULL_ADDER: "of the kit's full adder", kit_area.REGISTER_BIT: f"per bit of `{kit_area.REGISTER}`"}
HS_FAMILY = "ftl_hs"
HS_CARRY = "hs_carry"
HS_SUMS = ("hs_sum_even", "hs_sum_odd")

SECTIONS = ("cells", "template", "pitch", "static", "delay")

LIBRARIES = (ROOT / "lib" / "isofeed_tt_vref0.lib", ROOT / "lib" / "isofeed_ss_vref0.lib")
POWER_UNITS = {f"{scale}{prefix}W": scale * factor for prefix, factor in (("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12))
               for scale in (1, 10, 100)}
VOLTAGE_UNITS = {"1V": 1.0, "1mV": 1e-3}


class ReadmeError(RuntimeError):
    pass


class SourceLoader(importlib.machinery.SourceFileLoader):
    """Compiles the generator from its source every time.

    A cached .pyc is taken as current after an edit that keeps the file's size within the same second.
    """

    def get_code(self, fullname):
        path = self.get_filename(fullname)
        return self.source_to_code(self.get_data(path), path)


def generator_sites(generators, name):
    path = Path(generators) / name / f"{name}.py"
    if not path.is_file():
        raise ReadmeError(f"{path}: no layout generator")

    module_name = f"isofeed_readme_{name}"
    spec = importlib.util.spec_from_file_location(module_name, path, loader=SourceLoader(module_name, str(path)))
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except (Exception, SystemExit) as error:
        raise ReadmeError(f"{path}: import failed: {error}") from None

    count = getattr(module, "SITES", None)
    if count is None:
        raise ReadmeError(f"{path}: no SITES constant")
    if type(count) is not int or count <= 0:
        raise ReadmeError(f"{path}: SITES is {count!r}, not a positive whole number")
    return count


def width(count):
    return f"{count * template.SITE_WIDTH:.2f} um"


def hs_slices():
    """The carry slices and the sum slices of the HS family, by their circuits."""
    family = [cell for cell in cells.library() if cell.family == HS_FAMILY]
    carries = [cell.name for cell in family if cell.circuit == HS_CARRY]
    sums = [cell.name for cell in family if cell.circuit in HS_SUMS]
    if not carries or not sums:
        raise ReadmeError(f"the library has {len(carries)} {HS_FAMILY} cells with circuit {HS_CARRY} and {len(sums)} "
                          f"with circuit {' or '.join(HS_SUMS)}, needs at least one of each")
    return carries, sums


def hs_pitch(counts):
    """The widest carry and sum pair of the family."""
    carries, sums = hs_slices()
    return max(counts[name] for name in carries) + max(counts[name] for name in sums)


def area(count):
    return f"{count * template.SITE_WIDTH * template.ROW_HEIGHT:.2f} um2"


def kit_ratios(report):
    """The ratio and the kit's area for each cell of the library with a kit area, from its row of the report."""
    path = Path(report)
    if not path.is_file():
        raise ReadmeError(f"{path}: no kit comparison report; run python3 -m isofeed.reports.kit_area")
    compared = {cell.name: cell.kit_area for cell in cells.library() if cell.kit_area is not None}
    for name, function in compared.items():
        if function not in KIT_WORDS:
            raise ReadmeError(f"{name}: kit area {function!r} is not one of {', '.join(KIT_WORDS)}")
    rows = {}
    for line in path.read_text().splitlines():
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        for name, function in compared.items():
            if len(fields) == 6 and fields[0] == function and fields[3].split(",")[0] == f"`{name}`":
                kit, ratio = fields[2], fields[5]
                try:
                    float(kit), float(ratio)
                except ValueError:
                    raise ReadmeError(f"{path}: the {function} row has no figures: {line.strip()}") from None
                rows[name] = f"{ratio} {KIT_WORDS[function]}, {kit} um2"
    missing = [name for name in compared if name not in rows]
    if missing:
        raise ReadmeError(f"{path}: no row for {', '.join(missing)}")
    return rows


def cell_table(counts, ratios):
    lines = ["| cell | function | sites | width | area | against the kit |", "|---|---|---|---|---|---|"]
    lines += [f"| `{cell.name}` | {cell.summary} | {counts[cell.name]} | {width(counts[cell.name])} | "
              f"{area(counts[cell.name])} | {ratios.get(cell.name, '')} |" for cell in cells.library()]
    return "\n".join(lines) + "\n"


def template_table():
    rows = template.rows()
    if not rows:
        raise ReadmeError("template.rows() gave no rows")
    lines = ["| item | value |", "|---|---|"]
    for row in rows:
        if len(row) != 2 or not all(isinstance(text, str) and text.strip() and "|" not in text and "\n" not in text for text in row):
            raise ReadmeError(f"template row {row!r} is not an item and a value")
        lines.append(f"| {row[0]} | {row[1]} |")
    return "\n".join(lines) + "\n"


def pitch_text(counts):
    pitch = hs_pitch(counts)
    text = (f"The drawn HS bit pitch is {pitch} sites, {width(pitch)}. "
            "It is the width of the carry slice plus that of the wider sum slice.")
    over = pitch - template.HS_PITCH_LIMIT_SITES
    if over > 0:
        text += (f" It is {over} sites over the limit of {template.HS_PITCH_LIMIT_SITES} sites, "
                 "and the limit stands open in signoff/pending.")
    return text + "\n"


def delay_table(report):
    """The delay table of the kit delay report, as it stands there."""
    path = Path(report)
    if not path.is_file():
        raise ReadmeError(f"{path}: no kit delay report; run python3 -m isofeed.reports.kit_delay")
    lines = path.read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("| Isofeed arc |")), None)
    if start is None:
        raise ReadmeError(f"{path}: no delay table")
    end = start
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    if end - start < 3:
        raise ReadmeError(f"{path}: the delay table has no rows")
    return "\n".join(lines[start:end]) + "\n"


def number(text, what, path):
    try:
        return kit_delay.number(text, f"{path}: {what}")
    except kit_delay.KitDelayError as error:
        raise ReadmeError(str(error)) from None


def library_unit(library, name, known, path):
    """The size of the library's unit in watts or volts."""
    text = library.attributes.get(name)
    if text is None:
        raise ReadmeError(f"{path}: no {name}")
    key = text.replace(" ", "")
    if key not in known:
        raise ReadmeError(f"{path}: {name} {text!r} is not one of {', '.join(known)}")
    return known[key]


def static_currents(path, names):
    """The largest static current of each named cell in uA, from the leakage of its states in the library at path."""
    try:
        library = read_library(path)
    except LibertyReadError as error:
        raise ReadmeError(str(error)) from None
    power = library_unit(library, "leakage_power_unit", POWER_UNITS, path)
    volts = library_unit(library, "voltage_unit", VOLTAGE_UNITS, path)
    if "nom_voltage" not in library.attributes:
        raise ReadmeError(f"{path}: no nom_voltage")
    supply = number(library.attributes["nom_voltage"], "nom_voltage", path) * volts
    if supply <= 0:
        raise ReadmeError(f"{path}: nom_voltage is {library.attributes['nom_voltage']}, not above 0")

    currents = {}
    for name in names:
        found = [group for group in library.children("cell") if group.names == (name,)]
        if len(found) != 1:
            raise ReadmeError(f"{path}: {len(found)} cell groups for {name}, needs one")
        states = found[0].children("leakage_power")
        if not states:
            raise ReadmeError(f"{path}: cell {name} has no leakage_power group")
        values = []
        for state in states:
            if "value" not in state.attributes:
                raise ReadmeError(f"{path}:{state.line}: leakage_power of {name} has no value")
            values.append(number(state.attributes["value"], f"leakage_power of {name}", path))
        currents[name] = max(values) * power / supply * 1e6
    return currents


def shown(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def static_table(libraries):
    """The largest static current of each FTL cell in each library."""
    names = [cell.name for cell in cells.library() if cell.ftl is not None]
    if not names:
        raise ReadmeError("the library has no FTL cell")
    columns = [static_currents(path, names) for path in libraries]
    lines = ["| cell | " + " | ".join(f"`{Path(path).name}` (uA)" for path in libraries) + " |",
             "|---|" + "---|" * len(libraries)]
    lines += [f"| `{name}` | " + " | ".join(f"{column[name]:.1f}" for column in columns) + " |" for name in names]
    named = " and ".join(f"`{shown(path)}`" for path in libraries)
    lines += ["", f"Each figure is the largest supply current of the slice over its input states while it evaluates at "
                  f"Vref = 0, from {named}, which the CI run rebuilds and sign-off's `rebuilt` check compares with the "
                  "committed ones."]
    return "\n".join(lines) + "\n"


def sections(generators, report=ROOT / "doc" / "kit_area.md", delays=ROOT / "doc" / "kit_delay.md", libraries=LIBRARIES):
    counts = {cell.name: generator_sites(generators, cell.name) for cell in cells.library()}
    return {"cells": cell_table(counts, kit_ratios(report)), "template": template_table(), "pitch": pitch_text(counts),
            "static": static_table(libraries), "delay": delay_table(delays)}


def rewrite(text, parts):
    for key, body in parts.items():
        start, end = f"<!-- {key} -->", f"<!-- /{key} -->"
        for marker in (start, end):
            found = text.count(marker)
            if found != 1:
                raise ReadmeError(f"README has {found} {marker} markers, needs one")
        head, rest = text.split(start)
        if end not in rest:
            raise ReadmeError(f"README has {end} before {start}")
        _, tail = rest.split(end)
        text = f"{head}{start}\n{body}{end}{tail}"
    return text


def stale(readme, generators, report=ROOT / "doc" / "kit_area.md", delays=ROOT / "doc" / "kit_delay.md",
          libraries=LIBRARIES):
    """Names of the marked parts of readme that differ from what would be written."""
    text = Path(readme).read_text()
    parts = sections(generators, report, delays, libraries)
    return [key for key in SECTIONS if rewrite(text, {key: parts[key]}) != text]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isofeed.reports.readme", description="Rewrite the generated parts of README.md.")
    parser.add_argument("--check", action="store_true", help="exit 1 when README.md differs from what would be written")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of cell generators")
    parser.add_argument("--kit-report", default=str(ROOT / "doc" / "kit_area.md"), help="the kit comparison report")
    parser.add_argument("--delay-report", default=str(ROOT / "doc" / "kit_delay.md"), help="the kit delay report")
    parser.add_argument("--libraries", nargs="+", default=[str(path) for path in LIBRARIES],
                        help="the Liberty files whose static currents the README states, one column each")
    args = parser.parse_args(argv)
    readme = Path(args.readme)
    try:
        if args.check:
            differing = stale(readme, args.cells, args.kit_report, args.delay_report, args.libraries)
            if differing:
                print(f"{readme}: out of date in {', '.join(differing)}; run python3 -m isofeed.reports.readme", file=sys.stderr)
                return 1
            return 0
        text = readme.read_text()
        written = rewrite(text, sections(args.cells, args.kit_report, args.delay_report, args.libraries))
    except (ReadmeError, OSError, cells.DescriptionError) as error:
        print(f"readme: {error}", file=sys.stderr)
        return 1
    if written != text:
        readme.write_text(written)
        print(f"readme: rewrote {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
