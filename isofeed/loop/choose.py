"""Writes the HS slices' sizes files from the chosen row of the Pareto table, or checks them."""

import argparse
import sys
from pathlib import Path

from isofeed.layout import sizes
from isofeed import cell as cells
from isofeed.loop import points, report
from isofeed.views import circuits

ROOT = Path(__file__).resolve().parents[2]


def differences(row, root=ROOT):
    """The slices whose committed sizes differ from the chosen row's, with what differs."""
    found = []
    tables = points.sizes(report.point_of(row))
    for name in points.SLICES:
        path = Path(root) / "cells" / name / "sizes.toml"
        try:
            widths = sizes.load(path, circuits.build(cells.load(name)).sizes)
        except sizes.SizesError as error:
            found.append(f"{name}: {error}")
            continue
        for kind, entries in tables[name].items():
            for size, value in entries.items():
                if abs(widths[f"{kind}.{size}"] - value) > 1e-9:
                    found.append(f"{name}: {kind}.{size} is {widths[f'{kind}.{size}']} um, and the chosen point "
                                 f"gives {value} um")
    return found


def reproduced(row, other_rows, tolerance=0.01):
    """Differences between the chosen row's scores and those of the row of another run at the same point."""
    same = [other for other in other_rows
            if points.drawn(report.point_of(other)) == points.drawn(report.point_of(row))]
    if not same:
        return [f"the other run kept no point with the sizes of point {row['point']}"]
    found = []
    for name in report.SCORES:
        committed, again = float(row[name]), float(same[0][name])
        if abs(again - committed) > tolerance * committed:
            found.append(f"{name} is {again:g} in the other run and {committed:g} in the table")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isofeed.loop.choose",
                                     description="write the HS sizes files from the chosen Pareto point")
    parser.add_argument("--csv", default=str(ROOT / "doc" / "pareto_hs.csv"), help="the Pareto table")
    parser.add_argument("--check", action="store_true", help="fail if the committed sizes differ instead of writing")
    parser.add_argument("--against", help="with --check, a table of another run whose row at the chosen point "
                                          "must give the same scores within 1%%")
    args = parser.parse_args(argv)
    try:
        rows = report.read(args.csv)
    except report.ReportError as error:
        print(f"choose: {error}", file=sys.stderr)
        return 1
    row = next(row for row in rows if row["chosen"] == "yes")
    if args.check:
        found = differences(row)
        if args.against:
            try:
                found += reproduced(row, report.read(args.against, chosen_mark=False))
            except report.ReportError as error:
                found.append(str(error))
        for line in found:
            print(f"choose: {line}", file=sys.stderr)
        if found:
            print("choose: the slices do not carry the chosen point's sizes; run python3 -m isofeed.loop.choose",
                  file=sys.stderr)
            return 1
        print(f"choose: the slices carry the sizes of point {row['point']}")
        return 0
    for name, text in report.sizes_files(row).items():
        path = ROOT / "cells" / name / "sizes.toml"
        path.write_text(text)
        print(f"choose: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
