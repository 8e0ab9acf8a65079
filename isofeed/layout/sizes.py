"""Reading and checking a cell's sizes file."""

import math
import tomllib
from pathlib import Path

from isofeed.layout import rules, template


class SizesError(ValueError):
    pass


def load(path, required):
    """The sizes of one cell: every name in required, each a width in um within the row's finger bounds."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no sizes file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not TOML: {error}") from None
    widths = {}
    for section, names in required.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizesError(f"{path}: no [{section}] table")
        unknown = sorted(set(table) - set(names))
        if unknown:
            raise SizesError(f"{path}: [{section}] has unknown sizes {', '.join(unknown)}")
        for name in names:
            if name not in table:
                raise SizesError(f"{path}: [{section}] has no {name}")
            value = table[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizesError(f"{path}: [{section}] {name} is not a number")
            if not math.isfinite(value):
                raise SizesError(f"{path}: [{section}] {name} is not finite")
            if value < template.MIN_WIDTH:
                raise SizesError(f"{path}: [{section}] {name} = {value} um is under the least width {template.MIN_WIDTH} um")
            widths[f"{section}.{name}"] = round(float(value), 3)
    extra = sorted(set(data) - set(required))
    if extra:
        raise SizesError(f"{path}: unknown tables {', '.join(extra)}")
    return widths


def fingers(width, size):
    """Fingers and the width of each for a device drawn in one row of the slice template. size is a
    device kind (nmos, pmos) or a size name (nmos.block), whose finger limit may be its own. Each
    finger is on the manufacturing grid, so the fingers may fall short of width by under 5 nm each."""
    kind = size.split(".")[0]
    limit = template.FINGER_LIMITS.get(size, template.FINGER_LIMITS.get(kind))
    if limit is None:
        raise ValueError(f"no device kind {kind!r}")
    if not math.isfinite(width) or width <= 0:
        raise ValueError(f"width {width} is not a positive finite number")
    count = max(1, math.ceil(width / limit - 1e-9))
    return count, round(round(width / count / rules.grid + 1e-9) * rules.grid, 3)
