"""Layout of the HS sum slice, shared by the even and odd forms so that both have one width."""

from isofeed.layout import rules, template
from isofeed.layout.slice import Slice, gate_offset, r3

SITES = 15
LEFT = 0.12
BREAK = 0.21
NMOS_CONTACTS = (0.55, 1.00)
PMOS_CONTACTS = (2.30, 2.80)
# The load and reset PMOS are narrow, so their contacts start lower, still clear of the Vref drops below.
LOAD_CONTACT_FLOOR = 2.23
# The load's drain contacts stop low, under the CLK pin.
SN_CONTACT_TOP = 2.60
# Series nodes drawn as wide as contacted ones keep every block gate on a 0.51 um pitch, which the pad
# plan needs.
BLOCK_SERIES = 0.38

CHANNEL = 1.50
GATE_TRACK = 1.425
F_TRACK = 0.55
SN_TRACK = 0.97
STRAP = (0.98, 1.14)
X_TRACK = 2.35
Y_TRACK = 2.77
NCLK_TRACK = 3.19
ABOVE = 3.24

# Vref via heights
# Drops from below land low on the strap and drops from above land high, to keep clear of pads.
VREF_VIA_LOW = 1.845
VREF_VIA_HIGH = 1.935


def draw(name, form, w):
    cell = Slice(name, SITES)
    block, reset = w["nmos.block"], w["nmos.reset"]
    footer = r3(w["nmos.footer"] / 2)
    x_net, y_net, carry_in = ("A", "B", "CI") if form == "even" else ("AN", "BN", "CIN")

    # output inverters, left of the block
    # The even form's one inverter lines up with the right end of the odd form's two.
    end_node = rules.Cnt_c + rules.Cnt_a + rules.Cnt_f
    odd_width = r3(2 * template.GATE_LENGTH + (rules.Cnt_a + 2 * rules.Cnt_f) + 2 * end_node)
    if form == "odd":
        out_n, out_p = cell.inverters(LEFT, ["S", "so", "VSS", "sn", "so"], w["nmos.output"], w["pmos.output"],
                                      NMOS_CONTACTS, PMOS_CONTACTS)
    else:
        x_even = r3(LEFT + odd_width - (template.GATE_LENGTH + 2 * end_node))
        out_n, out_p = cell.inverters(x_even, ["VSS", "sn", "S"], w["nmos.output"], w["pmos.output"],
                                      NMOS_CONTACTS, PMOS_CONTACTS)
    x = r3(LEFT + odd_width + BREAK)

    # sum gate block with the reset NMOS at its right end
    nmos = cell.strip("nmos", x, [
        "sn", (carry_in, block), "", (y_net, block), "", (x_net, block), "f", ("NCLK", footer), "VSS",
        ("NCLK", footer), "f", (x_net, block), "p", (y_net, block), "f", (carry_in, block), "p",
        ("MAJN", block), "sn", ("CLK", reset), "VREF"], window=NMOS_CONTACTS, series=BLOCK_SERIES,
        windows={"f": (NMOS_CONTACTS[0], 0.75)})
    g = nmos.gates
    sn_left, sn_right = (n for n in nmos.nodes if n.net == "sn")
    fs = [n for n in nmos.nodes if n.net == "f"]
    ps = [n for n in nmos.nodes if n.net == "p"]
    vss = next(n for n in nmos.nodes if n.net == "VSS")
    vref_n = nmos.nodes[-1]

    # load and reset pair over the right end
    # The load's CLK gate line is the reset NMOS gate line carried on up.
    load_items = ["VREF", ("NCLK", w["pmos.reset"]), "sn", ("CLK", w["pmos.load"]), "VDD"]
    pmos = cell.strip("pmos", r3(g[9].x0 - gate_offset(load_items, 1)), load_items,
                      window=(LOAD_CONTACT_FLOOR, PMOS_CONTACTS[1]), windows={"sn": (LOAD_CONTACT_FLOOR, SN_CONTACT_TOP)})
    if abs(pmos.gates[1].x - g[9].x) > 1e-6:
        raise ValueError(f"{name}: the load's CLK gate does not line up with the reset's")
    vref_p, sn_p, vdd_p = pmos.nodes
    nclk_p, clk_p = pmos.gates
    cell.poly(g[9].x0, g[9].y1, g[9].x1, clk_p.y0)
    # The CLK pad clears the reset PMOS, which is the taller of the two, and the pin stops short of VDD.
    pad_y = r3(max(gate.y1 for gate in pmos.gates) + rules.Cnt_e + rules.Cnt_a / 2)
    pin_top = r3(template.VDD_RAIL[0] - rules.M1_b)

    # block diffusion nets
    cell.metal1_on(vss, y0=0.0)
    for node in fs:
        cell.metal1_on(node, y0=r3(F_TRACK - 0.105))
        cell.via(node.x, F_TRACK, landing=(0.36, 0.21))
    cell.m2_path([(fs[0].x, F_TRACK), (fs[-1].x, F_TRACK)])
    for node in ps:
        cell.metal1_on(node, y1=STRAP[1])
    cell.m1(ps[0].x0c, STRAP[0], ps[1].x1c, STRAP[1])
    for node in (sn_left, sn_right):
        cell.metal1_on(node, y1=r3(SN_TRACK + 0.105))
        cell.via(node.x, SN_TRACK)
    cell.m2_path([(sn_left.x, SN_TRACK), (sn_right.x, SN_TRACK)])

    # sn up to the load and to the output inverter
    cell.metal1_on(sn_right, y1=2.40)
    cell.metal1_on(sn_p)
    cell.metal1_on(sn_left, y1=ABOVE)

    # Vref drops
    cell.metal1_on(vref_n, y1=VREF_VIA_LOW)
    cell.via(vref_n.x, VREF_VIA_LOW)
    cell.metal1_on(vref_p, y0=VREF_VIA_HIGH)
    cell.via(vref_p.x, VREF_VIA_HIGH)
    cell.metal1_on(vdd_p, y1=template.VDD_RAIL[0] + 0.1)

    # carry in on the gate track
    c_first = cell.gate_pad(g[0], CHANNEL, side="right")
    c_last = cell.gate_pad(g[7], CHANNEL, side="left")
    # The vias are set off the pads, away from the sn riser and the own-carry pin.
    cell.via(r3(c_first + 0.04), GATE_TRACK, landing=(0.21, 0.29))
    cell.via(r3(c_last - 0.08), GATE_TRACK)
    cell.m1(r3(c_last - 0.39), r3(CHANNEL - 0.13), r3(c_last + 0.08), r3(CHANNEL + 0.13))
    cell.m2_path([(r3(c_first + 0.04), GATE_TRACK), (r3(c_last - 0.08), GATE_TRACK)])
    cell.pin(carry_in, r3(c_first - 0.08), CHANNEL, r3(c_first + 0.08), 2.60)

    # operands on their tracks
    for index, track in ((2, X_TRACK), (5, X_TRACK), (1, Y_TRACK), (6, Y_TRACK)):
        xp = cell.gate_pad(g[index], track, metal="wide")
        cell.via(xp, track, landing=(0.29, 0.32))

    # footers bridged in poly
    bridge = r3(g[3].y1 + 0.10)
    cell.poly(g[3].x0, bridge, g[4].x1, r3(bridge + 0.13))
    cell.poly(g[3].x0, g[3].y1, g[3].x1, r3(bridge + 0.13))
    cell.poly(g[4].x0, g[4].y1, g[4].x1, r3(bridge + 0.13))

    # NCLK up to the reset PMOS
    n_pad = cell.gate_pad(g[4], NCLK_TRACK, metal="wide")
    cell.via(n_pad, NCLK_TRACK, landing=(0.36, 0.25))
    # The reset PMOS is contacted on the NCLK track itself, which leaves it the PMOS row up to there.
    nclk_x = cell.gate_pad(nclk_p, NCLK_TRACK, side="left", metal="wide", top=nclk_p.y1)
    cell.via(nclk_x, NCLK_TRACK, landing=(0.36, 0.25))
    cell.m2_path([(n_pad, NCLK_TRACK), (nclk_x, NCLK_TRACK)])
    cell.pin("NCLK", r3(n_pad - 0.13), r3(NCLK_TRACK - 0.125), r3(n_pad + 0.13), r3(NCLK_TRACK + 0.125))

    # own carry pad, left of the sn riser
    k = cell.gate_pad(g[8], CHANNEL, side="left")
    cell.pin("MAJN", r3(k - 0.25), 1.32, r3(k + 0.08), 1.60)

    # MAJN access for a tiler, on Metal2 of its own on the gate track
    # It starts Metal2's space right of the carry-in track and runs right for Metal2's least area.
    landing = r3(rules.V1_a / 2 + rules.Mn_c1)
    majn_via = r3(c_last - 0.08 + 2 * landing + rules.Mn_b)
    cell.via(majn_via, GATE_TRACK)
    cell.m2_path([(majn_via, GATE_TRACK), (r3(majn_via + 0.50), GATE_TRACK)])

    # CLK pad over the load, clear of the VDD riser
    clk_x = cell.gate_pad(clk_p, pad_y, side="left", top=clk_p.y1)
    # The pin reaches down past the pad to the Metal1 space above the load's drain and as far left as
    # the access via's landing, for Metal1's least area.
    pin_bottom = r3(SN_CONTACT_TOP + rules.M1_c1 + rules.M1_b)
    cell.pin("CLK", r3(clk_x - 0.135), pin_bottom, r3(clk_x + 0.08), pin_top)

    # CLK access for the router
    # Metal2 wires cover the CLK pad and the router finds no place of its own for a via there, so
    # the cell gives it Metal2 above the NCLK track.
    clk_via = r3(clk_x - 0.03)
    cell.via(clk_via, r3(NCLK_TRACK + 0.045), landing=(0.21, 0.29), upright=True)
    cell.paint("metal2", r3(clk_via - 0.1), r3(NCLK_TRACK - 0.1), r3(clk_x + 0.40), r3(NCLK_TRACK + 0.19))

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

    # operands on their tracks, each pin on its right-hand pad
    for net, track, gates in ((x_net, X_TRACK, (2, 5)), (y_net, Y_TRACK, (1, 6))):
        cell.m2_path([(g[gates[0]].x, track), (g[gates[1]].x, track)])
        pad = g[gates[1]].x
        cell.pin(net, r3(pad - 0.13), r3(track - 0.08), r3(pad + 0.13), r3(track + 0.08))

    # tiler access
    half = rules.Mn_a / 2
    for net, track, first, last in ((carry_in, GATE_TRACK, r3(c_first + 0.04), r3(c_last - 0.08)),
                                    ("MAJN", GATE_TRACK, majn_via, r3(majn_via + 0.50)),
                                    (x_net, X_TRACK, g[2].x, g[5].x), (y_net, Y_TRACK, g[1].x, g[6].x),
                                    ("NCLK", NCLK_TRACK, n_pad, nclk_x)):
        cell.access_box(net, r3(first - half), r3(track - half), r3(last + half), r3(track + half))
    cell.access_box("CLK", r3(clk_via - 0.1), r3(NCLK_TRACK - 0.1), r3(clk_x + 0.40), r3(NCLK_TRACK + 0.19))

    cell.supply_ports()
    return cell
