import re
import subprocess
from pathlib import Path

STAGE = Path(__file__).parents[1] / "tools" / "stage"


def stage(*arguments: str) -> subprocess.CompletedProcess:
    return subprocess.run([str(STAGE), *arguments], capture_output=True, text=True)


def test_a_passing_stage_prints_one_line_with_its_time():
    result = stage("pytest", "sleep", "0.3")
    assert result.returncode == 0
    found = re.fullmatch(r"stage pytest: (\d+)\.(\d) s\n", result.stdout)
    assert found and 0.2 <= float(f"{found[1]}.{found[2]}") < 5.0


def test_a_failing_stage_passes_its_status_on():
    result = stage("check", "sh", "-c", "exit 3")
    assert result.returncode == 3
    assert re.fullmatch(r"stage check: \d+\.\d s, exit status 3\n", result.stdout)


def test_a_stage_without_a_command_fails():
    result = stage("timing")
    assert result.returncode == 2 and "usage" in result.stderr and result.stdout == ""
