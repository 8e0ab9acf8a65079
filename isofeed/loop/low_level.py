"""The loop's first screen: the carry slice's low level through one pull-down path at the slow corner."""

import re
from pathlib import Path

from isofeed import cell as cells
from isofeed.timing import ngspice

CELL = "ftl_hs_carry"
CORNER = "ss"
# One pull-down path is the weakest low: A and CI high with B low, and B and CI high with A low.
# The two paths have the carry input at the top of the stack and either operand under it.
CASES = {"a_ci": {"A": 1, "B": 0, "CI": 1}, "b_ci": {"A": 0, "B": 1, "CI": 1}}
PRINTED = re.compile(r"^\s*v\(con_(\w+)\)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class LowLevelError(RuntimeError):
    pass


def stated_low(root=None):
    cell = cells.load(CELL) if root is None else cells.load(CELL, root)
    if "CON" not in cell.levels:
        raise LowLevelError(f"{CELL}: no stated levels for CON in its description")
    return cell.levels["CON"][0]


def deck(netlist, pdk_root):
    vdd = ngspice.CORNERS[CORNER]["vdd"]
    ports = ngspice.check_ports(netlist, cells.load(CELL))
    lines = [f"{CELL} low level through one pull-down path at {CORNER}", *ngspice.models(CORNER, pdk_root),
             f".include {Path(netlist).resolve()}", f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", "Vvref VREF 0 0",
             "Vclk CLK 0 0", f"Vnclk NCLK 0 {vdd}"]
    for case, levels in CASES.items():
        nets = {"CON": f"con_{case}", "CLK": "CLK", "NCLK": "NCLK", "VREF": "VREF", "VDD": "VDD", "VSS": "VSS"}
        for pin, bit in levels.items():
            nets[pin] = f"{pin.lower()}_{case}"
            lines.append(f"V{pin.lower()}_{case} {pin.lower()}_{case} 0 {vdd * bit}")
        lines.append(f"X{case} {' '.join(nets[port.upper()] for port in ports)} {CELL}")
    lines += [".control", "op"] + [f"print v(con_{case})" for case in CASES] + [".endc", ".end", ""]
    return "\n".join(lines)


def levels(log):
    """The low level of each case from the log; every case must be printed once."""
    found = {}
    for case, value in PRINTED.findall(log):
        if case in found:
            raise LowLevelError(f"the log prints the low level of {case} twice")
        found[case] = float(value)
    missing = sorted(set(CASES) - set(found))
    if missing:
        raise LowLevelError(f"the log prints no low level for {', '.join(missing)}")
    return found


def worst(found):
    """The highest low level and its case."""
    if not found:
        raise LowLevelError("no low levels to judge")
    case = max(found, key=lambda name: found[name])
    return case, found[case]


def run(netlist, folder, pdk_root):
    """The worst low level of the extracted carry slice, in volts, with its case and the stated limit."""
    try:
        result = ngspice.run_checked(deck(netlist, pdk_root), folder, pdk_root, name="low_level", timeout=120)
    except ngspice.NgspiceError as error:
        raise LowLevelError(str(error)) from None
    case, level = worst(levels(result.log))
    return {"case": case, "low_v": level, "limit_v": stated_low()}

