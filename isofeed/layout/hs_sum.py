"""Layout of the HS sum slice, shared by the even and odd forms so that both have one width."""

import math

from isofeed.layout import rules, sizes, template
from isofeed.layout.reset_load import ResetLoad
from isofeed.layout.slice import POLY_PAD, Slice, node_span, positions, r3

LEFT = 0.12
RIGHT = 0.12
BREAK = rules.Act_b
NMOS_CONTACTS = (0.55, 1.00)
OUTPUT_PMOS_CONTACTS = (2.30, 2.80)
# Series nodes drawn as wide as contacted ones keep every block gate on a 0.51 um pitch, which the pad
# plan needs.
BLOCK_SERIES = 0.38

CHANNEL = template.CHANNEL
GATE_TRACK = 1.425
F_TRACK = 0.55
SN_TRACK = 0.97
STRAP = (0.98, 1.14)
X_TRACK = 2.35
Y_TRACK = 2.77
NCLK_TRACK = 3.19
ABOVE = 3.24
# Vref risers from the NMOS land low on the strap, clear of the PMOS above.
VREF_VIA = 1.845
OPERAND_LANDING = (0.29, 0.32)
# The f contacts stop low, under the p strap.
F_CONTACTS = (0.55, 0.75)


class Plan:
    """Where the sum's strips lie for a set of widths.

    The first strip holds the first all-stack, the footers and the other all-stacks. The any fingers
    follow, X and Y first and the carry-in ones last, so that their p nodes lie under one strap; then
    the carry fingers and the reset fingers, under the load and reset PMOS. The carry fingers' other
    p nodes lie past the last f node and are joined on the f track. A strip breaks where the next
    part cannot start on the node the last one ended on."""

    def __init__(self, form, widths):
        self.form = form
        self.x_net, self.y_net, self.carry_in = ("A", "B", "CI") if form == "even" else ("AN", "BN", "CIN")
        self.block, self.block_width = sizes.fingers(widths["nmos.block"], "nmos.block")
        self.footers, self.footer_width = sizes.fingers(widths["nmos.footer"], "nmos.footer")
        self.resets, self.reset_width = sizes.fingers(widths["nmos.reset"], "nmos.reset")
        self.outputs = {}
        for kind in ("nmos", "pmos"):
            count, width = sizes.fingers(widths[f"{kind}.output"], kind)
            if count > 1:
                raise ValueError(f"the output inverter is drawn as one finger; its {kind.upper()} of "
                                 f"{widths[f'{kind}.output']} um would need {count}")
            self.outputs[kind] = width
        self.pull_up = ResetLoad("sn", sizes.fingers(widths["pmos.reset"], "pmos"),
                                 sizes.fingers(widths["pmos.load"], "pmos"), NCLK_TRACK)
        end_node = rules.Cnt_c + rules.Cnt_a + rules.Cnt_f
        self.odd_width = r3(2 * template.GATE_LENGTH + (rules.Cnt_a + 2 * rules.Cnt_f) + 2 * end_node)
        self.even_x = r3(LEFT + self.odd_width - (template.GATE_LENGTH + 2 * end_node))
        self.strips = self.chain()
        self.reset_strip = next(number for number, items in enumerate(self.strips)
                                if any(index % 2 and item[0] == "CLK" for index, item in enumerate(items)))
        items = self.strips[self.reset_strip]
        self.widened = next(index for index, item in enumerate(items) if index % 2 and item[0] == "CLK") - 1
        self.spans = {}
        self.place()
        least = self.least_x0()
        if least > self.pmos_x0 + 1e-9:
            self.spans = {self.widened: r3(node_span(items, self.widened, BLOCK_SERIES) + least - self.pmos_x0)}
            self.place()
        end = max(self.x1s[-1], self.pull_up.right_end(self.pmos_x0))
        self.sites = math.ceil(r3(end + RIGHT) / template.SITE_WIDTH - 1e-9)

    def chain(self):
        b, k = self.block_width, self.block
        strips = []
        current = ["sn"] + self.stack("sn", b)
        for index in range(self.footers):
            current += [("NCLK", self.footer_width), "VSS" if index % 2 == 0 else "f"]
        end = current[-1]
        if end == "VSS":
            strips.append(current)
            current, end = ["f"], "f"
        for _ in range(k - 1):
            current += self.stack(end, b)
            end = current[-1]

        # any fingers
        start = "f" if k % 2 else "p"
        if end != start:
            strips.append(current)
            current = [start]
        node = start
        for net in [self.x_net, self.y_net] * k + [self.carry_in] * k:
            node = "p" if node == "f" else "f"
            current += [(net, b), node]

        # carry and reset fingers
        resets = []
        for index in range(self.resets):
            resets += [("CLK", self.reset_width), "VREF" if index % 2 == 0 else "sn"]
        if k % 2:
            for index in range(k):
                current += [("MAJN", b), "sn" if index % 2 == 0 else "p"]
            current += resets
        elif self.resets % 2 == 0:
            current += [("MAJN", b), "sn"] + resets
            for index in range(k - 1):
                current += [("MAJN", b), "p" if index % 2 == 0 else "sn"]
        else:
            for index in range(k):
                current += [("MAJN", b), "sn" if index % 2 == 0 else "p"]
            strips.append(current)
            current = ["sn"] + resets
        strips.append(current)
        return strips

    def stack(self, start, width):
        """One all-stack from start, sn or f, to the other."""
        if start == "sn":
            return [(self.carry_in, width), "", (self.y_net, width), "", (self.x_net, width), "f"]
        return [(self.x_net, width), "", (self.y_net, width), "", (self.carry_in, width), "sn"]

    def place(self):
        self.x0s, self.edges = [], []
        x = r3(LEFT + self.odd_width + BREAK)
        for number, items in enumerate(self.strips):
            edges = positions(items, x, BLOCK_SERIES, spans=self.spans if number == self.reset_strip else None)
            self.x0s.append(x)
            self.edges.append(edges)
            x = r3(edges[-1][1] + BREAK)
        self.x1s = [edges[-1][1] for edges in self.edges]
        self.pmos_x0 = r3(self.edges[self.reset_strip][self.widened + 1][0] - self.pull_up.load_offset)

    def gate_centres(self, nets):
        return [r3(sum(edges[index]) / 2) for items, edges in zip(self.strips, self.edges)
                for index, item in enumerate(items) if index % 2 and item[0] in nets]

    def least_x0(self):
        """The least start of the PMOS strip beside the last X or Y pad, and where its drains are
        joined on the X track, Mn_b past that track."""
        last = max(self.gate_centres((self.x_net, self.y_net)))
        least = self.pull_up.least_x0(r3(last + POLY_PAD / 2), r3(last + OPERAND_LANDING[0] / 2))
        drains = self.pull_up.centres(0.0, "sn")
        if len(drains) > 1:
            least = max(least, r3(last + OPERAND_LANDING[0] + rules.Mn_b - drains[0]))
        return least


def draw(name, form, w):
    plan = Plan(form, w)
    cell = Slice(name, plan.sites)
    x_net, y_net, carry_in = plan.x_net, plan.y_net, plan.carry_in

    # output inverters, left of the block
    # The even form's one inverter lines up with the right end of the odd form's two.
    wn, wp = plan.outputs["nmos"], plan.outputs["pmos"]
    if form == "odd":
        out_n, out_p = cell.inverters(LEFT, ["S", "so", "VSS", "sn", "so"], wn, wp, NMOS_CONTACTS, OUTPUT_PMOS_CONTACTS)
    else:
        out_n, out_p = cell.inverters(plan.even_x, ["VSS", "sn", "S"], wn, wp, NMOS_CONTACTS, OUTPUT_PMOS_CONTACTS)

    # sum gate block
    nodes, gates, strips = [], [], []
    for number, items in enumerate(plan.strips):
        strip = cell.strip("nmos", plan.x0s[number], items, window=NMOS_CONTACTS, series=BLOCK_SERIES,
                           windows={"f": F_CONTACTS}, spans=plan.spans if number == plan.reset_strip else None)
        strips.append(strip)
        nodes += [node for node in strip.nodes if node.contacted]
        gates += strip.gates
    sn_left = nodes[0]
    sns = [node for node in nodes if node.net == "sn"]
    fs = [node for node in nodes if node.net == "f"]
    majn = [gate for gate in gates if gate.net == "MAJN"]
    strapped = [node for node in nodes if node.net == "p" and node.x < majn[0].x]
    joined = [node for node in nodes if node.net == "p" and node.x > strapped[-1].x]
    resets = [gate for gate in gates if gate.net == "CLK"]
    sn_reset = strips[plan.reset_strip].nodes[plan.widened // 2]

    # load and reset PMOS over the right end
    pmos, nclk_vias = plan.pull_up.draw(cell, plan.pmos_x0, resets)
    drains = [node for node in pmos.nodes if node.net == "sn"]
    # sn up to the drain beside the load, and the drains joined on the X track where there are more
    drain = pmos.nodes[plan.pull_up.reset_count]
    cell.metal1_on(sn_reset, y1=r3(drain.y0c + 0.17))
    if len(drains) > 1:
        for node in drains:
            cell.via(node.x, X_TRACK, landing=OPERAND_LANDING)
        cell.m2_path([(drains[0].x, X_TRACK), (drains[-1].x, X_TRACK)])

    # block diffusion nets
    for node in nodes:
        if node.net == "VSS":
            cell.metal1_on(node, y0=0.0)
        elif node.net == "f":
            cell.metal1_on(node, y0=r3(F_TRACK - 0.105))
            cell.via(node.x, F_TRACK, landing=(0.36, 0.21))
        elif node.net == "VREF":
            cell.metal1_on(node, y1=VREF_VIA)
            cell.via(node.x, VREF_VIA)
        elif node.net == "sn":
            cell.metal1_on(node, y1=r3(SN_TRACK + 0.105))
            cell.via(node.x, SN_TRACK)
    cell.m2_path([(fs[0].x, F_TRACK), (fs[-1].x, F_TRACK)])
    cell.m2_path([(sns[0].x, SN_TRACK), (sns[-1].x, SN_TRACK)])
    for node in strapped:
        cell.metal1_on(node, y1=STRAP[1])
    cell.m1(strapped[0].x0c, STRAP[0], strapped[-1].x1c, STRAP[1])
    if joined:
        for node in [strapped[-1]] + joined:
            cell.metal1_on(node, y0=r3(F_TRACK - 0.105))
            cell.via(node.x, F_TRACK)
        cell.m2_path([(strapped[-1].x, F_TRACK), (joined[-1].x, F_TRACK)])

    # sn up to the output inverter
    cell.metal1_on(sn_left, y1=ABOVE)

    # carry in on the gate track
    # The first pad and its via are set off to the right, away from the sn riser, and the last ones to
    # the left, away from the own-carry pad.
    carried = [(gate, strip) for strip in strips for gate in strip.gates if gate.net == carry_in]
    runs = []
    for gate, strip in carried:
        if runs and runs[-1][-1][1] is strip and abs(gate.x - runs[-1][-1][0].x - 0.51) < 1e-6:
            runs[-1].append((gate, strip))
        else:
            runs.append([(gate, strip)])
    c_vias = []
    for run in runs:
        last = run is runs[-1]
        pads = []
        for gate, _ in run:
            if gate is carried[0][0]:
                x = c_first = cell.gate_pad(gate, CHANNEL, side="right")
                via = r3(x + 0.04)
                cell.via(via, GATE_TRACK, landing=(0.21, 0.29))
            elif last:
                x = cell.gate_pad(gate, CHANNEL, side="left")
                via = r3(x - 0.08)
                cell.via(via, GATE_TRACK)
            else:
                x = via = cell.gate_pad(gate, CHANNEL)
                cell.via(via, GATE_TRACK, landing=None if len(run) > 1 else OPERAND_LANDING)
            pads.append(x)
            c_vias.append(via)
        if last:
            cell.m1(r3(pads[0] - 0.39), r3(CHANNEL - 0.13), r3(pads[-1] + 0.08), r3(CHANNEL + 0.13))
        elif len(pads) > 1:
            cell.m1(pads[0], r3(CHANNEL - 0.08), pads[-1], r3(CHANNEL + 0.08))
    cell.m2_path([(c_vias[0], GATE_TRACK), (c_vias[-1], GATE_TRACK)])
    cell.pin(carry_in, r3(c_first - 0.08), CHANNEL, r3(c_first + 0.08), 2.60)

    # own carry pads, left of the sn nodes beside them, and access for a tiler on the gate track
    # The access starts Metal2's space right of the carry-in track and runs right for Metal2's least area.
    # A pad right of a taller reset finger is set off to the right instead, Cnt_e clear of its Activ.
    before = {id(right): left for strip in strips for left, right in zip(strip.gates, strip.gates[1:])}
    majn_vias = []
    for index, gate in enumerate(majn):
        left = before.get(id(gate))
        sign = 1 if left is not None and left.net == "CLK" and left.width > gate.width else -1
        k = cell.gate_pad(gate, CHANNEL, side="right" if sign > 0 else "left")
        majn_vias.append(r3(k + sign * 0.09))
        cell.via(majn_vias[-1], GATE_TRACK)
        low, high = sorted((r3(k + sign * 0.25), r3(k - sign * 0.08)))
        if index == 0:
            cell.pin("MAJN", low, 1.32, high, 1.60)
        else:
            cell.m1(low, 1.32, high, 1.60)
    majn_end = max(majn_vias[-1], r3(majn_vias[0] + 0.50))
    cell.m2_path([(majn_vias[0], GATE_TRACK), (majn_end, GATE_TRACK)])

    # operands on their tracks, each pin on its right-hand pad
    operand_pads = {}
    for net, track in ((x_net, X_TRACK), (y_net, Y_TRACK)):
        pads = [cell.gate_pad(gate, track, metal="wide") for gate in gates if gate.net == net]
        for x in pads:
            cell.via(x, track, landing=OPERAND_LANDING)
        cell.m2_path([(pads[0], track), (pads[-1], track)])
        cell.pin(net, r3(pads[-1] - 0.13), r3(track - 0.08), r3(pads[-1] + 0.13), r3(track + 0.08))
        operand_pads[net] = pads

    # footers bridged in poly, and NCLK taken up to the reset PMOS
    footers = [gate for gate in gates if gate.net == "NCLK"]
    if len(footers) > 1:
        bridge = r3(footers[0].y1 + 0.10)
        cell.poly(footers[0].x0, bridge, footers[-1].x1, r3(bridge + 0.13))
        for gate in footers:
            cell.poly(gate.x0, gate.y1, gate.x1, r3(bridge + 0.13))
    n_pad = cell.gate_pad(footers[min(1, len(footers) - 1)], NCLK_TRACK, metal="wide")
    cell.via(n_pad, NCLK_TRACK, landing=(0.36, 0.25))
    cell.m2_path([(n_pad, NCLK_TRACK), (nclk_vias[-1], NCLK_TRACK)])
    cell.pin("NCLK", r3(n_pad - 0.13), r3(NCLK_TRACK - 0.125), r3(n_pad + 0.13), r3(NCLK_TRACK + 0.125))

    # output inverters
    if form == "odd":
        s_link, so_link = out_n.nodes[0], out_n.nodes[-1]
        vss_o = out_n.nodes[1]
        gate_so = out_n.gates[0]
        cell.metal1_on(s_link, y1=2.35)
        cell.metal1_on(out_p.nodes[0], y0=1.0)
        cell.metal1_on(so_link, y1=2.35)
        cell.metal1_on(out_p.nodes[-1], y0=1.0)
        so_pad = cell.gate_pad(gate_so, CHANNEL, side="right", top=gate_so.y1)
        cell.m1_path([(so_pad, CHANNEL), (so_link.x, CHANNEL)])
        sn_pad = cell.gate_pad(out_p.gates[1], ABOVE, side="right", top=out_p.gates[1].y1)
        out_vss, out_vdd = vss_o, out_p.nodes[1]
        s_node = s_link
    else:
        out_vss = out_n.nodes[0]
        s_node = out_n.nodes[-1]
        cell.metal1_on(s_node, y1=2.35)
        cell.metal1_on(out_p.nodes[-1], y0=1.0)
        sn_pad = cell.gate_pad(out_p.gates[0], ABOVE, side="right", top=out_p.gates[0].y1)
        out_vdd = out_p.nodes[0]
    cell.metal1_on(out_vss, y0=0.0)
    cell.metal1_on(out_vdd, y1=template.VDD_RAIL[0] + 0.1)
    cell.m1_path([(sn_pad, ABOVE), (sn_left.x, ABOVE)])
    cell.pin("S", s_node.x0c, 1.10, s_node.x1c, 2.00, direction="output")

    # tiler access
    half = rules.Mn_a / 2
    for net, track, first, last in ((carry_in, GATE_TRACK, c_vias[0], c_vias[-1]),
                                    ("MAJN", GATE_TRACK, majn_vias[0], majn_end),
                                    (x_net, X_TRACK, operand_pads[x_net][0], operand_pads[x_net][-1]),
                                    (y_net, Y_TRACK, operand_pads[y_net][0], operand_pads[y_net][-1]),
                                    ("NCLK", NCLK_TRACK, n_pad, nclk_vias[-1])):
        cell.access_box(net, r3(first - half), r3(track - half), r3(last + half), r3(track + half))

    cell.supply_ports()
    return cell

