import math

import numpy as np
import pytest

from isofeed.timing import measure
from isofeed.timing.measure import MeasureError

PS = 1e-12
VDD = 1.2
SLOW_VDD = 1.08


def grid(stop_ps, step_ps=1.0):
    return np.arange(0.0, stop_ps + step_ps / 2, step_ps) * PS


def pwl(time, corners):
    """Volts at each time on the polyline through (ps, volts) corners, flat past both ends."""
    times, volts = zip(*corners)
    return np.interp(time, np.array(times) * PS, volts)


def exponential(time, start_ps, tau_ps, begin, end):
    elapsed = np.clip(time / PS - start_ps, 0.0, None)
    return end + (begin - end) * np.exp(-elapsed / tau_ps)


def ramp(time, edge, start_ps, stop_ps, low=0.0, high=VDD):
    begin, end = (low, high) if edge == "rise" else (high, low)
    return pwl(time, [(start_ps, begin), (stop_ps, end)])


def ps(seconds):
    return seconds / PS


# crossings

def test_crossing_is_interpolated_between_samples():
    # 0.4 V at 10 ps to 1.2 V at 20 ps reaches 0.6 V a quarter of the way: 12.5 ps
    found = measure.crossings(np.array([0.0, 10.0, 20.0]) * PS, [0.0, 0.4, 1.2], 0.6, "rise")
    assert ps(found) == pytest.approx([12.5])


@pytest.mark.parametrize("volts", [[0.0, 0.6, 1.2], [0.0, 0.6, 0.6, 1.2], [0.0, 0.6, 0.6, 0.6, 1.2]])
def test_sample_on_level_counts_once(volts):
    time = np.arange(len(volts)) * PS
    assert ps(measure.crossings(time, volts, 0.6, "rise")) == pytest.approx([1.0])
    assert len(measure.crossings(time, volts, 0.6, "fall")) == 0


@pytest.mark.parametrize("volts", [[0.0, 0.6, 0.0], [1.2, 0.6, 0.6, 1.2], [0.6, 1.2, 1.2], [0.0, 0.3, 0.6]])
def test_touching_starting_or_ending_on_level_is_no_crossing(volts):
    time = np.arange(len(volts)) * PS
    for edge in ("rise", "fall"):
        assert len(measure.crossings(time, volts, 0.6, edge)) == 0


def test_crossings_keep_only_the_asked_direction():
    # two rising edges at 10-20 ps and 40-50 ps, one fall at 25-35 ps, all through 0.6 V at their middles
    time = grid(60)
    volts = pwl(time, [(10, 0.0), (20, VDD), (25, VDD), (35, 0.0), (40, 0.0), (50, VDD)])
    assert ps(measure.crossings(time, volts, 0.6, "rise")) == pytest.approx([15.0, 45.0])
    assert ps(measure.crossings(time, volts, 0.6, "fall")) == pytest.approx([30.0])


# input time

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_time_is_the_middle_of_a_ramp(edge):
    # a ramp from 20 ps to 60 ps is at 50% at 40 ps
    time = grid(100)
    assert ps(measure.input_time(time, ramp(time, edge, 20, 60), 0.0, VDD, edge)) == pytest.approx(40.0)


@pytest.mark.parametrize("volts", [
    [0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, VDD, 0.0, VDD, VDD],
    [VDD, VDD, 0.0, 0.0, 0.0],
])
def test_input_time_needs_exactly_one_crossing(volts):
    with pytest.raises(MeasureError, match="not once"):
        measure.input_time(np.arange(5) * PS, volts, 0.0, VDD, "rise")


# settle time

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_linear_ramp_settles_at_the_band_edge(edge):
    # 0 to 1.2 V over 50-150 ps enters 1.08 V (90%) at 50 + 90 = 140 ps,
    # and the mirror fall enters 0.12 V (10%) at the same time
    time = grid(200)
    assert ps(measure.settle_time(time, ramp(time, edge, 50, 150), 0.0, VDD, edge)) == pytest.approx(140.0)


@pytest.mark.parametrize("edge, low, high", [("rise", 0.0, VDD), ("fall", 0.0, VDD), ("fall", 0.3, VDD)])
def test_exponential_edge_settles_after_tau_ln10(edge, low, high):
    # final + (begin - final) exp(-t / tau) is within 10% of the swing once exp(-t / tau) = 0.1,
    # t = tau ln 10 = 20 ps x 2.302585 = 46.0517 ps after its start at 100 ps
    time = grid(600, 0.05)
    begin, final = (low, high) if edge == "rise" else (high, low)
    volts = exponential(time, 100, 20, begin, final)
    assert ps(measure.settle_time(time, volts, low, high, edge)) == pytest.approx(146.0517, abs=0.01)


def test_wider_band_is_entered_earlier():
    # 20% of 1.2 V is 0.24 V, so the 50-150 ps ramp of test_linear_ramp enters 0.96 V at 50 + 80 = 130 ps
    time = grid(200)
    volts = ramp(time, "rise", 50, 150)
    assert ps(measure.settle_time(time, volts, 0.0, VDD, "rise", band=0.2)) == pytest.approx(130.0)


def test_waiting_node_settles_on_its_late_transition():
    # rises to 0.62 V by 50 ps, waits there until 400 ps, then resolves to 1.08 V by 450 ps;
    # VDD/2 = 0.54 V is crossed at 50 x 0.54 / 0.62 = 43.548 ps, during pre-evaluation,
    # while 90% = 0.972 V is entered at 400 + 50 x (0.972 - 0.62) / (1.08 - 0.62) = 438.261 ps
    time = grid(600)
    volts = pwl(time, [(0, 0.0), (50, 0.62), (400, 0.62), (450, SLOW_VDD)])
    half = measure.crossings(time, volts, SLOW_VDD / 2, "rise")
    assert ps(half) == pytest.approx([43.548], abs=1e-3)
    settled = measure.settle_time(time, volts, 0.0, SLOW_VDD, "rise")
    assert ps(settled) == pytest.approx(438.261, abs=1e-3)
    assert settled - half[0] > 390 * PS


@pytest.mark.parametrize("edge, share, passes", [
    ("rise", 0.899, False),
    ("rise", 0.901, True),
    ("fall", 0.101, False),
    ("fall", 0.099, True),
    ("rise", 1.101, False),
    ("rise", 1.099, True),
    ("fall", -0.101, False),
    ("fall", -0.099, True),
])
def test_final_level_just_outside_or_inside_the_band(edge, share, passes):
    # the band is 0.108 V wide at 1.08 V; 0.899 x 1.08 = 0.97092 V is under 0.972 V, 0.901 x 1.08 = 0.97308 V is over it,
    # and the same 1 mV margins apply below 0.108 V, above 1.188 V and below -0.108 V
    time = grid(200)
    start = 0.0 if edge == "rise" else SLOW_VDD
    volts = pwl(time, [(0, start), (100, share * SLOW_VDD)])
    if passes:
        assert measure.settle_time(time, volts, 0.0, SLOW_VDD, edge) < 100 * PS
    else:
        with pytest.raises(MeasureError, match="outside the band"):
            measure.settle_time(time, volts, 0.0, SLOW_VDD, edge)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_waveform_cut_mid_transition_fails(edge):
    # a 0-100 ps ramp cut at 60 ps ends at 60% of its transition
    time = grid(60)
    with pytest.raises(MeasureError, match="not settled or it was cut off"):
        measure.settle_time(time, ramp(time, edge, 0, 100), 0.0, VDD, edge)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_last_entry_into_the_band_counts(edge):
    # enters at 90 ps, leaves on a dip to 0.9 V (0.3 V for the fall) at 200 ps,
    # and re-enters on the way back at 200 + 50 x 0.18 / 0.3 = 230 ps
    time = grid(300)
    corners = [(0, 0.0), (100, VDD), (150, VDD), (200, 0.9), (250, VDD)]
    if edge == "fall":
        corners = [(t, VDD - v) for t, v in corners]
    volts = pwl(time, corners)
    assert ps(measure.settle_time(time, volts, 0.0, VDD, edge)) == pytest.approx(230.0)


def test_return_from_overshoot_counts():
    # 0 to 1.4 V over 100 ps passes 1.08 V at 77.14 ps and leaves the band at 1.32 V;
    # the return to 1.2 V over 100-150 ps re-enters at 1.32 V, 100 + 50 x 0.08 / 0.2 = 120 ps
    time = grid(200)
    volts = pwl(time, [(0, 0.0), (100, 1.4), (150, VDD)])
    assert ps(measure.settle_time(time, volts, 0.0, VDD, "rise")) == pytest.approx(120.0)


@pytest.mark.parametrize("volts, message", [
    ([0.0, 0.0, 0.0], "never entered it"),
    ([0.0, 0.5, 0.6], "never entered it"),
    ([0.0, VDD, 0.6], "has entered it before"),
    ([VDD, VDD, VDD], "from its first sample"),
])
def test_waveform_that_never_enters_the_band_fails(volts, message):
    with pytest.raises(MeasureError, match=message):
        measure.settle_time(np.arange(3) * PS, volts, 0.0, VDD, "rise")


@pytest.mark.parametrize("band", [0.0, -0.1, 1.0, math.nan, "0.1", None])
def test_band_outside_its_range_fails(band):
    time = grid(200)
    with pytest.raises(MeasureError, match="band"):
        measure.settle_time(time, ramp(time, "rise", 50, 150), 0.0, VDD, "rise", band=band)


# output time

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_output_time_is_the_middle_of_a_ramp(edge):
    # a ramp from 50 ps to 150 ps is at 50% at 100 ps
    time = grid(200)
    assert ps(measure.output_time(time, ramp(time, edge, 50, 150), 0.0, VDD, edge)) == pytest.approx(100.0)


def test_output_time_within_a_stated_swing():
    # a fall from 1.2 V to 0.31 V over 100-200 ps, on the stated swing 0.35 V to 1.15 V, crosses
    # 0.75 V at 100 + 100 x 0.45 / 0.89 = 150.562 ps, and 0.6 V, 50% of 0 to VDD, at 167.416 ps
    time = grid(300)
    volts = pwl(time, [(100, VDD), (200, 0.31)])
    assert ps(measure.output_time(time, volts, 0.35, VDD - 0.05, "fall")) == pytest.approx(150.562, abs=1e-3)
    assert ps(measure.output_time(time, volts, 0.0, VDD, "fall")) == pytest.approx(167.416, abs=1e-3)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_glitch_before_the_edge_is_not_read(edge):
    # a glitch to 0.8 V over 20-40 ps crosses 0.6 V at 35 ps and comes back at 45 ps;
    # the real edge over 100-200 ps crosses 0.6 V at 150 ps
    time = grid(300)
    corners = [(20, 0.0), (40, 0.8), (60, 0.0), (100, 0.0), (200, VDD)]
    if edge == "fall":
        corners = [(t, VDD - v) for t, v in corners]
    volts = pwl(time, corners)
    assert ps(measure.crossings(time, volts, 0.6, edge)) == pytest.approx([35.0, 150.0])
    assert ps(measure.output_time(time, volts, 0.0, VDD, edge)) == pytest.approx(150.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_return_after_a_dip_past_the_edge_is_read(edge):
    # the edge crosses 0.6 V at 50 ps, a dip back to 0.4 V at 200 ps crosses it again at 187.5 ps,
    # and the return crosses it for the last time at 212.5 ps, when the output is past 50% for good
    time = grid(300)
    corners = [(0, 0.0), (100, VDD), (150, VDD), (200, 0.4), (250, VDD)]
    if edge == "fall":
        corners = [(t, VDD - v) for t, v in corners]
    volts = pwl(time, corners)
    assert ps(measure.output_time(time, volts, 0.0, VDD, edge)) == pytest.approx(212.5)


@pytest.mark.parametrize("edge, volts", [
    ("rise", [0.0, 0.3, 0.59, 0.59]),
    ("rise", [VDD, VDD, 0.0, 0.0]),
    ("fall", [VDD, 0.9, 0.61, 0.61]),
    ("fall", [0.0, 0.3, VDD, VDD]),
])
def test_output_that_never_crosses_fails(edge, volts):
    with pytest.raises(MeasureError, match=f"never crosses 0.6 V {measure.EDGES[edge]}"):
        measure.output_time(np.arange(4) * PS, volts, 0.0, VDD, edge)


# stated level

@pytest.mark.parametrize("edge, final, passes", [
    ("fall", 0.349, True),
    ("fall", 0.35, True),
    ("fall", 0.351, False),
    ("rise", 1.151, True),
    ("rise", 1.15, True),
    ("rise", 1.149, False),
])
def test_stated_level_just_passed_or_missed(edge, final, passes):
    # the carry's stated swing at tt is 0.35 V to 1.15 V
    start = VDD if edge == "fall" else 0.3
    volts = [start, start, final]
    if passes:
        assert measure.passes_level(np.arange(3) * PS, volts, 0.35, VDD - 0.05, edge) == final
    else:
        with pytest.raises(MeasureError, match="short of its stated"):
            measure.passes_level(np.arange(3) * PS, volts, 0.35, VDD - 0.05, edge)


# delay

@pytest.mark.parametrize("in_edge", ["rise", "fall"])
@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_delay_is_input_middle_to_output_middle(in_edge, out_edge):
    # the input ramps over 0-40 ps, so it is at 50% at 20 ps; the output starts at 30 ps with
    # tau = 20 ps and is at 50% at 30 + 20 ln 2 = 43.8629 ps; the delay is 23.8629 ps
    time = grid(500, 0.05)
    volts_in = ramp(time, in_edge, 0, 40)
    begin, final = (0.0, VDD) if out_edge == "rise" else (VDD, 0.0)
    volts_out = exponential(time, 30, 20, begin, final)
    value = measure.delay(time, volts_in, volts_out, (0.0, VDD), (0.0, VDD), in_edge, out_edge)
    assert ps(value) == pytest.approx(23.8629, abs=0.01)


def test_delay_to_a_reduced_swing_output():
    # an HS output falling from 1.2 V over 100-150 ps to 0.3 V, with the stated swing 0.35 V to 1.15 V,
    # crosses 0.75 V at 100 + 50 x 0.45 / 0.9 = 125 ps; the input is at 50% at 40 ps, so the delay is 85 ps
    time = grid(300)
    volts_in = ramp(time, "rise", 20, 60)
    volts_out = pwl(time, [(100, VDD), (150, 0.3)])
    value = measure.delay(time, volts_in, volts_out, (0.0, VDD), (0.35, VDD - 0.05), "rise", "fall")
    assert ps(value) == pytest.approx(85.0)


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
@pytest.mark.parametrize("cross_ps, passes", [(110.01, True), (109.99, False)])
def test_negative_delay_is_allowed_once_the_input_has_moved_a_tenth(in_edge, cross_ps, passes):
    # the input ramps over 100 to 200 ps, so it is 10% of the way at 110 ps and at 50% at 150 ps;
    # an output ramp of 40 ps crosses its 50% point 20 ps after it starts
    time = grid(300, 0.01)
    volts_in = ramp(time, in_edge, 100, 200)
    volts_out = ramp(time, "rise", cross_ps - 20, cross_ps + 20)
    arguments = (time, volts_in, volts_out, (0.0, VDD), (0.0, VDD), in_edge, "rise")
    if passes:
        assert ps(measure.delay(*arguments)) == pytest.approx(cross_ps - 150)
    else:
        with pytest.raises(MeasureError, match="before the input has moved 10% of its swing"):
            measure.delay(*arguments)


def test_input_that_never_starts_its_edge_fails():
    time = grid(300, 0.01)
    with pytest.raises(MeasureError, match="never crosses 0.12 V rising"):
        measure.input_start(time, np.zeros_like(time), 0.0, VDD, "rise")


def test_delay_names_the_failing_side():
    time = grid(200)
    good = ramp(time, "rise", 50, 150)
    cut = good[:100]
    with pytest.raises(MeasureError, match="^input: time has 201 samples and volts has 100"):
        measure.delay(time, cut, good, (0.0, VDD), (0.0, VDD), "rise", "rise")
    with pytest.raises(MeasureError, match="^output: time has 201 samples and volts has 100"):
        measure.delay(time, good, cut, (0.0, VDD), (0.0, VDD), "rise", "rise")
    with pytest.raises(MeasureError, match="^output: the waveform never crosses"):
        measure.delay(time, good, np.full_like(good, 0.5), (0.0, VDD), (0.0, VDD), "rise", "rise")


@pytest.mark.parametrize("levels", [(0.0,), (0.0, VDD, 0.0), None, "high", (VDD, 0.0), (0.0, math.nan)])
def test_delay_refuses_garbled_levels(levels):
    time = grid(200)
    volts = ramp(time, "rise", 50, 150)
    with pytest.raises(MeasureError):
        measure.delay(time, volts, volts, levels, (0.0, VDD), "rise", "rise")
    with pytest.raises(MeasureError):
        measure.delay(time, volts, volts, (0.0, VDD), levels, "rise", "rise")


# slew

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_linear_slew(edge):
    # a 100 ps ramp from 50 ps passes 20% and 80% at 70 ps and 130 ps, whichever the order: 60 ps
    time = grid(200)
    assert ps(measure.slew(time, ramp(time, edge, 50, 150), 0.0, VDD, edge)) == pytest.approx(60.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_exponential_slew_is_tau_ln4(edge):
    # a rise reaches 20% at tau ln(1 / 0.8) and 80% at tau ln 5, a fall reaches 80% at tau ln(1 / 0.8)
    # and 20% at tau ln 5; either way the slew is tau ln 4 = 20 ps x 1.386294 = 27.7259 ps
    time = grid(500, 0.05)
    begin, final = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    volts = exponential(time, 100, 20, begin, final)
    assert ps(measure.slew(time, volts, 0.0, VDD, edge)) == pytest.approx(27.7259, abs=0.01)


def test_slew_within_a_stated_swing():
    # a fall from 1.2 V to 0.31 V over 100-200 ps passes 80% and 20% of the stated swing 0.35 V to 1.15 V,
    # 0.99 V and 0.51 V, 100 ps x 0.48 / 0.89 = 53.933 ps apart; it never reaches 20% of 0 to VDD, 0.24 V
    time = grid(300)
    volts = pwl(time, [(100, VDD), (200, 0.31)])
    assert ps(measure.slew(time, volts, 0.35, VDD - 0.05, "fall")) == pytest.approx(53.933, abs=1e-3)
    with pytest.raises(MeasureError, match="never crosses 0.24 V falling"):
        measure.slew(time, volts, 0.0, VDD, "fall")


def test_slew_is_read_on_the_last_transition():
    # a first 100 ps rise, a fall back to 0 V, then a 50 ps rise over 300-350 ps whose 20% to 80% is 30 ps
    time = grid(400)
    volts = pwl(time, [(0, 0.0), (100, VDD), (150, VDD), (200, 0.0), (300, 0.0), (350, VDD)])
    assert ps(measure.slew(time, volts, 0.0, VDD, "rise")) == pytest.approx(30.0)


def test_slew_of_a_node_waiting_between_the_thresholds_spans_the_wait():
    # The waiting node of test_waiting_node_settles passes 20% (0.216 V) only before its wait, at
    # 50 x 0.216 / 0.62 = 17.419 ps, and 80% (0.864 V) at 400 + 50 x 0.244 / 0.46 = 426.522 ps.
    time = grid(600)
    volts = pwl(time, [(0, 0.0), (50, 0.62), (400, 0.62), (450, SLOW_VDD)])
    assert ps(measure.slew(time, volts, 0.0, SLOW_VDD, "rise")) == pytest.approx(409.103, abs=1e-3)


def test_slew_of_a_node_that_waits_and_falls_fails():
    # a node reset to 0 V that waits at 0.62 V and then falls never came down through 80% (0.864 V)
    time = grid(600)
    volts = pwl(time, [(0, 0.0), (50, 0.62), (400, 0.62), (450, 0.0)])
    with pytest.raises(MeasureError, match="never crosses 0.864 V falling"):
        measure.slew(time, volts, 0.0, SLOW_VDD, "fall")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_of_a_cut_waveform_fails(edge):
    # a 0-100 ps ramp cut at 60 ps has passed 20% but not 80%
    time = grid(60)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.slew(time, ramp(time, edge, 0, 100), 0.0, VDD, edge)


def test_slew_fails_when_the_last_80_percent_comes_first():
    # a full rise, a fall, and a second rise that stops at 0.5 V: the last 20% crossing is the later one
    time = grid(400)
    volts = pwl(time, [(0, 0.0), (100, VDD), (200, 0.0), (300, 0.5)])
    with pytest.raises(MeasureError, match="not after"):
        measure.slew(time, volts, 0.0, VDD, "rise")


# slowest side state

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_picks_the_largest_delay_in_either_order(order):
    items = [((0, 1, 0), 81e-12), ((1, 1, 0), 94e-12), ((1, 0, 1), 62e-12)][::order]
    assert measure.slowest(dict(items)) == ((1, 1, 0), 94e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_tie_keeps_the_first_state(order):
    items = [("a_high", 70e-12), ("b_high", 70e-12)][::order]
    assert measure.slowest(dict(items)) == (items[0][0], 70e-12)


def test_slowest_takes_numpy_values():
    assert measure.slowest({"a": np.float64(3e-11), "b": np.float64(2e-11)}) == ("a", 3e-11)


@pytest.mark.parametrize("results, message", [
    ({}, "no delays"),
    ({"a": math.nan, "b": 1e-11}, "not a finite number"),
    ({"a": 1e-11, "b": math.nan}, "not a finite number"),
    ({"a": 1e-11, "b": math.inf}, "not a finite number"),
    ({"a": 1e-11, "b": None}, "not a number"),
    ({"a": 1e-11, "b": "3e-11"}, "not a number"),
    ({"a": 1e-11, "b": True}, "not a number"),
    ([("a", 1e-11)], "not a mapping"),
])
def test_slowest_refuses_empty_or_garbled_results(results, message):
    with pytest.raises(MeasureError, match=message):
        measure.slowest(results)


# garbled inputs

MEASURES = {
    "crossings": lambda time, volts: measure.crossings(time, volts, 0.6, "rise"),
    "input_time": lambda time, volts: measure.input_time(time, volts, 0.0, VDD, "rise"),
    "settle_time": lambda time, volts: measure.settle_time(time, volts, 0.0, VDD, "rise"),
    "output_time": lambda time, volts: measure.output_time(time, volts, 0.0, VDD, "rise"),
    "passes_level": lambda time, volts: measure.passes_level(time, volts, 0.0, VDD, "rise"),
    "delay": lambda time, volts: measure.delay(time, volts, volts, (0.0, VDD), (0.0, VDD), "rise", "rise"),
    "slew": lambda time, volts: measure.slew(time, volts, 0.0, VDD, "rise"),
}

GARBLED = {
    "mismatched lengths": ([0.0, 1.0, 2.0, 3.0], [0.0, 0.6, 1.2]),
    "longer volts": ([0.0, 1.0, 2.0], [0.0, 0.6, 1.2, 1.2]),
    "empty": ([], []),
    "single sample": ([0.0], [1.2]),
    "nan in volts": ([0.0, 1.0, 2.0, 3.0], [0.0, math.nan, 1.2, 1.2]),
    "nan in time": ([0.0, math.nan, 2.0, 3.0], [0.0, 0.6, 1.2, 1.2]),
    "infinite volts": ([0.0, 1.0, 2.0, 3.0], [0.0, math.inf, 1.2, 1.2]),
    "time going back": ([0.0, 2.0, 1.0, 3.0], [0.0, 0.6, 1.2, 1.2]),
    "time repeated": ([0.0, 1.0, 1.0, 3.0], [0.0, 0.6, 1.2, 1.2]),
    "two dimensions": ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 0.6], [1.2, 1.2]]),
    "text": (["0", "1", "2", "x"], [0.0, 0.6, 1.2, 1.2]),
    "text in volts": ([0.0, 1.0, 2.0, 3.0], ["0", "0.6", "high", "1.2"]),
    "missing volts": ([0.0, 1.0, 2.0, 3.0], None),
    "missing time": (None, [0.0, 0.6, 1.2, 1.2]),
    "ragged": ([0.0, [1.0, 2.0]], [0.0, 1.2]),
}


@pytest.mark.parametrize("name", sorted(MEASURES))
@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_waveform_fails(name, case):
    time, volts = GARBLED[case]
    with pytest.raises(MeasureError):
        MEASURES[name](time, volts)


@pytest.mark.parametrize("name, expected", [
    ("crossings", [1.0]),
    ("input_time", 1.0),
    ("settle_time", 1.8),
    ("output_time", 1.0),
    ("passes_level", 1.2),
    ("delay", 0.0),
    ("slew", 1.2),
])
def test_clean_samples_pass_every_measure(name, expected):
    # the garbled cases' samples, clean: 0.6 V lies on sample 1, 1.08 V is 0.48 / 0.6 of the way
    # from sample 1 to 2, 0.24 V and 0.96 V are at 0.4 and 1.6, and the last sample is at 1.2 V
    assert MEASURES[name]([0.0, 1.0, 2.0, 3.0], [0.0, 0.6, 1.2, 1.2]) == pytest.approx(expected)


@pytest.mark.parametrize("edge", ["rising", "up", "", None])
def test_unknown_edge_fails(edge):
    time = grid(200)
    volts = ramp(time, "rise", 50, 150)
    for call in (
        lambda: measure.crossings(time, volts, 0.6, edge),
        lambda: measure.input_time(time, volts, 0.0, VDD, edge),
        lambda: measure.settle_time(time, volts, 0.0, VDD, edge),
        lambda: measure.output_time(time, volts, 0.0, VDD, edge),
        lambda: measure.passes_level(time, volts, 0.0, VDD, edge),
        lambda: measure.slew(time, volts, 0.0, VDD, edge),
    ):
        with pytest.raises(MeasureError, match="edge"):
            call()


@pytest.mark.parametrize("low, high", [(0.0, 0.0), (VDD, 0.0), (math.nan, VDD), (0.0, math.inf), ("0", VDD)])
def test_garbled_levels_fail(low, high):
    time = grid(200)
    volts = ramp(time, "rise", 50, 150)
    for call in (
        lambda: measure.input_time(time, volts, low, high, "rise"),
        lambda: measure.settle_time(time, volts, low, high, "rise"),
        lambda: measure.output_time(time, volts, low, high, "rise"),
        lambda: measure.passes_level(time, volts, low, high, "rise"),
        lambda: measure.slew(time, volts, low, high, "rise"),
    ):
        with pytest.raises(MeasureError, match="level"):
            call()


@pytest.mark.parametrize("level", [math.nan, None])
def test_garbled_crossing_level_fails(level):
    with pytest.raises(MeasureError, match="level"):
        measure.crossings([0.0, 1.0], [0.0, 1.2], level, "rise")
