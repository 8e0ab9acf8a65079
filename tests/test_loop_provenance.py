from pathlib import Path

import pytest

from isofeed.loop import provenance

CASES = Path(__file__).parent / "cases" / "loop"
SCHEMATIC = CASES / "pair_schematic.spice"
EXTRACTED = CASES / "pair_extracted.spice"


def edited(tmp_path, old, new, count=1):
    text = EXTRACTED.read_text()
    assert text.count(old) >= count
    path = tmp_path / "pair.spice"
    path.write_text(text.replace(old, new, count))
    return path


def test_extracted_netlist_passes():
    found = provenance.check(EXTRACTED, SCHEMATIC, "pair")
    assert found == {"capacitors": 2, "capacitance_f": pytest.approx(0.61e-15), "transistors": 6}


def test_schematic_fails_for_want_of_capacitors():
    with pytest.raises(provenance.ProvenanceError, match="no parasitic capacitors"):
        provenance.check(SCHEMATIC.parent / "pair_schematic.spice", SCHEMATIC, "pair")


def test_schematic_is_flattened_with_its_fingers():
    sizes = sorted(provenance.devices(SCHEMATIC.read_text(), "pair"))
    assert sizes == sorted([("sg13_lv_nmos", 0.8, 0.13)] * 4 + [("sg13_lv_pmos", 0.5, 0.13)] * 2)


@pytest.mark.parametrize("width, passes", [("0.8079u", True), ("0.7921u", True), ("0.8081u", False), ("0.7919u", False)])
def test_width_within_one_percent(tmp_path, width, passes):
    path = edited(tmp_path, "w=0.8u l=0.13u\nX2", f"w={width} l=0.13u\nX2")
    if passes:
        provenance.check(path, SCHEMATIC, "pair")
    else:
        with pytest.raises(provenance.ProvenanceError, match="where the point's sizes give 0.8 by 0.13"):
            provenance.check(path, SCHEMATIC, "pair")


def test_length_off_by_more_than_one_percent_fails(tmp_path):
    path = edited(tmp_path, "w=0.5u l=0.13u", "w=0.5u l=0.15u")
    with pytest.raises(provenance.ProvenanceError, match="sg13_lv_pmos of 0.5 by 0.15"):
        provenance.check(path, SCHEMATIC, "pair")


def test_a_missing_finger_fails(tmp_path):
    path = edited(tmp_path, "X5 VSS xfirst_OUT OUT VSS sg13_lv_nmos w=0.8u l=130n\n", "")
    with pytest.raises(provenance.ProvenanceError, match="holds 3 sg13_lv_nmos, and the point's schematic 4"):
        provenance.check(path, SCHEMATIC, "pair")


@pytest.mark.parametrize("old, new, message", [
    ("w=0.5u l=0.13u\nX4", "w=0.5x l=0.13u\nX4", "unknown unit"),
    ("w=0.5u l=0.13u\nX4", "l=0.13u\nX4", "no w or l"),
    ("Cw1 xfirst_OUT VSS 0.4f", "Cw1 xfirst_OUT VSS big", "not a number"),
    (".ends pair", "", "not closed"),
    ("sg13_lv_nmos w=0.8u l=130n", "nokit_nmos w=0.8u l=130n", "neither a subcircuit"),
    (".subckt pair", ".subckt other", "no subcircuit pair"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(provenance.ProvenanceError, match=message):
        provenance.check(path, SCHEMATIC, "pair")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(provenance.ProvenanceError, match="no file"):
        provenance.check(tmp_path / "none.spice", SCHEMATIC, "pair")
