import re
from pathlib import Path

import pytest

from bench_scripts import load

CASES = Path(__file__).parent / "cases"
check_kit = load("check_kit")

HD = Path("pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
HDLL = Path("pdk/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz")
BROKEN = Path("pdk/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz")


def case(name: str) -> str:
    return (CASES / name).read_text()


def judged(name: str, path: Path = HD, status: int = 0, rss: int = 976563):
    library = "sky130_fd_sc_hdll" if path.name.endswith(".gz") else "sky130_fd_sc_hd"
    return check_kit.judge(library, path, status, case(name), "", rss)


# reports
def test_equal_report_parses():
    report = check_kit.parse_report(case("check_kit_equal.txt"))
    assert report.path == str(HDLL)
    assert report.counts == {"cells": 324, "pins": 1383, "timing": 2568, "internal_power": 3110, "tables": 14575}
    assert report.seconds["round trip"] == 1.76
    assert report.seconds["peer read"] == 10.47
    assert len(report.seconds) == 7
    assert (report.round_trip, report.peer, report.last) == ([], [], "equal")


def test_report_with_differences_parses():
    report = check_kit.parse_report(case("check_kit_differences.txt"))
    assert report.round_trip == ["cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing(A)/cell_rise/values[3]: 0.0412 != 0.0413"]
    assert report.peer == ["cell(sky130_fd_sc_hd__a21o_1)/pin(X)/function: (A1&A2) | B1 != (A1&A2)|B1",
                           "cell(sky130_fd_sc_hd__buf_1)/area: missing on the right"]
    assert report.last == "not equal"


@pytest.mark.parametrize("name, message", [
    ("check_kit_garbled.txt", r"line 2 has a step that does not read 'NAME X.XX s'.*'read 0.42'"),
    ("check_kit_miscounted.txt", "line 4 gives 2 round trip differences but 1 are listed"),
    ("check_kit_no_peer.txt", "line 2 does not read 'time: ..., round trip X s, peer read X s"),
    ("check_kit_contradicted.txt", "the last line says 'equal', which the verdicts above it contradict"),
    ("check_kit_read_error.err", "line 1 does not read 'PATH: N cells"),
])
def test_garbled_report_raises(name, message):
    with pytest.raises(check_kit.ReportError, match=message):
        check_kit.parse_report(case(name))


def test_report_cut_short_raises():
    lines = case("check_kit_equal.txt").splitlines(keepends=True)
    with pytest.raises(check_kit.ReportError, match="line 1 does not read"):
        check_kit.parse_report("")
    with pytest.raises(check_kit.ReportError, match="line 2 does not read .* the report ends there"):
        check_kit.parse_report(lines[0])
    with pytest.raises(check_kit.ReportError, match="line 4 should start with 'peer: ': the report ends there"):
        check_kit.parse_report("".join(lines[:3]))
    with pytest.raises(check_kit.ReportError, match="line 6 follows the last line: 'equal'"):
        check_kit.parse_report("".join(lines) + "equal\n")


def test_garbled_report_is_an_error_of_its_file():
    result = judged("check_kit_garbled.txt")
    assert not result.equal and result.report is None
    assert result.error.startswith("report not parsed: line 2 has a step")


def test_report_of_another_file_is_an_error():
    result = judged("check_kit_equal.txt", HD)
    assert not result.equal
    assert result.error == f"report not parsed: it names {HDLL}, not the file checked"


# verdicts
def test_equal_report_with_exit_0_is_equal():
    assert judged("check_kit_equal.txt", HDLL).equal


def test_nonzero_exit_is_not_equal():
    result = judged("check_kit_equal.txt", HDLL, status=1)
    assert not result.equal
    assert result.reason() == "exit status 1"
    assert check_kit.judge("sky130_fd_sc_hd", HD, -9, "", "", 0).reason() == \
        "failed with killed by SIGKILL: no output"


def test_missing_last_line_is_not_equal():
    result = judged("check_kit_no_last_line.txt", HDLL)
    assert result.report.last is None
    assert not result.equal
    assert result.reason() == "the report has no last line"


def test_read_error_stands_with_its_message():
    result = check_kit.judge("sky130_fd_sc_hdll", BROKEN, 1, "", case("check_kit_read_error.err"), 51200)
    assert not result.equal and result.report is None
    assert result.error == ("not read: 1:1: not a readable gzip file "
                            "(Compressed file ended before the end-of-stream marker was reached)")


def test_crash_names_the_last_line_of_stderr():
    stderr = "Traceback (most recent call last):\n  File \"x.py\", line 1\nMemoryError\n"
    result = check_kit.judge("sky130_fd_sc_hd", HD, 1, "", stderr, 0)
    assert result.error == "failed with exit status 1: MemoryError"


# kit folders
def kit(root: Path, hd: list[str], hdll: list[str]) -> None:
    for (_, folder, _), names in zip(check_kit.KIT, (hd, hdll)):
        (root / folder).mkdir(parents=True)
        for name in names:
            (root / folder / name).write_text("")


def test_kit_files_are_found(tmp_path):
    kit(tmp_path, ["b.lib", "a.lib", "c.lib.gz"], ["d.lib.gz", "e.lib"])
    found = [(library, path.name) for library, path in check_kit.kit_files(tmp_path)]
    assert found == [("sky130_fd_sc_hd", "a.lib"), ("sky130_fd_sc_hd", "b.lib"), ("sky130_fd_sc_hdll", "d.lib.gz")]


@pytest.mark.parametrize("hd, hdll, empty", [
    (["a.lib"], [], "sky130_fd_sc_hdll/nldm holds no *.lib.gz file"),
    ([], ["d.lib.gz"], "sky130_fd_sc_hd/lib holds no *.lib file"),
    (["a.lib.gz"], ["a.lib"], "sky130_fd_sc_hd/lib holds no *.lib file"),
])
def test_empty_kit_folder_raises(tmp_path, hd, hdll, empty):
    kit(tmp_path, hd, hdll)
    with pytest.raises(check_kit.KitError, match=re.escape(empty)):
        check_kit.kit_files(tmp_path)


def test_missing_kit_folder_raises(tmp_path):
    with pytest.raises(check_kit.KitError, match="holds no"):
        check_kit.kit_files(tmp_path)


def test_output_names_must_differ(tmp_path):
    kit(tmp_path, ["a.lib"], ["a.lib.gz"])
    with pytest.raises(check_kit.KitError, match="share the output name a"):
        check_kit.kit_files(tmp_path)


# table
def test_row_of_equal_file():
    assert check_kit.row(judged("check_kit_equal.txt", HDLL, rss=303760)) == (
        "| sky130_fd_sc_hdll | sky130_fd_sc_hdll__tt_025C_1v80.lib.gz | 324 | 14575 | 1.76 | 10.47 "
        "| equal | equal | 0.31 |")


def test_row_of_file_with_differences():
    assert check_kit.row(judged("check_kit_differences.txt", status=1)) == (
        "| sky130_fd_sc_hd | sky130_fd_sc_hd__tt_025C_1v80.lib | 428 | 11100 | 1.17 | 6.03 "
        "| 1 difference | 2 differences | 1.00 |")


def test_row_of_file_not_read():
    result = check_kit.judge("sky130_fd_sc_hdll", BROKEN, 1, "", case("check_kit_read_error.err"), 51200)
    assert check_kit.row(result) == (
        "| sky130_fd_sc_hdll | sky130_fd_sc_hdll__ff_100C_1v95.lib.gz | no report | no report | no report "
        "| no report | not read: 1:1: not a readable gzip file (Compressed file ended before the end-of-stream "
        "marker was reached) | no report | 0.05 |")


def test_pipe_in_an_error_is_escaped():
    result = check_kit.judge("sky130_fd_sc_hd", HD, 1, "", "cutab check: x: a | b\n", 0)
    assert "| not read: x: a \\| b |" in check_kit.row(result)


# closing line
def test_closing_line_when_every_file_is_equal():
    results = [judged("check_kit_equal.txt", HDLL)] * 2
    assert check_kit.closing(results) == [
        "All 2 files are equal both ways, after our round trip and in liberty-parser's reading."]


def test_closing_line_names_files_not_equal():
    results = [judged("check_kit_equal.txt", HDLL),
               judged("check_kit_differences.txt", status=1),
               check_kit.judge("sky130_fd_sc_hdll", BROKEN, 1, "", case("check_kit_read_error.err"), 0)]
    assert check_kit.closing(results) == [
        "1 of 3 files are equal both ways. These are not:", "",
        "- sky130_fd_sc_hd__tt_025C_1v80.lib: round trip "
        "`cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing(A)/cell_rise/values[3]: 0.0412 != 0.0413`; "
        "peer `cell(sky130_fd_sc_hd__a21o_1)/pin(X)/function: (A1&A2) | B1 != (A1&A2)|B1`, "
        "`cell(sky130_fd_sc_hd__buf_1)/area: missing on the right`; exit status 1",
        "- sky130_fd_sc_hdll__ff_100C_1v95.lib.gz: not read: 1:1: not a readable gzip file "
        "(Compressed file ended before the end-of-stream marker was reached)"]


def test_closing_line_shows_the_first_differences_only():
    result = judged("check_kit_differences.txt", status=1)
    for count in (3, 4):
        result.report.round_trip = [f"cell(c{index})/area: 1 != 2" for index in range(count)]
        shown = result.reason().split(";")[0]
        assert shown.count("`") == 6
        assert shown.endswith("and 1 more") == (count == 4)


def test_document_names_its_writer_and_run():
    text = check_kit.document([judged("check_kit_equal.txt", HDLL)], "bench/check_kit.py --workers 4",
                              "0123abc (with uncommitted changes)", "2000-01-01 00:00 UTC", 4, 80.4)
    lines = text.splitlines()
    assert lines[0].startswith("# ")
    assert "Written by bench/check_kit.py." in text
    assert "`bench/check_kit.py --workers 4` at commit 0123abc (with uncommitted changes)" in text
    assert "run on 2000-01-01 00:00 UTC with 4 files at a time" in text
    assert "took 80 s" in text
    assert lines[-1].startswith("All 1 files are equal both ways")


def test_commit_comes_from_make_lib():
    assert re.fullmatch(r"[0-9a-f]{40}( \(with uncommitted changes\))?", check_kit.commit())


# arguments
def test_worker_count_below_one_is_refused(capsys):
    assert check_kit.parse_arguments(["--workers", "1", "--pdk-root", "pdk"]).workers == 1
    with pytest.raises(SystemExit) as stop:
        check_kit.parse_arguments(["--workers", "0", "--pdk-root", "pdk"])
    assert stop.value.code == 2
    assert "the worker count must be at least 1" in capsys.readouterr().err


def test_missing_pdk_root_is_refused(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit) as stop:
        check_kit.parse_arguments([])
    assert stop.value.code == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# one real run, on a small file
def test_small_file_through_cutab_check(tmp_path):
    path = CASES / "liberty_small.lib"
    result = check_kit.run("small", path, tmp_path)
    assert result.status == 0 and result.error is None
    assert result.equal
    assert (result.report.counts["cells"], result.report.counts["tables"]) == (1, 4)
    assert result.rss > 0
    assert (tmp_path / "liberty_small.txt").read_text().splitlines()[-1] == "equal"
    assert (tmp_path / "liberty_small.err").read_text() == ""
