import os
from pathlib import Path

import pytest

from isofeed import cell as cells
from isofeed.reports import kit_area
from isofeed.reports.kit_area import KitAreaError
from isofeed.views import lef, liberty
from isofeed.views.lef import LefReadError
from edited_cells import edited_library, unreadable

CASES = Path(__file__).resolve().parent / "cases" / "kit_area"

# The stat section of a real run of the command in doc/kit_area.md (Yosys 0.69+post), copied from its output.
RECORDED = (CASES / "full_adder_stat_recorded.txt").read_text()
SMALL_LEF = CASES / "small.lef"

CELLS = {"sg13g2_inv_1": 1, "sg13g2_nand2_1": 1, "sg13g2_o21ai_1": 1, "sg13g2_xnor2_1": 2}


def edited(old, new):
    assert RECORDED.count(old) == 1
    return RECORDED.replace(old, new)


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / kit_area.KIT_LEF
    assert path.is_file(), f"no kit LEF at {path}"
    return path


def project_lef(folder, name, body):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.lef").write_text(f"MACRO {name}\n  CLASS CORE ;\n{body}END {name}\n")


@pytest.fixture
def recorded_run(monkeypatch):
    """main() with the recorded stat in place of a Yosys run."""
    kit_lef()
    monkeypatch.setattr(kit_area, "run_yosys", lambda root: ("Yosys 0.69+post", RECORDED))


@pytest.fixture
def drawn(tmp_path):
    folder = tmp_path / "lef"
    project_lef(folder, "mirror_adder", "  SIZE 7.68 BY 3.78 ;\n")
    project_lef(folder, "ms_reg2", "  SIZE 23.04 BY 3.78 ;\n")
    return folder


def fake_yosys(folder, body):
    folder.mkdir()
    path = folder / "yosys"
    path.write_text('#!/bin/sh\nif [ "$1" = -V ]; then echo "Yosys 0.0"; exit 0; fi\n' + body)
    path.chmod(0o755)
    return folder


@pytest.fixture
def fake_kit(tmp_path):
    liberty = tmp_path / "pdk" / kit_area.LIBERTY
    liberty.parent.mkdir(parents=True)
    liberty.write_text("library (fake) { }\n")
    return tmp_path / "pdk"


# stat parsing
def test_recorded_stat_parses():
    stat = kit_area.parse_stat(RECORDED)
    assert stat.cells == CELLS
    assert stat.area == pytest.approx(50.8032, abs=1e-9)


def test_full_log_takes_last_stat():
    earlier = "2.27. Printing statistics.\n\n=== full_adder ===\n\n        5 cells\n        3   $_NAND_\n        2   $_XOR_\n\n"
    assert kit_area.parse_stat("noise\n" + earlier + RECORDED).cells == CELLS


@pytest.mark.parametrize("old, new", [
    ("        1    7.258   sg13g2_nand2_1", "        1    7.258   sg13g2_nand2_1 x"),
    ("        1    7.258   sg13g2_nand2_1", "        one    7.258   sg13g2_nand2_1"),
    ("        1    7.258   sg13g2_nand2_1", "        1    7,258   sg13g2_nand2_1"),
    ("        1    7.258   sg13g2_nand2_1", "        1   $_NAND_"),
])
def test_garbled_cell_line_fails(old, new):
    with pytest.raises(KitAreaError, match="cannot read stat cell line"):
        kit_area.parse_stat(edited(old, new))


def test_cell_count_disagreeing_with_total_fails():
    with pytest.raises(KitAreaError, match="add up to 6 cells, its count line says 5"):
        kit_area.parse_stat(edited("        1    5.443   sg13g2_inv_1", "        2    5.443   sg13g2_inv_1"))


def test_stat_without_chip_area_fails():
    with pytest.raises(KitAreaError, match="0 chip area lines"):
        kit_area.parse_stat(edited("   Chip area for module '\\full_adder': 50.803200\n", ""))


def test_stat_with_garbled_chip_area_fails():
    with pytest.raises(KitAreaError, match="0 chip area lines"):
        kit_area.parse_stat(edited("'\\full_adder': 50.803200", "'\\full_adder': fifty"))


def test_stat_for_another_module_fails():
    with pytest.raises(KitAreaError, match="no module full_adder"):
        kit_area.parse_stat(edited("=== full_adder ===", "=== half_adder ==="))


@pytest.mark.parametrize("text", ["", "3. Executing ABC pass.\n", "6. Printing statistics.\n"])
def test_empty_or_foreign_output_fails(text):
    with pytest.raises(KitAreaError):
        kit_area.parse_stat(text)


# LEF reading
def test_small_lef_sizes():
    sizes = lef.read_sizes(SMALL_LEF)
    assert sizes == {"sg13g2_inv_1": (1.44, 3.78), "sg13g2_nand2_1": (1.92, 3.78), "sg13g2_o21ai_1": (2.4, 3.78),
                     "sg13g2_nosize_1": None}


def test_cell_missing_from_lef_fails():
    stat = kit_area.parse_stat(RECORDED)
    with pytest.raises(LefReadError, match="has no MACRO sg13g2_xnor2_1"):
        kit_area.lef_sum(stat, lef.read_sizes(SMALL_LEF), SMALL_LEF)


def test_cell_without_size_fails():
    with pytest.raises(LefReadError, match="MACRO sg13g2_nosize_1 has no SIZE"):
        lef.size_of(lef.read_sizes(SMALL_LEF), "sg13g2_nosize_1", SMALL_LEF)


@pytest.mark.parametrize("text, message", [
    ("MACRO a\n  SIZE 1.44 3.78 ;\nEND a\n", "cannot read"),
    ("MACRO a\n  SIZE 1.44 BY x ;\nEND a\n", "cannot read"),
    ("MACRO a\n  SIZE 0 BY 3.78 ;\nEND a\n", "not a positive size"),
    ("MACRO a\n  SIZE 1.44 BY 3.78 ;\n", "has no END"),
    ("MACRO a\nMACRO b\nEND b\n", "inside MACRO a"),
    ("MACRO a\nEND a\nMACRO a\nEND a\n", "second MACRO a"),
])
def test_garbled_lef_fails(text, message):
    with pytest.raises(LefReadError, match=message):
        lef.macro_sizes(text, "test.lef")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LefReadError, match="cannot read"):
        lef.read_sizes(tmp_path / "none.lef")


def test_lef_that_is_not_text_fails(tmp_path):
    path = tmp_path / "binary.lef"
    path.write_bytes(b"MACRO a\n  SIZE \xff\xfe BY 3.78 ;\nEND a\n")
    with pytest.raises(LefReadError, match="binary.lef: it is not text"):
        lef.read_sizes(path)


# Liberty areas from the same LEF reader
def test_liberty_area_is_the_lef_size(tmp_path):
    project_lef(tmp_path, "mirror_adder", "  SIZE 7.68 BY 3.78 ;\n")
    assert liberty.cell_area("mirror_adder", tmp_path) == pytest.approx(7.68 * 3.78, abs=1e-12)


def test_liberty_area_of_the_committed_lef():
    # 19 sites of 0.48 um by a slice height of 3.78 um
    assert liberty.cell_area("mirror_adder", kit_area.ROOT / "lef") == pytest.approx(9.12 * 3.78, abs=1e-12)


@pytest.mark.parametrize("body, message", [
    (None, "mirror_adder: no LEF at"),
    ("  ORIGIN 0 0 ;\n", "MACRO mirror_adder has no SIZE"),
    ("  SIZE 7.68 BY x ;\n", "cannot read"),
    ("  SIZE 7.68 BY 3.78 ;\nMACRO other\n", "MACRO inside MACRO mirror_adder"),
])
def test_liberty_area_of_a_bad_lef_fails(tmp_path, body, message):
    if body is not None:
        project_lef(tmp_path, "mirror_adder", body)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.cell_area("mirror_adder", tmp_path)


def test_liberty_area_of_another_macro_fails(tmp_path):
    (tmp_path / "mirror_adder.lef").write_text("MACRO ms_reg2\n  SIZE 7.68 BY 3.78 ;\nEND ms_reg2\n")
    with pytest.raises(liberty.LibertyError, match="has no MACRO mirror_adder"):
        liberty.cell_area("mirror_adder", tmp_path)


# kit areas against a hand calculation
def test_kit_full_adder_area_by_hand():
    stat = kit_area.parse_stat(RECORDED)
    path = kit_lef()
    # (1.44 + 1.92 + 2.40 + 2 x 3.84) um x 3.78 um = 13.44 um x 3.78 um
    assert kit_area.lef_sum(stat, lef.read_sizes(path), path) == pytest.approx(50.8032, abs=1e-9)


def test_kit_register_area_by_hand():
    path = kit_lef()
    size = lef.size_of(lef.read_sizes(path), "sg13g2_dfrbp_1", path)
    assert kit_area.area_of(size) == pytest.approx(13.92 * 3.78, abs=1e-9)
    assert kit_area.area_of(size) == pytest.approx(52.6176, abs=1e-9)


# agreement of the LEF sum with Yosys
@pytest.mark.parametrize("lef_area, chip_area", [(100.0, 100.49), (100.0, 99.51), (100.49, 100.0), (99.51, 100.0)])
def test_agreement_inside_limit_passes(lef_area, chip_area):
    kit_area.check_agreement(lef_area, chip_area)


@pytest.mark.parametrize("lef_area, chip_area", [(100.0, 100.51), (100.0, 99.49), (100.51, 100.0), (99.49, 100.0)])
def test_agreement_past_limit_fails(lef_area, chip_area):
    with pytest.raises(KitAreaError, match="more than 0.5%"):
        kit_area.check_agreement(lef_area, chip_area)


def test_gather_rejects_disagreeing_chip_area(tmp_path):
    text = edited("'\\full_adder': 50.803200", "'\\full_adder': 50.550000")
    with pytest.raises(KitAreaError, match="more than 0.5%"):
        kit_area.gather(text, kit_lef(), tmp_path)


# ratios
def test_ratios_by_hand(drawn):
    figures = kit_area.gather(RECORDED, kit_lef(), drawn)
    adder, pair = figures.compared
    assert (adder.cell, adder.function, adder.bits) == ("mirror_adder", "full adder", 1)
    assert (pair.cell, pair.function, pair.bits) == ("ms_reg2", "register bit", 2)
    assert adder.area == pytest.approx(29.0304, abs=1e-9)
    assert pair.area == pytest.approx(87.0912, abs=1e-9)
    assert kit_area.per_bit(pair.area, pair.bits) == pytest.approx(43.5456, abs=1e-9)

    # 7.68 / 13.44 = 4 / 7 and 11.52 / 13.92 = 24 / 29, the rows all being 3.78 um high
    assert kit_area.ratio(adder.area, figures.lef_area) == pytest.approx(4 / 7, abs=1e-9)
    assert kit_area.ratio(kit_area.per_bit(pair.area, pair.bits), figures.register) == pytest.approx(24 / 29, abs=1e-9)


# cells compared, from the descriptions
def test_compared_cells_are_those_with_a_kit_area():
    assert kit_area.comparisons(cells.library()) == [("mirror_adder", "full adder", 1), ("ms_reg2", "register bit", 2)]


def test_register_bits_come_from_the_description(drawn, monkeypatch):
    bits = ", ".join(f'{{ data = "D{bit}", output = "Q{bit}", inverted = "QN{bit}" }}' for bit in range(4))
    ports = "".join(f'  {{ name = "{pin}{bit}", direction = "{direction}" }},\n' for bit in (2, 3)
                    for pin, direction in (("D", "input"), ("Q", "output"), ("QN", "output")))
    library = edited_library(ms_reg2=[('  { name = "VDD"', ports + '  { name = "VDD"'),
                                 ('  { data = "D0", output = "Q0", inverted = "QN0" },\n'
                                  '  { data = "D1", output = "Q1", inverted = "QN1" },', bits)])
    monkeypatch.setattr(cells, "library", lambda root=cells.ROOT: library)
    figures = kit_area.gather(RECORDED, kit_lef(), drawn)
    assert figures.compared[1].bits == 4
    text = kit_area.report(figures, "Yosys 0.0")
    assert "| register bit | 1 x sg13g2_dfrbp_1 | 52.62 | `ms_reg2`, per bit | 21.77 | 0.41 |" in text
    assert "a register bit of `ms_reg2` is a quarter of its area." in text


@pytest.mark.parametrize("names, edits, message", [
    (None, {"mirror_adder": [('area = "full adder"', 'area = "half adder"')]},
     "mirror_adder: kit area 'half adder' is not one of full adder, register bit"),
    (None, {"mirror_adder": [('area = "full adder"', 'area = "Full adder"')]}, "kit area 'Full adder' is not one of"),
    (None, {"mirror_adder": [('area = "full adder"', 'area = "register bit"')]},
     "mirror_adder: kit area 'register bit' belongs to a register"),
    (["ftl_hs_carry", "ftl_hs_sum_even"], {}, "no cell of the library has a kit area"),
])
def test_bad_kit_area_fails(names, edits, message):
    with pytest.raises(KitAreaError, match=message):
        kit_area.comparisons(edited_library(names, **edits))


def test_bad_kit_area_fails_the_command(recorded_run, drawn, monkeypatch, tmp_path, capsys):
    library = edited_library(mirror_adder=[('area = "full adder"', 'area = "adder"')])
    monkeypatch.setattr(cells, "library", lambda root=cells.ROOT: library)
    out = tmp_path / "kit_area.md"
    assert kit_area.main(["--out", str(out), "--lef-dir", str(drawn)]) == 1
    assert "kit_area: mirror_adder: kit area 'adder' is not one of" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_description_fails_the_command(recorded_run, drawn, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cells, "library", unreadable)
    assert kit_area.main(["--out", str(tmp_path / "kit_area.md"), "--lef-dir", str(drawn)]) == 1
    assert "cells/ms_reg2/cell.toml: not TOML" in capsys.readouterr().err


def test_report_rows(drawn, recorded_run, tmp_path):
    out = tmp_path / "kit_area.md"
    assert kit_area.main(["--out", str(out), "--lef-dir", str(drawn)]) == 0
    text = out.read_text()
    assert ("| full adder | 1 x sg13g2_inv_1, 1 x sg13g2_nand2_1, 1 x sg13g2_o21ai_1, 2 x sg13g2_xnor2_1 | 50.80 | "
            "`mirror_adder` | 29.03 | 0.57 |") in text
    assert "| register bit | 1 x sg13g2_dfrbp_1 | 52.62 | `ms_reg2`, per bit | 43.55 | 0.83 |" in text
    assert "| sg13g2_xnor2_1 | 2 | 3.84 by 3.78 | 29.0304 |" in text
    assert "not drawn yet" not in text
    assert str(kit_area.ROOT) not in text and os.environ["PDK_ROOT"] not in text
    assert kit_area.command_text() in text


# missing project LEF
def test_missing_project_lef_fails_without_flag(recorded_run, tmp_path, capsys):
    out = tmp_path / "kit_area.md"
    assert kit_area.main(["--out", str(out), "--lef-dir", str(tmp_path / "lef")]) == 1
    assert not out.exists()
    assert "mirror_adder.lef" in capsys.readouterr().err


def test_one_missing_project_lef_fails_without_flag(drawn, recorded_run, tmp_path):
    (drawn / "ms_reg2.lef").unlink()
    assert kit_area.main(["--out", str(tmp_path / "kit_area.md"), "--lef-dir", str(drawn)]) == 1


def test_missing_project_lef_is_written_with_flag(recorded_run, tmp_path):
    out = tmp_path / "kit_area.md"
    assert kit_area.main(["--allow-missing", "--out", str(out), "--lef-dir", str(tmp_path / "lef")]) == 0
    text = out.read_text()
    assert "| `mirror_adder` | not drawn yet | not drawn yet |" in text
    assert "| `ms_reg2`, per bit | not drawn yet | not drawn yet |" in text


def test_project_lef_without_size_fails_even_with_flag(drawn, recorded_run, tmp_path):
    project_lef(drawn, "mirror_adder", "  ORIGIN 0 0 ;\n")
    assert kit_area.main(["--allow-missing", "--out", str(tmp_path / "kit_area.md"), "--lef-dir", str(drawn)]) == 1


# check mode
def test_check(drawn, recorded_run, tmp_path):
    out = tmp_path / "kit_area.md"
    arguments = ["--out", str(out), "--lef-dir", str(drawn)]
    assert kit_area.main(["--check"] + arguments) == 1
    assert kit_area.main(arguments) == 0
    assert kit_area.main(["--check"] + arguments) == 0
    out.write_text(out.read_text().replace("| 0.57 |", "| 0.58 |"))
    assert kit_area.main(["--check"] + arguments) == 1


# running yosys
def test_no_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kit_area.main(["--allow-missing", "--out", str(tmp_path / "kit_area.md")]) == 1


def test_missing_yosys_fails(monkeypatch, fake_kit, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitAreaError, match="not on PATH"):
        kit_area.run_yosys(fake_kit)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(KitAreaError, match="no Liberty file"):
        kit_area.run_yosys(tmp_path)


def test_failing_yosys_fails(monkeypatch, fake_kit, tmp_path):
    folder = fake_yosys(tmp_path / "bin", 'echo "ERROR: Can\'t open input file" >&2\nexit 1\n')
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(KitAreaError, match="exit 1:\nERROR: Can't open input file"):
        kit_area.run_yosys(fake_kit)


def test_stalled_yosys_fails(monkeypatch, fake_kit, tmp_path):
    folder = fake_yosys(tmp_path / "bin", "exec sleep 5\n")
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(kit_area, "TIMEOUT", 0.5)
    with pytest.raises(KitAreaError, match="did not end within"):
        kit_area.run_yosys(fake_kit)


def test_garbled_yosys_version_fails(monkeypatch, fake_kit, tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "yosys").write_text("#!/bin/sh\necho version unknown\n")
    (folder / "yosys").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(KitAreaError, match="yosys -V"):
        kit_area.run_yosys(fake_kit)


def test_documented_command_is_the_one_run():
    argv = kit_area.yosys_command("$LIB")
    assert kit_area.command_text() == " ".join(argv[:-1]) + f' "{argv[-1]}"'


def test_real_yosys_run(tmp_path):
    out = tmp_path / "kit_area.md"
    assert kit_area.main(["--allow-missing", "--out", str(out), "--lef-dir", str(tmp_path / "lef")]) == 0
    text = out.read_text()
    assert "| total |" in text and "from the LEF sum" in text

