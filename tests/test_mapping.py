"""Yosys maps small designs with the committed release library and the companion library beside it.

This tests the repair that made our libraries usable by ABC; the mapping gate with its design and
bounds is a part of its own, which signoff/pending lists as todo:gate:yosys-mapping."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cutab.liberty.reader import read

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
RELEASE = ROOT / "lib" / "new_cells.lib"
COMPANION = ROOT / "lib" / "mapping_cells.lib"
CELL_LINE = re.compile(r"^\s+(\d+)\s{2,}(\S+)\s*$")


def mapped_cells(log: str) -> dict[str, int]:
    """The cell counts of the last statistics that Yosys printed; the counts must add up to its total."""
    sections = log.split("Printing statistics.")
    if len(sections) < 2:
        raise ValueError("Yosys printed no statistics")
    lines = sections[-1].splitlines()
    total_at = next((number for number, line in enumerate(lines) if re.fullmatch(r"\s*\d+ cells\s*", line)), None)
    if total_at is None:
        raise ValueError("the statistics have no count of cells")
    total = int(lines[total_at].split()[0])
    counts: dict[str, int] = {}
    for line in lines[total_at + 1:]:
        match = CELL_LINE.match(line)
        if match is None:
            break
        counts[match[2]] = counts.get(match[2], 0) + int(match[1])
    if sum(counts.values()) != total:
        raise ValueError(f"the statistics list {sum(counts.values())} cells by type and {total} in all")
    return counts


def yosys_map(design: Path, top: str, folder: Path) -> dict[str, int]:
    assert shutil.which("yosys"), "yosys is not on PATH"
    # Yosys keeps merged libraries in a cache under /tmp that it renews by modification time only,
    # so a library copied with an older time would be mapped from the stale copy
    script = (f"libcache -scl -disable; read_verilog {design}; synth -top {top}; "
              f"abc -liberty {RELEASE} -liberty {COMPANION}; stat")
    result = subprocess.run(["yosys", "-p", script], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    return mapped_cells(log)


def ours() -> set[str]:
    return {cell.name for path in (RELEASE, COMPANION) for cell in read(path).groups("cell")}


def test_the_functions_of_the_release_cells_map_to_them(tmp_path):
    counts = yosys_map(CASES / "mapping_functions.v", "mapping_functions", tmp_path)
    assert counts == {"sky130_fd_sc_hd__a21oi_2": 1, "sky130_fd_sc_hd__inv_8": 1,
                      "sky130_fd_sc_hd__mux2i_1": 1, "sky130_fd_sc_hd__xor2_1": 1}


def test_an_adder_maps_to_our_cells_only_with_release_cells_among_them(tmp_path):
    counts = yosys_map(CASES / "mapping_adder4.v", "mapping_adder4", tmp_path)
    assert set(counts) <= ours(), counts
    release = {cell.name for cell in read(RELEASE).groups("cell")}
    assert any(name in release for name in counts), counts


STAT = """
4. Printing statistics.

=== top ===

        +----------Local Count, excluding submodules.
        |
       26 wires
       12 ports
        3 cells
        1   sky130_fd_sc_hd__a21oi_2
        2   $_AND_

End of script.
"""


def test_the_statistics_are_read_with_unmapped_gates_kept():
    assert mapped_cells(STAT) == {"sky130_fd_sc_hd__a21oi_2": 1, "$_AND_": 2}


@pytest.mark.parametrize("log, says", [
    ("End of script.", "no statistics"),
    (STAT.replace("        3 cells\n", ""), "no count of cells"),
    (STAT.replace("        3 cells", "        4 cells"), "3 cells by type and 4 in all"),
])
def test_garbled_statistics_are_refused(log, says):
    with pytest.raises(ValueError, match=says):
        mapped_cells(log)
