import pytest

from isofeed.loop import choose, points, report


def row(name, delay, energy, area=400.0, **changes):
    values = dict(carry_block=0.8, carry_load=0.6, sum_block=0.6, sum_load=0.4, reset_n=1.0, reset_p=1.0, footer=2.0)
    values.update(changes)
    return {"point": name, **values, "pitch_sites": 28, "area_um2": area, "low_v": 0.29, "reset_mv": 12.5, "delay_ps_ss": delay,
            "energy_fj_ss": energy, "delay_ps_tt": delay * 0.6, "energy_fj_tt": energy * 1.2}


@pytest.mark.parametrize("order", [1, -1])
def test_chosen_keeps_half_the_reset_row_in_hand(order):
    rows = [dict(row("close", 500, 900), reset_mv=15.001), dict(row("margin", 600, 800), reset_mv=15.0)][::order]
    assert report.chosen(rows, 30)["point"] == "margin"
    with pytest.raises(report.ReportError, match="within 15 mV"):
        report.chosen([rows[0] if rows[0]["point"] == "close" else rows[1]], 30)


def test_chosen_reads_the_reset_row_of_the_specification():
    assert report.chosen([dict(row("only", 500, 900), reset_mv=14.9)])["point"] == "only"
    with pytest.raises(report.ReportError):
        report.chosen([dict(row("only", 500, 900), reset_mv=15.1)])


@pytest.mark.parametrize("order", [1, -1])
def test_chosen_is_the_least_energy_delay_product(order):
    rows = [row("fast", 500, 1000), row("frugal", 800, 700), row("middle", 600, 800)][::order]
    assert report.chosen(rows)["point"] == "middle"


def test_table_reads_back_with_one_chosen_row(tmp_path):
    rows = [row("0002", 800, 700), row("0001", 500, 1000)]
    path = tmp_path / "pareto.csv"
    path.write_text(report.table(rows, "loop-test, 2 points, 10 CPU-s"))
    assert path.read_text().startswith("# written by python3 -m isofeed.loop.sweep")
    found = report.read(path)
    assert [r["point"] for r in found] == ["0001", "0002"]
    assert [r["chosen"] for r in found] == ["yes", ""]
    assert {r["run"] for r in found} == {"loop-test, 2 points, 10 CPU-s"}


@pytest.mark.parametrize("old, new, message", [
    ("delay_ps_ss", "delay_ss", "the columns are"),
    (",yes,", ",,", "0 rows are marked chosen"),
    (",0.29,", ",nan,", "not a positive number"),
    (",0.29,", ",low,", "not a number"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    path = tmp_path / "pareto.csv"
    text = report.table([row("0001", 500, 1000), row("0002", 800, 700)], "run")
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(report.ReportError, match=message):
        report.read(path)


def test_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no Pareto table"):
        report.read(tmp_path / "none.csv")
    path = tmp_path / "empty.csv"
    path.write_text(",".join(report.COLUMNS) + "\n")
    with pytest.raises(report.ReportError, match="no rows"):
        report.read(path)
    with pytest.raises(report.ReportError):
        report.chosen([])


def test_plot_marks_every_point_and_the_chosen_one():
    rows = [row("0001", 500, 1000, 380), row("0002", 800, 700, 420), row("0003", 600, 800, 400)]
    svg = report.plot(rows, "run")
    assert svg.count("<circle") == 3
    assert svg.count("#c0392b") == 2
    assert 'stroke="#c0392b"><title>point 0003' in svg


def test_ticks_cover_the_range():
    assert report.ticks(480, 820) == [500, 600, 700, 800]


def test_choose_check_names_each_difference(tmp_path):
    chosen_row = row("0001", 500, 1000)
    for name, text in report.sizes_files(chosen_row).items():
        (tmp_path / "cells" / name).mkdir(parents=True)
        (tmp_path / "cells" / name / "sizes.toml").write_text(text)
    assert choose.differences(chosen_row, tmp_path) == []
    moved = row("0001", 500, 1000, carry_block=1.2)
    found = choose.differences(moved, tmp_path)
    assert found and all(line.startswith("ftl_hs_carry:") for line in found)
    assert any("nmos.block is 0.8 um, and the chosen point gives 1.2 um" in line for line in found)


def test_sizes_files_are_the_points_sizes():
    files = report.sizes_files(row("0001", 500, 1000))
    assert set(files) == set(points.SLICES)
    assert "block = 0.800" in files["ftl_hs_carry"]


def test_reproduced_scores_agree_within_one_percent():
    committed = row("0107", 2000.0, 900.0)
    again = dict(row("0001", 2019.9, 900.0), delay_ps_tt=committed["delay_ps_tt"])
    assert choose.reproduced(committed, [again]) == []
    late = dict(row("0001", 2020.1, 900.0), delay_ps_tt=committed["delay_ps_tt"])
    assert choose.reproduced(committed, [late]) == ["delay_ps_ss is 2020.1 in the other run and 2000 in the table"]


def test_reproduced_needs_the_same_point_in_the_other_run():
    committed = row("0107", 2000.0, 900.0)
    other = row("0002", 2000.0, 900.0, carry_load=0.45)
    assert "kept no point with the sizes of point 0107" in choose.reproduced(committed, [other])[0]
