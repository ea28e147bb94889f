"""Worker pool that runs decks in their own run folders and caches each measured point."""

from __future__ import annotations

import multiprocessing
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Protocol

from .cache import Cache, point_key
from .raw import read_raw

# a point that has not settled is run again with twice the stop time, at most this often
RERUNS = 2


class SimulationError(RuntimeError):
    pass


class NotSettled(Exception):
    pass


class Job(Protocol):
    """A deck with its points: what the runner needs from a kind of run."""

    name: str

    def common(self) -> str: ...
    def model_hashes(self) -> dict[str, str]: ...
    def points(self) -> list[dict]: ...
    def point_text(self, point: dict, raw: str, stretch: float) -> str: ...
    def text(self, point_texts: list[str]) -> str: ...
    def measure(self, point: dict, plot, stretch: float) -> dict: ...


@dataclass
class Progress:
    run: int = 0
    cached: int = 0
    rerun: int = 0
    decks: int = 0
    quiet: bool = False

    def show(self, final: bool = False) -> None:
        if self.quiet or not (final or sys.stderr.isatty()):
            return
        end = "\n" if final else "\r"
        print(f"points: {self.run} run, {self.cached} cached, {self.rerun} rerun, {self.decks} decks",
              end=end, file=sys.stderr, flush=True)


@dataclass
class Task:
    job: Job
    points: list[dict]
    keys: list[str]
    stretch: float = 1.0


@dataclass
class Outcome:
    keys: list[str]
    results: dict[str, dict] = field(default_factory=dict)
    unsettled: list[int] = field(default_factory=list)
    error: str | None = None


def worker_count(jobs: int | None = None) -> int:
    if jobs:
        return jobs
    if os.environ.get("CUTAB_JOBS"):
        return int(os.environ["CUTAB_JOBS"])
    return os.cpu_count() or 1


_folder: Path | None = None


def _start_worker(folders) -> None:
    global _folder
    _folder = Path(folders.get())
    _folder.mkdir(parents=True, exist_ok=True)
    (_folder / ".spiceinit").write_text("set num_threads=1\n")


def _run_task(task: Task) -> Outcome:
    return run_task(task, _folder)


def run_task(task: Task, folder: Path) -> Outcome:
    outcome = Outcome(task.keys)
    raws = [f"point{index}.raw" for index in range(len(task.points))]
    texts = [task.job.point_text(point, raw, task.stretch) for point, raw in zip(task.points, raws)]
    deck = folder / "deck.sp"
    deck.write_text(task.job.text(texts))
    for raw in raws:
        (folder / raw).unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    try:
        if result.returncode != 0:
            outcome.error = f"{task.job.name}: ngspice exit {result.returncode}, see {folder / 'deck.log'}"
            return outcome
        for index, (point, raw, key) in enumerate(zip(task.points, raws, task.keys)):
            path = folder / raw
            if not path.exists():
                outcome.error = f"{task.job.name}: ngspice wrote no {raw}, see {folder / 'deck.log'}"
                return outcome
            plots = read_raw(path)
            if len(plots) != 1:
                outcome.error = f"{task.job.name}: {raw} holds {len(plots)} plots, expected 1"
                return outcome
            try:
                outcome.results[key] = task.job.measure(point, plots[0], task.stretch)
            except NotSettled:
                outcome.unsettled.append(index)
    except Exception as error:  # reported with the deck's name, then raised in the parent
        outcome.error = f"{task.job.name}: {type(error).__name__}: {error}"
    finally:
        for raw in raws:
            (folder / raw).unlink(missing_ok=True)
    return outcome


def key_of(job: Job, point: dict, common: str | None = None) -> str:
    """Cache key of one point: the single-point deck (common text and the point's own lines) and the model hashes."""
    text = (job.common() if common is None else common) + "\n" + job.point_text(point, "point.raw", 1.0)
    return point_key(text, point, job.model_hashes())


def run(jobs: list[Job], cache: Cache, build: Path, workers: int | None = None, quiet: bool = False,
        progress: Progress | None = None) -> dict[str, dict]:
    """Measure every point of every job, from the cache where it can; returns results by key."""
    progress = progress or Progress(quiet=quiet)
    results: dict[str, dict] = {}
    tasks: list[Task] = []
    for job in jobs:
        common = job.common()
        pending, keys = [], []
        for point in job.points():
            key = key_of(job, point, common)
            if key in results or key in keys:
                continue
            entry = cache.get(key)
            if entry is not None:
                results[key] = entry
                progress.cached += 1
            else:
                pending.append(point)
                keys.append(key)
        if pending:
            tasks.append(Task(job, pending, keys))
    progress.show()

    count = min(worker_count(workers), max(1, len(tasks)))
    folders = [build / "runs" / f"w{index}" for index in range(count)]
    stretch = 1.0
    attempt = 0
    while tasks:
        outcomes = _dispatch(tasks, folders, progress)
        retry: list[Task] = []
        for task, outcome in zip(tasks, outcomes):
            if outcome.error:
                raise SimulationError(outcome.error)
            for key, record in outcome.results.items():
                cache.put(key, record)
                results[key] = record
                progress.run += 1
            if outcome.unsettled:
                retry.append(Task(task.job, [task.points[i] for i in outcome.unsettled],
                                  [task.keys[i] for i in outcome.unsettled], task.stretch * 2.0))
        progress.show()
        if retry and attempt == RERUNS:
            names = ", ".join(f"{task.job.name} ({len(task.points)} points)" for task in retry)
            raise SimulationError(f"not settled after {RERUNS} reruns at {stretch * 2:g} times the stop time: {names}")
        progress.rerun += sum(len(task.points) for task in retry)
        tasks = retry
        attempt += 1
        stretch *= 2.0
    progress.show(final=True)
    return results


def _dispatch(tasks: list[Task], folders: list[Path], progress: Progress) -> list[Outcome]:
    if len(folders) == 1 or len(tasks) == 1:
        folder = folders[0]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        outcomes = []
        for task in tasks:
            outcomes.append(run_task(task, folder))
            progress.decks += 1
            progress.show()
        return outcomes
    context = multiprocessing.get_context("fork")
    queue = context.Manager().Queue()
    for folder in folders:
        queue.put(str(folder))
    with context.Pool(len(folders), initializer=_start_worker, initargs=(queue,)) as pool:
        outcomes = []
        for outcome in pool.imap(_run_task, tasks):
            outcomes.append(outcome)
            progress.decks += 1
            progress.show()
    return outcomes
