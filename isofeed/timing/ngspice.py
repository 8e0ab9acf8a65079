"""The one way the project runs ngspice: the kit's models, its OSDI devices, a batch run and one error scan."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

CORNERS = {"tt": {"process": "tt", "vdd": 1.2, "temp": 25}, "ss": {"process": "ss", "vdd": 1.08, "temp": 125}}
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")
OSDI = Path("ihp-sg13g2/libs.tech/ngspice/osdi")
# Any line that reads as a failure fails the run. A full characterisation's logs hold no line that
# this matches, which tests/test_ngspice.py shows on the distinct lines of those logs.
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|\bfailed\b|singular|timestep too small|aborted|no such vector", re.I)
TIMEOUT = 900
PARAMETER_EQUALS = re.compile(r"\s*=\s*")
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.I)


class NgspiceError(RuntimeError):
    pass


def models(corner, pdk_root):
    """The model lines of the project's own runs at a corner."""
    if corner not in CORNERS:
        raise NgspiceError(f"no corner {corner!r}; the corners are {', '.join(CORNERS)}")
    settings = CORNERS[corner]
    return [f".lib {Path(pdk_root) / MODELS}/cornerMOSlv.lib mos_{settings['process']}", f".temp {settings['temp']}"]


def errors(log):
    return [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]


@dataclass
class Result:
    log: str
    returncode: int
    log_path: Path

    @property
    def errors(self):
        return errors(self.log)


def run(deck, folder, pdk_root, name="deck", timeout=TIMEOUT):
    """Runs deck in batch in folder with the kit's OSDI devices loaded, and keeps its log beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    osdi = Path(pdk_root) / OSDI
    (folder / ".spiceinit").write_text("".join(f"osdi {osdi / model}\n" for model in OSDI_MODELS))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice ran past {timeout} s on {folder / name}.sp") from None
    log = done.stdout + done.stderr
    log_path = folder / f"{name}.log"
    log_path.write_text(log)
    return Result(log, done.returncode, log_path)


def run_checked(deck, folder, pdk_root, name="deck", timeout=TIMEOUT):
    """run, failing on a non-zero exit or on any error line."""
    result = run(deck, folder, pdk_root, name, timeout)
    if result.returncode != 0 or result.errors:
        shown = "; ".join(result.errors[:3]) or result.log[-300:]
        raise NgspiceError(f"ngspice failed (exit {result.returncode}, log {result.log_path}): {shown}")
    return result


def value(text):
    """A SPICE number in SI units with its scale suffix applied. Any other letters after it refuse it,
    where ngspice would drop them, so that a garbled netlist is never read as a number."""
    found = VALUE.match(text.strip())
    if not found:
        raise ValueError(f"{text!r} is not a number")
    suffix = found.group(2).lower()
    if suffix not in SCALES:
        raise ValueError(f"{text!r} has an unknown unit")
    number = float(found.group(1)) * SCALES[suffix]
    if not math.isfinite(number):
        raise ValueError(f"{text!r} is not a finite number")
    return number


def logical_lines(text):
    """SPICE lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt_ports(text, cell):
    """The port order of cell's .subckt line in a netlist."""
    found = []
    for line in logical_lines(text):
        tokens = PARAMETER_EQUALS.sub("=", line).split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            found.append(tokens[2:])
    if not found:
        raise NgspiceError(f"the netlist holds no subcircuit {cell}")
    if len(found) > 1:
        raise NgspiceError(f"the netlist holds {len(found)} subcircuits {cell}")
    ports = []
    for token in found[0]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)
    return tuple(ports)


def check_ports(netlist, cell):
    """Stops unless the netlist's .subckt line lists the described ports in the described order."""
    path = Path(netlist)
    if not path.is_file():
        raise NgspiceError(f"{cell.name}: no netlist at {path}")
    found = subckt_ports(path.read_text(), cell.name)
    if [port.upper() for port in found] != [port.upper() for port in cell.port_names]:
        raise NgspiceError(f"{cell.name}: {path} has the ports {' '.join(found)}, and the description gives "
                           f"{' '.join(cell.port_names)}; a bench would drive the wrong pins")
    return found
