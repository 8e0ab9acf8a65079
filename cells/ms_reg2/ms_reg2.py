import sys

from isofeed.layout import generate, rules, template
from isofeed.layout.slice import Slice, r3

SITES = 32
LEFT = 0.14
BREAK = 0.21
SERIES = 0.38
PMOS_FLOOR = 2.18
NMOS_CONTACTS = (0.55, 1.00)
PMOS_CONTACTS = (2.35, 3.23)

# gate pad rows
# NMOS clock gates take the low row, PMOS clock gates the high row and the inverter inputs the
# middle or high row, as the local wires need.
N_ROW = 1.12
MID_ROW = 1.53
P_ROW = 1.96
LOW_TRUNKS = {"ckn": 0.63, "ckp": 1.05}
HIGH_TRUNKS = {"ckn": 2.73, "ckp": 3.15}


def draw(name, w):
    cell = Slice(name, SITES, vref=False)

    def pair(x, nmos_items, pmos_items, wide):
        nmos = cell.strip("nmos", x, nmos_items, window=NMOS_CONTACTS, series=SERIES, wide=wide)
        pmos = cell.strip("pmos", x, pmos_items, y0=PMOS_FLOOR, window=PMOS_CONTACTS, series=SERIES, wide=wide)
        for low, high in zip(nmos.nodes, pmos.nodes):
            if low.net in wide:
                cell.m1(low.x0c, r3(low.y0c - rules.M1_c1), low.x1c, r3(high.y1c + rules.M1_c1))
            elif low.net == "VSS":
                cell.metal1_on(low, y0=0.0)
                cell.metal1_on(high, y1=template.VDD_RAIL[0] + 0.1)
        return nmos, pmos

    def shared(low, high):
        cell.poly(low.x0, low.y1, low.x1, high.y0)

    # clock driver
    clock_n, clock_p = pair(LEFT, ["ckn", ("CK", w["nmos.clock"]), "VSS", ("ckn", w["nmos.clock"]), "ckp"],
                            ["ckn", ("CK", w["pmos.clock"]), "VDD", ("ckn", w["pmos.clock"]), "ckp"], ("ckn", "ckp"))
    for low, high in zip(clock_n.gates, clock_p.gates):
        shared(low, high)

    # CK pin
    # The pin runs along the high row over the supply column, clear of the risers beside it.
    ck = cell.gate_pad(clock_n.gates[0], P_ROW, top=clock_n.gates[0].y1)
    cell.pin("CK", r3(ck - 0.08), r3(P_ROW - 0.08), r3(ck + 0.52), r3(P_ROW + 0.08))

    # ckn gate and trunk stacks
    ckn_gate = cell.gate_pad(clock_n.gates[1], MID_ROW, top=clock_n.gates[1].y1)
    ckn_link, ckp_link = clock_n.nodes[0], clock_n.nodes[-1]
    cell.m1_path([(ckn_link.x, MID_ROW), (ckn_gate, MID_ROW)])
    for link, net in ((ckn_link, "ckn"), (ckp_link, "ckp")):
        cell.stack(link.x, LOW_TRUNKS[net], LOW_TRUNKS[net], stretch="up")
        cell.stack(link.x, HIGH_TRUNKS[net], HIGH_TRUNKS[net], stretch="up" if net == "ckn" else "down")
    x = r3(clock_n.x1 + BREAK)

    # two bits
    last = x
    for bit in (0, 1):
        d, m, mb, s, q, qn = (f"{net}{bit}" for net in ("D", "m", "mb", "s", "Q", "QN"))
        latch_n, latch_p = w["nmos.latch"], w["pmos.latch"]
        pass_n, pass_p = w["nmos.pass"], w["pmos.pass"]
        nmos_items = [d, ("ckn", pass_n), m, ("ckp", latch_n), "", (mb, latch_n), "VSS", (m, latch_n), mb,
                      ("ckp", pass_n), s, ("ckn", latch_n), "", (q, latch_n), "VSS", (s, w["nmos.output"]), q]
        pmos_items = [d, ("ckp", pass_p), m, ("ckn", latch_p), "", (mb, latch_p), "VDD", (m, latch_p), mb,
                      ("ckn", pass_p), s, ("ckp", latch_p), "", (q, latch_p), "VDD", (s, w["pmos.output"]), q]
        nmos, pmos = pair(x, nmos_items, pmos_items, (d, m, mb, s, q))
        g, h = nmos.gates, pmos.gates

        # clock gates
        # NMOS pads go down to the low trunks and PMOS pads up to the high ones. Each pad's Metal1 runs
        # on along its gate, away from the channel, to reach Metal1's least area.
        for index in (0, 1, 4, 5):
            low = cell.gate_pad(g[index], N_ROW)
            cell.stack(low, N_ROW, LOW_TRUNKS[g[index].net], stretch="down")
            cell.m1(r3(low - 0.105), r3(N_ROW - 0.30), r3(low + 0.105), r3(N_ROW + 0.145))
            high = cell.gate_pad(h[index], P_ROW)
            cell.stack(high, P_ROW, HIGH_TRUNKS[h[index].net], stretch="up")
            cell.m1(r3(high - 0.105), r3(P_ROW - 0.145), r3(high + 0.105), r3(P_ROW + 0.30))
            last = max(last, low, high)

        # inverter inputs with shared poly
        for index in (2, 3, 6, 7):
            shared(g[index], h[index])
        node = {n.net: n for n in nmos.nodes if n.net}
        mb_pad = cell.gate_pad(g[2], P_ROW, top=g[2].y1)
        m_pad = cell.gate_pad(g[3], MID_ROW, top=g[3].y1)
        q_pad = cell.gate_pad(g[6], P_ROW, top=g[6].y1)
        s_pad = cell.gate_pad(g[7], MID_ROW, top=g[7].y1)
        cell.m1_path([(node[m].x, MID_ROW), (m_pad, MID_ROW)])
        cell.m1_path([(node[mb].x, P_ROW), (mb_pad, P_ROW)])
        cell.m1_path([(node[s].x, MID_ROW), (s_pad, MID_ROW)])

        # QN inverter
        x = r3(nmos.x1 + BREAK)
        out_n, out_p = pair(x, ["VSS", (q, w["nmos.output"]), qn], ["VDD", (q, w["pmos.output"]), qn], (qn,))
        shared(out_n.gates[0], out_p.gates[0])
        qn_pad = cell.gate_pad(out_n.gates[0], P_ROW, top=out_n.gates[0].y1)
        cell.m1_path([(q_pad, P_ROW), (qn_pad, P_ROW)])

        cell.port(d, "metal1", node[d].x0c, r3(N_ROW - 0.1), node[d].x1c, r3(P_ROW + 0.1))

        # D strap on Metal2 for the router
        # The strap is set left of the D column to clear the clock risers.
        strap = r3(node[d].x - 0.05)
        cell.via(strap, MID_ROW, landing=(0.21, 0.29), upright=True)
        cell.m2_path([(strap, N_ROW), (strap, P_ROW)])
        cell.port(q, "metal1", node[q].x0c, r3(N_ROW - 0.1), node[q].x1c, r3(MID_ROW + 0.1), direction="output")
        qn_node = out_n.nodes[-1]
        cell.port(qn, "metal1", qn_node.x0c, r3(N_ROW - 0.1), qn_node.x1c, r3(P_ROW + 0.1), direction="output")
        x = r3(out_n.x1 + BREAK)

    # clock trunks
    for trunks in (LOW_TRUNKS, HIGH_TRUNKS):
        for net, y in trunks.items():
            start = ckn_link.x if net == "ckn" else ckp_link.x
            cell.m3_path([(start, y), (last, y)])

    cell.supply_ports()
    return cell


if __name__ == "__main__":
    sys.exit(generate.main(__file__, draw))
