"""The sizing loop's sweep: screen a seeded share of the coarse grid, refine near the front, score the
front's neighbourhood on the 8-bit chain, and write the Pareto table and its plot."""

import argparse
import csv
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from isofeed.loop import pareto, points, report, run

ROOT = Path(__file__).resolve().parents[2]
# a screened point within this share of the 4-bit front goes on to the 8-bit chain
MARGIN = 0.05


class SweepError(RuntimeError):
    pass


def screen_scores(record):
    return {"delay_ps": record["delay_ps_screen"], "energy_fj": record["energy_fj_screen"], "area_um2": record["area_um2"]}


def final_scores(record):
    return {"delay_ps": record["delay_ps_ss"], "energy_fj": record["energy_fj_ss"], "area_um2": record["area_um2"]}


def on_front(records, scores, margin=0.0):
    entries = [{**scores(record), "record": record} for record in records]
    return [entry["record"] for entry in pareto.front(entries, margin)]


def commit(root=ROOT):
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, timeout=30)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        return "unknown"
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def explicit(path):
    """Points listed one to a line as name=value pairs, for a fixed sweep."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no points file {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        try:
            values = dict(pair.split("=") for pair in line.split())
            found.append(points.Point(**{name: float(values.pop(name)) for name in points.NAMES}))
        except (ValueError, KeyError, TypeError):
            raise SweepError(f"{path}:{number}: not a point: {line!r}") from None
        if values:
            raise SweepError(f"{path}:{number}: unknown variables {', '.join(sorted(values))}")
    if not found:
        raise SweepError(f"{path}: no points")
    return found


def parallel(function, items, workers):
    if workers == 1:
        return [function(item) for item in items]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, items))


def sweep(args):
    folder = Path(args.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    started_wall, started_cpu = time.time(), run.cpu_seconds()
    label = args.run or f"loop-{commit()}-seed{args.seed}"
    numbered = iter(range(1, 100000))

    def jobs(candidates):
        return [(point, folder / "points" / f"{next(numbered):04d}") for point in candidates]

    # coarse grid
    coarse = explicit(args.points) if args.points else points.distinct(points.ordered(points.grid(), args.seed))[:args.count]
    records = parallel(screen_job, jobs(coarse), args.workers)

    # refinement near the front
    screened = [record for record in records if record["status"] == "screened"]
    if args.refine and screened:
        front = [record["point"] for record in on_front(screened, screen_scores)]
        fresh = points.refine(front, [record["point"] for record in records], args.seed)[:args.refine]
        records += parallel(screen_job, jobs(fresh), args.workers)
        screened = [record for record in records if record["status"] == "screened"]

    # the long chain near the front
    near = on_front(screened, screen_scores, MARGIN) if screened else []
    scored = parallel(run.full, near, args.workers)
    by_folder = {record["folder"]: record for record in scored}
    records = [by_folder.get(record["folder"], record) for record in records]
    kept = on_front([record for record in records if record["status"] == "scored"], final_scores)

    cpu = run.cpu_seconds() - started_cpu
    wall = time.time() - started_wall
    write_log(folder / "points.csv", records)
    failed = [record for record in records if record["status"] == "failed"]
    print(f"sweep {label}: {len(records)} points, {len(screened)} screened, {len(scored)} on the 8-bit chain, "
          f"{len(kept)} kept, {len(failed)} failed; {cpu:.0f} CPU-s, {wall:.0f} s wall")
    for record in failed:
        print(f"  failed point {Path(record['folder']).name} ({record['point'].key}): {record['stage']}: {record['reason']}")
    if not kept:
        raise SweepError("no point was scored on the 8-bit chain")

    rows = [row_of(record) for record in kept]
    summary = f"{label}, {len(records)} points, {cpu:.0f} CPU-s"
    Path(args.csv).write_text(report.table(rows, summary))
    Path(args.plot).write_text(report.plot(report.read(args.csv), summary))
    pick = report.chosen(rows)
    print(f"chosen point {pick['point']}: {pick['delay_ps_ss']} ps, {pick['energy_fj_ss']} fJ, {pick['area_um2']} um2 at ss")
    return 0


def screen_job(job):
    point, folder = job
    return run.screen(point, folder)


def row_of(record):
    row = {"point": Path(record["folder"]).name, **record["point"].values()}
    for name in ("pitch_sites", "area_um2", "low_v", "reset_mv", *report.SCORES):
        row[name] = record[name]
    return row


def write_log(path, records):
    columns = ("point", *points.NAMES, "status", "stage", "reason", "pitch_sites", "area_um2", "low_v", "reset_mv",
               "delay_ps_screen", "energy_fj_screen", *report.SCORES, "cpu_s")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for record in records:
            writer.writerow({**record, **record["point"].values(), "point": Path(record["folder"]).name})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isofeed.loop.sweep", description="run the sizing loop")
    parser.add_argument("--count", type=int, default=64, help="coarse points screened (default 64)")
    parser.add_argument("--refine", type=int, default=32, help="refined points screened (default 32)")
    parser.add_argument("--seed", type=int, default=1, help="seed that orders the points (default 1)")
    parser.add_argument("--workers", type=int, default=4, help="parallel workers, one folder and one thread each")
    parser.add_argument("--points", help="a file of points to screen in place of the coarse grid")
    parser.add_argument("--run", help="name of the run in the table (default loop-COMMIT-seedSEED)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "loop"), help="the sweep's folder, emptied first")
    parser.add_argument("--csv", default=str(ROOT / "doc" / "pareto_hs.csv"), help="the Pareto table")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "pareto_hs.svg"), help="the plot of the front")
    args = parser.parse_args(argv)
    if args.count < 1 or args.refine < 0 or args.workers < 1:
        parser.error("--count and --workers must be at least 1 and --refine at least 0")
    try:
        return sweep(args)
    except (SweepError, report.ReportError, points.PointError, run.PointFailed) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
