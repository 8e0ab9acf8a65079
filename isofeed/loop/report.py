"""The Pareto table and its plot, and the choice of the released point."""

import csv
import io
import math
from pathlib import Path

from isofeed.loop import points
from isofeed.views import signoff as signoff_config

COMMAND = "python3 -m isofeed.loop.sweep"
ROOT = Path(__file__).resolve().parents[2]
# The single-slice reset bench sees neither the strap along a row nor operands that change during the
# reset, so the chosen point keeps half the reset-level row in hand for the chain.
RESET_SHARE = 0.5
SCORES = ("delay_ps_ss", "energy_fj_ss", "delay_ps_tt", "energy_fj_tt")
COLUMNS = ("point", *points.NAMES, "pitch_sites", "area_um2", "low_v", "reset_mv", *SCORES, "chosen", "run")


class ReportError(ValueError):
    pass


def chosen(rows, reset_limit_mv=None):
    """The kept point of least energy-delay product at the slow corner among those whose single slices end
    their reset within RESET_SHARE of the reset-level row; the first in table order on a tie."""
    if not rows:
        raise ReportError("no kept points to choose from")
    if reset_limit_mv is None:
        reset_limit_mv = signoff_config.reset_limit(ROOT, "half")[0]
    bound = RESET_SHARE * reset_limit_mv
    allowed = [row for row in rows if float(row["reset_mv"]) <= bound]
    if not allowed:
        raise ReportError(f"no kept point ends its reset within {bound:g} mV of Vref")
    return min(allowed, key=lambda row: float(row["delay_ps_ss"]) * float(row["energy_fj_ss"]))


def table(rows, run):
    """The CSV text of the kept points, the chosen one marked."""
    pick = chosen(rows)
    out = io.StringIO()
    out.write(f"# written by {COMMAND} (make loop) from run {run}; rebuild it rather than edit it\n")
    writer = csv.DictWriter(out, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in sorted(rows, key=lambda row: float(row["delay_ps_ss"])):
        writer.writerow({**{name: row[name] for name in COLUMNS if name not in ("chosen", "run")},
                         "chosen": "yes" if row is pick else "", "run": run})
    return out.getvalue()


def read(path, chosen_mark=True):
    """The rows of a Pareto table, every column present and every score a positive number, and one
    row marked chosen unless chosen_mark is false."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no Pareto table at {path}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
        raise ReportError(f"{path}: the columns are {reader.fieldnames}, not {', '.join(COLUMNS)}")
    rows = list(reader)
    if not rows:
        raise ReportError(f"{path}: no rows")
    for number, row in enumerate(rows, start=1):
        for name in (*points.NAMES, "area_um2", "low_v", "reset_mv", *SCORES):
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                raise ReportError(f"{path}: row {number} has {name} = {row[name]!r}, not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise ReportError(f"{path}: row {number} has {name} = {value}, not a positive number")
    marked = [row for row in rows if row["chosen"] == "yes"]
    if chosen_mark and len(marked) != 1:
        raise ReportError(f"{path}: {len(marked)} rows are marked chosen, not one")
    return rows


def point_of(row):
    return points.Point(**{name: float(row[name]) for name in points.NAMES})


def ticks(low, high, count=5):
    span = high - low
    raw = span / count
    magnitude = 10 ** math.floor(math.log10(raw))
    unit = next(step * magnitude for step in (1, 2, 5, 10) if step * magnitude >= raw)
    first = math.ceil(low / unit) * unit
    found = []
    value = first
    while value <= high + 1e-9:
        found.append(round(value, 6))
        value += unit
    return found


def plot(rows, run):
    """An SVG of the front: delay against energy at the slow corner, marker area following chip area."""
    if not rows:
        raise ReportError("no kept points to plot")
    pick = chosen(rows)
    width, height, left, right, top, bottom = 640, 440, 80, 30, 40, 60
    delays = [float(row["delay_ps_ss"]) for row in rows]
    energies = [float(row["energy_fj_ss"]) for row in rows]
    areas = [float(row["area_um2"]) for row in rows]

    def bounds(values):
        low, high = min(values), max(values)
        pad = (high - low) * 0.1 or high * 0.05
        return low - pad, high + pad

    x0, x1 = bounds(delays)
    y0, y1 = bounds(energies)

    def x(value):
        return left + (value - x0) / (x1 - x0) * (width - left - right)

    def y(value):
        return height - bottom - (value - y0) / (y1 - y0) * (height - top - bottom)

    largest = max(areas)
    lines = ['<?xml version="1.0" encoding="UTF-8"?>',
             f"<!-- written by {COMMAND} (make loop) from run {run}; rebuild it rather than edit it -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="12">',
             f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>',
             f'<text x="{width / 2}" y="22" text-anchor="middle" font-size="14">HS Pareto front, 8-bit chain at ss</text>']

    # axes and ticks
    lines.append(f'<line x1="{left}" y1="{height - bottom}" x2="{width - right}" y2="{height - bottom}" stroke="black"/>')
    lines.append(f'<line x1="{left}" y1="{top}" x2="{left}" y2="{height - bottom}" stroke="black"/>')
    for value in ticks(x0, x1):
        lines.append(f'<line x1="{x(value):.1f}" y1="{height - bottom}" x2="{x(value):.1f}" y2="{height - bottom + 5}" stroke="black"/>')
        lines.append(f'<text x="{x(value):.1f}" y="{height - bottom + 18}" text-anchor="middle">{value:g}</text>')
    for value in ticks(y0, y1):
        lines.append(f'<line x1="{left - 5}" y1="{y(value):.1f}" x2="{left}" y2="{y(value):.1f}" stroke="black"/>')
        lines.append(f'<text x="{left - 8}" y="{y(value) + 4:.1f}" text-anchor="end">{value:g}</text>')
    lines.append(f'<text x="{(left + width - right) / 2}" y="{height - 15}" text-anchor="middle">delay (ps)</text>')
    lines.append(f'<text x="20" y="{(top + height - bottom) / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 20 {(top + height - bottom) / 2})">energy per addition (fJ)</text>')

    # points, marker area following chip area
    for row, delay, energy, area in zip(rows, delays, energies, areas):
        radius = 9 * math.sqrt(area / largest)
        colour = "#c0392b" if row is pick else "#2c6fbb"
        lines.append(f'<circle cx="{x(delay):.1f}" cy="{y(energy):.1f}" r="{radius:.1f}" fill="{colour}" '
                     f'fill-opacity="0.6" stroke="{colour}"><title>point {row["point"]}: {delay:g} ps, '
                     f'{energy:g} fJ, {area:g} um2</title></circle>')
    lines.append(f'<text x="{width - right}" y="{top}" text-anchor="end">red: chosen point; marker area follows the '
                 'chain area</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def sizes_files(row):
    """The sizes files of the three slices at a table row, by cell name."""
    tables = points.sizes(point_of(row))
    return {name: points.toml(tables[name]) for name in points.SLICES}
