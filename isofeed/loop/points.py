"""Points of the sizing loop: its free variables, the sizes files they give, the coarse grid and its refinement."""

import itertools
import math
import random
from dataclasses import asdict, dataclass, fields

from isofeed.layout import rules, template

SLICES = ("ftl_hs_carry", "ftl_hs_sum_even", "ftl_hs_sum_odd")

# The sum's output inverters are not swept. They drive the capture register, whose load does not
# change with the gate's sizes.
SUM_OUTPUT = {"nmos.output": 0.36, "pmos.output": 0.96}


@dataclass(frozen=True)
class Point:
    carry_block: float
    carry_load: float
    sum_block: float
    sum_load: float
    reset_n: float
    reset_p: float
    footer: float

    @property
    def key(self):
        return " ".join(f"{getattr(self, name):g}" for name in NAMES)

    def values(self):
        return asdict(self)


NAMES = tuple(field.name for field in fields(Point))

# Block widths and the two halves of the reset transmission gate (Tr) are in um. A node's charge at the
# end of evaluation depends little on its block, so every slice takes the same Tr. The load PMOS (Tp)
# and the footer (Tn) are ratios to the block of their slice.
UNITS = {"carry_block": "um", "sum_block": "um", "reset_n": "um", "reset_p": "um"}

# A carry block over 0.80 um needs two fingers of every stack, which puts the carry at 21 sites and the
# bit pitch over the HS limit of 32, so the grid stops there.
COARSE = {
    "carry_block": (0.5, 0.65, 0.8),
    "carry_load": (0.3, 0.45, 0.6),
    "sum_block": (0.3, 0.4, 0.6),
    "sum_load": (0.25, 0.5),
    "reset_n": (0.5, 0.8, 1.1),
    "reset_p": (0.6, 0.9, 1.2),
    "footer": (1.5, 2.0, 2.5),
}

# refined values are kept on these steps
RESOLUTION = {"carry_block": 0.025, "sum_block": 0.025, "reset_n": 0.025, "reset_p": 0.025}
RATIO_RESOLUTION = 0.025


class PointError(ValueError):
    pass


def width(value):
    """A width on the manufacturing grid, at least the kit's least Activ width."""
    snapped = round(round(value / rules.grid) * rules.grid, 3)
    return max(snapped, template.MIN_WIDTH)


def sizes(point):
    """The sizes tables of the three HS slices at a point, by cell name."""
    for name in NAMES:
        value = getattr(point, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PointError(f"point {point}: {name} is {value!r}, not a positive number")

    def gate(block, load):
        return {
            "nmos": {"block": width(block), "footer": width(point.footer * block), "reset": width(point.reset_n)},
            "pmos": {"load": width(load * block), "reset": width(point.reset_p)},
        }

    carry = gate(point.carry_block, point.carry_load)
    summing = gate(point.sum_block, point.sum_load)
    for size, value in SUM_OUTPUT.items():
        kind, name = size.split(".")
        summing[kind][name] = value
    return {"ftl_hs_carry": carry, "ftl_hs_sum_even": summing, "ftl_hs_sum_odd": summing}


def toml(table):
    """A sizes file's text."""
    lines = []
    for kind in ("nmos", "pmos"):
        lines.append(f"[{kind}]")
        lines += [f"{name} = {value:.3f}" for name, value in table[kind].items()]
        lines.append("")
    return "\n".join(lines[:-1]) + "\n"


def drawn(point):
    """A key of the widths that a point draws. Points whose small widths are raised to the least width
    can draw the same slices, and the loop screens each drawing once."""
    tables = sizes(point)
    return tuple((name, kind, size, value) for name in SLICES for kind, entries in tables[name].items()
                 for size, value in entries.items())


def distinct(candidates, tried=()):
    """The candidates, in their order, less those that draw what an earlier one or a tried point draws."""
    seen = {drawn(point) for point in tried}
    found = []
    for point in candidates:
        key = drawn(point)
        if key not in seen:
            seen.add(key)
            found.append(point)
    return found


def grid():
    """Every point of the coarse grid, in a fixed order."""
    return [Point(*values) for values in itertools.product(*(COARSE[name] for name in NAMES))]


def ordered(points, seed):
    """The points in an order that the seed fixes, the same on every machine."""
    shuffled = sorted(points, key=lambda point: point.key)
    random.Random(seed).shuffle(shuffled)
    return shuffled


def step(name):
    return RESOLUTION.get(name, RATIO_RESOLUTION)


def snap(name, value):
    unit = step(name)
    return round(round(value / unit) * unit, 3)


def neighbours(point):
    """Points half a coarse step away from point in one variable at a time, each way."""
    found = []
    for name in NAMES:
        levels = COARSE[name]
        value = getattr(point, name)
        below = [level for level in levels if level < value - 1e-9]
        above = [level for level in levels if level > value + 1e-9]
        for other in (below[-1] if below else None, above[0] if above else None):
            if other is None:
                continue
            moved = snap(name, (value + other) / 2)
            if abs(moved - value) < step(name) / 2:
                continue
            found.append(Point(**{**point.values(), name: moved}))
    return found


def refine(front, tried, seed):
    """Neighbours of the front's points that draw what no tried point draws, ordered by the seed."""
    fresh = {}
    for point in front:
        for near in neighbours(point):
            fresh[near.key] = near
    return distinct(ordered(fresh.values(), seed), tried)
