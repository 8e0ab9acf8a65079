import importlib.util
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from isofeed import cell as cells
from isofeed.layout import generate, hs_sum, rules, sizes, template
from isofeed.views import circuits, schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "fingers"
CARRY = "ftl_hs_carry"
SUMS = ("ftl_hs_sum_even", "ftl_hs_sum_odd")
ACTIV, POLY, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (10, 0), (29, 0), (30, 0)
SIGNALS = {CARRY: ("A", "B", "CI", "CON", "CLK", "NCLK"),
           "ftl_hs_sum_even": ("A", "B", "CI", "MAJN", "CLK", "NCLK"),
           "ftl_hs_sum_odd": ("AN", "BN", "CIN", "MAJN", "CLK", "NCLK")}


def generator(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "cells" / name / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sizes_file(name, case):
    if case == "committed":
        return ROOT / "cells" / name / "sizes.toml"
    return CASES / f"{'carry' if name == CARRY else 'sum'}_{case}.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Builds a slice at a case's sizes once: its drawing and the folder of its GDS."""
    found = {}

    def build(name, case):
        if (name, case) not in found:
            out = tmp_path_factory.mktemp(f"{name}_{case}")
            drawing = generate.build(name, generator(name).draw, out=out, sizes_file=sizes_file(name, case))
            found[name, case] = drawing, out / name / f"{name}.gds"
        return found[name, case]

    return build


class Shapes:
    """The layers of a slice's GDS as regions."""

    def __init__(self, gds, name):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.cell = self.layout.cell(name)
        self.dbu = self.layout.dbu

    def __getitem__(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*layer)))


def drawn_fingers(gds, name):
    """Every gate of the layout as (kind, width), NMOS below the NWell and PMOS in it."""
    layers = Shapes(gds, name)
    activ, poly, dbu = layers[ACTIV], layers[POLY], layers.dbu
    found = []
    for polygon in (activ & poly).each():
        box = polygon.bbox()
        assert polygon.is_box() and round(box.width() * dbu, 3) == template.GATE_LENGTH
        kind = "nmos" if box.top * dbu < template.NWELL[0] else "pmos"
        found.append((kind, round(box.height() * dbu, 3)))
    return Counter(found)


def schematic_fingers(name, case):
    circuit = circuits.build(cells.load(name))
    widths = sizes.load(sizes_file(name, case), circuit.sizes)
    found = Counter()
    for line in schematic.write(circuit, widths).splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=") for field in fields[6:])
            kind = "nmos" if fields[5].endswith("nmos") else "pmos"
            found[kind, float(params["w"].removesuffix("u"))] += int(params["m"])
    return found


# site counts

def test_committed_sizes_keep_the_release_widths():
    assert generator(CARRY).SITES == 13
    assert [generator(name).SITES for name in SUMS] == [15, 15]


def test_carry_grows_with_its_fingers(built):
    sites = [built(CARRY, case)[0].sites for case in ("small", "committed", "two_fingers", "three_fingers")]
    assert sites[0] <= sites[1] == 13
    assert sites[1] < sites[2] < sites[3]


def test_sums_grow_with_their_fingers(built):
    sites = [built("ftl_hs_sum_odd", case)[0].sites for case in ("small", "committed", "two_fingers", "wide")]
    assert sites[0] <= sites[1] == 15
    assert sites[1] < sites[2] <= sites[3]


@pytest.mark.parametrize("case", ["committed", "two_fingers"])
def test_both_sum_forms_have_one_width(built, case):
    even, odd = (built(name, case)[0] for name in SUMS)
    assert even.sites == odd.sites
    assert even.width == pytest.approx(even.sites * template.SITE_WIDTH)


@pytest.mark.parametrize("name, case", [(CARRY, "two_fingers"), ("ftl_hs_sum_odd", "wide")])
def test_plan_gives_the_drawn_width(built, name, case):
    circuit = circuits.build(cells.load(name))
    widths = sizes.load(sizes_file(name, case), circuit.sizes)
    plan = generator(CARRY).Plan(widths) if name == CARRY else hs_sum.Plan("odd", widths)
    assert plan.sites == built(name, case)[0].sites


# the drawn fingers are the schematic's

@pytest.mark.parametrize("name, case", [
    (CARRY, "committed"), (CARRY, "small"), (CARRY, "two_fingers"), (CARRY, "three_fingers"), (CARRY, "tall_pmos"),
    ("ftl_hs_sum_odd", "committed"), ("ftl_hs_sum_odd", "two_fingers"), ("ftl_hs_sum_odd", "wide"),
    ("ftl_hs_sum_odd", "narrow"), ("ftl_hs_sum_even", "two_fingers"), ("ftl_hs_sum_even", "tall_pmos"),
])
def test_every_device_is_drawn_as_the_schematic_fingers(built, name, case):
    _, gds = built(name, case)
    assert drawn_fingers(gds, name) == schematic_fingers(name, case)


def test_finger_count_check_sees_a_missing_finger(built):
    _, gds = built(CARRY, "two_fingers")
    drawn = drawn_fingers(gds, CARRY)
    wanted = schematic_fingers(CARRY, "two_fingers")
    key = next(iter(wanted))
    wanted[key] += 1
    assert drawn != wanted


# what a tiler reads

@pytest.mark.parametrize("name, case", [(CARRY, "committed"), (CARRY, "three_fingers"), (CARRY, "tall_pmos"),
                                        ("ftl_hs_sum_even", "two_fingers"), ("ftl_hs_sum_odd", "tall_pmos")])
def test_every_signal_pin_has_metal2_access_for_via2(built, name, case):
    drawing, gds = built(name, case)
    layers = Shapes(gds, name)
    metal2, dbu = layers[METAL2], layers.dbu
    assert set(SIGNALS[name]) <= set(drawing.access)
    assert set(SIGNALS[name]) <= set(drawing.pins)
    for net in SIGNALS[name]:
        for x0, y0, x1, y1 in drawing.access[net]:
            assert round(y1 - y0, 3) >= rules.Mn_a and round(x1 - x0, 3) >= rules.Vn_a + 2 * rules.Vn_c1
            box = db.Region(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
            assert (box - metal2).is_empty(), f"{net} access box {x0} {y0} {x1} {y1} is not all Metal2"


@pytest.mark.parametrize("name, case", [(CARRY, "three_fingers"), ("ftl_hs_sum_odd", "wide")])
def test_nothing_on_metal3_and_the_vref_strap_spans_the_slice(built, name, case):
    drawing, gds = built(name, case)
    layers = Shapes(gds, name)
    assert layers[VIA2].is_empty() and layers[METAL3].is_empty()
    metal2, dbu = layers[METAL2], layers.dbu
    low, high = template.vref_track()
    strap = db.Region(db.Box(0, round(low / dbu), round(drawing.width / dbu), round(high / dbu)))
    assert (strap - metal2).is_empty()
