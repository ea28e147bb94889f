"""Run `cutab check --peer` on every Liberty file of the kit and write the figures to reports/check.md."""

import argparse
import datetime
import importlib.util
import os
import re
import shlex
import signal
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "check.md"
OUTPUT = ROOT / "build" / "check"

# library, folder under PDK_ROOT, file pattern
KIT = (("sky130_fd_sc_hd", "sky130A/libs.ref/sky130_fd_sc_hd/lib", "*.lib"),
       ("sky130_fd_sc_hdll", "sky130_fd_sc_hdll/nldm", "*.lib.gz"))

FIRST_DIFFERENCES = 3

COUNTS = re.compile(r"(?P<path>.+): (?P<cells>\d+) cells, (?P<pins>\d+) pins, (?P<timing>\d+) timing groups, "
                    r"(?P<internal_power>\d+) internal_power groups, (?P<tables>\d+) tables")
STEP = re.compile(r"(?P<step>[a-z]+(?: [a-z]+)*) (?P<seconds>\d+\.\d+) s")
VERDICT = re.compile(r"equal|(?P<count>[1-9]\d*) differences")
NEEDED_STEPS = ("round trip", "peer read")


class KitError(Exception):
    pass


class ReportError(ValueError):
    pass


def commit() -> str:
    # bench/ is no package, so make_lib.py is loaded from its path
    spec = importlib.util.spec_from_file_location("make_lib", ROOT / "bench" / "make_lib.py")
    make_lib = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_lib)
    return make_lib.commit()


# kit files
def kit_files(root: Path) -> list[tuple[str, Path]]:
    files = []
    for library, folder, pattern in KIT:
        found = sorted((root / folder).glob(pattern))
        if not found:
            raise KitError(f"{root / folder} holds no {pattern} file")
        files += [(library, path) for path in found]

    names = [output_name(path) for _, path in files]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise KitError(f"two kit files would share the output name {', '.join(repeated)}")
    return files


def output_name(path: Path) -> str:
    return path.name.removesuffix(".gz").removesuffix(".lib")


# one report
@dataclass
class Report:
    path: str
    counts: dict[str, int]
    seconds: dict[str, float]
    round_trip: list[str]
    peer: list[str]
    last: str | None


def _section(lines: list[str], start: int, name: str) -> tuple[list[str], int]:
    """The differences of one section and the index of the line after its verdict."""
    prefix = f"{name}: "
    end = start
    while end < len(lines) and lines[end].startswith(prefix):
        end += 1
    if end == start:
        raise ReportError(f"line {start + 1} should start with '{prefix}': {_shown(lines, start)}")

    verdict = VERDICT.fullmatch(lines[end - 1].removeprefix(prefix))
    if not verdict:
        raise ReportError(f"line {end} is no {name} verdict ('equal' or 'N differences'): {lines[end - 1]!r}")
    found = [line.removeprefix(prefix) for line in lines[start:end - 1]]
    expected = int(verdict["count"]) if verdict["count"] else 0
    if len(found) != expected:
        raise ReportError(f"line {end} gives {expected} {name} differences but {len(found)} are listed")
    return found, end


def _shown(lines: list[str], index: int) -> str:
    return repr(lines[index]) if index < len(lines) else "the report ends there"


def parse_report(text: str) -> Report:
    lines = text.splitlines()

    counts = COUNTS.fullmatch(lines[0]) if lines else None
    if not counts:
        raise ReportError(f"line 1 does not read 'PATH: N cells, N pins, N timing groups, "
                          f"N internal_power groups, N tables': {_shown(lines, 0)}")

    seconds = {}
    timing = lines[1].removeprefix("time: ") if len(lines) > 1 and lines[1].startswith("time: ") else None
    for part in timing.split(", ") if timing is not None else []:
        step = STEP.fullmatch(part)
        if not step or step["step"] in seconds:
            raise ReportError(f"line 2 has a step that does not read 'NAME X.XX s', or repeats one: {part!r}")
        seconds[step["step"]] = float(step["seconds"])
    if timing is None or any(step not in seconds for step in NEEDED_STEPS):
        raise ReportError(f"line 2 does not read 'time: ..., round trip X s, peer read X s, ...': "
                          f"{_shown(lines, 1)}")

    round_trip, index = _section(lines, 2, "round trip")
    peer, index = _section(lines, index, "peer")

    last = None
    if index < len(lines):
        last = lines[index]
        if last not in ("equal", "not equal"):
            raise ReportError(f"line {index + 1} should be 'equal' or 'not equal': {last!r}")
        if index + 1 < len(lines):
            raise ReportError(f"line {index + 2} follows the last line: {lines[index + 1]!r}")
        if (last == "equal") != (not round_trip and not peer):
            raise ReportError(f"the last line says {last!r}, which the verdicts above it contradict")

    numbers = {name: int(counts[name]) for name in ("cells", "pins", "timing", "internal_power", "tables")}
    return Report(counts["path"], numbers, seconds, round_trip, peer, last)


# one file
@dataclass
class Result:
    library: str
    path: Path
    status: int
    rss: int
    report: Report | None = None
    error: str | None = None

    @property
    def equal(self) -> bool:
        return self.status == 0 and self.report is not None and self.report.last == "equal"

    def reason(self) -> str:
        """Why the file is not equal both ways, in a few words."""
        if self.report is None:
            return self.error
        parts = []
        for name, found in (("round trip", self.report.round_trip), ("peer", self.report.peer)):
            if found:
                shown = ", ".join(_code(text) for text in found[:FIRST_DIFFERENCES])
                more = f" and {len(found) - FIRST_DIFFERENCES} more" if len(found) > FIRST_DIFFERENCES else ""
                parts.append(f"{name} {shown}{more}")
        if self.report.last is None:
            parts.append("the report has no last line")
        if self.status != 0:
            parts.append(_status(self.status))
        return "; ".join(parts)


def _status(status: int) -> str:
    if status < 0:
        return f"killed by {signal.Signals(-status).name}"
    return f"exit status {status}"


def judge(library: str, path: Path, status: int, stdout: str, stderr: str, rss: int) -> Result:
    result = Result(library, path, status, rss)
    if not stdout.strip():
        lines = [line for line in stderr.splitlines() if line.strip()]
        message = lines[-1].strip() if lines else "no output"
        prefix = "cutab check: "
        if message.startswith(prefix):
            result.error = "not read: " + message.removeprefix(prefix).removeprefix(f"{path}:").strip()
        else:
            result.error = f"failed with {_status(status)}: {message}"
        return result

    try:
        result.report = parse_report(stdout)
    except ReportError as error:
        result.error = f"report not parsed: {error}"
        return result
    if result.report.path != str(path):
        result.error = f"report not parsed: it names {result.report.path}, not the file checked"
        result.report = None
    return result


def run(library: str, path: Path, folder: Path) -> Result:
    name = output_name(path)
    out, err = folder / f"{name}.txt", folder / f"{name}.err"
    command = [sys.executable, "-m", "cutab", "check", "--peer", str(path)]
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    writing = os.O_WRONLY | os.O_CREAT | os.O_TRUNC
    actions = [(os.POSIX_SPAWN_OPEN, 0, os.devnull, os.O_RDONLY, 0),
               (os.POSIX_SPAWN_OPEN, 1, str(out), writing, 0o644),
               (os.POSIX_SPAWN_OPEN, 2, str(err), writing, 0o644)]

    # The child is spawned and reaped here rather than through subprocess, because
    # only wait4 gives the rusage of that one child while others run beside it.
    pid = os.posix_spawn(sys.executable, command, environment, file_actions=actions)
    _, status, usage = os.wait4(pid, 0)
    return judge(library, path, os.waitstatus_to_exitcode(status), out.read_text(), err.read_text(),
                 usage.ru_maxrss)


# the document
def _cell(text: str) -> str:
    return text.replace("\n", " ").replace("|", "\\|")


def _code(text: str) -> str:
    return f"`` {text} ``" if "`" in text else f"`{text}`"


def _verdict(found: list[str]) -> str:
    if not found:
        return "equal"
    return "1 difference" if len(found) == 1 else f"{len(found)} differences"


def gigabytes(kibibytes: int) -> str:
    return f"{kibibytes * 1024 / 1e9:.2f}"


def row(result: Result) -> str:
    cells = [result.library, result.path.name]
    report = result.report
    if report is None:
        cells += ["no report"] * 4 + [_cell(result.error), "no report"]
    else:
        cells += [str(report.counts["cells"]), str(report.counts["tables"]),
                  f"{report.seconds['round trip']:.2f}", f"{report.seconds['peer read']:.2f}",
                  _verdict(report.round_trip), _verdict(report.peer)]
    cells.append(gigabytes(result.rss))
    return "| " + " | ".join(cells) + " |"


def closing(results: list[Result]) -> list[str]:
    equal = sum(result.equal for result in results)
    if equal == len(results):
        return [f"All {len(results)} files are equal both ways, after our round trip and in liberty-parser's reading."]
    lines = [f"{equal} of {len(results)} files are equal both ways. These are not:", ""]
    lines += [f"- {result.path.name}: {result.reason()}" for result in results if not result.equal]
    return lines


def document(results: list[Result], command: str, revision: str, date: str, workers: int, wall: float) -> str:
    worst = max(results, key=lambda result: result.rss)
    lines = ["# Kit Liberty files through cutab check", "",
             "Written by bench/check_kit.py. Run it again to refresh the figures.", "",
             "Each row is one `cutab check --peer FILE` in its own process. The round trip reads the file, "
             "writes it, reads the text back and compares the two trees, and the peer verdict compares our tree "
             "with liberty-parser's reading of the same written text. The times are those that the check "
             "prints, and the maximum resident set is the child's own, from wait4.", "",
             f"The figures come from `{command}` at commit {revision}, run on {date} with {workers} files "
             f"at a time on a machine with {os.cpu_count()} cores. The whole run took {wall:.0f} s, and the "
             f"largest resident set was {gigabytes(worst.rss)} GB ({worst.path.name}).", "",
             "| library | file | cells | tables | round trip (s) | peer read (s) | round trip | peer | max RSS (GB) |",
             "|---|---|---:|---:|---:|---:|---|---|---:|"]
    lines += [row(result) for result in results]
    lines.append("")
    lines += closing(results)
    return "\n".join(lines) + "\n"


def parse_arguments(argv: list[str] | None = None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="files checked at a time (default: one per core that this process may use)")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"),
                        help="PDK folder (default: $PDK_ROOT)")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("the worker count must be at least 1")
    if arguments.pdk_root is None:
        parser.error("PDK_ROOT is not set and --pdk-root is not given")
    return arguments


def main() -> None:
    arguments = parse_arguments()
    try:
        files = kit_files(arguments.pdk_root)
        revision = commit()
    except (KitError, OSError) as error:
        sys.exit(f"check_kit.py: {error}")
    OUTPUT.mkdir(parents=True, exist_ok=True)

    # Largest files first, so the two ccsnoise files do not start last and hold up the end of the run
    order = sorted(files, key=lambda item: item[1].stat().st_size, reverse=True)
    start = time.monotonic()
    results = []
    with ThreadPoolExecutor(arguments.workers) as pool:
        running = [pool.submit(run, library, path, OUTPUT) for library, path in order]
        for future in as_completed(running):
            result = future.result()
            verdict = "equal" if result.equal else f"not equal ({result.reason()})"
            print(f"{result.path.name}: {verdict}, max RSS {gigabytes(result.rss)} GB", flush=True)
            results.append(result)
    wall = time.monotonic() - start

    results.sort(key=lambda result: (result.library, result.path.name))
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = shlex.join(["bench/check_kit.py", *sys.argv[1:]])
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(document(results, command, revision, date, arguments.workers, wall))
    print(f"wrote {REPORT} after {wall:.0f} s")

    unequal = [result.path.name for result in results if not result.equal]
    if unequal:
        sys.exit(f"check_kit.py: {len(unequal)} of {len(results)} files are not equal both ways")


if __name__ == "__main__":
    main()
