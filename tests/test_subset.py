import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cutab.liberty.compare import differences
from cutab.liberty.reader import read
from cutab.liberty.tree import Attribute, Group
from cutab.subset import SubsetError, empty_tables, header_of, resolve, skeleton_cell, subset, write_subset
from skeleton_rules import KEPT, TABLES, input_pins, kept, meant, touches_kept

PREFIX = "sky130_fd_sc_hd__"
KIT_NAME = "sky130_fd_sc_hd__tt_025C_1v80"
CELLS = ["inv_8", "a21oi_2"]
ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit(kit_library) -> Group:
    return kit_library


def kit_cell(kit: Group, name: str) -> Group:
    return kit.group("cell", PREFIX + name)


def tables(cell: Group) -> list[Group]:
    return [group for group in cell.walk() if group.kind in TABLES]


def test_short_name_takes_the_prefix(kit):
    assert resolve(kit, ["inv_8", PREFIX + "a21oi_2"]) == [PREFIX + "inv_8", PREFIX + "a21oi_2"]


def test_unknown_name_names_the_nearest_cells(kit):
    with pytest.raises(SubsetError) as error:
        resolve(kit, ["inv_99"])
    message = str(error.value)
    assert message.startswith(f"no cell 'inv_99' in {KIT_NAME}; nearest: ")
    near = message.partition("nearest: ")[2].split(", ")
    assert near and all(re.fullmatch(r"sky130_fd_sc_hd__inv_\d+", name) for name in near), near


def test_name_with_no_near_match_fails_clearly(kit):
    # the shared prefix alone must not make a name look close to every cell
    with pytest.raises(SubsetError) as error:
        resolve(kit, ["nokit"])
    assert str(error.value) == f"no cell 'nokit' in {KIT_NAME}, and no cell name is close to it"


def test_every_unknown_name_is_reported(kit):
    with pytest.raises(SubsetError) as error:
        resolve(kit, ["inv_99", "inv_8", "nokit"])
    lines = str(error.value).splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("no cell 'inv_99'") and lines[1].startswith("no cell 'nokit'")


def test_full_name_with_a_wrong_suffix_is_unknown(kit):
    with pytest.raises(SubsetError, match=f"no cell '{PREFIX}inv_99' in {KIT_NAME}; nearest: {PREFIX}inv_"):
        resolve(kit, [PREFIX + "inv_99"])


@pytest.mark.parametrize("name", CELLS)
def test_skeleton_drops_table_values(kit, name):
    cell = kit_cell(kit, name)
    assert all(table.attribute("values") is not None for table in tables(cell))
    skeleton = skeleton_cell(cell)
    assert tables(skeleton) and all(table.attribute("values") is None for table in tables(skeleton))
    # the indices stay for characterisation
    assert all(table.attribute("index_1") is not None for table in tables(skeleton))


@pytest.mark.parametrize("name", CELLS)
def test_skeleton_drops_pin_and_cell_numbers(kit, name):
    skeleton = skeleton_cell(kit_cell(kit, name))
    assert skeleton.get("cell_leakage_power") is None
    assert list(skeleton.groups("leakage_power")) == []
    for pin in skeleton.groups("pin"):
        assert all(pin.get(attribute) is None for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"))
        if pin.get("direction") == "input":
            assert list(pin.groups("internal_power")) == []
        else:
            assert list(pin.groups("internal_power")) and list(pin.groups("timing"))


def test_meant_refuses_what_the_skeleton_must_keep(kit):
    inputs = input_pins(kit_cell(kit, "ebufn_1"))
    assert meant("pin(A)/internal_power: missing on the right", inputs)
    assert meant("pin(Z)/internal_power(TE_B,A)/rise_power/values: missing on the right", inputs)
    assert not meant("pin(Z)/internal_power(TE_B,A): missing on the right", inputs)
    assert not meant("pin(Z)/timing(A)/cell_rise: missing on the right", inputs)
    assert not meant("pin(Z)/timing(A)/cell_rise/values: missing on the left", inputs)
    assert not meant("pin(Z)/function: missing on the right", inputs)
    assert not meant("pg_pin(VGND): missing on the right", inputs)
    assert touches_kept("pg_pin(VGND): missing on the right")
    assert touches_kept("pin(Z)/function: \"A\" != \"!A\"")
    assert touches_kept("pin(Z)/timing(A)/timing_sense: positive_unate != negative_unate")
    assert not touches_kept("leakage_power(A&!TE_B): missing on the right")


def test_kept_notices_a_lost_attribute(kit):
    cell = kit_cell(kit, "ebufn_1")
    counts = {name: sum(1 for entry in kept(cell, skeleton=True) if entry[1] == name) for name in KEPT}
    assert all(counts.values()), counts
    for name in KEPT:
        skeleton = skeleton_cell(cell)
        for group in skeleton.walk():
            group.remove(lambda item: isinstance(item, Attribute) and item.name == name
                         or isinstance(item, Group) and item.kind == name)
        assert kept(skeleton, skeleton=False) != kept(cell, skeleton=True), name


@pytest.mark.parametrize("name", CELLS + ["ebufn_1"])
def test_skeleton_differences_are_only_the_meant_ones(kit, name):
    cell = kit_cell(kit, name)
    skeleton = skeleton_cell(cell)
    found = differences(cell, skeleton)
    assert found
    assert [difference for difference in found if not meant(difference, input_pins(cell))] == []
    assert [difference for difference in found if touches_kept(difference)] == []
    assert kept(skeleton, skeleton=False) == kept(cell, skeleton=True)


def test_skeleton_keeps_when_of_output_power(kit):
    # ebufn_1 books Z's power from TE_B under when A and when !A
    skeleton = skeleton_cell(kit_cell(kit, "ebufn_1"))
    whens = [group.get("when") for group in skeleton.group("pin", "Z").groups("internal_power")]
    assert "A" in whens and "!A" in whens


def test_skeleton_header_drops_wire_loads(kit):
    full, skeleton = header_of(kit, skeleton=False), header_of(kit, skeleton=True)
    assert list(full.groups("wire_load")) and full.get("default_wire_load") is not None
    assert list(skeleton.groups("wire_load")) == [] and list(skeleton.groups("wire_load_selection")) == []
    assert not [item for item in skeleton.items if isinstance(item, Attribute) and item.name.startswith("default_wire_load")]
    assert list(skeleton.groups("cell")) == [] and list(full.groups("cell")) == []
    found = differences(full, skeleton)
    assert found and all(re.match(r"(wire_load\(|default_wire_load)", d) and d.endswith("missing on the right")
                         for d in found)


def test_write_subset_writes_one_file_per_cell(kit, kit_path, tmp_path):
    folder = tmp_path / "new" / "cells"
    written = write_subset(kit_path, CELLS, folder, skeleton=True)
    assert sorted(path.name for path in folder.iterdir()) == sorted(f"{PREFIX}{name}.lib" for name in CELLS)
    expected = subset(kit, CELLS, skeleton=True)
    for path in written:
        back = read(path)
        assert [cell.name for cell in back.groups("cell")] == [path.stem]
        assert differences(expected[path.stem], back) == []


def test_empty_tables_of_skeleton_and_kit(kit):
    # inv_8: one timing with 4 tables and one output internal_power with 2
    inv = skeleton_cell(kit_cell(kit, "inv_8"))
    assert len(empty_tables(inv)) == 6
    assert f"cell({PREFIX}inv_8)/pin(Y)/timing(A)/cell_rise" in empty_tables(inv)
    # a21oi_2: three of each
    assert len(empty_tables(skeleton_cell(kit_cell(kit, "a21oi_2")))) == 18
    for name in CELLS + ["ebufn_1"]:
        assert empty_tables(kit_cell(kit, name)) == []


def test_empty_tables_names_each_table_once(kit):
    # ebufn_1's Z has two internal_power groups related to TE_B (when A, when !A)
    # and two timing groups related to TE_B (three_state_enable, three_state_disable)
    skeleton = skeleton_cell(kit_cell(kit, "ebufn_1"))
    paths = empty_tables(skeleton)
    assert len(paths) == len(tables(skeleton))
    assert len(set(paths)) == len(paths), sorted(paths)


# command line
def cutab(*arguments, cwd: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "cutab", *map(str, arguments)], cwd=cwd,
                          env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)


def test_cli_subset_makes_a_nested_folder(kit, kit_path, tmp_path):
    folder = tmp_path / "deep" / "new" / "folder"
    result = cutab("subset", kit_path, "--cells", "inv_8", "-o", folder, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    written = folder / f"{PREFIX}inv_8.lib"
    assert result.stdout.split() == [str(written)]
    assert sorted(folder.iterdir()) == [written]
    assert differences(subset(kit, ["inv_8"])[PREFIX + "inv_8"], read(written)) == []


def test_cli_unknown_cell_fails_and_leaves_nothing(kit_path, tmp_path):
    folder = tmp_path / "deep" / "new" / "folder"
    result = cutab("subset", kit_path, "--cells", "inv_8", "inv_99", "-o", folder, cwd=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"no cell 'inv_99' in {KIT_NAME}; nearest: {PREFIX}inv_" in result.stderr
    assert "Traceback" not in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_cli_garbled_library_fails_with_its_position(tmp_path):
    garbled = CASES / "liberty_unclosed_group.lib"
    result = cutab("subset", garbled, "--cells", "small_inv", "-o", tmp_path / "out", cwd=tmp_path)
    assert result.returncode == 1
    assert re.search(re.escape(str(garbled)) + r":\d+:\d+: .*never closed", result.stderr), result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "out").exists()


def test_cli_missing_library_fails(tmp_path):
    missing = tmp_path / "no_such.lib"
    result = cutab("subset", missing, "--cells", "inv_8", "-o", tmp_path / "out", cwd=tmp_path)
    assert result.returncode == 1
    assert f"no library file {missing}" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "out").exists()


def test_output_folder_under_a_file_fails(tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("")
    with pytest.raises(SubsetError, match=f"cannot make the output folder {taken / 'cells'}"):
        write_subset(CASES / "liberty_small.lib", ["small_nand2"], taken / "cells")
    assert list(tmp_path.iterdir()) == [taken]
