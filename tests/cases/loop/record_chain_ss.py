"""Writes chain_ss.txt beside this file: time, v(CLK), the carry node con2 and the carry out CO of one
run of the loop's chain bench on the 4-bit chain of the committed schematic slices at ss and Vref = 0,
over the evaluation of cycle propagate_c1, in which con2 falls and CO rises.

Run it from the repository's root as PYTHONPATH=. python3 tests/cases/loop/record_chain_ss.py"""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from isofeed.loop import bench  # noqa: E402
from loop_chain import write_chain  # noqa: E402

OUT = Path(__file__).with_name("chain_ss.txt")
BITS = 4
CYCLE = "propagate_c1"
COLUMNS = {"time": "time", "v(clk)": "v(CLK)", "v(xchain.con2)": "v(con2)", "v(co)": "v(CO)"}


def main():
    index = [cycle.name for cycle in bench.CYCLES].index(CYCLE)
    try:
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "chain.spice"
            load = write_chain(netlist, BITS)
            chain = bench.Bench(netlist, BITS, "ss", load)
            data = chain.simulate(Path(folder) / "run")
    except bench.BenchError as error:
        print(f"record_chain_ss: {error}", file=sys.stderr)
        return 1

    # the evaluation, from CK falling to CK rising
    start, end = index * chain.period + chain.reset, (index + 1) * chain.period
    keep = (data["time"] >= start) & (data["time"] <= end)
    header = (f"# written by tests/cases/loop/record_chain_ss.py from one run of isofeed.loop.bench on the {BITS}-bit "
              f"chain of the committed schematic slices at ss, Vref 0, over the evaluation of cycle {CYCLE}, "
              f"which ends at {end:.6e} s")
    rows = [" ".join(f"{data[probe][row]:.9e}" for probe in COLUMNS) for row in range(len(keep)) if keep[row]]
    OUT.write_text("\n".join([header, " ".join(COLUMNS.values()), *rows]) + "\n")
    print(f"record_chain_ss: {len(rows)} samples in {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
