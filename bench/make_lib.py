"""Time make lib from an empty cache at a few worker counts and write the figures to reports/bench.md."""

import argparse
import datetime
import os
import re
import resource
import shlex
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "bench.md"
HEADING = "## make lib from an empty cache"
GOAL = 0.8

POINTS = re.compile(r"points: (\d+) run, \d+ cached, \d+ rerun to settle, \d+ rerun with a finer step; "
                    r"ngspice CPU (\d+(?:\.\d+)?) s in \d+ decks")


class BenchError(Exception):
    pass


def read_report(path: Path) -> tuple[int, float]:
    """Points run and ngspice CPU seconds from the second line of one timing or power report."""
    lines = path.read_text().splitlines()
    found = POINTS.fullmatch(lines[1].strip()) if len(lines) > 1 else None
    if not found:
        raise BenchError(f"{path}: the second line does not read "
                         f"'points: N run, N cached, ...; ngspice CPU X s in N decks'")
    return int(found[1]), float(found[2])


def read_reports(folder: Path) -> tuple[int, float]:
    timing = sorted(folder.glob("*.timing.txt"))
    power = sorted(folder.glob("*.power.txt"))
    if not timing and not power:
        raise BenchError(f"{folder} holds no timing or power report")

    # a cell with only one of its two reports means a step stopped half way
    cells = {path.name.removesuffix(".timing.txt") for path in timing}
    powered = {path.name.removesuffix(".power.txt") for path in power}
    if cells != powered:
        raise BenchError(f"{folder}: timing and power reports do not pair up for "
                         f"{', '.join(sorted(cells ^ powered))}")

    run, seconds = 0, 0.0
    for path in timing + power:
        points, ngspice = read_report(path)
        run += points
        seconds += ngspice
    return run, seconds


def measure(workers: int, cells: list[str] | None, grids: Path) -> dict:
    with tempfile.TemporaryDirectory(prefix="cutab-bench-") as folder:
        build = Path(folder)
        command = ["make", "lib", f"BUILD={build}", f"GRIDS={grids}"]
        if cells:
            command.append(f"CELLS={' '.join(cells)}")
        environment = dict(os.environ, CUTAB_JOBS=str(workers))

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        result = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        wall = time.monotonic() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)

        if result.returncode != 0:
            tail = "\n".join(result.stdout.splitlines()[-20:])
            raise BenchError(f"{shlex.join(command)} with CUTAB_JOBS={workers} "
                             f"exited with {result.returncode}:\n{tail}")
        run, ngspice = read_reports(build / "reports")

    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if run == 0:
        raise BenchError(f"make lib with {workers} workers ran no point, so its cache was not empty")
    return {"workers": workers, "wall": wall, "cpu": cpu, "per_worker": cpu / wall / workers,
            "run": run, "ngspice_share": ngspice / cpu}


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    text = head.stdout.strip()
    return f"{text} (with uncommitted changes)" if status.stdout.strip() else text


def section(rows: list[dict], command: str, revision: str, date: str, cores: int) -> str:
    lines = [HEADING, "",
             "Written by bench/make_lib.py. Run it again to refresh the figures.", "",
             "Each row is one `make lib` in a fresh build folder with CUTAB_JOBS set to the worker count, "
             "so every point is simulated. CPU is the user and system time of make and all its descendants, "
             "and the ngspice share is the CPU time that the timing and power reports give for ngspice "
             "over that total.", "",
             f"The figures come from `{command}` at commit {revision}, run on {date} on a machine "
             f"with {cores} cores.", "",
             "| workers | wall (s) | CPU (s) | CPU over wall per worker | points run | CPU share in ngspice |",
             "|---:|---:|---:|---:|---:|---:|"]
    for row in rows:
        lines.append(f"| {row['workers']} | {row['wall']:.1f} | {row['cpu']:.1f} | {row['per_worker']:.2f} "
                     f"| {row['run']} | {row['ngspice_share']:.2f} |")
    lines.append("")

    goal = f"CPU over wall at least {GOAL} per worker at one worker per core"
    full = [row for row in rows if row["workers"] == cores]
    if not full:
        lines.append(f"The goal of {goal} is not checked, because no run used {cores} workers.")
    else:
        figure = full[-1]["per_worker"]
        verdict = "met" if figure >= GOAL else "not met"
        lines.append(f"The goal of {goal} is {verdict} ({figure:.2f} at {cores} workers).")
    return "\n".join(lines) + "\n"


def replace_section(text: str | None, new: str, heading: str) -> str:
    """text with the section under heading swapped for new, or new added at its end; None stands for no file yet."""
    if text is None:
        return "# Benchmarks\n\n" + new
    lines = text.splitlines(keepends=True)
    start = next((index for index, line in enumerate(lines) if line.rstrip() == heading), None)
    if start is None:
        return text.rstrip("\n") + "\n\n" + new
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("## ")), len(lines))
    after = "".join(lines[end:])
    return "".join(lines[:start]) + new + ("\n" + after if after else "")


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, nargs="+", default=sorted({2, len(os.sched_getaffinity(0))}),
                        help="worker counts to run (default: 2 and one per core)")
    parser.add_argument("--cells", nargs="+", help="cells to build (default: the Makefile's CELLS)")
    parser.add_argument("--grids", type=Path, default=ROOT / "grids",
                        help="grid folder passed to make as GRIDS (default: grids of this checkout)")
    arguments = parser.parse_args()
    if min(arguments.workers) < 1:
        parser.error("a worker count must be at least 1")

    rows = []
    try:
        for workers in arguments.workers:
            row = measure(workers, arguments.cells, arguments.grids.resolve())
            print(f"{workers} workers: wall {row['wall']:.1f} s, CPU {row['cpu']:.1f} s, "
                  f"{row['per_worker']:.2f} per worker, {row['run']} points run, "
                  f"ngspice {row['ngspice_share']:.2f} of the CPU", flush=True)
            rows.append(row)
        revision = commit()
    except (BenchError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"make_lib.py: {error}")

    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = shlex.join(["bench/make_lib.py", *sys.argv[1:]])
    text = REPORT.read_text() if REPORT.exists() else None
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(replace_section(text, section(rows, command, revision, date, len(os.sched_getaffinity(0))),
                                  HEADING))
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    main()
