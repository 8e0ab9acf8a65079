import sys

from isofeed.layout import generate, template
from isofeed.layout.slice import Slice, r3

SITES = 19
LEFT = 0.14
BREAK = 0.21
SERIES = 0.38
PMOS_FLOOR = 2.16
NMOS_CONTACTS = (0.55, 1.00)
PMOS_CONTACTS = (2.23, 3.21)
LINKS = ("cn", "sn", "CO", "S")

PAD = 1.44
PAD_METAL = (1.31, 1.75)
NMOS_STRAP = (0.95, 1.11)
PMOS_STRAP = (2.20, 2.36)
Y_NMOS_TRACK = 0.59
Y_PMOS_TRUNK = 3.15
# Metal3 trunks of the gate nets
# The sn and cn trunks are the outer two so that the via stacks on their riser columns stay clear of
# the neighbouring gates' Metal2 risers.
TRUNKS = {"sn": 1.00, "B": 1.47, "CI": 1.89, "A": 2.31, "cn": 2.73}


def draw(name, w):
    cell = Slice(name, SITES, vref=False)
    order = ["y", "CI", "cn", "B", "", "A", "VSS", "A", "y", "B", "VSS", "A", "", "B", "", "CI", "sn", "cn",
             "q", "CI", "VSS", "B", "q", "A", "VSS", "cn", "CO"]
    sizes = {"n": (w["nmos.carry"], w["nmos.sum"], w["nmos.output"]), "p": (w["pmos.carry"], w["pmos.sum"], w["pmos.output"])}

    def items(kind):
        carry, total, output = sizes[kind]
        out = []
        for index, net in enumerate(order):
            if index % 2 == 0:
                out.append("VDD" if (kind == "p" and net == "VSS") else net)
            else:
                width = carry if index < 10 else total if index < 25 else output
                out.append((net, width))
        return out

    nmos = cell.strip("nmos", LEFT, items("n"), window=NMOS_CONTACTS, series=SERIES, wide=LINKS,
                      windows={"VSS": (NMOS_CONTACTS[0], 0.72)})
    pmos = cell.strip("pmos", LEFT, items("p"), y0=PMOS_FLOOR, window=PMOS_CONTACTS, series=SERIES, wide=LINKS,
                      windows={"VDD": (2.60, PMOS_CONTACTS[1])})
    x = r3(nmos.x1 + BREAK)
    out_n = cell.strip("nmos", x, ["VSS", ("sn", w["nmos.output"]), "S"], window=NMOS_CONTACTS, wide=LINKS)
    out_p = cell.strip("pmos", x, ["VDD", ("sn", w["pmos.output"]), "S"], y0=PMOS_FLOOR, window=PMOS_CONTACTS, wide=LINKS)

    # shared gate poly
    gates = list(zip(nmos.gates, pmos.gates)) + list(zip(out_n.gates, out_p.gates))
    for low, high in gates:
        cell.poly(low.x0, low.y1, low.x1, high.y0)

    # supplies
    for strip in (nmos, out_n):
        for node in strip.nodes:
            if node.net == "VSS":
                cell.metal1_on(node, y0=0.0)
    for strip in (pmos, out_p):
        for node in strip.nodes:
            if node.net == "VDD":
                cell.metal1_on(node, y1=template.VDD_RAIL[0] + 0.1)

    # risers from NMOS to PMOS
    for low_strip, high_strip in ((nmos, pmos), (out_n, out_p)):
        for low, high in zip(low_strip.nodes, high_strip.nodes):
            if low.net in LINKS:
                cell.m1(low.x0c, low.y0c, low.x1c, high.y1c)

    # NMOS y on Metal2
    ys = [n for n in nmos.nodes if n.net == "y"]
    for node in ys:
        cell.metal1_on(node, y0=r3(Y_NMOS_TRACK - 0.145))
        cell.via(node.x, Y_NMOS_TRACK, landing=(0.21, 0.29))
    cell.m2_path([(ys[0].x, Y_NMOS_TRACK), (ys[-1].x, Y_NMOS_TRACK)])

    # PMOS y on a Metal3 trunk
    # A Metal2 trunk would cross the cn riser's stack.
    yp = [n for n in pmos.nodes if n.net == "y"]
    for node in yp:
        cell.metal1_on(node, y1=r3(Y_PMOS_TRUNK + 0.145))
        cell.via(node.x, Y_PMOS_TRUNK, landing=(0.21, 0.29))
        cell.via2(node.x, Y_PMOS_TRUNK)
        # The Metal2 is widened rather than lengthened to reach Mn_d, so that it keeps half the Metal2
        # space Mn_b inside the top edge for abutment.
        cell.paint("metal2", r3(node.x - 0.145), r3(Y_PMOS_TRUNK - 0.145), r3(node.x + 0.145), r3(Y_PMOS_TRUNK + 0.355))
    cell.m3_path([(yp[0].x, Y_PMOS_TRUNK), (yp[-1].x, Y_PMOS_TRUNK)])

    # q on Metal1 straps
    qs = [n for n in nmos.nodes if n.net == "q"]
    for node in qs:
        cell.metal1_on(node, y1=NMOS_STRAP[1])
    cell.m1(qs[0].x0c, NMOS_STRAP[0], qs[-1].x1c, NMOS_STRAP[1])
    qp = [n for n in pmos.nodes if n.net == "q"]
    for node in qp:
        cell.metal1_on(node, y0=PMOS_STRAP[0])
    cell.m1(qp[0].x0c, PMOS_STRAP[0], qp[-1].x1c, PMOS_STRAP[1])

    # link nodes
    for strip in (nmos, pmos, out_n, out_p):
        for node in strip.nodes:
            if node.net in LINKS:
                cell.metal1_on(node)

    # gate pads, each with a stack to its net's trunk
    trunk_x = {}
    for low, _ in gates:
        cell.poly_contact(low.x, PAD, metal="tall")
        cell.m1(r3(low.x - 0.105), PAD_METAL[0], r3(low.x + 0.105), PAD_METAL[1])
        cell.stack(low.x, PAD, TRUNKS[low.net])
        trunk_x.setdefault(low.net, []).append(low.x)

    # riser stacks for the carry and sum nodes
    cn_node = next(n for n in nmos.nodes if n.net == "cn")
    sn_node = next(n for n in nmos.nodes if n.net == "sn")
    cell.stack(cn_node.x, TRUNKS["cn"], TRUNKS["cn"], stretch="up")
    trunk_x["cn"].append(cn_node.x)
    cell.stack(sn_node.x, TRUNKS["sn"], TRUNKS["sn"], stretch="down")
    trunk_x["sn"].append(sn_node.x)
    for net, xs in trunk_x.items():
        cell.m3_path([(min(xs), TRUNKS[net]), (max(xs), TRUNKS[net])])

    # pins
    for net in ("A", "B", "CI"):
        first = min(trunk_x[net])
        cell.port(net, "metal1", r3(first - 0.105), PAD_METAL[0], r3(first + 0.105), PAD_METAL[1])
    co = nmos.nodes[-1]
    s_node = out_n.nodes[-1]
    cell.port("S", "metal1", s_node.x0c, 1.2, s_node.x1c, 2.0, direction="output")
    cell.port("CO", "metal1", co.x0c, 1.2, co.x1c, 2.0, direction="output")
    cell.supply_ports()
    return cell


if __name__ == "__main__":
    sys.exit(generate.main(__file__, draw))
