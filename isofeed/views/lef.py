"""LEF abstracts of row cells, read from the cell's GDS."""

import argparse
import math
import sys
from pathlib import Path

from isofeed import cell as cells
from isofeed.layout import template

# name, drawing (layer, datatype), label (layer, datatype)
METALS = (
    ("Metal1", (8, 0), (8, 25)),
    ("Metal2", (10, 0), (10, 25)),
    ("Metal3", (30, 0), (30, 25)),
)
# lower metal, upper metal, cut
CUTS = (
    ("Metal1", "Metal2", (19, 0)),
    ("Metal2", "Metal3", (29, 0)),
)
CUT_NAMES = {(19, 0): "Via1", (29, 0): "Via2"}
OUTLINE = (189, 4)
GRID_NM = 5
SITE_NM = round(template.SITE_WIDTH * 1000)
HEIGHT_NM = round(template.ROW_HEIGHT * 1000)
ABUTMENT = ("VDD", "VSS")
COMMAND = "isofeed.views.lef"


class LefError(RuntimeError):
    pass


def um(nm):
    sign = "-" if nm < 0 else ""
    nm = abs(nm)
    return f"{sign}{nm // 1000}.{nm % 1000:03d}"


class Geometry:
    """The top cell of a GDS, with coordinates converted to whole nanometres."""

    def __init__(self, gds, name):
        import klayout.db as db

        self.db = db
        self.name = name
        path = Path(gds)
        if not path.is_file():
            raise LefError(f"{name}: no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LefError(f"{name}: cannot read {path}: {error}") from error
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise LefError(f"{name}: {path} holds no cell {name}")
        self.scale = self.layout.dbu * 1000

    def nm(self, value):
        scaled = value * self.scale
        whole = round(scaled)
        if abs(whole - scaled) > 1e-6:
            raise LefError(f"{self.name}: coordinate {value} in database units is not a whole nanometre")
        return whole

    def on_grid(self, value):
        nm = self.nm(value)
        if nm % GRID_NM:
            raise LefError(f"{self.name}: coordinate {um(nm)} um is off the {um(GRID_NM)} um grid")
        return nm

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return self.db.Region()
        region = self.db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def labels(self, layer):
        """Text labels drawn in the top cell itself, as (text, point) pairs."""
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        found = []
        for shape in self.cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found.append((text.string, self.db.Point(text.x, text.y)))
        return found

    def rectangles(self, polygon):
        boxes = []
        for piece in polygon.decompose_trapezoids(self.db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"{self.name}: metal near {self.point(piece.bbox().center())} is not Manhattan")
            box = piece.bbox()
            boxes.append(tuple(self.on_grid(v) for v in (box.left, box.bottom, box.right, box.top)))
        return boxes

    def point(self, point):
        return f"({um(self.nm(point.x))}, {um(self.nm(point.y))})"


def order(box):
    x0, y0, x1, y1 = box
    return (y0, x0, y1, x1)


def outline(geometry):
    """Width of the cell in nanometres, from its prBoundary."""
    name = geometry.name
    shapes = list(geometry.region(OUTLINE).each())
    if not shapes:
        raise LefError(f"{name}: no cell outline on {OUTLINE[0]}/{OUTLINE[1]}")
    if len(shapes) > 1 or not shapes[0].is_box():
        raise LefError(f"{name}: the cell outline on {OUTLINE[0]}/{OUTLINE[1]} is not one rectangle")
    box = shapes[0].bbox()
    x0, y0, x1, y1 = (geometry.nm(v) for v in (box.left, box.bottom, box.right, box.top))
    if (x0, y0) != (0, 0):
        raise LefError(f"{name}: the cell outline starts at ({um(x0)}, {um(y0)}), not at the origin")
    if y1 != HEIGHT_NM:
        raise LefError(f"{name}: the cell outline is {um(y1)} um high, not {um(HEIGHT_NM)} um")
    if x1 % SITE_NM:
        raise LefError(f"{name}: the cell outline is {um(x1)} um wide, not a multiple of {um(SITE_NM)} um")
    return x1


def abstract(gds, cell):
    """The LEF text of one row cell."""
    name = cell.name
    geometry = Geometry(gds, name)
    width = outline(geometry)

    # merged metal and the vias between layers
    nodes = []
    for layer, drawing, label in METALS:
        nodes += [(layer, polygon) for polygon in geometry.region(drawing).each()]
    parent = list(range(len(nodes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for lower, upper, cut in CUTS:
        for via in geometry.region(cut).each():
            touched = [index for index, (layer, polygon) in enumerate(nodes)
                       if layer in (lower, upper) and not (geometry.db.Region(polygon) & geometry.db.Region(via)).is_empty()]
            for index in touched[1:]:
                parent[root(index)] = root(touched[0])

    # label points name whole nets
    owners = {}
    for layer, drawing, label in METALS:
        for text, point in geometry.labels(label):
            if text not in cell.port_names:
                continue
            hits = [index for index, (shape_layer, polygon) in enumerate(nodes)
                    if shape_layer == layer and polygon.inside(point)]
            if not hits:
                raise LefError(f"{name}: label {text} at {geometry.point(point)} lies on no {layer}")
            for index in hits:
                owner = owners.setdefault(root(index), text)
                if owner != text:
                    raise LefError(f"{name}: ports {owner} and {text} label the same {layer} net, a short")

    pins = {port: [] for port in cell.port_names}
    nets = {}
    free = {}
    for index, (layer, polygon) in enumerate(nodes):
        group = root(index)
        target = nets.setdefault(group, {}) if group in owners else free
        target.setdefault(layer, []).extend(geometry.rectangles(polygon))
    for group, shapes in nets.items():
        pins[owners[group]].append([(layer, sorted(boxes, key=order)) for layer, boxes in sorted(shapes.items())])
    obstructions = [(layer, free[layer]) for layer, drawing, label in METALS if layer in free]

    # Cuts are obstructions, whatever their net, so that the router keeps its own vias clear of them
    # rather than dropping one that overlaps a cut of the cell.
    for lower, upper, cut in CUTS:
        boxes = [box for polygon in geometry.region(cut).each() for box in geometry.rectangles(polygon)]
        if boxes:
            obstructions.append((CUT_NAMES[cut], boxes))

    missing = [port for port in cell.port_names if not pins[port]]
    if missing:
        raise LefError(f"{name}: no label for port {', '.join(missing)}")

    lines = [
        f"# Generated by isofeed.views.lef from the GDS of {name}; rebuild it rather than edit it.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(HEIGHT_NM)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.SITE} ;",
    ]
    for entry in cell.ports:
        port = entry.name
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {entry.direction.upper()} ;",
            f"    USE {entry.use.upper()} ;",
        ]
        if port in ABUTMENT:
            lines.append("    SHAPE ABUTMENT ;")

        # one PORT for each labelled net
        # Separate nets of one pin are not joined inside the cell, so each is a PORT of its own.
        for shapes in sorted(pins[port], key=lambda net: [(layer, [order(box) for box in boxes]) for layer, boxes in net]):
            lines.append("    PORT")
            for layer, boxes in shapes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {' '.join(um(v) for v in box)} ;" for box in boxes]
            lines.append("    END")
        lines.append(f"  END {port}")
    if obstructions:
        lines.append("  OBS")
        for layer, boxes in obstructions:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {' '.join(um(v) for v in box)} ;" for box in sorted(boxes, key=order)]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


class LefReadError(ValueError):
    pass


def macro_sizes(text, path):
    """Width and height of every macro in a LEF, None for a macro without SIZE."""
    sizes = {}
    current = None
    properties = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"

        # Property definitions name object types, MACRO among them, so their lines open no macro.
        if properties:
            properties = words != ["END", "PROPERTYDEFINITIONS"]
        elif current is None and words == ["PROPERTYDEFINITIONS"]:
            properties = True
        elif words[0] == "MACRO":
            if current is not None:
                raise LefReadError(f"{where}: MACRO inside MACRO {current}")
            if len(words) != 2:
                raise LefReadError(f"{where}: cannot read {line.strip()!r}")
            current = words[1]
            if current in sizes:
                raise LefReadError(f"{where}: second MACRO {current}")
            sizes[current] = None
        elif current is not None and words == ["END", current]:
            current = None
        elif current is not None and words[0] == "SIZE":
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise LefReadError(f"{where}: cannot read {line.strip()!r}")
            try:
                width, height = float(words[1]), float(words[3])
            except ValueError:
                raise LefReadError(f"{where}: cannot read {line.strip()!r}") from None
            if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
                raise LefReadError(f"{where}: SIZE {words[1]} BY {words[3]} is not a positive size")
            sizes[current] = (width, height)
    if properties:
        raise LefReadError(f"{path}: PROPERTYDEFINITIONS has no END")
    if current is not None:
        raise LefReadError(f"{path}: MACRO {current} has no END")
    return sizes


def read_sizes(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LefReadError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LefReadError(f"cannot read {path}: it is not text") from None
    return macro_sizes(text, path)


def size_of(sizes, name, path):
    """Width and height of one macro of a LEF read by read_sizes."""
    if name not in sizes:
        raise LefReadError(f"{path} has no MACRO {name}")
    if sizes[name] is None:
        raise LefReadError(f"{path}: MACRO {name} has no SIZE")
    return sizes[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {COMMAND}", description="Write the LEF abstract of a row cell.")
    parser.add_argument("name")
    parser.add_argument("--gds", help="default build/cells/NAME/NAME.gds")
    parser.add_argument("--out", help="default build/lef/NAME.lef")
    args = parser.parse_args(argv)
    name = args.name
    gds = Path(args.gds or f"build/cells/{name}/{name}.gds")
    out = Path(args.out or f"build/lef/{name}.lef")
    try:
        text = abstract(gds, cells.named(name))
    except (LefError, cells.DescriptionError) as error:
        print(error, file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{name}: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
