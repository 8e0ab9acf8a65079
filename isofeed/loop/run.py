"""One point of the sizing loop in its own folder: sizes, slices, chains, extraction, screens and scores."""

import os
import resource
import subprocess
import time
from pathlib import Path

from isofeed import cell as cells
from isofeed.layout import generate, sizes, template, tiler
from isofeed.layout.tiler import chain_name
from isofeed.layout.tiler import ports as chain_ports
from isofeed.benches import reset_level
from isofeed.loop import bench, low_level, points, provenance
from isofeed.timing import ngspice
from isofeed.views import signoff as signoff_config
from isofeed.views import circuits, schematic

ROOT = Path(__file__).resolve().parents[2]
EXTRACT_TIMEOUT = 600
# The slowest points of the grid settle over 2 ns after CLK falls at ss on the 8-bit chain, so the
# evaluation is longer than the bench's default.
EVALUATION = 4e-9


class PointFailed(RuntimeError):
    """A point that the loop lists with its reason and does not score."""

    def __init__(self, stage, reason):
        super().__init__(f"{stage}: {reason}")
        self.stage, self.reason = stage, reason


def write_config(folder, names):
    """The worker's candidate configuration: the point's slices and chains, nothing else."""
    lines = ['kind = "cells"', 'kit = "ihp-sg13g2"', "", "[library]",
             "cells = [" + ", ".join(f'"{name}"' for name in names) + "]",
             'layout = "cells/{cell}/{cell}.gds"', 'schematic = "cells/{cell}/{cell}.spice"', ""]
    for name in names:
        if name.startswith("ftl_hs_rca"):
            bits = int(name.removeprefix("ftl_hs_rca"))
            ports = " ".join(chain_ports(bits))
            lines += ["[[cell]]", f'name = "{name}"', "row = false", f'ports = "{ports}"', ""]
        else:
            ports = " ".join(cells.load(name).port_names)
            lines += ["[[cell]]", f'name = "{name}"', f'ports = "{ports}"', ""]
    path = Path(folder) / "signoff" / "candidate.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def extract(folder, name):
    """signoff extract of one cell in the worker's folder, after deleting any netlist that an earlier
    run left, so that a failed extraction can never leave a stale netlist to be scored."""
    folder = Path(folder)
    netlist = folder / "build" / "extracted" / f"{name}.spice"
    netlist.unlink(missing_ok=True)
    started = time.time()
    try:
        done = subprocess.run(["signoff", "extract", "signoff/candidate.toml", name], cwd=folder,
                              capture_output=True, text=True, timeout=EXTRACT_TIMEOUT)
    except FileNotFoundError:
        raise PointFailed("extract", "signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PointFailed("extract", f"signoff extract {name} ran past {EXTRACT_TIMEOUT} s") from None
    (folder / f"extract_{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise PointFailed("extract", f"signoff extract {name} ended with exit {done.returncode}: {' / '.join(tail)}")
    if not netlist.is_file() or netlist.stat().st_mtime < started - 1:
        raise PointFailed("extract", f"signoff extract {name} wrote no fresh {netlist}")
    return netlist


def scored_netlist(folder, name):
    """The netlist that the benches simulate: the extracted one, after the provenance check."""
    folder = Path(folder)
    netlist = folder / "build" / "extracted" / f"{name}.spice"
    try:
        provenance.check(netlist, folder / "cells" / name / f"{name}.spice", name)
    except provenance.ProvenanceError as error:
        raise PointFailed("provenance", str(error)) from None
    return netlist


def slices(point, folder):
    """Sizes, schematics and layouts of the point's three slices. Returns the drawings and the sizes."""
    folder = Path(folder)
    tables = points.sizes(point)
    drawings = {}
    for name in points.SLICES:
        sizes_file = folder / "cells" / name / "sizes.toml"
        sizes_file.parent.mkdir(parents=True, exist_ok=True)
        sizes_file.write_text(points.toml(tables[name]))
        circuit = circuits.build(cells.load(name))
        try:
            widths = sizes.load(sizes_file, circuit.sizes)
            (sizes_file.parent / f"{name}.spice").write_text(schematic.write(circuit, widths))
            drawings[name] = generate.build(name, tiler.generator(name), out=folder / "cells", sizes_file=sizes_file)
        except Exception as error:
            raise PointFailed("generate", f"{name}: {error}") from None
    return drawings, tables


def pitch_sites(drawings):
    sums = {drawings[name].sites for name in ("ftl_hs_sum_even", "ftl_hs_sum_odd")}
    if len(sums) != 1:
        raise PointFailed("generate", f"the sum forms are {' and '.join(map(str, sorted(sums)))} sites wide")
    return drawings["ftl_hs_carry"].sites + sums.pop()


def chain_area(sites, bits=8):
    return round(bits * sites * template.SITE_WIDTH * template.ROW_HEIGHT, 3)


def cpu_seconds():
    """CPU time of this process and of the tools it has run and waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PointFailed("setup", "PDK_ROOT is not set")
    return root


def tile(folder, bits):
    """The point's N-bit chain, layout and schematic, in the folder's cells/ as the candidate names it."""
    name = chain_name(bits)
    try:
        tiler.tile(bits, Path(folder) / "cells" / name, sizes_dir=Path(folder) / "cells")
    except Exception as error:
        raise PointFailed("tile", f"{name}: {error}") from None
    return name


def score(folder, netlist, bits, corner, tables):
    """The chain bench's delay and energy at a corner, at Vref = 0."""
    widths = {name: {f"{kind}.{size}": value for kind, entries in tables[name].items() for size, value in entries.items()}
              for name in points.SLICES}
    try:
        load = bench.clock_load(widths, bits)
        return bench.run(netlist, bits, corner, load, Path(folder) / f"bench_{bits}_{corner}", vref="zero",
                         evaluation=EVALUATION, pdk_root=pdk_root())
    except (bench.BenchError, ngspice.NgspiceError) as error:
        raise PointFailed(f"bench {bits}-bit {corner}", str(error)) from None


def judge_pitch(sites):
    if sites > template.HS_PITCH_LIMIT_SITES:
        raise PointFailed("pitch", f"the bit pitch is {sites} sites, over the HS limit of {template.HS_PITCH_LIMIT_SITES}")


def judge_low_level(found):
    if found["low_v"] > found["limit_v"]:
        raise PointFailed("low level", f"the carry's low level is {found['low_v']:.3f} V at ss through one path "
                                       f"({found['case']}), over its stated {found['limit_v']} V")


def judge_reset_level(error_mv, worst, limit):
    if error_mv > limit:
        raise PointFailed("reset level", f"{worst} ends reset {error_mv:.2f} mV from Vref at ss and Vref = VDD/2, "
                                         f"over the {limit:g} mV of the reset-level row")


def reset_error(folder):
    """The worst distance from Vref at the end of reset of the three extracted slices, in mV, at ss and
    Vref = VDD/2, with the sign-off bench that the single-slice reset rows run."""
    folder = Path(folder)
    header = folder / "reset_level" / "models_ss.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(ngspice.models("ss", pdk_root())) + "\n")
    found = {}
    for name in points.SLICES:
        netlist = extract(folder, name) if name != "ftl_hs_carry" else folder / "build" / "extracted" / f"{name}.spice"
        try:
            pick = reset_level.measure(cells.load(name), "half", ngspice.CORNERS["ss"]["vdd"], folder / "reset_level",
                                       header, scored_netlist(folder, name), pdk_root())
        except reset_level.BenchError as error:
            raise PointFailed("reset level", f"{name}: {error}") from None
        found[name] = pick.error_mv
    return max(found.values()), max(found, key=found.get)


def screen(point, folder, bits=4):
    """The screen of one point: its slices, the pitch limit, the low level and the short chain at ss."""
    folder = Path(folder)
    record = {"point": point, "folder": str(folder)}
    started = cpu_seconds()
    try:
        drawings, tables = slices(point, folder)
        sites = pitch_sites(drawings)
        record.update(pitch_sites=sites, area_um2=chain_area(sites))
        judge_pitch(sites)
        write_config(folder, [*points.SLICES, chain_name(bits), chain_name(8)])

        extract(folder, "ftl_hs_carry")
        try:
            found = low_level.run(scored_netlist(folder, "ftl_hs_carry"), folder / "low_level", pdk_root())
        except (low_level.LowLevelError, ngspice.NgspiceError) as error:
            raise PointFailed("low level", str(error)) from None
        record["low_v"] = round(found["low_v"], 4)
        judge_low_level(found)

        error_mv, worst = reset_error(folder)
        record["reset_mv"] = round(error_mv, 2)
        judge_reset_level(error_mv, worst, signoff_config.reset_limit(ROOT, "half")[0])

        name = tile(folder, bits)
        extract(folder, name)
        result = score(folder, scored_netlist(folder, name), bits, "ss", tables)
        record.update(delay_ps_screen=round(result.delay_ps, 1), energy_fj_screen=round(result.energy_fj, 1))
        record["status"] = "screened"
    except PointFailed as failure:
        record.update(status="failed", stage=failure.stage, reason=failure.reason)
    record["cpu_s"] = round(cpu_seconds() - started, 1)
    return record


def full(record, bits=8):
    """The long chain of a screened point at ss and tt, on the slices that its screen drew."""
    folder = Path(record["folder"])
    point = record["point"]
    record = dict(record)
    started = cpu_seconds()
    try:
        tables = points.sizes(point)
        name = tile(folder, bits)
        extract(folder, name)
        netlist = scored_netlist(folder, name)
        for corner in ("ss", "tt"):
            result = score(folder, netlist, bits, corner, tables)
            record[f"delay_ps_{corner}"] = round(result.delay_ps, 1)
            record[f"energy_fj_{corner}"] = round(result.energy_fj, 1)
        record["status"] = "scored"
    except PointFailed as failure:
        record.update(status="failed", stage=failure.stage, reason=failure.reason)
    record["cpu_s"] = round(record.get("cpu_s", 0) + cpu_seconds() - started, 1)
    return record
