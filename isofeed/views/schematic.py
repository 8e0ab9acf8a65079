"""Writes a cell's SPICE schematic from its circuit description and sizes file."""

import argparse
import sys
from pathlib import Path

from isofeed import cell as cells
from isofeed.layout import sizes, template
from isofeed.views import circuits

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
COMMAND = "isofeed.views.schematic"


def device_lines(device, widths, inner):
    """One line for a device, or one for each finger of a device in a stack, whose inner nodes are
    then the finger's own."""
    count, each = sizes.fingers(widths[device.size], device.size)
    size = f"{MODELS[device.kind]} w={each:.3f}u l={template.GATE_LENGTH:.2f}u ng=1"
    if not device.stack or count == 1:
        return [f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {size} m={count}"]
    lines = []
    for finger in range(1, count + 1):
        drain, source = (f"{net}_{finger}" if net in inner else net for net in (device.drain, device.source))
        lines.append(f"X{device.name}_{finger} {drain} {device.gate} {source} {device.body} {size} m=1")
    return lines


def write(circuit, widths):
    lines = [f"* {circuit.name}, written by {COMMAND} from its sizes file", f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    inner = circuits.inner_nodes(circuit.devices)
    for device in circuit.devices:
        lines += device_lines(device, widths, inner)
    lines += [".ends", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {COMMAND}", description="write a cell's schematic")
    parser.add_argument("cell", nargs="?", help="a cell of the library")
    parser.add_argument("--sizes", help="sizes file (default: cells/CELL/sizes.toml)")
    parser.add_argument("--out", help="output file (default: cells/CELL/CELL.spice)")
    parser.add_argument("--list", action="store_true", help="list the library's cells with their device counts")
    args = parser.parse_args(argv)
    try:
        if args.list:
            for cell in cells.library():
                print(f"{cell.name} {len(circuits.build(cell).devices)} devices")
            return 0
        if not args.cell:
            parser.error("name a cell or give --list")
        circuit = circuits.build(cells.named(args.cell))
        widths = sizes.load(args.sizes or f"cells/{args.cell}/sizes.toml", circuit.sizes)
    except (cells.DescriptionError, circuits.CircuitError, sizes.SizesError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    out = Path(args.out or f"cells/{args.cell}/{args.cell}.spice")
    out.write_text(write(circuit, widths))
    return 0


if __name__ == "__main__":
    sys.exit(main())
