import shutil
from pathlib import Path

import pytest

from isofeed import cell as cells
from isofeed.layout import generate, sizes, tiler
from isofeed.loop import points, provenance, report, run
from isofeed.views import circuits, schematic

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def screened(tmp_path_factory):
    """The chosen point of the Pareto table, screened in a folder of its own."""
    rows = report.read(ROOT / "doc" / "pareto_hs.csv")
    point = report.point_of(next(row for row in rows if row["chosen"] == "yes"))
    folder = tmp_path_factory.mktemp("point")
    record = run.screen(point, folder)
    return record, folder


def test_screen_scores_only_extracted_netlists(screened):
    record, folder = screened
    assert record["status"] == "screened", f"{record.get('stage')}: {record.get('reason')}"
    for name in ("ftl_hs_carry", "ftl_hs_rca4"):
        netlist = folder / "build" / "extracted" / f"{name}.spice"
        found = provenance.check(netlist, folder / "cells" / name / f"{name}.spice", name)
        assert found["capacitors"] > 0 and found["transistors"] > 0
    assert record["delay_ps_screen"] > 0 and record["energy_fj_screen"] > 0


def test_the_schematic_is_refused(screened, tmp_path):
    _, folder = screened
    copy = tmp_path / "point"
    shutil.copytree(folder, copy)
    name = "ftl_hs_rca4"
    shutil.copy(copy / "cells" / name / f"{name}.spice", copy / "build" / "extracted" / f"{name}.spice")
    with pytest.raises(run.PointFailed, match="no parasitic capacitors"):
        run.scored_netlist(copy, name)


def test_a_netlist_of_other_sizes_is_refused(screened, tmp_path):
    _, folder = screened
    copy = tmp_path / "point"
    shutil.copytree(folder, copy)
    # the point's schematic of the carry now gives a block 2% narrower than the netlist that was extracted
    name = "ftl_hs_carry"
    circuit = circuits.build(cells.load(name))
    widths = sizes.load(copy / "cells" / name / "sizes.toml", circuit.sizes)
    widths["nmos.block"] = round(widths["nmos.block"] * 0.98, 3)
    (copy / "cells" / name / f"{name}.spice").write_text(schematic.write(circuit, widths))
    with pytest.raises(run.PointFailed, match="where the point's sizes give"):
        run.scored_netlist(copy, name)


def test_a_failed_extraction_leaves_no_netlist(screened, tmp_path):
    _, folder = screened
    copy = tmp_path / "point"
    shutil.copytree(folder, copy)
    name = "ftl_hs_rca4"
    netlist = copy / "build" / "extracted" / f"{name}.spice"
    assert netlist.is_file()
    (copy / "cells" / name / f"{name}.gds").write_bytes(b"not a layout")
    with pytest.raises(run.PointFailed, match="signoff extract ftl_hs_rca4 ended with exit"):
        run.extract(copy, name)
    assert not netlist.exists()
    with pytest.raises(run.PointFailed, match="no file"):
        run.scored_netlist(copy, name)


def test_a_point_over_the_pitch_limit_fails_before_extraction(tmp_path):
    wide = points.Point(carry_block=2.4, carry_load=0.8, sum_block=1.6, sum_load=0.4, reset_n=1.0, reset_p=1.0,
                        footer=3.0)
    record = run.screen(wide, tmp_path)
    assert record["status"] == "failed"
    assert record["stage"] == "pitch"
    assert not (tmp_path / "build" / "extracted").exists()



# limits of the screens

@pytest.mark.parametrize("sites, passes", [(32, True), (33, False)])
def test_pitch_just_past_the_limit_fails(sites, passes):
    if passes:
        run.judge_pitch(sites)
    else:
        with pytest.raises(run.PointFailed, match="33 sites, over the HS limit of 32"):
            run.judge_pitch(sites)


@pytest.mark.parametrize("low, passes", [(0.35, True), (0.3501, False)])
def test_low_level_just_past_the_stated_level_fails(low, passes):
    found = {"low_v": low, "limit_v": 0.35, "case": "a_ci"}
    if passes:
        run.judge_low_level(found)
    else:
        with pytest.raises(run.PointFailed, match="over its stated 0.35 V"):
            run.judge_low_level(found)


@pytest.mark.parametrize("error_mv, passes", [(30.0, True), (30.001, False)])
def test_reset_level_just_past_the_row_fails(error_mv, passes):
    if passes:
        run.judge_reset_level(error_mv, "ftl_hs_sum_odd", 30)
    else:
        with pytest.raises(run.PointFailed, match="ftl_hs_sum_odd ends reset 30.00 mV .* over the 30 mV"):
            run.judge_reset_level(error_mv, "ftl_hs_sum_odd", 30)


def test_tall_reset_pmos_beside_a_short_load_matches_its_schematic(tmp_path):
    # A reset PMOS finger over 0.97 um moves the CLK pad beside the strip, where the short load's gate
    # line once ended below the bar that joins it to that pad.
    name = "ftl_hs_carry"
    folder = tmp_path / "cells" / name
    folder.mkdir(parents=True)
    (folder / "sizes.toml").write_text("[nmos]\nblock = 0.650\nfooter = 1.625\nreset = 0.650\n\n"
                                       "[pmos]\nload = 0.295\nreset = 0.975\n")
    circuit = circuits.build(cells.load(name))
    widths = sizes.load(folder / "sizes.toml", circuit.sizes)
    (folder / f"{name}.spice").write_text(schematic.write(circuit, widths))
    generate.build(name, tiler.generator(name), out=tmp_path / "cells", sizes_file=folder / "sizes.toml")
    run.write_config(tmp_path, [name])
    netlist = run.extract(tmp_path, name)
    provenance.check(netlist, folder / f"{name}.spice", name)
