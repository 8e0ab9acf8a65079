"""Tiles an HS ripple-carry chain from the built slices: a GDS of slice instances with the chain's own
wiring on Metal3 and Metal4, and a schematic written from the slices' schematics."""

import argparse
import importlib.util
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from isofeed import cell as cells
from isofeed.layout import magic, rules, sizes
from isofeed.views import circuits

COMMAND = "isofeed.layout.tiler"
CARRY = "ftl_hs_carry"
SUMS = ("ftl_hs_sum_even", "ftl_hs_sum_odd")
SLICES = (CARRY, *SUMS)
STRAPS = ("CLK", "NCLK")
SUPPLIES = ("VREF", "VDD", "VSS")
COMMON = (*STRAPS, *SUPPLIES)

# the part each slice port plays in its bit
ROLES = {
    CARRY: {"A": "x", "B": "y", "CI": "carry_in", "CON": "carry_out"},
    "ftl_hs_sum_even": {"A": "x", "B": "y", "CI": "carry_in", "MAJN": "carry_out", "S": "sum"},
    "ftl_hs_sum_odd": {"AN": "x", "BN": "y", "CIN": "carry_in", "MAJN": "carry_out", "S": "sum"},
}
CARRIES = ("carry_in", "carry_out")
WIRED = ("x", "y", *CARRIES, *STRAPS)
# Metal4 tracks from the bottom up. The two carry tracks lie between the two operand tracks, so that the
# carry wires of even and odd bits have like neighbours.
TRACKS = ("x", "carry0", "carry1", "y", *STRAPS)

LAYERS = {"metal1": 8, "metal2": 10, "via2": 29, "metal3": 30, "via3": 49, "metal4": 50}
DRAWING, PIN, TEXT = 0, 2, 25
OUTLINE = (189, 4)
DBU = 0.001

# Via3 and Metal4 take the Vn and Mn rules of Via2 and Metal3.
GRID = rules.grid
HALF_VIA = rules.Vn_a / 2
WIRE = rules.Mn_a
PITCH = round(WIRE + rules.Mn_b, 3)
# The CLK and NCLK straps run the whole chain and switch in opposite directions, so they lie two pitches
# apart. On the 4-bit chain signoff extract gave 14.6 fF between them at one pitch and 6.0 fF at two.
STRAP_GAP = round(2 * PITCH, 3)
CAP = round(HALF_VIA + rules.Mn_c1, 3)
LEAST_LENGTH = rules.Mn_d / WIRE
SPACE = {"metal3": rules.Mn_b, "metal4": rules.Mn_b, "via2": rules.Vn_b, "via3": rules.Vn_b}

# The Via2 sites are chosen on a chain of this many bits, which holds both bit orders and both carry tracks.
PROBE_BITS = 4


class TilerError(ValueError):
    pass


@dataclass
class Shape:
    layer: str
    net: str
    box: tuple


@dataclass
class Label:
    """A port's text at the centre of a box of metal, which the top cell also draws and marks as pin."""

    text: str
    layer: str
    box: tuple

    @property
    def point(self):
        return r3((self.box[0] + self.box[2]) / 2), r3((self.box[1] + self.box[3]) / 2)


@dataclass
class Plan:
    name: str
    bits: int
    pitch: float
    width: float
    height: float
    places: list
    tracks: dict
    sites: dict
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def length(self, net):
        """Drawn length of a net's Metal3 and Metal4, end caps included."""
        boxes = [shape.box for shape in self.shapes if shape.net == net and shape.layer in ("metal3", "metal4")]
        return r3(sum(max(x1 - x0, y1 - y0) for x0, y0, x1, y1 in boxes))


@dataclass
class Built:
    name: str
    gds: Path
    schematic: Path
    supplies: dict


def r3(value):
    return round(value, 3)


def snap_up(value):
    return r3(math.ceil(value / GRID - 1e-6) * GRID)


def snap_down(value):
    return r3(math.floor(value / GRID + 1e-6) * GRID)


def shifted(box, dx):
    return (r3(box[0] + dx), box[1], r3(box[2] + dx), box[3])


def gap(a, b):
    """Distance between two boxes, 0 where they touch or overlap."""
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def near(a, b, space):
    return gap(a, b) < space - 1e-6


# ports and nets

def chain_name(bits):
    return f"ftl_hs_rca{bits}"


def operands(bit):
    return (f"A{bit}", f"B{bit}") if bit % 2 == 0 else (f"AN{bit}", f"BN{bit}")


def ports(bits):
    """The chain's ports in their order."""
    if bits < 1:
        raise TilerError(f"a chain has at least one bit, not {bits}")
    return [*(name for bit in range(bits) for name in operands(bit)), "CI", *(f"S{bit}" for bit in range(bits)),
            "CO", *COMMON]


def carry_net(bit, bits=None):
    if bit < 0:
        return "CI"
    if bits is not None and bit == bits - 1:
        return "CO"
    return f"con{bit}"


def nets(bit, bits=None):
    """The chain's net for each role of a bit's slices."""
    x, y = operands(bit)
    return {"x": x, "y": y, "carry_in": carry_net(bit - 1, bits), "carry_out": carry_net(bit, bits),
            "sum": f"S{bit}", **{name: name for name in COMMON}}


def track_of(role, bit):
    if role == "carry_out":
        return f"carry{bit % 2}"
    if role == "carry_in":
        return f"carry{(bit - 1) % 2}"
    return role


def slices_of(bit):
    return (CARRY, SUMS[bit % 2])


def wired_ports(name):
    return [*(port for port, role in ROLES[name].items() if role in WIRED), *STRAPS]


def role_of(name, port):
    return ROLES[name].get(port, port)


# tracks

def spread(preferred, gaps, low, high):
    """Heights for tracks in the order given, bottom up, each at least its gap above the one before and all
    within low and high, with the least sum of squared moves from the preferred heights."""
    order = list(preferred)
    offsets = [r3(sum(gaps[:index])) for index in range(len(order))]
    if offsets[-1] > high - low + 1e-9:
        raise TilerError(f"{len(order)} tracks {offsets[-1]} um apart do not fit between {low} and {high} um")

    # Pooling adjacent violators on the heights less each track's offset gives the least squares.
    blocks = []
    for name, offset in zip(order, offsets):
        blocks.append([preferred[name] - offset, 1])
        while len(blocks) > 1 and blocks[-2][0] * blocks[-1][1] > blocks[-1][0] * blocks[-2][1]:
            total, count = blocks.pop()
            blocks[-1][0] += total
            blocks[-1][1] += count
    bases = [total / count for total, count in blocks for _ in range(count)]
    floor, ceiling = snap_up(low), snap_down(high - offsets[-1])
    bases = [min(max(r3(round(base / GRID) * GRID), floor), ceiling) for base in bases]
    return {name: r3(base + offset) for name, base, offset in zip(order, bases, offsets)}


def centre_y(box):
    return (box[1] + box[3]) / 2


def centre_x(box):
    return (box[0] + box[2]) / 2


def access(part, port):
    boxes = part.access.get(port)
    if not boxes:
        raise TilerError(f"{part.name} has no access box for {port}")
    return boxes


def track_heights(parts, height):
    preferred = {name: [] for name in TRACKS}
    for name in SLICES:
        for port in wired_ports(name):
            role = role_of(name, port)
            track = "carry" if role in CARRIES else role
            for box in access(parts[name], port):
                for key in ([f"{track}0", f"{track}1"] if track == "carry" else [track]):
                    preferred[key].append(centre_y(box))
    means = {name: sum(values) / len(values) for name, values in preferred.items()}
    gaps = [STRAP_GAP if (low, high) == STRAPS else PITCH for low, high in zip(TRACKS, TRACKS[1:])]
    return spread(means, gaps, WIRE / 2, height - WIRE / 2)


# Via2 sites

def via_ranges(box):
    """The ranges of x and of y where a Via2 centre may sit in a Metal2 box, one pair for each way round of
    the Metal2 end caps."""
    x0, y0, x1, y1 = box
    side, end = r3(HALF_VIA + rules.Vn_c), r3(HALF_VIA + rules.Vn_c1)
    found = []
    for dx, dy in ((end, side), (side, end)):
        xs, ys = (snap_up(x0 + dx), snap_down(x1 - dx)), (snap_up(y0 + dy), snap_down(y1 - dy))
        if xs[0] <= xs[1] and ys[0] <= ys[1]:
            found.append((xs, ys))
    return found


def candidates(part, port, target, heights):
    """Via2 centres in the port's access boxes, the nearest to target x first. Each takes the height in its
    box nearest to the tracks that its riser reaches."""
    aim = sum(heights) / len(heights)
    found = set()
    for box in access(part, port):
        ranges = via_ranges(box)
        if not ranges:
            raise TilerError(f"{part.name}: the access box of {port} at {box} is too small for Via2, which needs "
                             f"{r3(2 * (HALF_VIA + rules.Vn_c1))} um by {r3(2 * (HALF_VIA + rules.Vn_c))} um of Metal2")
        for (xa, xb), (ya, yb) in ranges:
            y = min(max(snap_down(aim), ya), yb)
            for step in range(round((xb - xa) / GRID) + 1):
                found.add((r3(xa + step * GRID), y))
    return sorted(found, key=lambda site: (abs(site[0] - target), abs(site[1] - aim), site))


def reach(role, tracks):
    """The track heights that a riser spans. A carry riser spans both carry tracks, so that the wire of every
    bit has one shape and one length whichever track it takes."""
    if role in CARRIES:
        return [tracks["carry0"], tracks["carry1"]]
    return [tracks[role]]


def riser(x, y, heights):
    """Metal3 from a Via2 at (x, y) over the track heights, stretched to Metal3's least area."""
    low, high = min(y, *heights) - CAP, max(y, *heights) + CAP
    if high - low < LEAST_LENGTH:
        middle = (low + high) / 2
        low, high = middle - LEAST_LENGTH / 2, middle + LEAST_LENGTH / 2
    return (r3(x - WIRE / 2), snap_down(low), r3(x + WIRE / 2), snap_up(high))


def probe(parts, pitch):
    """(bit, slice, origin) for each slice of the probe chain."""
    return [(bit, name, r3(bit * pitch + offset))
            for bit in range(PROBE_BITS)
            for name, offset in zip(slices_of(bit), (0.0, parts[CARRY].width))]


def targets(parts, pitch):
    """For each slice port, the x in the slice where its Via2 would keep its wire shortest: the mean x of the
    access boxes on its net, or for a strap the middle of its own boxes."""
    places = probe(parts, pitch)
    middles = {}
    for bit, name, origin in places:
        for port in wired_ports(name):
            net = nets(bit)[role_of(name, port)]
            boxes = access(parts[name], port)
            middles.setdefault(net, []).append(origin + sum(map(centre_x, boxes)) / len(boxes))
    complete = {net for net in middles if not re.fullmatch(rf"CI|con{PROBE_BITS - 1}", net)}
    found = {}
    for bit, name, origin in places:
        for port in wired_ports(name):
            net = nets(bit)[role_of(name, port)]
            if port in STRAPS:
                boxes = access(parts[name], port)
                found[(name, port)] = [sum(map(centre_x, boxes)) / len(boxes)]
            elif net in complete:
                found.setdefault((name, port), []).append(sum(middles[net]) / len(middles[net]) - origin)
    return {key: sum(values) / len(values) for key, values in found.items()}


def groups():
    """The slice ports that take one Via2 site together: each carry port alone, and the ports of the two sum
    forms that play one role."""
    found = {}
    for name in SLICES:
        for port in wired_ports(name):
            found.setdefault(("carry" if name == CARRY else "sum", role_of(name, port)), []).append((name, port))
    return found


def place_vias(parts, tracks, pitch):
    """One Via2 site for each wired port of each slice, in the slice's coordinates. Both sum forms take the
    same sites, so that every bit is wired alike. The carry ports are placed first, as they are on the
    critical path, and then the others, the ports with the fewest choices first. Each takes the site
    nearest its target whose riser clears the risers already placed on the probe chain and leaves every
    port still to be placed a site of its own."""
    places = probe(parts, pitch)
    aims = targets(parts, pitch)
    members = groups()
    choices = {}
    for group, together in members.items():
        target = sum(aims[member] for member in together) / len(together)
        lists = [candidates(parts[name], port, target, reach(group[1], tracks)) for name, port in together]
        others = [set(other) for other in lists[1:]]
        common = [site for site in lists[0] if all(site in other for other in others)]
        if not common:
            raise TilerError(f"{' and '.join(name for name, _ in together)} have no Via2 site in common for "
                             f"{' and '.join(port for _, port in together)}, which every bit needs to be wired alike")
        choices[group] = common

    def drawn(group, site, placed):
        """The group's risers on the probe chain at a site, or None where one clashes with those placed."""
        names = {name for name, _ in members[group]}
        role = group[1]
        found = [(nets(bit)[role], riser(r3(origin + site[0]), site[1], reach(role, tracks)))
                 for bit, name, origin in places if name in names]
        if any(clash(net, box, other, box_other, SPACE["metal3"]) for net, box in found for other, box_other in placed):
            return None
        return found

    order = sorted(choices, key=lambda group: (group[1] not in CARRIES, len(choices[group]), group))
    placed = []
    sites = {}
    for index, group in enumerate(order):
        for site in choices[group]:
            found = drawn(group, site, placed)
            if found is None:
                continue
            trial = placed + found
            if all(any(drawn(other, free, trial) is not None for free in choices[other]) for other in order[index + 1:]):
                sites.update({member: site for member in members[group]})
                placed = trial
                break
        else:
            raise TilerError(f"{' and '.join(name for name, _ in members[group])}: the access boxes of "
                             f"{' and '.join(port for _, port in members[group])} hold no Via2 whose Metal3 riser "
                             f"keeps {SPACE['metal3']} um from the other risers")
    return sites


def clash(net, box, other, box_other, space):
    touching = gap(box, box_other) == 0
    return (touching and net != other) or (not touching and near(box, box_other, space))


# plan

def plan(bits, parts, height):
    """The chain's placement, wiring and signal labels from the slices' drawings."""
    names = ports(bits)
    carry, even, odd = (parts[name] for name in SLICES)
    if even.width != odd.width:
        raise TilerError(f"{even.name} is {even.width} um wide and {odd.name} {odd.width} um; "
                         "both sum forms need one width for every bit to have one pitch")
    pitch = r3(carry.width + even.width)
    tracks = track_heights(parts, height)
    sites = place_vias(parts, tracks, pitch)
    width = r3(bits * pitch)
    result = Plan(chain_name(bits), bits, pitch, width, height, [], tracks, sites)

    vias = {}
    for bit in range(bits):
        wanted = nets(bit, bits)
        for name, origin in zip(slices_of(bit), (r3(bit * pitch), r3(bit * pitch + carry.width))):
            result.places.append((name, origin))
            for port in wired_ports(name):
                role = role_of(name, port)
                net, track = wanted[role], track_of(role, bit)
                x, y = r3(origin + sites[(name, port)][0]), sites[(name, port)][1]
                result.shapes += [Shape("via2", net, square(x, y)), Shape("metal3", net, riser(x, y, reach(role, tracks))),
                                  Shape("via3", net, square(x, tracks[track]))]
                vias.setdefault((net, track), []).append(x)
            if "S" in ROLES[name]:
                if "S" not in parts[name].pins:
                    raise TilerError(f"{name} has no S pin")
                pin = tuple(map(r3, parts[name].pins["S"]))
                result.labels.append(Label(wanted["sum"], "metal1", shifted(pin, origin)))

    for (net, track), xs in vias.items():
        box = strap(net, track, xs, tracks[track], width) if net in STRAPS else wire(xs, tracks[track])
        result.shapes.append(Shape("metal4", net, box))
        if net in names:
            result.labels.append(Label(net, "metal4", box))
    check(result.shapes)
    return result


def square(x, y):
    return (r3(x - HALF_VIA), r3(y - HALF_VIA), r3(x + HALF_VIA), r3(y + HALF_VIA))


def wire(xs, height):
    low, high = min(xs) - CAP, max(xs) + CAP
    if high - low < LEAST_LENGTH:
        middle = (low + high) / 2
        low, high = middle - LEAST_LENGTH / 2, middle + LEAST_LENGTH / 2
    return (snap_down(low), r3(height - WIRE / 2), snap_up(high), r3(height + WIRE / 2))


def strap(net, track, xs, height, width):
    if min(xs) - CAP < 0 or max(xs) + CAP > width:
        raise TilerError(f"a Via3 of {net} lies within {CAP} um of the chain's side, where the {track} strap ends")
    return (0.0, r3(height - WIRE / 2), width, r3(height + WIRE / 2))


def check(shapes):
    """Fails where two of the tiler's shapes on one layer touch and belong to different nets, or do not
    touch and are closer than the layer's space."""
    for layer, space in SPACE.items():
        items = sorted((shape for shape in shapes if shape.layer == layer), key=lambda shape: shape.box[0])
        for index, shape in enumerate(items):
            for other in items[index + 1:]:
                if other.box[0] > shape.box[2] + space:
                    break
                if clash(shape.net, shape.box, other.net, other.box, space):
                    distance = gap(shape.box, other.box)
                    what = "touches" if distance == 0 else f"is {distance:.3f} um from"
                    raise TilerError(f"{layer}: {shape.net} at {shape.box} {what} {other.net} at {other.box}; "
                                     f"the space is {space} um")


# slices

def sources(name, sizes_dir=None):
    """A slice's sizes file, schematic and GDS: the committed ones and the built GDS, or a sizes folder's."""
    folder = Path(sizes_dir) / name if sizes_dir else None
    if folder is None:
        return (cells.ROOT / "cells" / name / "sizes.toml", cells.ROOT / "cells" / name / f"{name}.spice",
                cells.ROOT / "build" / "cells" / name / f"{name}.gds")
    return folder / "sizes.toml", folder / f"{name}.spice", folder / f"{name}.gds"


def generator(name):
    path = cells.ROOT / "cells" / name / f"{name}.py"
    if not path.is_file():
        raise TilerError(f"{path}: no layout generator")
    spec = importlib.util.spec_from_file_location(f"isofeed_tiler_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.draw


def drawing(name, sizes_file):
    """The slice as its generator draws it at the sizes given. This runs no Magic."""
    circuit = circuits.build(cells.load(name))
    return generator(name)(name, sizes.load(sizes_file, circuit.sizes))


def read_built(name, gds, schematic, width):
    """The built slice's GDS, checked against the drawing's width, with its supply port boxes."""
    import klayout.db as db

    if not gds.is_file():
        raise TilerError(f"{gds}: no GDS of {name}; make cells builds it")
    if not schematic.is_file():
        raise TilerError(f"{schematic}: no schematic of {name}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise TilerError(f"{gds}: KLayout cannot read it: {error}") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise TilerError(f"{gds}: database unit {layout.dbu} um, not {DBU} um")
    cell = layout.cell(name)
    if cell is None:
        raise TilerError(f"{gds}: no cell {name}")
    outline = layout.find_layer(*OUTLINE)
    box = cell.bbox_per_layer(outline) if outline is not None else db.Box()
    if box.empty():
        raise TilerError(f"{gds}: {name} has no outline on {OUTLINE[0]}/{OUTLINE[1]}")
    if abs(box.width() * DBU - width) > 1e-6:
        raise TilerError(f"{gds}: {name} is {box.width() * DBU:.3f} um wide and its generator draws {width} um "
                         "at these sizes; rebuild the slice")
    supplies = {}
    for layer in ("metal1", "metal2"):
        texts, pins = layout.find_layer(LAYERS[layer], TEXT), layout.find_layer(LAYERS[layer], PIN)
        if texts is None or pins is None:
            continue
        for text in cell.shapes(texts).each():
            if text.is_text() and text.text_string in SUPPLIES:
                point = text.text_pos
                under = [shape.box for shape in cell.shapes(pins).each() if shape.is_box() and shape.box.contains(point)]
                if under:
                    pin = under[0]
                    supplies[text.text_string] = (layer, tuple(r3(v * DBU) for v in (pin.left, pin.bottom, pin.right, pin.top)))
    missing = [port for port in SUPPLIES if port not in supplies]
    if missing:
        raise TilerError(f"{gds}: {name} has no labelled pin shape for {' '.join(missing)}")
    return Built(name, gds, schematic, supplies), r3(box.height() * DBU)


def supply_labels(chain, built):
    """VDD and VSS at the left end of the rails, VREF at both ends of its strap."""
    labels = []
    first, last = chain.places[0], chain.places[-1]
    for port in SUPPLIES:
        layer, box = built[first[0]].supplies[port]
        size = r3(box[3] - box[1])
        start = r3(first[1] + box[0])
        labels.append(Label(port, layer, (start, box[1], r3(start + size), box[3])))
        if port == "VREF":
            layer, box = built[last[0]].supplies[port]
            end = r3(last[1] + box[2])
            labels.append(Label(port, layer, (r3(end - size), box[1], end, box[3])))
    return labels


# outputs

def subckt(path, name):
    """The .subckt block of a cell in a SPICE file, as text, and its ports."""
    text = path.read_text()
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line.strip(), re.I)), None)
    if start is None:
        raise TilerError(f"{path}: no .subckt {name}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index].strip(), re.I)), None)
    if end is None:
        raise TilerError(f"{path}: .subckt {name} has no .ends")
    header = lines[start]
    for line in lines[start + 1:end]:
        if not line.startswith("+"):
            break
        header += " " + line[1:]
    words = [word for word in header.split()[2:] if "=" not in word]
    if not words:
        raise TilerError(f"{path}: .subckt {name} has no ports")
    return "\n".join(lines[start:end + 1]), words


def schematic(bits, schematics):
    """The chain's SPICE text: the slices' subcircuits, then the chain with one instance per slice."""
    name = chain_name(bits)
    used = [CARRY, *dict.fromkeys(SUMS[bit % 2] for bit in range(bits))]
    blocks, orders = [], {}
    for slice_name in used:
        block, order = subckt(schematics[slice_name], slice_name)
        unknown = [port for port in order if port not in ROLES[slice_name] and port not in COMMON]
        if unknown:
            raise TilerError(f"{schematics[slice_name]}: {slice_name} has ports the chain does not wire: {' '.join(unknown)}")
        blocks.append(block)
        orders[slice_name] = order
    lines = [f"* {name}, written by {COMMAND} from the slices' schematics", ""]
    for block in blocks:
        lines += [block, ""]
    lines.append(f".subckt {name} {' '.join(ports(bits))}")
    for bit in range(bits):
        wanted = nets(bit, bits)
        for kind, slice_name in zip(("carry", "sum"), slices_of(bit)):
            connections = " ".join(wanted[role_of(slice_name, port)] for port in orders[slice_name])
            lines.append(f"x{kind}{bit} {connections} {slice_name}")
    lines += [".ends", ""]
    return "\n".join(lines)


def write_gds(chain, built, path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = DBU
    for one in built.values():
        layout.read(str(one.gds))
    top = layout.create_cell(chain.name)
    for name, x in chain.places:
        top.insert(db.CellInstArray(layout.cell(name).cell_index(), db.Trans(nm(x), 0)))

    def box(values):
        return db.Box(*map(nm, values))

    for shape in chain.shapes:
        top.shapes(layout.layer(LAYERS[shape.layer], DRAWING)).insert(box(shape.box))
    for label in chain.labels:
        number = LAYERS[label.layer]
        top.shapes(layout.layer(number, DRAWING)).insert(box(label.box))
        top.shapes(layout.layer(number, PIN)).insert(box(label.box))
        x, y = label.point
        top.shapes(layout.layer(number, TEXT)).insert(db.Text(label.text, db.Trans(nm(x), nm(y))))
    layout.write(str(path))


def nm(value):
    return round(value / DBU)


def tile(bits, out, sizes_dir=None):
    """Writes OUT/ftl_hs_rcaN.gds and .spice, and gives the plan."""
    ports(bits)
    parts, built, heights = {}, {}, set()
    for name in SLICES:
        sizes_file, spice, gds = sources(name, sizes_dir)
        parts[name] = drawing(name, sizes_file)
        built[name], height = read_built(name, gds, spice, parts[name].width)
        heights.add(height)
    if len(heights) != 1:
        raise TilerError(f"the slices' outlines differ in height: {' '.join(map(str, sorted(heights)))} um")
    result = plan(bits, parts, heights.pop())
    result.labels += supply_labels(result, built)
    text = schematic(bits, {name: built[name].schematic for name in SLICES})

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write_gds(result, {name: built[name] for name in dict.fromkeys(name for name, _ in result.places)},
              out / f"{result.name}.gds")
    (out / f"{result.name}.spice").write_text(text)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {COMMAND}", description="tile an HS ripple-carry chain")
    parser.add_argument("--bits", type=int, required=True, help="bits of the chain")
    parser.add_argument("--out", required=True, help="folder for ftl_hs_rcaN.gds and ftl_hs_rcaN.spice")
    parser.add_argument("--sizes-dir", help="a folder with NAME/sizes.toml, NAME/NAME.spice and NAME/NAME.gds for each "
                        "slice (default: the committed sizes and schematics and the GDS in build/cells)")
    args = parser.parse_args(argv)
    try:
        result = tile(args.bits, args.out, args.sizes_dir)
    except (ValueError, OSError, magic.MagicError) as error:
        print(f"tiler: {error}", file=sys.stderr)
        return 1
    print(f"{result.name}: {result.bits} bits at a {result.pitch:.2f} um pitch, {result.width:.2f} um by "
          f"{result.height:.2f} um, in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
