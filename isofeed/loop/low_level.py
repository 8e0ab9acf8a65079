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


# The sum gate's weakest pull-downs: the three-device stack with every operand high and the own carry
# low, and the own carry with one operand. Each sits over the footer, against the load.
SUMS = ("ftl_hs_sum_even", "ftl_hs_sum_odd")
SUM_CASES = {"all": (1, 1, 1, 0), "any": (1, 0, 0, 1)}
SUM_CORNERS = ("tt", "ss")
PRINTED_SUM = re.compile(r"^\s*v\((s_\w+)\)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def sum_deck(netlists, corner, pdk_root):
    """Both sum forms in evaluation, one instance for each case, at one corner."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    lines = [f"sum slices' output levels through their weakest pull-downs at {corner}",
             *ngspice.models(corner, pdk_root)]
    lines += [f".include {Path(netlists[name]).resolve()}" for name in SUMS]
    lines += [f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", "Vvref VREF 0 0", "Vclk CLK 0 0", f"Vnclk NCLK 0 {vdd}"]
    for name in SUMS:
        cell = cells.load(name)
        ports = ngspice.check_ports(netlists[name], cell)
        x, y, carry_in = [port.name for port in cell.ports if port.direction == "input"][:3]
        for case, bits in SUM_CASES.items():
            tag = f"{name.rsplit('_', 1)[1]}_{case}"
            nets = {"S": f"s_{tag}", "CLK": "CLK", "NCLK": "NCLK", "VREF": "VREF", "VDD": "VDD", "VSS": "VSS"}
            for pin, bit in zip((x, y, carry_in, "MAJN"), bits):
                nets[pin] = f"{pin.lower()}_{tag}"
                lines.append(f"V{pin.lower()}_{tag} {pin.lower()}_{tag} 0 {vdd * bit}")
            lines.append(f"X{tag} {' '.join(nets[port.upper()] for port in ports)} {name}")
    lines += [".control", "op"] + [f"print v(s_{name.rsplit('_', 1)[1]}_{case})" for name in SUMS
                                   for case in SUM_CASES] + [".endc", ".end", ""]
    return "\n".join(lines)


def expected_sum(name, case):
    """The value that the cell's function gives S for a case in evaluation."""
    cell = cells.load(name)
    inputs = [port.name for port in cell.ports if port.direction == "input"][:3]
    values = dict(zip((*inputs, "MAJN"), SUM_CASES[case]))
    values.update({"CLK": 0, "NCLK": 1})
    return cell.functions["zero"]["S"](values)


def sum_levels(log):
    found = {}
    for tag, value in PRINTED_SUM.findall(log):
        if tag in found:
            raise LowLevelError(f"the log prints the level of {tag} twice")
        found[tag] = float(value)
    wanted = [f"s_{name.rsplit('_', 1)[1]}_{case}" for name in SUMS for case in SUM_CASES]
    missing = [tag for tag in wanted if tag not in found]
    if missing:
        raise LowLevelError(f"the log prints no level for {', '.join(missing)}")
    return found


def sum_shortfall(found, vdd):
    """The largest distance of a sum output from the rail of its value, as (tag, volts)."""
    worst = None
    for name in SUMS:
        for case in SUM_CASES:
            tag = f"s_{name.rsplit('_', 1)[1]}_{case}"
            distance = abs(vdd * expected_sum(name, case) - found[tag])
            if worst is None or distance > worst[1]:
                worst = (tag, distance)
    return worst


def run_sums(netlists, folder, pdk_root):
    """The worst shortfall of the sum outputs from their rails over the corners, in volts, with its
    corner and case, and the band that it must lie within."""
    worst = None
    for corner in SUM_CORNERS:
        vdd = ngspice.CORNERS[corner]["vdd"]
        try:
            result = ngspice.run_checked(sum_deck(netlists, corner, pdk_root), folder, pdk_root,
                                         name=f"sum_levels_{corner}", timeout=120)
        except ngspice.NgspiceError as error:
            raise LowLevelError(str(error)) from None
        tag, distance = sum_shortfall(sum_levels(result.log), vdd)
        if worst is None or distance / vdd > worst["share"]:
            worst = {"corner": corner, "case": tag, "shortfall_v": distance, "share": distance / vdd}
    return worst
