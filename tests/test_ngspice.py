import os
import re
import time
import tomllib
from pathlib import Path

import pytest

from isofeed import cell as cells
from isofeed.timing import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LINES = CASES / "ngspice" / "characterisation_lines.txt"
HEADER = re.compile(r"# written by tests/cases/ngspice/distinct_lines\.py from (\d+) ngspice logs")
# The logs of one cell give about a hundred distinct lines, and those of the whole library over three hundred.
FEWEST_LINES = 250
CARRY_PORTS = ("A", "B", "CI", "CON", "CLK", "NCLK", "VREF", "VDD", "VSS")


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        pytest.fail("PDK_ROOT is not set")
    return value


# the error pattern on a full characterisation

def characterisation_lines():
    if not LINES.is_file():
        pytest.fail(f"no file {LINES}; write it with tests/cases/ngspice/distinct_lines.py")
    header, *lines = LINES.read_text().splitlines()
    match = HEADER.fullmatch(header)
    if not match:
        pytest.fail(f"{LINES} starts with {header!r}, not the line of its generator")
    return int(match.group(1)), lines


def test_error_line_matches_no_line_of_a_full_characterisation():
    logs, lines = characterisation_lines()
    assert logs > 0
    assert len(lines) > FEWEST_LINES
    assert [line for line in lines if ngspice.ERROR_LINE.search(line)] == []


def test_characterisation_lines_name_every_cell_of_the_library():
    _, lines = characterisation_lines()
    text = "\n".join(lines)
    assert [cell.name for cell in cells.library() if not re.search(rf"\b{cell.name}\b", text)] == []


# failures that the pattern catches

@pytest.mark.parametrize("name, expected", [
    ("static_cells/ngspice_failed_measure.out", [
        "meas tran qn0_0_high find v(qn0) at=30n failed!",
        "Error: measure  qn0_0_high  find(AT) : out of interval",
    ]),
    ("static_cells/ngspice_timestep.out", [
        "doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.",
        "tran simulation(s) aborted",
    ]),
    ("reset_level/carry_timestep.out", [
        "doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.",
        "tran simulation(s) aborted",
    ]),
    ("reset_level/sum_even_no_vector.out", [
        "Error: no such vector as v(xdut.sn).",
        "meas tran reset_sn_0 find v(xdut.sn) at=3000p failed!",
        "Error: no such vector as v(xdut.sn).",
        "meas tran reset_sn_1 find v(xdut.sn) at=5000p failed!",
    ]),
])
def test_failure_lines_of_the_recorded_cases(name, expected):
    assert ngspice.errors(case(name)) == expected


@pytest.mark.parametrize("name", [
    "static_cells/ngspice_good.out",
    "static_cells/ngspice_garbled.out",
    "reset_level/carry_half_ss.out",
    "reset_level/carry_truncated.out",
])
def test_recorded_cases_without_a_failure_line(name):
    assert ngspice.errors(case(name)) == []


# Each line was printed by ngspice-45 on one of the decks in tests/cases/ngspice.
NGSPICE_FAILURES = [
    "Error: no such vector as v(zz).",
    "Error: no such vector zz",
    " meas tran lost find v(zz) at=5n failed!",
    "Error: measure  late  find(AT) : out of interval",
    "Error: unknown subckt: x1 a 0 no_such_cell",
    "    Simulation interrupted due to error!",
    "Error: Could not find library file /nonexistent/models.lib",
    "ERROR: fatal error in ngspice, exit(1)",
    "Warning: singular matrix:  check node c",
    "Warning: Dynamic gmin stepping failed",
    "Error: Transient op failed, timestep too small",
    "Transient solution failed -",
    "doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.",
    "tran simulation(s) aborted",
]


@pytest.mark.parametrize("line", NGSPICE_FAILURES)
def test_error_line_matches_ngspice_failures(line):
    assert ngspice.ERROR_LINE.search(line)


@pytest.mark.parametrize("deck, message", [
    ("no_such_vector", "no such vector"),
    ("out_of_interval", "out of interval"),
    ("unknown_subckt", "unknown subckt"),
    ("missing_library", "fatal error"),
    ("floating_node", "singular matrix"),
    ("source_loop", "Timestep too small"),
])
def test_failing_deck_fails(tmp_path, pdk_root, deck, message):
    with pytest.raises(ngspice.NgspiceError, match=f"log {tmp_path / deck}.log"):
        ngspice.run_checked(case(f"ngspice/{deck}.sp"), tmp_path, pdk_root, deck)
    assert any(message in line for line in ngspice.errors((tmp_path / f"{deck}.log").read_text()))


# runs

def test_kit_transistor_runs_with_the_models_and_osdi(tmp_path, pdk_root):
    deck = "\n".join([
        "* one kit transistor at its operating point",
        *ngspice.models("tt", pdk_root),
        "xn d g 0 0 sg13_lv_nmos w=1u l=0.13u",
        "vd d 0 1.2",
        "vg g 0 1.2",
        ".control", "set num_threads=1", "op", "print i(vd)", "quit", ".endc", ".end", "",
    ])
    result = ngspice.run_checked(deck, tmp_path, pdk_root, "nmos")
    assert result.returncode == 0 and result.errors == []
    current = re.search(r"i\(vd\) = (\S+)", result.log)
    assert current and -1e-3 < float(current.group(1)) < -1e-5
    assert result.log_path.read_text() == result.log
    assert (tmp_path / ".spiceinit").read_text().splitlines() == [
        f"osdi {Path(pdk_root) / ngspice.OSDI / model}" for model in ngspice.OSDI_MODELS]


def test_models_of_a_corner(tmp_path):
    assert ngspice.models("ss", tmp_path) == [
        f".lib {tmp_path / ngspice.MODELS}/cornerMOSlv.lib mos_ss", ".temp 125"]


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no corner 'ff'"):
        ngspice.models("ff", tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch, pdk_root):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="ngspice is not on PATH"):
        ngspice.run(case("ngspice/out_of_interval.sp"), tmp_path / "run", pdk_root)


def test_time_out_fails(tmp_path, pdk_root):
    start = time.monotonic()
    with pytest.raises(ngspice.NgspiceError, match="ran past 1 s"):
        ngspice.run(case("ngspice/long_transient.sp"), tmp_path, pdk_root, "long", timeout=1)
    assert time.monotonic() - start < 30
    assert not (tmp_path / "long.log").exists()


def test_non_zero_exit_fails_without_an_error_line(tmp_path, monkeypatch, pdk_root):
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\necho 'ngspice-45 done'\nexit 3\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(script.parent))
    with pytest.raises(ngspice.NgspiceError, match="exit 3"):
        ngspice.run_checked("* deck\n.end\n", tmp_path / "run", pdk_root)


# port order

def test_ports_over_continuation_lines():
    assert ngspice.subckt_ports(case("ngspice/continued.spice"), "ftl_hs_carry") == CARRY_PORTS


def test_parameters_after_the_ports():
    text = case("ngspice/parameters.spice")
    assert ngspice.subckt_ports(text, "ftl_hs_carry") == CARRY_PORTS
    assert ngspice.subckt_ports(text, "mirror_adder") == ("A", "B", "CI", "S", "CO", "VDD", "VSS")


def test_two_subcircuits_of_one_name_fail():
    with pytest.raises(ngspice.NgspiceError, match="2 subcircuits ftl_hs_carry"):
        ngspice.subckt_ports(case("ngspice/twice.spice"), "ftl_hs_carry")


def test_missing_subcircuit_fails():
    with pytest.raises(ngspice.NgspiceError, match="no subcircuit ftl_hs_sum_odd"):
        ngspice.subckt_ports(case("ngspice/continued.spice"), "ftl_hs_sum_odd")


@pytest.mark.parametrize("name", ["continued", "parameters", "lower_case"])
def test_described_order_passes(name):
    carry = cells.load("ftl_hs_carry")
    assert [port.upper() for port in ngspice.check_ports(CASES / "ngspice" / f"{name}.spice", carry)] == list(CARRY_PORTS)


def test_extracted_order_of_every_cell():
    folder = ROOT / "build" / "extracted"
    if not folder.is_dir():
        pytest.fail(f"no folder {folder}; copy it from a full build")
    for cell in cells.library():
        assert ngspice.check_ports(folder / f"{cell.name}.spice", cell) == cell.port_names


def test_swapped_ports_fail():
    with pytest.raises(ngspice.NgspiceError) as raised:
        ngspice.check_ports(CASES / "ngspice" / "swapped.spice", cells.load("ftl_hs_carry"))
    assert "has the ports CI B A CON" in str(raised.value)
    assert "the description gives A B CI CON" in str(raised.value)


def test_missing_port_fails():
    with pytest.raises(ngspice.NgspiceError, match="has the ports A B CI CON CLK VREF VDD VSS"):
        ngspice.check_ports(CASES / "ngspice" / "missing_port.spice", cells.load("ftl_hs_carry"))


def test_netlist_without_the_cell_fails():
    with pytest.raises(ngspice.NgspiceError, match="no subcircuit mirror_adder"):
        ngspice.check_ports(CASES / "ngspice" / "swapped.spice", cells.load("mirror_adder"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no netlist at"):
        ngspice.check_ports(tmp_path / "none.spice", cells.load("ftl_hs_carry"))


def test_corners_are_the_specifications():
    """The characteriser's corners must be the locked limits' corners, which sign-off re-simulates."""
    for name in ("isofeed.limits.toml", "isofeed_half.limits.toml"):
        limits = tomllib.loads((ROOT / "signoff" / name).read_text())
        stated = {corner["name"]: {key: corner[key] for key in ("process", "vdd", "temp")} for corner in limits["corner"]}
        assert stated == ngspice.CORNERS, name


# numbers

@pytest.mark.parametrize("text, number", [
    ("0.5u", 0.5e-6), ("130.00n", 130e-9), ("8.512e-13", 8.512e-13), ("1.0224e-16", 1.0224e-16), ("0.4f", 0.4e-15),
    ("2MEG", 2e6), ("3m", 3e-3), ("-1.5k", -1500.0), (".25p", 0.25e-12), ("7a", 7e-18),
])
def test_value_applies_the_scale_suffix(text, number):
    assert ngspice.value(text) == pytest.approx(number)


@pytest.mark.parametrize("text, message", [
    ("0.5x", "unknown unit"), ("10ff", "unknown unit"), ("big", "not a number"), ("", "not a number"),
    ("1e999", "not a finite number"), ("0.5 u", "not a number"),
])
def test_value_refuses_a_garbled_number(text, message):
    with pytest.raises(ValueError, match=message):
        ngspice.value(text)
