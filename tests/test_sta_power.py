import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cutab.characterise.writing import remove_output_power
from cutab.liberty.reader import read
from cutab.liberty.tree import Group
from cutab.liberty.writer import write

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "sta_power_xor2_1.lib"
SCRIPT = CASES / "sta_power_xor2_1.tcl"
CELL = "sky130_fd_sc_hd__xor2_1"

# Middle entries of X's power tables (pJ), at the script's slew and load
RISE = {"A": 0.0123, "B": 0.0181}
FALL = {"A": -0.0047, "B": -0.0029}

# activity 0.2 per 10 ns period, and every toggle of A or B toggles X
TOGGLES = 0.2 / 10e-9

NUMBER = r"[-+]?\d+\.\d+e[-+]\d+"
ROW = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+u1\s*$")
HEADING = re.compile(r"^\s*Internal\s+Switching\s+Leakage\s+Total\s*$")


def report_power(library: Path, folder: Path) -> tuple[dict[str, float], str]:
    assert shutil.which("sta"), "sta is not on PATH"
    script = folder / "power.tcl"
    script.write_text(f"set library {{{library}}}\nsource {{{SCRIPT}}}\n")
    result = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(script)],
        cwd=folder, capture_output=True, text=True,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    complaints = [line for line in output.splitlines() if "Error" in line or "Warning" in line]
    assert not complaints, output

    # one heading and one row for u1, every figure a number
    lines = output.splitlines()
    assert sum(bool(HEADING.match(line)) for line in lines) == 1, f"no power heading in:\n{output}"
    rows = [match for match in map(ROW.match, lines) if match]
    assert len(rows) == 1, f"no single power row for u1 in:\n{output}"
    internal, switching, leakage, total = (float(text) for text in rows[0].groups())
    assert total == pytest.approx(internal + switching + leakage, rel=1e-5, abs=1e-12), output
    return {"internal": internal, "switching": switching, "leakage": leakage}, output


def booked(rise: dict[str, float], fall: dict[str, float]) -> tuple[float, list[str]]:
    watts, terms = 0.0, []
    for pin in ("A", "B"):
        term = (rise[pin] + fall[pin]) / 2 * 1e-12 * TOGGLES
        terms.append(f"{pin}: ({rise[pin]} + {fall[pin]}) / 2 pJ * {TOGGLES:g} /s = {term:.6e} W")
        watts += term
    return watts, terms


def power_group(cell: Group, related: str) -> Group:
    [found] = [group for group in cell.group("pin", "X").groups("internal_power")
               if group.get("related_pin") == related]
    return found


def test_internal_power_is_the_hand_calculation(tmp_path):
    power, output = report_power(LIBRARY, tmp_path)
    expected, terms = booked(RISE, FALL)
    assert power["internal"] == pytest.approx(expected, rel=0.01), (
        "\n".join(terms) + f"\nsum {expected:.6e} W, sta booked {power['internal']:.6e} W\n{output}"
    )


def test_power_miss_removes_the_whole_output(tmp_path):
    library = read(LIBRARY)
    cell = library.group("cell", CELL)
    correct, _ = booked(RISE, FALL)

    # one table left out, as the old flow did
    fall = power_group(cell, "A").group("fall_power")
    assert power_group(cell, "A").remove(lambda item: item is fall) == 1
    write(library, tmp_path / "without_fall.lib")
    power, output = report_power(tmp_path / "without_fall.lib", tmp_path)

    # OpenSTA books the missing table as zero and still halves the pair
    zeroed, terms = booked(RISE, {**FALL, "A": 0.0})
    message = "\n".join(terms + [f"sum {zeroed:.6e} W, correct {correct:.6e} W, "
                                  f"sta booked {power['internal']:.6e} W", output])
    assert power["internal"] != 0.0, message
    assert abs(power["internal"] - correct) > 0.1 * correct, message
    assert power["internal"] == pytest.approx(zeroed, rel=0.01), message

    # every group of X taken off
    assert remove_output_power(cell, "X") == 2
    write(library, tmp_path / "without_power.lib")
    written = read(tmp_path / "without_power.lib").group("cell", CELL)
    assert list(written.group("pin", "X").groups("internal_power")) == []
    power, output = report_power(tmp_path / "without_power.lib", tmp_path)
    assert power["internal"] == 0.0, output
