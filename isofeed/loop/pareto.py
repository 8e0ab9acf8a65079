"""The Pareto front of scored points: delay, energy and area, each the lower the better."""

import math

SCORES = ("delay_ps", "energy_fj", "area_um2")


class ParetoError(ValueError):
    pass


def scores(entry):
    try:
        found = tuple(entry[name] for name in SCORES)
    except (KeyError, TypeError):
        raise ParetoError(f"{entry!r} lacks one of the scores {', '.join(SCORES)}") from None
    for name, value in zip(SCORES, found):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ParetoError(f"{name} is {value!r}, not a positive number")
    return found


def dominates(first, second, margin=0.0):
    """Whether first is at least as good as second in every score and better in one by more than the
    share margin."""
    a, b = scores(first), scores(second)
    return all(x <= y for x, y in zip(a, b)) and any(x * (1 + margin) < y for x, y in zip(a, b))


def front(entries, margin=0.0):
    """The entries that no other entry dominates, in their given order. With a margin, an entry
    that another beats in no score by more than that share is kept as well."""
    entries = list(entries)
    for entry in entries:
        scores(entry)
    return [entry for entry in entries
            if not any(other is not entry and dominates(other, entry, margin) for other in entries)]
