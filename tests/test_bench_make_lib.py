import shutil
from pathlib import Path

import pytest

from bench_scripts import load

CASES = Path(__file__).parent / "cases"
make_lib = load("make_lib")

CELL = "sky130_fd_sc_hd__inv_8.tt_025C_1v80"
NEW = make_lib.HEADING + "\n\nnew figures\n"


def test_report_line_parses():
    assert make_lib.read_report(CASES / "bench_timing_good.txt") == {"run": 509, "settle": 3, "step": 120,
                                                                     "ngspice": 250.3}
    assert make_lib.read_report(CASES / "bench_power_good.txt") == {"run": 0, "settle": 0, "step": 0,
                                                                    "ngspice": 0.0}


def test_reports_sum_timing_and_power(tmp_path):
    shutil.copy(CASES / "bench_timing_good.txt", tmp_path / f"{CELL}.timing.txt")
    shutil.copy(CASES / "bench_power_good.txt", tmp_path / f"{CELL}.power.txt")
    shutil.copy(CASES / "bench_timing_garbled.txt", tmp_path / f"{CELL}.refine.txt")
    assert make_lib.read_reports(tmp_path) == {"run": 509, "settle": 3, "step": 120, "ngspice": 250.3}


def test_garbled_line_raises(tmp_path):
    with pytest.raises(make_lib.BenchError, match="second line does not read"):
        make_lib.read_report(CASES / "bench_timing_garbled.txt")

    shutil.copy(CASES / "bench_timing_garbled.txt", tmp_path / f"{CELL}.timing.txt")
    shutil.copy(CASES / "bench_power_good.txt", tmp_path / f"{CELL}.power.txt")
    with pytest.raises(make_lib.BenchError, match="second line does not read"):
        make_lib.read_reports(tmp_path)


def test_one_line_report_raises(tmp_path):
    path = tmp_path / f"{CELL}.timing.txt"
    path.write_text("cell sky130_fd_sc_hd__inv_8 at tt_025C_1v80\n")
    with pytest.raises(make_lib.BenchError, match="second line does not read"):
        make_lib.read_report(path)


def test_missing_report_raises(tmp_path):
    with pytest.raises(make_lib.BenchError, match="holds no timing or power report"):
        make_lib.read_reports(tmp_path)
    with pytest.raises(make_lib.BenchError, match="holds no timing or power report"):
        make_lib.read_reports(tmp_path / "reports")

    shutil.copy(CASES / "bench_timing_good.txt", tmp_path / f"{CELL}.timing.txt")
    with pytest.raises(make_lib.BenchError, match=f"do not pair up for {CELL}"):
        make_lib.read_reports(tmp_path)


def test_section_between_others_is_replaced():
    text = (CASES / "bench_sections.md").read_text()
    result = make_lib.replace_section(text, NEW, make_lib.HEADING)
    before, after = text.split(make_lib.HEADING)
    assert result.startswith(before)
    assert result.endswith("\n\n## OpenSTA read of the merged library\n\nKept as well.\n")
    assert "99.9" not in result and result.count(make_lib.HEADING) == 1
    assert before + NEW in result


def test_section_added_when_absent():
    assert make_lib.replace_section(None, NEW, make_lib.HEADING) == "# Benchmarks\n\n" + NEW
    assert make_lib.replace_section("# Benchmarks\n\n## other\n\ntext\n", NEW, make_lib.HEADING) == (
        "# Benchmarks\n\n## other\n\ntext\n\n" + NEW)


def test_section_table_and_goal():
    row = {"workers": 8, "wall": 100.0, "cpu": 720.0, "per_worker": 0.9, "run": 509, "settle": 3, "step": 120,
           "ngspice": 576.0, "ngspice_share": 0.8}
    text = make_lib.section([row], "bench/make_lib.py", "abc", "2000-01-01 00:00 UTC", 8)
    assert "| 8 | 100.0 | 720.0 | 0.90 | 509 | 3 | 120 | 576.0 | 0.80 |" in text
    assert "one worker per core is met (0.90 at 8 workers)" in text
    text = make_lib.section([dict(row, per_worker=0.5)], "bench/make_lib.py", "abc", "2000-01-01 00:00 UTC", 8)
    assert "is not met (0.50 at 8 workers)" in text
    text = make_lib.section([dict(row, workers=2)], "bench/make_lib.py", "abc", "2000-01-01 00:00 UTC", 8)
    assert "is not checked, because no run used 8 workers" in text


ROW = {"workers": 8, "wall": 100.0, "cpu": 720.0, "per_worker": 0.9, "run": 1000, "settle": 3, "step": 100,
       "ngspice": 600.0, "ngspice_share": 0.8}


@pytest.mark.parametrize("step, met", [(100, True), (101, False)])
def test_rerun_target_just_past_its_limit(step, met):
    before = dict(ROW, revision="old", step=900, ngspice=900.0)
    text = make_lib.section([dict(ROW, step=step)], "bench/make_lib.py", "new", "2000-01-01 00:00 UTC", 8, before)
    assert "| old | 8 | 1000 | 3 | 900 | 900.0 |" in text and f"| new | 8 | 1000 | 3 | {step} | 600.0 |" in text
    assert f"the target of at most 10% is {'met' if met else 'not met'}" in text


@pytest.mark.parametrize("ngspice, met", [(600.0, True), (600.1, False)])
def test_cpu_target_just_past_its_limit(ngspice, met):
    before = dict(ROW, revision="old", ngspice=900.0)
    text = make_lib.section([dict(ROW, ngspice=ngspice)], "bench/make_lib.py", "new", "2000-01-01 00:00 UTC", 8,
                            before)
    assert f"the target of at most 0.67 is {'met' if met else 'not met'}" in text


def test_cpu_target_reads_before_and_after_in_their_order():
    # the later commit's CPU over the earlier's, never the other way round
    before = dict(ROW, revision="old", ngspice=600.0)
    text = make_lib.section([dict(ROW, ngspice=900.0)], "bench/make_lib.py", "new", "2000-01-01 00:00 UTC", 8, before)
    assert "ngspice CPU: 1.50 of the earlier commit's" in text and "0.67 is not met" in text


def test_comparison_needs_a_run_at_the_same_worker_count():
    before = dict(ROW, revision="old", workers=4)
    with pytest.raises(make_lib.BenchError, match="ran at 4 workers"):
        make_lib.section([ROW], "bench/make_lib.py", "new", "2000-01-01 00:00 UTC", 8, before)
