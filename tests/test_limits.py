import copy
import math

import numpy as np
import pytest

from cutab.characterise.limits import LimitError, input_limit, max_capacitance
from cutab.liberty.table import Table
from cutab.liberty.tree import Attribute, Group

LIMIT = 1.5
SLEW = [0.1, 0.5, 1.5]
LOAD = [0.1, 0.2, 0.4]
INV = "sky130_fd_sc_hd__inv_8"
NAND = "sky130_fd_sc_hd__nand2_1"


def table(rows, slew=None, load=LOAD):
    slew = SLEW[: len(rows)] if slew is None else slew
    return Table(np.array(slew), np.array(load), np.array(rows))


# max_capacitance
def test_crossing_inside_grid():
    transitions = table([
        [0.2, 0.9, 1.4],
        [0.4, 1.3, 1.7],
        [1.1, 1.8, 2.5],
    ])
    expected = 0.1 + (1.5 - 1.1) / (1.8 - 1.1) * (0.2 - 0.1)

    result = max_capacitance([transitions], LIMIT)

    assert result == pytest.approx(expected, rel=1e-12)
    assert LOAD[0] < result < LOAD[1]
    assert transitions.interpolate(1.5, result) == pytest.approx(LIMIT, rel=1e-12)


def test_under_limit_gives_largest_load():
    transitions = table([
        [0.2, 0.9, 1.4],
        [0.4, 1.0, 1.45],
    ])
    assert max_capacitance([transitions], LIMIT) == LOAD[-1]


EARLY = [0.5, 1.9, 2.2]
LATE = [0.5, 1.0, 2.0]
EARLY_LOAD = 0.1 + (1.5 - 0.5) / (1.9 - 0.5) * (0.2 - 0.1)


@pytest.mark.parametrize("rows", [[EARLY, LATE], [LATE, EARLY]])
def test_least_row_wins(rows):
    assert max_capacitance([table(rows)], LIMIT) == pytest.approx(EARLY_LOAD, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_least_table_wins(order):
    rise = table([LATE, [0.3, 0.8, 1.2]])
    fall = table([[0.3, 0.8, 1.2], EARLY], slew=[0.2, 0.9])
    assert max_capacitance([rise, fall][::order], LIMIT) == pytest.approx(EARLY_LOAD, rel=1e-12)


@pytest.mark.parametrize("point", [1, 2])
def test_exactly_at_limit_keeps_load(point):
    row = [1.0, 1.2, 1.4]
    row[point] = LIMIT
    if point + 1 < len(row):
        row[point + 1] = 2.0
    assert max_capacitance([table([row])], LIMIT) == LOAD[point]


@pytest.mark.parametrize("point", [1, 2])
def test_just_past_limit_moves_below_load(point):
    row = [1.0, 1.2, 1.4]
    row[point] = LIMIT * (1 + 1e-9)
    if point + 1 < len(row):
        row[point + 1] = 2.0
    result = max_capacitance([table([row])], LIMIT)
    assert LOAD[point - 1] < result < LOAD[point]


def test_exactly_at_limit_on_least_load():
    assert max_capacitance([table([[LIMIT, 1.8, 2.0]])], LIMIT) == LOAD[0]


def test_past_limit_on_least_load():
    with pytest.raises(LimitError, match="least load"):
        max_capacitance([table([[0.2, 0.9, 1.4], [LIMIT * (1 + 1e-9), 1.8, 2.0]])], LIMIT)


def test_no_tables():
    with pytest.raises(LimitError, match="no transition tables"):
        max_capacitance([], LIMIT)


def test_one_dimensional_table():
    flat = Table(np.array(LOAD), None, np.array([0.2, 0.9, 1.4]))
    with pytest.raises(LimitError, match="1-dimensional"):
        max_capacitance([table([LATE]), flat], LIMIT)


def test_not_a_table():
    with pytest.raises(LimitError, match="not a Table"):
        max_capacitance([[LATE]], LIMIT)


@pytest.mark.parametrize("limit", [0.0, -1.5, math.nan, math.inf, "1.5", None, True])
def test_bad_limit(limit):
    with pytest.raises(LimitError, match="transition limit"):
        max_capacitance([table([LATE])], limit)


# input_limit
def kit_copy(kit_library, name):
    header = Group(
        kit_library.kind,
        copy.deepcopy(kit_library.args),
        copy.deepcopy(list(kit_library.attributes())),
        kit_library.line,
    )
    return header, copy.deepcopy(kit_library.group("cell", name))


def drop(group, name):
    return group.remove(lambda item: isinstance(item, Attribute) and item.name == name)


def input_pins(cell):
    return [pin for pin in cell.groups("pin") if pin.get("direction") == "input"]


def test_kit_inv_8(kit_library):
    assert input_limit(kit_library, kit_library.group("cell", INV)) == 1.5


@pytest.mark.parametrize("name, pin", [(INV, "A"), (NAND, "A"), (NAND, "B")])
def test_lowered_pin(kit_library, name, pin):
    library, cell = kit_copy(kit_library, name)
    cell.group("pin", pin).set("max_transition", "1.2")
    assert input_limit(library, cell) == 1.2


def test_lowered_header(kit_library):
    library, cell = kit_copy(kit_library, NAND)
    library.set("default_max_transition", "1.2")
    assert input_limit(library, cell) == 1.2


def test_output_pin_ignored(kit_library):
    library, cell = kit_copy(kit_library, INV)
    cell.group("pin", "Y").set("max_transition", "0.5")
    assert input_limit(library, cell) == 1.5


def test_header_only(kit_library):
    library, cell = kit_copy(kit_library, NAND)
    for pin in input_pins(cell):
        assert drop(pin, "max_transition") == 1
    assert input_limit(library, cell) == 1.5


def test_pins_only(kit_library):
    library, cell = kit_copy(kit_library, NAND)
    assert drop(library, "default_max_transition") == 1
    cell.group("pin", "B").set("max_transition", "1.3")
    assert input_limit(library, cell) == 1.3


def test_all_removed(kit_library):
    library, cell = kit_copy(kit_library, INV)
    assert drop(library, "default_max_transition") == 1
    for pin in input_pins(cell):
        assert drop(pin, "max_transition") == 1
    with pytest.raises(LimitError, match="default_max_transition"):
        input_limit(library, cell)


@pytest.mark.parametrize("text", ["abc", "0", "-1.5", "inf", "nan"])
def test_garbled_pin(kit_library, text):
    library, cell = kit_copy(kit_library, INV)
    cell.group("pin", "A").set("max_transition", text)
    with pytest.raises(LimitError, match="pin A"):
        input_limit(library, cell)


@pytest.mark.parametrize("text", ["abc", "0"])
def test_garbled_header(kit_library, text):
    library, cell = kit_copy(kit_library, INV)
    library.set("default_max_transition", text)
    with pytest.raises(LimitError, match="default_max_transition"):
        input_limit(library, cell)


def test_empty_attribute(kit_library):
    library, cell = kit_copy(kit_library, INV)
    cell.group("pin", "A").attribute("max_transition").values = []
    with pytest.raises(LimitError, match="no value"):
        input_limit(library, cell)
