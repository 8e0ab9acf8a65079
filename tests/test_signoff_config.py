import shutil
import tomllib
from pathlib import Path

import pytest

from isofeed.views import signoff

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def project(tmp_path):
    """The descriptions, the Makefile and the sign-off folder, copied where the generator may write."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    return tmp_path


def test_committed_entries_are_current(capsys):
    assert signoff.main(["--check"]) == 0
    assert capsys.readouterr().out.count("is up to date") == len(signoff.FILES)


def test_one_changed_character_fails_the_check(project, capsys):
    path = project / signoff.FILES["half"]
    path.write_text(path.read_text().replace("A=1 B=0 CI=0", "A=1 B=0 CI=1", 1))
    assert signoff.main(["--check", "--root", str(project)]) == 1
    assert "cells_vrefhalf.toml is out of date" in capsys.readouterr().err


def test_missing_entries_fail_the_check_and_are_written(project, capsys):
    (project / signoff.FILES["zero"]).unlink()
    assert signoff.main(["--check", "--root", str(project)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert signoff.main(["--root", str(project)]) == 0
    assert (project / signoff.FILES["zero"]).read_text() == (ROOT / signoff.FILES["zero"]).read_text()


def test_entries_follow_the_descriptions():
    config = tomllib.loads((ROOT / signoff.FILES["zero"]).read_text())
    assert config["library"]["cells"] == ["ftl_hs_carry", "ftl_hs_sum_even", "ftl_hs_sum_odd", "mirror_adder", "ms_reg2"]
    carry = next(entry for entry in config["cell"] if entry["name"] == "ftl_hs_carry")
    assert carry == {"name": "ftl_hs_carry", "ports": "A B CI CON CLK NCLK VREF VDD VSS", "legal": "CLK ^ NCLK",
                     "levels": {"CON": [0.35, "vdd - 0.05"]}}
    assert [bench["cell"] for bench in config["bench"]] == ["ftl_hs_carry", "ftl_hs_sum_even", "ftl_hs_sum_odd"]
    assert {spec["max"] for spec in config["spec"]} == {30}


@pytest.mark.parametrize("limits", ["isofeed.limits.toml", "isofeed_half.limits.toml"])
def test_reset_limit_without_its_row_fails(project, limits, capsys):
    path = project / "signoff" / limits
    path.write_text(path.read_text().replace('name = "reset_level"', 'name = "reset_level_chain"'))
    assert signoff.main(["--check", "--root", str(project)]) == 1
    assert f"{limits} has no single reset_level row with a max" in capsys.readouterr().err


def test_garbled_limits_fail(project, capsys):
    (project / "signoff" / "isofeed.limits.toml").write_text("[[spec]\n")
    assert signoff.main(["--root", str(project)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_description_fails(project, capsys):
    (project / "cells" / "ms_reg2" / "cell.toml").write_text("family = \n")
    assert signoff.main(["--root", str(project)]) == 1
    assert "ms_reg2/cell.toml: not TOML" in capsys.readouterr().err


@pytest.mark.parametrize("offset, text", [(0.0, '"vdd"'), (-0.05, '"vdd - 0.05"'), (0.1, '"vdd + 0.1"')])
def test_level_text(offset, text):
    assert signoff.level_text(offset) == text
