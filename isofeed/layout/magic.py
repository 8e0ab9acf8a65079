"""Magic Tcl for slice layouts, and the batch run that turns it into .mag and GDS."""

import os
import re
import subprocess
from pathlib import Path

from isofeed.layout import rules, template

GRID = rules.grid
RC_FILE = "libs.tech/magic/ihp-sg13g2.magicrc"


class MagicError(RuntimeError):
    pass


def um(value):
    snapped = round(value / GRID) * GRID
    if abs(snapped - value) > 1e-6:
        raise MagicError(f"coordinate {value} um is off the {GRID} um grid")
    return f"{snapped:.3f}um"


class Tcl:
    """Magic commands for one cell, painted in micrometres."""

    def __init__(self, name, width):
        self.name = name
        self.width = width
        self.lines = ["drc off", "snap internal", f"cellname rename (UNNAMED) {name}", f"load {name}"]
        self.ports = []

    def box(self, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise MagicError(f"{self.name}: empty box {x0} {y0} {x1} {y1}")
        self.lines.append(f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {layer}")

    def port(self, name, layer, x0, y0, x1, y1, use="signal", direction="input"):
        self.box(x0, y0, x1, y1)
        index = len(self.ports) + 1
        self.lines.append(f"label {name} FreeSans 0.1 0 0 0 c {layer}")
        self.lines.append(f"port make {index}")
        self.lines.append(f"port use {use}")
        self.lines.append(f"port class {direction}")
        self.ports.append(name)

    def finish(self, mag, gds):
        self.box(0, 0, self.width, template.ROW_HEIGHT)
        self.lines += [
            "property FIXED_BBOX [box values]",
            "select top cell",
            "drc on",
            "drc check",
            "drc catchup",
            'puts "isofeed-drc-count [drc list count total]"',
            'foreach {why boxes} [drc listall why] { foreach b $boxes { puts "isofeed-drc: $why at $b" } }',
            f"save {mag}",
            f"gds write {gds}",
            'puts "isofeed-done"',
            "quit -noprompt",
        ]
        return "\n".join(self.lines) + "\n"


def run(tcl_text, folder, name):
    """Runs Magic in batch in folder and returns the DRC findings. Any Magic error or missing output
    raises MagicError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text(tcl_text)
    for suffix in (".mag", ".gds", ".magic.log"):
        (folder / f"{name}{suffix}").unlink(missing_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MagicError("PDK_ROOT is not set")
    rc = Path(pdk) / "ihp-sg13g2" / RC_FILE
    if not rc.is_file():
        raise MagicError(f"no Magic rc file at {rc}")
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                              cwd=folder, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"{name}: Magic did not finish in 120 s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.magic.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|unknown|unrecognized|invalid|can't|couldn't", line, re.I)
              and not line.startswith("isofeed-drc")]
    if done.returncode != 0 or errors:
        raise MagicError(f"{name}: Magic failed (exit {done.returncode}): {'; '.join(errors[:5]) or log[-400:]}")
    if "isofeed-done" not in log:
        raise MagicError(f"{name}: Magic stopped before writing its outputs")
    for suffix in (".mag", ".gds"):
        out = folder / f"{name}{suffix}"
        if not out.is_file() or out.stat().st_size == 0:
            raise MagicError(f"{name}: Magic wrote no {out.name}")
    counts = re.findall(r"isofeed-drc-count (\d+)", log)
    if len(counts) != 1:
        raise MagicError(f"{name}: Magic printed no DRC count")
    findings = [line[len("isofeed-drc: "):] for line in log.splitlines() if line.startswith("isofeed-drc: ")]
    if (int(counts[0]) == 0) != (not findings):
        raise MagicError(f"{name}: Magic counted {counts[0]} DRC errors but listed {len(findings)}")
    return findings
