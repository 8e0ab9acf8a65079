from pathlib import Path

import klayout.db as db
import pytest

from isofeed import cell as cells
from isofeed.views import lef

CASES = Path(__file__).parent / "cases" / "lef"
TOY = cells.parse("toy", (CASES / "toy.toml").read_text(), CASES)

METAL1, METAL1_LABEL = (8, 0), (8, 25)
METAL2, METAL2_LABEL = (10, 0), (10, 25)
METAL3 = (30, 0)
VIA1, VIA2 = (19, 0), (29, 0)
OUTLINE = (189, 4)

A_PAD = (0.40, 1.00, 0.56, 1.50)
Y_PAD = (1.30, 0.60, 1.46, 1.40)
Y_FOOT = (1.30, 0.60, 1.80, 0.76)
METAL1_WIRE = (0.90, 2.40, 1.10, 3.00)
METAL2_WIRE = (0.30, 2.60, 1.60, 2.80)


def nm(value):
    return round(value * 1000)


class Drawing:
    def __init__(self, name="toy"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.cell).shapes(self.layout.layer(*layer)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def toy(width=1.92, height=3.78, without=(), y_shape=(Y_PAD,), reverse=False, name="toy"):
    """A row cell with every port of TOY, one Metal1 and one Metal2 obstruction."""
    drawing = Drawing(name)
    steps = {
        "outline": lambda: drawing.box(OUTLINE, 0, 0, width, height),
        "VSS rail": lambda: drawing.box(METAL1, 0, -0.22, 1.92, 0.22),
        "VDD rail": lambda: drawing.box(METAL1, 0, 3.56, 1.92, 4.00),
        "VREF track": lambda: drawing.box(METAL2, 0, 1.74, 1.92, 2.04),
        "A pad": lambda: drawing.box(METAL1, *A_PAD),
        "Metal1 wire": lambda: drawing.box(METAL1, *METAL1_WIRE),
        "Metal2 wire": lambda: drawing.box(METAL2, *METAL2_WIRE),
        "A label": lambda: drawing.label(METAL1_LABEL, "A", 0.48, 1.25),
        "Y label": lambda: drawing.label(METAL1_LABEL, "Y", 1.38, 1.00),
        "VREF label": lambda: drawing.label(METAL2_LABEL, "VREF", 0.96, 1.89),
        "VDD label": lambda: drawing.label(METAL1_LABEL, "VDD", 0.96, 3.78),
        "VSS label": lambda: drawing.label(METAL1_LABEL, "VSS", 0.96, 0.00),
    }
    for index, box in enumerate(y_shape):
        steps[f"Y shape {index}"] = lambda box=box: drawing.box(METAL1, *box)
    order = [step for key, step in steps.items() if key not in without]
    for step in reversed(order) if reverse else order:
        step()
    return drawing


def parse(text):
    macro = {"pins": {}, "obs": {}}
    pin = target = layer = None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "PIN":
            pin = {"ports": []}
            macro["pins"][words[1]] = pin
        elif key in ("DIRECTION", "USE", "SHAPE"):
            pin[key] = words[1]
        elif key == "PORT":
            target = {}
            pin["ports"].append(target)
        elif key == "OBS":
            target = macro["obs"]
        elif key == "LAYER":
            layer = words[1]
            target.setdefault(layer, [])
        elif key == "RECT":
            target[layer].append(tuple(nm(float(word)) for word in words[1:]))
        elif key in ("MACRO", "CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE"):
            macro[key] = " ".join(words[1:])
    return macro


def region(boxes):
    return db.Region([db.Box(*box) for box in boxes])


def area(boxes):
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)


def covers_once(boxes, drawn):
    """The boxes cover exactly the drawn shapes, and none overlaps another."""
    expected = region([tuple(nm(v) for v in box) for box in drawn])
    expected.merge()
    return (region(boxes) ^ expected).is_empty() and area(boxes) == expected.area()


@pytest.fixture
def toy_cell(monkeypatch):
    named = cells.named
    monkeypatch.setattr(cells, "named", lambda name: TOY if name == "toy" else named(name))


def run(capsys, *argv):
    code = lef.main([str(word) for word in argv])
    return code, capsys.readouterr().err


# good cell

def test_good_cell_macro(tmp_path):
    text = lef.abstract(toy().write(tmp_path / "toy.gds"), TOY)
    assert text.splitlines()[1:4] == ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert text.endswith("END toy\n\nEND LIBRARY\n")
    macro = parse(text)
    assert macro["MACRO"] == "toy"
    assert macro["CLASS"] == "CORE"
    assert macro["ORIGIN"] == "0 0"
    assert macro["FOREIGN"] == "toy 0 0"
    assert macro["SIZE"] == "1.920 BY 3.780"
    assert macro["SYMMETRY"] == "X Y"
    assert macro["SITE"] == "CoreSite"


def test_good_cell_pins(tmp_path):
    macro = parse(lef.abstract(toy().write(tmp_path / "toy.gds"), TOY))
    pins = macro["pins"]
    assert list(pins) == ["A", "Y", "VREF", "VDD", "VSS"]
    assert [(pins[p]["DIRECTION"], pins[p]["USE"]) for p in pins] == [
        ("INPUT", "SIGNAL"), ("OUTPUT", "SIGNAL"), ("INOUT", "SIGNAL"), ("INOUT", "POWER"), ("INOUT", "GROUND")]
    assert [p for p in pins if pins[p].get("SHAPE") == "ABUTMENT"] == ["VDD", "VSS"]
    assert pins["A"]["ports"] == [{"Metal1": [(400, 1000, 560, 1500)]}]
    assert pins["VREF"]["ports"] == [{"Metal2": [(0, 1740, 1920, 2040)]}]
    assert pins["VSS"]["ports"] == [{"Metal1": [(0, -220, 1920, 220)]}]
    assert pins["VDD"]["ports"] == [{"Metal1": [(0, 3560, 1920, 4000)]}]


def test_good_cell_obstructions(tmp_path):
    macro = parse(lef.abstract(toy().write(tmp_path / "toy.gds"), TOY))
    assert macro["obs"] == {"Metal1": [(900, 2400, 1100, 3000)], "Metal2": [(300, 2600, 1600, 2800)]}


def test_obstructions_merged(tmp_path):
    drawing = toy()
    drawing.box(METAL1, 1.00, 2.80, 1.60, 3.00)
    drawing.box(METAL1, 1.40, 2.80, 1.60, 3.20)
    macro = parse(lef.abstract(drawing.write(tmp_path / "toy.gds"), TOY))
    assert covers_once(macro["obs"]["Metal1"], [METAL1_WIRE, (1.00, 2.80, 1.60, 3.00), (1.40, 2.80, 1.60, 3.20)])


def test_subcell_metal_in_obstructions(tmp_path):
    drawing = toy()
    child = drawing.layout.create_cell("child")
    drawing.box(METAL1, 0, 0, 0.2, 0.2, cell=child)
    drawing.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(nm(1.60), nm(2.40))))
    macro = parse(lef.abstract(drawing.write(tmp_path / "toy.gds"), TOY))
    assert (1600, 2400, 1800, 2600) in macro["obs"]["Metal1"]


def test_l_shaped_pin(tmp_path):
    macro = parse(lef.abstract(toy(y_shape=(Y_PAD, Y_FOOT)).write(tmp_path / "toy.gds"), TOY))
    ports = macro["pins"]["Y"]["ports"]
    assert len(ports) == 1 and list(ports[0]) == ["Metal1"]
    boxes = ports[0]["Metal1"]
    assert len(boxes) == 2
    assert covers_once(boxes, [Y_PAD, Y_FOOT])
    assert macro["obs"]["Metal1"] == [(900, 2400, 1100, 3000)]


def test_port_in_two_pieces(tmp_path):
    drawing = toy()
    drawing.box(METAL1, 1.60, 1.00, 1.76, 1.40)
    drawing.label(METAL1_LABEL, "Y", 1.68, 1.20)
    macro = parse(lef.abstract(drawing.write(tmp_path / "toy.gds"), TOY))
    assert macro["pins"]["Y"]["ports"] == [{"Metal1": [(1300, 600, 1460, 1400)]}, {"Metal1": [(1600, 1000, 1760, 1400)]}]


A_RISER = (0.30, 1.10, 1.00, 1.30)
A_VIA = (0.43, 1.15, 0.53, 1.25)


def test_pin_follows_via_to_metal2(tmp_path):
    drawing = toy()
    drawing.box(METAL2, *A_RISER)
    drawing.box(VIA1, *A_VIA)
    macro = parse(lef.abstract(drawing.write(tmp_path / "toy.gds"), TOY))
    assert macro["pins"]["A"]["ports"] == [{"Metal1": [(400, 1000, 560, 1500)], "Metal2": [(300, 1100, 1000, 1300)]}]
    assert macro["obs"]["Metal2"] == [(300, 2600, 1600, 2800)]
    assert macro["obs"]["Via1"] == [(430, 1150, 530, 1250)]


def test_pin_follows_vias_to_metal3(tmp_path):
    drawing = toy()
    drawing.box(METAL2, *A_RISER)
    drawing.box(VIA1, *A_VIA)
    drawing.box(METAL3, 0.70, 0.80, 0.90, 1.60)
    drawing.box(VIA2, 0.75, 1.15, 0.85, 1.25)
    macro = parse(lef.abstract(drawing.write(tmp_path / "toy.gds"), TOY))
    assert macro["pins"]["A"]["ports"] == [
        {"Metal1": [(400, 1000, 560, 1500)], "Metal2": [(300, 1100, 1000, 1300)], "Metal3": [(700, 800, 900, 1600)]}]
    assert "Metal3" not in macro["obs"]
    assert macro["obs"]["Via1"] == [(430, 1150, 530, 1250)]
    assert macro["obs"]["Via2"] == [(750, 1150, 850, 1250)]


def test_cuts_of_unlabelled_nets_are_obstructions(tmp_path):
    drawing = toy()
    drawing.box(VIA1, 1.00, 2.65, 1.10, 2.75)
    macro = parse(lef.abstract(drawing.write(tmp_path / "toy.gds"), TOY))
    assert macro["obs"]["Via1"] == [(1000, 2650, 1100, 2750)]
    assert "Via2" not in macro["obs"]


def test_via_beside_pad_joins_nothing(tmp_path):
    drawing = toy()
    drawing.box(METAL2, *A_RISER)
    drawing.box(VIA1, 0.56, 1.15, 0.66, 1.25)
    macro = parse(lef.abstract(drawing.write(tmp_path / "toy.gds"), TOY))
    assert macro["pins"]["A"]["ports"] == [{"Metal1": [(400, 1000, 560, 1500)]}]
    assert macro["obs"]["Metal2"] == [(300, 1100, 1000, 1300), (300, 2600, 1600, 2800)]


def test_unlabelled_metal2_over_pad_stays_obstruction(tmp_path):
    drawing = toy()
    drawing.box(METAL2, *A_RISER)
    macro = parse(lef.abstract(drawing.write(tmp_path / "toy.gds"), TOY))
    assert macro["pins"]["A"]["ports"] == [{"Metal1": [(400, 1000, 560, 1500)]}]
    assert (300, 1100, 1000, 1300) in macro["obs"]["Metal2"]


def test_label_on_edge_of_metal(tmp_path):
    drawing = toy(without=("A label",))
    drawing.label(METAL1_LABEL, "A", 0.56, 1.50)
    macro = parse(lef.abstract(drawing.write(tmp_path / "toy.gds"), TOY))
    assert macro["pins"]["A"]["ports"] == [{"Metal1": [(400, 1000, 560, 1500)]}]


def test_width_on_site_grid(tmp_path):
    macro = parse(lef.abstract(toy(width=2.40).write(tmp_path / "toy.gds"), TOY))
    assert macro["SIZE"] == "2.400 BY 3.780"


# determinism

def test_same_gds_same_bytes(tmp_path, capsys, toy_cell):
    gds = toy(y_shape=(Y_PAD, Y_FOOT)).write(tmp_path / "toy.gds")
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"
    assert run(capsys, "toy", "--gds", gds, "--out", first)[0] == 0
    assert run(capsys, "toy", "--gds", gds, "--out", second)[0] == 0
    assert first.read_bytes() == second.read_bytes()


def test_shape_order_does_not_matter(tmp_path):
    forward = toy(y_shape=(Y_PAD, Y_FOOT)).write(tmp_path / "forward.gds")
    backward = toy(y_shape=(Y_PAD, Y_FOOT), reverse=True).write(tmp_path / "backward.gds")
    assert lef.abstract(forward, TOY) == lef.abstract(backward, TOY)


# command line

def test_default_paths(tmp_path, capsys, monkeypatch, toy_cell):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build/cells/toy").mkdir(parents=True)
    toy().write(tmp_path / "build/cells/toy/toy.gds")
    assert run(capsys, "toy") == (0, "")
    assert (tmp_path / "build/lef/toy.lef").read_text() == lef.abstract(tmp_path / "build/cells/toy/toy.gds", TOY)


def test_unknown_cell(tmp_path, capsys):
    code, error = run(capsys, "nocell", "--gds", toy().write(tmp_path / "toy.gds"), "--out", tmp_path / "toy.lef")
    assert code == 1 and "nocell" in error
    assert not (tmp_path / "toy.lef").exists()


# failures

def fails(capsys, tmp_path, drawing, words):
    gds = drawing.write(tmp_path / "toy.gds") if drawing else tmp_path / "toy.gds"
    out = tmp_path / "toy.lef"
    code, error = run(capsys, "toy", "--gds", gds, "--out", out)
    assert code == 1
    assert error.startswith("toy: ")
    for word in words:
        assert word in error
    assert not out.exists()


def test_missing_gds(tmp_path, capsys, toy_cell):
    fails(capsys, tmp_path, None, ["no GDS"])


def test_garbled_gds(tmp_path, capsys, toy_cell):
    (tmp_path / "toy.gds").write_text("not a stream file\n")
    fails(capsys, tmp_path, None, ["cannot read"])


def test_truncated_gds(tmp_path, capsys, toy_cell):
    gds = toy().write(tmp_path / "whole.gds")
    (tmp_path / "toy.gds").write_bytes(gds.read_bytes()[:200])
    fails(capsys, tmp_path, None, ["cannot read"])


def test_gds_without_cell(tmp_path, capsys, toy_cell):
    fails(capsys, tmp_path, toy(name="other"), ["no cell toy"])


def test_port_without_label(tmp_path, capsys, toy_cell):
    fails(capsys, tmp_path, toy(without=("VREF label",)), ["no label", "VREF"])


def test_label_on_no_metal(tmp_path, capsys, toy_cell):
    drawing = toy(without=("A label",))
    drawing.label(METAL1_LABEL, "A", 0.565, 1.50)
    fails(capsys, tmp_path, drawing, ["label A", "no Metal1"])


def test_label_on_wrong_layer(tmp_path, capsys, toy_cell):
    drawing = toy(without=("A label",))
    drawing.label(METAL2_LABEL, "A", 0.48, 1.25)
    fails(capsys, tmp_path, drawing, ["label A", "no Metal2"])


def test_short_between_ports(tmp_path, capsys, toy_cell):
    drawing = toy()
    drawing.box(METAL1, 0.56, 1.20, 1.30, 1.30)
    fails(capsys, tmp_path, drawing, ["A", "Y", "short"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_short_in_both_label_orders(tmp_path, capsys, toy_cell, order):
    drawing = toy(without=("A label", "Y label"))
    labels = [("A", 0.48, 1.25), ("Y", 1.38, 1.00)]
    for index in order:
        drawing.label(METAL1_LABEL, *labels[index])
    drawing.box(METAL1, 0.56, 1.20, 1.30, 1.30)
    fails(capsys, tmp_path, drawing, ["A", "Y", "short"])


def test_short_through_vias(tmp_path, capsys, toy_cell):
    drawing = toy()
    drawing.box(METAL2, 0.30, 1.10, 1.46, 1.30)
    drawing.box(VIA1, *A_VIA)
    drawing.box(VIA1, 1.33, 1.15, 1.43, 1.25)
    fails(capsys, tmp_path, drawing, ["A", "Y", "short"])


def test_missing_outline(tmp_path, capsys, toy_cell):
    fails(capsys, tmp_path, toy(without=("outline",)), ["no cell outline"])


def test_outline_too_high(tmp_path, capsys, toy_cell):
    fails(capsys, tmp_path, toy(height=3.785), ["3.785 um high"])


def test_outline_too_low(tmp_path, capsys, toy_cell):
    fails(capsys, tmp_path, toy(height=3.775), ["3.775 um high"])


def test_outline_off_site_grid(tmp_path, capsys, toy_cell):
    fails(capsys, tmp_path, toy(width=1.925), ["1.925 um wide"])


def test_outline_short_of_site_grid(tmp_path, capsys, toy_cell):
    fails(capsys, tmp_path, toy(width=1.915), ["1.915 um wide"])


def test_outline_off_origin(tmp_path, capsys, toy_cell):
    drawing = toy(without=("outline",))
    drawing.box(OUTLINE, 0.48, 0, 2.40, 3.78)
    fails(capsys, tmp_path, drawing, ["origin"])


def test_outline_in_two_pieces(tmp_path, capsys, toy_cell):
    drawing = toy()
    drawing.box(OUTLINE, 2.40, 0, 2.88, 3.78)
    fails(capsys, tmp_path, drawing, ["not one rectangle"])


def test_metal_off_grid(tmp_path, capsys, toy_cell):
    drawing = toy()
    drawing.box(METAL1, 0.90, 3.10, 1.101, 3.30)
    fails(capsys, tmp_path, drawing, ["1.101", "grid"])


def test_metal_not_manhattan(tmp_path, capsys, toy_cell):
    drawing = toy()
    triangle = db.Polygon([db.Point(900, 3100), db.Point(1300, 3100), db.Point(900, 3400)])
    drawing.cell.shapes(drawing.layout.layer(*METAL1)).insert(triangle)
    fails(capsys, tmp_path, drawing, ["not Manhattan"])
