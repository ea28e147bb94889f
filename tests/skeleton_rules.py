"""What the characterisation skeleton is meant to drop from a kit cell, and what it must keep."""

import re
from collections import Counter

from cutab.liberty.tree import Group

TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"}
PIN_NUMBERS = ("capacitance", "rise_capacitance", "fall_capacitance")
KEPT = ("related_pin", "when", "pg_pin", "function", "timing_sense")


def kind(step: str) -> str:
    return step.split("(")[0].split("#")[0]


def input_pins(cell: Group) -> set[str]:
    return {pin.name for pin in cell.groups("pin") if pin.get("direction") == "input"}


def meant(difference: str, inputs: set[str]) -> bool:
    """A difference the skeleton is meant to make: something of the kit missing on the right.

    inputs names the input pins of the kit cell, the only pins whose internal_power goes.
    """
    path, _, what = difference.partition(": ")
    if what != "missing on the right":
        return False
    steps = path.split("/")
    pin = re.fullmatch(r"pin\((.*)\)", steps[0])
    return (steps[-1] == "values" and kind(steps[-2]) in TABLES
            or len(steps) == 2 and pin is not None and steps[1] in PIN_NUMBERS
            or steps == ["cell_leakage_power"]
            or len(steps) == 1 and kind(steps[0]) == "leakage_power"
            or len(steps) == 2 and pin is not None and pin[1] in inputs and kind(steps[1]) == "internal_power")


def touches_kept(difference: str) -> bool:
    path, _, _ = difference.partition(": ")
    return any(kind(step) in KEPT for step in path.split("/"))


def dropped(path: tuple[str, ...], parent: Group, child: Group) -> bool:
    if not path:
        return child.kind == "leakage_power"
    return len(path) == 1 and parent.kind == "pin" and parent.get("direction") == "input" \
        and child.kind == "internal_power"


def kept(cell: Group, skeleton: bool) -> list[tuple[tuple[str, ...], str, str]]:
    """Every KEPT attribute and pg_pin group of a cell, with the groups it stands in.

    With skeleton set, the groups the skeleton drops are left out. Unnamed groups
    are told apart by their place among the groups of the same kind and name.
    """
    found = []

    def visit(group: Group, path: tuple[str, ...]) -> None:
        for attribute in group.attributes():
            if attribute.name in KEPT:
                found.append((path, attribute.name, " ".join(value.text for value in attribute.values)))
        places: Counter = Counter()
        for child in group.groups():
            if skeleton and dropped(path, group, child):
                continue
            name = ",".join(value.text for value in child.args)
            places[child.kind, name] += 1
            if child.kind == "pg_pin":
                found.append((path, "pg_pin", name))
            visit(child, path + (f"{child.kind}({name})#{places[child.kind, name]}",))

    visit(cell, ())
    return found

