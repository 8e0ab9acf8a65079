import importlib.util
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from isofeed import cell as cells
from isofeed.layout import generate, magic, sizes, template
from isofeed.layout.slice import PMOS_TOP
from isofeed.views import circuits

ROOT = Path(__file__).resolve().parents[1]
SIZES_CASES = Path(__file__).parent / "cases" / "sizes"
CARRY = "ftl_hs_carry"
CARRY_SIZES = ROOT / "cells" / CARRY / "sizes.toml"


def carry_module():
    spec = importlib.util.spec_from_file_location(CARRY, ROOT / "cells" / CARRY / f"{CARRY}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def carry_draw():
    return carry_module().draw


def script(name, *shapes, extra=()):
    tcl = magic.Tcl(name, 0.96)
    for layer, *box in shapes:
        tcl.paint(layer, *box)
    tcl.lines += extra
    return tcl.finish(name, name)


def without(text, *starts):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(starts))


# coordinates

def test_um_on_the_grid():
    assert magic.um(0.005) == "0.005um"
    assert magic.um(-0.07) == "-0.070um"
    assert magic.um(3.78) == "3.780um"


@pytest.mark.parametrize("value", [0.0025, 0.123, -0.001, 1.2349])
def test_um_off_the_grid_fails(value):
    with pytest.raises(magic.MagicError, match="off the 0.005 um grid"):
        magic.um(value)


def test_empty_box_fails():
    with pytest.raises(magic.MagicError, match="empty box"):
        magic.Tcl("empty", 0.96).paint("metal1", 0.5, 1.0, 0.5, 1.5)


# batch runs

@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("good")
    findings = magic.run(script("good", ("metal1", 0.1, 1.0, 0.5, 1.5)), folder, "good")
    return findings, folder


def test_good_script(good_run):
    findings, folder = good_run
    assert findings == []
    for suffix in (".mag", ".gds", ".magic.log"):
        assert (folder / f"good{suffix}").stat().st_size > 0


def test_spacing_error_is_found(tmp_path):
    text = script("spacing", ("metal1", 0.1, 1.0, 0.3, 1.5), ("metal1", 0.4, 1.0, 0.6, 1.5))
    findings = magic.run(text, tmp_path, "spacing")
    assert findings
    assert all("M1.b" in finding for finding in findings)


def test_unknown_layer_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="nolayer"):
        magic.run(script("layer", ("nolayer", 0.1, 1.0, 0.5, 1.5)), tmp_path, "layer")


def test_unknown_command_fails(tmp_path):
    text = script("command", ("metal1", 0.1, 1.0, 0.5, 1.5), extra=["nosuchcommand 1 2"])
    with pytest.raises(magic.MagicError, match="invalid command name"):
        magic.run(text, tmp_path, "command")


def test_script_that_never_saves_fails(tmp_path):
    text = without(script("unsaved", ("metal1", 0.1, 1.0, 0.5, 1.5)), "save ", "gds write ")
    with pytest.raises(magic.MagicError, match="wrote no unsaved.mag"):
        magic.run(text, tmp_path, "unsaved")


def test_script_that_never_saves_fails_over_earlier_outputs(good_run, tmp_path):
    for suffix in (".mag", ".gds"):
        shutil.copy(good_run[1] / f"good{suffix}", tmp_path / f"unsaved{suffix}")
    text = without(script("unsaved", ("metal1", 0.1, 1.0, 0.5, 1.5)), "save ", "gds write ")
    with pytest.raises(magic.MagicError):
        magic.run(text, tmp_path, "unsaved")


def test_script_that_stops_early_fails(tmp_path):
    text = script("early", ("metal1", 0.1, 1.0, 0.5, 1.5)).replace("drc on\n", "quit -noprompt\ndrc on\n")
    with pytest.raises(magic.MagicError, match="stopped before writing"):
        magic.run(text, tmp_path, "early")


# environment

def test_pdk_root_unset_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT is not set"):
        magic.run(script("good"), tmp_path, "good")


def test_pdk_root_without_rc_file_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(magic.MagicError, match="no Magic rc file"):
        magic.run(script("good"), tmp_path / "run", "good")


def test_magic_not_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="magic is not on PATH"):
        magic.run(script("good"), tmp_path / "run", "good")


def test_time_out_fails(tmp_path, monkeypatch):
    def slow(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])

    monkeypatch.setattr(magic.subprocess, "run", slow)
    with pytest.raises(magic.MagicError, match="did not finish"):
        magic.run(script("good"), tmp_path, "good")


# Magic's output, from a stand-in on PATH

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    def install(body):
        folder = tmp_path / "bin"
        folder.mkdir()
        program = folder / "magic"
        program.write_text("#!/bin/sh\n" + body)
        program.chmod(0o755)
        monkeypatch.setenv("PATH", str(folder))
        return tmp_path / "run"

    return install


OUTPUTS = "echo x > fake.mag\necho x > fake.gds\n"


def test_failing_exit_status_fails(stand_in):
    folder = stand_in(OUTPUTS + "echo isofeed-drc-count 0\necho isofeed-done\nexit 3\n")
    with pytest.raises(magic.MagicError, match="exit 3"):
        magic.run(script("fake"), folder, "fake")


def test_missing_drc_count_fails(stand_in):
    folder = stand_in(OUTPUTS + "echo isofeed-done\n")
    with pytest.raises(magic.MagicError, match="no DRC count"):
        magic.run(script("fake"), folder, "fake")


def test_empty_output_fails(stand_in):
    folder = stand_in("echo x > fake.mag\n: > fake.gds\necho isofeed-drc-count 0\necho isofeed-done\n")
    with pytest.raises(magic.MagicError, match="wrote no fake.gds"):
        magic.run(script("fake"), folder, "fake")


def test_stand_in_findings_are_returned(stand_in):
    folder = stand_in(OUTPUTS + "echo isofeed-drc-count 1\necho 'isofeed-drc: Metal1 width < 0.16 (M1.a) at 0 0 1 1'\n"
                                "echo isofeed-done\n")
    assert magic.run(script("fake"), folder, "fake") == ["Metal1 width < 0.16 (M1.a) at 0 0 1 1"]


def test_drc_count_without_findings_fails(stand_in):
    folder = stand_in(OUTPUTS + "echo isofeed-drc-count 2\necho isofeed-done\n")
    with pytest.raises(magic.MagicError):
        magic.run(script("fake"), folder, "fake")


# carry build

@pytest.fixture(scope="module")
def carry_build(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    drawing = generate.build(CARRY, carry_draw(), out=out, sizes_file=CARRY_SIZES)
    return drawing, out / CARRY


def test_carry_build_writes_mag_and_gds(carry_build):
    drawing, folder = carry_build
    assert drawing.width == pytest.approx(drawing.sites * template.SITE_WIDTH)
    for suffix in (".mag", ".gds"):
        assert (folder / f"{CARRY}{suffix}").stat().st_size > 0


def test_carry_gds_has_the_psd_bands(carry_build):
    drawing, folder = carry_build
    layout = db.Layout()
    layout.read(str(folder / f"{CARRY}.gds"))
    cell = layout.cell(CARRY)
    assert cell is not None
    psd = db.Region(cell.begin_shapes_rec(layout.layer(14, 0)))
    psd.merge()
    boxes = sorted((box.left, box.bottom, box.right, box.top)
                   for box in (polygon.bbox() for polygon in psd.each()))
    assert all(polygon.is_box() for polygon in psd.each())
    x0, x1 = -template.PSD_OVERHANG, drawing.width + template.PSD_OVERHANG
    expected = sorted((round(x0 / layout.dbu), round(low / layout.dbu), round(x1 / layout.dbu), round(high / layout.dbu))
                      for low, high in template.PSD_BANDS)
    assert boxes == expected


@pytest.mark.parametrize("sizes_file, error, message", [
    (SIZES_CASES / "absent.toml", sizes.SizesError, "no sizes file"),
    (SIZES_CASES / "not_toml.toml", sizes.SizesError, "not TOML"),
])
def test_carry_build_fails_on_a_bad_sizes_file(sizes_file, error, message, tmp_path):
    with pytest.raises(error, match=message):
        generate.build(CARRY, carry_draw(), out=tmp_path, sizes_file=sizes_file)
    assert not (tmp_path / CARRY).exists()


def carry_widths():
    return sizes.load(CARRY_SIZES, circuits.build(cells.load(CARRY)).sizes)


@pytest.mark.parametrize("key, limit, fingers", [
    ("nmos.block", template.CHANNEL_FINGER, 2),
    ("nmos.reset", template.NMOS_FINGER, 2),
    ("nmos.footer", 2 * template.NMOS_FINGER, 3),
    ("pmos.load", template.PMOS_FINGER, 2),
    ("pmos.reset", template.PMOS_FINGER, 2),
])
def test_carry_draws_a_device_just_over_its_finger_limit_as_fingers_on_more_sites(key, limit, fingers, tmp_path, write_sizes):
    width = round(limit + 0.005, 3)
    assert sizes.fingers(width, key)[0] == fingers
    path = write_sizes({**carry_widths(), key: width})
    drawing = generate.build(CARRY, carry_draw(), out=tmp_path, sizes_file=path)
    assert drawing.sites > carry_module().SITES
    assert (tmp_path / CARRY / f"{CARRY}.gds").stat().st_size > 0


def test_carry_builds_at_one_finger(tmp_path, write_sizes):
    path = write_sizes({"nmos.block": template.NMOS_FINGER, "nmos.footer": 2 * template.NMOS_FINGER,
                        "nmos.reset": template.NMOS_FINGER, "pmos.load": template.PMOS_FINGER,
                        "pmos.reset": template.PMOS_FINGER})
    generate.build(CARRY, carry_draw(), out=tmp_path, sizes_file=path)


def test_carry_builds_at_one_full_nmos_finger_and_the_tallest_pmos_finger(tmp_path, write_sizes):
    tallest = round(PMOS_TOP - template.PMOS_ACTIVE[0], 3)
    path = write_sizes({"nmos.block": template.CHANNEL_FINGER, "nmos.footer": 2 * template.NMOS_FINGER,
                        "nmos.reset": template.NMOS_FINGER, "pmos.load": tallest, "pmos.reset": tallest})
    drawing = generate.build(CARRY, carry_draw(), out=tmp_path, sizes_file=path)
    assert drawing.width == pytest.approx(drawing.sites * template.SITE_WIDTH)


# generate.main

@pytest.mark.parametrize("case, message", [
    (None, "no sizes file"),
    ("not_toml.toml", "not TOML"),
    ("unknown_size", "unknown sizes"),
])
def test_main_fails_with_a_message(case, message, tmp_path, monkeypatch, capsys, write_sizes):
    folder = tmp_path / "cells" / CARRY
    folder.mkdir(parents=True)
    if case == "unknown_size":
        shutil.copy(write_sizes({**carry_widths(), "pmos.keeper": 0.5}), folder / "sizes.toml")
    elif case:
        shutil.copy(SIZES_CASES / case, folder / "sizes.toml")
    monkeypatch.chdir(tmp_path)
    assert generate.main(CARRY, carry_draw()) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"{CARRY}: ")
    assert message in error


def test_main_reports_sites_and_width(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "cells" / CARRY
    folder.mkdir(parents=True)
    shutil.copy(CARRY_SIZES, folder / "sizes.toml")
    monkeypatch.chdir(tmp_path)
    assert generate.main(CARRY, carry_draw()) == 0
    assert "sites" in capsys.readouterr().out
    assert (tmp_path / "build" / "cells" / CARRY / f"{CARRY}.gds").is_file()
