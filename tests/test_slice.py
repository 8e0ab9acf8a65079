import pytest

from isofeed.layout import rules, template
from isofeed.layout.slice import Slice, gate_offset, node_span, stepped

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


def test_equal_narrow_gates_still_fail():
    # two narrow gates give no taller part for the contact
    with pytest.raises(ValueError, match="too narrow for a contact"):
        drawn(["VREF", ("NCLK", 0.20), "sn", ("CLK", 0.20), "VDD"])
