"""Times read from sampled ngspice waveforms: the Liberty delays and slews, and the settling time of an FTL node."""

import math
from collections.abc import Mapping
from numbers import Real

import numpy as np

EDGES = {"rise": "rising", "fall": "falling"}
INPUT_SHARE = 0.5
OUTPUT_SHARE = 0.5
SLEW_SHARES = (0.2, 0.8)
BAND = 0.10
# A slow input ramp lets an output cross its 50% point before the input does, and Liberty takes such
# a negative delay. An output that crosses before its input has moved a tenth of its swing was not
# switched by that input, which means a wrong edge or wrong levels were measured.
INPUT_START_SHARE = 0.1


class MeasureError(ValueError):
    pass


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise MeasureError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}, not a finite number")
    return float(value)


def check_edge(edge):
    if edge not in EDGES:
        raise MeasureError(f"edge is {edge!r}, not one of {', '.join(EDGES)}")
    return edge


def check_levels(low, high):
    low, high = number(low, "the low level"), number(high, "the high level")
    if high <= low:
        raise MeasureError(f"the high level {high:g} V is not above the low level {low:g} V")
    return low, high


def level_pair(levels, name):
    try:
        low, high = levels
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is {levels!r}, not a (low, high) pair") from None
    return check_levels(low, high)


def samples(time, volts):
    """Time and volts as float arrays, refusing anything that a crossing could not be read from."""
    try:
        time = np.asarray(time, dtype=float)
        volts = np.asarray(volts, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("time or volts is not an array of numbers") from None

    # shape and length
    if time.ndim != 1 or volts.ndim != 1:
        raise MeasureError(f"time and volts have {time.ndim} and {volts.ndim} dimensions, not one each")
    if len(time) != len(volts):
        raise MeasureError(f"time has {len(time)} samples and volts has {len(volts)}")
    if len(time) == 0:
        raise MeasureError("the waveform is empty")
    if len(time) < 2:
        raise MeasureError("the waveform has a single sample")

    # finite and increasing
    for name, values in (("time", time), ("volts", volts)):
        bad = np.flatnonzero(~np.isfinite(values))
        if len(bad):
            raise MeasureError(f"{name} holds {values[bad[0]]} at sample {bad[0]}")
    stalls = np.flatnonzero(np.diff(time) <= 0)
    if len(stalls):
        index = stalls[0]
        raise MeasureError(f"time does not increase at sample {index + 1} ({time[index]:g} s then {time[index + 1]:g} s)")
    return time, volts


def crossings(time, volts, level, edge):
    """Every time the waveform crosses level in the edge's direction, interpolated between samples."""
    time, volts = samples(time, volts)
    level = number(level, "the level")
    before = -1 if check_edge(edge) == "rise" else 1

    # sides of the level
    side = np.sign(volts - level)
    placed = np.flatnonzero(side)
    start, end = placed[:-1], placed[1:]
    hits = (side[start] == before) & (side[end] == -before)
    start, end = start[hits], end[hits]

    # A waveform that lands exactly on the level crosses when it first reaches it, however long it
    # stays there. One that touches the level and turns back, or starts or ends on it, does not cross.
    t0, t1, v0, v1 = time[start], time[end], volts[start], volts[end]
    interpolated = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return np.where(end == start + 1, interpolated, time[start + 1])


def input_time(time, volts, low, high, edge):
    low, high = check_levels(low, high)
    level = low + INPUT_SHARE * (high - low)
    found = crossings(time, volts, level, edge)
    if len(found) != 1:
        raise MeasureError(f"the input crosses {level:.4g} V {EDGES[edge]} {len(found)} times, not once")
    return float(found[0])


def input_start(time, volts, low, high, edge):
    """When the input first crosses the point a tenth of its swing from where its edge starts."""
    low, high = check_levels(low, high)
    share = INPUT_START_SHARE if edge == "rise" else 1 - INPUT_START_SHARE
    found = crossings(time, volts, low + share * (high - low), edge)
    if not len(found):
        raise MeasureError(f"the input never crosses {low + share * (high - low):.4g} V {EDGES[check_edge(edge)]}")
    return float(found[0])


def settle_time(time, volts, low, high, edge, band=BAND):
    """When the waveform enters, for the last time, the band around its final level.

    The band lies on both sides of the final level, so the return from an overshoot past it is
    the settling time, and an output that settles beyond its stated level fails.
    """
    time, volts = samples(time, volts)
    low, high = check_levels(low, high)
    check_edge(edge)
    band = number(band, "the band")
    if not 0 < band < 1:
        raise MeasureError(f"the band is {band:g} of the swing, not between 0 and 1")

    # band around the final level
    final = high if edge == "rise" else low
    width = band * (high - low)
    bottom, top = final - width, final + width
    inside = (volts >= bottom) & (volts <= top)
    where = f"the band {bottom:.4g} to {top:.4g} V around {final:.4g} V"
    if not inside[-1]:
        history = "has entered it before" if inside.any() else "never entered it"
        raise MeasureError(f"the waveform ends at {volts[-1]:.4g} V, outside {where}, and {history}: "
                           "it has not settled or it was cut off")
    outside = np.flatnonzero(~inside)
    if not len(outside):
        raise MeasureError(f"the waveform is inside {where} from its first sample, so it never enters it")

    # last entry
    index = outside[-1]
    boundary = bottom if volts[index] < bottom else top
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return float(t0 + (boundary - v0) * (t1 - t0) / (v1 - v0))


def output_time(time, volts, low, high, edge):
    """The last time the output crosses its 50% point in the edge's direction, so that a glitch
    through the point before the real edge is not read."""
    low, high = check_levels(low, high)
    level = low + OUTPUT_SHARE * (high - low)
    found = crossings(time, volts, level, edge)
    if not len(found):
        raise MeasureError(f"the waveform never crosses {level:.4g} V {EDGES[edge]}")
    return float(found[-1])


def passes_level(time, volts, low, high, edge):
    """Fails unless the waveform ends at or past the stated level of its edge: at or above high
    after a rise, at or below low after a fall."""
    _, volts = samples(time, volts)
    low, high = check_levels(low, high)
    check_edge(edge)
    final = float(volts[-1])
    if edge == "rise" and final < high:
        raise MeasureError(f"the waveform ends at {final:.4g} V, short of its stated high level {high:.4g} V")
    if edge == "fall" and final > low:
        raise MeasureError(f"the waveform ends at {final:.4g} V, short of its stated low level {low:.4g} V")
    return final


def delay(time, volts_in, volts_out, in_levels, out_levels, in_edge, out_edge):
    """From the input's 50% point to the output's last 50% crossing, each within its own levels."""
    in_levels = level_pair(in_levels, "in_levels")
    out_levels = level_pair(out_levels, "out_levels")
    try:
        start = input_time(time, volts_in, *in_levels, in_edge)
    except MeasureError as error:
        raise MeasureError(f"input: {error}") from None
    try:
        end = output_time(time, volts_out, *out_levels, out_edge)
    except MeasureError as error:
        raise MeasureError(f"output: {error}") from None

    moved = input_start(time, volts_in, *in_levels, in_edge)
    if end < moved:
        raise MeasureError(f"the output crosses {OUTPUT_SHARE:.0%} {(moved - end) * 1e12:.3f} ps before the input "
                           f"has moved {INPUT_START_SHARE:.0%} of its swing")
    return end - start


def slew(time, volts, low, high, edge):
    """Time between the last 20% and the last 80% crossings in the edge's direction."""
    check_edge(edge)
    low, high = check_levels(low, high)
    lower, upper = (low + share * (high - low) for share in SLEW_SHARES)
    first, second = (lower, upper) if edge == "rise" else (upper, lower)

    # last crossings
    last = {}
    for level in (first, second):
        found = crossings(time, volts, level, edge)
        if not len(found):
            raise MeasureError(f"the waveform never crosses {level:.4g} V {EDGES[edge]}")
        last[level] = float(found[-1])

    value = last[second] - last[first]
    if value <= 0:
        raise MeasureError(f"the last {EDGES[edge]} crossing of {second:.4g} V comes at {last[second]:g} s, "
                           f"not after that of {first:.4g} V at {last[first]:g} s")
    return value


def slowest(results):
    """The side state with the largest delay; a tie keeps the state met first."""
    if not isinstance(results, Mapping):
        raise MeasureError(f"results is a {type(results).__name__}, not a mapping of side states to delays")
    if not results:
        raise MeasureError("there are no delays to compare")
    pick = None
    for state, value in results.items():
        value = number(value, f"the delay of side state {state!r}")
        if pick is None or value > pick[1]:
            pick = (state, value)
    return pick
