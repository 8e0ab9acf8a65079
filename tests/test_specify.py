import re
import shutil
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from isofeed import cell as cells
from isofeed.views import liberty, specify
from edited_cells import unreadable

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases/specify"
TOOL_SECONDS = 60

# typical:typical:slow, each the least value of its own library's tables
AND_PATHS = ["    (A => Y) = (0.1:0.1:0.2, 0.08:0.08:0.11);", "    (B => Y) = (0.25:0.25:0.12, 0.05:0.05:0.04);"]
AND_PATHS_SLOW_FIRST = ["    (A => Y) = (0.2:0.2:0.1, 0.11:0.11:0.08);", "    (B => Y) = (0.12:0.12:0.25, 0.04:0.04:0.05);"]
REG_LINES = [
    "    (posedge CK => (Q +: D)) = (0.2:0.2:0.3, 0.18:0.18:0.26);",
    "    (posedge CK => (QN : D)) = (0.22:0.22:0.33, 0.19:0.19:0.28);",
    "",
    "    $setup(D, posedge CK, 0.07);",
    "    $hold(posedge CK, D, -0.04);",
]


def case(name):
    return f"{CASES}/{name}"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def models(tmp_path):
    """A models folder with the given case files as cells/NAME/NAME.v, each beside its description."""

    def place(**cells):
        for cell, source in cells.items():
            folder = tmp_path / "cells" / cell
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(case(source), folder / f"{cell}.v")
            shutil.copy(case(f"{cell}.toml"), folder / "cell.toml")
        return tmp_path / "cells"

    return place


def generate(folder, cells, libraries, *extra):
    return specify.main(["--models", str(folder), "--cells", *cells, "--liberty", *libraries, *extra])


def body(path):
    lines = path.read_text().splitlines()
    start = lines.index(f"  {specify.START}")
    end = lines.index(f"  {specify.END}")
    assert lines[start + 2] == "  specify" and lines[end - 1] == "  endspecify"
    return lines[start + 3:end - 1]


def run(command, cwd):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TOOL_SECONDS)
    except FileNotFoundError:
        pytest.fail(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} ran past {TOOL_SECONDS} s")


# value choice

STEP = Decimal("0.01")


def ranges(*pairs):
    return [(f"corner{index}", Decimal(low), Decimal(high)) for index, (low, high) in enumerate(pairs)]


@pytest.mark.parametrize("pairs", [(("0.10", "0.30"), ("0.20", "0.50")), (("0.20", "0.50"), ("0.10", "0.30"))])
def test_value_is_the_largest_least(pairs):
    assert specify.choose(ranges(*pairs), STEP, "arc") == Decimal("0.20")


def test_ranges_meeting_at_one_value_take_it():
    assert specify.choose(ranges(("0.10", "0.30"), ("0.30", "0.50")), STEP, "arc") == Decimal("0.30")


@pytest.mark.parametrize("pairs", [(("0.10", "0.30"), ("0.301", "0.50")), (("0.301", "0.50"), ("0.10", "0.30"))])
def test_ranges_just_apart_fail(pairs):
    with pytest.raises(specify.SpecifyError, match="arc: the ranges do not overlap .*corner0.*corner1"):
        specify.choose(ranges(*pairs), STEP, "arc")


def test_value_rounds_up_to_the_step():
    assert specify.choose(ranges(("0.2001", "0.21")), STEP, "arc") == Decimal("0.21")


def test_overlap_narrower_than_the_step_fails():
    with pytest.raises(specify.SpecifyError, match="no multiple of 0.01 ns"):
        specify.choose(ranges(("0.2001", "0.2099")), STEP, "arc")


def test_negative_value_rounds_towards_zero():
    assert specify.choose(ranges(("-0.047", "0.01")), STEP, "arc") == Decimal("-0.04")
    assert str(specify.choose(ranges(("-0.004", "0.01")), STEP, "arc")) == "0"


@pytest.mark.parametrize("rise, fall", [(("0.06", "0.09"), ("0.04", "0.08")), (("0.04", "0.08"), ("0.06", "0.09"))])
def test_constraint_tables_are_taken_together(rise, fall):
    tables = {"rise_constraint": tuple(map(Decimal, rise)), "fall_constraint": tuple(map(Decimal, fall))}
    assert specify.merged(tables, specify.CHECK_TABLES) == (Decimal("0.04"), Decimal("0.09"))


def test_vref_half_libraries_hold_only_the_ftl_cells():
    assert specify.holds("lib/isofeed_ss_vrefhalf.lib", cells.named("ftl_hs_sum_odd"))
    assert not specify.holds("lib/isofeed_ss_vrefhalf.lib", cells.named("mirror_adder"))
    assert specify.holds("lib/isofeed_ss_vref0.lib", cells.named("mirror_adder"))


# reading liberty

def test_arcs_and_ranges_are_read():
    library = liberty.read_library(case("toy_tt_vref0.lib"))
    arcs = specify.cell_arcs(library, "tt", "toy_and")
    assert arcs[specify.Arc("Y", "A", "combinational")] == {
        "cell_rise": (Decimal("0.10"), Decimal("0.30")), "cell_fall": (Decimal("0.08"), Decimal("0.16"))}
    reg = specify.cell_arcs(library, "tt", "toy_reg")
    assert specify.Arc("QN", "CK", "rising_edge", "-D") in reg
    assert reg[specify.Arc("D", "CK", "hold_rising")]["fall_constraint"] == (Decimal("-0.05"), Decimal("-0.01"))


def test_spacing_comments_and_continuations_read_alike():
    tt = specify.cell_arcs(liberty.read_library(case("toy_tt_vref0.lib")), "tt", "toy_and")
    ss = specify.cell_arcs(liberty.read_library(case("toy_ss_vref0.lib")), "ss", "toy_and")
    assert set(tt) == set(ss)
    assert ss[specify.Arc("Y", "A", "combinational")]["cell_fall"] == (Decimal("0.11"), Decimal("0.25"))


def test_time_unit_scales_to_ns():
    library = liberty.Group("library", ("x",), 1, {"time_unit": "10ps"})
    assert specify.time_scale(library, "x") == Decimal("0.01")


@pytest.mark.parametrize("name, message", [
    ("garbled_vref0.lib", r"garbled_vref0.lib:21: expected ;, found 'timing_sense'"),
    ("truncated_vref0.lib", r"truncated_vref0.lib:26: expected }, found 'end of file'"),
    ("no_related_pin_vref0.lib", r"no_related_pin_vref0.lib:\d+: cell toy_and pin Y timing: no related_pin"),
    ("no_values_vref0.lib", r"no_values_vref0.lib:\d+: cell toy_and pin Y timing cell_fall: no values"),
    ("bad_number_vref0.lib", r"bad_number_vref0.lib:\d+: cell toy_and pin Y timing cell_fall: 'fast' is not a number"),
    ("short_row_vref0.lib", r"short_row_vref0.lib:\d+: cell toy_and .* do not fit the index of delay_2x2"),
    ("three_state_vref0.lib", r"three_state_vref0.lib:\d+: cell toy_and .* three_state_enable has no specify form"),
    ("no_time_unit_vref0.lib", r"no_time_unit_vref0.lib: time_unit None"),
    ("unknown_pin_vref0.lib", r"unknown_pin_vref0.lib:\d+: cell toy_and .* related_pin C is no pin"),
])
def test_bad_library_fails_naming_file_and_cell(name, message, models, capsys):
    folder = models(toy_and="toy_and.v")
    before = (folder / "toy_and" / "toy_and.v").read_text()
    assert generate(folder, ["toy_and"], [case(name)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("specify: toy_and: ")
    assert re.search(message, error), error
    assert (folder / "toy_and" / "toy_and.v").read_text() == before


@pytest.mark.parametrize("old, new, message", [
    ('        related_pin : "A";\n', '        related_pin : "A";\n        related_pin : "B";\n',
     r"edited_vref0.lib:31: second related_pin in group timing"),
    ("  capacitive_load_unit (1, pf);", "  capacitive_load_unit (1, pf)",
     r"edited_vref0.lib:4: expected ;, found 'lu_table_template'"),
    ("  capacitive_load_unit (1, pf);", "  capacitive_load_unit (1 pf);",
     r"edited_vref0.lib:3: expected , or \), found 'pf'"),
    ('      function : "(A&B)";', '      function : "(A&\nB)";',
     r"edited_vref0.lib:28: a string runs past the end of its line"),
    ("    pin (A) {\n      direction : input;", '    pin (A) {\n      "direction" : input;',
     r"edited_vref0.lib:19: expected a name, found the string 'direction'"),
    ('          values ( \\\n          "0.10, 0.20"',
     '          values ("0.1, 0.2", "0.1, 0.2");\n          values ( \\\n          "0.10, 0.20"',
     r"edited_vref0.lib:29: cell toy_and pin Y timing cell_rise: 2 values attributes"),
    ("library (toy_tt_vref0) {", "cell_library (toy_tt_vref0) {", r"edited_vref0.lib: has 0 library groups"),
    ('  time_unit : "1ns";\n', '  time_unit : "1ns";\n  /* open\n', r"edited_vref0.lib:3: comment without an end"),
])
def test_garbled_liberty_fails_naming_file_line_and_cell(old, new, message, models, tmp_path, capsys):
    text = open(case("toy_tt_vref0.lib")).read()
    assert text.count(old) == 1
    edited = tmp_path / "edited_vref0.lib"
    edited.write_text(text.replace(old, new))
    folder = models(toy_and="toy_and.v")
    before = (folder / "toy_and" / "toy_and.v").read_text()
    assert generate(folder, ["toy_and"], [str(edited)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("specify: toy_and: ")
    assert re.search(message, error), error
    assert (folder / "toy_and" / "toy_and.v").read_text() == before


def test_missing_cell_fails_naming_file_and_cell(models, capsys):
    folder = models(toy_reg="toy_reg.v")
    assert generate(folder, ["toy_reg"], [case("toy_tt_vref0.lib"), case("toy_ss_a_only_vref0.lib")]) == 1
    assert "toy_reg: tests/cases/specify/toy_ss_a_only_vref0.lib: no cell toy_reg" in capsys.readouterr().err


def test_missing_library_fails(models, capsys):
    folder = models(toy_and="toy_and.v")
    assert generate(folder, ["toy_and"], [case("toy_tt_vref0.lib"), case("absent_vref0.lib")]) == 1
    assert "absent_vref0.lib: no Liberty file" in capsys.readouterr().err


def test_missing_arc_in_one_library_fails(models, capsys):
    folder = models(toy_and="toy_and.v")
    assert generate(folder, ["toy_and"], [case("toy_tt_vref0.lib"), case("toy_ss_a_only_vref0.lib")]) == 1
    assert "differ in arcs: B -> Y combinational" in capsys.readouterr().err


def test_edge_arc_without_ff_fails(models, capsys):
    folder = models(toy_reg="toy_reg.v")
    assert generate(folder, ["toy_reg"], [case("reg_no_ff_vref0.lib")]) == 1
    assert "cell toy_reg pin Q: function 'IQ' reads no ff state" in capsys.readouterr().err


# writing the models

@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_block_is_inserted_before_endmodule(order, models):
    folder = models(toy_and="toy_and.v", toy_reg="toy_reg.v")
    libraries = [case(f"toy_{corner}_vref0.lib") for corner in order]
    assert generate(folder, ["toy_and", "toy_reg"], libraries) == 0
    text = (folder / "toy_and" / "toy_and.v").read_text()
    original = open(case("toy_and.v")).read()
    assert text.startswith(original.replace("endmodule\n", ""))
    assert text.endswith("  // end specify\nendmodule\n")
    assert f"  // written by python3 -m isofeed.views.specify from {', '.join(libraries)}\n" in text
    assert body(folder / "toy_and" / "toy_and.v") == (AND_PATHS if order == ("tt", "ss") else AND_PATHS_SLOW_FIRST)
    if order == ("tt", "ss"):
        assert body(folder / "toy_reg" / "toy_reg.v") == REG_LINES
    assert (folder / "toy_reg" / "toy_reg.v").read_text().endswith("endmodule\n`endcelldefine\n")


def test_marked_block_is_replaced(models, tmp_path):
    folder = models(toy_and="toy_and_marked.v")
    libraries = [case("toy_tt_vref0.lib"), case("toy_ss_vref0.lib")]
    assert generate(folder, ["toy_and"], libraries) == 0
    text = (folder / "toy_and" / "toy_and.v").read_text()
    assert "0.5" not in text and "old.lib" not in text
    assert text.count(specify.START) == 1
    assert body(folder / "toy_and" / "toy_and.v") == AND_PATHS
    fresh = tmp_path / "fresh" / "toy_and"
    fresh.mkdir(parents=True)
    shutil.copy(case("toy_and.v"), fresh / "toy_and.v")
    shutil.copy(case("toy_and.toml"), fresh / "cell.toml")
    assert generate(fresh.parent, ["toy_and"], libraries) == 0
    assert (fresh / "toy_and.v").read_text() == text


def test_rewriting_changes_nothing(models, capsys):
    folder = models(toy_and="toy_and.v")
    libraries = [case("toy_tt_vref0.lib"), case("toy_ss_vref0.lib")]
    assert generate(folder, ["toy_and"], libraries) == 0
    first = (folder / "toy_and" / "toy_and.v").read_text()
    assert generate(folder, ["toy_and"], libraries) == 0
    assert (folder / "toy_and" / "toy_and.v").read_text() == first
    assert "is up to date" in capsys.readouterr().out


def test_each_library_takes_the_least_value_of_its_own_tables(models):
    # the typical A to Y rise runs 0.10 to 0.30 ns and the slow one 0.30 to 0.50 ns
    folder = models(toy_and="toy_and.v")
    assert generate(folder, ["toy_and"], [case("toy_tt_a_only_vref0.lib"), case("toy_ss_touch_vref0.lib")]) == 0
    assert body(folder / "toy_and" / "toy_and.v") == ["    (A => Y) = (0.1:0.1:0.3, 0.08:0.08:0.11);"]


@pytest.mark.parametrize("order, expected", [
    ((0, 1), "    (A => Y) = (0.1:0.1:0.31, 0.08:0.08:0.11);"),
    ((1, 0), "    (A => Y) = (0.31:0.31:0.1, 0.11:0.11:0.08);"),
])
def test_typical_and_slow_tables_need_not_overlap(order, expected, models):
    # the typical A to Y rise ends at 0.30 ns and the slow one starts at 0.301 ns, which the model's
    # 10 ps precision takes up to 0.31 ns; the first library given is the typical one
    folder = models(toy_and="toy_and.v")
    libraries = [case("toy_tt_a_only_vref0.lib"), case("toy_ss_apart_vref0.lib")]
    assert generate(folder, ["toy_and"], [libraries[index] for index in order]) == 0
    assert body(folder / "toy_and" / "toy_and.v") == [expected]


def negative_library(tmp_path, rise):
    """The typical A-only library with its A to Y rise table replaced by rise."""
    text = open(case("toy_tt_a_only_vref0.lib")).read()
    assert text.count('"0.10, 0.20", "0.15, 0.30"') == 1
    path = tmp_path / "negative_vref0.lib"
    path.write_text(text.replace('"0.10, 0.20", "0.15, 0.30"', rise))
    return str(path)


def test_negative_delays_give_the_least_that_is_not_negative(models, tmp_path):
    # a 50% to 50% delay from -0.05 to 0.20 ns gives 0, and one from -0.05 to -0.001 ns has no value
    folder = models(toy_and="toy_and.v")
    assert generate(folder, ["toy_and"], [negative_library(tmp_path, '"-0.05, 0.20", "0.15, 0.30"')]) == 0
    assert body(folder / "toy_and" / "toy_and.v") == ["    (A => Y) = (0, 0.08);"]


def test_wholly_negative_delay_fails(models, tmp_path, capsys):
    folder = models(toy_and="toy_and.v")
    assert generate(folder, ["toy_and"], [negative_library(tmp_path, '"-0.05, -0.02", "-0.03, -0.001"')]) == 1
    assert "toy_and: A -> Y combinational rise: no value at or above 0 ns lies within" in capsys.readouterr().err


def test_three_libraries_fail(models, capsys):
    folder = models(toy_and="toy_and.v")
    libraries = [case("toy_tt_a_only_vref0.lib"), case("toy_ss_touch_vref0.lib"), case("toy_ss_apart_vref0.lib")]
    assert generate(folder, ["toy_and"], libraries) == 1
    assert "toy_and: 3 libraries; a delay takes a typical and a slow one" in capsys.readouterr().err


def test_arc_with_one_table_gets_one_value(models):
    folder = models(toy_and="toy_and.v")
    assert generate(folder, ["toy_and"], [case("rise_only_vref0.lib")]) == 0
    assert body(folder / "toy_and" / "toy_and.v") == ["    (A => Y) = 0.1;"]


def test_tables_differing_between_libraries_fail(models, capsys):
    folder = models(toy_and="toy_and.v")
    assert generate(folder, ["toy_and"], [case("rise_only_vref0.lib"), case("toy_ss_a_only_vref0.lib")]) == 1
    assert "differ in the tables of A -> Y combinational" in capsys.readouterr().err


def test_delays_follow_the_timescale_unit(models):
    folder = models(toy_and="toy_and_ps.v")
    assert generate(folder, ["toy_and"], [case("toy_tt_vref0.lib"), case("toy_ss_vref0.lib")]) == 0
    assert body(folder / "toy_and" / "toy_and.v") == ["    (A => Y) = (100:100:200, 80:80:110);", "    (B => Y) = (250:250:120, 50:50:40);"]


def test_model_without_timescale_is_written_to_1ps_with_a_note(models, capsys):
    folder = models(toy_and="toy_and_bare.v")
    assert generate(folder, ["toy_and"], [case("toy_tt_vref0.lib"), case("toy_ss_vref0.lib")]) == 0
    assert body(folder / "toy_and" / "toy_and.v") == AND_PATHS
    assert "has no `timescale; its delays are written in ns to 1 ps" in capsys.readouterr().err


@pytest.mark.parametrize("source, message", [
    ("toy_and_outside.v", "a specify block outside the lines"),
    ("toy_and_unpaired.v", "are not one pair inside module toy_and"),
])
def test_bad_model_fails(source, message, models, capsys):
    folder = models(toy_and=source)
    assert generate(folder, ["toy_and"], [case("toy_tt_vref0.lib")]) == 1
    assert message in capsys.readouterr().err
    assert (folder / "toy_and" / "toy_and.v").read_text() == open(case(source)).read()


def test_cells_default_to_the_library(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "cells"
    assert specify.main(["--models", str(folder), "--liberty", case("toy_tt_vref0.lib"), "--half-liberty"]) == 1
    assert "specify: ftl_hs_carry: no description at" in capsys.readouterr().err

    monkeypatch.setattr(cells, "library", unreadable)
    assert specify.main(["--models", str(folder), "--liberty", case("toy_tt_vref0.lib")]) == 1
    assert "cells/ms_reg2/cell.toml: not TOML" in capsys.readouterr().err


def test_missing_model_fails(tmp_path, capsys):
    (tmp_path / "toy_and").mkdir()
    shutil.copy(case("toy_and.toml"), tmp_path / "toy_and" / "cell.toml")
    assert generate(tmp_path, ["toy_and"], [case("toy_tt_vref0.lib")]) == 1
    assert "toy_and: no model at" in capsys.readouterr().err


def test_missing_description_fails(models, capsys):
    folder = models(toy_and="toy_and.v")
    (folder / "toy_and" / "cell.toml").unlink()
    assert generate(folder, ["toy_and"], [case("toy_tt_vref0.lib")]) == 1
    assert "toy_and: no description at" in capsys.readouterr().err
    assert (folder / "toy_and" / "toy_and.v").read_text() == open(case("toy_and.v")).read()


def test_check_fails_on_a_stale_model(models, capsys):
    folder = models(toy_and="toy_and_marked.v")
    libraries = [case("toy_tt_vref0.lib"), case("toy_ss_vref0.lib")]
    assert generate(folder, ["toy_and"], libraries, "--check") == 1
    assert "toy_and.v is out of date; run python3 -m isofeed.views.specify" in capsys.readouterr().err
    assert (folder / "toy_and" / "toy_and.v").read_text() == open(case("toy_and_marked.v")).read()
    assert generate(folder, ["toy_and"], libraries) == 0
    assert generate(folder, ["toy_and"], libraries, "--check") == 0


def test_check_fails_on_an_unmarked_model(models):
    folder = models(toy_and="toy_and.v")
    assert generate(folder, ["toy_and"], [case("toy_tt_vref0.lib")], "--check") == 1


# port declarations

FTL_HEADER = ["module toy_ftl (A, Y, CLK, NCLK, VREF);", "  input A, CLK, NCLK;", "  output Y;",
              *specify.VREF_NOTE, "  inout VREF;"]


def header(path):
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("module "))
    return lines[start:lines.index("", start)]


@pytest.fixture
def ftl(models):
    folder = models(toy_ftl="toy_ftl.v")
    argv = [folder, ["toy_ftl"], [case("toy_ftl_vref0.lib")], "--half-liberty", case("toy_ftl_vrefhalf.lib")]
    assert generate(*argv) == 0
    return folder, argv


def test_ftl_models_take_vref_and_leave_the_supplies_out(ftl, capsys):
    folder, argv = ftl
    for name in ("toy_ftl.v", "toy_ftl_half.v"):
        text = (folder / "toy_ftl" / name).read_text()
        assert header(folder / "toy_ftl" / name) == FTL_HEADER
        assert "VDD" not in text and "VSS" not in text
    assert body(folder / "toy_ftl" / "toy_ftl.v") == ["    (A => Y) = (0.12, 0.09);", "    (CLK => Y) = 0.05;"]
    assert body(folder / "toy_ftl" / "toy_ftl_half.v") == ["    (A => Y) = (0.12, 0.09);"]

    capsys.readouterr()
    assert generate(*argv) == 0
    assert capsys.readouterr().out.count("is up to date") == 2


def test_cells_without_vref_get_no_vref_and_no_half_model(models):
    folder = models(toy_and="toy_and.v", toy_reg="toy_reg.v")
    libraries = [case("toy_tt_vref0.lib")]
    assert generate(folder, ["toy_and", "toy_reg"], libraries, "--half-liberty", case("toy_ftl_vrefhalf.lib")) == 0
    for cell in ("toy_and", "toy_reg"):
        assert "VREF" not in (folder / cell / f"{cell}.v").read_text()
        assert not (folder / cell / f"{cell}_half.v").exists()


def test_ports_follow_the_description(models):
    folder = models(toy_and="toy_and.v")
    path = folder / "toy_and" / "toy_and.v"
    text, old = path.read_text(), "module toy_and (A, B, Y);\n  input A, B;"
    assert text.count(old) == 1
    path.write_text(text.replace(old, "module toy_and (A,\n    B, Y, Z);\n  // old inputs\n  input A,\n    B, Z;"))
    assert generate(folder, ["toy_and"], [case("toy_tt_vref0.lib")]) == 0
    assert header(path) == ["module toy_and (A, B, Y);", "  input A, B;", "  output Y;"]


def test_committed_models_declare_the_described_ports():
    with_vref = []
    for described in cells.library():
        for suffix in ("", specify.HALF_SUFFIX) if described.has_vref else ("",):
            path = described.folder / f"{described.name}{suffix}.v"
            lines = path.read_text().splitlines()
            assert specify.with_declarations(lines, path, described.name, specify.declarations(described)) == lines
            if "  inout VREF;" in lines:
                with_vref.append(path.name)
    assert with_vref == [f"{cell}{suffix}.v" for cell in ("ftl_hs_carry", "ftl_hs_sum_even", "ftl_hs_sum_odd")
                         for suffix in ("", "_half")]


@pytest.mark.parametrize("old, new, message", [
    ("  output Y;\n", "  output Y;\n  wire inner;\n", "line 5 is no port declaration"),
    ("  and (Y, A, B);\n", "  and (Y, A, B);\n  input C;\n", "line 7 declares a port away from the module statement"),
    ("module toy_and (A, B, Y);", "module toy_and (A, B, Y)", "the module statement of toy_and is not a list of port"),
    ("module toy_and (A, B, Y);", "module toy_and (A, B, Y = 1);", "the module statement of toy_and is not a list of port"),
    ("  output Y;", "  output Y", "the statement at line 4 of module toy_and has no end before a blank line"),
    ("module toy_and (A, B, Y);", "module toy_and (A, B, Y);\nmodule toy_and (A);", "no single module toy_and"),
])
def test_bad_declarations_fail(old, new, message, models, capsys):
    folder = models(toy_and="toy_and.v")
    path = folder / "toy_and" / "toy_and.v"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    assert generate(folder, ["toy_and"], [case("toy_tt_vref0.lib")]) == 1
    assert message in capsys.readouterr().err
    assert path.read_text() == text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    ('"Y"', '"Z"', r"toy_and: Y of the Liberty arcs is no port of \S+/toy_and/cell.toml"),
    ("ports = [", "ports = [[", r"toy_and/cell.toml: not TOML"),
])
def test_liberty_and_description_must_agree(old, new, message, models, capsys):
    folder = models(toy_and="toy_and.v")
    description = folder / "toy_and" / "cell.toml"
    description.write_text(description.read_text().replace(old, new).replace("Y = ", "Z = "))
    assert generate(folder, ["toy_and"], [case("toy_tt_vref0.lib")]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert (folder / "toy_and" / "toy_and.v").read_text() == open(case("toy_and.v")).read()


# tools on the written models

@pytest.fixture
def written(models):
    folder = models(toy_and="toy_and.v", toy_reg="toy_reg.v")
    assert generate(folder, ["toy_and", "toy_reg"], [case("toy_tt_vref0.lib"), case("toy_ss_vref0.lib")]) == 0
    return folder


@pytest.mark.parametrize("corner, late", [("typ", "late 1"), ("max", "late 0")])
def test_iverilog_applies_the_written_delays(corner, late, written, tmp_path):
    # A to Y rises in 0.1 ns typical and 0.2 ns slow, and Q and QN switch by 0.22 ns typical and 0.3 ns slow
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "`timescale 1ns/10ps",
        "module bench;",
        "  reg A = 0, B = 1, CK = 0, D = 1;",
        "  wire Y, Q, QN;",
        "",
        "  toy_and and_dut (.A(A), .B(B), .Y(Y));",
        "  toy_reg reg_dut (.CK(CK), .D(D), .Q(Q), .QN(QN));",
        "",
        "  initial begin",
        "    #1 A = 1; CK = 1;",
        "    #0.09 $display(\"early %b %b %b\", Y, Q, QN);",
        "    #0.02 $display(\"late %b\", Y);",
        "    #0.2 $display(\"after %b %b\", Q, QN);",
        "  end",
        "endmodule",
        "",
    ]))
    models = [str(written / cell / f"{cell}.v") for cell in ("toy_and", "toy_reg")]
    done = run(["iverilog", "-g2012", "-gspecify", f"-T{corner}", "-o", "bench.vvp", "bench.v", *models], tmp_path)
    assert done.returncode == 0, done.stderr
    simulated = run(["vvp", "-n", "bench.vvp"], tmp_path)
    assert simulated.returncode == 0, simulated.stderr
    assert simulated.stdout.split("\n")[:3] == ["early 0 x x", late, "after 1 0"]


@pytest.mark.parametrize("cell", ["toy_and", "toy_reg"])
def test_yosys_reads_the_written_model(cell, written):
    done = run(["yosys", "-q", "-p", f"read_verilog {written / cell / cell}.v"], written)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "ERROR" not in done.stdout + done.stderr


@pytest.mark.parametrize("model", ["toy_ftl.v", "toy_ftl_half.v"])
def test_tools_read_an_ftl_model_wired_to_vref(model, ftl, tmp_path):
    folder, _ = ftl
    path = folder / "toy_ftl" / model
    done = run(["yosys", "-q", "-p", f"read_verilog {path}"], tmp_path)
    assert done.returncode == 0 and "ERROR" not in done.stdout + done.stderr, done.stdout + done.stderr

    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        "  reg A = 1, CLK = 0, NCLK = 1;",
        "  wire Y, vref;",
        "",
        "  toy_ftl dut (.A(A), .Y(Y), .CLK(CLK), .NCLK(NCLK), .VREF(vref));",
        "",
        "  initial #1 $display(\"evaluated %b\", Y);",
        "endmodule",
        "",
    ]))
    done = run(["iverilog", "-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", str(path)], tmp_path)
    assert done.returncode == 0, done.stderr
    simulated = run(["vvp", "-n", "bench.vvp"], tmp_path)
    assert simulated.stdout.split("\n")[0] == "evaluated 0"
