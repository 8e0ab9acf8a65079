import bisect
import os
import re
from pathlib import Path

import pytest

from isofeed import cell as cells
from isofeed.reports import kit_area, kit_delay
from isofeed.reports.kit_delay import Arc, KitDelayError
from isofeed.views import liberty
from isofeed.views.liberty import LibertyReadError
from edited_cells import describe, unreadable

CASES = Path(__file__).resolve().parent / "cases" / "kit_delay"

# The standard output of a real run of build/kit_delay/full_adder.tcl (OpenSTA 3.1.0), recorded unchanged.
RECORDED = (CASES / "full_adder_sta_recorded.txt").read_text()
SMALL = CASES / "small.lib"
SMALL_TEXT = SMALL.read_text()
PATHS = (("CI", "CO"), ("CI", "S"), ("A", "S"))

CELLS = {"sg13g2_inv_1": 1, "sg13g2_nand2_1": 1, "sg13g2_o21ai_1": 1, "sg13g2_xnor2_1": 2}

HEADER = """library (test) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.008, 0.03");
  }
"""


def section(key):
    start = RECORDED.index(f"kit_delay path {key}\n")
    end = RECORDED.find("kit_delay path", start + 1)
    return RECORDED[start:end if end >= 0 else len(RECORDED)]


def edited(old, new, key=None):
    """The recorded report with old replaced by new, inside one path's section when key is given."""
    if key is None:
        assert RECORDED.count(old) == 1
        return RECORDED.replace(old, new)
    part = section(key)
    assert part.count(old) == 1
    return RECORDED.replace(part, part.replace(old, new))


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / kit_area.LIBERTY
    assert path.is_file(), f"no kit Liberty at {path}"
    return path


def library(text):
    return liberty.parse_library(text, "test.lib")


def arc(cell, related="A", pin="Y"):
    return Arc(cell, related, pin, ("CI", "CO"))


def table(name, middle):
    rows = [[round(middle + 0.01 * (row - 1) + 0.001 * (column - 1) + (0.0 if (row, column) == (1, 1) else 0.1), 6)
             for column in range(3)] for row in range(3)]
    rows[1][1] = middle
    text = ", ".join(f'"{", ".join(f"{value:g}" for value in row)}"' for row in rows)
    return f"        {name} (delay_3x3) {{\n          values ({text});\n        }}\n"


def project_liberty(folder, delays, header=HEADER):
    """A Liberty file holding the compared arcs, with the given rise and fall at the middle entry."""
    cells = {}
    for (cell, related, pin), (rise, fall) in delays.items():
        cells.setdefault(cell, {}).setdefault(pin, []).append(
            f'      timing () {{\n        related_pin : "{related}";\n' + table("cell_rise", rise) +
            table("cell_fall", fall) + "      }\n")
    body = "".join(f"  cell ({cell}) {{\n" + "".join(f"    pin ({pin}) {{\n      direction : output;\n" + "".join(arcs) +
                                                       "    }\n" for pin, arcs in pins.items()) + "  }\n"
                   for cell, pins in cells.items())
    path = folder / "project.lib"
    path.write_text(header + body + "}\n")
    return path


DELAYS = {
    ("ftl_hs_carry", "CI", "CON"): (0.101, 0.202),
    ("ftl_hs_sum_even", "CI", "S"): (0.303, 0.204),
    ("ftl_hs_sum_odd", "CIN", "S"): (0.105, 0.306),
    ("mirror_adder", "CI", "CO"): (0.207, 0.108),
    ("mirror_adder", "CI", "S"): (0.109, 0.210),
}


@pytest.fixture
def recorded_run(monkeypatch):
    """main() with the recorded sta report in place of the Yosys and sta runs."""
    kit_liberty()
    monkeypatch.setattr(kit_delay, "map_adder", lambda liberty, build, env: ("Yosys 0.69+post", CELLS))
    monkeypatch.setattr(kit_delay, "run_sta", lambda build, env, paths: ("3.1.0", RECORDED))


def fake_tool(folder, name, version, body):
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text(f'#!/bin/sh\nif [ "$1" = {"-V" if name == "yosys" else "-version"} ]; then echo "{version}"; exit 0; fi\n'
                    + body)
    path.chmod(0o755)
    return folder


@pytest.fixture
def fake_kit(tmp_path):
    liberty = tmp_path / "pdk" / kit_area.LIBERTY
    liberty.parent.mkdir(parents=True)
    liberty.write_text("library (fake) { }\n")
    return liberty


# arcs from the descriptions
def test_arcs_come_from_the_descriptions():
    assert kit_delay.compared_arcs() == (
        Arc("ftl_hs_carry", "CI", "CON", ("CI", "CO"), True),
        Arc("ftl_hs_sum_even", "CI", "S", ("CI", "S")),
        Arc("ftl_hs_sum_odd", "CIN", "S", ("CI", "S")),
        Arc("mirror_adder", "CI", "CO", ("CI", "CO")),
        Arc("mirror_adder", "CI", "S", ("CI", "S")),
    )
    assert kit_delay.kit_paths(kit_delay.compared_arcs()) == PATHS


def test_kit_paths_take_each_path_once_in_arc_order():
    arcs = (Arc("x", "B", "Y", ("CI", "S")), Arc("y", "A", "Y", ("A", "S")), Arc("z", "A", "Y", ("CI", "S")))
    assert kit_delay.kit_paths(arcs) == (("CI", "S"), ("A", "S"))


def test_arc_to_a_pin_the_kit_adder_lacks_fails(monkeypatch):
    describe(monkeypatch, mirror_adder=[('kit = ["CI", "CO"]', 'kit = ["CI", "COUT"]')])
    with pytest.raises(KitDelayError, match="mirror_adder: kit delay path CI to COUT ends at no output"):
        kit_delay.compared_arcs()


def test_library_without_kit_delay_arcs_fails(monkeypatch, tmp_path, capsys):
    describe(monkeypatch, names=["ms_reg2"])
    with pytest.raises(KitDelayError, match="no cell of the library has a kit delay arc"):
        kit_delay.compared_arcs()
    assert kit_delay.main(["--out", str(tmp_path / "kit_delay.md"), "--liberty", str(SMALL)]) == 1
    assert "kit_delay: no cell of the library has a kit delay arc" in capsys.readouterr().err


def test_garbled_description_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cells, "library", unreadable)
    assert kit_delay.main(["--out", str(tmp_path / "kit_delay.md"), "--liberty", str(SMALL)]) == 1
    assert "cells/ms_reg2/cell.toml: not TOML" in capsys.readouterr().err
    assert not (tmp_path / "kit_delay.md").exists()


# sta report parsing
def test_recorded_report_parses():
    paths = kit_delay.parse_report(RECORDED, PATHS)
    assert len(paths) == 6
    rise, fall = paths[("CI", "CO", "rise")], paths[("CI", "CO", "fall")]
    assert (rise.delay, rise.slew, rise.cells) == (0.1708, 0.1207, ("sg13g2_inv_1", "sg13g2_o21ai_1"))
    assert (fall.delay, fall.slew) == (0.1358, 0.0678)
    assert (paths[("CI", "S", "rise")].delay, paths[("CI", "S", "rise")].slew) == (0.1264, 0.1093)
    assert paths[("A", "S", "fall")].delay == 0.2679
    assert paths[("A", "S", "rise")].cells == ("sg13g2_xnor2_1", "sg13g2_xnor2_1")


@pytest.mark.parametrize("old, new, key, message", [
    ("                                 0.1708   data arrival time\n", "", "CI CO rise", "0 data arrival time lines"),
    ("0.1708   data arrival time", "0.17O8   data arrival time", "CI CO rise", "cannot read sta line"),
    ("0.1207    0.0000    0.1708 ^ CO (out)", "0.1207    0.0000    0.1708 v CO (out)", "CI CO rise", "ends on a v edge"),
    ("0.1207    0.0000    0.1708 ^ CO (out)", "0.1207    0.0000    0.1709 ^ CO (out)", "CI CO rise", "data arrival time is"),
    ("0.1207    0.0000    0.1708 ^ CO (out)", "0.0000    0.1708 ^ CO (out)", "CI CO rise", "with its slew"),
    ("Startpoint: CI (input port)", "Startpoint: B (input port)", "CI CO rise", "runs from"),
    ("Path Type: max", "Path Type: min", "CI S fall", "not one max path"),
    ("(Path is unconstrained)", "Warning: unit scaling", "A S rise", "cannot read sta line"),
    ("^ _6_/A (sg13g2_xnor2_1)", "^ _6_/A sg13g2_xnor2_1", "CI S rise", "cannot read sta path point"),
])
def test_garbled_report_fails(old, new, key, message):
    with pytest.raises(KitDelayError, match=message):
        kit_delay.parse_report(edited(old, new, key), PATHS)


def test_report_with_no_path_fails():
    part = section("CI S fall")
    text = RECORDED.replace(part, "kit_delay path CI S fall\nNo paths found.\n\n")
    with pytest.raises(KitDelayError, match="no path from CI to S with a fall at S"):
        kit_delay.parse_report(text, PATHS)


def test_report_missing_a_path_fails():
    with pytest.raises(KitDelayError, match="no report for A to S, fall"):
        kit_delay.parse_report(RECORDED.replace(section("A S fall"), ""), PATHS)


def test_report_with_a_path_twice_fails():
    with pytest.raises(KitDelayError, match="twice"):
        kit_delay.parse_report(RECORDED + section("CI S rise"), PATHS)


def test_warning_before_the_paths_fails():
    with pytest.raises(KitDelayError, match="cannot read sta line"):
        kit_delay.parse_report("Warning: module sg13g2_inv_1 not found.\n" + RECORDED, PATHS)


@pytest.mark.parametrize("text", ["", "\n\n", "Error: cannot read file.\n"])
def test_empty_or_foreign_report_fails(text):
    with pytest.raises(KitDelayError):
        kit_delay.parse_report(text, PATHS)


# kit figures against the kit's own tables
def interpolate(library, timing, kind, slew, load):
    tables = [group for group in timing.groups if group.kind == kind]
    assert len(tables) == 1
    slews, loads = kit_delay.axes(library, tables[0], kind)
    values = [kit_delay.numbers(row, kind) for row in tables[0].lists["values"][0]]
    row = min(max(bisect.bisect(slews, slew) - 1, 0), len(slews) - 2)
    column = min(max(bisect.bisect(loads, load) - 1, 0), len(loads) - 2)
    x = (slew - slews[row]) / (slews[row + 1] - slews[row])
    y = (load - loads[column]) / (loads[column + 1] - loads[column])
    return ((1 - x) * (1 - y) * values[row][column] + x * (1 - y) * values[row + 1][column]
            + (1 - x) * y * values[row][column + 1] + x * y * values[row + 1][column + 1])


def worst(library, cell, inputs, kind, edge, load):
    """The worst of a kind of table over every arc into Y, each input edge taken at its own slew."""
    found = []
    for related, slews in inputs.items():
        for timing in kit_delay.timing_groups(library, cell, "Y", related, "kit"):
            sense = timing.attributes["timing_sense"]
            edges = {"positive_unate": [edge], "negative_unate": [{"rise": "fall", "fall": "rise"}[edge]],
                     "non_unate": ["rise", "fall"]}[sense]
            found += [interpolate(library, timing, kind, slews[input_edge], load) for input_edge in edges]
    return max(found)


def pin_slew(key, point):
    found = re.search(rf"^\s+([0-9.]+)\s+[0-9.]+\s+[0-9.]+ [\^v] {re.escape(point)} ", section(key), re.M)
    return float(found.group(1))


def test_kit_ci_to_s_from_the_kit_tables():
    # CI drives input A of the XNOR gate on S directly, and its other input B is the XNOR of A and B.
    library = liberty.read_library(kit_liberty())
    paths = kit_delay.parse_report(RECORDED, PATHS)
    at_a = {"rise": 0.1, "fall": 0.1}
    at_b = {"rise": pin_slew("A S rise", "_6_/B"), "fall": pin_slew("A S fall", "_6_/B")}
    assert at_b == {"rise": 0.1208, "fall": 0.0778}
    for edge in ("rise", "fall"):
        path = paths[("CI", "S", edge)]
        delay = worst(library, "sg13g2_xnor2_1", {"A": at_a}, f"cell_{edge}", edge, 0.008)
        slew = worst(library, "sg13g2_xnor2_1", {"A": at_a, "B": at_b}, f"{edge}_transition", edge, 0.008)
        assert path.delay == pytest.approx(delay, abs=1e-4)
        assert path.slew == pytest.approx(slew, abs=1e-4)

    # the edges differ by far more than the tolerance, so a swap would show
    assert abs(paths[("CI", "S", "rise")].slew - paths[("CI", "S", "fall")].slew) > 0.03
    assert abs(paths[("CI", "S", "rise")].delay - paths[("CI", "S", "fall")].delay) > 0.01


# liberty lookup
def test_rise_above_fall_is_read_by_edge():
    # cell_rise middle entry 0.222, cell_fall middle entry 0.111 in small.lib
    assert kit_delay.arc_delays(liberty.read_library(SMALL), arc("rise_slow"), SMALL) == {"rise": 0.222, "fall": 0.111}


def test_fall_above_rise_is_read_by_edge():
    # cell_fall comes first in this cell: 0.244 falling, 0.133 rising
    assert kit_delay.arc_delays(liberty.read_library(SMALL), arc("fall_slow"), SMALL) == {"rise": 0.133, "fall": 0.244}


def test_table_with_its_own_index():
    # index_1 holds 0.1 third and index_2 holds 0.008 first, so the entries are row 3, column 1
    assert kit_delay.arc_delays(liberty.read_library(SMALL), arc("own_index"), SMALL) == {"rise": 0.305, "fall": 0.405}


@pytest.mark.parametrize("cell, message", [
    ("no_slew_point", r"index_1 \(0.02, 0.4\) does not hold 0.1"),
    ("no_load_point", r"index_2 \(0.001, 0.03\) does not hold 0.008"),
    ("swapped_axes", "has variables"),
    ("short_row", "not 3 by 3"),
    ("rise_only", "cell_fall: 0 tables"),
    ("two_arcs", "2 timing arcs from A to Y"),
    ("absent", "0 cell groups named absent"),
])
def test_bad_cell_fails(cell, message):
    with pytest.raises(KitDelayError, match=message):
        kit_delay.arc_delays(liberty.read_library(SMALL), arc(cell), SMALL)


def test_missing_arc_fails():
    with pytest.raises(KitDelayError, match="0 timing arcs from B to Y"):
        kit_delay.arc_delays(liberty.read_library(SMALL), arc("rise_slow", related="B"), SMALL)


def test_missing_pin_fails():
    with pytest.raises(KitDelayError, match="0 pin groups named Z"):
        kit_delay.arc_delays(liberty.read_library(SMALL), arc("rise_slow", pin="Z"), SMALL)


@pytest.mark.parametrize("entry, passes", [("0.10000005", True), ("0.1000002", False), ("0.09999995", True),
                                           ("0.0999998", False)])
def test_index_point_tolerance(entry, passes):
    text = SMALL_TEXT.replace('index_1 ("0.02, 0.1, 0.4");\n    index_2 ("0.001, 0.008',
                              f'index_1 ("0.02, {entry}, 0.4");\n    index_2 ("0.001, 0.008')
    assert text != SMALL_TEXT
    if passes:
        assert kit_delay.arc_delays(library(text), arc("rise_slow"), SMALL)["rise"] == 0.222
    else:
        with pytest.raises(KitDelayError, match="does not hold 0.1"):
            kit_delay.arc_delays(library(text), arc("rise_slow"), SMALL)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyReadError, match="no Liberty file"):
        liberty.read_library(tmp_path / "none.lib")


def test_liberty_that_is_not_text_fails(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b'library (a) {\n  time_unit : "\xff\xfe";\n}\n')
    with pytest.raises(LibertyReadError, match="binary.lib: cannot read it"):
        liberty.read_library(path)


@pytest.mark.parametrize("text, message", [
    ("library (a) {\n  cell (b) {\n", "test.lib:3: expected }, found 'end of file'"),
    ("library (a) {\n  time_unit : ;\n}\n", "test.lib:2: expected a value, found ';'"),
    ("library (a) {\n  time_unit : 1ns\n}\n", "test.lib:3: expected ;, found '}'"),
    ("library (a) {\n  @\n}\n", r"test.lib:3: expected : or \(, found '}'"),
    ("library (a) {\n  /* open\n}\n", "test.lib:2: comment without an end"),
    ("library (a) {\n  \\ \n}\n", r"test.lib:2: cannot read"),
    ('library (a) {\n  function : "A\n";\n}\n', "test.lib:2: a string runs past the end of its line"),
    ('library (a) {\n  "time_unit" : 1ns;\n}\n', "test.lib:2: expected a name, found the string 'time_unit'"),
    ("library (a) {\n  capacitive_load_unit (1 pf);\n}\n", r"test.lib:2: expected , or \), found 'pf'"),
    ("library (a) {\n  time_unit : 1ns;\n  time_unit : 1ps;\n}\n", "test.lib:3: second time_unit in group library"),
    ("library (a) { }\nlibrary (b) { }\n", "2 library groups"),
    ("cell (a) { }\n", "0 library groups"),
    ("", "0 library groups"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(LibertyReadError, match=message):
        library(text)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);", "capacitive_load_unit"),
    ("capacitive_load_unit (1, pf);", "", "capacitive_load_unit"),
])
def test_other_units_fail(old, new, message):
    with pytest.raises(KitDelayError, match=message):
        kit_delay.check_units(library(SMALL_TEXT.replace(old, new)), SMALL)


def test_units_of_both_libraries_pass():
    kit_delay.check_units(liberty.read_library(SMALL), SMALL)
    kit_delay.check_units(liberty.read_library(kit_liberty()), kit_liberty())


# thresholds
KIT_THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
    "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80,
}
PROJECT_LIB, KIT_LIB = Path("project.lib"), Path("kit.lib")


def test_thresholds_read():
    assert kit_delay.thresholds(liberty.read_library(SMALL), SMALL) == KIT_THRESHOLDS
    assert kit_delay.thresholds(liberty.read_library(kit_liberty()), kit_liberty()) == KIT_THRESHOLDS


def threshold_line(name):
    line = f"  {name} : {KIT_THRESHOLDS[name]};\n"
    assert SMALL_TEXT.count(line) == 1
    return line


@pytest.mark.parametrize("name", kit_delay.THRESHOLDS)
@pytest.mark.parametrize("new, message", [
    ("", "no {name}"),
    ("  {name} : fifty;\n", "{name}: 'fifty' is not a number"),
    ("  {name} : nan;\n", "{name}: 'nan' is not a finite number"),
    ("  {name} : 0;\n", "{name} is 0, not between 0 and 100"),
    ("  {name} : 100;\n", "{name} is 100, not between 0 and 100"),
])
def test_missing_or_garbled_threshold_fails(name, new, message):
    text = SMALL_TEXT.replace(threshold_line(name), new.format(name=name))
    with pytest.raises(KitDelayError, match=re.escape(message.format(name=name))):
        kit_delay.thresholds(library(text), SMALL)


def test_equal_thresholds_pass():
    kit_delay.check_thresholds(dict(KIT_THRESHOLDS), dict(KIT_THRESHOLDS), PROJECT_LIB, KIT_LIB)
    kit_delay.check_thresholds(kit_delay.thresholds(liberty.read_library(SMALL), SMALL),
                               kit_delay.thresholds(liberty.read_library(kit_liberty()), kit_liberty()),
                               SMALL, kit_liberty())


def test_equal_thresholds_written_otherwise_pass():
    text = SMALL_TEXT.replace(threshold_line("output_threshold_pct_rise"), "  output_threshold_pct_rise : 50.0;\n")
    kit_delay.check_thresholds(kit_delay.thresholds(library(text), SMALL), dict(KIT_THRESHOLDS), SMALL, KIT_LIB)


@pytest.mark.parametrize("name", kit_delay.THRESHOLDS)
@pytest.mark.parametrize("step", [0.01, -0.01])
@pytest.mark.parametrize("side", ["project", "kit"])
def test_each_differing_threshold_fails(name, step, side):
    project, kit = dict(KIT_THRESHOLDS), dict(KIT_THRESHOLDS)
    (project if side == "project" else kit)[name] += step
    with pytest.raises(KitDelayError) as error:
        kit_delay.check_thresholds(project, kit, PROJECT_LIB, KIT_LIB)
    assert str(error.value) == (f"the project's project.lib and the kit's kit.lib measure at different points: "
                                f"{name} is {project[name]:g} in the project's and {kit[name]:g} in the kit's")


def test_every_differing_threshold_is_named():
    project = {**KIT_THRESHOLDS, "output_threshold_pct_rise": 90, "output_threshold_pct_fall": 10}
    with pytest.raises(KitDelayError) as error:
        kit_delay.check_thresholds(project, dict(KIT_THRESHOLDS), PROJECT_LIB, KIT_LIB)
    assert str(error.value) == ("the project's project.lib and the kit's kit.lib measure at different points: "
                                "output_threshold_pct_rise is 90 in the project's and 50 in the kit's, "
                                "output_threshold_pct_fall is 10 in the project's and 50 in the kit's")


@pytest.mark.parametrize("rise, fall, text", [
    ("50%", "50%", "50% of the input"),
    ("60%", "40%", "60% of a rising input and 40% of a falling one"),
    ("40%", "60%", "40% of a rising input and 60% of a falling one"),
])
def test_thresholds_of_both_edges(rise, fall, text):
    assert kit_delay.of_edges(rise, fall, "input") == text


# report
def test_report_rows(recorded_run, tmp_path):
    out = tmp_path / "kit_delay.md"
    assert kit_delay.main(["--out", str(out), "--liberty", str(project_liberty(tmp_path, DELAYS))]) == 0
    text = out.read_text()
    assert "| `ftl_hs_carry` CI to CON | 0.101 | 0.202 | CI to CO | 0.171 | 0.136 | 0.121 | 0.068 |" in text
    assert "| `ftl_hs_sum_even` CI to S | 0.303 | 0.204 | CI to S | 0.126 | 0.138 | 0.109 | 0.072 |" in text
    assert "| `ftl_hs_sum_odd` CIN to S | 0.105 | 0.306 | CI to S |" in text
    assert "| `mirror_adder` CI to CO | 0.207 | 0.108 | CI to CO |" in text
    assert "| `mirror_adder` CI to S | 0.109 | 0.210 | CI to S |" in text
    assert "| A to S | fall | sg13g2_xnor2_1, sg13g2_xnor2_1 | 0.268 | 0.072 |" in text
    assert f"| `{tmp_path / 'project.lib'}` | 50%, 50% | 50% | 50% | 20% to 80% | 20% to 80% |" in text
    assert "| kit, `sg13g2_stdcell_typ_1p20V_25C.lib` | 50%, 50% | 50% | 50% | 20% to 80% | 20% to 80% |" in text
    assert ("The project's library and the kit's state the same thresholds, so both sides of the delay table are "
            "measured alike. Each delay runs from 50% of the input to 50% of the output, and each slew from "
            "20% to 80% of the edge.") in text
    assert "| `ftl_hs_carry` | `CON` | 0.35 V to VDD - 0.05 V |" in text
    assert "| `ftl_hs_sum_even` | `CI` | 0.35 V to VDD |" in text
    assert "| `ftl_hs_sum_odd` | `CIN` | 0.35 V to VDD |" in text
    assert str(kit_delay.ROOT) not in text and os.environ["PDK_ROOT"] not in text


def test_report_names_the_descriptions_for_the_swings(recorded_run, monkeypatch, tmp_path):
    describe(monkeypatch, ftl_hs_carry=[('levels = [0.35, "vdd - 0.05"]', 'levels = [0.3, "vdd - 0.1"]')])
    out = tmp_path / "kit_delay.md"
    assert kit_delay.main(["--out", str(out), "--liberty", str(project_liberty(tmp_path, DELAYS))]) == 0
    text = out.read_text()
    assert "reduced swing, which the cells' descriptions (`cells/NAME/cell.toml`) state" in text
    assert "| `ftl_hs_carry` | `CON` | 0.3 V to VDD - 0.1 V |\n| `ftl_hs_sum_even` | `CI` |" in text


def test_no_reduced_swing_is_no_swing_table(recorded_run, monkeypatch, tmp_path):
    describe(monkeypatch, ftl_hs_carry=[(', levels = [0.35, "vdd - 0.05"]', "")],
             ftl_hs_sum_even=[('"CI", direction = "input", ftl = true, levels = [0.35, "vdd"]',
                               '"CI", direction = "input", ftl = true')],
             ftl_hs_sum_odd=[('"CIN", direction = "input", ftl = true, levels = [0.35, "vdd"]',
                              '"CIN", direction = "input", ftl = true')])
    out = tmp_path / "kit_delay.md"
    assert kit_delay.main(["--out", str(out), "--liberty", str(project_liberty(tmp_path, DELAYS))]) == 0
    text = out.read_text()
    assert "reduced swing" not in text and "stated swing |" not in text


def test_inverted_arc_is_explained(recorded_run, tmp_path):
    out = tmp_path / "kit_delay.md"
    assert kit_delay.main(["--out", str(out), "--liberty", str(project_liberty(tmp_path, DELAYS))]) == 0
    assert ("\n`CON` of `ftl_hs_carry` is the complement of the carry, so its rising edge is the same logic event as a "
            "falling edge on the kit's CO.\n") in out.read_text()


def test_each_inverted_arc_is_explained(recorded_run, monkeypatch, tmp_path):
    describe(monkeypatch, ftl_hs_sum_odd=[('kit = ["CI", "S"] }', 'kit = ["CI", "S"], inverted = true }')])
    out = tmp_path / "kit_delay.md"
    assert kit_delay.main(["--out", str(out), "--liberty", str(project_liberty(tmp_path, DELAYS))]) == 0
    text = out.read_text()
    assert "`CON` of `ftl_hs_carry` is the complement of the carry" in text
    assert ("`S` of `ftl_hs_sum_odd` is the complement of the sum, so its rising edge is the same logic event as a "
            "falling edge on the kit's S.") in text


def test_no_inverted_arc_is_no_sentence(recorded_run, monkeypatch, tmp_path):
    describe(monkeypatch, ftl_hs_carry=[(', inverted = true }', ' }')])
    out = tmp_path / "kit_delay.md"
    assert kit_delay.main(["--out", str(out), "--liberty", str(project_liberty(tmp_path, DELAYS))]) == 0
    assert "complement" not in out.read_text()


def test_missing_project_arc_fails(recorded_run, tmp_path, capsys):
    delays = {key: value for key, value in DELAYS.items() if key[0] != "ftl_hs_sum_odd"}
    out = tmp_path / "kit_delay.md"
    assert kit_delay.main(["--out", str(out), "--liberty", str(project_liberty(tmp_path, delays))]) == 1
    assert not out.exists()
    assert "0 cell groups named ftl_hs_sum_odd" in capsys.readouterr().err


def test_project_library_at_other_thresholds_fails(recorded_run, tmp_path, capsys):
    header = HEADER.replace("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 90;")
    out = tmp_path / "kit_delay.md"
    assert kit_delay.main(["--out", str(out), "--liberty", str(project_liberty(tmp_path, DELAYS, header))]) == 1
    assert not out.exists()
    error = capsys.readouterr().err
    assert f"the project's {tmp_path / 'project.lib'} and the kit's {kit_liberty()} measure at " in error
    assert "output_threshold_pct_rise is 90 in the project's and 50 in the kit's" in error
    assert "output_threshold_pct_fall" not in error


def test_committed_library_at_the_kit_thresholds(recorded_run, tmp_path):
    # The copy takes the kit's output thresholds whatever the committed file states, so this checks the committed
    # arcs and axes against the report and leaves the thresholds to compare-delay-check.
    kit = kit_delay.thresholds(liberty.read_library(kit_liberty()), kit_liberty())
    text = kit_delay.PROJECT_LIBERTY.read_text()
    for name in ("output_threshold_pct_rise", "output_threshold_pct_fall"):
        text, count = re.subn(rf"^(\s*{name}) : [^;]*;$", rf"\1 : {kit[name]:g};", text, flags=re.M)
        assert count == 1
    edited = tmp_path / "isofeed_tt_vref0.lib"
    edited.write_text(text)
    out = tmp_path / "kit_delay.md"
    assert kit_delay.main(["--out", str(out), "--liberty", str(edited)]) == 0
    report = out.read_text()
    for arc in kit_delay.compared_arcs():
        assert f"| `{arc.cell}` {arc.related} to {arc.pin} | " in report
    assert "measured alike. Each delay runs from 50% of the input to 50% of the output" in report


def test_missing_project_liberty_fails(recorded_run, tmp_path, capsys):
    assert kit_delay.main(["--out", str(tmp_path / "kit_delay.md"), "--liberty", str(tmp_path / "none.lib")]) == 1
    assert "no Liberty file" in capsys.readouterr().err


def test_check(recorded_run, tmp_path):
    out = tmp_path / "kit_delay.md"
    arguments = ["--out", str(out), "--liberty", str(project_liberty(tmp_path, DELAYS))]
    assert kit_delay.main(["--check"] + arguments) == 1
    assert kit_delay.main(arguments) == 0
    assert kit_delay.main(["--check"] + arguments) == 0
    out.write_text(out.read_text().replace("| 0.101 |", "| 0.102 |"))
    assert kit_delay.main(["--check"] + arguments) == 1


def test_documented_commands_are_the_ones_run():
    argv = kit_delay.yosys_command("$LIB", "build/kit_delay/full_adder.v")
    assert argv[:-1] == kit_area.yosys_command("$LIB")[:-1]
    assert argv[-1] == kit_area.yosys_command("$LIB")[-1] + "; write_verilog -noattr build/kit_delay/full_adder.v"
    assert kit_delay.command_text(argv) == " ".join(argv[:-1]) + f' "{argv[-1]}"'
    script = kit_delay.sta_script(kit_delay.BUILD / kit_delay.NETLIST, PATHS)
    assert script.count("report_checks") == 6 and "read_verilog build/kit_delay/full_adder.v" in script


# running the tools
def test_no_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kit_delay.main(["--out", str(tmp_path / "kit_delay.md")]) == 1


def test_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(KitDelayError, match="no Liberty file"):
        kit_delay.map_adder(tmp_path / "none.lib", tmp_path / "build", dict(os.environ))


def test_missing_yosys_fails(monkeypatch, fake_kit, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitDelayError, match="yosys is not on PATH"):
        kit_delay.map_adder(fake_kit, tmp_path / "build", dict(os.environ))


def test_failing_yosys_fails(monkeypatch, fake_kit, tmp_path):
    folder = fake_tool(tmp_path / "bin", "yosys", "Yosys 0.0", "echo \"ERROR: Can't open input file\" >&2\nexit 1\n")
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(KitDelayError, match="yosys ended with exit 1:\nERROR: Can't open input file"):
        kit_delay.map_adder(fake_kit, tmp_path / "build", dict(os.environ))


def test_yosys_without_netlist_fails(monkeypatch, fake_kit, tmp_path):
    stat = (Path(__file__).resolve().parent / "cases" / "kit_area" / "full_adder_stat_recorded.txt").read_text()
    (tmp_path / "stat.txt").write_text(stat)
    folder = fake_tool(tmp_path / "bin", "yosys", "Yosys 0.0", f"cat {tmp_path / 'stat.txt'}\n")
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(KitDelayError, match="without writing"):
        kit_delay.map_adder(fake_kit, tmp_path / "build", dict(os.environ))


def test_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitDelayError, match="sta is not on PATH"):
        kit_delay.run_sta(tmp_path, dict(os.environ), PATHS)


def test_failing_sta_fails(monkeypatch, tmp_path):
    folder = fake_tool(tmp_path / "bin", "sta", "3.1.0", "echo 'Error: cannot read file x.lib.'\nexit 1\n")
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(KitDelayError, match="sta ended with exit 1:\nError: cannot read file"):
        kit_delay.run_sta(tmp_path, dict(os.environ), PATHS)


def test_sta_writing_to_stderr_fails(monkeypatch, tmp_path):
    folder = fake_tool(tmp_path / "bin", "sta", "3.1.0", "echo 'Error: link failed' >&2\nexit 0\n")
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(KitDelayError, match="sta ended with exit 0"):
        kit_delay.run_sta(tmp_path, dict(os.environ), PATHS)


def test_garbled_sta_version_fails(monkeypatch, tmp_path):
    folder = fake_tool(tmp_path / "bin", "sta", "unknown", "exit 0\n")
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(KitDelayError, match="sta -version"):
        kit_delay.run_sta(tmp_path, dict(os.environ), PATHS)


def test_stalled_sta_fails(monkeypatch, tmp_path):
    folder = fake_tool(tmp_path / "bin", "sta", "3.1.0", "exec sleep 5\n")
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(kit_area, "TIMEOUT", 0.5)
    with pytest.raises(kit_area.KitAreaError, match="did not end within"):
        kit_delay.run_sta(tmp_path, dict(os.environ), PATHS)


def test_real_run(monkeypatch, tmp_path):
    monkeypatch.setattr(kit_delay, "BUILD", tmp_path / "build")
    out = tmp_path / "kit_delay.md"
    assert kit_delay.main(["--out", str(out), "--liberty", str(project_liberty(tmp_path, DELAYS))]) == 0
    text = out.read_text()
    assert "| `ftl_hs_carry` CI to CON | 0.101 | 0.202 | CI to CO | 0.171 | 0.136 | 0.121 | 0.068 |" in text
    assert (tmp_path / "build" / "full_adder.v").is_file()
