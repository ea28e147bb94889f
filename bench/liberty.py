"""Time our Liberty parse and round trip against OpenSTA's read_liberty and write them to reports/bench.md."""

import argparse
import datetime
import importlib.metadata
import importlib.util
import json
import os
import platform
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "bench.md"
HEADING = "## Liberty parse and round trip"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

PARSE_GOAL = 2.0
ROUND_TRIP_GOAL = 3.0
MEMORY_GOAL = 2_000_000_000

PARTS = ["read", "write", "read back", "compare"]
STA_LINE = re.compile(r"(\d+(?:\.\d+)?) microseconds per iteration")

# bench/ is no package, so the section code is loaded from its path
_spec = importlib.util.spec_from_file_location("make_lib", Path(__file__).with_name("make_lib.py"))
make_lib = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_lib)

# Python children run with -c from the checkout rather than as this script.
# With bench/ first on sys.path, this file would stand in for the liberty-parser package.
PARSE = """
import json, sys, time
from cutab.liberty import reader
start = time.perf_counter()
reader.read(sys.argv[1])
print(json.dumps({"seconds": time.perf_counter() - start}))
"""

ROUND_TRIP = """
import json, sys
from cutab.check import check
result = check(sys.argv[1])
print(json.dumps({"seconds": result.seconds, "equal": result.equal,
                  "differences": result.differences[:10], "counts": result.counts.line()}))
"""

PEER = """
import json, sys, time
from pathlib import Path
from liberty.parser import parse_liberty
text = Path(sys.argv[1]).read_text()
start = time.perf_counter()
parse_liberty(text)
print(json.dumps({"seconds": time.perf_counter() - start}))
"""


class BenchError(Exception):
    pass


def run(command: list[str], what: str) -> tuple[str, float, int]:
    """Output, wall seconds from before the start and maximum resident set in KiB of one child."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    with tempfile.TemporaryFile() as output, tempfile.TemporaryFile() as errors:
        start = time.perf_counter()
        try:
            process = subprocess.Popen(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                                       stdout=output, stderr=errors)
        except OSError as error:
            raise BenchError(f"{what} did not start: {error}") from error
        _, status, usage = os.wait4(process.pid, 0)
        wall = time.perf_counter() - start
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        errors.seek(0)
        text = output.read().decode(errors="replace")
        complaint = errors.read().decode(errors="replace")

    if process.returncode != 0:
        tail = "\n".join((complaint + text).splitlines()[-20:])
        ending = (f"was killed by signal {-process.returncode}" if process.returncode < 0
                  else f"exited with {process.returncode}")
        raise BenchError(f"{what} ({shlex.join(command)}) {ending}:\n{tail}")
    return text, wall, usage.ru_maxrss


def sta_seconds(output: str) -> float:
    found = [STA_LINE.fullmatch(line.strip()) for line in output.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"sta printed {len(found)} lines reading 'N microseconds per iteration' "
                         f"where one was expected:\n{output.strip()[-2000:]}")
    seconds = float(found[0][1]) / 1e6
    if seconds <= 0:
        raise BenchError(f"sta reported {found[0][0]!r}, and a read cannot take no time")
    return seconds


def payload(output: str, what: str) -> dict:
    lines = output.strip().splitlines()
    try:
        result = json.loads(lines[-1])
    except (IndexError, json.JSONDecodeError):
        raise BenchError(f"{what} did not end its output with a JSON line:\n{output.strip()[-2000:]}") from None
    if not isinstance(result, dict) or "seconds" not in result:
        raise BenchError(f"{what} printed no seconds: {lines[-1]}")
    return result


def seconds_of(result: dict, what: str) -> float:
    seconds = result["seconds"]
    if not isinstance(seconds, (int, float)) or seconds <= 0:
        raise BenchError(f"{what} gave {seconds!r} seconds, where a positive time was expected")
    return float(seconds)


def round_trip_figures(result: dict) -> dict[str, float]:
    if result.get("equal") is not True:
        listed = "\n".join(result.get("differences") or ["(no difference listed)"])
        raise BenchError(f"the round trip does not report equal:\n{listed}")
    seconds = result["seconds"]
    missing = [name for name in ["round trip", *PARTS]
               if not isinstance(seconds.get(name), (int, float)) or seconds[name] <= 0]
    if missing:
        raise BenchError(f"the round trip gave no positive seconds for {', '.join(missing)}")
    return {name: float(seconds[name]) for name in ["round trip", *PARTS]}


def check_output(output: str) -> None:
    lines = output.strip().splitlines()
    if not lines or lines[-1] != "equal":
        raise BenchError(f"cutab check did not end with 'equal':\n{output.strip()[-2000:]}")


def median(values: list[float]) -> float:
    if not values:
        raise BenchError("no figure to take the median of")
    return statistics.median(values)


def find_sta() -> str:
    found = shutil.which("sta")
    if found is None:
        raise BenchError("no sta on PATH, so OpenSTA's read_liberty cannot be timed")
    return found


def find_library() -> Path:
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set, so the kit's tt library cannot be found")
    path = Path(os.environ["PDK_ROOT"]) / KIT
    if not path.is_file():
        raise BenchError(f"{path} is not a file")
    return path


def versions(sta: str) -> str:
    output, _, _ = run([sta, "-version"], "sta -version")
    try:
        peer = importlib.metadata.version("liberty-parser")
    except importlib.metadata.PackageNotFoundError:
        raise BenchError("liberty-parser is not installed for this Python") from None
    return f"OpenSTA {output.strip()}, liberty-parser {peer} and Python {platform.python_version()}"


def measure(library: Path, sta: str, repeat: int, folder: Path) -> tuple[dict[str, list[float]], str]:
    script = folder / "read.tcl"
    script.write_text(f"puts [time {{read_liberty {{{library}}}}}]\nexit\n")
    python = [sys.executable, "-c"]
    samples = defaultdict(list)
    counts = ""

    # one of each per repeat, so a change of load hits every figure alike
    for index in range(repeat):
        output, wall, _ = run([sta, "-no_init", "-no_splash", "-exit", str(script)], "sta read_liberty")
        samples["sta"].append(sta_seconds(output))
        samples["sta command"].append(wall)

        output, _, _ = run([*python, PARSE, str(library)], "our parse")
        samples["parse"].append(seconds_of(payload(output, "our parse"), "our parse"))

        output, _, memory = run([*python, ROUND_TRIP, str(library)], "our round trip")
        result = payload(output, "our round trip")
        for name, seconds in round_trip_figures(result).items():
            samples[name].append(seconds)
        samples["memory"].append(memory)
        counts = result.get("counts", "")

        output, _, _ = run([*python, PEER, str(library)], "liberty-parser parse")
        samples["peer"].append(seconds_of(payload(output, "liberty-parser parse"), "liberty-parser parse"))

        output, wall, _ = run([sys.executable, "-m", "cutab", "check", str(library)], "cutab check")
        check_output(output)
        samples["check command"].append(wall)

        print(f"run {index + 1} of {repeat}: sta {samples['sta'][-1]:.3f} s, parse {samples['parse'][-1]:.3f} s, "
              f"round trip {samples['round trip'][-1]:.3f} s in {memory} KiB, "
              f"liberty-parser {samples['peer'][-1]:.3f} s", flush=True)
    return dict(samples), counts


def _row(label: str, values: list[float], reference: float | None = None) -> str:
    row = f"| {label} | {median(values):.3f} | {min(values):.3f} | {max(values):.3f} |"
    return row + (f" {median(values) / reference:.2f} |" if reference is not None else "")


def goals(samples: dict[str, list[float]]) -> list[tuple[str, str, bool]]:
    """Each goal with its figure and whether it is met."""
    sta = median(samples["sta"])
    parse = median(samples["parse"]) / sta
    round_trip = median(samples["round trip"]) / sta
    memory = max(samples["memory"])
    return [
        (f"our parse within {PARSE_GOAL:g} times OpenSTA's read", f"{parse:.2f} times", parse <= PARSE_GOAL),
        (f"our round trip within {ROUND_TRIP_GOAL:g} times OpenSTA's read", f"{round_trip:.2f} times",
         round_trip <= ROUND_TRIP_GOAL),
        (f"round-trip memory under 2 GB ({MEMORY_GOAL // 1024} KiB)",
         f"{memory:.0f} KiB ({memory * 1024 / 1e6:.0f} MB)", memory * 1024 < MEMORY_GOAL),
    ]


def section(samples: dict[str, list[float]], run: dict) -> str:
    sta = median(samples["sta"])
    memory = samples["memory"]
    lines = [HEADING, "",
             "Written by bench/liberty.py. Run it again to refresh the figures.", "",
             f"We read the kit's tt library ({run['library']}) with OpenSTA's read_liberty, our reader and "
             "liberty-parser, and time our round trip as `cutab check` does it without --peer (read, write, "
             "read back and compare). Every figure comes from a fresh process, so no measurement runs on "
             f"the heap of another. Each is repeated {run['repeat']} times, and the tables give the median "
             "with the smallest and largest run.", "",
             "OpenSTA's figure is what Tcl's time reports around read_liberty. Ours are the perf_counter "
             "seconds that cutab.check gives for each step, and the parse is reader.read of the file. "
             "liberty-parser's figure covers only parse_liberty on text that was read beforehand.", "",
             f"The figures come from `{run['command']}` at commit {run['revision']}, run on {run['date']} on a "
             f"machine with {run['cores']} cores, with {run['versions']}. The load average over one minute "
             f"was {run['load'][0]:.2f} before the run and {run['load'][1]:.2f} after it.", "",
             "| figure | median (s) | min (s) | max (s) | over OpenSTA's read |",
             "|---|---:|---:|---:|---:|",
             _row("OpenSTA read_liberty", samples["sta"], sta),
             _row("our parse", samples["parse"], sta),
             _row("our round trip", samples["round trip"], sta)]
    lines += [_row(f"round trip, {name}", samples[name], sta) for name in PARTS]
    lines += [_row("liberty-parser parse_liberty", samples["peer"], sta), "",
              "The whole commands below include the start of the process and are given as context only. "
              "The goals do not use them. The sta command is the same process that timed read_liberty above.", "",
              "| command | median (s) | min (s) | max (s) |",
              "|---|---:|---:|---:|",
              _row("`sta -no_init -no_splash -exit` reading the file", samples["sta command"]),
              _row("`python -m cutab check` on the file", samples["check command"]), "",
              f"The round-trip process reached a maximum resident set of {median(memory):.0f} KiB at the median "
              f"({min(memory):.0f} to {max(memory):.0f} KiB). The memory goal takes the largest of these, "
              "and 2 GB is read as 2·10⁹ bytes, the stricter of the two readings.", "",
              "| goal | figure | result |",
              "|---|---|---|"]
    lines += [f"| {goal} | {figure} | {'met' if met else 'not met'} |" for goal, figure, met in goals(samples)]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--repeat", type=int, default=5, help="fresh processes per figure (default: 5)")
    arguments = parser.parse_args(argv)
    if arguments.repeat < 1:
        parser.error("--repeat must be at least 1")

    try:
        sta = find_sta()
        library = find_library()
        load_before = os.getloadavg()[0]
        with tempfile.TemporaryDirectory(prefix="cutab-bench-") as folder:
            samples, counts = measure(library, sta, arguments.repeat, Path(folder))
        load_after = os.getloadavg()[0]
        run_info = {"library": f"{KIT}, {library.stat().st_size / 1e6:.1f} MB, {counts}",
                    "repeat": arguments.repeat, "revision": make_lib.commit(), "versions": versions(sta),
                    "command": shlex.join(["bench/liberty.py", *(argv if argv is not None else sys.argv[1:])]),
                    "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                    "cores": len(os.sched_getaffinity(0)), "load": (load_before, load_after)}
        text = section(samples, run_info)
    except (BenchError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"liberty.py: {error}")

    for goal, figure, met in goals(samples):
        print(f"{goal}: {figure}, {'met' if met else 'not met'}")
    old = REPORT.read_text() if REPORT.exists() else None
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(make_lib.replace_section(old, text, HEADING))
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    main()
