"""Liberty lookup tables, their interpolation, and merging of index grids."""

from __future__ import annotations

import math

import numpy as np

from cutab.liberty.tree import Attribute, Group


class TableError(ValueError):
    pass


def _axis(values, name: str) -> np.ndarray:
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size == 0:
        raise TableError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(axis)):
        raise TableError(f"{name} holds a value that is not finite")
    if np.any(np.diff(axis) <= 0):
        raise TableError(f"{name} must be strictly increasing: {axis.tolist()}")
    return axis


class Table:
    def __init__(self, index_1: np.ndarray, index_2: np.ndarray | None, values: np.ndarray):
        self.index_1 = _axis(index_1, "index_1")
        self.index_2 = None if index_2 is None else _axis(index_2, "index_2")
        self.values = np.asarray(values, dtype=float)

        shape = (self.index_1.size,) if self.index_2 is None else (self.index_1.size, self.index_2.size)
        if self.values.shape != shape:
            raise TableError(f"values have shape {self.values.shape}, the indices want {shape}")
        if not np.all(np.isfinite(self.values)):
            raise TableError("values hold a number that is not finite")

    @property
    def dimensions(self) -> int:
        return 1 if self.index_2 is None else 2

    @classmethod
    def from_group(cls, group: Group, template: Group | None = None) -> "Table":
        """Indices missing from the group are taken from its lu_table_template when one is given."""

        def attribute(name: str) -> Attribute | None:
            found = group.attribute(name)
            if found is None and template is not None:
                found = template.attribute(name)
            return found

        try:
            if attribute("index_3") is not None:
                raise TableError("three-dimensional tables are not supported")
            index_1 = attribute("index_1")
            if index_1 is None:
                raise TableError("index_1 is missing")
            index_2 = attribute("index_2")
            values = group.attribute("values")
            if values is None:
                raise TableError("values are missing")

            axis_1 = _single_row(index_1)
            axis_2 = None if index_2 is None else _single_row(index_2)
            rows = [_numbers(value.text, values) for value in values.values]

            if axis_2 is None:
                if len(rows) != 1:
                    raise TableError(f"values of a one-dimensional table must be one row, not {len(rows)} (line {values.line})")
                grid = rows[0]
            else:
                if len(rows) != len(axis_1):
                    raise TableError(f"values have {len(rows)} rows, index_1 has {len(axis_1)} (line {values.line})")
                for number, row in enumerate(rows, 1):
                    if len(row) != len(axis_2):
                        raise TableError(
                            f"row {number} of values has {len(row)} entries, index_2 has {len(axis_2)} (line {values.line})"
                        )
                grid = rows
            return cls(np.array(axis_1), None if axis_2 is None else np.array(axis_2), np.array(grid))
        except TableError as error:
            raise TableError(f"{group.kind}({group.name}) at line {group.line}: {error}") from None

    def interpolate(self, x: float, y: float | None = None) -> float:
        # The nearest interval is extended past either end of an axis, as OpenSTA does,
        # so points off the grid are extrapolated linearly.
        if self.index_2 is None:
            if y is not None:
                raise TableError("a one-dimensional table takes one coordinate")
            low, high, fraction = _interval(self.index_1, x)
            return float((1 - fraction) * self.values[low] + fraction * self.values[high])

        if y is None:
            raise TableError("a two-dimensional table takes two coordinates")
        low_1, high_1, fraction_1 = _interval(self.index_1, x)
        low_2, high_2, fraction_2 = _interval(self.index_2, y)
        grid = self.values
        return float(
            (1 - fraction_1) * (1 - fraction_2) * grid[low_1, low_2]
            + fraction_1 * (1 - fraction_2) * grid[high_1, low_2]
            + (1 - fraction_1) * fraction_2 * grid[low_1, high_2]
            + fraction_1 * fraction_2 * grid[high_1, high_2]
        )


def _interval(axis: np.ndarray, point: float) -> tuple[int, int, float]:
    point = float(point)
    if not math.isfinite(point):
        raise TableError(f"cannot interpolate at {point}")
    if axis.size == 1:
        return 0, 0, 0.0
    low = int(np.searchsorted(axis, point, side="right")) - 1
    low = min(max(low, 0), axis.size - 2)
    return low, low + 1, (point - axis[low]) / (axis[low + 1] - axis[low])


def _single_row(found: Attribute) -> list[float]:
    if len(found.values) != 1:
        raise TableError(f"{found.name} must be one quoted list, not {len(found.values)} (line {found.line})")
    return _numbers(found.values[0].text, found)


def _numbers(text: str, found: Attribute) -> list[float]:
    # Split ourselves rather than via Value.numbers, which drops empty entries
    # and would let "1, , 2" through as two numbers.
    parts = text.replace("\\", " ").split(",")
    numbers = []
    for part in parts:
        try:
            number = float(part)
        except ValueError:
            raise TableError(f"{found.name} holds {part.strip()!r}, which is not a number (line {found.line})") from None
        if not math.isfinite(number):
            raise TableError(f"{found.name} holds {part.strip()!r}, which is not finite (line {found.line})")
        numbers.append(number)
    return numbers


# grid merging
def within_ppm(a: float, b: float, ppm: float = 10) -> bool:
    return abs(a - b) <= ppm * 1e-6 * max(abs(a), abs(b))


def union_grid(grids: list[np.ndarray], ppm: float = 10) -> tuple[np.ndarray, list[list[int]]]:
    """Values that agree within ppm share one run point, whose value is the first seen."""
    if not grids:
        raise TableError("no grids to merge")

    points: list[float] = []
    slots: list[list[int]] = []
    for number, grid in enumerate(grids):
        grid = np.asarray(grid, dtype=float)
        if grid.ndim != 1 or grid.size == 0:
            raise TableError(f"grid {number} must be a non-empty list of numbers")
        if not np.all(np.isfinite(grid)):
            raise TableError(f"grid {number} holds a value that is not finite")
        row = []
        for value in grid.tolist():
            near = [slot for slot, point in enumerate(points) if within_ppm(value, point, ppm)]
            if near:
                slot = min(near, key=lambda candidate: abs(points[candidate] - value))
            else:
                slot = len(points)
                points.append(value)
            if slot in row:
                raise TableError(f"grid {number} holds two values within {ppm} ppm of {points[slot]}")
            row.append(slot)
        slots.append(row)

    order = sorted(range(len(points)), key=lambda slot: points[slot])
    position = {slot: rank for rank, slot in enumerate(order)}
    union = np.array([points[slot] for slot in order])
    return union, [[position[slot] for slot in row] for row in slots]
