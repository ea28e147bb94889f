from pathlib import Path

import pytest

from cutab import cli
from cutab.pending import PendingError, Row, compare, read_rows, update_misses

CASES = Path(__file__).parent / "cases"
INV = "sky130_fd_sc_hd__inv_8"
A21 = "sky130_fd_sc_hd__a21oi_2"
FALL = f"miss:timing:{INV}/Y/A/fall"


def rows(*keys: str) -> list[Row]:
    return [Row(key, "a reason", number) for number, key in enumerate(keys, 1)]


def test_locked_list_reads(tmp_path):
    listed = read_rows(Path(__file__).parents[1] / "signoff" / "pending")
    assert listed and all(row.key and row.reason for row in listed)


@pytest.mark.parametrize("name, message", [("pending_garbled.txt", ":3: a row needs a key and a reason"),
                                           ("pending_absent.txt", "no such file")])
def test_garbled_or_missing_list_fails(name, message):
    with pytest.raises(PendingError, match=message):
        read_rows(CASES / name)


def test_misses_are_replaced_by_cell_and_family(tmp_path):
    path = tmp_path / "misses.txt"
    update_misses(path, INV, "timing", [(FALL, "1.14 of the bound")])
    update_misses(path, INV, "power", [(f"miss:power:{INV}/Y/A/rise", "1.30 of the bound")])
    update_misses(path, A21, "timing", [(f"miss:timing:{A21}/Y/B1/fall", "1.01 of the bound")])
    assert [row.key for row in read_rows(path)] == [f"miss:power:{INV}/Y/A/rise", f"miss:timing:{A21}/Y/B1/fall", FALL]

    update_misses(path, INV, "timing", [])
    assert [row.key for row in read_rows(path)] == [f"miss:power:{INV}/Y/A/rise", f"miss:timing:{A21}/Y/B1/fall"]
    assert path.read_text().startswith("# Written by cutab timing and cutab power")


def test_misses_of_another_cell_refused(tmp_path):
    with pytest.raises(PendingError, match="is not a power miss of"):
        update_misses(tmp_path / "misses.txt", INV, "power", [(FALL, "1.14 of the bound")])


def test_listed_miss_passes():
    assert compare(rows(FALL), rows("todo:scale", FALL)) == []


def test_miss_without_a_row_fails():
    [problem] = compare(rows(FALL), rows("todo:scale"))
    assert problem.startswith(FALL) and "has no row" in problem


@pytest.mark.parametrize("row", [FALL, "miss:*", f"miss:timing:{INV}/Y/A"])
def test_row_without_a_miss_fails(row):
    [problem] = compare([], rows("todo:scale", row))
    assert row in problem and "names no table that misses" in problem


def test_command_exit_status(tmp_path, capsys):
    misses = tmp_path / "misses.txt"
    update_misses(misses, INV, "timing", [(FALL, "1.14 of the bound")])
    pending = tmp_path / "pending"
    pending.write_text(f"todo:scale    not built yet\n{FALL}    left out, 1.14 of the bound\n")
    assert cli.main(["misses", str(misses), "--pending", str(pending)]) == 0

    pending.write_text("todo:scale    not built yet\n")
    assert cli.main(["misses", str(misses), "--pending", str(pending)]) == 1
    assert "has no row" in capsys.readouterr().err

    assert cli.main(["misses", str(tmp_path / "absent.txt"), "--pending", str(pending)]) == 1
