import itertools
import shutil
from pathlib import Path

import pytest

from isofeed import cell as cells
from isofeed import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "cell"
CARRY = (ROOT / "cells" / "ftl_hs_carry" / "cell.toml").read_text()
EVEN = (ROOT / "cells" / "ftl_hs_sum_even" / "cell.toml").read_text()


def majority(a, b, c):
    return int(a + b + c >= 2)


# expressions

@pytest.mark.parametrize("text, values, expected", [
    ("(A^B^CI)", {"A": 1, "B": 1, "CI": 1}, 1),
    ("(A^B^CI)", {"A": 1, "B": 1, "CI": 0}, 0),
    ("!((A&B)|(A&CI)|(B&CI))", {"A": 0, "B": 1, "CI": 1}, 0),
    ("!((A&B)|(A&CI)|(B&CI))", {"A": 0, "B": 1, "CI": 0}, 1),
    ("(CLK ^ NCLK) & (CON ^ A)", {"CLK": 1, "NCLK": 0, "CON": 0, "A": 1}, 1),
    ("!!A", {"A": 0}, 0),
    ("A | 1", {"A": 0}, 1),
])
def test_expression_values(text, values, expected):
    assert logic.parse(text)(values) == expected


@pytest.mark.parametrize("text, message", [
    ("A & B | C", "share a level without parentheses"),
    ("(A & B", "not closed"),
    ("A & ", "found 'the end'"),
    ("A + B", "cannot read"),
    ("A B", "unexpected 'B'"),
    ("", "not an expression"),
])
def test_garbled_expression_fails(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse(text)


def test_expression_needs_every_value():
    with pytest.raises(logic.LogicError, match="no value for B"):
        logic.parse("A & B")({"A": 1})
    with pytest.raises(logic.LogicError, match="not 0 or 1"):
        logic.parse("A")({"A": 2})


def test_expression_names_in_order():
    assert logic.parse("(CON&(A|B|CI))|(A&B&CI)").names() == ["CON", "A", "B", "CI"]


# descriptions

def parse(text, name="ftl_hs_carry"):
    return cells.parse(name, text, Path("cells") / name)


def test_library_in_makefile_order():
    assert [cell.name for cell in cells.library()] == ["ftl_hs_carry", "ftl_hs_sum_even", "ftl_hs_sum_odd",
                                                       "mirror_adder", "ms_reg2"]


def test_every_description_functions_agree_with_its_legal_relation():
    """At Vref = 0 in evaluation the half function and the zero function give the same output."""
    for cell in cells.library():
        if not cell.ftl:
            continue
        free = [pin for pin in cell.inputs if pin not in cell.follows and pin != cell.ftl.clock]
        for values in itertools.product((0, 1), repeat=len(free)):
            state = cell.settle({**dict(zip(free, values)), cell.ftl.clock: 0})
            for output in cell.outputs:
                assert cell.functions["zero"][output](state) == cell.functions["half"][output](state), (cell.name, state)


def test_sum_functions_add():
    for name, pins, inverted in (("ftl_hs_sum_even", ("A", "B", "CI"), False), ("ftl_hs_sum_odd", ("AN", "BN", "CIN"), True)):
        cell = cells.named(name)
        for a, b, c in itertools.product((0, 1), repeat=3):
            values = dict(zip(pins, (1 - bit if inverted else bit for bit in (a, b, c))))
            state = cell.settle({**values, "CLK": 0})
            assert cell.functions["zero"]["S"](state) == a ^ b ^ c, (name, a, b, c)


def test_odd_own_carry_is_the_true_carry_of_inverted_operands():
    cell = cells.named("ftl_hs_sum_odd")
    for a, b, c in itertools.product((0, 1), repeat=3):
        state = cell.settle({"AN": 1 - a, "BN": 1 - b, "CIN": 1 - c, "CLK": 0})
        assert state["MAJN"] == majority(a, b, c), (a, b, c)

    # operands a = b = 1 with carry in 0 give a carry out of 1
    assert cell.settle({"AN": 0, "BN": 0, "CIN": 1, "CLK": 0})["MAJN"] == 1


def test_followers_come_from_the_legal_relation():
    cell = cells.named("ftl_hs_sum_even")
    for a, b, c in itertools.product((0, 1), repeat=3):
        state = cell.settle({"A": a, "B": b, "CI": c, "CLK": 1})
        assert state["MAJN"] == 1 - majority(a, b, c) and state["NCLK"] == 0
    assert list(cell.settle({"A": 0, "B": 0, "CI": 0, "CLK": 0})) == ["A", "B", "CI", "CLK", "MAJN", "NCLK"]


def test_loose_legal_relation_fails():
    cell = parse(EVEN.replace('legal = "(CLK ^ NCLK) & (MAJN ^ ((A & B) | (A & CI) | (B & CI)))"', 'legal = "CLK ^ NCLK"'),
                 "ftl_hs_sum_even")
    with pytest.raises(cells.DescriptionError, match="gives 2 values of MAJN, NCLK"):
        cell.settle({"A": 0, "B": 0, "CI": 0, "CLK": 0})


def test_contradictory_legal_relation_fails():
    cell = parse(CARRY.replace('legal = "CLK ^ NCLK"', 'legal = "(CLK ^ NCLK) & (CLK ^ 1)"'))
    with pytest.raises(cells.DescriptionError, match="gives 0 values of NCLK"):
        cell.settle({"A": 0, "B": 0, "CI": 0, "CLK": 1})


def test_levels_read_as_offsets():
    assert cells.named("ftl_hs_carry").levels == {"CON": (0.35, -0.05)}
    assert parse(CARRY.replace('"vdd - 0.05"', '"vdd + 0.1"')).levels == {"CON": (0.35, 0.1)}


@pytest.mark.parametrize("old, new, message", [
    ('family = "ftl_hs"', 'family = "domino"', "family 'domino'"),
    ('CON = "!((A&B)|(A&CI)|(B&CI))"', 'CON = "!((A&B)|(A&CIX)|(B&CI))"', "CIX is no input"),
    ('CON = "!((A&B)|(A&CI)|(B&CI))"', 'CON = "(!CLK&!((A&B)|(A&CI)|(B&CI)))"', "reads CLK"),
    ('[function.half]', '[function.other]', "unknown keys other"),
    ('legal = "CLK ^ NCLK"', '', "follows, and there is no legal relation"),
    ('"vdd - 0.05"', '"vss"', "is not vdd"),
    ('{ name = "B", direction = "input" }', '{ name = "A", direction = "input" }', "port A is listed twice"),
    ('{ name = "B", direction = "input" }', '{ name = "B", direction = "in" }', "direction 'in'"),
    ('{ name = "B", direction = "input" }', '{ name = "B", direction = "input", fast = true }', "unknown keys fast"),
    ('{ name = "CON", direction = "output"', '{ name = "CON", direction = "output", follows = true', "only an input"),
    ('drive = { A = "a", B = "b", CI = "c" }', 'drive = { A = "a", B = "b" }', "the free inputs are A, B, CI"),
    ('drive = { A = "a", B = "b", CI = "c" }', 'drive = { A = "a", B = "b", CI = "d" }', "d is no input"),
    ('nodes = ["CON"]', 'nodes = []', "not a list of node names"),
    ('kit = ["CI", "CO"]', 'kit = ["CI"]', "not two pin names"),
    ('summary = ', 'title = ', "unknown keys title"),
    ('[ftl]', '[ftl_gate]', "unknown keys ftl_gate"),
    ('circuit = "hs_carry"\n', '', "circuit is None"),
])
def test_broken_description_fails(old, new, message):
    assert old in CARRY
    with pytest.raises(cells.DescriptionError, match=message):
        parse(CARRY.replace(old, new, 1))


def test_garbled_description_fails():
    with pytest.raises(cells.DescriptionError, match="not TOML"):
        parse(CARRY + "\n[function.zero\n")


def test_register_bits_must_name_every_output():
    text = (ROOT / "cells" / "ms_reg2" / "cell.toml").read_text()
    with pytest.raises(cells.DescriptionError, match="bits name outputs Q0, QN0"):
        parse(text.replace('  { data = "D1", output = "Q1", inverted = "QN1" },\n', ""), "ms_reg2")
    with pytest.raises(cells.DescriptionError, match="edge 'both'"):
        parse(text.replace('edge = "rise"', 'edge = "both"'), "ms_reg2")


def test_static_description_case():
    cell = cells.parse("toy_and", (CASES / "toy_and.toml").read_text(), CASES)
    assert cell.vrefs == ("zero",) and cell.outputs == ("Y",) and cell.pins == ("A", "B", "Y")
    assert [cell.functions["zero"]["Y"]({"A": a, "B": b}) for a, b in ((0, 1), (1, 1))] == [0, 1]


def copy_project(tmp_path, makefile):
    (tmp_path / "cells").mkdir()
    for name in ("ftl_hs_carry", "mirror_adder"):
        shutil.copytree(ROOT / "cells" / name, tmp_path / "cells" / name)
    (tmp_path / "Makefile").write_text(makefile)
    return tmp_path


def test_makefile_without_cells_fails(tmp_path):
    root = copy_project(tmp_path, "CONFIGS := isofeed\n")
    with pytest.raises(cells.DescriptionError, match="no CELLS"):
        cells.library(root)


def test_makefile_listing_a_cell_twice_fails(tmp_path):
    root = copy_project(tmp_path, "CELLS += ftl_hs_carry\nCELLS += mirror_adder\nCELLS += ftl_hs_carry\n")
    with pytest.raises(cells.DescriptionError, match="ftl_hs_carry twice"):
        cells.library(root)


def test_cell_without_description_fails(tmp_path):
    root = copy_project(tmp_path, "CELLS += ftl_hs_carry\nCELLS += ms_reg9\n")
    with pytest.raises(cells.DescriptionError, match="ms_reg9: no description"):
        cells.library(root)


def test_unknown_cell_is_not_in_the_library():
    with pytest.raises(cells.DescriptionError, match="ftl_hs_nothing is not a cell of the library"):
        cells.named("ftl_hs_nothing")
