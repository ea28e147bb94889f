import gzip
import re
import subprocess
import sys
from pathlib import Path

import pytest

import cutab.liberty.peer
import cutab.liberty.writer
from cutab.check import check, count
from cutab.liberty.compare import differences
from cutab.liberty.reader import read
from cutab.liberty.tree import Group
from test_liberty_reader import GARBLED

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SMALL = CASES / "liberty_small.lib"


def run_cutab(*arguments):
    return subprocess.run([sys.executable, "-m", "cutab", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


# counts and report
def test_counts_of_the_small_library():
    # one cell, pins A, B and Y, timing from A and B, one internal_power group with two tables
    counts = count(read(SMALL))
    assert (counts.cells, counts.pins, counts.timing, counts.internal_power, counts.tables) == (1, 3, 2, 1, 4)


def test_counts_of_inv_8_in_the_kit(kit_library):
    # inv_8: pins A and Y, and on Y one timing group with four tables and one internal_power group with two
    one = kit_library.group("cell", "sky130_fd_sc_hd__inv_8")
    counts = count(Group("library", [], [one]))
    assert (counts.cells, counts.pins, counts.timing, counts.internal_power, counts.tables) == (1, 2, 1, 1, 6)


def test_equal_small_library_exits_zero():
    result = run_cutab("check", SMALL)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == f"{SMALL}: 1 cells, 3 pins, 2 timing groups, 1 internal_power groups, 4 tables"
    assert re.fullmatch(r"time: read \S+ s, write \S+ s, read back \S+ s, compare \S+ s, round trip \S+ s", lines[1])
    assert lines[2:] == ["round trip: equal", "equal"]


def test_peer_agrees_on_the_small_library():
    result = run_cutab("check", "--peer", SMALL)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-3:] == ["round trip: equal", "peer: equal", "equal"]
    assert "peer read" in result.stdout.splitlines()[1]


def test_gzipped_input_and_output(tmp_path):
    packed = tmp_path / "small.lib.gz"
    packed.write_bytes(gzip.compress(SMALL.read_bytes()))
    kept = tmp_path / "kept.lib.gz"
    result = run_cutab("check", packed, "-o", kept)
    assert result.returncode == 0, result.stderr
    assert differences(read(SMALL), read(kept)) == []


# differences
def test_round_trip_difference_listed_with_its_path(monkeypatch):
    write = cutab.liberty.writer.format_library

    def shifted(library):
        return write(library).replace("0.0455936000", "0.0455937000", 1)

    monkeypatch.setattr(cutab.liberty.writer, "format_library", shifted)
    result = check(SMALL)
    assert result.differences == [
        "cell(small_nand2)/pin(Y)/timing(A,combinational)/cell_rise/values[0][1]: 0.0455936000 != 0.0455937000"]
    assert not result.equal
    assert result.report().splitlines()[-3:] == [
        "round trip: cell(small_nand2)/pin(Y)/timing(A,combinational)/cell_rise/values[0][1]: 0.0455936000 != 0.0455937000",
        "round trip: 1 differences", "not equal"]


def test_peer_difference_makes_the_check_fail(monkeypatch):
    read_by_peer = cutab.liberty.peer.from_peer

    def dropped(text):
        library = read_by_peer(text)
        library.group("cell", "small_nand2").remove(lambda item: getattr(item, "name", None) == "area")
        return library

    monkeypatch.setattr(cutab.liberty.peer, "from_peer", dropped)
    result = check(SMALL, peer=True)
    assert result.differences == []
    assert result.peer_differences == ["cell(small_nand2)/area: missing on the right"]
    assert not result.equal and result.report().splitlines()[-1] == "not equal"


# garbled and missing input
@pytest.mark.parametrize("name, position, phrase", GARBLED)
def test_garbled_file_fails_with_file_line_and_column(name, position, phrase):
    path = CASES / name
    assert path.is_file(), f"test input {path} is missing"
    result = run_cutab("check", path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"cutab check: {path}:{position}: "), result.stderr
    assert phrase in result.stderr


def test_missing_file_fails():
    path = CASES / "liberty_absent.lib"
    assert not path.exists()
    result = run_cutab("check", path)
    assert result.returncode == 1
    assert result.stderr == f"cutab check: {path}: No such file or directory\n"


def test_file_that_is_not_gzip_fails(tmp_path):
    path = tmp_path / "small.lib.gz"
    path.write_bytes(SMALL.read_bytes())
    result = run_cutab("check", path)
    assert result.returncode == 1
    assert result.stderr.startswith(f"cutab check: {path}:1:1: not a readable gzip file")
