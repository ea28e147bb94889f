import copy

import pytest

from cutab.liberty.compare import differences
from cutab.liberty.reader import read
from cutab.merge import MergeError, merge, merge_files
from cutab.liberty.writer import write
from cutab.subset import header_of, skeleton_cell, subset

INV, A21 = "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_2"


@pytest.fixture(scope="module")
def kit(kit_library):
    return kit_library


@pytest.fixture(scope="module")
def cells(kit):
    return subset(kit, ["inv_8", "a21oi_2"])


def test_two_kit_cells_merge_with_header_unchanged(kit, cells):
    merged = merge([(INV, cells[INV]), (A21, cells[A21])])
    assert [cell.name for cell in merged.groups("cell")] == [INV, A21]
    assert differences(header_of(kit, skeleton=False), header_of(merged, skeleton=False)) == []
    for name in (INV, A21):
        assert differences(kit.group("cell", name), merged.group("cell", name)) == []


def test_merge_files_writes_what_reads_back(cells, tmp_path):
    paths = []
    for name, library in cells.items():
        paths.append(tmp_path / f"{name}.lib")
        write(library, paths[-1])
    merged = merge_files(paths, tmp_path / "out" / "merged.lib")
    assert [cell.name for cell in merged.groups("cell")] == [INV, A21]
    assert differences(merged, read(tmp_path / "out" / "merged.lib")) == []


def test_skeleton_cell_refused_with_the_table_path(kit, cells):
    # the kit header with the skeleton of inv_8, so that only its tables are wrong
    skeleton = header_of(kit, skeleton=False)
    skeleton.items.append(skeleton_cell(kit.group("cell", INV)))
    with pytest.raises(MergeError) as error:
        merge([(A21, cells[A21]), ("inv_skeleton", skeleton)])
    assert f"cell({INV})/pin(Y)/timing(A)/cell_rise" in str(error.value)
    assert "inv_skeleton" in str(error.value)


def test_differing_headers_refused_listing_the_difference(cells):
    changed = copy.deepcopy(cells[INV])
    changed.set("nom_voltage", "1.9500000000")
    with pytest.raises(MergeError) as error:
        merge([(A21, cells[A21]), ("changed", changed)])
    message = str(error.value)
    assert "changed" in message and "nom_voltage" in message and "1.95" in message


def test_same_cell_twice_refused(cells):
    with pytest.raises(MergeError, match=f"cell {INV} is also in first"):
        merge([("first", cells[INV]), ("second", cells[INV])])


def test_nothing_to_merge_refused():
    with pytest.raises(MergeError):
        merge([])
