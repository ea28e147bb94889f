import json
import os
import shutil
import sys
from pathlib import Path

import pytest

from bench_scripts import load

CASES = Path(__file__).parent / "cases"
bench = load("liberty")

MAKE_LIB = "## make lib from an empty cache"
RUN = {"library": "tt, 12.8 MB, 428 cells", "repeat": 1, "revision": "abc", "versions": "OpenSTA 3.1.0",
       "command": "bench/liberty.py", "date": "2000-01-01 00:00 UTC", "cores": 8, "load": (1.0, 2.0)}


def samples(sta=0.5, parse=0.5, round_trip=1.2, memory=171_204):
    return {"sta": [sta], "parse": [parse], "round trip": [round_trip], "read": [0.49], "write": [0.15],
            "read back": [0.41], "compare": [0.13], "peer": [5.7], "sta command": [0.54],
            "check command": [1.4], "memory": [memory]}


def goal_row(text, start):
    [row] = [line for line in text.splitlines() if line.startswith(f"| {start}")]
    return row


# sta output

def test_sta_line_parses():
    assert bench.sta_seconds((CASES / "bench_liberty_sta_good.txt").read_text()) == 0.494132
    assert bench.sta_seconds((CASES / "bench_liberty_sta_warning.txt").read_text()) == 0.00125


@pytest.mark.parametrize("name", ["garbled", "error", "twice"])
def test_garbled_sta_output_raises(name):
    with pytest.raises(bench.BenchError, match="microseconds per iteration"):
        bench.sta_seconds((CASES / f"bench_liberty_sta_{name}.txt").read_text())


def test_empty_or_zero_sta_output_raises():
    with pytest.raises(bench.BenchError, match="printed 0 lines"):
        bench.sta_seconds("")
    with pytest.raises(bench.BenchError, match="cannot take no time"):
        bench.sta_seconds((CASES / "bench_liberty_sta_zero.txt").read_text())


# medians

def test_median_odd_and_even():
    assert bench.median([3.0, 1.0, 2.0]) == 2.0
    assert bench.median([4.0, 1.0, 3.0, 2.0]) == 2.5
    assert bench.median([7.0]) == 7.0
    with pytest.raises(bench.BenchError, match="no figure"):
        bench.median([])


# child output

def test_round_trip_payload():
    output = "some note\n" + (CASES / "bench_liberty_round_trip_equal.json").read_text()
    figures = bench.round_trip_figures(bench.payload(output, "our round trip"))
    assert figures == {"round trip": 1.18, "read": 0.49, "write": 0.15, "read back": 0.41, "compare": 0.13}


def test_round_trip_not_equal_raises():
    result = json.loads((CASES / "bench_liberty_round_trip_not_equal.json").read_text())
    with pytest.raises(bench.BenchError, match="does not report equal:\ncell sky130_fd_sc_hd__inv_8 pin Y"):
        bench.round_trip_figures(result)


def test_round_trip_without_a_part_raises():
    result = json.loads((CASES / "bench_liberty_round_trip_no_write.json").read_text())
    with pytest.raises(bench.BenchError, match="no positive seconds for write"):
        bench.round_trip_figures(result)
    result = json.loads((CASES / "bench_liberty_round_trip_equal.json").read_text())
    result["seconds"]["compare"] = 0
    with pytest.raises(bench.BenchError, match="no positive seconds for compare"):
        bench.round_trip_figures(result)


def test_garbled_payload_raises():
    with pytest.raises(bench.BenchError, match="did not end its output with a JSON line"):
        bench.payload("Traceback (most recent call last):\n", "our parse")
    with pytest.raises(bench.BenchError, match="did not end its output with a JSON line"):
        bench.payload("", "our parse")
    with pytest.raises(bench.BenchError, match="printed no seconds"):
        bench.payload('{"second": 1.0}\n', "our parse")
    with pytest.raises(bench.BenchError, match="positive time"):
        bench.seconds_of(bench.payload('{"seconds": 0.0}\n', "our parse"), "our parse")
    assert bench.seconds_of(bench.payload('{"seconds": 0.25}\n', "our parse"), "our parse") == 0.25


def test_check_output():
    bench.check_output("lib: 428 cells\nround trip: equal\nequal\n")
    for output in ["lib: 428 cells\nround trip: 1 differences\nnot equal\n", ""]:
        with pytest.raises(bench.BenchError, match="did not end with 'equal'"):
            bench.check_output(output)


def test_child_runs_and_a_failing_child_raises():
    output, wall, memory = bench.run([sys.executable, "-c", "print('done')"], "a child")
    assert output == "done\n" and wall > 0 and memory > 0

    with pytest.raises(bench.BenchError, match=r"a child \(.*\) exited with 3:\nhalf way"):
        bench.run([sys.executable, "-c", "import sys; print('half way'); sys.exit(3)"], "a child")
    with pytest.raises(bench.BenchError, match="did not start"):
        bench.run([str(CASES / "no_such_program")], "a child")


def test_missing_sta_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="no sta on PATH"):
        bench.find_sta()


def test_missing_library_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(bench.BenchError, match="PDK_ROOT is not set"):
        bench.find_library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(bench.BenchError, match="is not a file"):
        bench.find_library()


# section and goals

def test_section_table():
    figures = dict(samples(), sta=[0.5, 0.52, 0.49, 0.6, 0.51], parse=[1.0, 0.9, 1.1, 0.95, 1.3])
    text = bench.section(figures, dict(RUN, repeat=5))
    assert text.startswith(bench.HEADING + "\n\nWritten by bench/liberty.py.")
    assert "Each is repeated 5 times" in text
    assert "| OpenSTA read_liberty | 0.510 | 0.490 | 0.600 | 1.00 |" in text
    assert "| our parse | 1.000 | 0.900 | 1.300 | 1.96 |" in text
    assert "| round trip, read back | 0.410 | 0.410 | 0.410 | 0.80 |" in text
    assert "| `python -m cutab check` on the file | 1.400 | 1.400 | 1.400 |" in text
    assert "at commit abc, run on 2000-01-01 00:00 UTC" in text
    assert "was 1.00 before the run and 2.00 after it" in text


@pytest.mark.parametrize("ratio, verdict", [(1.99, "met"), (2.0, "met"), (2.01, "not met")])
def test_parse_goal(ratio, verdict):
    text = bench.section(samples(sta=0.5, parse=ratio * 0.5), RUN)
    assert goal_row(text, "our parse within") == (
        f"| our parse within 2 times OpenSTA's read | {ratio:.2f} times | {verdict} |")


@pytest.mark.parametrize("ratio, verdict", [(2.99, "met"), (3.0, "met"), (3.01, "not met")])
def test_round_trip_goal(ratio, verdict):
    text = bench.section(samples(sta=0.5, round_trip=ratio * 0.5), RUN)
    assert goal_row(text, "our round trip within") == (
        f"| our round trip within 3 times OpenSTA's read | {ratio:.2f} times | {verdict} |")


# 2 GB is 1953125 KiB exactly, and the goal asks for less
@pytest.mark.parametrize("memory, verdict", [(1_953_124, "met"), (1_953_125, "not met"), (1_953_126, "not met")])
def test_memory_goal(memory, verdict):
    text = bench.section(samples(memory=memory), RUN)
    assert goal_row(text, "round-trip memory") == (
        f"| round-trip memory under 2 GB (1953125 KiB) | {memory} KiB ({memory * 1024 / 1e6:.0f} MB) | {verdict} |")


def test_memory_goal_takes_the_largest_process():
    figures = dict(samples(), memory=[171_204, 1_953_200, 171_300])
    assert goal_row(bench.section(figures, RUN), "round-trip memory").endswith("| not met |")


# report file

def test_section_swapped_between_others():
    text = (CASES / "bench_liberty_sections.md").read_text()
    new = bench.section(samples(), RUN)
    result = bench.make_lib.replace_section(text, new, bench.HEADING)

    make_lib_section = text[text.index(MAKE_LIB):text.index(bench.HEADING)]
    assert result.startswith("# Benchmarks\n\n" + make_lib_section + new + "\n")
    assert result.endswith("\n\n## OpenSTA read of the merged library\n\nKept as well.\n")
    assert "99.999" not in result and result.count(bench.HEADING) == 1

    # and make_lib.py swapping its own section keeps ours
    again = bench.make_lib.replace_section(result, MAKE_LIB + "\n\nnew figures\n", MAKE_LIB)
    assert new in again and "new figures" in again and "0.86 at 8 workers" not in again


def test_section_added_after_make_lib():
    text = (CASES / "bench_liberty_sections.md").read_text()
    text = text[:text.index(bench.HEADING)].rstrip("\n") + "\n"
    new = bench.section(samples(), RUN)
    assert bench.make_lib.replace_section(text, new, bench.HEADING) == text + "\n" + new


# whole script with a stand-in sta on the small test library

def use_fake_sta(tmp_path, monkeypatch, name):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / f"bench_liberty_fake_sta_{name}.sh", folder / "sta")
    (folder / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    monkeypatch.setattr(bench, "KIT", "liberty_small.lib")
    report = tmp_path / "bench.md"
    shutil.copy(CASES / "bench_liberty_sections.md", report)
    monkeypatch.setattr(bench, "REPORT", report)
    return report


def test_script_writes_its_section(tmp_path, monkeypatch):
    report = use_fake_sta(tmp_path, monkeypatch, "good")
    bench.main(["--repeat", "1"])
    text = report.read_text()
    assert "The goal of CPU over wall at least 0.8 per worker at one worker per core is met" in text
    assert "| OpenSTA read_liberty | 0.001 | 0.001 | 0.001 | 1.00 |" in text
    assert "liberty_small.lib, 0.0 MB, 1 cells, 3 pins" in text
    assert "Each is repeated 1 times" in text and "99.999" not in text
    assert text.endswith("## OpenSTA read of the merged library\n\nKept as well.\n")


@pytest.mark.parametrize("name, message", [("garbled", "microseconds per iteration"),
                                           ("fails", "exited with 1:\nError: cannot read file")])
def test_failure_writes_nothing(tmp_path, monkeypatch, capsys, name, message):
    report = use_fake_sta(tmp_path, monkeypatch, name)
    with pytest.raises(SystemExit, match=message):
        bench.main(["--repeat", "1"])
    assert report.read_text() == (CASES / "bench_liberty_sections.md").read_text()


def test_missing_sta_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(bench, "REPORT", tmp_path / "bench.md")
    with pytest.raises(SystemExit, match="no sta on PATH"):
        bench.main([])
    assert not (tmp_path / "bench.md").exists()
