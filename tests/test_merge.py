import copy
import shutil
import subprocess

import pytest

from cutab.liberty.compare import differences
from cutab.liberty.reader import read
from cutab.merge import MergeError, merge, merge_files
from cutab.liberty.writer import write
from cutab.subset import header_of, skeleton_cell, subset

INV, A21 = "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_2"
KIT_NAME = "sky130_fd_sc_hd__tt_025C_1v80"
OWN_NAME = "cutab_hd_tt_025C_1v80"


@pytest.fixture(scope="module")
def kit(kit_library):
    return kit_library


@pytest.fixture(scope="module")
def cells(kit):
    return subset(kit, ["inv_8", "a21oi_2"])


def cell_files(cells, folder):
    paths = []
    for name, library in cells.items():
        paths.append(folder / f"{name}.lib")
        write(library, paths[-1])
    return paths


def run_sta(folder, libraries):
    assert shutil.which("sta"), "sta is not on PATH"
    script = folder / "read.tcl"
    script.write_text("".join(f"read_liberty {{{path}}}\n" for path in libraries) + "exit\n")
    result = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(script)],
        cwd=folder, capture_output=True, text=True,
    )
    output = result.stdout + result.stderr
    complaints = [line for line in output.splitlines() if "Error" in line or "Warning" in line]
    return result.returncode, output, complaints


def test_two_kit_cells_merge_with_header_unchanged(kit, cells):
    merged = merge([(INV, cells[INV]), (A21, cells[A21])])
    assert [cell.name for cell in merged.groups("cell")] == [INV, A21]
    assert differences(header_of(kit, skeleton=False), header_of(merged, skeleton=False)) == []
    for name in (INV, A21):
        assert differences(kit.group("cell", name), merged.group("cell", name)) == []


def test_merge_files_writes_what_reads_back(cells, tmp_path):
    paths = cell_files(cells, tmp_path)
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


# library name
def test_own_name_written_with_cells_unchanged(kit, cells, tmp_path):
    output = tmp_path / "out" / "merged.lib"
    merge_files(cell_files(cells, tmp_path), output, name=OWN_NAME)
    library = read(output)
    assert library.kind == "library" and library.name == OWN_NAME
    assert [cell.name for cell in library.groups("cell")] == [INV, A21]
    for name in (INV, A21):
        assert differences(kit.group("cell", name), library.group("cell", name)) == []

    # only the name differs from the kit header
    header = header_of(library, skeleton=False)
    header.args = list(kit.args)
    assert differences(header_of(kit, skeleton=False), header) == []


def test_without_a_name_the_kit_name_stays(cells, tmp_path):
    output = tmp_path / "merged.lib"
    merge_files(cell_files(cells, tmp_path), output)
    assert read(output).name == KIT_NAME
    assert merge([(INV, cells[INV])]).name == KIT_NAME


def test_one_character_name_accepted(cells):
    assert merge([(INV, cells[INV])], name="c").name == "c"


@pytest.mark.parametrize(
    "name",
    ["", " ", "cutab hd", OWN_NAME + " ", 'cutab"hd', '"cutab_hd"', "cutab(hd)", "cutab,hd", "cutab;hd", "cutab\nhd"],
)
def test_bad_name_refused(cells, tmp_path, name):
    with pytest.raises(MergeError, match="library name"):
        merge([(INV, cells[INV])], name=name)
    output = tmp_path / "merged.lib"
    with pytest.raises(MergeError, match="library name"):
        merge_files(cell_files(cells, tmp_path), output, name=name)
    assert not output.exists()


# OpenSTA
def test_sta_reads_named_merge_beside_the_kit(cells, kit_path, tmp_path):
    merged = tmp_path / "merged.lib"
    merge_files(cell_files(cells, tmp_path), merged, name=OWN_NAME)
    returncode, output, complaints = run_sta(tmp_path, [kit_path, merged])
    assert returncode == 0, output
    assert complaints == [], output


def test_sta_warns_on_the_kit_name_twice(cells, kit_path, tmp_path):
    merged = tmp_path / "merged.lib"
    merge_files(cell_files(cells, tmp_path), merged)
    for second in (kit_path, merged):
        returncode, output, complaints = run_sta(tmp_path, [kit_path, second])
        assert returncode == 0, output
        assert len(complaints) == 1, output
        assert "Warning" in complaints[0] and f"library {KIT_NAME} already exists" in complaints[0]
