import math
from pathlib import Path

import pytest

from isofeed import cell as cells
from isofeed.timing import ngspice
from isofeed.views import liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty_energy"
ENERGY_TABLES = ("rise_power", "fall_power")
COMMITTED = [ROOT / "lib" / f"{liberty.library_name(corner, vref)}.lib" for corner in sorted(ngspice.CORNERS) for vref in cells.VREFS]


class EnergyTableError(ValueError):
    pass


def entries(table, where):
    rows = table.lists.get("values")
    if not rows:
        raise EnergyTableError(f"{where}: no values")
    for row in rows:
        for text in row:
            for part in text.split(","):
                try:
                    value = float(part)
                except ValueError:
                    raise EnergyTableError(f"{where}: {part.strip()!r} is not a number") from None
                if not math.isfinite(value):
                    raise EnergyTableError(f"{where}: {part.strip()!r} is not a finite number")
                yield value


def energy_tables(group, where):
    """(where, table) of every rise_power and fall_power group below group, in file order."""
    related = group.attributes.get("related_pin")
    for child in group.groups:
        here = f"{where} {child.kind} ({', '.join(child.names)})" + (f" from {related}" if related else "")
        if child.kind in ENERGY_TABLES:
            yield here, child
        else:
            yield from energy_tables(child, here)


def negative_energies(path):
    """(where, value) of every negative rise_power or fall_power entry of a library, read with the
    project's Liberty reader. A library without any such table fails, for nothing in it was checked."""
    library = liberty.read_library(path)
    tables = list(energy_tables(library, f"{path}: library ({', '.join(library.names)})"))
    if not tables:
        raise EnergyTableError(f"{path}: no rise_power or fall_power table")
    return [(where, value) for where, table in tables for value in entries(table, where) if value < 0]


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.name)
def test_committed_library_has_no_negative_energy(path):
    found = negative_energies(path)
    assert not found, f"{len(found)} negative energy entries, the first {found[0][0]}: {found[0][1]}"


def test_library_without_negative_energy_passes():
    # one entry is 0, which is not negative
    assert negative_energies(CASES / "no_negative.lib") == []


def test_one_negative_entry_is_found():
    # the fall_power table from B holds -1e-06, just below 0
    found = negative_energies(CASES / "one_negative.lib")
    assert len(found) == 1
    where, value = found[0]
    assert value == -1e-06
    assert "cell (toy_and)" in where and "pin (Y)" in where and "fall_power (energy_2x2) from B" in where


def test_missing_library_fails(tmp_path):
    with pytest.raises(liberty.LibertyReadError, match="no Liberty file"):
        negative_energies(tmp_path / "absent.lib")


def test_truncated_library_fails():
    with pytest.raises(liberty.LibertyReadError):
        negative_energies(CASES / "truncated.lib")


@pytest.mark.parametrize("case, message", [
    ("text_entry.lib", "'0.0014x' is not a number"),
    ("no_values.lib", "no values"),
    ("no_power.lib", "no rise_power or fall_power table"),
])
def test_garbled_energy_tables_fail(case, message):
    with pytest.raises(EnergyTableError, match=message):
        negative_energies(CASES / case)
