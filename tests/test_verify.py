from pathlib import Path

import pytest

from cutab.characterise.gates import GateError, Gates, kit_passes
from cutab.pending import PendingError
from cutab.verify import VerifyError, kit_arcs, listed_problems, pending_misses

CASES = Path(__file__).parent / "cases"
GATES = Gates(relative=0.05, absolute=2e-15, least_points=12, least_in_last=4, kit_median=0.40)
XOR = "sky130_fd_sc_hd__xor2_1"


# the kit median's bound
@pytest.mark.parametrize("median, passes", [(0.3999, True), (0.40, True), (0.4001, False)])
def test_kit_median_bound(median, passes):
    assert kit_passes(median, GATES) == passes


def test_kit_median_of_nan_fails():
    with pytest.raises(GateError, match="not a finite number"):
        kit_passes(float("nan"), GATES)


# the pending list's power misses
def test_power_misses_are_read_by_cell():
    assert pending_misses(CASES / "pending_power_good.txt") == {XOR: {("X", "A", "fall"), ("X", "B", "fall")}}


def test_garbled_power_miss_fails():
    with pytest.raises(VerifyError, match=r"pending_power_garbled.txt:2: miss:power:sky130_fd_sc_hd__xor2_1/X/A does not read"):
        pending_misses(CASES / "pending_power_garbled.txt")


def test_missing_pending_list_fails():
    with pytest.raises(PendingError, match="no such file"):
        pending_misses(CASES / "pending_absent.txt")


def test_listed_arc_must_exist_and_be_left_out(kit_library):
    arcs = kit_arcs(kit_library.group("cell", XOR))
    assert arcs == {("X", pin, direction) for pin in "AB" for direction in ("rise", "fall")}
    written = {("X", "A", "rise"), ("X", "B", "rise")}
    assert listed_problems(XOR, arcs, written, {("X", "A", "fall"), ("X", "B", "fall")}) == []
    assert listed_problems(XOR, arcs, written | {("X", "A", "fall")}, {("X", "A", "fall")}) == [
        f"pending list: miss:power:{XOR}/X/A/fall stands on the list, and its table is in the written library"]
    assert listed_problems(XOR, arcs, written, {("X", "C", "fall")}) == [
        f"pending list: miss:power:{XOR}/X/C/fall names no arc of the cell"]
