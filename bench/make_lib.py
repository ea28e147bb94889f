"""Time make lib from an empty cache at a few worker counts, and once at an earlier commit for comparison,
and write the figures to reports/bench.md."""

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
# the commit before the first step followed an estimate of the output's slew window
BEFORE = "4155296"
# the targets of that change: at most this share of the points run again at a finer step, and
# ngspice CPU at most this share of the earlier commit's
STEP_RERUN_SHARE = 0.1
CPU_SHARE = 2.0 / 3.0

POINTS = re.compile(r"points: (\d+) run, \d+ cached, (\d+) rerun to settle, (\d+) rerun with a finer step; "
                    r"ngspice CPU (\d+(?:\.\d+)?) s in \d+ decks")
FIGURES = ("run", "settle", "step", "ngspice")


class BenchError(Exception):
    pass


def read_report(path: Path) -> dict:
    """Points run, reruns to settle, reruns at a finer step and ngspice CPU seconds, from the second
    line of one timing or power report."""
    lines = path.read_text().splitlines()
    found = POINTS.fullmatch(lines[1].strip()) if len(lines) > 1 else None
    if not found:
        raise BenchError(f"{path}: the second line does not read "
                         f"'points: N run, N cached, ...; ngspice CPU X s in N decks'")
    return {"run": int(found[1]), "settle": int(found[2]), "step": int(found[3]), "ngspice": float(found[4])}


def read_reports(folder: Path) -> dict:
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

    total = dict.fromkeys(FIGURES, 0)
    for path in timing + power:
        for figure, value in read_report(path).items():
            total[figure] += value
    return total


def measure(workers: int, cells: list[str] | None, grids: Path, root: Path = ROOT) -> dict:
    """One make lib from an empty cache in the tree at root, with this checkout's virtual environment."""
    with tempfile.TemporaryDirectory(prefix="cutab-bench-") as folder:
        build = Path(folder)
        venv = ROOT / ".venv"
        # the environment is this checkout's, and an earlier tree must not rebuild it
        command = ["make", "lib", f"BUILD={build}", f"GRIDS={grids}", f"VENV={venv}",
                   f"--assume-old={venv}/.installed"]
        if cells:
            command.append(f"CELLS={' '.join(cells)}")
        environment = dict(os.environ, CUTAB_JOBS=str(workers))

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        result = subprocess.run(command, cwd=root, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        wall = time.monotonic() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)

        if result.returncode != 0:
            tail = "\n".join(result.stdout.splitlines()[-20:])
            raise BenchError(f"{shlex.join(command)} with CUTAB_JOBS={workers} "
                             f"exited with {result.returncode}:\n{tail}")
        figures = read_reports(build / "reports")

    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if figures["run"] == 0:
        raise BenchError(f"make lib with {workers} workers ran no point, so its cache was not empty")
    return {"workers": workers, "wall": wall, "cpu": cpu, "per_worker": cpu / wall / workers,
            "ngspice_share": figures["ngspice"] / cpu, **figures}


def measure_at(revision: str, workers: int, cells: list[str] | None) -> dict:
    """make lib at an earlier commit, on that commit's own grids, in a temporary worktree."""
    with tempfile.TemporaryDirectory(prefix="cutab-bench-tree-") as folder:
        tree = Path(folder) / "tree"
        subprocess.run(["git", "worktree", "add", "--detach", str(tree), revision], cwd=ROOT,
                       capture_output=True, text=True, check=True)
        try:
            row = measure(workers, cells, tree / "grids", tree)
        finally:
            subprocess.run(["git", "worktree", "remove", "--force", str(tree)], cwd=ROOT,
                           capture_output=True, text=True)
    return dict(row, revision=resolve(revision))


def resolve(revision: str) -> str:
    found = subprocess.run(["git", "rev-parse", revision], cwd=ROOT, capture_output=True, text=True, check=True)
    return found.stdout.strip()


def commit() -> str:
    text = resolve("HEAD")
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    return f"{text} (with uncommitted changes)" if status.stdout.strip() else text


def comparison(before: dict, after: dict, revision: str) -> list[str]:
    """The table of reruns and ngspice CPU at the earlier commit and at this one, and both targets."""
    lines = ["", f"The same run of the script built the library at commit {before['revision']} as well, in a "
             f"worktree with that commit's grids, at {before['workers']} workers:", "",
             "| commit | workers | points run | rerun to settle | rerun with a finer step | ngspice CPU (s) |",
             "|---|---:|---:|---:|---:|---:|"]
    for name, row in ((before["revision"], before), (revision, after)):
        lines.append(f"| {name} | {row['workers']} | {row['run']} | {row['settle']} | {row['step']} "
                     f"| {row['ngspice']:.1f} |")
    share = after["step"] / after["run"]
    cpu = after["ngspice"] / before["ngspice"]
    lines += ["",
              f"Points run again at a finer step: {after['step']} of {after['run']} ({share:.1%}); the target of at "
              f"most {STEP_RERUN_SHARE:.0%} is {'met' if share <= STEP_RERUN_SHARE else 'not met'}.",
              f"ngspice CPU: {cpu:.2f} of the earlier commit's; the target of at most {CPU_SHARE:.2f} is "
              f"{'met' if cpu <= CPU_SHARE else 'not met'}."]
    return lines


def section(rows: list[dict], command: str, revision: str, date: str, cores: int,
            before: dict | None = None) -> str:
    lines = [HEADING, "",
             "Written by bench/make_lib.py. Run it again to refresh the figures.", "",
             "Each row is one `make lib` in a fresh build folder with CUTAB_JOBS set to the worker count, "
             "so every point is simulated. CPU is the user and system time of make and all its descendants, "
             "and the ngspice share is the CPU time that the timing and power reports give for ngspice "
             "over that total.", "",
             f"The figures come from `{command}` at commit {revision}, run on {date} on a machine "
             f"with {cores} cores.", "",
             "| workers | wall (s) | CPU (s) | CPU over wall per worker | points run | rerun to settle "
             "| rerun with a finer step | ngspice CPU (s) | CPU share in ngspice |",
             "|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for row in rows:
        lines.append(f"| {row['workers']} | {row['wall']:.1f} | {row['cpu']:.1f} | {row['per_worker']:.2f} "
                     f"| {row['run']} | {row['settle']} | {row['step']} | {row['ngspice']:.1f} "
                     f"| {row['ngspice_share']:.2f} |")
    if before is not None:
        same = [row for row in rows if row["workers"] == before["workers"]]
        if not same:
            raise BenchError(f"the earlier commit ran at {before['workers']} workers, which no run here used")
        lines += comparison(before, same[-1], revision)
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
    parser.add_argument("--before", default=BEFORE,
                        help=f"earlier commit to build once at the largest worker count (default {BEFORE}); "
                             "'none' skips it")
    arguments = parser.parse_args()
    if min(arguments.workers) < 1:
        parser.error("a worker count must be at least 1")

    rows = []
    before = None
    try:
        if arguments.before != "none":
            workers = max(arguments.workers)
            before = measure_at(arguments.before, workers, arguments.cells)
            print(f"{before['revision']}, {workers} workers: {before['run']} points run, {before['step']} rerun "
                  f"with a finer step, ngspice CPU {before['ngspice']:.1f} s", flush=True)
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
    REPORT.write_text(replace_section(text, section(rows, command, revision, date, len(os.sched_getaffinity(0)),
                                                    before), HEADING))
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    main()
