"""Area of the static reference cells beside the kit's own full adder and register, written to doc/kit_area.md."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from isofeed import cell as cells
from isofeed import committed
from isofeed.cell import ROOT
from isofeed.views import lef

STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = STDCELL / "lef/sg13g2_stdcell.lef"
SCRIPT = "flow/compare/full_adder.ys"
TOP = "full_adder"
STEPS = "dfflibmap -liberty {lib}; abc -liberty {lib}; opt_clean; stat -liberty {lib}"
TIMEOUT = 120

REGISTER = "sg13g2_dfrbp_1"
FULL_ADDER = "full adder"
REGISTER_BIT = "register bit"
COMPARISONS = (FULL_ADDER, REGISTER_BIT)
SHARES = {2: "half", 3: "a third", 4: "a quarter"}
TOLERANCE = 0.005
NOT_DRAWN = "not drawn yet"

REPORT = ROOT / "doc" / "kit_area.md"
NUMBER = r"[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
STAT_HEADING = re.compile(r"^[0-9.]+ Printing statistics\.$")
CELL_TOTAL = re.compile(rf"^\s*([0-9]+)\s+(?:(?:{NUMBER}|-)\s+)?cells$")
CELL_LINE = re.compile(rf"^\s*([0-9]+)\s+({NUMBER})\s+([A-Za-z_][A-Za-z0-9_]*)$")
VERSION = re.compile(r"Yosys [^\s(]+")
CHIP_AREA = re.compile(rf"^\s*Chip area for module '\\?([^']+)': ({NUMBER})$")


class KitAreaError(RuntimeError):
    pass


@dataclass
class Stat:
    cells: dict
    area: float


@dataclass(frozen=True)
class Compared:
    cell: str
    function: str
    bits: int
    area: float | None


@dataclass
class Figures:
    stat: Stat
    sizes: dict
    lef_area: float
    register: float
    compared: list


def yosys_command(liberty):
    return ["yosys", "-Q", "-T", "-s", SCRIPT, "-p", STEPS.format(lib=liberty)]


def command_text():
    return f'yosys -Q -T -s {SCRIPT} -p "{STEPS.format(lib="$LIB")}"'


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitAreaError("PDK_ROOT is not set")
    return Path(value)


def run(argv, env):
    try:
        return subprocess.run(argv, cwd=ROOT, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise KitAreaError(f"{argv[0]} did not end within {TIMEOUT} s") from None
    except OSError as error:
        raise KitAreaError(f"cannot run {argv[0]}: {error}") from None


def run_yosys(root):
    """The version line and the standard output of the mapping run."""
    liberty = root / LIBERTY
    if not liberty.is_file():
        raise KitAreaError(f"no Liberty file at {liberty}")
    if shutil.which("yosys") is None:
        raise KitAreaError("yosys is not on PATH")

    # scratch folder for yosys-abc
    env = {**os.environ, "TMPDIR": os.environ.get("TMPDIR") or tempfile.gettempdir()}
    version = run(["yosys", "-V"], env)
    found = VERSION.match(version.stdout)
    if version.returncode != 0 or not found:
        raise KitAreaError(f"yosys -V ended with exit {version.returncode} and {version.stdout.strip()[:80]!r}")

    done = run(yosys_command(liberty), env)
    if done.returncode != 0:
        tail = "\n".join((done.stderr or done.stdout).strip().splitlines()[-5:])
        raise KitAreaError(f"yosys ended with exit {done.returncode}:\n{tail}")
    return found.group(0), done.stdout


def parse_stat(text, top=TOP):
    lines = text.splitlines()
    headings = [index for index, line in enumerate(lines) if STAT_HEADING.match(line.strip())]
    if not headings:
        raise KitAreaError("no stat output in the Yosys log")
    lines = lines[headings[-1] + 1:]

    if f"=== {top} ===" not in (line.strip() for line in lines):
        raise KitAreaError(f"stat output has no module {top}")
    totals = [index for index, line in enumerate(lines) if CELL_TOTAL.match(line)]
    if len(totals) != 1:
        raise KitAreaError(f"stat output has {len(totals)} cell count lines, needs one")
    start = totals[0]
    total = int(CELL_TOTAL.match(lines[start]).group(1))

    # cell lines
    counts = {}
    index = start + 1
    while index < len(lines) and lines[index].strip():
        line = lines[index]
        found = CELL_LINE.match(line)
        if not found:
            raise KitAreaError(f"cannot read stat cell line {line.strip()!r}")
        count, name = int(found.group(1)), found.group(3)
        if name in counts:
            raise KitAreaError(f"stat lists cell {name} twice")
        if count <= 0:
            raise KitAreaError(f"stat gives cell {name} a count of {count}")
        counts[name] = count
        index += 1
    if not counts:
        raise KitAreaError("stat lists no mapped cells")
    if sum(counts.values()) != total:
        raise KitAreaError(f"stat cell lines add up to {sum(counts.values())} cells, its count line says {total}")

    # chip area
    areas = [CHIP_AREA.match(line) for line in lines[index:]]
    areas = [found for found in areas if found]
    if len(areas) != 1:
        raise KitAreaError(f"stat output has {len(areas)} chip area lines, needs one")
    if areas[0].group(1) != top:
        raise KitAreaError(f"stat chip area is for module {areas[0].group(1)}, not {top}")
    area = float(areas[0].group(2))
    if not area > 0:
        raise KitAreaError(f"stat chip area is {area}")
    return Stat(counts, area)


def area_of(size):
    return size[0] * size[1]


def lef_sum(stat, sizes, path):
    return sum(count * area_of(lef.size_of(sizes, name, path)) for name, count in stat.cells.items())


def mismatch(lef_area, chip_area):
    return abs(lef_area - chip_area) / chip_area


def check_agreement(lef_area, chip_area):
    difference = mismatch(lef_area, chip_area)
    if difference > TOLERANCE:
        raise KitAreaError(f"the LEF areas of the mapped cells add up to {lef_area:.4f} um2 and Yosys gives "
                           f"{chip_area:.4f} um2, {difference:.2%} apart, more than {TOLERANCE:.1%}")


def project_area(lef_dir, name):
    """Area of a project cell from lef/NAME.lef, or None when that file does not exist."""
    path = Path(lef_dir) / f"{name}.lef"
    if not path.exists():
        return None
    return area_of(lef.size_of(lef.read_sizes(path), name, path))


def comparisons(library):
    """(cell, function, bits) of each cell of the library with a kit area, in library order."""
    found = []
    for cell in library:
        if cell.kit_area is None:
            continue
        if cell.kit_area not in COMPARISONS:
            raise KitAreaError(f"{cell.name}: kit area {cell.kit_area!r} is not one of {', '.join(COMPARISONS)}")
        bits = 1
        if cell.kit_area == REGISTER_BIT:
            if cell.register is None:
                raise KitAreaError(f"{cell.name}: kit area {REGISTER_BIT!r} belongs to a register")
            bits = len(cell.register.bits)
        found.append((cell.name, cell.kit_area, bits))
    if not found:
        raise KitAreaError("no cell of the library has a kit area")
    return found


def ratio(project, kit):
    return project / kit


def per_bit(area, bits):
    return None if area is None else area / bits


def gather(stat_text, kit_lef, lef_dir):
    compared = comparisons(cells.library())
    stat = parse_stat(stat_text)
    sizes = lef.read_sizes(kit_lef)
    lef_area = lef_sum(stat, sizes, kit_lef)
    check_agreement(lef_area, stat.area)
    register = area_of(lef.size_of(sizes, REGISTER, kit_lef))
    return Figures(stat, {name: lef.size_of(sizes, name, kit_lef) for name in stat.cells}, lef_area, register,
                   [Compared(name, function, bits, project_area(lef_dir, name)) for name, function, bits in compared])


def area_text(area):
    return NOT_DRAWN if area is None else f"{area:.2f}"


def ratio_text(project, kit):
    return NOT_DRAWN if project is None else f"{ratio(project, kit):.2f}"


def cell_list(counts):
    return ", ".join(f"{count} x {name}" for name, count in sorted(counts.items()))


def kit_side(figures, function):
    """The kit's cells and the area that a function is set beside."""
    if function == FULL_ADDER:
        return cell_list(figures.stat.cells), figures.lef_area
    return f"1 x {REGISTER}", figures.register


def area_row(figures, compared):
    kit, kit_area = kit_side(figures, compared.function)
    area = per_bit(compared.area, compared.bits)
    name = f"`{compared.cell}`" + (", per bit" if compared.function == REGISTER_BIT else "")
    return f"| {compared.function} | {kit} | {kit_area:.2f} | {name} | {area_text(area)} | {ratio_text(area, kit_area)} |"


def share(bits):
    return SHARES.get(bits, f"1/{bits}")


def report(figures, version):
    stat = figures.stat
    intro = ("The static reference cells stand beside the kit's own full adder and register. "
             "The ratio is the Isofeed cell's area over the kit's")
    registers = [f"a register bit of `{compared.cell}` is {share(compared.bits)} of its area"
                 for compared in figures.compared if compared.bits > 1]
    intro += f", and {' and '.join(registers)}." if registers else "."
    lines = [
        "# Kit area comparison",
        "",
        "This file is written by `python3 -m isofeed.reports.kit_area` (`make compare`). Rebuild it rather than edit it.",
        "",
        "## Areas",
        "",
        intro,
        "",
        "| function | kit | kit area (um2) | Isofeed | Isofeed area (um2) | ratio |",
        "|---|---|---|---|---|---|",
    ]
    lines += [area_row(figures, compared) for compared in figures.compared]
    lines.append("")
    missing = [compared.cell for compared in figures.compared if compared.area is None]
    if missing:
        files = " and ".join(f"`lef/{name}.lef`" for name in missing)
        lines += [f"{files} did not exist when this report was written, so the report was written with `--allow-missing`.",
                  ""]

    lines += [
        "## Kit full adder",
        "",
        "Yosys maps `flow/compare/full_adder.v` onto the kit's typical Liberty file. "
        "Each cell's area below is its SIZE in the kit's LEF.",
        "",
        "| cell | count | LEF size (um) | area (um2) |",
        "|---|---|---|---|",
    ]
    for name, count in sorted(stat.cells.items()):
        width, height = figures.sizes[name]
        lines.append(f"| {name} | {count} | {width:g} by {height:g} | {count * width * height:.4f} |")
    lines += [
        f"| total | {sum(stat.cells.values())} | | {figures.lef_area:.4f} |",
        "",
        f"Yosys's chip area is {stat.area:.4f} um2, {mismatch(figures.lef_area, stat.area):.3%} from the LEF sum. "
        f"The command fails when the two differ by more than {TOLERANCE:.1%}.",
        "",
        "## Run",
        "",
        f"The figures come from {version}, run from the top of the repository as",
        "",
        "```sh",
        f"LIB=$PDK_ROOT/{LIBERTY}",
        command_text(),
        "```",
        "",
        f"The kit's areas are read from `$PDK_ROOT/{KIT_LEF}` and the Isofeed areas from "
        f"{' and '.join(f'`lef/{compared.cell}.lef`' for compared in figures.compared)}.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isofeed.reports.kit_area",
                                     description="Compare the static reference cells' area with the kit's cells.")
    parser.add_argument("--check", action="store_true", help="exit 1 when the report differs from what would be written")
    parser.add_argument("--allow-missing", action="store_true",
                        help=f"write '{NOT_DRAWN}' for a project LEF that does not exist instead of failing")
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--lef-dir", default=str(ROOT / "lef"), help="folder of the project's LEF files")
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        root = pdk_root()
        version, stat_text = run_yosys(root)
        figures = gather(stat_text, root / KIT_LEF, args.lef_dir)
        text = report(figures, version)
    except (KitAreaError, lef.LefReadError, cells.DescriptionError) as error:
        print(f"kit_area: {error}", file=sys.stderr)
        return 1

    missing = [f"{Path(args.lef_dir) / compared.cell}.lef" for compared in figures.compared if compared.area is None]
    if missing and not args.allow_missing:
        print(f"kit_area: {', '.join(missing)} not drawn yet; give --allow-missing to write the report without them",
              file=sys.stderr)
        return 1

    return committed.check_or_write("kit_area", "isofeed.reports.kit_area", out, text, args.check)


if __name__ == "__main__":
    sys.exit(main())
