import pytest

from isofeed.layout import rules, template
from isofeed.layout.slice import PMOS_TOP, Slice, gate_offset, node_span, positions, raised, stepped

# a load narrower than a contact needs, beside a wide reset device, as in the sum slices
ITEMS = ["VREF", ("NCLK", 0.90), "sn", ("CLK", 0.20), "VDD"]


def drawn(items=ITEMS, x0=0.5):
    cell = Slice("strip_case", 8)
    return cell.strip("pmos", x0, items)


@pytest.mark.parametrize("widths, expected", [
    ((0.20,), True),
    ((0.29,), True),
    ((0.30,), False),
    ((0.90, 0.20), True),
    ((0.20, 0.90), True),
    ((0.90, 0.30), False),
    ((0.20, 0.20), False),
])
def test_stepped_only_beside_a_gate_too_narrow_for_a_contact(widths, expected):
    # a contact needs 0.16 um and 0.07 um of Activ above and below it, 0.30 um in all
    assert rules.Cnt_a + 2 * rules.Cnt_c == pytest.approx(0.30)
    assert stepped(*widths) is expected


def test_stepped_nodes_are_wide_enough_for_the_step():
    # The middle node keeps 0.11 um from the wide gate to its contact and 0.07 + 0.07 um from the
    # contact to the narrow gate: 0.41 um. The end node keeps 0.07 um from its edge: 0.37 um.
    assert node_span(ITEMS, 2) == pytest.approx(0.41)
    assert node_span(ITEMS, 4) == pytest.approx(0.37)
    assert node_span(ITEMS, 0) == pytest.approx(0.34)


def test_gate_offset_is_where_the_strip_draws_the_gate():
    strip = drawn()
    for index, gate in enumerate(strip.gates):
        assert gate.x0 == pytest.approx(0.5 + gate_offset(ITEMS, index))
    assert gate_offset(ITEMS, 1) == pytest.approx(0.34 + 0.13 + 0.41)


def test_contacts_of_stepped_nodes_lie_in_the_taller_part():
    strip = drawn()
    _, middle, end = strip.nodes
    low = template.PMOS_ACTIVE[0]

    # the middle node's contact sits on the wide gate's side and reaches up past the load's width
    reset, load = strip.gates
    assert middle.x0c == pytest.approx(reset.x1 + rules.Cnt_f)
    assert middle.x1c + rules.Cnt_c + rules.Gat_d <= load.x0 + 1e-9
    assert middle.y1c == pytest.approx(low + 0.90 - rules.Cnt_c)

    # the end node beside the load is drawn 0.30 um tall and holds one contact's height
    assert end.x0c == pytest.approx(end.x1 - rules.Cnt_c - rules.Cnt_a)
    assert end.x0c - rules.Cnt_c >= load.x1 + rules.Gat_d - 1e-9
    assert end.y1c - end.y0c == pytest.approx(rules.Cnt_a)


def test_end_node_follows_its_contact_window():
    # a window that starts 0.17 um above the Activ makes the end node 0.17 + 0.16 + 0.07 = 0.40 um tall
    cell = Slice("strip_case", 8)
    strip = cell.strip("pmos", 0.5, ITEMS, window=(template.PMOS_ACTIVE[0] + 0.17, 3.0))
    end = strip.nodes[-1]
    assert end.y0c == pytest.approx(template.PMOS_ACTIVE[0] + 0.17)
    assert end.y1c - end.y0c == pytest.approx(rules.Cnt_a)


@pytest.mark.parametrize("left, right", [(0.20, 0.20), (0.20, 0.25), (0.25, 0.20)])
def test_node_between_narrow_gates_is_raised_in_the_middle(left, right):
    # 0.14 um from each gate to the contact: Gat_d to the taller middle part and Cnt_c within it
    items = ["VREF", ("NCLK", left), "sn", ("CLK", right), "VDD"]
    assert raised(left, right)
    assert node_span(items, 2) == pytest.approx(0.44)
    strip = drawn(items)
    middle = strip.nodes[1]
    first, second = strip.gates
    assert middle.x0c == pytest.approx(first.x1 + rules.Gat_d + rules.Cnt_c)
    assert middle.x1c == pytest.approx(second.x0 - rules.Gat_d - rules.Cnt_c)
    assert middle.y1c - middle.y0c == pytest.approx(rules.Cnt_a)


@pytest.mark.parametrize("left, right", [(0.30, 0.20), (0.20, 0.30), (0.30, 0.30)])
def test_node_beside_a_gate_wide_enough_for_a_contact_is_not_raised(left, right):
    assert not raised(left, right)


def test_raised_node_outside_its_window_fails():
    cell = Slice("strip_case", 8)
    with pytest.raises(ValueError, match="no room for a contact in its window"):
        cell.strip("pmos", 0.5, ["VREF", ("NCLK", 0.20), "sn", ("CLK", 0.20), "VDD"],
                   windows={"sn": (template.PMOS_ACTIVE[0] + 0.07, template.PMOS_ACTIVE[0] + 0.20)})


# finger limits

@pytest.mark.parametrize("kind, size", [("nmos", "nmos"), ("pmos", "pmos")])
def test_strip_refuses_a_gate_just_over_its_finger_limit(kind, size):
    limit = template.FINGER_LIMITS[size]
    cell = Slice("strip_case", 8)
    with pytest.raises(ValueError, match=f"over the finger limit of {limit} um"):
        cell.strip(kind, 0.5, ["D", ("G", round(limit + 0.005, 3)), "S"])


def test_strip_draws_an_nmos_gate_at_its_finger_limit():
    strip = Slice("strip_case", 8).strip("nmos", 0.5, ["D", ("G", template.NMOS_FINGER), "S"])
    assert strip.gates[0].y1 == pytest.approx(template.NMOS_ACTIVE[1])


def test_strip_refuses_a_pmos_gate_nearer_the_well_tap_than_psd_allows():
    assert PMOS_TOP == pytest.approx(template.WELL_TAP[0] - 0.33)
    assert PMOS_TOP == pytest.approx(template.PMOS_ACTIVE[1])
    tallest = round(PMOS_TOP - template.PMOS_ACTIVE[0], 3)
    cell = Slice("strip_case", 8)
    assert cell.strip("pmos", 0.5, ["D", ("G", tallest), "S"]).gates[0].y1 == pytest.approx(PMOS_TOP)
    with pytest.raises(ValueError, match="finger limit"):
        cell.strip("pmos", 2.0, ["D", ("G", round(tallest + 0.005, 3)), "S"])
    with pytest.raises(ValueError, match="pSD.i and pSD.d1"):
        cell.strip("pmos", 2.0, ["D", ("G", tallest), "S"], y0=round(template.PMOS_ACTIVE[0] + 0.005, 3))


# widened nodes

def test_widened_node_takes_its_contact_beside_the_next_gate():
    items = ["VREF", ("NCLK", 0.90), "sn", ("CLK", 0.90), "VDD"]
    least = node_span(items, 2)
    assert node_span(items, 2, spans={2: least + 0.3}) == pytest.approx(least + 0.3)
    assert positions(items, 0.5, spans={2: least + 0.3})[3][0] == pytest.approx(0.5 + gate_offset(items, 1) + 0.3)
    strip = Slice("strip_case", 8).strip("pmos", 0.5, items, spans={2: least + 0.3})
    middle, second = strip.nodes[1], strip.gates[1]
    assert middle.x1c == pytest.approx(second.x0 - rules.Cnt_f)


def test_node_cannot_be_narrowed():
    with pytest.raises(ValueError, match="needs 0.38 um"):
        node_span(["VREF", ("NCLK", 0.90), "sn", ("CLK", 0.90), "VDD"], 2, spans={2: 0.37})
