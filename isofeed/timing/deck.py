"""ngspice decks of the characteriser: the cell, a source on every input pin, a load on every output, and its runs."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from isofeed.cell import VREF_SHARES
from isofeed.timing import ngspice
from isofeed.timing.arcs import level

SLEWS = (0.02e-9, 0.1e-9, 0.4e-9)
LOADS = (1e-15, 8e-15, 30e-15)
TIME_STEP = 10e-12
SETTLE = 0.5e-9


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Run:
    name: str
    params: dict
    stop: float
    probes: tuple


class Deck:
    """One deck and its list of runs, which ngspice steps through with alterparam in one process."""

    def __init__(self, cell, spec, netlist, corner, vref, pdk_root):
        self.cell, self.spec, self.corner = cell, spec, corner
        self.vdd = ngspice.CORNERS[corner]["vdd"]
        self.vref = VREF_SHARES[vref] * self.vdd
        self.netlist = Path(netlist)
        self.pdk_root = pdk_root
        self.pins = list(cell.pins)
        self.runs = []

    def base_params(self):
        params = {}
        for pin in self.pins:
            if pin in self.spec.outputs:
                params[f"load_{pin}"] = 1e-15
            else:
                params.update({f"{pin}_from": 0.0, f"{pin}_to": 0.0, f"{pin}_at": 1e-9, f"{pin}_ramp": 1e-11})
        return params

    def add(self, name, state_before, state_after, moving, slew, load, stop):
        params = self.base_params()
        ramp = slew / 0.6
        at = SETTLE
        for pin in self.pins:
            if pin in self.spec.outputs:
                params[f"load_{pin}"] = load
                continue
            params[f"{pin}_from"] = level(self.spec, pin, state_before[pin], self.vdd)
            params[f"{pin}_to"] = level(self.spec, pin, state_after[pin], self.vdd)
            params[f"{pin}_at"] = at - ramp / 2 if pin in moving else stop
            params[f"{pin}_ramp"] = ramp
        probes = tuple(f"v({pin})" for pin in self.pins) + ("i(vvdd)", "i(vvref)") + tuple(
            f"i(v{pin})" for pin in self.pins if pin not in self.spec.outputs)
        self.runs.append(Run(name, params, stop, probes))

    def head(self, title):
        return [title, *ngspice.models(self.corner, self.pdk_root), f".include {self.netlist.resolve()}",
                ".param " + " ".join(f"{k}={v:.6g}" for k, v in self.base_params().items())]

    def text(self):
        lines = self.head(f"{self.cell.name} characterisation at {self.corner}")
        lines += [f"Vvdd VDD 0 {self.vdd}", "Vvss VSS 0 0", f"Vvref VREF 0 {self.vref:.6g}"]
        for pin in self.pins:
            if pin in self.spec.outputs:
                lines.append(f"C{pin} {pin} 0 {{load_{pin}}}")
            else:
                lines.append(f"V{pin} {pin} 0 PWL(0 {{{pin}_from}} {{{pin}_at}} {{{pin}_from}} {{{pin}_at + {pin}_ramp}} {{{pin}_to}})")
        lines.append(f"Xcell {' '.join(self.cell.port_names)} {self.cell.name}")
        lines += self.control(TIME_STEP)
        return "\n".join(lines)

    def control(self, step):
        """ngspice's control section, in which each run sets its parameters, resets and writes its probes.
        A run that stops at 0 is an operating point."""
        lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
        for index, run in enumerate(self.runs):
            for key, value in run.params.items():
                lines.append(f"alterparam {key}={value:.6g}")
            if run.stop == 0:
                lines += ["reset", "op", f"wrdata run{index}.txt i(vvdd) i(vvref)"]
            else:
                lines += ["reset", f"tran {step:.3g} {run.stop:.6g}", f"wrdata run{index}.txt {' '.join(run.probes)}"]
        return lines + ["quit", ".endc", ".end", ""]

    def simulate(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("run*.txt"):
            old.unlink()
        if not self.netlist.is_file():
            raise CharacteriseError(f"{self.cell.name}: no netlist at {self.netlist}")
        try:
            ngspice.run_checked(self.text(), folder, self.pdk_root)
        except ngspice.NgspiceError as error:
            raise CharacteriseError(f"{self.cell.name} at {self.corner}: {error}") from None
        return [read_run(folder / f"run{index}.txt", run, self.cell.name, self.corner) for index, run in enumerate(self.runs)]


def read_run(path, run, cell, corner):
    if not path.is_file():
        raise CharacteriseError(f"{cell} at {corner}, {run.name}: ngspice wrote no waveform")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharacteriseError(f"{cell} at {corner}, {run.name}: empty waveform")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError:
        raise CharacteriseError(f"{cell} at {corner}, {run.name}: unparsed waveform line") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < (1 if run.stop == 0 else 10):
        raise CharacteriseError(f"{cell} at {corner}, {run.name}: garbled waveform")
    if run.stop and abs(data[-1, 0] - run.stop) > 1e-12:
        raise CharacteriseError(f"{cell} at {corner}, {run.name}: waveform ends at {data[-1, 0]:.3g} s, not {run.stop:.3g} s")
    return {name: data[:, index] for index, name in enumerate(names)}


def window(slew, load, corner="tt"):
    """Simulated time after the input edge: enough for the slowest edge at this slew and load."""
    # The slow corner doubles the window, for the HS sum's output settles slowly on its reduced-swing input.
    # The carry's narrow load leaves a long tail on a rising CON, so the window gives the static power
    # after an edge a nanosecond to settle even at the typical corner.
    return (1.0e-9 + 2 * slew + load * 25e3) * (2 if corner == "ss" else 1)


def supply_power(deck, run):
    return -deck.vdd * run["i(vvdd)"] - deck.vref * run["i(vvref)"]


def integral(time, values, start, end):
    """The integral of sampled values from start to end, with both ends interpolated between samples."""
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise CharacteriseError("a sample of the run is not a finite number")
    if not time[0] <= start < end <= time[-1]:
        raise CharacteriseError(f"the interval {start:.6g} to {end:.6g} s is not within the run, "
                                f"{time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    heights = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.trapezoid(heights, points))


def mean_power(deck, run, start, end):
    return integral(run["time"], supply_power(deck, run), start, end) / (end - start)


def static_power(deck, run, since=None):
    """Mean power over the last fifth of a run that holds still, or of the part of it after since.
    A single sample at this time step carries the integrator's ringing, which is larger than a small
    cell's leakage."""
    time = run["time"]
    since = time[0] if since is None else since
    return mean_power(deck, run, time[-1] - (time[-1] - since) / 5, time[-1])


def transition_energy(deck, run, start, end, crossing, before, after, load):
    """The supply energy from start to end, less the static power of the state before up to the output's
    50% point at crossing and that of the state after from then on, less the charge into every rising
    output's load.

    A falling HS output draws the static power of its low state only once it has fallen. The static
    current of the state before stops once the FTL node has moved, which for a sum slice is well before
    its output inverter crosses 50%, and while it flows it may be charging a rising output. So the part
    up to the crossing is never taken below nothing: what the supply gave there beyond that static
    power and the load charge of the same time is the edge's, and a shortfall means the static current
    had stopped."""
    time = run["time"]
    if not start <= crossing <= end:
        raise CharacteriseError(f"the output's 50% point at {crossing:.6g} s is outside the window "
                                f"{start:.6g} to {end:.6g} s")
    power = supply_power(deck, run)
    early = integral(time, power, start, crossing) if crossing > start else 0.0
    late = integral(time, power, crossing, end) if end > crossing else 0.0
    early -= before * (crossing - start)
    late -= after * (end - crossing)
    for output in deck.spec.outputs:
        volts = run[f"v({output})"]
        if not np.isfinite(volts).all():
            raise CharacteriseError(f"a sample of {output} is not a finite number")
        levels = [float(np.interp(at, time, volts)) for at in (start, crossing, end)]
        if levels[2] > levels[0]:
            early -= load * deck.vdd * (levels[1] - levels[0])
            late -= load * deck.vdd * (levels[2] - levels[1])
    return max(early, 0.0) + late


def charge(run, pin, start):
    time = run["time"]
    keep = time >= start
    return float(np.trapezoid(-run[f"i(v{pin})"][keep], time[keep]))
