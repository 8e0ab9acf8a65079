from pathlib import Path

import pytest

from isofeed.layout import rules, sizes, template

CASES = Path(__file__).parent / "cases" / "sizes"
REQUIRED = {"nmos": ("block", "footer", "reset"), "pmos": ("load", "reset")}
GOOD = {"nmos.block": 0.8, "nmos.footer": 1.6, "nmos.reset": 0.4, "pmos.load": 0.5, "pmos.reset": 0.5}


def load(path):
    return sizes.load(path, REQUIRED)


def test_good_file():
    widths = load(CASES / "good.toml")
    assert widths == GOOD
    assert all(type(width) is float for width in widths.values())


def test_integer_width_reads_as_float(write_sizes):
    widths = load(write_sizes({**GOOD, "nmos.footer": 2}))
    assert widths["nmos.footer"] == 2.0
    assert type(widths["nmos.footer"]) is float


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "no sizes file"),
    (".", "no sizes file"),
    ("not_toml.toml", "not TOML"),
    ("empty.toml", r"no \[nmos\] table"),
    ("missing_table.toml", r"no \[pmos\] table"),
    ("table_as_value.toml", r"no \[pmos\] table"),
    ("missing_size.toml", r"\[nmos\] has no reset"),
    ("unknown_size.toml", r"\[nmos\] has unknown sizes spare"),
    ("unknown_table.toml", "unknown tables capacitor"),
    ("string_value.toml", r"\[nmos\] block is not a number"),
    ("boolean_value.toml", r"\[pmos\] load is not a number"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(sizes.SizesError, match=message):
        load(CASES / case)


def test_nan_width_fails():
    with pytest.raises(sizes.SizesError):
        load(CASES / "nan_value.toml")


def test_infinite_width_fails():
    with pytest.raises(sizes.SizesError):
        load(CASES / "infinite_value.toml")


@pytest.mark.parametrize("key", sorted(GOOD))
def test_least_width(key, write_sizes):
    just_under = round(template.MIN_WIDTH - 0.001, 3)
    with pytest.raises(sizes.SizesError, match="under the least width"):
        load(write_sizes({**GOOD, key: just_under}))
    assert load(write_sizes({**GOOD, key: template.MIN_WIDTH}))[key] == template.MIN_WIDTH


@pytest.mark.parametrize("kind, finger", [("nmos", template.NMOS_FINGER), ("pmos", template.PMOS_FINGER)])
def test_one_finger_at_the_limit(kind, finger):
    assert sizes.fingers(finger, kind) == (1, finger)


def on_grid(width):
    return abs(width / rules.grid - round(width / rules.grid)) < 1e-6


@pytest.mark.parametrize("kind, finger", [("nmos", template.NMOS_FINGER), ("pmos", template.PMOS_FINGER)])
def test_two_fingers_just_past_the_limit(kind, finger):
    width = round(finger + 0.01, 3)
    assert sizes.fingers(width, kind) == (2, round(width / 2, 3))


@pytest.mark.parametrize("kind, finger", [("nmos", template.NMOS_FINGER), ("pmos", template.PMOS_FINGER)])
def test_finger_width_is_total_over_count_on_the_grid(kind, finger):
    for count in (1, 2, 3, 4):
        at_limit = round(count * finger, 3)
        assert sizes.fingers(at_limit, kind) == (count, finger)
        past = round(at_limit + 0.005, 3)
        more, each = sizes.fingers(past, kind)
        assert more == count + 1
        assert on_grid(each) and each <= finger
        assert abs(more * each - past) <= more * rules.grid / 2 + 1e-9


def test_finger_off_the_grid_is_rounded_to_it():
    assert sizes.fingers(1.7, "nmos") == (2, 0.85)
    assert sizes.fingers(2.0, "nmos") == (3, 0.665)
    assert sizes.fingers(0.965, "nmos") == (2, 0.485)


def test_block_fingers_stop_at_the_channel_pad():
    assert template.CHANNEL_FINGER == 0.80
    assert sizes.fingers(0.80, "nmos.block") == (1, 0.80)
    assert sizes.fingers(0.805, "nmos.block") == (2, 0.405)
    assert sizes.fingers(0.805, "nmos.footer") == (1, 0.805)
    assert sizes.fingers(0.805, "nmos") == (1, 0.805)


def test_fingers_refuse_an_unknown_kind_or_width():
    with pytest.raises(ValueError, match="no device kind"):
        sizes.fingers(0.5, "nokind.block")
    for width in (0.0, -0.2, float("nan"), float("inf")):
        with pytest.raises(ValueError, match="not a positive finite"):
            sizes.fingers(width, "nmos")


def test_finger_limit_follows_the_kind():
    between = round((template.NMOS_FINGER + template.PMOS_FINGER) / 2, 3)
    assert sizes.fingers(between, "nmos")[0] == 2
    assert sizes.fingers(between, "pmos")[0] == 1


def test_unknown_kind_fails():
    with pytest.raises(ValueError):
        sizes.fingers(1.0, "nokind")
