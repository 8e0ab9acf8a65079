import json
import re
from pathlib import Path

import pytest

from isofeed.benches import block

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/block"
ROW_CELLS = ["ftl_hs_carry", "ftl_hs_sum_even", "ftl_hs_sum_odd", "mirror_adder", "ms_reg2"]


@pytest.fixture
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run(capsys, *argv):
    code = block.main([str(word) for word in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def without(cell, tmp_path):
    """The block's Verilog with every instance of one cell taken out."""
    text = (ROOT / block.VERILOG).read_text()
    kept = [line for line in text.splitlines() if not re.match(rf"\s*{cell}\s", line)]
    path = tmp_path / f"without_{cell}.v"
    path.write_text("\n".join(kept) + "\n")
    return path


# the block

def test_descriptions_give_the_row_cells():
    assert block.row_cells() == ROW_CELLS


def test_block_uses_every_row_cell(capsys, in_root):
    code, out, err = run(capsys)
    assert (code, err) == (0, "")
    assert "ftl_hs_carry 2" in out and "ms_reg2 3" in out and "mirror_adder 1" in out


# one cell left out

@pytest.mark.parametrize("cell", ROW_CELLS)
def test_each_cell_left_out(capsys, in_root, tmp_path, cell):
    code, out, err = run(capsys, "--verilog", without(cell, tmp_path))
    assert code == 1
    assert err.strip().endswith(f"leaves out the row cells {cell}")


def test_two_cells_left_out_in_library_order(capsys, in_root, tmp_path):
    path = without("ftl_hs_carry", tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not re.match(r"\s*ms_reg2\s", line)) + "\n")
    code, out, err = run(capsys, "--verilog", path)
    assert code == 1
    assert err.strip().endswith("leaves out the row cells ftl_hs_carry, ms_reg2")


def test_missing_cells_keep_the_library_order():
    assert block.missing_cells(["b", "a", "c"], ["c"]) == ["b", "a"]
    assert block.missing_cells(["a", "b", "c"], ["c"]) == ["a", "b"]


# inputs that can't be read

def test_garbled_verilog(capsys, in_root):
    code, out, err = run(capsys, "--verilog", CASES / "garbled.v")
    assert code == 1
    assert "cannot read" in err


def test_missing_verilog(capsys, in_root, tmp_path):
    code, out, err = run(capsys, "--verilog", tmp_path / "none.v")
    assert code == 1
    assert "no block Verilog" in err


@pytest.mark.parametrize("old, new, word", [
    ("sg13g2_and2_1 combine", "nokit_and2 combine", "nokit_and2"),
    (".CO(mirror_co));", ".CO(mirror_co), .VREF(vref));", "VREF"),
])
def test_instance_the_libraries_do_not_hold(capsys, in_root, tmp_path, old, new, word):
    text = (ROOT / block.VERILOG).read_text()
    assert old in text
    path = tmp_path / "edited.v"
    path.write_text(text.replace(old, new))
    code, out, err = run(capsys, "--verilog", path)
    assert code == 1
    assert word in err


def test_missing_liberty(capsys, in_root, tmp_path):
    code, out, err = run(capsys, "--liberty", tmp_path / "none.lib")
    assert code == 1
    assert "no Liberty" in err


# descriptions

def library(tmp_path, names, descriptions=None):
    """A folder with a Makefile of those cells and their descriptions, some of them replaced."""
    descriptions = descriptions or {}
    (tmp_path / "Makefile").write_text("".join(f"CELLS += {name}\n" for name in names))
    for name in names:
        folder = tmp_path / "cells" / name
        folder.mkdir(parents=True)
        kept = ROOT / "cells" / name / "cell.toml"
        if name in descriptions:
            (folder / "cell.toml").write_text(descriptions[name])
        elif kept.is_file():
            (folder / "cell.toml").write_text(kept.read_text())
    return tmp_path


def test_described_cell_that_the_block_lacks(capsys, in_root, tmp_path):
    extra = (ROOT / "cells" / "mirror_adder" / "cell.toml").read_text()
    root = library(tmp_path, ROW_CELLS + ["mirror_adder_x2"], {"mirror_adder_x2": extra})
    code, out, err = run(capsys, "--root", root)
    assert code == 1
    assert err.strip().endswith("leaves out the row cells mirror_adder_x2")


@pytest.mark.parametrize("text, word", [
    ('summary = "two bits"\nfamily = "register\n', "not TOML"),
    ('summary = "two bits"\nfamily = "dynamic"\n', "family 'dynamic'"),
])
def test_garbled_description(capsys, in_root, tmp_path, text, word):
    code, out, err = run(capsys, "--root", library(tmp_path, ROW_CELLS, {"ms_reg2": text}))
    assert code == 1
    assert "cannot read the cell descriptions" in err and word in err


def test_missing_description(capsys, in_root, tmp_path):
    code, out, err = run(capsys, "--root", library(tmp_path, ROW_CELLS + ["ftl_hs_none"]))
    assert code == 1
    assert "cannot read the cell descriptions" in err and "ftl_hs_none: no description at" in err


@pytest.mark.parametrize("text, word", [
    ("CELLS := ftl_hs_carry\n", "has no CELLS += lines"),
    ("CELLS += ftl_hs_carry\nCELLS += ftl_hs_carry\n", "lists ftl_hs_carry twice"),
])
def test_makefile_that_names_no_cells_once(capsys, in_root, tmp_path, text, word):
    library(tmp_path, ["ftl_hs_carry"])
    (tmp_path / "Makefile").write_text(text)
    code, out, err = run(capsys, "--root", tmp_path)
    assert code == 1
    assert word in err


def test_missing_makefile(capsys, in_root, tmp_path):
    code, out, err = run(capsys, "--root", tmp_path)
    assert code == 1
    assert "no Makefile at" in err


def test_without_yosys(capsys, in_root, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    code, out, err = run(capsys)
    assert code == 1
    assert "yosys is not on the PATH" in err


# summary of the flow's report

def report(tmp_path, **changes):
    metrics = json.loads((CASES / "report.json").read_text())
    for key, value in changes.items():
        name = block.METRICS[key]
        if value is None:
            del metrics[name]
        else:
            metrics[name] = value
    path = tmp_path / "report.json"
    path.write_text(json.dumps(metrics))
    return path


def test_summary_of_committed_report():
    assert block.summary(CASES / "report.json") == (
        "block: 684.0 um2 of cells in a 14005.4 um2 core, 4.9% utilisation, 40 instances without fill")


def test_summary_matches_area_over_core():
    text = block.summary(CASES / "report.json")
    percent = float(text.split("core, ")[1].split("%")[0])
    assert percent == pytest.approx(100 * 684.029 / 14005.4, abs=0.05)


def test_summary_at_full_utilisation(tmp_path):
    assert "100.0% utilisation" in block.summary(report(tmp_path, utilisation=1.0))


@pytest.mark.parametrize("value", [1.0001, 0, -0.1])
def test_summary_refuses_impossible_utilisation(tmp_path, value):
    with pytest.raises(block.BlockError, match="utilisation"):
        block.summary(report(tmp_path, utilisation=value))


@pytest.mark.parametrize("name", list(block.METRICS))
def test_summary_needs_every_metric(tmp_path, name):
    with pytest.raises(block.BlockError, match=block.METRICS[name]):
        block.summary(report(tmp_path, **{name: None}))


@pytest.mark.parametrize("value", ["684", True, [684]])
def test_summary_needs_numbers(tmp_path, value):
    with pytest.raises(block.BlockError, match="no number"):
        block.summary(report(tmp_path, area=value))


def test_summary_of_garbled_report(tmp_path, capsys):
    path = tmp_path / "report.json"
    path.write_text('{"finish__design__instance__area": 684.0,')
    code, out, err = run(capsys, "--report", path)
    assert code == 1 and "cannot read the flow report" in err


def test_summary_of_missing_report(tmp_path, capsys):
    code, out, err = run(capsys, "--report", tmp_path / "none.json")
    assert code == 1 and "cannot read the flow report" in err


def test_summary_of_report_that_is_no_table(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("[1, 2]")
    with pytest.raises(block.BlockError, match="no number"):
        block.summary(path)
