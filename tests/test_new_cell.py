import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "ftl_hs_carry"
NEW = "ftl_hs_carry_copy"
TOOL_SECONDS = 120


def tracked_files():
    done = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT, capture_output=True, text=True, timeout=TOOL_SECONDS)
    if done.returncode != 0:
        pytest.fail(f"git ls-files failed: {done.stderr}")
    return [name for name in done.stdout.split("\0") if name]


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy of the project with one more cell: a copy of the carry's folder under a new name and one Makefile line."""
    root = tmp_path_factory.mktemp("project")
    for name in tracked_files():
        if (ROOT / name).is_file():
            (root / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, root / name)

    # the new cell's folder, its files renamed and nothing in them edited
    folder = root / "cells" / NEW
    shutil.copytree(root / "cells" / SOURCE, folder)
    for path in folder.iterdir():
        if path.name.startswith(SOURCE):
            path.rename(folder / path.name.replace(SOURCE, NEW, 1))

    # one Makefile line after the last cell
    lines = (root / "Makefile").read_text().splitlines(keepends=True)
    last = max(index for index, line in enumerate(lines) if line.startswith("CELLS += "))
    lines.insert(last + 1, f"CELLS += {NEW}\n")
    (root / "Makefile").write_text("".join(lines))
    return root


def run(project, *argv):
    env = {**os.environ, "PYTHONPATH": str(project)}
    done = subprocess.run([sys.executable, "-m", *argv], cwd=project, env=env, capture_output=True, text=True,
                          timeout=TOOL_SECONDS)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_the_copy_differs_from_the_project_by_one_folder_and_one_line(project):
    makefile = (project / "Makefile").read_text().splitlines()
    assert [line for line in makefile if line not in (ROOT / "Makefile").read_text().splitlines()] == [f"CELLS += {NEW}"]
    assert sorted(path.name for path in (project / "cells").iterdir()) == sorted(
        [path.name for path in (ROOT / "cells").iterdir()] + [NEW])


def test_schematic_writer_lists_the_new_cell(project, tmp_path):
    assert f"{NEW} 12 devices" in run(project, "isofeed.views.schematic", "--list").splitlines()
    out = tmp_path / f"{NEW}.spice"
    run(project, "isofeed.views.schematic", NEW, "--out", str(out))
    assert f".subckt {NEW} A B CI CON CLK NCLK VREF VDD VSS" in out.read_text().splitlines()


def test_characteriser_lists_the_new_cells_arcs(project):
    lines = run(project, "isofeed.timing.characterise", "--arcs").splitlines()
    source = sorted(line.split(" ", 1)[1] for line in lines if line.split()[0] == SOURCE)
    new = sorted(line.split(" ", 1)[1] for line in lines if line.split()[0] == NEW)
    assert new and new == source


def test_signoff_generator_lists_the_new_cell(project):
    run(project, "isofeed.views.signoff")
    for name in ("cells_vref0.toml", "cells_vrefhalf.toml"):
        config = tomllib.loads((project / "signoff" / name).read_text())
        assert config["library"]["cells"][-1] == NEW
        entries = {entry["name"]: entry for entry in config["cell"]}
        assert entries[NEW]["ports"] == entries[SOURCE]["ports"]
        assert f"{NEW}_reset" in [bench["name"] for bench in config["bench"]]
        assert f"{NEW}_reset_level" in [spec["name"] for spec in config["spec"]]


def test_readme_writer_lists_the_new_cell(project):
    # the new cell takes the carry's groups in the libraries, as make lib would write them
    for name in ("isofeed_tt_vref0.lib", "isofeed_ss_vref0.lib"):
        path = project / "lib" / name
        text = path.read_text()
        start = text.index(f"  cell ({SOURCE}) {{\n")
        end = text.index("\n  cell (", start) + 1
        path.write_text(text[:end] + text[start:end].replace(f"cell ({SOURCE})", f"cell ({NEW})", 1) + text[end:])

    run(project, "isofeed.reports.readme")
    lines = (project / "README.md").read_text().splitlines()
    rows = [line for line in lines if line.startswith(f"| `{NEW}` |")]
    carry = [line for line in lines if line.startswith(f"| `{SOURCE}` |")]
    assert len(rows) == 2
    assert rows[0].split(" | ")[1:5] == ["`CON = !MAJ(A, B, CI)` in evaluation", "13", "6.24 um", "23.59 um2"]
    assert rows[1].split(" | ")[1:] == carry[1].split(" | ")[1:]
