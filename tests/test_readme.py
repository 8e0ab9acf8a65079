import os
import subprocess
import sys
from pathlib import Path

import pytest

from isofeed import cell as descriptions
from isofeed.layout import template
from isofeed.reports import readme
from edited_cells import describe, unreadable

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "readme"
LIBRARIES = (CASES / "typical.lib", CASES / "slow.lib")

SKELETON = """# Library

<!-- cells -->
<!-- /cells -->

<!-- template -->
<!-- /template -->

<!-- pitch -->
<!-- /pitch -->

<!-- static -->
<!-- /static -->

<!-- delay -->
<!-- /delay -->
"""


def fake_cells(folder, **sites):
    # cells the test does not name get a fixed width, so each test states only what it varies
    sites = {**{cell.name: 10 for cell in descriptions.library()}, **sites}
    for name, body in sites.items():
        path = folder / name / f"{name}.py"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(body if isinstance(body, str) else f"SITES = {body}\n")
    return folder


@pytest.fixture
def library(tmp_path):
    cells = fake_cells(tmp_path / "cells", ftl_hs_carry=13, ftl_hs_sum_even=15, ftl_hs_sum_odd=15)
    path = tmp_path / "README.md"
    path.write_text(SKELETON)
    assert write(path, cells) == 0
    return path, cells


def write(path, generators, libraries=LIBRARIES):
    return readme.main(["--readme", str(path), "--cells", str(generators), "--libraries", *map(str, libraries)])


def check(path, generators, libraries=LIBRARIES):
    return readme.main(["--check", "--readme", str(path), "--cells", str(generators),
                        "--libraries", *map(str, libraries)])


# committed file
def test_committed_readme_agrees():
    done = subprocess.run([sys.executable, "-m", "isofeed.reports.readme", "--check"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr


# written file
def test_written_readme_passes_check(library):
    path, cells = library
    assert readme.stale(path, cells, libraries=LIBRARIES) == []
    assert check(path, cells) == 0
    text = path.read_text()
    assert "| `ftl_hs_carry` | `CON = !MAJ(A, B, CI)` in evaluation | 13 | 6.24 um |" in text
    assert "| slice height | 3.78 um |" in text
    assert "The drawn HS bit pitch is 28 sites, 13.44 um." in text
    assert "| `ftl_hs_carry` | 100.0 | 90.0 |" in text


def test_cell_table_follows_the_descriptions(tmp_path, monkeypatch):
    describe(monkeypatch, names=["ftl_hs_carry", "ftl_hs_sum_even", "ftl_hs_sum_odd", "mirror_adder"],
             mirror_adder=[('summary = "`S = A ^ B ^ CI`, `CO = MAJ(A, B, CI)`, static"', 'summary = "a static adder"')])
    report = tmp_path / "kit_area.md"
    report.write_text(KIT_REPORT)
    table = readme.sections(fake_cells(tmp_path / "cells", mirror_adder=19), report)["cells"]
    rows = table.splitlines()[2:]
    assert [row.split("|")[1].strip() for row in rows] == ["`ftl_hs_carry`", "`ftl_hs_sum_even`", "`ftl_hs_sum_odd`",
                                                           "`mirror_adder`"]
    assert rows[3] == ("| `mirror_adder` | a static adder | 19 | 9.12 um | 34.47 um2 | "
                       "0.68 of the kit's full adder, 50.80 um2 |")


def test_text_outside_markers_is_kept(library):
    path, cells = library
    path.write_text("intro\n" + path.read_text() + "outro\n")
    assert write(path, cells) == 0
    text = path.read_text()
    assert text.startswith("intro\n# Library") and text.endswith("<!-- /delay -->\noutro\n")
    assert check(path, cells) == 0


def test_hand_edit_fails_check(library):
    path, cells = library
    path.write_text(path.read_text().replace("| 13 | 6.24 um |", "| 12 | 5.76 um |"))
    assert readme.stale(path, cells, libraries=LIBRARIES) == ["cells"]
    assert check(path, cells) == 1


# template numbers
def test_changed_template_number_fails_check(library, monkeypatch):
    path, cells = library
    monkeypatch.setattr(template, "ROW_HEIGHT", 3.92)
    assert readme.stale(path, cells, libraries=LIBRARIES) == ["cells", "template"]
    assert check(path, cells) == 1


def test_changed_site_width_fails_cells_and_pitch(library, monkeypatch):
    path, cells = library
    monkeypatch.setattr(template, "SITE_WIDTH", 0.46)
    assert readme.stale(path, cells, libraries=LIBRARIES) == ["cells", "template", "pitch"]


def test_garbled_template_row_fails(library, monkeypatch):
    path, cells = library
    monkeypatch.setattr(template, "rows", lambda: [("site", "CoreSite | 0.48 um")])
    with pytest.raises(readme.ReadmeError, match="not an item and a value"):
        readme.stale(path, cells, libraries=LIBRARIES)
    monkeypatch.setattr(template, "rows", lambda: [])
    with pytest.raises(readme.ReadmeError, match="no rows"):
        readme.stale(path, cells, libraries=LIBRARIES)


# markers
@pytest.mark.parametrize("marker", ["<!-- cells -->", "<!-- /cells -->", "<!-- template -->", "<!-- /template -->",
                                    "<!-- pitch -->", "<!-- /pitch -->", "<!-- static -->", "<!-- /static -->",
                                    "<!-- delay -->", "<!-- /delay -->"])
def test_missing_marker_fails(library, marker):
    path, cells = library
    path.write_text(path.read_text().replace(marker, ""))
    with pytest.raises(readme.ReadmeError, match="0 .* markers"):
        readme.stale(path, cells, libraries=LIBRARIES)
    assert check(path, cells) == 1
    before = path.read_text()
    assert write(path, cells) == 1
    assert path.read_text() == before


def test_doubled_marker_fails(library):
    path, cells = library
    path.write_text(path.read_text() + "<!-- pitch -->\n")
    with pytest.raises(readme.ReadmeError, match="2 <!-- pitch --> markers"):
        readme.stale(path, cells, libraries=LIBRARIES)


def test_end_marker_before_start_fails(library):
    path, cells = library
    text = path.read_text().replace("<!-- pitch -->\n", "").replace("<!-- /pitch -->\n", "")
    path.write_text("<!-- /pitch -->\n" + text + "<!-- pitch -->\n")
    with pytest.raises(readme.ReadmeError, match="before"):
        readme.stale(path, cells, libraries=LIBRARIES)


def test_garbled_description_fails(library, monkeypatch, capsys):
    path, cells = library

    monkeypatch.setattr(descriptions, "library", unreadable)
    assert check(path, cells) == 1
    assert "cells/ms_reg2/cell.toml: not TOML" in capsys.readouterr().err


def test_missing_readme_fails(tmp_path):
    cells = fake_cells(tmp_path / "cells", ftl_hs_carry=13, ftl_hs_sum_even=15, ftl_hs_sum_odd=15)
    assert check(tmp_path / "README.md", cells) == 1


# generators
@pytest.mark.parametrize("name", ["ftl_hs_carry", "ftl_hs_sum_even", "ftl_hs_sum_odd"])
def test_missing_generator_fails(library, name):
    path, cells = library
    (cells / name / f"{name}.py").unlink()
    with pytest.raises(readme.ReadmeError, match=f"{name}.py: no layout generator"):
        readme.stale(path, cells, libraries=LIBRARIES)
    assert check(path, cells) == 1


@pytest.mark.parametrize("body, message", [
    ("WIDTH = 13\n", "no SITES"),
    ("SITES = '13'\n", "not a positive whole number"),
    ("SITES = 13.5\n", "not a positive whole number"),
    ("SITES = 0\n", "not a positive whole number"),
    ("SITES = True\n", "not a positive whole number"),
    ("SITES = 13 +\n", "import failed"),
    ("import sys\nsys.exit(1)\n", "import failed"),
])
def test_generator_without_sites_fails(library, body, message):
    path, cells = library
    fake_cells(cells, ftl_hs_sum_odd=body)
    with pytest.raises(readme.ReadmeError, match=message):
        readme.stale(path, cells, libraries=LIBRARIES)
    assert check(path, cells) == 1


def test_generator_edit_of_same_size_is_read(tmp_path):
    cells = fake_cells(tmp_path, ftl_hs_carry=13)
    path = cells / "ftl_hs_carry" / "ftl_hs_carry.py"
    stamp = path.stat().st_mtime_ns
    assert readme.generator_sites(cells, "ftl_hs_carry") == 13
    path.write_text("SITES = 14\n")
    os.utime(path, ns=(stamp, stamp))
    assert readme.generator_sites(cells, "ftl_hs_carry") == 14


# bit pitch
@pytest.mark.parametrize("even, odd", [(10, 12), (12, 10)])
def test_pitch_takes_wider_sum(tmp_path, even, odd):
    cells = fake_cells(tmp_path, ftl_hs_carry=13, ftl_hs_sum_even=even, ftl_hs_sum_odd=odd)
    text = readme.sections(cells)["pitch"]
    assert text.startswith("The drawn HS bit pitch is 25 sites, 12.00 um.")


def test_pitch_at_limit_passes(tmp_path):
    carry = template.HS_PITCH_LIMIT_SITES - 15
    cells = fake_cells(tmp_path, ftl_hs_carry=carry, ftl_hs_sum_even=15, ftl_hs_sum_odd=14)
    assert readme.hs_pitch({"ftl_hs_carry": carry, "ftl_hs_sum_even": 15, "ftl_hs_sum_odd": 14}) == 32
    assert f"is {template.HS_PITCH_LIMIT_SITES} sites" in readme.sections(cells)["pitch"]


def test_hs_slices_come_from_family_and_circuit():
    assert readme.hs_slices() == (["ftl_hs_carry"], ["ftl_hs_sum_even", "ftl_hs_sum_odd"])


def test_pitch_takes_only_the_described_sums(tmp_path, monkeypatch):
    describe(monkeypatch, names=["ftl_hs_carry", "ftl_hs_sum_even", "mirror_adder", "ms_reg2"])
    cells = fake_cells(tmp_path, ftl_hs_carry=13, ftl_hs_sum_even=12, ftl_hs_sum_odd=30)
    assert readme.sections(cells)["pitch"].startswith("The drawn HS bit pitch is 25 sites")


@pytest.mark.parametrize("names", [
    ["ftl_hs_sum_even", "ftl_hs_sum_odd", "mirror_adder", "ms_reg2"],
    ["ftl_hs_carry", "mirror_adder", "ms_reg2"],
])
def test_hs_bit_without_a_carry_or_a_sum_fails(names, monkeypatch):
    describe(monkeypatch, names)
    with pytest.raises(readme.ReadmeError, match="needs at least one of each"):
        readme.hs_slices()


@pytest.mark.parametrize("first, second", [(13, 14), (14, 13)])
def test_pitch_takes_the_widest_carry(tmp_path, monkeypatch, first, second):
    describe(monkeypatch, ftl_hs_sum_odd=[('circuit = "hs_sum_odd"', 'circuit = "hs_carry"')])
    cells = fake_cells(tmp_path, ftl_hs_carry=first, ftl_hs_sum_even=15, ftl_hs_sum_odd=second)
    assert readme.hs_slices() == (["ftl_hs_carry", "ftl_hs_sum_odd"], ["ftl_hs_sum_even"])
    assert readme.sections(cells)["pitch"].startswith("The drawn HS bit pitch is 29 sites")


def test_hs_slices_are_of_the_hs_family_only(monkeypatch):
    describe(monkeypatch, mirror_adder=[('circuit = "mirror_adder"', 'circuit = "hs_sum_even"')])
    assert readme.hs_slices() == (["ftl_hs_carry"], ["ftl_hs_sum_even", "ftl_hs_sum_odd"])


@pytest.mark.parametrize("even, odd", [(16, 15), (15, 16)])
def test_pitch_past_limit_is_stated(tmp_path, even, odd):
    carry = template.HS_PITCH_LIMIT_SITES - 15
    cells = fake_cells(tmp_path, ftl_hs_carry=carry, ftl_hs_sum_even=even, ftl_hs_sum_odd=odd)
    assert "It is 1 sites over the limit of 32 sites" in readme.sections(cells)["pitch"]


def test_pitch_at_limit_states_no_excess(tmp_path):
    carry = template.HS_PITCH_LIMIT_SITES - 15
    cells = fake_cells(tmp_path, ftl_hs_carry=carry, ftl_hs_sum_even=15, ftl_hs_sum_odd=15)
    assert "over the limit" not in readme.sections(cells)["pitch"]


def test_drawn_pitch_within_limit():
    counts = {cell.name: readme.generator_sites(Path("cells"), cell.name) for cell in descriptions.library()}
    assert readme.hs_pitch(counts) <= template.HS_PITCH_LIMIT_SITES


# kit comparison
KIT_REPORT = """| function | kit | kit area (um2) | Isofeed | Isofeed area (um2) | ratio |
|---|---|---|---|---|---|
| full adder | 2 x sg13g2_xnor2_1 | 50.80 | `mirror_adder` | 34.47 | 0.68 |
| register bit | 1 x sg13g2_dfrbp_1 | 52.62 | `ms_reg2`, per bit | 29.03 | 0.55 |
"""


def test_kit_ratios_quote_the_report(tmp_path):
    report = tmp_path / "kit_area.md"
    report.write_text(KIT_REPORT)
    ratios = readme.kit_ratios(report)
    assert ratios["mirror_adder"] == "0.68 of the kit's full adder, 50.80 um2"
    assert ratios["ms_reg2"] == "0.55 per bit of `sg13g2_dfrbp_1`, 52.62 um2"


def test_kit_row_naming_another_cell_fails(tmp_path):
    report = tmp_path / "kit_area.md"
    report.write_text(KIT_REPORT.replace("`mirror_adder`", "`other_adder`"))
    with pytest.raises(readme.ReadmeError, match="no row for mirror_adder"):
        readme.kit_ratios(report)


def test_kit_rows_follow_the_kit_area_of_each_description(tmp_path, monkeypatch):
    describe(monkeypatch, names=["ftl_hs_carry", "ftl_hs_sum_even", "ftl_hs_sum_odd", "ms_reg2"])
    report = tmp_path / "kit_area.md"
    report.write_text(KIT_REPORT)
    assert readme.kit_ratios(report) == {"ms_reg2": "0.55 per bit of `sg13g2_dfrbp_1`, 52.62 um2"}


def test_unknown_kit_area_fails(tmp_path, monkeypatch):
    describe(monkeypatch, mirror_adder=[('area = "full adder"', 'area = "adder"')])
    report = tmp_path / "kit_area.md"
    report.write_text(KIT_REPORT)
    with pytest.raises(readme.ReadmeError, match="mirror_adder: kit area 'adder' is not one of"):
        readme.kit_ratios(report)


def test_missing_kit_report_fails(tmp_path):
    with pytest.raises(readme.ReadmeError, match="no kit comparison report"):
        readme.kit_ratios(tmp_path / "absent.md")


def test_kit_report_without_a_row_fails(tmp_path):
    report = tmp_path / "kit_area.md"
    report.write_text("\n".join(line for line in KIT_REPORT.splitlines() if "register bit" not in line))
    with pytest.raises(readme.ReadmeError, match="no row for ms_reg2"):
        readme.kit_ratios(report)


def test_kit_report_with_garbled_figures_fails(tmp_path):
    report = tmp_path / "kit_area.md"
    report.write_text(KIT_REPORT.replace("0.68", "not drawn yet"))
    with pytest.raises(readme.ReadmeError, match="full adder row has no figures"):
        readme.kit_ratios(report)


# kit delay table

DELAY_REPORT = """# Kit delay comparison

| Isofeed arc | rise (ns) | fall (ns) |
|---|---|---|
| `ftl_hs_carry` CI to CON | 0.178 | 0.349 |

Text after the table.
"""


def test_delay_table_is_quoted_whole(tmp_path):
    report = tmp_path / "kit_delay.md"
    report.write_text(DELAY_REPORT)
    assert readme.delay_table(report) == "\n".join(DELAY_REPORT.splitlines()[2:5]) + "\n"


def test_missing_delay_report_fails(tmp_path):
    with pytest.raises(readme.ReadmeError, match="no kit delay report"):
        readme.delay_table(tmp_path / "absent.md")


def test_delay_report_without_table_fails(tmp_path):
    report = tmp_path / "kit_delay.md"
    report.write_text("# Kit delay comparison\n\nNo table here.\n")
    with pytest.raises(readme.ReadmeError, match="no delay table"):
        readme.delay_table(report)


def test_delay_table_without_rows_fails(tmp_path):
    report = tmp_path / "kit_delay.md"
    report.write_text("| Isofeed arc | rise (ns) |\n|---|---|\n")
    with pytest.raises(readme.ReadmeError, match="no rows"):
        readme.delay_table(report)


# static current
STATIC_TABLE = """| cell | `typical.lib` (uA) | `slow.lib` (uA) |
|---|---|---|
| `ftl_hs_carry` | 100.0 | 90.0 |
| `ftl_hs_sum_even` | 75.0 | 50.0 |
| `ftl_hs_sum_odd` | 80.0 | 50.0 |

Each figure is the largest supply current of the slice over its input states while it evaluates at Vref = 0, \
from `tests/cases/readme/typical.lib` and `tests/cases/readme/slow.lib`, which the CI run rebuilds and sign-off's \
`rebuilt` check compares with the committed ones.
"""


def edited(tmp_path, old, new, case="typical.lib", *more):
    """A copy of a case with each (old, new) pair replaced once."""
    text = (CASES / case).read_text()
    for before, after in ((old, new), *more):
        assert text.count(before) == 1
        text = text.replace(before, after)
    path = tmp_path / case
    path.write_text(text)
    return path


def test_static_table_hand_checked():
    # 120 uW at 1.2 V is 100.0 uA, and 97.2 uW at 1.08 V is 90.0 uA
    assert readme.static_table(LIBRARIES) == STATIC_TABLE


def test_static_section_is_written(library):
    path, cells = library
    assert STATIC_TABLE in path.read_text()


def test_edited_library_fails_static_only(library, tmp_path):
    path, cells = library
    slow = edited(tmp_path, "value : 97200;", "value : 97300;", "slow.lib")
    assert readme.stale(path, cells, libraries=(LIBRARIES[0], slow)) == ["static"]
    assert check(path, cells, (LIBRARIES[0], slow)) == 1


@pytest.mark.parametrize("first, second", [("9e+07", "6e+07"), ("6e+07", "9e+07")])
def test_static_current_takes_the_largest_state(tmp_path, first, second):
    larger = 'value : 9e+07;\n      when : "!A&!B&!CI&!MAJN&!CLK";'
    smaller = 'value : 6e+07;\n      when : "!A&!B&CI&MAJN&!CLK";'
    path = edited(tmp_path, larger, larger.replace("9e+07", first), "typical.lib", (smaller, smaller.replace("6e+07", second)))
    assert readme.static_currents(path, ["ftl_hs_sum_even"])["ftl_hs_sum_even"] == pytest.approx(75.0)


def test_static_current_reads_the_power_unit(tmp_path):
    path = edited(tmp_path, 'leakage_power_unit : "1nW";', 'leakage_power_unit : "10nW";', "slow.lib")
    assert readme.static_currents(path, ["ftl_hs_carry"])["ftl_hs_carry"] == pytest.approx(900.0)


def test_static_current_reads_the_voltage_unit(tmp_path):
    path = edited(tmp_path, 'voltage_unit : "1V";\n  leakage_power_unit : "1pW";\n  nom_voltage : 1.2;',
                  'voltage_unit : "1mV";\n  leakage_power_unit : "1pW";\n  nom_voltage : 1200;')
    assert readme.static_currents(path, ["ftl_hs_carry"])["ftl_hs_carry"] == pytest.approx(100.0)


def test_static_table_lists_only_ftl_cells():
    # mirror_adder has the largest leakage of the typical case and no [ftl] table
    table = readme.static_table(LIBRARIES)
    assert "mirror_adder" not in table
    rows = table.splitlines()[2:5]
    assert [row.split("|")[1].strip() for row in rows] == ["`ftl_hs_carry`", "`ftl_hs_sum_even`", "`ftl_hs_sum_odd`"]


def test_static_table_follows_the_ftl_tables(monkeypatch):
    describe(monkeypatch, names=["ftl_hs_carry", "mirror_adder", "ms_reg2"])
    assert readme.static_table(LIBRARIES).splitlines()[2:4] == ["| `ftl_hs_carry` | 100.0 | 90.0 |", ""]


def test_library_without_ftl_cells_fails(monkeypatch):
    describe(monkeypatch, names=["mirror_adder", "ms_reg2"])
    with pytest.raises(readme.ReadmeError, match="no FTL cell"):
        readme.static_table(LIBRARIES)


def test_cell_without_leakage_fails():
    with pytest.raises(readme.ReadmeError, match="cell ftl_hs_sum_odd has no leakage_power group"):
        readme.static_table((CASES / "no_leakage.lib", LIBRARIES[1]))


def test_missing_library_fails(library, tmp_path):
    path, cells = library
    absent = tmp_path / "absent.lib"
    with pytest.raises(readme.ReadmeError, match="absent.lib: no Liberty file"):
        readme.static_table((LIBRARIES[0], absent))
    assert check(path, cells, (LIBRARIES[0], absent)) == 1


def test_garbled_library_fails(library):
    path, cells = library
    with pytest.raises(readme.ReadmeError, match="garbled.lib:8: expected ;"):
        readme.static_table((CASES / "garbled.lib", LIBRARIES[1]))
    assert check(path, cells, (CASES / "garbled.lib", LIBRARIES[1])) == 1


@pytest.mark.parametrize("old, new, message", [
    ("  nom_voltage : 1.2;\n", "", "no nom_voltage"),
    ("nom_voltage : 1.2;", "nom_voltage : high;", "nom_voltage: 'high' is not a number"),
    ("nom_voltage : 1.2;", "nom_voltage : 0;", "nom_voltage is 0, not above 0"),
    ("nom_voltage : 1.2;", "nom_voltage : -1.2;", "nom_voltage is -1.2, not above 0"),
    ("nom_voltage : 1.2;", "nom_voltage : inf;", "nom_voltage: 'inf' is not a finite number"),
    ('  leakage_power_unit : "1pW";\n', "", "no leakage_power_unit"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1pJ";', "leakage_power_unit '1pJ' is not one of"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "2pW";', "leakage_power_unit '2pW' is not one of"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1fW";', "leakage_power_unit '1fW' is not one of"),
    ('  voltage_unit : "1V";\n', "", "no voltage_unit"),
    ('voltage_unit : "1V";', 'voltage_unit : "1kV";', "voltage_unit '1kV' is not one of"),
    ("cell (ftl_hs_sum_odd)", "cell (ftl_hs_sum_three)", "0 cell groups for ftl_hs_sum_odd"),
    ("cell (mirror_adder)", "cell (ftl_hs_carry)", "2 cell groups for ftl_hs_carry"),
    ("value : 1.2e+08;", "value : high;", "leakage_power of ftl_hs_carry: 'high' is not a number"),
    ("value : 1.2e+08;", "value : nan;", "leakage_power of ftl_hs_carry: 'nan' is not a finite number"),
    ("      value : 1.2e+08;\n", "", "typical.lib:12: leakage_power of ftl_hs_carry has no value"),
])
def test_unusable_library_fails(library, tmp_path, old, new, message):
    path, cells = library
    typical = edited(tmp_path, old, new)
    with pytest.raises(readme.ReadmeError, match=message):
        readme.static_table((typical, LIBRARIES[1]))
    assert check(path, cells, (typical, LIBRARIES[1])) == 1


def test_committed_libraries_are_the_default():
    assert [path.relative_to(ROOT).as_posix() for path in readme.LIBRARIES] == ["lib/isofeed_tt_vref0.lib",
                                                                                "lib/isofeed_ss_vref0.lib"]
