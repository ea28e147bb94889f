"""bench/compare_builds.py on two copies of the committed inv_8 with one entry changed."""

from pathlib import Path

import pytest

from bench_scripts import load
from cutab.liberty import reader, writer
from cutab.subset import write_subset

LIBRARY = Path(__file__).parents[1] / "lib" / "new_cells.lib"
bench = load("compare_builds")


@pytest.fixture
def inverter(tmp_path):
    [path] = write_subset(LIBRARY, ["inv_8"], tmp_path / "old")
    return path


def changed(path: Path, folder: Path, table: str, row: int, column: int, factor: float, drop: str | None = None) -> Path:
    """A copy of the library with one entry of the first table of that name scaled, and a table dropped."""
    library = reader.read(path)
    [cell] = list(library.groups("cell"))
    found = [group for group in cell.walk() if group.kind == table]
    values = found[0].attribute("values")
    rows = [[float(text) for text in line.split(",")] for line in (value.text.strip('"') for value in values.values)]
    rows[row][column] *= factor
    found[0].set_complex("values", [", ".join(f"{number:.10g}" for number in line) for line in rows])
    if drop:
        for group in cell.walk():
            group.remove(lambda item: getattr(item, "kind", None) == drop)
    folder.mkdir()
    copy = folder / path.name
    writer.write(library, copy)
    return copy


def row_of(lines: list[str], cell_kind: str) -> list[str]:
    [line] = [line for line in lines if line.startswith(cell_kind)]
    return line.split(" | ")


def test_the_same_library_is_nowhere_apart(inverter):
    lines = bench.compare(inverter, inverter)
    for kind in ("delay", "transition"):
        assert row_of(lines, f"sky130_fd_sc_hd__inv_8 | {kind}")[3] in ("0.000%", "0.000 ps")
    assert row_of(lines, "sky130_fd_sc_hd__inv_8 | energy")[3] == "0.0000 fJ"


@pytest.mark.parametrize("swap", [False, True], ids=["old-first", "new-first"])
def test_one_entry_one_percent_apart_is_found_in_either_order(inverter, tmp_path, swap):
    # cell_fall at the last slew and the last load is 0.57 ns, far above the 10 ps floor
    other = changed(inverter, tmp_path / "new", "cell_fall", -1, -1, 1.01)
    old, new = (other, inverter) if swap else (inverter, other)
    fields = row_of(bench.compare(old, new), "sky130_fd_sc_hd__inv_8 | delay")
    assert fields[3] == ("0.990%" if swap else "1.000%")
    assert fields[4].startswith("1.5, 1.035") and fields[4].endswith("Y cell_fall")


def test_energy_apart_in_femtojoules(inverter, tmp_path):
    # the first fall_power entry scaled by 1.5: the old value in fJ by hand
    library = reader.read(inverter)
    [table] = [group for group in next(library.groups("cell")).walk() if group.kind == "fall_power"][:1]
    first = float(table.attribute("values").values[0].text.strip('"').split(",")[0])
    other = changed(inverter, tmp_path / "new", "fall_power", 0, 0, 1.5)
    fields = row_of(bench.compare(inverter, other), "sky130_fd_sc_hd__inv_8 | energy")
    # the library's energy unit is the pJ of its capacitance unit and volt
    assert fields[3] == f"{abs(first) * 0.5 * 1e3:.4f} fJ"


def test_a_table_in_one_library_only_is_named(inverter, tmp_path):
    other = changed(inverter, tmp_path / "new", "cell_fall", 0, 0, 1.0, drop="rise_power")
    assert any(line.startswith("tables in one library only: 1") for line in bench.compare(inverter, other))


def test_a_garbled_library_fails(inverter, tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text("library (x) { cell (y) { pin (A) ")
    assert bench.main([str(inverter), str(broken)]) == 1
