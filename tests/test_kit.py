import copy
from pathlib import Path

import pytest

from cutab.characterise.kit import (KitError, histogram, kit_errors, kit_offsets, median, state_figures,
                                  structure_problems)
from cutab.liberty.reader import read
from cutab.liberty.table import Table
from cutab.liberty.tree import Group

PREFIX = "sky130_fd_sc_hd__"
TENTHS = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]


def kit_cell(kit_library, name: str) -> Group:
    return kit_library.group("cell", PREFIX + name)


def edited(kit_library, name: str) -> Group:
    return copy.deepcopy(kit_cell(kit_library, name))


def power_group(cell: Group, related: str, output: str = "Y") -> Group:
    pin = cell.group("pin", output)
    return next(group for group in pin.groups("internal_power") if group.get("related_pin") == related)


def remove_group(cell: Group, related: str, output: str = "Y") -> None:
    target = power_group(cell, related, output)
    assert cell.group("pin", output).remove(lambda item: item is target) == 1


def set_values(table: Group, rows: list[list[float]]) -> None:
    table.set_complex("values", [", ".join(repr(value) for value in row) for row in rows])


# structure gate
@pytest.mark.parametrize("name", ["inv_8", "a21oi_2", "mux2i_1", "xor2_1"])
def test_kit_cells_pass(kit_library, name):
    assert structure_problems(kit_cell(kit_library, name)) == []


def test_relabelled_group_gives_two_problems(kit_library):
    cell = edited(kit_library, "a21oi_2")
    power_group(cell, "A1").set("related_pin", "B1", quoted=True)
    assert structure_problems(cell) == [
        f"{PREFIX}a21oi_2 pin Y related_pin A1 when (any): no internal_power group related to A1",
        f"{PREFIX}a21oi_2 pin Y related_pin B1 when (none): two internal_power groups for when (none)",
    ]


def test_removed_group_fails_unless_its_output_is_listed(kit_library):
    cell = edited(kit_library, "a21oi_2")
    remove_group(cell, "A2")
    missing = [f"{PREFIX}a21oi_2 pin Y related_pin A2 when (any): no internal_power group related to A2"]
    assert structure_problems(cell) == missing
    # a listed miss of Y wants every group of Y gone, not only A2's
    remaining = [f"{PREFIX}a21oi_2 pin Y related_pin - when -: the pending list names a power miss of Y, "
                 "and Y still holds 2 internal_power groups"]
    assert structure_problems(cell, {("Y", "A2", "rise")}) == remaining
    assert structure_problems(cell, {("Y", "A2", "rise"), ("Y", "A2", "fall")}) == remaining


def test_removed_table_fails_even_where_listed(kit_library):
    cell = edited(kit_library, "a21oi_2")
    group = power_group(cell, "B1")
    assert group.remove(lambda item: isinstance(item, Group) and item.kind == "rise_power") == 1
    assert structure_problems(cell) == [f"{PREFIX}a21oi_2 pin Y related_pin B1 when (none): no rise_power table"]
    assert structure_problems(cell, {("Y", "B1", "rise")}) == [
        f"{PREFIX}a21oi_2 pin Y related_pin - when -: the pending list names a power miss of Y, "
        "and Y still holds 3 internal_power groups"]


def test_listed_output_without_groups_passes(kit_library):
    cell = edited(kit_library, "xor2_1")
    for related in "AB":
        remove_group(cell, related, "X")
    assert structure_problems(cell, {("X", "A", "fall")}) == []
    assert structure_problems(cell) == [
        f"{PREFIX}xor2_1 pin X related_pin {pin} when (any): no internal_power group related to {pin}" for pin in "AB"]


def test_one_group_left_on_a_listed_output_fails(kit_library):
    cell = edited(kit_library, "xor2_1")
    remove_group(cell, "B", "X")
    assert structure_problems(cell, {("X", "B", "fall")}) == [
        f"{PREFIX}xor2_1 pin X related_pin - when -: the pending list names a power miss of X, "
        "and X still holds 1 internal_power group"]


def test_table_without_values_fails(kit_library):
    cell = edited(kit_library, "inv_8")
    table = power_group(cell, "A").group("fall_power")
    table.remove(lambda item: getattr(item, "name", None) == "values")
    assert structure_problems(cell) == [f"{PREFIX}inv_8 pin Y related_pin A when (none): fall_power has no values"]

    table.set_complex("values", ["1, x"])
    assert structure_problems(cell) == [
        f"{PREFIX}inv_8 pin Y related_pin A when (none): fall_power values hold 'x', which is not a number"
    ]


def test_group_without_related_pin_fails(kit_library):
    cell = edited(kit_library, "a21oi_2")
    group = power_group(cell, "A1")
    group.remove(lambda item: getattr(item, "name", None) == "related_pin")
    problems = structure_problems(cell)
    assert f"{PREFIX}a21oi_2 pin Y related_pin None when (none): internal_power group needs exactly one related_pin" in problems
    assert len(problems) == 2

    group.set("related_pin", "A1 A2", quoted=True)
    assert f"{PREFIX}a21oi_2 pin Y related_pin 'A1 A2' when (none): internal_power group needs exactly one related_pin" \
        in structure_problems(cell)


def test_related_pin_outside_support_fails(kit_library):
    cell = edited(kit_library, "mux2i_1")
    power_group(cell, "S").set("related_pin", "VPWR", quoted=True)
    assert structure_problems(cell) == [
        f"{PREFIX}mux2i_1 pin Y related_pin VPWR when (none): VPWR is no input in the support of '(!A0&!S) | (!A1&S)'",
        f"{PREFIX}mux2i_1 pin Y related_pin S when (any): no internal_power group related to S",
    ]


def test_one_group_a_when(kit_library):
    cell = edited(kit_library, "a21oi_2")
    first = power_group(cell, "B1")
    second = copy.deepcopy(first)
    cell.group("pin", "Y").items.append(second)
    assert structure_problems(cell) == [
        f"{PREFIX}a21oi_2 pin Y related_pin B1 when (none): two internal_power groups for when (none)"
    ]

    # a group without when is a when of its own
    second.set("when", "!A1", quoted=True)
    assert structure_problems(cell) == []
    first.set("when", "A1", quoted=True)
    assert structure_problems(cell) == []
    first.set("when", "!A1", quoted=True)
    assert structure_problems(cell) == [
        f"{PREFIX}a21oi_2 pin Y related_pin B1 when !A1: two internal_power groups for when !A1"
    ]


def test_garbled_left_out_raises(kit_library):
    with pytest.raises(KitError, match="left-out arc"):
        structure_problems(kit_cell(kit_library, "inv_8"), {("Y", "A", "up")})


# kit comparison
A1_FALL_ARC = 0.0083554     # Y fall_power from A1 at slew 0.01 ns and load 0.0005 pF
A1_RISE_INPUT = -0.0070346  # A1 rise_power at slew 0.01 ns
A1_FALL_EVENT = 0.0013208


def test_a21oi_event_adds_input_power(kit_library):
    kit = kit_cell(kit_library, "a21oi_2")
    ours = edited(kit_library, "a21oi_2")

    # a21oi is negative unate in every input, so an output fall follows an input rise
    inputs = {}
    for pin in ("A1", "A2", "B1"):
        group = kit.group("pin", pin).group("internal_power")
        inputs[pin] = {kind: Table.from_group(group.group(kind)) for kind in ("rise_power", "fall_power")}
    terms = {}
    for related in ("A1", "A2", "B1"):
        for kind, input_kind in (("fall_power", "rise_power"), ("rise_power", "fall_power")):
            table = power_group(ours, related).group(kind)
            arc = Table.from_group(table)
            term = [inputs[related][input_kind].interpolate(slew) for slew in arc.index_1]
            terms[related, kind] = term
            set_values(table, [[value + term[row] for value in values] for row, values in enumerate(arc.values.tolist())])

    # the hand calculation at one point
    assert Table.from_group(power_group(kit, "A1").group("fall_power")).values[0, 0] == A1_FALL_ARC
    assert terms["A1", "fall_power"][0] == A1_RISE_INPUT
    assert A1_FALL_ARC + A1_RISE_INPUT == pytest.approx(A1_FALL_EVENT, rel=1e-12, abs=0)
    event = Table.from_group(power_group(ours, "A1").group("fall_power")).values[0, 0]
    assert event == pytest.approx(A1_FALL_EVENT, rel=1e-12, abs=0)

    # the event sum against itself
    errors = kit_errors(ours, kit, kit_library)
    assert sorted(errors) == [("Y", "fall"), ("Y", "rise")]
    assert all(len(values) == 3 * 49 for values in errors.values())
    assert errors["Y", "fall"][0] <= 1e-12
    assert max(max(values) for values in errors.values()) <= 1e-12

    # the arc alone misses the input term
    alone = kit_errors(kit, kit, kit_library)
    assert alone["Y", "fall"][0] == pytest.approx(abs(A1_RISE_INPUT / A1_FALL_EVENT), rel=1e-9)
    for direction, kind in (("rise", "rise_power"), ("fall", "fall_power")):
        expected = []
        for related in ("A1", "A2", "B1"):
            events = Table.from_group(power_group(ours, related).group(kind)).values
            for row, term in enumerate(terms[related, kind]):
                expected += [abs(term / event) for event in events[row]]
        assert alone["Y", direction] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name, output", [("inv_8", "Y"), ("xor2_1", "X")])
def test_cells_without_input_power(kit_library, name, output):
    kit = kit_cell(kit_library, name)
    errors = kit_errors(kit, kit, kit_library)
    assert sorted(errors) == [(output, "fall"), (output, "rise")]
    assert all(value == 0 for values in errors.values() for value in values)

    ours = edited(kit_library, name)
    for group in ours.group("pin", output).groups("internal_power"):
        for kind in ("rise_power", "fall_power"):
            table = group.group(kind)
            set_values(table, (Table.from_group(table).values * 1.25).tolist())
    errors = kit_errors(ours, kit, kit_library)
    assert all(value == pytest.approx(0.25, rel=1e-9) for values in errors.values() for value in values)


def test_missing_kit_table_raises(kit_library):
    kit = edited(kit_library, "a21oi_2")
    power_group(kit, "A2").remove(lambda item: isinstance(item, Group) and item.kind == "rise_power")
    with pytest.raises(KitError, match=f"no rise_power table in {PREFIX}a21oi_2 pin Y related_pin A2 when"):
        kit_errors(kit_cell(kit_library, "a21oi_2"), kit, kit_library)


def test_missing_kit_group_raises(kit_library):
    kit = edited(kit_library, "a21oi_2")
    remove_group(kit, "B1")
    with pytest.raises(KitError, match=f"{PREFIX}a21oi_2 pin Y: the kit has no internal_power group related to B1"):
        kit_errors(kit_cell(kit_library, "a21oi_2"), kit, kit_library)


def test_zero_kit_event_raises(kit_library):
    kit = edited(kit_library, "a21oi_2")
    table = power_group(kit, "A1").group("fall_power")
    rows = Table.from_group(table).values.tolist()
    rows[0][0] = -A1_RISE_INPUT
    set_values(table, rows)
    with pytest.raises(KitError, match="A1 when \\(none\\) fall_power: the kit's event energy is exactly 0 "
                                       "at slew 0.01 and load 0.0005"):
        kit_errors(kit_cell(kit_library, "a21oi_2"), kit, kit_library)


def test_garbled_group_of_ours_raises(kit_library):
    ours = edited(kit_library, "a21oi_2")
    power_group(ours, "A1").set("related_pin", "A1 B1", quoted=True)
    with pytest.raises(KitError, match="needs exactly one related_pin, not 'A1 B1'"):
        kit_errors(ours, kit_cell(kit_library, "a21oi_2"), kit_library)


# summaries
def test_median():
    assert median([1.0, 2.0, 7.0]) == 2.0
    assert median([7.0, 2.0, 1.0]) == 2.0
    assert median([1.0, 2.0, 4.0, 9.0]) == 3.0
    assert median([9.0, 4.0, 2.0, 1.0]) == 3.0
    assert median([5.0]) == 5.0
    with pytest.raises(KitError, match="no values"):
        median([])
    with pytest.raises(KitError, match="not a finite number"):
        median([1.0, float("nan")])


def counts(text: str) -> dict[str, int]:
    found = {}
    for line in text.splitlines():
        label, count, *_ = line.split()
        found[label] = int(count)
    return found


def test_histogram_bins():
    found = counts(histogram([0.0999999, 0.1000001, 0.1, 1.5, 0.95], TENTHS))
    assert list(found) == [f"{low}-{low + 10}%" for low in range(0, 100, 10)] + [">=100%"]
    assert found["0-10%"] == 1
    assert found["10-20%"] == 2
    assert found["90-100%"] == 1
    assert found[">=100%"] == 1
    assert sum(found.values()) == 5


def test_histogram_bars():
    text = histogram([0.05] * 200 + [0.15] * 2 + [0.25], TENTHS, width=40)
    bars = {line.split()[0]: line.count("#") for line in text.splitlines()}
    assert (bars["0-10%"], bars["10-20%"], bars["20-30%"], bars["30-40%"]) == (40, 1, 1, 0)


def test_histogram_refuses_garbled_input():
    with pytest.raises(KitError, match="increasing"):
        histogram([0.5], [0.0, 0.2, 0.1])
    with pytest.raises(KitError, match="at least two"):
        histogram([0.5], [0.0])
    with pytest.raises(KitError, match="below the first bin edge"):
        histogram([-0.1], TENTHS)
    with pytest.raises(KitError, match="not a finite number"):
        histogram([float("inf")], TENTHS)


def test_conditional_input_power_raises(kit_library):
    kit = edited(kit_library, "a21oi_2")
    kit.group("pin", "B1").group("internal_power").set("when", "A1", quoted=True)
    with pytest.raises(KitError, match="pin B1 \\(input\\): internal_power under a when condition"):
        kit_errors(kit_cell(kit_library, "a21oi_2"), kit, kit_library)
    kit.group("pin", "B1").items.append(copy.deepcopy(kit.group("pin", "A1").group("internal_power")))
    with pytest.raises(KitError, match="pin B1 \\(input\\): 2 internal_power groups"):
        kit_errors(kit_cell(kit_library, "a21oi_2"), kit, kit_library)


def test_non_unate_arc_is_one_event_per_input_edge(kit_library):
    # mux2i_1's Y falls on S rising (A0=0, A1=1) and on S falling (A0=1, A1=0), and STA books
    # the arc plus S's own rise_power or fall_power for each, while the arc is one table
    kit = kit_cell(kit_library, "mux2i_1")
    arc = Table.from_group(power_group(kit, "S").group("fall_power"))
    s_power = kit.group("pin", "S").group("internal_power")
    rise_term = Table.from_group(s_power.group("rise_power")).interpolate(arc.index_1[0])
    fall_term = Table.from_group(s_power.group("fall_power")).interpolate(arc.index_1[0])
    assert rise_term != fall_term

    ours = edited(kit_library, "mux2i_1")
    table = power_group(ours, "S").group("fall_power")
    mean = [[value + (rise_term + fall_term) / 2 for value in row] for row in arc.values.tolist()]
    set_values(table, mean)
    errors = kit_errors(ours, kit, kit_library)["Y", "fall"]

    # A0 and A1 give one event a point, S two, and S's first slew row comes after A0's and A1's 98
    loads = arc.index_2.size
    assert len(errors) == 2 * 49 + 2 * 49
    first = arc.values[0, 0] + (rise_term + fall_term) / 2
    by_hand = [abs(first - (arc.values[0, 0] + term)) / abs(arc.values[0, 0] + term) for term in (fall_term, rise_term)]
    assert errors[98] == pytest.approx(by_hand[0], rel=1e-9)
    assert errors[98 + loads] == pytest.approx(by_hand[1], rel=1e-9)
    assert by_hand[0] > 0 and by_hand[1] > 0


def test_offsets_keep_their_sign(kit_library):
    kit = kit_cell(kit_library, "inv_8")
    ours = edited(kit_library, "inv_8")
    for kind in ("rise_power", "fall_power"):
        table = ours.group("pin", "Y").group("internal_power").group(kind)
        set_values(table, (Table.from_group(table).values * 1.25).tolist())
    offsets = kit_offsets(ours, kit, kit_library)
    for direction, kind in (("rise", "rise_power"), ("fall", "fall_power")):
        values = Table.from_group(kit.group("pin", "Y").group("internal_power").group(kind)).values.ravel()
        assert offsets["Y", direction] == pytest.approx((0.25 * values).tolist(), rel=1e-9, abs=0)
    assert min(offsets["Y", "fall"]) < 0 < max(offsets["Y", "rise"])


# each side state's own runs against the kit's event energy
SMALL = Path(__file__).parent / "cases" / "kit_states_small.lib"
XOR_STATES = [("A", None, {"B": False}, True), ("A", None, {"B": True}, False)]


def small_kit():
    library = read(SMALL)
    return library, library.group("cell", PREFIX + "xor2_1")


def offset_energy(rising: float, falling: float, first_falling: float | None = None):
    """Ours as the kit's event energy plus a fixed offset for each input edge, in pJ."""
    terms = {True: {0.05: 0.002, 0.5: 0.004}, False: {0.05: 0.005, 0.5: 0.007}}
    arc = {(0.05, 0.001): 0.010, (0.05, 0.03): 0.020, (0.5, 0.001): 0.030, (0.5, 0.03): 0.040}

    def energy(related, side, input_rise, slew, load):
        assert related == "A" and side == {"B": not input_rise}
        if not input_rise and first_falling is not None and (slew, load) == (0.05, 0.001):
            return first_falling
        return arc[(slew, load)] + terms[input_rise][slew] + (rising if input_rise else falling)
    return energy


def test_state_figures_of_a_two_state_arc_by_hand():
    library, cell = small_kit()
    rising, falling = state_figures(cell, library, "X", "rise", XOR_STATES, offset_energy(0.003, -0.005, 0.010))

    # 0.05 ns and 0.001 pF: A rising books 0.010 + 0.002 = 0.012 pJ, A falling 0.010 + 0.005 = 0.015 pJ
    assert rising.errors[0] == pytest.approx(0.003 / 0.012)
    assert rising.offsets[0] == pytest.approx(0.003)
    assert falling.errors[0] == pytest.approx(0.005 / 0.015)
    assert falling.offsets[0] == pytest.approx(-0.005)

    # events 0.012, 0.022, 0.034, 0.044 rising and 0.015, 0.025, 0.037, 0.047 falling
    assert rising.median == pytest.approx((0.003 / 0.034 + 0.003 / 0.022) / 2)
    assert falling.median == pytest.approx((0.005 / 0.037 + 0.005 / 0.025) / 2)
    assert (rising.offset, falling.offset) == (pytest.approx(0.003), pytest.approx(-0.005))
    assert rising.label() == "A rising with B=0" and falling.label() == "A falling with B=1"


def test_missing_kit_table_of_a_state_fails():
    library, cell = small_kit()
    group = next(cell.group("pin", "X").groups("internal_power"))
    group.remove(lambda item: isinstance(item, Group) and item.kind == "fall_power")
    with pytest.raises(KitError, match="the kit has no fall_power table"):
        state_figures(cell, library, "X", "fall", XOR_STATES, offset_energy(0.0, 0.0))


def test_garbled_kit_table_of_a_state_fails():
    library, cell = small_kit()
    table = next(cell.group("pin", "X").groups("internal_power")).group("rise_power")
    table.set_complex("values", ["0.010, x", "0.030, 0.040"])
    with pytest.raises(KitError):
        state_figures(cell, library, "X", "rise", XOR_STATES, offset_energy(0.0, 0.0))


def test_our_energy_that_is_not_a_number_fails():
    library, cell = small_kit()
    with pytest.raises(KitError, match="not a finite number"):
        state_figures(cell, library, "X", "rise", XOR_STATES, lambda *arguments: float("nan"))
