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


# the libraries given to verify, before any run
ROOT = Path(__file__).parent.parent


def verify_libraries(paths, kit_path, tmp_path):
    from cutab.verify import verify
    return verify(paths, "tt_025C_1v80", kit_path, ROOT / "signoff" / "pending", ROOT / "spec" / "gates.toml",
                  tmp_path / "build", workers=1, quiet=True)


def test_a_cell_in_two_of_the_libraries_given_is_refused(kit_path, tmp_path):
    companion = ROOT / "lib" / "mapping_cells.lib"
    with pytest.raises(VerifyError, match="sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__nand2_1 also in another library"):
        verify_libraries([companion, companion], kit_path, tmp_path)


def test_a_library_without_cells_is_refused(kit_path, tmp_path):
    text = (ROOT / "lib" / "mapping_cells.lib").read_text()
    empty = tmp_path / "empty.lib"
    empty.write_text(text[:text.index('    cell ("')] + "}\n")
    with pytest.raises(VerifyError, match="empty.lib: the library has no cells"):
        verify_libraries([empty], kit_path, tmp_path)
