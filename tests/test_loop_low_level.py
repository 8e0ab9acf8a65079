import os
import re
from pathlib import Path

import numpy as np
import pytest

from isofeed.loop import low_level
from isofeed.timing import ngspice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "ftl_hs_carry.spice"


def log(a_ci="2.89e-01", b_ci="2.75e-01"):
    return f"Circuit: x\n v(con_a_ci) = {a_ci}\nv(con_b_ci) = {b_ci}\n"


def test_levels_read_every_case():
    assert low_level.levels(log()) == {"a_ci": 0.289, "b_ci": 0.275}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_highest_low_in_either_order(order):
    found = dict(list({"a_ci": 0.30, "b_ci": 0.31}.items())[::order])
    assert low_level.worst(found) == ("b_ci", 0.31)


@pytest.mark.parametrize("text, message", [
    ("v(con_a_ci) = 0.3\n", "no low level for b_ci"),
    (log() + "v(con_a_ci) = 0.3\n", "twice"),
    ("v(con_a_ci) = high\nv(con_b_ci) = 0.3\n", "no low level for a_ci"),
    ("", "no low level for a_ci, b_ci"),
])
def test_levels_refuse_a_missing_or_garbled_log(text, message):
    with pytest.raises(low_level.LowLevelError, match=message):
        low_level.levels(text)


def test_worst_of_nothing_fails():
    with pytest.raises(low_level.LowLevelError):
        low_level.worst({})


def test_stated_low_comes_from_the_description():
    assert low_level.stated_low() == 0.35


def test_netlist_in_another_port_order_fails(tmp_path):
    netlist = tmp_path / "carry.spice"
    netlist.write_text(".subckt ftl_hs_carry B A CI CON CLK NCLK VREF VDD VSS\n.ends\n")
    with pytest.raises(ngspice.NgspiceError, match="a bench would drive the wrong pins"):
        low_level.deck(netlist, os.environ.get("PDK_ROOT", "/none"))


def test_operating_point_agrees_with_a_settled_transient(tmp_path):
    # The screen's operating point is checked against the end of a transient of the same netlist
    # with the same inputs, which starts from the reset level and must settle to the same low.
    pdk_root = os.environ["PDK_ROOT"]
    found = low_level.run(EXTRACTED, tmp_path / "op", pdk_root)
    deck = low_level.deck(EXTRACTED, pdk_root)
    vdd = ngspice.CORNERS["ss"]["vdd"]
    deck = deck.replace("Vclk CLK 0 0", f"Vclk CLK 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)")
    deck = deck.replace(f"Vnclk NCLK 0 {vdd}", f"Vnclk NCLK 0 PWL(0 0 1n 0 1.05n {vdd})")
    deck = re.sub(r"\.control.*\.endc", ".control\ntran 5p 6n\nwrdata out.txt v(con_a_ci) v(con_b_ci)\n.endc",
                  deck, flags=re.S)
    ngspice.run_checked(deck, tmp_path / "tran", pdk_root)
    data = np.loadtxt(tmp_path / "tran" / "out.txt")
    settled = {"a_ci": data[-1, 1], "b_ci": data[-1, 3]}
    assert found["low_v"] == pytest.approx(max(settled.values()), abs=0.002)
    assert 0.1 < found["low_v"] < found["limit_v"]
