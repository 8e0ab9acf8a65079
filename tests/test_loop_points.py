import pytest

from isofeed.layout import sizes as sizes_file
from isofeed.layout import template
from isofeed.loop import pareto, points
from isofeed import cell as cells
from isofeed.views import circuits


def point(**changes):
    base = dict(carry_block=0.8, carry_load=0.6, sum_block=0.6, sum_load=0.4, reset_n=1.0, reset_p=1.0, footer=2.0)
    return points.Point(**{**base, **changes})


# points and sizes

def test_sizes_follow_the_ratios():
    tables = points.sizes(point(carry_block=1.2, carry_load=0.5, reset_n=0.6, reset_p=1.0, footer=3.0))
    carry = tables["ftl_hs_carry"]
    assert carry["nmos"] == {"block": 1.2, "footer": 3.6, "reset": 0.6}
    assert carry["pmos"] == {"load": 0.6, "reset": 1.0}
    assert tables["ftl_hs_sum_even"]["nmos"]["reset"] == 0.6 and tables["ftl_hs_sum_even"]["pmos"]["reset"] == 1.0
    assert tables["ftl_hs_sum_even"] == tables["ftl_hs_sum_odd"]
    assert tables["ftl_hs_sum_even"]["nmos"]["output"] == points.SUM_OUTPUT["nmos.output"]


def test_sizes_are_on_the_grid_and_at_least_the_least_width():
    tables = points.sizes(point(carry_block=0.613, carry_load=0.1, sum_block=0.4, sum_load=0.25))
    assert tables["ftl_hs_carry"]["nmos"]["block"] == 0.615
    assert tables["ftl_hs_carry"]["pmos"]["load"] == template.MIN_WIDTH
    assert tables["ftl_hs_sum_even"]["pmos"]["load"] == template.MIN_WIDTH


def test_sizes_file_reads_back(tmp_path):
    tables = points.sizes(point())
    for name, table in tables.items():
        path = tmp_path / f"{name}.toml"
        path.write_text(points.toml(table))
        widths = sizes_file.load(path, circuits.build(cells.load(name)).sizes)
        for kind, entries in table.items():
            for size, value in entries.items():
                assert widths[f"{kind}.{size}"] == value


@pytest.mark.parametrize("name, value", [("carry_block", 0), ("footer", -1.0), ("reset_n", float("nan")),
                                         ("sum_load", "0.4"), ("reset_p", True)])
def test_sizes_refuse_a_bad_value(name, value):
    with pytest.raises(points.PointError, match=name):
        points.sizes(point(**{name: value}))


def test_grid_is_every_combination_once():
    found = points.grid()
    expected = 1
    for levels in points.COARSE.values():
        expected *= len(levels)
    assert len(found) == expected == len({p.key for p in found})


def test_order_is_fixed_by_the_seed():
    grid = points.grid()
    assert points.ordered(grid, 7) == points.ordered(list(reversed(grid)), 7)
    assert points.ordered(grid, 7) != points.ordered(grid, 8)


def test_neighbours_are_half_a_coarse_step_in_one_variable():
    near = points.neighbours(point(carry_block=0.65))
    base = point(carry_block=0.65)
    moved = [(name, getattr(p, name)) for p in near for name in points.NAMES if getattr(p, name) != getattr(base, name)]
    assert ("carry_block", 0.575) in moved and ("carry_block", 0.725) in moved
    assert ("sum_load", 0.325) in moved and ("footer", 2.25) in moved
    assert all(sum(getattr(p, name) != getattr(base, name) for name in points.NAMES) == 1 for p in near)


def test_neighbours_stop_at_the_ends_of_the_grid():
    near = points.neighbours(point(carry_block=0.8))
    assert {p.carry_block for p in near} == {0.8, 0.725}


def test_refine_leaves_out_tried_points():
    front = [point()]
    tried = [point(), *points.neighbours(point())[:3]]
    fresh = points.refine(front, tried, 1)
    assert {p.key for p in fresh} == {p.key for p in points.neighbours(point())[3:]}


# Pareto front

def entry(name, delay, energy, area):
    return {"name": name, "delay_ps": delay, "energy_fj": energy, "area_um2": area}


@pytest.mark.parametrize("order", [1, -1])
def test_a_point_better_in_every_score_drops_the_other(order):
    better, worse = entry("better", 500, 900, 400), entry("worse", 600, 1000, 410)
    kept = pareto.front([better, worse][::order])
    assert [e["name"] for e in kept] == ["better"]


@pytest.mark.parametrize("order", [1, -1])
def test_equal_in_two_scores_and_better_in_one_dominates(order):
    better, worse = entry("better", 500, 900, 400), entry("worse", 500, 900, 401)
    assert [e["name"] for e in pareto.front([better, worse][::order])] == ["better"]


@pytest.mark.parametrize("order", [1, -1])
def test_a_trade_keeps_both(order):
    fast, frugal = entry("fast", 500, 1200, 400), entry("frugal", 700, 900, 400)
    assert {e["name"] for e in pareto.front([fast, frugal][::order])} == {"fast", "frugal"}


def test_equal_points_are_both_kept():
    assert len(pareto.front([entry("a", 500, 900, 400), entry("b", 500, 900, 400)])) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_margin_keeps_points_near_the_front(order):
    best, near, far = entry("best", 500, 900, 400), entry("near", 520, 930, 410), entry("far", 560, 1000, 450)
    kept = pareto.front([best, near, far][::order], margin=0.05)
    assert {e["name"] for e in kept} == {"best", "near"}
    assert {e["name"] for e in pareto.front([best, near, far][::order])} == {"best"}


@pytest.mark.parametrize("bad", [{"delay_ps": 1, "energy_fj": 2}, {"delay_ps": 0, "energy_fj": 2, "area_um2": 3},
                                 {"delay_ps": float("nan"), "energy_fj": 2, "area_um2": 3},
                                 {"delay_ps": "1", "energy_fj": 2, "area_um2": 3}, None])
def test_front_refuses_a_garbled_entry(bad):
    with pytest.raises(pareto.ParetoError):
        pareto.front([entry("good", 1, 2, 3), bad])


def test_points_that_draw_the_same_widths_are_screened_once():
    # a 0.4 um sum block with a load ratio of 0.25 or 0.325 draws the least width either way
    first, same, other = point(sum_block=0.4, sum_load=0.25), point(sum_block=0.4, sum_load=0.325), point(sum_block=0.6)
    assert points.drawn(first) == points.drawn(same) != points.drawn(other)
    assert points.distinct([first, same, other]) == [first, other]
    assert points.distinct([same, first, other]) == [same, other]
    assert points.distinct([first, other], tried=[same]) == [other]


@pytest.mark.parametrize("order", [1, -1])
def test_margin_counts_a_tie_in_area_as_no_gain(order):
    # equal areas: a point 10% slower and no better elsewhere is dropped, one 3% slower is kept
    best, close, slow = entry("best", 500, 900, 400), entry("close", 515, 900, 400), entry("slow", 550, 900, 400)
    kept = pareto.front([best, close, slow][::order], margin=0.05)
    assert {e["name"] for e in kept} == {"best", "close"}
