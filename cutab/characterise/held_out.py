"""Held-out points of the power tables: direct runs off the grid against the tables as written."""

from __future__ import annotations

from dataclasses import dataclass

from ..liberty.table import Table
from . import gates
from .job import CellError
from .grids import written_index
from .plan import POWER_TABLES, EdgeSet, TableUse
from .records import Records


@dataclass
class HeldOut:
    """A direct run at a held-out point of a power table against the table, in SI units."""

    point: dict
    run: float
    between: float
    share: float               # of the larger of the two bounds


def table_name(cell: str, output: str, related: str, when: str | None, kind: str) -> str:
    """A power table's name, which seeds its held-out draw."""
    return f"{cell}/{output}/{related}/{when or '-'}/{kind}"


def edge_table_name(edge_set: EdgeSet, use: TableUse) -> str:
    """The name that seeds the table's held-out draw, from the edge rather than the written group,
    so the points run before the tables are written are the points judged after."""
    return table_name(edge_set.cell, edge_set.output, edge_set.related, use.parent.get("when"),
                      POWER_TABLES[edge_set.output_rise])


def written_axes(records: Records, edge_set: EdgeSet, use: TableUse) -> tuple[list[float], list[float]]:
    """The index that the table is written with, in the library's units."""
    header = records.cell.header
    slews = [float(text) for text in written_index(use.slews, edge_set.slews / header.time_unit)]
    loads = [float(text) for text in written_index(use.loads, edge_set.loads / header.capacitance_unit)]
    return slews, loads


def points(records: Records, edge_set: EdgeSet, use: TableUse, bounds: gates.Gates, seed: int) -> list[dict]:
    """The held-out points of one power table, drawn on the index that the table is written with."""
    header = records.cell.header
    slews, loads = written_axes(records, edge_set, use)
    drawn = gates.held_out_points(slews, loads, edge_table_name(edge_set, use), seed, bounds)
    return [{"slew": slew * header.time_unit, "load": load * header.capacitance_unit} for slew, load in drawn]


def wanted(records: Records, bounds: gates.Gates, seed: int) -> dict[tuple, list[dict]]:
    found: dict[tuple, list[dict]] = {}
    for edge_set in records.plan.edge_sets:
        for _, use in edge_set.energy_uses():
            drawn = points(records, edge_set, use, bounds, seed)
            for state, input_rise in use.states + use.subtract:
                found.setdefault((edge_set.related, state, input_rise), []).extend(drawn)
    return found


def judge(records: Records, bounds: gates.Gates, seed: int) -> dict[tuple, dict[int, list[HeldOut]]]:
    """Each power table as written, found by its edge's kind in its group, against the held-out runs."""
    header = records.cell.header
    found: dict[tuple, dict[int, list[HeldOut]]] = {}
    for edge_set in records.plan.edge_sets:
        found[edge_set.key] = {}
        for index, use in edge_set.energy_uses():
            table = written_table(edge_set, use)
            held = []
            for point in points(records, edge_set, use, bounds, seed):
                run = records.figure(edge_set, use, point)
                between = table.interpolate(point["slew"] / header.time_unit,
                                            point["load"] / header.capacitance_unit) * header.energy_unit
                held.append(HeldOut(point, run, between, gates.held_out_share(run, between, bounds)))
            found[edge_set.key][index] = held
    return found


def written_table(edge_set: EdgeSet, use: TableUse) -> Table:
    kind = POWER_TABLES[edge_set.output_rise]
    tables = list(use.parent.groups(kind))
    if len(tables) != 1 or tables[0].attribute("values") is None:
        raise CellError(f"{edge_set.cell}: the internal_power group of {edge_set.label} needs one "
                        f"{kind} table with values, and holds {len(tables)}")
    return Table.from_group(tables[0])


def miss(edge_set: EdgeSet, held: dict[int, list[HeldOut]], seed: int) -> str | None:
    """The worst held-out point of the edge's power tables, when it misses its bound."""
    worst = None
    for found in held.values():
        for point in found:
            if worst is None or point.share > worst.share:
                worst = point
    if worst is None or worst.share <= 1.0:
        return None
    return (f"held-out point (seed {seed}) {worst.share:.2f} of the bound: {POWER_TABLES[edge_set.output_rise]} "
            f"{worst.run * 1e15:.2f} fJ run against {worst.between * 1e15:.2f} fJ in the table "
            f"at {worst.point['slew'] * 1e9:.4g} ns and {worst.point['load'] * 1e15:.4g} fF")
