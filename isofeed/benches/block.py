"""Checks that the routed block instantiates every row cell of the library."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from isofeed import cell as cells

VERILOG = Path("flow/block/block.v")
LIBERTY = Path("lib/isofeed_tt_vref0.lib")
TOP = "isofeed_block"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TIME_LIMIT = 120


class BlockError(RuntimeError):
    pass


def row_cells(root=cells.ROOT):
    """Every cell of the library, in the order of the Makefile, is a row cell."""
    try:
        return [cell.name for cell in cells.library(Path(root))]
    except cells.DescriptionError as error:
        raise BlockError(f"cannot read the cell descriptions: {error}") from error


def instances(verilog, libraries, top=TOP):
    """Cell type of every instance in the top module, as Yosys reads it with the flow's Liberty."""
    if shutil.which("yosys") is None:
        raise BlockError("yosys is not on the PATH")
    verilog = Path(verilog)
    if not verilog.is_file():
        raise BlockError(f"no block Verilog at {verilog}")
    for library in libraries:
        if not Path(library).is_file():
            raise BlockError(f"no Liberty at {library}")
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "block.json"
        script = [f"read_liberty -lib {library}" for library in libraries]
        script += [
            f"read_verilog {verilog}",
            f"hierarchy -check -top {top}",
            f"write_json {netlist}",
        ]
        try:
            run = subprocess.run(["yosys", "-q", "-p", "; ".join(script)], capture_output=True, text=True,
                                 timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired as error:
            raise BlockError(f"yosys took more than {TIME_LIMIT} s on {verilog}") from error
        if run.returncode:
            lines = [line for line in (run.stderr + run.stdout).splitlines() if "ERROR" in line]
            raise BlockError(f"yosys cannot read {verilog}: {lines[0] if lines else f'exit {run.returncode}'}")
        try:
            design = json.loads(netlist.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise BlockError(f"yosys wrote no readable netlist for {verilog}: {error}") from error
    module = design.get("modules", {}).get(top)
    if module is None:
        raise BlockError(f"{verilog} has no module {top}")
    return [cell["type"] for cell in module.get("cells", {}).values()]


def missing_cells(names, types):
    return [name for name in names if name not in types]


# flow metrics for the summary line
METRICS = {
    "area": "finish__design__instance__area",
    "core": "finish__design__core__area",
    "utilisation": "finish__design__instance__utilization",
    "instances": "finish__design__instance__count",
}


def summary(report):
    """Area, core area and utilisation of the finished block, from the flow's final report."""
    try:
        metrics = json.loads(Path(report).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BlockError(f"cannot read the flow report {report}: {error}") from error
    values = {}
    for name, key in METRICS.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise BlockError(f"the flow report {report} has no number for {key}")
        values[name] = value
    if not 0 < values["utilisation"] <= 1:
        raise BlockError(f"the flow report {report} gives a utilisation of {values['utilisation']}")
    return (f"block: {values['area']:.1f} um2 of cells in a {values['core']:.1f} um2 core, "
            f"{100 * values['utilisation']:.1f}% utilisation, {values['instances']:.0f} instances without fill")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isofeed.benches.block",
                                     description="Check that the block instantiates every row cell.")
    parser.add_argument("--verilog", default=str(VERILOG))
    parser.add_argument("--root", default=str(cells.ROOT), help="the folder of the Makefile and cells/")
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--report", help="print the summary of the flow's final report instead")
    args = parser.parse_args(argv)
    if args.report:
        try:
            print(summary(args.report))
        except BlockError as error:
            print(f"block: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        row = row_cells(args.root)
        kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIBERTY
        types = instances(args.verilog, [args.liberty, kit])
        missing = missing_cells(row, types)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    if missing:
        print(f"block: {args.verilog} leaves out the row cells {', '.join(missing)}", file=sys.stderr)
        return 1
    counts = ", ".join(f"{name} {types.count(name)}" for name in row)
    print(f"block: {args.verilog} uses every row cell ({counts})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
