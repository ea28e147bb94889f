"""The cutab command line."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .liberty import reader, writer
from .liberty.header import HeaderError
from .liberty.reader import LibertyError


def cell_files(targets: list[str]) -> list[Path]:
    paths = []
    for target in targets:
        path = Path(target)
        if path.is_dir():
            found = sorted(path.glob("*.lib"))
            if not found:
                raise SystemExit(f"cutab: no .lib files in {path}")
            paths += found
        elif path.is_file():
            paths.append(path)
        else:
            raise SystemExit(f"cutab: no such file or folder: {path}")
    return paths


def command_subset(arguments) -> int:
    from .subset import write_subset

    written = write_subset(Path(arguments.library), arguments.cells, Path(arguments.output), arguments.skeleton)
    for path in written:
        print(path)
    return 0


def command_characterise(arguments, kinds: set[str]) -> int:
    from .characterise.cell import CellFile
    from .characterise.flow import Characterisation

    build = Path(arguments.build)
    reports = build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    for path in cell_files(arguments.cells):
        cell = CellFile.load(path, arguments.corner)
        work = Characterisation(cell, build, arguments.jobs, arguments.quiet)
        work.characterise()
        work.write_tables(kinds)
        if "delay" in kinds:
            work.write_capacitance()
        writer.write(cell.library, path)
        report = work.report()
        (reports / f"{cell.name}.{cell.corner.name}.{arguments.command}.txt").write_text(report)
        if not arguments.quiet:
            print(report, end="")
    return 0


def command_merge(arguments) -> int:
    from .merge import merge_files

    merged = merge_files(cell_files(arguments.cells), Path(arguments.output))
    print(f"{arguments.output}: {sum(1 for _ in merged.groups('cell'))} cells")
    return 0


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="cutab", description="Characterise standard cells with ngspice and edit Liberty.")
    commands = top.add_subparsers(dest="command", required=True)

    subset = commands.add_parser("subset", help="write one library file per cell")
    subset.add_argument("library")
    subset.add_argument("--cells", nargs="+", required=True)
    subset.add_argument("-o", "--output", required=True)
    subset.add_argument("--skeleton", action="store_true", help="drop every number that characterisation produces")

    for name, text in (("timing", "delay, transition and input capacitance"), ("power", "internal_power tables")):
        step = commands.add_parser(name, help=f"characterise {text} in place")
        step.add_argument("cells", nargs="+", help="cell files or folders of them")
        step.add_argument("--corner", required=True)
        step.add_argument("--build", default="build")
        step.add_argument("--jobs", type=int, default=None, help="worker count (default CUTAB_JOBS or one per core)")
        step.add_argument("--quiet", action="store_true")

    merge = commands.add_parser("merge", help="merge cell files of one corner")
    merge.add_argument("cells", nargs="+")
    merge.add_argument("-o", "--output", required=True)
    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "subset":
            return command_subset(arguments)
        if arguments.command == "timing":
            return command_characterise(arguments, {"delay", "transition"})
        if arguments.command == "power":
            return command_characterise(arguments, {"energy"})
        if arguments.command == "merge":
            return command_merge(arguments)
    except (LibertyError, HeaderError, ValueError, RuntimeError) as error:
        print(f"cutab {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 2
