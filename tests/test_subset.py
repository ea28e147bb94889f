import re

import pytest

from cutab.liberty.compare import differences
from cutab.liberty.reader import read
from cutab.liberty.tree import Attribute, Group
from cutab.subset import SubsetError, empty_tables, header_of, resolve, skeleton_cell, subset, write_subset

PREFIX = "sky130_fd_sc_hd__"
TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"}
CELLS = ["inv_8", "a21oi_2"]
KEPT = ("related_pin", "when", "pg_pin", "function", "timing_sense")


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
    with pytest.raises(SubsetError, match="inv_99") as error:
        resolve(kit, ["inv_99"])
    assert re.search(r"nearest: .*sky130_fd_sc_hd__inv_\d", str(error.value))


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


def meant(difference: str) -> bool:
    """A difference that the skeleton is meant to make: something of the kit missing on the right."""
    path, _, what = difference.partition(": ")
    if what != "missing on the right":
        return False
    steps = path.split("/")
    kind = lambda step: step.split("(")[0]
    return (steps[-1] == "values" and kind(steps[-2]) in TABLES
            or steps[-1] in ("capacitance", "rise_capacitance", "fall_capacitance") and kind(steps[0]) == "pin"
            or steps == ["cell_leakage_power"]
            or len(steps) == 1 and kind(steps[0]) == "leakage_power"
            or len(steps) == 2 and kind(steps[0]) == "pin" and kind(steps[1]) == "internal_power")


@pytest.mark.parametrize("name", CELLS + ["ebufn_1"])
def test_skeleton_differences_are_only_the_meant_ones(kit, name):
    cell = kit_cell(kit, name)
    found = differences(cell, skeleton_cell(cell))
    assert found
    assert [difference for difference in found if not meant(difference)] == []
    assert not [difference for difference in found if re.search(r"/(%s)[(:]" % "|".join(KEPT), difference)]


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
