"""Drawing of slices on the row template: rails, taps, wells, transistor strips, contacts and vias."""

from dataclasses import dataclass, field

from isofeed.layout import rules, template
from isofeed.layout.magic import Tcl

WIDE_CONTACT_TO_GATE = 0.23
POLY_PAD = round(rules.Cnt_a + 2 * rules.Cnt_d, 3)
# An uncontacted series node is drawn wider than the poly space so that a poly
# pad beside a neighbouring gate line keeps Gat_b from it.
SERIES_SPACE = round((POLY_PAD - template.GATE_LENGTH) / 2 + rules.Gat_b, 3)
# from a narrow gate to the contact in the taller part of a stepped node
STEP_ENCLOSURE = round(rules.Gat_d + rules.Cnt_c, 3)
# Magic keeps a pFET pSD.i + pSD.d1 from the well tap's Activ, where the template's PMOS row ends.
TAP_SPACE = round(rules.pSD_i + rules.pSD_d1, 3)
PMOS_TOP = round(template.WELL_TAP[0] - TAP_SPACE, 3)


@dataclass
class Gate:
    net: str
    width: float
    x0: float
    x1: float
    y0: float
    y1: float

    @property
    def x(self):
        return round((self.x0 + self.x1) / 2, 3)


@dataclass
class Node:
    net: str
    x0: float
    x1: float
    y0: float
    y1: float
    contacted: bool

    @property
    def x(self):
        if self.contacted and hasattr(self, "x0c"):
            return round((self.x0c + self.x1c) / 2, 3)
        return round((self.x0 + self.x1) / 2, 3)


@dataclass
class Strip:
    gates: list = field(default_factory=list)
    nodes: list = field(default_factory=list)
    x1: float = 0.0


def r3(value):
    return round(value, 3)


def node_span(items, index, series=SERIES_SPACE, wide=(), spans=None, tall=()):
    """Width of the node at items[index] of a strip. spans gives a wider width for some contacted nodes,
    and tall names end nodes drawn tall for their contact whatever the width of their gate."""
    if spans and index in spans:
        least = node_span(items, index, series, wide, tall=tall)
        if spans[index] < least - 1e-9 or not items[index]:
            raise ValueError(f"node {index} cannot be {spans[index]} um wide; it needs {least} um and a contact")
        return r3(spans[index])
    item = items[index]
    end = index in (0, len(items) - 1)
    gap = WIDE_CONTACT_TO_GATE if item in wide else rules.Cnt_f
    if end and (stepped(items[1 if index == 0 else index - 1][1]) or index in tall):
        return r3(rules.Cnt_c + rules.Cnt_a + STEP_ENCLOSURE)
    if end:
        return r3(rules.Cnt_c + rules.Cnt_a + gap)
    if not item:
        return series
    if raised(items[index - 1][1], items[index + 1][1]):
        return r3(rules.Cnt_a + 2 * STEP_ENCLOSURE)
    if stepped(items[index - 1][1], items[index + 1][1]):
        return r3(gap + rules.Cnt_a + STEP_ENCLOSURE)
    return r3(2 * gap + rules.Cnt_a)


def gate_offset(items, gate, series=SERIES_SPACE, wide=(), spans=None, tall=()):
    """Distance from the start of a strip to the left edge of its gate-th gate."""
    nodes = sum(node_span(items, index, series, wide, spans, tall) for index in range(0, 2 * gate + 1, 2))
    return r3(nodes + gate * template.GATE_LENGTH)


def positions(items, x0, series=SERIES_SPACE, wide=(), spans=None, tall=()):
    """Left and right edges of every item of a strip drawn from x0."""
    edges = []
    x = x0
    for index, item in enumerate(items):
        step = template.GATE_LENGTH if index % 2 else node_span(items, index, series, wide, spans, tall)
        edges.append((r3(x), r3(x + step)))
        x = r3(x + step)
    return edges


def stepped(*widths):
    """Whether a contacted node beside gates of these widths takes its contact in a taller part."""
    return len(set(widths)) == len(widths) and min(widths) < round(rules.Cnt_a + 2 * rules.Cnt_c, 3)


def raised(left, right):
    """Whether a contacted node between gates of these widths, both too narrow for a contact, takes its
    contact in a taller middle part that steps down Gat_d short of either gate."""
    return max(left, right) < round(rules.Cnt_a + 2 * rules.Cnt_c, 3)


class Slice(Tcl):
    """One row cell: the template's rails, taps and wells, then what the generator draws."""

    def __init__(self, name, sites, vref=True):
        super().__init__(name, r3(sites * template.SITE_WIDTH))
        self.sites = sites
        self.vref = vref
        self.pins = {}
        self.access = {}
        self.draw_template()

    def draw_template(self):
        w = self.width
        self.paint("metal1", 0, template.VSS_RAIL[0], w, template.VSS_RAIL[1])
        self.paint("metal1", 0, template.VDD_RAIL[0], w, template.VDD_RAIL[1])
        self.paint("psd", 0, template.SUBSTRATE_TAP[0], w, template.SUBSTRATE_TAP[1])
        self.paint("nsd", 0, template.WELL_TAP[0], w, template.WELL_TAP[1])
        over = template.NWELL_OVERHANG
        self.paint("nwell", -over, template.NWELL[0], w + over, template.NWELL[1])
        half = template.TAP_CONTACT / 2
        for k in range(self.sites):
            x = template.TAP_CONTACT_FIRST_X + k * template.TAP_CONTACT_PITCH
            if x + template.TAP_CONTACT > w:
                break
            self.paint("psc", x, -half, x + template.TAP_CONTACT, half)
            centre = sum(template.WELL_TAP) / 2
            self.paint("nsc", x, centre - half, x + template.TAP_CONTACT, centre + half)
        if self.vref:
            low, high = template.vref_track()
            self.paint("metal2", 0, low, w, high)

    def strip(self, kind, x0, items, y0=None, window=None, series=SERIES_SPACE, windows=None, wide=(), spans=None,
              tall=()):
        """A diffusion strip from x0: items alternate a node (net, or '' for an uncontacted series node)
        and a gate (net, width), each gate one finger. Width steps are allowed only at contacted nodes.
        Nodes named in wide keep WIDE_CONTACT_TO_GATE from their gates, room for a Metal1 riser between
        gate pads. spans widens the nodes at some indices, whose contact then lies beside the next gate,
        and tall names end nodes drawn tall for a contact in their window."""
        diffusion, contact = ("ndiff", "ndc") if kind == "nmos" else ("pdiff", "pdc")
        y0 = y0 if y0 is not None else (template.NMOS_ACTIVE[0] if kind == "nmos" else template.PMOS_ACTIVE[0])
        limit = template.FINGER_LIMITS[kind]
        if len(items) % 2 == 0 or not items[0] or not items[-1]:
            raise ValueError(f"{self.name}: a strip starts and ends with a contacted node")
        strip = Strip()
        x = x0
        for index, item in enumerate(items):
            if index % 2:
                net, width = item
                if width > limit + 1e-9:
                    raise ValueError(f"{self.name}: {kind} gate {net} is {width} um wide, over the finger limit of "
                                     f"{limit} um; the generator splits wider devices into fingers")
                if kind == "pmos" and y0 + width > PMOS_TOP + 1e-9:
                    space = r3(template.WELL_TAP[0] - y0 - width)
                    raise ValueError(f"{self.name}: PMOS gate {net} is {width} um wide and ends {space} um from the "
                                     f"well tap, under the {TAP_SPACE} um of pSD.i and pSD.d1; the row draws PMOS "
                                     f"fingers up to {r3(PMOS_TOP - y0)} um")
                strip.gates.append(Gate(net, width, x, r3(x + template.GATE_LENGTH), y0, r3(y0 + width)))
                x = r3(x + template.GATE_LENGTH)
            else:
                span = node_span(items, index, series, wide, spans, tall)
                strip.nodes.append(Node(item, x, r3(x + span), y0, y0, bool(item)))
                x = r3(x + span)
        strip.x1 = x
        # diffusion
        # Each gate is drawn at its own width and each node as its neighbours need.
        for gate in strip.gates:
            self.paint(diffusion, gate.x0, y0, gate.x1, gate.y1)
        for index, node in enumerate(strip.nodes):
            left = strip.gates[index - 1] if index > 0 else None
            right = strip.gates[index] if index < len(strip.gates) else None
            heights = [g.width for g in (left, right) if g]
            if not node.contacted:
                if len(set(heights)) > 1:
                    raise ValueError(f"{self.name}: width step at an uncontacted node near x = {node.x0}")
                self.paint(diffusion, node.x0, y0, node.x1, r3(y0 + heights[0]))
                node.y1 = r3(y0 + heights[0])
                continue
            low, high = min(heights), max(heights)
            node.y1 = r3(y0 + low)
            limit = (windows or {}).get(node.net, window)
            if len(heights) == 2 and raised(*heights):
                self.raised_node(node, diffusion, contact, y0, heights, limit)
                continue
            tall_left = len(heights) == 2 and heights[0] > heights[1]
            lifted = len(heights) == 1 and (stepped(low) or 2 * index in tall)
            if lifted:
                # An end node beside a narrow gate is drawn tall enough for a contact within its window,
                # stepping down Gat_d short of the gate.
                floor = max(y0 + rules.Cnt_c, limit[0]) if limit else y0 + rules.Cnt_c
                high = r3(floor - y0 + rules.Cnt_a + rules.Cnt_c)
                tall_left = index == 0
                heights = [low, high]
            widened = bool(spans) and 2 * index in spans and right is not None
            if high == low:
                self.paint(diffusion, node.x0, y0, node.x1, r3(y0 + high))
            else:
                # The taller part stops Gat_d short of the narrower gate, whose poly runs on past its Activ.
                # In a widened node it keeps only the width the node would have had, by the taller gate.
                if tall_left:
                    self.paint(diffusion, node.x0, y0, r3(node.x1 - rules.Gat_d), r3(y0 + high))
                    self.paint(diffusion, node.x0, y0, node.x1, r3(y0 + low))
                else:
                    start = node.x0 + rules.Gat_d
                    if widened:
                        start = node.x1 - node_span(items, 2 * index, series, wide, tall=tall) + rules.Gat_d
                    self.paint(diffusion, r3(start), y0, node.x1, r3(y0 + high))
                    self.paint(diffusion, node.x0, y0, node.x1, r3(y0 + low))
            gap = WIDE_CONTACT_TO_GATE if node.net in wide else rules.Cnt_f
            cx0 = r3(node.x0 + (rules.Cnt_c if index == 0 else gap))
            if widened:
                cx0 = r3(node.x1 - gap - rules.Cnt_a)
            cy0, cy1 = r3(y0 + rules.Cnt_c), r3(y0 + low - rules.Cnt_c)
            if len(heights) == 2 and (stepped(*heights) or lifted):
                # The narrower gate leaves no room for a contact, so it goes in the taller part, on the
                # taller gate's side.
                cy1 = r3(y0 + high - rules.Cnt_c)
                if not tall_left:
                    cx0 = r3(node.x1 - (rules.Cnt_c if index == len(strip.nodes) - 1 else gap) - rules.Cnt_a)
                elif widened:
                    cx0 = r3(node.x1 - STEP_ENCLOSURE - rules.Cnt_a)
            if limit:
                cy0, cy1 = max(cy0, limit[0]), min(cy1, limit[1])
            if r3(cy1 - cy0) < rules.Cnt_a:
                raise ValueError(f"{self.name}: {kind} node {node.net} is too narrow for a contact")
            self.paint(contact, cx0, cy0, r3(cx0 + rules.Cnt_a), cy1)
            node.x0c, node.x1c, node.y0c, node.y1c = cx0, r3(cx0 + rules.Cnt_a), cy0, cy1
        for gate in strip.gates:
            self.paint("poly", gate.x0, r3(gate.y0 - rules.Gat_c), gate.x1, r3(gate.y1 + rules.Gat_c))
        return strip

    def raised_node(self, node, diffusion, contact, y0, heights, limit):
        """A node between two gates too narrow for a contact: each gate keeps Activ of its own width
        beside it, and the contact sits in a taller middle part."""
        left, right = heights
        self.paint(diffusion, node.x0, y0, node.x1, r3(y0 + min(heights)))
        if left > right:
            self.paint(diffusion, node.x0, y0, r3(node.x1 - rules.Gat_d), r3(y0 + left))
        elif right > left:
            self.paint(diffusion, r3(node.x0 + rules.Gat_d), y0, node.x1, r3(y0 + right))
        cy0 = r3(max(y0 + rules.Cnt_c, limit[0]) if limit else y0 + rules.Cnt_c)
        if limit and cy0 + rules.Cnt_a > limit[1] + 1e-9:
            raise ValueError(f"{self.name}: node {node.net} has no room for a contact in its window")
        self.paint(diffusion, r3(node.x0 + rules.Gat_d), y0, r3(node.x1 - rules.Gat_d), r3(cy0 + rules.Cnt_a + rules.Cnt_c))
        cx0 = r3(node.x0 + STEP_ENCLOSURE)
        self.paint(contact, cx0, cy0, r3(cx0 + rules.Cnt_a), r3(cy0 + rules.Cnt_a))
        node.x0c, node.x1c, node.y0c, node.y1c = cx0, r3(cx0 + rules.Cnt_a), cy0, r3(cy0 + rules.Cnt_a)

    def metal1_on(self, node, y0=None, y1=None):
        """Metal1 over a node's contacts, stretched to y0 and y1 where given."""
        low = min(r3(node.y0c - rules.M1_c1), y0) if y0 is not None else r3(node.y0c - rules.M1_c1)
        high = max(r3(node.y1c + rules.M1_c1), y1) if y1 is not None else r3(node.y1c + rules.M1_c1)
        self.paint("metal1", node.x0c, low, node.x1c, high)

    def poly(self, x0, y0, x1, y1):
        self.paint("poly", r3(min(x0, x1)), r3(min(y0, y1)), r3(max(x0, x1)), r3(max(y0, y1)))

    def poly_contact(self, x, y, metal="wide"):
        """Poly pad, contact and Metal1 centred on (x, y)."""
        half = POLY_PAD / 2
        self.paint("poly", r3(x - half), r3(y - half), r3(x + half), r3(y + half))
        c = rules.Cnt_a / 2
        self.paint("pc", r3(x - c), r3(y - c), r3(x + c), r3(y + c))
        if metal == "wide":
            self.paint("metal1", r3(x - c - rules.M1_c1), r3(y - c), r3(x + c + rules.M1_c1), r3(y + c))
        else:
            self.paint("metal1", r3(x - c), r3(y - c - rules.M1_c1), r3(x + c), r3(y + c + rules.M1_c1))

    def via(self, x, y, landing=None, upright=False):
        """Via1 centred on (x, y) with Metal1 and Metal2 landings, their end caps along x, or the
        Metal2 one along y where upright. landing gives a larger Metal1 pad (width, height)."""
        v = rules.V1_a / 2
        mw, mh = landing or (rules.V1_a + 2 * rules.V1_c1, rules.V1_a + 2 * rules.V1_c)
        self.paint("metal1", r3(x - mw / 2), r3(y - mh / 2), r3(x + mw / 2), r3(y + mh / 2))
        dx, dy = (rules.Mn_c, rules.Mn_c1) if upright else (rules.Mn_c1, rules.Mn_c)
        self.paint("metal2", r3(x - v - dx), r3(y - v - dy), r3(x + v + dx), r3(y + v + dy))
        # Magic's via1 area carries the 5 nm Metal2 border of its cut
        self.paint("via1", r3(x - v - rules.Mn_c), r3(y - v - rules.Mn_c), r3(x + v + rules.Mn_c), r3(y + v + rules.Mn_c))

    def m1(self, x0, y0, x1, y1):
        self.paint("metal1", r3(min(x0, x1)), r3(min(y0, y1)), r3(max(x0, x1)), r3(max(y0, y1)))

    def m1_path(self, points):
        half = rules.M1_a / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.m1(r3(min(xa, xb) - half), r3(min(ya, yb) - half), r3(max(xa, xb) + half), r3(max(ya, yb) + half))

    def m2_path(self, points):
        half = rules.Mn_a / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.paint("metal2", r3(min(xa, xb) - half), r3(min(ya, yb) - half), r3(max(xa, xb) + half), r3(max(ya, yb) + half))

    def pin(self, name, x0, y0, x1, y1, direction="input"):
        self.paint("metal1", x0, y0, x1, y1)
        self.port(name, "metal1", x0, y0, x1, y1, direction=direction)
        self.pins[name] = (x0, y0, x1, y1)

    def access_box(self, net, x0, y0, x1, y1):
        """Records Metal2 of a pin's own net, drawn already, on which a tiler may put Via2 anywhere
        along the box with Metal2's enclosure. Nothing of the slice lies on Metal3 or above."""
        if r3(y1 - y0) < rules.Mn_a or r3(x1 - x0) < r3(rules.Vn_a + 2 * rules.Vn_c1):
            raise ValueError(f"{self.name}: the access box of {net} is too small for Via2")
        self.access.setdefault(net, []).append((r3(x0), r3(y0), r3(x1), r3(y1)))

    def supply_ports(self):
        w = self.width
        if self.vref:
            low, high = template.vref_track()
            self.port("VREF", "metal2", 0, low, w, high, use="signal", direction="inout")
        self.port("VDD", "metal1", 0, template.VDD_RAIL[0], w, template.VDD_RAIL[1], use="power", direction="inout")
        self.port("VSS", "metal1", 0, template.VSS_RAIL[0], w, template.VSS_RAIL[1], use="ground", direction="inout")

    def gate_pad(self, gate, y, side="centre", metal="tall", top=None):
        """Extends a gate's poly to a pad centred at height y, the pad flush with one side of the gate
        line where a neighbour needs room. Returns the contact centre."""
        shift = {"centre": 0.0, "left": -(POLY_PAD - template.GATE_LENGTH) / 2, "right": (POLY_PAD - template.GATE_LENGTH) / 2}[side]
        x = r3(gate.x + shift)
        start = top if top is not None else gate.y1
        if y > start:
            self.poly(gate.x0, start, gate.x1, y)
        else:
            self.poly(gate.x0, y, gate.x1, gate.y0)
        self.poly_contact(x, y, metal="wide" if metal == "wide" else "tall")
        return x

    def inverters(self, x0, items, wn, wp, nmos_window, pmos_window):
        """Static inverters with shared poly: an NMOS strip and a PMOS strip on the same columns.
        items are NMOS strip items; VSS in them becomes VDD on the PMOS side."""
        nmos = self.strip("nmos", x0, [(net, wn) if isinstance(net, str) and i % 2 else net
                                       for i, net in enumerate(items)], window=nmos_window)
        pmos = self.strip("pmos", x0, [("VDD" if net == "VSS" else net) if i % 2 == 0 else (net, wp)
                                       for i, net in enumerate(items)], window=pmos_window)
        for low, high in zip(nmos.gates, pmos.gates):
            self.poly(low.x0, low.y1, low.x1, high.y0)
        return nmos, pmos

    def via2(self, x, y):
        """Via2 centred on (x, y) with a Metal2 landing along y and a Metal3 landing along x."""
        v = rules.Vn_a / 2
        self.paint("metal2", r3(x - v - rules.Vn_c), r3(y - v - rules.Vn_c1), r3(x + v + rules.Vn_c), r3(y + v + rules.Vn_c1))
        self.paint("metal3", r3(x - v - rules.Mn_c1), r3(y - v - rules.Mn_c), r3(x + v + rules.Mn_c1), r3(y + v + rules.Mn_c))
        # Magic's via2 area carries the 5 nm Metal2 border of its cut
        self.paint("via2", r3(x - v - rules.Vn_c), r3(y - v - rules.Vn_c), r3(x + v + rules.Vn_c), r3(y + v + rules.Vn_c))

    def m3_path(self, points):
        half = rules.Mn_a / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.paint("metal3", r3(min(xa, xb) - half), r3(min(ya, yb) - half), r3(max(xa, xb) + half), r3(max(ya, yb) + half))

    def stack(self, x, y_from, y_to, stretch="middle"):
        """Via1 at y_from, a Metal2 riser and Via2 at y_to, all at x. A short riser is stretched
        about its middle, or down or up, to Metal2's least area."""
        self.via(x, y_from, landing=(rules.V1_a + 2 * rules.V1_c, rules.V1_a + 2 * rules.V1_c1), upright=True)
        low, high = min(y_from, y_to), max(y_from, y_to)
        least = rules.Mn_d / rules.Mn_a - rules.Mn_a
        if high - low < least:
            if stretch == "down":
                low = high - least
            elif stretch == "up":
                high = low + least
            else:
                middle = (low + high) / 2
                low, high = middle - least / 2, middle + least / 2
        self.m2_path([(x, r3(low)), (x, r3(high))])
        self.via2(x, y_to)
