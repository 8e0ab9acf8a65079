import math
import sys

from isofeed.layout import generate, rules, sizes, template
from isofeed.layout.reset_load import ResetLoad
from isofeed.layout.slice import POLY_PAD, Slice, node_span, positions, r3

LEFT = 0.14
RIGHT = 0.12
NMOS_CONTACTS = (0.55, 1.00)

CHANNEL = template.CHANNEL
GATE_TRACK = 1.425
F_TRACK = 0.55
CON_TRACK = 0.97
CON_UP_TRACK = 2.35
NCLK_TRACK = 3.235
B_TRACK = 2.78
CI_ROW = 3.26
VREF_VIA = 1.845
B_LANDING = (0.36, 0.25)


class Plan:
    """Where the carry's strips lie for a set of widths.

    The NMOS strip holds the CI pairs, all but one of the A-B pairs, the footers, the last A-B pair and
    the reset fingers, and the load and reset PMOS lie over its right end. An odd footer count ends on
    VSS, so the last A-B pair then starts a strip of its own. The CON node before the reset fingers is
    widened where the PMOS strip would otherwise come too near the last B gate."""

    def __init__(self, widths):
        self.block, self.block_width = sizes.fingers(widths["nmos.block"], "nmos.block")
        self.footers, self.footer_width = sizes.fingers(widths["nmos.footer"], "nmos.footer")
        self.resets, self.reset_width = sizes.fingers(widths["nmos.reset"], "nmos.reset")
        self.pull_up = ResetLoad("CON", sizes.fingers(widths["pmos.reset"], "pmos"),
                                 sizes.fingers(widths["pmos.load"], "pmos"), NCLK_TRACK)
        self.strips = self.chain()
        self.spans = {}
        self.place()
        least = self.pull_up.least_x0(*self.last_b())
        if least > self.pmos_x0 + 1e-9:
            index = len(self.strips[-1]) - 2 * self.resets - 1
            self.spans = {index: r3(node_span(self.strips[-1], index) + least - self.pmos_x0)}
            self.place()
        end = max(self.x1s[-1], self.pull_up.right_end(self.pmos_x0))
        self.sites = math.ceil(r3(end + RIGHT) / template.SITE_WIDTH - 1e-9)

    def chain(self):
        b, f, n = self.block_width, self.footer_width, self.reset_width
        first = ["CON"]
        for index in range(2 * self.block):
            first += [("CI", b), "", ("B", b), "f"] if index % 2 == 0 else [("A", b), "", ("CI", b), "CON"]
        for index in range(2 * self.block - 1):
            first += [("B", b), "", ("A", b), "f" if index % 2 == 0 else "CON"]
        for index in range(self.footers):
            first += [("NCLK", f), "VSS" if index % 2 == 0 else "f"]
        last = [("B", b), "", ("A", b), "CON"]
        for index in range(self.resets):
            last += [("CLK", n), "VREF" if index % 2 == 0 else "CON"]
        if self.footers % 2:
            return [first, ["f"] + last]
        return [first + last]

    def place(self):
        self.x0s, self.x1s, self.edges = [], [], []
        x = LEFT
        for number, items in enumerate(self.strips):
            spans = self.spans if number == len(self.strips) - 1 else None
            edges = positions(items, x, spans=spans)
            self.x0s.append(x)
            self.edges.append(edges)
            self.x1s.append(edges[-1][1])
            x = r3(edges[-1][1] + rules.Act_b)
        items, edges = self.strips[-1], self.edges[-1]
        first_clk = next(index for index, item in enumerate(items) if index % 2 and item[0] == "CLK")
        self.pmos_x0 = r3(edges[first_clk][0] - self.pull_up.load_offset)

    def last_b(self):
        """Right edges of the last B gate's poly pad and Metal1 landing."""
        items, edges = self.strips[-1], self.edges[-1]
        index = max(index for index, item in enumerate(items) if index % 2 and item[0] == "B")
        centre = r3(sum(edges[index]) / 2)
        return r3(centre + POLY_PAD / 2), r3(centre + B_LANDING[0] / 2)


def draw(name, w):
    plan = Plan(w)
    cell = Slice(name, plan.sites)
    nodes, gates, beside = [], [], []
    for number, items in enumerate(plan.strips):
        spans = plan.spans if number == len(plan.strips) - 1 else None
        strip = cell.strip("nmos", plan.x0s[number], items, window=NMOS_CONTACTS, spans=spans)
        nodes += [node for node in strip.nodes if node.contacted]
        gates += strip.gates
        beside += [neighbour_width(items, index, spans) for index in range(1, len(items), 2)]
    con = [node for node in nodes if node.net == "CON"]
    con_left = con[0]
    fs = [node for node in nodes if node.net == "f"]

    # diffusion nets
    for node in nodes:
        if node.net == "VSS":
            cell.metal1_on(node, y0=0.0)
        elif node.net == "f":
            cell.metal1_on(node, y0=r3(F_TRACK - 0.105))
            cell.via(node.x, F_TRACK, landing=(0.36, 0.21))
        elif node.net == "CON":
            cell.metal1_on(node, y1=r3(CON_TRACK + 0.105))
            cell.via(node.x, CON_TRACK)
        elif node.net == "VREF":
            cell.metal1_on(node, y1=VREF_VIA)
            cell.via(node.x, VREF_VIA)
    cell.m2_path([(fs[0].x, F_TRACK), (fs[-1].x, F_TRACK)])
    cell.m2_path([(con[0].x, CON_TRACK), (con[-1].x, CON_TRACK)])

    # load and reset PMOS
    pmos, nclk_vias = plan.pull_up.draw(cell, plan.pmos_x0, [gate for gate in gates if gate.net == "CLK"])

    # CON up to the PMOS drains
    drains = [node for node in pmos.nodes if node.net == "CON"]
    cell.metal1_on(con_left, y1=r3(CON_UP_TRACK + 0.105))
    cell.via(con_left.x, CON_UP_TRACK)
    for node in drains:
        cell.via(node.x, CON_UP_TRACK, landing=(0.29, 0.32))
    cell.m2_path([(con_left.x, CON_UP_TRACK), (drains[-1].x, CON_UP_TRACK)])

    # A on the gate track
    # An A pad beside a taller footer or reset finger is raised Cnt_e clear of that finger's Activ.
    a_pads = [cell.gate_pad(gate, max(CHANNEL, r3(gate.y0 + width + rules.Cnt_e + rules.Cnt_a / 2)))
              for gate, width in zip(gates, beside) if gate.net == "A"]
    for x in a_pads:
        cell.via(x, GATE_TRACK, landing=(0.29, 0.32))
    cell.m2_path([(a_pads[0], GATE_TRACK), (a_pads[-1], GATE_TRACK)])

    # B pads above the channel on their own track
    b_pads = [cell.gate_pad(gate, B_TRACK, metal="wide") for gate in gates if gate.net == "B"]
    for x in b_pads:
        cell.via(x, B_TRACK, landing=B_LANDING)
    cell.m2_path([(b_pads[0], B_TRACK), (b_pads[-1], B_TRACK)])

    # CI pads joined by the CI pin, with access for a tiler on Metal2 of its own between the first two
    ci_pads = [cell.gate_pad(gate, CI_ROW, metal="wide") for gate in gates if gate.net == "CI"]
    cell.pin("CI", r3(ci_pads[0] - 0.08), r3(CI_ROW - 0.08), r3(ci_pads[-1] + 0.08), r3(CI_ROW + 0.08))
    ci_via = r3((ci_pads[0] + ci_pads[1]) / 2)
    cell.via(ci_via, CI_ROW)
    cell.m2_path([(r3(ci_via - 0.36), CI_ROW), (r3(ci_via + 0.36), CI_ROW)])

    # NCLK footers, joined beside their Activ and taken up to the reset PMOS
    # A footer finger too wide for a pad in the channel has its pad higher, Cnt_e clear of its Activ.
    footers = [gate for gate in gates if gate.net == "NCLK"]
    pad_y = max(CHANNEL, r3(footers[0].y1 + rules.Cnt_e + rules.Cnt_a / 2))
    n_pads = [cell.gate_pad(gate, pad_y) for gate in footers]
    n1 = n_pads[0]
    if len(n_pads) > 1:
        cell.m1_path([(n1, pad_y), (n_pads[-1], pad_y)])
    cell.m1_path([(n1, pad_y), (n1, NCLK_TRACK)])
    cell.via(n1, NCLK_TRACK)
    cell.m2_path([(n1, NCLK_TRACK), (nclk_vias[-1], NCLK_TRACK)])

    cell.pin("A", a_pads[0] - 0.08, CHANNEL - 0.13, a_pads[0] + 0.08, CHANNEL + 0.13)
    cell.pin("B", b_pads[0] - 0.13, B_TRACK - 0.08, b_pads[0] + 0.13, B_TRACK + 0.08)
    cell.pin("CON", con_left.x0c, r3(NMOS_CONTACTS[1] + 0.05), con_left.x1c, r3(CON_UP_TRACK - 0.1), direction="output")
    cell.pin("NCLK", r3(n1 - 0.08), pad_y, r3(n1 + 0.08), r3(pad_y + 0.5))

    # tiler access
    half = rules.Mn_a / 2
    for net, track, first, last in (("A", GATE_TRACK, a_pads[0], a_pads[-1]), ("B", B_TRACK, b_pads[0], b_pads[-1]),
                                    ("CON", CON_TRACK, con[0].x, con[-1].x),
                                    ("CON", CON_UP_TRACK, con_left.x, drains[-1].x),
                                    ("CI", CI_ROW, r3(ci_via - 0.36), r3(ci_via + 0.36)),
                                    ("NCLK", NCLK_TRACK, n1, nclk_vias[-1])):
        cell.access_box(net, r3(first - half), r3(track - half), r3(last + half), r3(track + half))

    cell.supply_ports()
    return cell


def neighbour_width(items, index, spans):
    """The widest gate next but one to the gate at items[index], across a contacted node drawn at its
    least width, whose taller part then reaches up beside this gate's pad."""
    widths = [items[index][1]]
    for side in (-1, 1):
        node, beyond = index + side, index + 2 * side
        if 0 <= beyond < len(items) and items[node] and node not in (spans or {}):
            widths.append(items[beyond][1])
    return max(widths)


# the width at the committed sizes
SITES = Plan(generate.committed(__file__)).sites


if __name__ == "__main__":
    sys.exit(generate.main(__file__, draw))
