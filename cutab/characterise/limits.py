"""Design rule limits of output pins, taken from our own transition tables."""

from __future__ import annotations

import math
import numbers

from cutab.liberty.table import Table
from cutab.liberty.tree import Attribute, Group


class LimitError(ValueError):
    pass


def _positive(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LimitError(f"{what} must be a number, not {value!r}")
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise LimitError(f"{what} must be a positive finite number, not {number}")
    return number


def _attribute_number(found: Attribute, what: str) -> float:
    if not found.values:
        raise LimitError(f"{what} has no value (line {found.line})")
    try:
        number = float(found.text)
    except ValueError:
        raise LimitError(f"{what} holds {found.text!r}, which is not a number (line {found.line})") from None
    return _positive(number, f"{what} (line {found.line})")


def input_limit(library: Group, cell: Group) -> float:
    limits = []

    default = library.attribute("default_max_transition")
    if default is not None:
        limits.append(_attribute_number(default, f"default_max_transition of library {library.name}"))

    for pin in cell.groups("pin"):
        if pin.get("direction") != "input":
            continue
        found = pin.attribute("max_transition")
        if found is not None:
            limits.append(_attribute_number(found, f"max_transition of {cell.name} pin {pin.name}"))

    if not limits:
        raise LimitError(
            f"neither library {library.name} has a default_max_transition"
            f" nor any input pin of {cell.name} a max_transition"
        )
    return min(limits)


def _allowed_load(loads, row, limit: float) -> float:
    if row[0] > limit:
        raise LimitError(f"transition {row[0]} at the least load {loads[0]} is already past the limit {limit}")

    for step in range(1, len(loads)):
        if row[step] > limit:
            # The previous point is within the limit here, so the fraction lies in [0, 1)
            # and a row that touches the limit exactly keeps that grid load.
            fraction = (limit - row[step - 1]) / (row[step] - row[step - 1])
            return float(loads[step - 1] + fraction * (loads[step] - loads[step - 1]))
    return float(loads[-1])


def max_capacitance(tables: list[Table], limit: float) -> float:
    limit = _positive(limit, "the transition limit")
    if not tables:
        raise LimitError("no transition tables to take max_capacitance from")

    least = math.inf
    for number, table in enumerate(tables):
        if not isinstance(table, Table):
            raise LimitError(f"table {number} is a {type(table).__name__}, not a Table")
        if table.dimensions != 2:
            raise LimitError(f"table {number} is {table.dimensions}-dimensional, max_capacitance needs slew by load")

        for slew, row in zip(table.index_1, table.values):
            try:
                allowed = _allowed_load(table.index_2, row, limit)
            except LimitError as error:
                raise LimitError(f"table {number}, input slew {slew}: {error}") from None
            least = min(least, allowed, float(table.index_2[-1]))
    return least
