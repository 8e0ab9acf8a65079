"""Builds one cell's layout: sizes in, Magic Tcl, .mag and GDS out, with the template's implants."""

import sys
from pathlib import Path

from isofeed import cell as cells
from isofeed.layout import magic, sizes, template
from isofeed.views import circuits


def implants(gds, name, width):
    """Adds the template's pSD bands to the GDS that Magic wrote, so that every slice abuts kit cells."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise magic.MagicError(f"{gds}: no cell {name}")
    psd = layout.layer(14, 0)
    dbu = layout.dbu
    over = template.PSD_OVERHANG
    for low, high in template.PSD_BANDS:
        cell.shapes(psd).insert(db.Box(round(-over / dbu), round(low / dbu), round((width + over) / dbu), round(high / dbu)))
    merged = db.Region(cell.shapes(psd))
    merged.merge()
    cell.shapes(psd).clear()
    cell.shapes(psd).insert(merged)
    layout.write(str(gds))


def committed(generator):
    """The widths of the sizes file beside a generator, cells/NAME/sizes.toml."""
    path = Path(generator)
    circuit = circuits.build(cells.load(path.stem))
    return sizes.load(path.parent / "sizes.toml", circuit.sizes)


def build(name, draw, out="build/cells", sizes_file=None):
    cell = cells.load(name)
    circuit = circuits.build(cell)
    widths = sizes.load(sizes_file or Path("cells") / name / "sizes.toml", circuit.sizes)
    drawing = draw(name, widths)
    if sorted(drawing.ports) != sorted(cell.port_names):
        raise ValueError(f"{name}: the layout labels the ports {' '.join(drawing.ports)}, "
                         f"and the description gives {' '.join(cell.port_names)}")
    folder = Path(out) / name
    tcl = drawing.finish(f"{name}", f"{name}")
    findings = magic.run(tcl, folder, name)
    if findings:
        raise magic.MagicError(f"{name}: Magic's DRC found {len(findings)} errors: " + "; ".join(findings[:12]))
    implants(folder / f"{name}.gds", name, drawing.width)
    return drawing


def main(generator, draw):
    """Builds the cell that a generator cells/NAME/NAME.py draws."""
    name = Path(generator).stem
    try:
        drawing = build(name, draw)
    except (magic.MagicError, sizes.SizesError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"{name}: {drawing.sites} sites, {drawing.width:.2f} um")
    return 0
