"""The sign-off configurations' cell entries, written from the cell descriptions."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

from isofeed import cell as cells
from isofeed import committed
from isofeed.timing import arcs

COMMAND = "isofeed.views.signoff"
FILES = {"zero": "signoff/cells_vref0.toml", "half": "signoff/cells_vrefhalf.toml"}
LIMITS = {"zero": "signoff/isofeed.limits.toml", "half": "signoff/isofeed_half.limits.toml"}
RESET_ROW = "reset_level"


class SignoffError(RuntimeError):
    pass


def quoted(text):
    return json.dumps(text)


def level_text(offset):
    if offset == 0:
        return quoted("vdd")
    return quoted(f"vdd {'-' if offset < 0 else '+'} {abs(offset):g}")


def reset_limit(root, vref):
    """The reset level's limit, from the specification's row for the 8-bit chain."""
    path = Path(root) / LIMITS[vref]
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SignoffError(f"cannot read {path}: {error}") from None
    rows = [row for row in data.get("spec", []) if row.get("name") == RESET_ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)) or isinstance(rows[0].get("max"), bool):
        raise SignoffError(f"{path} has no single {RESET_ROW} row with a max")
    return rows[0]["max"], rows[0].get("unit")


def cell_entry(cell, vref):
    lines = ["[[cell]]", f"name = {quoted(cell.name)}", f"ports = {quoted(' '.join(cell.port_names))}"]
    if cell.legal:
        lines.append(f"legal = {quoted(cell.legal.text)}")
    if cell.levels:
        pairs = ", ".join(f"{pin} = [{low:g}, {level_text(high)}]" for pin, (low, high) in cell.levels.items())
        lines.append(f"levels = {{ {pairs} }}")
    if vref == "half" and cell.ftl:
        lines += [f"verilog = {quoted('cells/{cell}/{cell}_half.v')}",
                  "# Reset holds every FTL node at VDD/2, which has no logic value, so it is not judged. The walk",
                  "# after it is written by isofeed.timing.arcs.walk_vectors, which the characteriser follows too.",
                  "vectors = ["]
        lines += [f"    {quoted(vector)}," for vector in arcs.walk_vectors(cell)]
        lines.append("]")
    return lines


def reset_entries(cell, vref, limit, unit):
    bench = f"{cell.name}_reset"
    nodes = " and ".join(cell.ftl.nodes)
    about = (f"largest distance of the FTL node {nodes} of {cell.name} from Vref at the end of reset, over kill, "
             "propagate and generate patterns, standing in for the 8-bit chain")
    return ["[[bench]]", f"name = {quoted(bench)}", f"cell = {quoted(cell.name)}",
            f"command = {quoted(f'python3 -m isofeed.benches.reset_level {cell.name} --vref {vref}')}",
            'as_printed = ["reset_error_mv"]', "",
            "[[spec]]", f"name = {quoted(f'{cell.name}_reset_level')}", f"figure = {quoted(f'{bench}.reset_error_mv')}",
            f"about = {quoted(about)}", f"unit = {quoted(unit)}", f"max = {limit:g}"]


def text(library, vref, limit, unit):
    lines = [f"# Written by python3 -m {COMMAND} from the cell descriptions, cells/NAME/cell.toml;",
             "# rebuild it rather than edit it.", "", "[library]",
             f"cells = [{', '.join(quoted(cell.name) for cell in library)}]"]
    for cell in library:
        lines += [""] + cell_entry(cell, vref)
    for cell in library:
        if cell.ftl:
            lines += [""] + reset_entries(cell, vref, limit, unit)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {COMMAND}",
                                     description="Write the sign-off configurations' cell entries from the descriptions.")
    parser.add_argument("--check", action="store_true", help="write nothing; fail when a committed file differs")
    parser.add_argument("--root", default=str(cells.ROOT), help="the project's folder")
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        library = cells.library(root)
        written = {root / path: text(library, vref, *reset_limit(root, vref)) for vref, path in FILES.items()}
    except (SignoffError, cells.DescriptionError) as error:
        print(f"signoff config: {error}", file=sys.stderr)
        return 1

    codes = [committed.check_or_write("signoff config", COMMAND, path, new, args.check) for path, new in written.items()]
    return max(codes)

if __name__ == "__main__":
    sys.exit(main())
