"""Writes the generated parts of README.md from the slice template and the cell generators."""

import argparse
import importlib.machinery
import importlib.util
import sys
from pathlib import Path

from isofeed import template

ROOT = Path(__file__).resolve().parent.parent

CELLS = [
    ("ftl_hs_carry", "`CON = !MAJ(A, B, CI)` in evaluation"),
    ("ftl_hs_sum_even", "`S = A ^ B ^ CI`, with `CON = !MAJ(A, B, CI)`"),
    ("ftl_hs_sum_odd", "`S = A ^ B ^ !CIN`, with `CO = MAJ(A, B, !CIN)`"),
    ("mirror_adder", "`S = A ^ B ^ CI`, `CO = MAJ(A, B, CI)`, static"),
    ("ms_reg2", "two positive-edge master-slave bits, `Q` and `QN`"),
]
# rows of the kit comparison report that the cell table quotes
KIT_ROWS = {"mirror_adder": ("full adder", "of the kit's full adder"),
            "ms_reg2": ("register bit", "per bit of `sg13g2_dfrbp_1`")}
HS_CARRY = "ftl_hs_carry"
HS_SUMS = ("ftl_hs_sum_even", "ftl_hs_sum_odd")

SECTIONS = ("cells", "template", "pitch", "delay")


class ReadmeError(RuntimeError):
    pass


class SourceLoader(importlib.machinery.SourceFileLoader):
    """Compiles the generator from its source every time.

    A cached .pyc is taken as current after an edit that keeps the file's size within the same second.
    """

    def get_code(self, fullname):
        path = self.get_filename(fullname)
        return self.source_to_code(self.get_data(path), path)


def generator_sites(cells, name):
    path = Path(cells) / name / f"{name}.py"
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


def hs_pitch(counts):
    return counts[HS_CARRY] + max(counts[name] for name in HS_SUMS)


def area(count):
    return f"{count * template.SITE_WIDTH * template.ROW_HEIGHT:.2f} um2"


def kit_ratios(report):
    """The ratio and the kit's area for each cell that the kit comparison report covers."""
    path = Path(report)
    if not path.is_file():
        raise ReadmeError(f"{path}: no kit comparison report; run python3 -m isofeed.kit_area")
    rows = {}
    for line in path.read_text().splitlines():
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        for name, (function, words) in KIT_ROWS.items():
            if len(fields) == 6 and fields[0] == function:
                kit_area, ratio = fields[2], fields[5]
                try:
                    float(kit_area), float(ratio)
                except ValueError:
                    raise ReadmeError(f"{path}: the {function} row has no figures: {line.strip()}") from None
                rows[name] = f"{ratio} {words}, {kit_area} um2"
    missing = sorted(set(KIT_ROWS) - set(rows))
    if missing:
        raise ReadmeError(f"{path}: no row for {', '.join(missing)}")
    return rows


def cell_table(counts, ratios):
    lines = ["| cell | function | sites | width | area | against the kit |", "|---|---|---|---|---|---|"]
    lines += [f"| `{name}` | {function} | {counts[name]} | {width(counts[name])} | {area(counts[name])} | {ratios.get(name, '')} |"
              for name, function in CELLS]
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
        raise ReadmeError(f"{path}: no kit delay report; run python3 -m isofeed.kit_delay")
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


def sections(cells, report=ROOT / "doc" / "kit_area.md", delays=ROOT / "doc" / "kit_delay.md"):
    counts = {name: generator_sites(cells, name) for name, _ in CELLS}
    return {"cells": cell_table(counts, kit_ratios(report)), "template": template_table(), "pitch": pitch_text(counts),
            "delay": delay_table(delays)}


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


def stale(readme, cells, report=ROOT / "doc" / "kit_area.md", delays=ROOT / "doc" / "kit_delay.md"):
    """Names of the marked parts of readme that differ from what would be written."""
    text = Path(readme).read_text()
    parts = sections(cells, report, delays)
    return [key for key in SECTIONS if rewrite(text, {key: parts[key]}) != text]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isofeed.readme", description="Rewrite the generated parts of README.md.")
    parser.add_argument("--check", action="store_true", help="exit 1 when README.md differs from what would be written")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of cell generators")
    parser.add_argument("--kit-report", default=str(ROOT / "doc" / "kit_area.md"), help="the kit comparison report")
    parser.add_argument("--delay-report", default=str(ROOT / "doc" / "kit_delay.md"), help="the kit delay report")
    args = parser.parse_args(argv)
    readme = Path(args.readme)
    try:
        if args.check:
            differing = stale(readme, args.cells, args.kit_report, args.delay_report)
            if differing:
                print(f"{readme}: out of date in {', '.join(differing)}; run python3 -m isofeed.readme", file=sys.stderr)
                return 1
            return 0
        text = readme.read_text()
        written = rewrite(text, sections(args.cells, args.kit_report, args.delay_report))
    except (ReadmeError, OSError) as error:
        print(f"readme: {error}", file=sys.stderr)
        return 1
    if written != text:
        readme.write_text(written)
        print(f"readme: rewrote {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
