"""Writes characterisation_lines.txt beside this file: the distinct lines of every ngspice log below a
characterisation folder, with each number read as 0 and each absolute path as PATH."""

import argparse
import re
import sys
from pathlib import Path

OUT = Path(__file__).with_name("characterisation_lines.txt")
# A path starts after a blank or an opening mark, so a ratio such as a/b stays as it is.
ABSOLUTE_PATH = re.compile(r"(?<![\w./~])/(?=[\w.])[^\s'\"(),;:]*")
# A number stands alone, with an optional SPICE scale or unit, so the digits of names such as
# ms_reg2, xcell.n0 or v1#branch stay and the lines still name their cells and nodes.
NUMBER = re.compile(r"(?<![\w.#])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[A-Za-z]*(?![\w.#])")


def distinct_lines(logs):
    found = set()
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            line = NUMBER.sub("0", ABSOLUTE_PATH.sub("PATH", line)).rstrip()
            if line:
                found.add(line)
    return sorted(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="distinct lines of a characterisation's ngspice logs")
    parser.add_argument("folder", type=Path, help="a characterisation folder, such as build/characterise")
    args = parser.parse_args(argv)
    logs = sorted(args.folder.rglob("*.log")) if args.folder.is_dir() else []
    if not logs:
        print(f"distinct_lines: no ngspice log below {args.folder}", file=sys.stderr)
        return 1
    lines = distinct_lines(logs)
    header = f"# written by tests/cases/ngspice/distinct_lines.py from {len(logs)} ngspice logs"
    OUT.write_text("\n".join([header, *lines]) + "\n")
    print(f"distinct_lines: {len(lines)} lines from {len(logs)} logs in {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
