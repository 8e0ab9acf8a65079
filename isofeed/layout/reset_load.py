"""Load and reset PMOS of an HS slice, drawn over the reset NMOS at the right end of its block."""

from isofeed.layout import rules, template
from isofeed.layout.slice import POLY_PAD, gate_offset, positions, r3, raised, stepped

# contact windows
# Contacts start at FLOOR where their Activ leaves room, which the VDD contacts need to clear the reset
# NMOS's Vref risers below them; a VDD end node is drawn tall for it where its gate is short. The drain
# contacts stop low, under the CLK pin.
LOWEST = r3(template.PMOS_ACTIVE[0] + rules.Cnt_c)
FLOOR = 2.23
TOP = 2.80
DRAIN_TOP = 2.60

# Vref drops from the PMOS land high on the strap, clear of the channel pads below.
VREF_VIA = 1.935
PIN_BOTTOM = r3(DRAIN_TOP + rules.M1_c1 + rules.M1_b)
PIN_TOP = r3(template.VDD_RAIL[0] - rules.M1_b)
PAD_METAL = r3(rules.Cnt_a / 2 + rules.M1_c1)
# from a gate's Activ to the centre of a pad that clears it by Cnt_e
PAD_CLEAR = r3(rules.Cnt_e + rules.Cnt_a / 2)
LANDING = r3(rules.V1_a + 2 * rules.V1_c1)
UPRIGHT = (r3(rules.V1_a + 2 * rules.V1_c), LANDING)
WIDE_LANDING = (0.36, 0.25)
M2_HALF = r3(rules.Mn_a / 2)
# Metal2 of the CLK access, long enough for Mn_d at the height of the via's landing
ACCESS_LENGTH = 0.53
# The CLK access via sits a little left of its pad, clear of the VDD drop beside the load.
ACCESS_SHIFT = 0.03


class ResetLoad:
    """The reset PMOS fingers, then the load fingers, on one strip. The first load finger's CLK gate
    line is the first reset NMOS finger's carried on up, and the strip is placed to line them up.

    NCLK pads sit above the reset fingers on the NCLK track while they are short enough, and the CLK
    pad above the first load finger. A taller group is joined by a poly bar above its fingers that
    runs out past the strip's end to a pad beside it: NCLK's on the left, CLK's on the right."""

    def __init__(self, drain, reset, load, nclk_track):
        self.drain = drain
        self.reset_count, self.reset_width = reset
        self.load_count, self.load_width = load
        self.nclk_track = nclk_track
        items = ["VREF" if self.reset_count % 2 else drain]
        for index in range(1, self.reset_count + 1):
            items += [("NCLK", self.reset_width), drain if (self.reset_count - index) % 2 == 0 else "VREF"]
        for index in range(1, self.load_count + 1):
            items += [("CLK", self.load_width), "VDD" if index % 2 else drain]
        self.items = items
        nodes = {net: [index for index in range(0, len(items), 2) if items[index] == net] for net in ("VREF", drain, "VDD")}
        self.windows = {net: (FLOOR if all(room(items, index, FLOOR) for index in indices) else LOWEST, TOP)
                        for net, indices in nodes.items()}
        self.windows["VDD"] = (FLOOR, TOP)
        self.windows[drain] = (self.windows[drain][0], DRAIN_TOP)
        self.tall = tuple(index for index in nodes["VDD"] if not room(items, index, FLOOR))
        self.reset_top = r3(template.PMOS_ACTIVE[0] + self.reset_width)
        self.load_top = r3(template.PMOS_ACTIVE[0] + self.load_width)
        self.nclk_above = self.reset_top + PAD_CLEAR <= nclk_track + 1e-9
        # The drain beside the CLK pad may be as tall as the reset fingers, so the pad clears both.
        self.clk_y = r3(max(max(self.reset_top, self.load_top) + PAD_CLEAR, PIN_BOTTOM + PAD_METAL))
        self.clk_above = self.clk_y + PAD_METAL <= PIN_TOP + 1e-9
        self.load_offset = gate_offset(items, self.reset_count, tall=self.tall)
        self.edges = positions(items, 0.0, tall=self.tall)
        self.length = self.edges[-1][1]
        # the access via for CLK, low enough for its landing to keep M1_b from the VDD rail
        self.clk_via_y = r3(min(nclk_track + 0.045, PIN_TOP - LANDING / 2))

    def least_x0(self, poly_right, metal_right):
        """The least start of the strip beside poly and Metal1 ending at poly_right and metal_right."""
        least = max(poly_right + rules.Gat_d, metal_right + rules.M1_b - rules.Cnt_c)
        if not self.nclk_above:
            least = max(least, poly_right + rules.Gat_b + PAD_CLEAR + POLY_PAD / 2,
                        metal_right + rules.M1_b + PAD_CLEAR + WIDE_LANDING[0] / 2)
        return r3(least)

    def right_end(self, x0):
        """The right edge of the strip, or of the CLK pad beside it."""
        end = r3(x0 + self.length)
        if not self.clk_above:
            end = r3(end + PAD_CLEAR + POLY_PAD / 2)
        return end

    def centres(self, x0, net):
        """Centres of the nodes of net, for a strip from x0."""
        return [r3(x0 + (low + high) / 2) for index, (low, high) in enumerate(self.edges)
                if index % 2 == 0 and self.items[index] == net]

    def draw(self, cell, x0, resets):
        """Draws the strip from x0 over resets, the reset NMOS gates, and its gate contacts, CLK pin and
        CLK access. Returns the strip and the NCLK via centres, where the NCLK track ends."""
        pmos = cell.strip("pmos", x0, self.items, windows=self.windows, tall=self.tall)
        nclk = [gate for gate in pmos.gates if gate.net == "NCLK"]
        clk = [gate for gate in pmos.gates if gate.net == "CLK"]
        if abs(clk[0].x - resets[0].x) > 1e-6:
            raise ValueError(f"{cell.name}: the load's CLK gate does not line up with the reset's")
        cell.poly(resets[0].x0, resets[0].y1, resets[0].x1, clk[0].y0)

        # reset NMOS gates joined above their Activ
        if len(resets) > 1:
            bar(cell, resets[0].x0, resets[-1].x1, resets[0].y1, resets)

        # diffusion nets
        for node in pmos.nodes:
            if node.net == "VDD":
                cell.metal1_on(node, y1=r3(template.VDD_RAIL[0] + 0.1))
            elif node.net == "VREF":
                cell.metal1_on(node, y0=VREF_VIA)
                cell.via(node.x, VREF_VIA)
            else:
                cell.metal1_on(node)

        # NCLK
        track = self.nclk_track
        if self.nclk_above:
            pads = [cell.gate_pad(gate, track, side="left", metal="wide", top=gate.y1) for gate in nclk]
            for x in pads:
                cell.via(x, track, landing=WIDE_LANDING if len(pads) == 1 else None)
            if len(pads) > 1:
                cell.m1(pads[0], r3(track - rules.Cnt_a / 2), pads[-1], r3(track + rules.Cnt_a / 2))
            vias = pads
        else:
            side = r3(x0 - PAD_CLEAR)
            self.side_pad(cell, side, track, nclk, activ_top(pmos, nclk), "wide")
            cell.via(side, track, landing=WIDE_LANDING)
            vias = [side]

        # CLK
        y = self.clk_via_y
        if self.clk_above:
            if len(clk) > 1:
                bar(cell, clk[0].x0, clk[-1].x1, activ_top(pmos, clk), clk)
            x = cell.gate_pad(clk[0], self.clk_y, side="left", top=clk[0].y1)
            via = r3(x - ACCESS_SHIFT)
            cell.pin("CLK", r3(via - UPRIGHT[0] / 2), PIN_BOTTOM, r3(x + rules.Cnt_a / 2), PIN_TOP)
            box = (r3(via - M2_HALF), r3(y - LANDING / 2), r3(via - M2_HALF + ACCESS_LENGTH), r3(y + LANDING / 2))
        else:
            via = r3(pmos.x1 + PAD_CLEAR)
            self.side_pad(cell, via, y, clk, activ_top(pmos, clk), "tall")
            cell.pin("CLK", r3(via - UPRIGHT[0] / 2), PIN_BOTTOM, r3(via + UPRIGHT[0] / 2), r3(y + LANDING / 2))
            box = (r3(via + M2_HALF - ACCESS_LENGTH), r3(y - LANDING / 2), r3(via + M2_HALF), r3(y + LANDING / 2))
        cell.via(via, y, landing=UPRIGHT, upright=True)
        cell.paint("metal2", *box)
        cell.access_box("CLK", *box)
        return pmos, vias

    def side_pad(self, cell, x, y, gates, top, metal):
        """A gate pad at (x, y) beside the strip, joined to the gate lines by a poly bar above Activ
        that ends at top."""
        half = POLY_PAD / 2
        reach = gates[-1].x1 if x < gates[0].x0 else gates[0].x0
        low, high = bar(cell, min(r3(x - half), reach), max(r3(x + half), reach), top, gates)
        cell.poly(r3(x - half), min(y, low), r3(x + half), max(y, high))
        cell.poly_contact(x, y, metal=metal)


def room(items, index, floor):
    """Whether the node at items[index] holds a contact from floor up within the Activ that its gates
    give it."""
    widths = [items[side][1] for side in (index - 1, index + 1) if 0 <= side < len(items)]
    if len(widths) == 1 and stepped(*widths) or len(widths) == 2 and raised(*widths):
        return True
    height = max(widths) if stepped(*widths) else min(widths)
    return r3(template.PMOS_ACTIVE[0] + height - rules.Cnt_c - floor) >= rules.Cnt_a


def activ_top(strip, gates):
    """The top of the Activ of gates and of the nodes between and beside them."""
    first, last = strip.gates.index(gates[0]), strip.gates.index(gates[-1])
    nodes = strip.nodes[first:last + 2]
    return r3(max([gate.y1 for gate in gates] + [node.y1c + rules.Cnt_c for node in nodes]))


def bar(cell, x0, x1, top, gates):
    """Poly joining the gate lines from x0 to x1, Gat_d above Activ that ends at top. Each gate line
    runs on up to the bar, since a node beside a short gate may be taller than the gate's end cap."""
    low = r3(top + rules.Gat_d)
    high = r3(low + template.GATE_LENGTH)
    cell.poly(x0, low, x1, high)
    for gate in gates:
        cell.poly(gate.x0, gate.y1, gate.x1, high)
    return low, high
