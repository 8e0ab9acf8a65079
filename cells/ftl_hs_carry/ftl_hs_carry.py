import sys

from isofeed.layout import generate, rules, template
from isofeed.layout.slice import Slice, r3

SITES = 13
LEFT = 0.14
NMOS_CONTACTS = (0.55, 1.00)
PMOS_CONTACTS = (2.30, 2.85)

CHANNEL = 1.50
GATE_TRACK = 1.425
F_TRACK = 0.55
CON_TRACK = 0.97
CON_UP_TRACK = 2.35
NCLK_TRACK = 3.235
CLK_ACCESS = 2.825
B_TRACK = 2.78
CI_ROW = 3.26
VREF_VIA = template.VREF_CENTRE


def draw(name, w):
    cell = Slice(name, SITES)
    # The footer is drawn as two fingers on either side of the VSS contact.
    block, footer, reset = w["nmos.block"], r3(w["nmos.footer"] / 2), w["nmos.reset"]
    nmos = cell.strip("nmos", LEFT, [
        "CON", ("CI", block), "", ("B", block), "f", ("A", block), "", ("CI", block), "CON",
        ("B", block), "", ("A", block), "f", ("NCLK", footer), "VSS", ("NCLK", footer), "f",
        ("B", block), "", ("A", block), "CON", ("CLK", reset), "VREF"], window=NMOS_CONTACTS)
    g = nmos.gates
    con_left, con_mid, con_right = (n for n in nmos.nodes if n.net == "CON")
    vref_n = nmos.nodes[-1]

    # load and reset pair
    # The load's CLK gate line is the reset NMOS gate line carried on up.
    pmos_x0 = r3(con_right.x0c - rules.Cnt_c)
    pmos = cell.strip("pmos", pmos_x0, ["VDD", ("CLK", w["pmos.load"]), "CON", ("NCLK", w["pmos.reset"]), "VREF"],
                      window=PMOS_CONTACTS)
    if abs(pmos.gates[0].x - g[10].x) > 1e-6:
        raise ValueError(f"{name}: the load's CLK gate does not line up with the reset's")
    vdd_p, con_p, vref_p = pmos.nodes
    cell.poly(g[10].x0, g[10].y1, g[10].x1, pmos.gates[0].y0)
    clk_p, nclk_p = pmos.gates
    # The CLK pad clears the reset PMOS, which is the taller of the two, and the pin stops short of VDD.
    pad_y = r3(max(gate.y1 for gate in pmos.gates) + rules.Cnt_e + rules.Cnt_a / 2)
    pin_top = r3(template.VDD_RAIL[0] - rules.M1_b)

    # diffusion nets
    for node in nmos.nodes:
        if node.net == "VSS":
            cell.metal1_on(node, y0=0.0)
        elif node.net in ("f", "CON"):
            cell.metal1_on(node)
    for node in (n for n in nmos.nodes if n.net == "f"):
        cell.metal1_on(node, y0=r3(F_TRACK - 0.105))
        cell.via(node.x, F_TRACK)
    for node in (con_left, con_mid, con_right):
        cell.metal1_on(node, y1=r3(CON_TRACK + 0.105))
        cell.via(node.x, CON_TRACK)
    cell.m2_path([(con_left.x, CON_TRACK), (con_right.x, CON_TRACK)])
    fs = [n for n in nmos.nodes if n.net == "f"]
    cell.m2_path([(fs[0].x, F_TRACK), (fs[-1].x, F_TRACK)])

    # CON up to the load
    cell.metal1_on(con_left, y1=r3(CON_UP_TRACK + 0.105))
    cell.via(con_left.x, CON_UP_TRACK)
    cell.metal1_on(con_p, y0=r3(CON_UP_TRACK - 0.105))
    cell.via(con_p.x, CON_UP_TRACK, landing=(0.29, 0.35))
    cell.m2_path([(con_left.x, CON_UP_TRACK), (con_p.x, CON_UP_TRACK)])

    # Vref drops
    cell.metal1_on(vref_n, y1=VREF_VIA)
    cell.via(vref_n.x, VREF_VIA)
    cell.metal1_on(vref_p, y0=VREF_VIA)
    cell.via(vref_p.x, VREF_VIA)
    cell.metal1_on(vdd_p, y1=template.VDD_RAIL[0] + 0.1)

    # A on the gate track
    a_pads = [cell.gate_pad(g[i], CHANNEL) for i in (2, 5, 9)]
    for x in a_pads:
        cell.via(x, GATE_TRACK, landing=(0.29, 0.32))
    cell.m2_path([(a_pads[0], GATE_TRACK), (a_pads[-1], GATE_TRACK)])

    # NCLK footers, joined in the channel and taken up to the reset PMOS
    # The reset PMOS is contacted on the NCLK track itself, which leaves it the PMOS row up to there.
    n1 = cell.gate_pad(g[6], CHANNEL)
    n2 = cell.gate_pad(g[7], CHANNEL)
    cell.m1_path([(n1, CHANNEL), (n2, CHANNEL)])
    cell.m1_path([(n1, CHANNEL), (n1, NCLK_TRACK)])
    cell.via(n1, NCLK_TRACK)
    nclk_x = cell.gate_pad(nclk_p, NCLK_TRACK, side="right", metal="wide", top=nclk_p.y1)
    cell.via(nclk_x, NCLK_TRACK, landing=(0.36, 0.25))
    cell.m2_path([(n1, NCLK_TRACK), (nclk_x, NCLK_TRACK)])

    # CLK pad over the load, clear of the VDD drop
    clk_x = cell.gate_pad(clk_p, pad_y, side="right", top=clk_p.y1)

    # B pads above the channel on their own track
    b_pads = [cell.gate_pad(g[i], B_TRACK, metal="wide") for i in (1, 4, 8)]
    for x in b_pads:
        cell.via(x, B_TRACK, landing=(0.36, 0.25))
    cell.m2_path([(b_pads[0], B_TRACK), (b_pads[-1], B_TRACK)])

    # CI pads joined by the CI pin
    c1 = cell.gate_pad(g[0], CI_ROW, metal="wide")
    c2 = cell.gate_pad(g[3], CI_ROW, metal="wide")

    cell.pin("CI", c1 - 0.08, CI_ROW - 0.08, c2 + 0.08, CI_ROW + 0.08)

    # CI access for a tiler, on Metal2 of its own between the pads
    ci_via = r3((c1 + c2) / 2)
    cell.via(ci_via, CI_ROW)
    cell.m2_path([(r3(ci_via - 0.36), CI_ROW), (r3(ci_via + 0.36), CI_ROW)])
    cell.pin("A", a_pads[0] - 0.08, CHANNEL - 0.13, a_pads[0] + 0.08, CHANNEL + 0.13)
    cell.pin("B", b_pads[0] - 0.13, B_TRACK - 0.08, b_pads[0] + 0.13, B_TRACK + 0.08)
    cell.pin("CON", con_left.x0c, r3(NMOS_CONTACTS[1] + 0.05), con_left.x1c, r3(CON_UP_TRACK - 0.1), direction="output")
    cell.pin("CLK", clk_x - 0.08, r3(CLK_ACCESS - 0.1), clk_x + 0.08, pin_top)

    # CLK access for the router
    # The NCLK track covers the CLK pad and the router finds no place of its own for a via there, so
    # the cell gives it Metal2 under the track.
    clk_via = r3(clk_x + 0.065)
    cell.via(clk_via, CLK_ACCESS)
    cell.m2_path([(r3(clk_via - 0.27), CLK_ACCESS), (r3(clk_via + 0.27), CLK_ACCESS)])
    cell.pin("NCLK", n1, CHANNEL - 0.08, n2, CHANNEL + 0.08)
    # tiler access
    half = rules.Mn_a / 2
    for net, track, first, last in (("A", GATE_TRACK, a_pads[0], a_pads[-1]), ("B", B_TRACK, b_pads[0], b_pads[-1]),
                                    ("CON", CON_TRACK, con_left.x, con_right.x), ("CON", CON_UP_TRACK, con_left.x, con_p.x),
                                    ("CI", CI_ROW, r3(ci_via - 0.36), r3(ci_via + 0.36)),
                                    ("CLK", CLK_ACCESS, r3(clk_via - 0.27), r3(clk_via + 0.27)),
                                    ("NCLK", NCLK_TRACK, n1, nclk_x)):
        cell.access_box(net, r3(first - half), r3(track - half), r3(last + half), r3(track + half))

    cell.supply_ports()
    return cell


if __name__ == "__main__":
    sys.exit(generate.main(__file__, draw))
