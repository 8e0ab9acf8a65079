from isofeed import cell as cells
from isofeed.layout import sizes
from isofeed.loop import bench
from isofeed.views import circuits, schematic

SLICES = ("ftl_hs_carry", "ftl_hs_sum_even", "ftl_hs_sum_odd")


def slice_widths(name, edits=None):
    """The committed sizes of a slice with the widths in edits, keyed "table.size", put in their place."""
    cell = cells.named(name)
    widths = sizes.load(cell.folder / "sizes.toml", circuits.build(cell).sizes)
    return {**widths, **(edits or {})}


def chain_text(bits, slices, origin="schematic"):
    """An N-bit chain of the slices, written as the chain contract of the loop's bench asks. slices maps
    each slice to the netlist text that defines it."""
    lines = [f"* {bits}-bit chain of {origin} HS slices, written by tests/loop_chain.py"]
    for name in SLICES:
        lines += [line for line in slices[name].splitlines() if line and not line.startswith("*")]
    lines.append(f".subckt {bench.chain_name(bits)} {' '.join(bench.chain_ports(bits))}")
    clocks = "CLK NCLK VREF VDD VSS"
    for bit in range(bits):
        operands = f"A{bit} B{bit}" if bit % 2 == 0 else f"AN{bit} BN{bit}"
        carry_in = "CI" if bit == 0 else f"con{bit - 1}"
        carry_out = "CO" if bit == bits - 1 else f"con{bit}"
        form = "ftl_hs_sum_even" if bit % 2 == 0 else "ftl_hs_sum_odd"
        lines.append(f"xcarry{bit} {operands} {carry_in} {carry_out} {clocks} ftl_hs_carry")
        lines.append(f"xsum{bit} {operands} {carry_in} {carry_out} S{bit} {clocks} {form}")
    lines += [".ends", ""]
    return "\n".join(lines)


def write_chain(path, bits, edits=None):
    """Writes the chain of the committed slices, with edits keyed by slice, and gives its clocked load."""
    widths = {name: slice_widths(name, (edits or {}).get(name)) for name in SLICES}
    texts = {name: schematic.write(circuits.build(cells.named(name)), widths[name]) for name in SLICES}
    path.write_text(chain_text(bits, texts))
    return bench.clock_load(widths, bits)
