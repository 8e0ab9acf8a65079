"""Writes carry_con_fall.txt beside this file: time, v(CI) and v(CON) of one characteriser run of
ftl_hs_carry at tt, in which CI rises with A = 1, B = 0 and CLK = 0 at the middle of the grid."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from isofeed import cell as cells
from isofeed.timing import arcs, ngspice
from isofeed.timing.deck import LOADS, SETTLE, SLEWS, CharacteriseError, Deck, window

OUT = Path(__file__).with_name("carry_con_fall.txt")
COLUMNS = ("time", "v(CI)", "v(CON)")


def record(netlist, pdk_root):
    carry = cells.named("ftl_hs_carry")
    evaluating = arcs.spec(carry, "zero")
    before = evaluating.full({"A": 1, "B": 0, "CI": 0, "CLK": 0})
    after = {**before, "CI": 1}
    deck = Deck(carry, evaluating, netlist, "tt", "zero", pdk_root)
    deck.add("con_fall", before, after, ("CI",), SLEWS[1], LOADS[1], SETTLE + window(SLEWS[1], LOADS[1]))
    with tempfile.TemporaryDirectory() as folder:
        (run,) = deck.simulate(folder)
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description="record the CON falling edge of ftl_hs_carry at tt")
    parser.add_argument("--netlist", default="build/extracted/ftl_hs_carry.spice")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("record_con_fall: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        ngspice.check_ports(args.netlist, cells.named("ftl_hs_carry"))
        run = record(args.netlist, pdk_root)
    except (CharacteriseError, ngspice.NgspiceError) as error:
        print(f"record_con_fall: {error}", file=sys.stderr)
        return 1
    header = (f"# written by tests/cases/characterise/record_con_fall.py from one characteriser run of {args.netlist} "
              f"at tt: CI rising with A = 1, B = 0 and CLK = 0, slew {SLEWS[1] * 1e12:.0f} ps, load {LOADS[1] * 1e15:.0f} fF")
    rows = [" ".join(f"{run[name][index]:.6e}" for name in COLUMNS) for index in range(len(run["time"]))]
    OUT.write_text("\n".join([header, " ".join(COLUMNS), *rows]) + "\n")
    print(f"record_con_fall: {len(rows)} samples in {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
