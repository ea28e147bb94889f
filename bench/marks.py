"""Marked first runs at the cases of the design review of the marks against a uniform run at a 400th
of each point's window, for the method document.

    PYTHONPATH=. .venv/bin/python bench/marks.py [--set NAME=VALUE ...] [--workers N]

--set overrides a constant of cutab/characterise/bounds.py for the marked runs (MARK_GAPS, MARK_BEFORE,
MARK_AFTER, COARSE_MARKS, TAIL_STEPS), so an earlier choice can be run beside the current one. Each
line gives the marked run's delay and transition apart from the reference as a share, its internal
energy apart in fJ, its window points, its longest step in the window as a fraction of the window,
and whether the run would have run again at a finer step."""

from __future__ import annotations

import argparse
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cutab.characterise import bounds
from cutab.characterise.cell import CellFile
from cutab.characterise import grids, plan
from cutab.spice.raw import read_raw
from cutab.spice.runner import Attempt, CoarseStep, fault_line, ngspice
from cutab.subset import write_subset

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"
# cell, related pin, side state, input rise, slew (s), load (F), output
CASES = {
    "A": ("inv_8", "A", {}, False, 0.122474e-9, 1035.47e-15, "Y"),
    "B": ("fa_1", "A", {"B": False, "CIN": False}, True, 0.01e-9, 156.565e-15, "SUM"),
    "C": ("a21oi_2", "B1", {"A1": True, "A2": False}, True, 1.5e-9, 0.5e-15, "Y"),
    "D": ("mux2i_1", "A1", {"A0": True, "S": True}, True, 1.5e-9, 0.5e-15, "Y"),
    "E": ("fa_1", "A", {"B": True, "CIN": False}, True, 1.5e-9, 76.9e-15, "SUM"),
    "F": ("fa_1", "A", {"B": False, "CIN": True}, False, 1.5e-9, 0.5e-15, "SUM"),
    "G": ("xor2_1", "B", {"A": True}, True, 0.4665e-9, 5.7e-15, "X"),
    "H": ("inv_8", "A", {}, True, 1.5e-9, 0.5e-15, "Y"),
    "I": ("fa_1", "CIN", {"A": True, "B": False}, False, 1.5e-9, 0.5e-15, "COUT"),
    "J": ("a21oi_2", "A1", {"A2": True, "B1": False}, False, 0.01e-9, 50.86e-15, "Y"),
}
REFERENCE_SHARE = 1 / 400


class BenchError(Exception):
    pass


def load_cells(folder: Path) -> dict:
    names = sorted({case[0] for case in CASES.values()})
    paths = write_subset(Path(os.environ["PDK_ROOT"]) / KIT, names, folder / "cells", skeleton=True)
    cells = {}
    for path in paths:
        cell = CellFile.load(path, CORNER)
        committed = grids.read(grids.path_for(ROOT / "grids", cell.name, CORNER))
        cell.use_estimates(*plan.estimates(committed, cell.header))
        cells[cell.name.split("__")[1]] = cell
    return cells


def run(cells: dict, folder: Path, case: str, extra: dict | None = None) -> dict:
    """One point in a deck of its own; the figures of its output whether or not it would run again."""
    name, related, side, input_rise, slew, load, output = CASES[case]
    job = cells[name].job(related, side, input_rise)
    point = {"slew": slew, "load": load, **(extra or {})}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(job.text([job.point_text(point, "one.raw", Attempt())]))
    status, text, seconds = ngspice(folder / "deck.sp")
    fault = fault_line(text)
    if status or fault:
        raise BenchError(f"case {case}: ngspice exit {status}, {fault}")
    plot = read_raw(folder / "one.raw")[0]
    again = ""
    try:
        record = job.measure(point, plot, Attempt())
    except CoarseStep as coarse:
        again = f"would run again: {coarse}"
        # the figures of the run as it stands: a point of its own step is held to no rule of the step
        record = job.measure(dict(point, max_step=job.max_step(point, Attempt())), plot, Attempt())
    return {"delay": record["delay"][output], "transition": record["transition"][output],
            "energy": record["internal_energy"], "points": record["window_points"][output],
            "window": record["window"][output], "step": record["window_step"][output], "cpu": seconds,
            "again": again}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    overrides = {}
    for item in arguments.set:
        name, _, value = item.partition("=")
        if not hasattr(bounds, name) or not value:
            raise SystemExit(f"marks.py: no constant {name!r} to set, or no value")
        overrides[name] = type(getattr(bounds, name))(float(value))

    with tempfile.TemporaryDirectory(prefix="cutab-marks-") as name:
        folder = Path(name)
        cells = load_cells(folder)

        def reference(case: str) -> dict:
            first = run(cells, folder / "first" / case, case)
            return run(cells, folder / "reference" / case, case, {"max_step": first["window"] * REFERENCE_SHARE})

        with ThreadPoolExecutor(arguments.workers) as pool:
            references = dict(zip(CASES, pool.map(reference, CASES)))
        for constant, value in overrides.items():
            setattr(bounds, constant, value)
        with ThreadPoolExecutor(arguments.workers) as pool:
            marked = dict(zip(CASES, pool.map(lambda case: run(cells, folder / "marked" / case, case), CASES)))

    print("settings: " + (", ".join(f"{key}={value}" for key, value in overrides.items()) or "as committed"))
    print("case | cell, pin, state, slew, load | delay | transition | energy | window points | "
          "longest step | ngspice CPU | note")
    for case, (cell, related, side, input_rise, slew, load, output) in CASES.items():
        first, truth = marked[case], references[case]
        state = " ".join(f"{pin}={int(level)}" for pin, level in side.items()) or "-"
        print(f"{case} | {cell} {output} from {related} {'rise' if input_rise else 'fall'}, {state}, "
              f"{slew * 1e9:.4g} ns, {load * 1e15:.4g} fF | "
              f"{(first['delay'] - truth['delay']) / abs(truth['delay']):+.3%} | "
              f"{first['transition'] / truth['transition'] - 1:+.3%} | "
              f"{(first['energy'] - truth['energy']) * 1e15:+.3f} fJ | {first['points']} | "
              f"window/{first['window'] / first['step']:.0f} | {first['cpu']:.2f} s | {first['again'] or '-'}")
    worst = [max(abs(marked[case][figure] / references[case][figure] - 1) for case in CASES)
             for figure in ("delay", "transition")]
    energy = max(abs(marked[case]["energy"] - references[case]["energy"]) for case in CASES)
    print(f"farthest: delay {worst[0]:.3%}, transition {worst[1]:.3%}, energy {energy * 1e15:.3f} fJ; "
          f"ngspice CPU of the marked runs {sum(marked[case]['cpu'] for case in CASES):.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
