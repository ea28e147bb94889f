"""Characterisation of one cell file: its edges, runs on its grids, grid refinement, checks between points and the tables."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..liberty import writer
from ..liberty.table import Table, union_grid, within_ppm
from ..liberty.tree import Group
from ..spice import runner
from ..spice.cache import Cache
from . import arcs, gates, grids, kit, limits
from .grids import state_key
from .cell import MEASURE_VERSION, ArcJob, CellError, CellFile

TIMING_TABLES = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}
POWER_TABLES = {True: "rise_power", False: "fall_power"}
TABLE_KINDS = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"}

FAMILY = {"delay": "timing", "transition": "timing", "energy": "power"}

# refinement adds a point where interpolation misses a run by more than 60% of the bound,
# and a table whose check between points still misses the whole bound is left out
BOUND_RELATIVE = 0.05
BOUND_TIME = 2e-12
BOUND_ENERGY = 2e-15
REFINE_SHARE = 0.6
MOST_ADDED_PER_AXIS = 6
ROUNDS = 3

# the second simulation of the step: one point per output edge run again with a uniform maximum step
# of a quarter of the first run's longest step in the output's slew window; delay and transition must
# agree within 0.2%, energy within 0.1 fJ
STEP_SHARE = 0.25
STEP_RELATIVE = 0.002
STEP_ENERGY = 0.1e-15


@dataclass
class TableUse:
    """One table of the skeleton and the side states whose runs fill it."""

    group: Group
    parent: Group
    kind: str                  # delay, transition or energy
    states: list[tuple]        # (state key, input_rise) pairs
    slews: list[str]           # the table's own index texts, in library units
    loads: list[str]
    subtract: list[tuple] = field(default_factory=list)   # events of another output alone, taken off
    other: str | None = None
    other_rise: bool | None = None


@dataclass
class Check:
    """The worst check between grid points of one table, in SI units."""

    share: float               # of the bound
    point: dict
    run: float
    between: float


@dataclass
class StepCheck:
    """One point's first run against a second run at a quarter of its longest step in the window, in SI units."""

    state: tuple
    input_rise: bool
    point: dict
    window_points: int          # simulator points in the first run's slew window
    step: float                 # the first run's longest step in the output's slew window
    first: dict[str, float]     # delay, transition and energy
    second: dict[str, float]

    def apart(self, figure: str) -> float:
        """How far the runs lie apart: a share for delay and transition, joules for energy."""
        first, second = self.first[figure], self.second[figure]
        if not (np.isfinite(first) and np.isfinite(second)):
            raise CellError(f"the {figure} of the step comparison is not a finite number: {first}, {second}")
        if figure == "energy":
            return abs(second - first)
        if first == 0.0:
            raise CellError(f"the first run's {figure} is 0, so the step comparison has no relative difference")
        return abs(second - first) / abs(first)

    def misses(self) -> dict[str, str]:
        """By family (timing or power), what the second run finds apart past its bound."""
        found: dict[str, list[str]] = {}
        for figure, family in FAMILY.items():
            apart = self.apart(figure)
            if figure == "energy" and apart > STEP_ENERGY:
                found.setdefault(family, []).append(f"energy {apart * 1e15:.3f} fJ apart (bound {STEP_ENERGY * 1e15:g} fJ)")
            elif figure != "energy" and apart > STEP_RELATIVE:
                found.setdefault(family, []).append(f"{figure} {apart:.3%} apart (bound {STEP_RELATIVE:.1%})")
        where = (f"a quarter of the step at {self.point['slew'] * 1e9:.4g} ns and {self.point['load'] * 1e15:.4g} fF "
                 f"in state {dict(self.state) or '-'}, input {'rise' if self.input_rise else 'fall'}")
        return {family: "second simulation at " + where + ": " + ", ".join(texts) for family, texts in found.items()}

    def line(self) -> str:
        figures = []
        for figure, scale, unit in (("delay", 1e-12, "ps"), ("transition", 1e-12, "ps"), ("energy", 1e-15, "fJ")):
            apart = self.apart(figure)
            shown = f"{apart * 1e15:.3f} fJ" if figure == "energy" else f"{apart:.3%}"
            figures.append(f"{figure} {self.first[figure] / scale:.4f} / {self.second[figure] / scale:.4f} {unit} "
                           f"({shown})")
        return (f"{self.point['slew'] * 1e9:.4g} ns, {self.point['load'] * 1e15:.4g} fF, "
                f"state {' '.join(f'{pin}={int(level)}' for pin, level in self.state) or '-'} "
                f"input {'rise' if self.input_rise else 'fall'} | {self.window_points} | "
                f"{self.step * 1e12:.4g} ps | " + ", ".join(figures) + " | "
                + ("miss" if self.misses() else "pass"))


@dataclass
class HeldOut:
    """A direct run at a held-out point of a power table against the table, in SI units."""

    point: dict
    run: float
    between: float
    share: float               # of the larger of the two bounds


@dataclass
class EdgeSet:
    """Every table of one output edge from one related pin, on one shared grid."""

    output: str
    related: str
    output_rise: bool
    tables: list[TableUse] = field(default_factory=list)
    slews: np.ndarray | None = None     # canonical grid, SI
    loads: np.ndarray | None = None
    kit_slews: np.ndarray | None = None
    kit_loads: np.ndarray | None = None
    added_slews: list[float] = field(default_factory=list)
    added_loads: list[float] = field(default_factory=list)
    residual: dict[str, float] = field(default_factory=dict)
    worst: list[Check] = field(default_factory=list)    # one per table, from the check between points
    step: StepCheck | None = None                        # the second simulation of the step
    held_out: dict[int, list["HeldOut"]] = field(default_factory=dict)   # by index of an energy table

    @property
    def label(self) -> str:
        return f"{self.output} from {self.related} {'rise' if self.output_rise else 'fall'}"

    @property
    def key(self) -> tuple[str, str, bool]:
        return (self.output, self.related, self.output_rise)

    def miss_name(self, cell: str, family: str) -> str:
        return f"miss:{family}:{cell}/{self.output}/{self.related}/{'rise' if self.output_rise else 'fall'}"


class Characterisation:
    def __init__(self, cell: CellFile, build: Path, workers: int | None = None, quiet: bool = False,
                 grid_folder: Path | None = None, kinds: set[str] | None = None):
        """kinds limits the edges to those with a table of these kinds; grid_folder holds the committed grids."""
        self.cell = cell
        self.build = build
        self.workers = workers
        self.quiet = quiet
        self.kinds = kinds
        self.cache = Cache(build / "cache", MEASURE_VERSION)
        self.progress = runner.Progress(quiet=quiet)
        self.jobs: dict[tuple, ArcJob] = {}
        self.states: dict[tuple, dict[str, bool]] = {}
        self.results: dict[str, dict] = {}
        self.grid_source = "the kit's indices"
        self.window_source = "none committed"
        self.edge_sets = self._edge_sets()
        if grid_folder is not None:
            path = grids.path_for(grid_folder, cell.name, cell.corner.name)
            if path.exists():
                self._committed(grids.read(path), path)
                self.grid_source = str(path)
            else:
                self.grid_source = f"the kit's indices ({path} does not exist yet)"
        self.missed: list[tuple[str, str]] = []
        self.limits: dict[str, tuple[float, float]] = {}
        self.gates: gates.Gates | None = None
        self.seed = gates.SEED
        self.kit_medians: dict[tuple[str, str], tuple[float, int, float]] = {}
        self.kit_state_figures: dict[tuple[str, str], list[kit.StateFigure]] = {}
        self.left_out_uses: set[int] = set()
        self.cleared: list[str] = []

    # arcs and tables of the skeleton
    def _edge_sets(self) -> list[EdgeSet]:
        cell = self.cell
        inputs = cell.pins("input")
        sets: dict[tuple, EdgeSet] = {}
        functions = {pin.name: pin.get("function") for pin in cell.cell.groups("pin")
                     if pin.get("direction") == "output" and pin.get("function")}
        for pin in cell.cell.groups("pin"):
            if pin.get("direction") != "output":
                continue
            if pin.get("three_state"):
                raise CellError(f"{cell.name}: three-state output {pin.name} is not characterised yet")
            function = pin.get("function")
            if not function:
                raise CellError(f"{cell.name}: output {pin.name} has no function")

            for timing in pin.groups("timing"):
                kind = timing.get("timing_type", "combinational")
                if kind != "combinational":
                    raise CellError(f"{cell.name}: timing_type {kind} of {pin.name} is not characterised yet")
                related = self._related(timing, pin)
                found = arcs.edges(function, inputs, related, timing.get("when"), timing.get("timing_sense"))
                for output_rise in (True, False):
                    states = self._states(found, output_rise)
                    for kind, table_kind in zip(("delay", "transition"), TIMING_TABLES[output_rise]):
                        table = timing.group(table_kind)
                        if table is not None and states:
                            self._use(sets, pin.name, related, output_rise, table, timing, kind, states)

            # a cleared output would otherwise read as nothing to characterise
            if (self.kinds is None or "energy" in self.kinds) and not list(pin.groups("internal_power")):
                raise CellError(f"{cell.name}: output {pin.name} has no internal_power group; "
                                "characterise a skeleton")
            for power in pin.groups("internal_power"):
                related = self._related(power, pin)
                for output_rise in (True, False):
                    table = power.group(POWER_TABLES[output_rise])
                    if table is None:
                        continue
                    split = arcs.power_states(functions, inputs, pin.name, related, power.get("when"), output_rise)
                    states = self._states(split.states, output_rise)
                    if not states:
                        raise CellError(f"{cell.name}: {pin.name} {table.kind} from {related} has no side state")
                    self._use(sets, pin.name, related, output_rise, table, power, "energy", states)
                    use = sets[(pin.name, related, output_rise)].tables[-1]
                    use.subtract = self._states(split.subtract, split.other_rise) if split.other else []
                    use.other = split.other
                    use.other_rise = split.other_rise

        self.all_edges = set(sets)
        found = []
        for edge_set in sets.values():
            if self.kinds is not None and not any(use.kind in self.kinds for use in edge_set.tables):
                continue
            self._grid(edge_set)
            found.append(edge_set)
        return found

    def _related(self, group: Group, pin: Group) -> str:
        related = group.get("related_pin")
        if not related or " " in related.strip():
            raise CellError(f"{self.cell.name}: {group.kind} of {pin.name} needs one related_pin, not {related!r}")
        return related

    def _states(self, found: list[arcs.Edge], output_rise: bool) -> list[tuple]:
        states = []
        for edge in found:
            if edge.output_rise == output_rise:
                key = state_key(edge.side)
                self.states[key] = edge.side
                states.append((key, edge.input_rise))
        return states

    def _use(self, sets, output, related, output_rise, table, parent, kind, states) -> None:
        key = (output, related, output_rise)
        edge_set = sets.setdefault(key, EdgeSet(output, related, output_rise))
        slews = table.attribute("index_1")
        loads = table.attribute("index_2")
        if slews is None or loads is None:
            raise CellError(f"{self.cell.name}: {parent.kind} {table.kind} of {output} from {related} "
                            "needs its own index_1 and index_2")
        edge_set.tables.append(TableUse(table, parent, kind, states,
                                        [text.strip() for text in slews.value.text.split(",")],
                                        [text.strip() for text in loads.value.text.split(",")]))

    def _grid(self, edge_set: EdgeSet) -> None:
        """The edge's kit grid, from the kit indices that the skeleton's empty tables keep.

        Timing and power are written by separate steps, and the first step's tables carry the
        committed grid. A table that holds values lends only the index values that an empty
        table shares within 10 ppm, so the second step finds the same kit grid."""
        header = self.cell.header
        empty = [use for use in edge_set.tables if use.group.attribute("values") is None
                 and (self.kinds is None or use.kind in self.kinds)]
        if not empty:
            raise CellError(f"{self.cell.name}: every table of {edge_set.label} already holds values; "
                            "characterise a skeleton")
        for axis, unit in (("slews", header.time_unit), ("loads", header.capacitance_unit)):
            kit = [float(text) for use in edge_set.tables if use.group.attribute("values") is None
                   for text in getattr(use, axis)]
            grids_found = []
            for use in edge_set.tables:
                values = [float(text) for text in getattr(use, axis)]
                if use.group.attribute("values") is not None:
                    values = [value for value in values if any(within_ppm(value, other) for other in kit)]
                grids_found.append(np.array(values))
            union, _ = union_grid(grids_found)
            setattr(edge_set, axis, union * unit)
            setattr(edge_set, f"kit_{axis}", union * unit)

    def _committed(self, committed: grids.GridFile, path: Path) -> None:
        """Take each edge's grid from the committed file, which must match the skeleton's kit indices."""
        cell, header = self.cell, self.cell.header
        stale = f"{path} does not fit {cell.name}; run make refine again"
        if committed.cell != cell.name or committed.corner != cell.corner.name:
            raise CellError(f"{stale}: it holds {committed.cell} at {committed.corner}")
        if committed.measure_version != MEASURE_VERSION:
            raise CellError(f"{stale}: its grids come from measurement version {committed.measure_version}, "
                            f"the code measures at version {MEASURE_VERSION}")
        for edge_set in self.edge_sets:
            grid = committed.edges.get(edge_set.key)
            if grid is None:
                raise CellError(f"{stale}: it has no grid for {edge_set.label}")
            for axis, unit in (("slews", header.time_unit), ("loads", header.capacitance_unit)):
                kit = getattr(edge_set, f"kit_{axis}") / unit
                listed = getattr(grid, f"kit_{axis}")
                if len(listed) != kit.size or not all(within_ppm(a, b) for a, b in zip(sorted(listed), kit)):
                    raise CellError(f"{stale}: the kit {axis} of {edge_set.label} are {kit.tolist()}, "
                                    f"the file lists {listed}")
                added = [value * unit for value in getattr(grid, f"added_{axis}")]
                setattr(edge_set, f"added_{axis}", added)
                setattr(edge_set, axis, np.sort(np.concatenate([getattr(edge_set, f"kit_{axis}"), added])))
        extra = set(committed.edges) - self.all_edges
        if extra:
            raise CellError(f"{stale}: it lists edges the cell does not have: {sorted(extra)}")
        self.use_windows(committed, path)

    def use_windows(self, committed: grids.GridFile, path: Path) -> None:
        """Take the committed window, settle, start and end estimates of every edge that has them. They set
        only the first run's marks, step and stop, so refinement may take them from a file of an
        earlier measurement version."""
        if committed.cell != self.cell.name or committed.corner != self.cell.corner.name:
            raise CellError(f"{path} holds {committed.cell} at {committed.corner}, not {self.cell.name} "
                            f"at {self.cell.corner.name}")
        if self.jobs:
            raise CellError(f"{self.cell.name}: estimates must come before the first job")
        windows, settles, starts, ends, states = estimates(committed, self.cell.header)
        self.cell.use_estimates(windows, settles, starts, ends, states)
        self.window_source = (f"{path}, measurement version {committed.measure_version}, windows of "
                              f"{len(windows)}, settle times of {len(settles)}, window starts of {len(starts)} "
                              f"and window ends of {len(ends)} of {len(self.all_edges)} edges, and "
                              f"{len(states)} side states with estimates of their own")

    # runs
    def job(self, related: str, state: tuple, input_rise: bool) -> ArcJob:
        key = (related, state, input_rise)
        if key not in self.jobs:
            self.jobs[key] = self.cell.job(related, self.states[state], input_rise)
            self.jobs[key].progress = self.progress
        return self.jobs[key]

    def run(self, wanted: dict[tuple, list[dict]]) -> None:
        """Run the points that are not measured yet, by (related, state, input_rise)."""
        run_together([self], [wanted])

    def batch(self, wanted: dict[tuple, list[dict]]) -> list[ArcJob]:
        """The jobs that hold points not measured yet, each with those points requested."""
        batch = []
        for key, points in wanted.items():
            job = self.job(*key)
            new, seen = [], set()
            for point in points:
                found = job.key(point)
                if found not in self.results and found not in seen:
                    new.append(point)
                    seen.add(found)
            if new:
                job.requested = new
                batch.append(job)
        return batch

    def record(self, related: str, state: tuple, input_rise: bool, point: dict) -> dict:
        job = self.job(related, state, input_rise)
        return self.results[job.key(point)]

    def wanted(self, edge_set: EdgeSet, points: list[dict], into: dict[tuple, list[dict]]) -> None:
        for use in edge_set.tables:
            for state, input_rise in use.states + use.subtract:
                into.setdefault((edge_set.related, state, input_rise), []).extend(points)

    # figures
    def figure(self, edge_set: EdgeSet, use: TableUse, point: dict) -> float:
        """One table value at one point, in SI units."""
        records = [(self.record(edge_set.related, state, rise, point), (state, rise)) for state, rise in use.states]
        output = edge_set.output
        for record, state in records:
            if record["output_rise"].get(output) != edge_set.output_rise:
                raise CellError(f"{self.cell.name}: {output} did not make the {edge_set.label} edge "
                                f"in state {dict(state[0])}")
        if use.kind == "energy":
            events = [record for record, _ in records]
            alone = [self.record(edge_set.related, state, rise, point) for state, rise in use.subtract]
            return split_energy(events, alone, output, use.other, f"{self.cell.name}: {edge_set.label}")
        delays = {index: record["delay"][output] for index, (record, _) in enumerate(records)}
        slowest = arcs.slowest(delays)
        if use.kind == "delay":
            return delays[slowest]
        return records[slowest][0]["transition"][output]

    def tables(self, edge_set: EdgeSet) -> list[Table]:
        grid = [{"slew": float(s), "load": float(c)} for s in edge_set.slews for c in edge_set.loads]
        shape = (edge_set.slews.size, edge_set.loads.size)
        found = []
        for use in edge_set.tables:
            values = np.array([self.figure(edge_set, use, point) for point in grid]).reshape(shape)
            found.append(Table(edge_set.slews, edge_set.loads, values))
        return found

    # checks between grid points
    def grid_points(self, edge_set: EdgeSet) -> list[dict]:
        return [{"slew": float(s), "load": float(c)} for s in edge_set.slews for c in edge_set.loads]

    def centres(self, edge_set: EdgeSet) -> list[dict]:
        slews, loads = edge_set.slews, edge_set.loads
        if slews.size < 2 or loads.size < 2:
            raise CellError(f"{self.cell.name}: {edge_set.label} has a {slews.size}x{loads.size} grid, "
                            "which has no point between grid points to check")
        return [{"slew": float(s), "load": float(c)}
                for s in (slews[:-1] + slews[1:]) / 2 for c in (loads[:-1] + loads[1:]) / 2]

    def checks(self, edge_set: EdgeSet) -> list[tuple[dict, int | None, int | None]]:
        """Midpoints of every interval along each grid line, and the centre of every grid cell,
        each with the slew and load intervals it lies in (None on a grid line)."""
        slews, loads = edge_set.slews, edge_set.loads
        mid_slews = (slews[:-1] + slews[1:]) / 2
        mid_loads = (loads[:-1] + loads[1:]) / 2
        found = []
        for i, slew in enumerate(mid_slews):
            for load in loads:
                found.append(({"slew": float(slew), "load": float(load)}, i, None))
        for slew in slews:
            for j, load in enumerate(mid_loads):
                found.append(({"slew": float(slew), "load": float(load)}, None, j))
        for i, slew in enumerate(mid_slews):
            for j, load in enumerate(mid_loads):
                found.append(({"slew": float(slew), "load": float(load)}, i, j))
        return found

    def compare(self, edge_set: EdgeSet, points: list[dict]) -> list[list[Check]]:
        """Runs against interpolation of the edge's tables: one row per point, one check per table."""
        tables = self.tables(edge_set)
        found = []
        for point in points:
            row = []
            for use, table in zip(edge_set.tables, tables):
                run = self.figure(edge_set, use, point)
                between = table.interpolate(point["slew"], point["load"])
                share = share_of(use.kind, run, between)
                if not np.isfinite(share):
                    raise CellError(f"{self.cell.name}: {use.group.kind} of {edge_set.label} has no finite check "
                                    f"at {point} (run {run}, interpolated {between})")
                row.append(Check(share, point, run, between))
            found.append(row)
        return found

    def judge(self, edge_set: EdgeSet, points: list[dict]) -> list[Check]:
        """The worst check of each table of the edge over the given points."""
        rows = self.compare(edge_set, points)
        if not rows:
            raise CellError(f"{self.cell.name}: no check between points for {edge_set.label}")
        worst = list(rows[0])
        for row in rows[1:]:
            worst = [check if check.share > best.share else best for check, best in zip(row, worst)]
        return worst

    def misses(self, edge_set: EdgeSet) -> list[tuple[float, int | None, int | None, str]]:
        """Each refinement check's worst miss as a share of the bound, with its intervals and table."""
        checks = self.checks(edge_set)
        found = []
        for (_, i, j), row in zip(checks, self.compare(edge_set, [point for point, _, _ in checks])):
            worst, which = 0.0, ""
            for use, check in zip(edge_set.tables, row):
                if check.share > worst:
                    worst, which = check.share, use.group.kind
            found.append((worst, i, j, which))
        return found

    # refinement (make refine)
    def refine(self) -> None:
        """Every edge set in step, so each round's runs share the worker pool."""
        active = list(self.edge_sets)
        for round_number in range(ROUNDS + 1):
            wanted: dict[tuple, list[dict]] = {}
            for edge_set in active:
                self.wanted(edge_set, self.grid_points(edge_set), wanted)
                self.wanted(edge_set, [point for point, _, _ in self.checks(edge_set)], wanted)
            self.run(wanted)

            growing = []
            for edge_set in active:
                found = self.misses(edge_set)
                edge_set.residual = {}
                for worst, _, _, which in found:
                    edge_set.residual[which] = max(edge_set.residual.get(which, 0.0), worst)
                if round_number < ROUNDS and self.grow(edge_set, found):
                    growing.append(edge_set)
            active = growing
            if not active:
                return

    def grow(self, edge_set: EdgeSet, found) -> bool:
        """Add the midpoints of the intervals that miss most, up to the budget of each axis.

        A midpoint on a grid line blames one axis. A cell centre blames the axis whose own
        midpoints miss more, because curvature along either axis shows at the centre."""
        by_slew: dict[int, float] = {}
        by_load: dict[int, float] = {}
        for worst, i, j, _ in found:
            if i is not None and j is None:
                by_slew[i] = max(by_slew.get(i, 0.0), worst)
            if j is not None and i is None:
                by_load[j] = max(by_load.get(j, 0.0), worst)
        for worst, i, j, _ in found:
            if i is not None and j is not None:
                if by_slew.get(i, 0.0) >= by_load.get(j, 0.0):
                    by_slew[i] = max(by_slew[i], worst)
                else:
                    by_load[j] = max(by_load[j], worst)
        add_slews = {i: share for i, share in by_slew.items() if share > REFINE_SHARE}
        add_loads = {j: share for j, share in by_load.items() if share > REFINE_SHARE}
        header = self.cell.header
        new_slews = [_written(value, header.time_unit) for value in
                     self._pick(add_slews, edge_set.slews, MOST_ADDED_PER_AXIS - len(edge_set.added_slews))]
        new_loads = [_written(value, header.capacitance_unit) for value in
                     self._pick(add_loads, edge_set.loads, MOST_ADDED_PER_AXIS - len(edge_set.added_loads))]
        if not new_slews and not new_loads:
            return False
        edge_set.added_slews += new_slews
        edge_set.added_loads += new_loads
        edge_set.slews = np.sort(np.concatenate([edge_set.slews, new_slews]))
        edge_set.loads = np.sort(np.concatenate([edge_set.loads, new_loads]))
        return True

    @staticmethod
    def _pick(misses: dict[int, float], axis: np.ndarray, room: int) -> list[float]:
        order = sorted(misses, key=lambda interval: (-misses[interval], interval))[:max(room, 0)]
        return [float((axis[interval] + axis[interval + 1]) / 2) for interval in sorted(order)]

    def least_windows(self, edge_set: EdgeSet) -> list[list[float]]:
        """The least slew window of the edge's output over its side states at each kit grid point,
        in the library's time unit, one row per kit slew."""
        def window(record: dict) -> object:
            return record.get("window", {}).get(edge_set.output)
        return self.on_kit_grid(edge_set, window, min, "slew window")

    def greatest_settles(self, edge_set: EdgeSet) -> list[list[float]]:
        """The greatest time to settle over the edge's side states at each kit grid point, likewise."""
        return self.on_kit_grid(edge_set, lambda record: record.get("settle"), max, "time to settle")

    def least_starts(self, edge_set: EdgeSet) -> list[list[float]]:
        """The least time from the start of the edge to the start of the output's slew window over the
        edge's side states at each kit grid point, likewise."""
        def start(record: dict) -> object:
            return record.get("window_start", {}).get(edge_set.output)
        return self.on_kit_grid(edge_set, start, min, "start of its slew window")

    def greatest_ends(self, edge_set: EdgeSet) -> list[list[float]]:
        """The greatest time from the start of the edge to the end of the output's slew window over
        the edge's side states at each kit grid point, likewise."""
        def end(record: dict) -> object:
            return record.get("window_end", {}).get(edge_set.output)
        return self.on_kit_grid(edge_set, end, max, "end of its slew window")

    def on_kit_grid(self, edge_set: EdgeSet, take, pick, what: str, states: list | None = None) -> list[list[float]]:
        """A figure of the runs at each kit grid point, the pick over the edge's side states (or over
        the states given), in the library's time unit."""
        unit = self.cell.header.time_unit
        rows = []
        for slew in edge_set.kit_slews:
            row = []
            for load in edge_set.kit_loads:
                point = {"slew": float(slew), "load": float(load)}
                found = []
                for state, input_rise in (self.states_of(edge_set) if states is None else states):
                    value = take(self.record(edge_set.related, state, input_rise, point))
                    if not isinstance(value, float) or not value > 0:
                        raise CellError(f"{self.cell.name}: the run of {edge_set.label} at {point} has no {what}")
                    found.append(value)
                row.append(float(writer.number(pick(found) / unit)))
            rows.append(row)
        return rows

    def state_estimates(self, edge_set: EdgeSet) -> list[grids.StateGrid]:
        """The slew window and the times until it starts and ends of each side state and input edge of
        the edge alone, at each kit grid point."""
        output = edge_set.output
        found = []
        for state, input_rise in self.states_of(edge_set):
            rows = [self.on_kit_grid(edge_set, lambda record, name=name: record.get(name, {}).get(output), min,
                                     what, [(state, input_rise)])
                    for name, what in (("window", "slew window"), ("window_start", "start of its slew window"),
                                       ("window_end", "end of its slew window"))]
            found.append(grids.StateGrid(dict(self.states[state]), input_rise, *rows))
        return found

    def grid_file(self, windows: bool = True) -> grids.GridFile:
        """The grids to commit; windows=False leaves out the window estimates, which need the runs."""
        header = self.cell.header
        edges = {}
        for edge_set in self.edge_sets:
            edges[edge_set.key] = grids.EdgeGrid(
                edge_set.output, edge_set.related, edge_set.output_rise,
                kit_slews=[_written(value, 1.0) for value in edge_set.kit_slews / header.time_unit],
                kit_loads=[_written(value, 1.0) for value in edge_set.kit_loads / header.capacitance_unit],
                added_slews=[_written(value, 1.0) for value in np.array(edge_set.added_slews) / header.time_unit],
                added_loads=[_written(value, 1.0) for value in np.array(edge_set.added_loads) / header.capacitance_unit],
                worst=dict(edge_set.residual),
                window=self.least_windows(edge_set) if windows else None,
                settle=self.greatest_settles(edge_set) if windows else None,
                start=self.least_starts(edge_set) if windows else None,
                end=self.greatest_ends(edge_set) if windows else None,
                states=self.state_estimates(edge_set) if windows else [],
            )
        return grids.GridFile(self.cell.name, self.cell.corner.name, MEASURE_VERSION, edges)

    # characterisation on the committed grids (make lib)
    def characterise(self) -> None:
        characterise_cells([self])

    def lib_points(self) -> dict[tuple, list[dict]]:
        """Every grid point and the centre of every grid cell, by job."""
        wanted: dict[tuple, list[dict]] = {}
        for edge_set in self.edge_sets:
            self.wanted(edge_set, self.grid_points(edge_set) + self.centres(edge_set), wanted)
        return wanted

    def judge_centres(self) -> None:
        for edge_set in self.edge_sets:
            edge_set.worst = self.judge(edge_set, self.centres(edge_set))

    def states_of(self, edge_set: EdgeSet) -> list[tuple[tuple, bool]]:
        """The (state, input_rise) pairs of the edge's tables, each once, in table order."""
        found = []
        for use in edge_set.tables:
            found += [pair for pair in use.states if pair not in found]
        return found

    def coarsest(self, edge_set: EdgeSet, points: list[dict]) -> tuple[tuple, bool, dict, dict]:
        """The run with the fewest simulator points in the output's slew window; the first of equals."""
        best = None
        for state, input_rise in self.states_of(edge_set):
            for point in points:
                record = self.record(edge_set.related, state, input_rise, point)
                count = record.get("window_points", {}).get(edge_set.output)
                if not isinstance(count, int) or isinstance(count, bool):
                    raise CellError(f"{self.cell.name}: the run of {edge_set.label} at {point} has no count of "
                                    "simulator points in its slew window")
                if best is None or count < best[0]:
                    best = (count, state, input_rise, point, record)
        if best is None:
            raise CellError(f"{self.cell.name}: {edge_set.label} has no run for the step comparison")
        return best[1:]

    def step_points(self, edge_sets: list[EdgeSet]) -> tuple[dict, dict[tuple, list[dict]]]:
        """Each edge's coarsest run and its second point at a quarter of the step, by job."""
        picked = {}
        wanted: dict[tuple, list[dict]] = {}
        for edge_set in edge_sets:
            state, input_rise, point, record = self.coarsest(edge_set, self.grid_points(edge_set)
                                                             + self.centres(edge_set))
            second = dict(point, max_step=window_step(record, edge_set.output) * STEP_SHARE)
            picked[edge_set.key] = (state, input_rise, point, record, second)
            wanted.setdefault((edge_set.related, state, input_rise), []).append(second)
        return picked, wanted

    def compare_steps(self, edge_sets: list[EdgeSet], picked: dict) -> None:
        for edge_set in edge_sets:
            state, input_rise, point, record, second = picked[edge_set.key]
            again = self.record(edge_set.related, state, input_rise, second)
            edge_set.step = StepCheck(state, input_rise, point, record["window_points"][edge_set.output],
                                      window_step(record, edge_set.output), figures(record, edge_set.output),
                                      figures(again, edge_set.output))

    def failed(self, edge_set: EdgeSet) -> dict[str, tuple[TableUse, Check]]:
        """Per family (timing or power) of the edge, its worst table when that passes the bound."""
        if len(edge_set.worst) != len(edge_set.tables):
            raise CellError(f"{self.cell.name}: {edge_set.label} has not been checked between grid points")
        worst: dict[str, tuple[TableUse, Check]] = {}
        for use, check in zip(edge_set.tables, edge_set.worst):
            family = FAMILY[use.kind]
            if family not in worst or check.share > worst[family][1].share:
                worst[family] = (use, check)
        return {family: found for family, found in worst.items() if found[1].share > 1.0}

    def left_out(self, edge_set: EdgeSet) -> dict[str, str]:
        """Per family of the edge that misses, why: the check between points, the step comparison or both."""
        failed = self.failed(edge_set)
        if edge_set.step is None:
            raise CellError(f"{self.cell.name}: {edge_set.label} has no second simulation of its step")
        families = {FAMILY[use.kind] for use in edge_set.tables}
        reasons: dict[str, list[str]] = {}
        for family, (use, check) in failed.items():
            reasons.setdefault(family, []).append(self.describe(use, check))
        for family, reason in edge_set.step.misses().items():
            if family in families:
                reasons.setdefault(family, []).append(reason)
        if self.gates is not None and "power" in families:
            if not edge_set.held_out:
                raise CellError(f"{self.cell.name}: {edge_set.label} has no held-out runs")
            reason = self.held_out_miss(edge_set)
            if reason:
                reasons.setdefault("power", []).append(reason)
        return {family: "; ".join(texts) for family, texts in reasons.items()}

    # held-out points of the power tables
    def table_name(self, edge_set: EdgeSet, use: TableUse) -> str:
        """The name that seeds the table's held-out draw, from the edge rather than the written group,
        so the points run before the tables are written are the points judged after."""
        return table_name(self.cell.name, edge_set.output, edge_set.related, use.parent.get("when"),
                          POWER_TABLES[edge_set.output_rise])

    def held_out_points(self, edge_set: EdgeSet, use: TableUse) -> list[dict]:
        """The held-out points of one power table, drawn on the index that the table is written with."""
        header = self.cell.header
        slews = [float(text) for text in _index(use.slews, edge_set.slews / header.time_unit)]
        loads = [float(text) for text in _index(use.loads, edge_set.loads / header.capacitance_unit)]
        drawn = gates.held_out_points(slews, loads, self.table_name(edge_set, use), self.seed, self.gates)
        return [{"slew": slew * header.time_unit, "load": load * header.capacitance_unit} for slew, load in drawn]

    def energy_uses(self, edge_set: EdgeSet) -> list[tuple[int, TableUse]]:
        return [(index, use) for index, use in enumerate(edge_set.tables) if use.kind == "energy"]

    def held_out_wanted(self) -> dict[tuple, list[dict]]:
        wanted: dict[tuple, list[dict]] = {}
        for edge_set in self.edge_sets:
            for _, use in self.energy_uses(edge_set):
                points = self.held_out_points(edge_set, use)
                for state, input_rise in use.states + use.subtract:
                    wanted.setdefault((edge_set.related, state, input_rise), []).extend(points)
        return wanted

    def judge_held_out(self) -> None:
        """Each power table as written, found by its edge's kind in its group, against the held-out runs."""
        header = self.cell.header
        for edge_set in self.edge_sets:
            for index, use in self.energy_uses(edge_set):
                written = self.written_table(edge_set, use)
                found = []
                for point in self.held_out_points(edge_set, use):
                    run = self.figure(edge_set, use, point)
                    between = written.interpolate(point["slew"] / header.time_unit,
                                                  point["load"] / header.capacitance_unit) * header.energy_unit
                    found.append(HeldOut(point, run, between, gates.held_out_share(run, between, self.gates)))
                edge_set.held_out[index] = found

    def written_table(self, edge_set: EdgeSet, use: TableUse) -> Table:
        kind = POWER_TABLES[edge_set.output_rise]
        tables = list(use.parent.groups(kind))
        if len(tables) != 1 or tables[0].attribute("values") is None:
            raise CellError(f"{self.cell.name}: the internal_power group of {edge_set.label} needs one "
                            f"{kind} table with values, and holds {len(tables)}")
        return Table.from_group(tables[0])

    def held_out_miss(self, edge_set: EdgeSet) -> str | None:
        """The worst held-out point of the edge's power tables, when it misses its bound."""
        worst = None
        for index, found in edge_set.held_out.items():
            for held in found:
                if worst is None or held.share > worst[1].share:
                    worst = (edge_set.tables[index], held)
        if worst is None or worst[1].share <= 1.0:
            return None
        use, held = worst
        return (f"held-out point (seed {self.seed}) {held.share:.2f} of the bound: {POWER_TABLES[edge_set.output_rise]} "
                f"{held.run * 1e15:.2f} fJ run against {held.between * 1e15:.2f} fJ in the table "
                f"at {held.point['slew'] * 1e9:.4g} ns and {held.point['load'] * 1e15:.4g} fF")

    # the kit's tables
    def kit_gate(self, kit_library: Group) -> dict[tuple[str, str, bool], str]:
        """The power edges of each output direction whose median error against the kit's event energy is
        past the bound, each with its reason and its states' figures."""
        if self.gates is None:
            raise CellError(f"{self.cell.name}: the kit comparison needs the gates' bounds")
        kit_cell = kit_library.group("cell", self.cell.name)
        if kit_cell is None:
            raise CellError(f"{self.cell.name} is not in the kit library")
        reasons = {}
        offsets = kit.kit_offsets(self.cell.cell, kit_cell, kit_library)
        self.kit_state_figures = self.kit_states(kit_library)
        for (output, direction), values in sorted(kit.kit_errors(self.cell.cell, kit_cell, kit_library).items()):
            middle = kit.median(values)
            offset = float(np.median(offsets[(output, direction)])) * self.cell.header.energy_unit
            self.kit_medians[(output, direction)] = (middle, len(values), offset)
            if gates.kit_passes(middle, self.gates):
                continue
            for edge_set in self.edge_sets:
                if edge_set.output != output or edge_set.output_rise != (direction == "rise"):
                    continue
                if not self.energy_uses(edge_set):
                    continue
                states = [figure for figure in self.kit_state_figures[(output, direction)]
                          if figure.related == edge_set.related]
                reasons[edge_set.key] = (f"kit median {middle:.1%} over the {len(values)} events of {output} "
                                         f"{direction} at the kit's grid points (bound {self.gates.kit_median:.0%}), "
                                         f"median of ours less the kit's {offset * 1e15:+.2f} fJ; by state, "
                                         + ", ".join(self.state_text(figure) for figure in states))
        return reasons

    def state_text(self, figure: kit.StateFigure) -> str:
        energy = self.cell.header.energy_unit
        return f"{figure.label()} {figure.median:.1%} ({figure.offset * energy * 1e15:+.2f} fJ)"

    def kit_states(self, kit_library: Group) -> dict[tuple[str, str], list[kit.StateFigure]]:
        """Each side state's own runs against the kit's event energy for its input edge at every kit grid
        point, by output and direction; a split table's state is its event less the other output alone."""
        kit_cell = kit_library.group("cell", self.cell.name)
        if kit_cell is None:
            raise CellError(f"{self.cell.name} is not in the kit library")
        header = self.cell.header
        energy_sets = [(edge_set, use) for edge_set in self.edge_sets for _, use in self.energy_uses(edge_set)]
        wanted: dict[tuple, list[dict]] = {}
        for edge_set, use in energy_sets:
            points = [{"slew": float(slew), "load": float(load)}
                      for slew in edge_set.kit_slews for load in edge_set.kit_loads]
            for state, input_rise in use.states + use.subtract:
                wanted.setdefault((edge_set.related, state, input_rise), []).extend(points)
        self.run(wanted)

        found: dict[tuple[str, str], list[kit.StateFigure]] = {}
        for edge_set, use in energy_sets:
            where = f"{self.cell.name}: {edge_set.label}"

            def on_grid(value: float, axis: np.ndarray, unit: float) -> float:
                match = [float(grid) for grid in axis if within_ppm(float(grid), value * unit)]
                if not match:
                    raise CellError(f"{where}: the kit's index value {value:g} is not on the kit grid of our runs")
                return match[0]

            def energy(related, side, input_rise, slew, load):
                point = {"slew": on_grid(slew, edge_set.kit_slews, header.time_unit),
                         "load": on_grid(load, edge_set.kit_loads, header.capacitance_unit)}
                event = self.record(related, state_key(side), input_rise, point)
                alone = [self.record(related, state, rise, point) for state, rise in use.subtract]
                return split_energy([event], alone, edge_set.output, use.other, where) / header.energy_unit

            states = [(edge_set.related, use.parent.get("when"), dict(self.states[state]), input_rise)
                      for state, input_rise in use.states]
            direction = "rise" if edge_set.output_rise else "fall"
            found.setdefault((edge_set.output, direction), []).extend(
                kit.state_figures(kit_cell, kit_library, edge_set.output, direction, states, energy))
        return found

    def clear_missed_outputs(self) -> list[str]:
        """Take every internal_power group off each output with a power miss; the outputs cleared."""
        missed = {name for name, _ in self.missed}
        outputs = sorted({edge_set.output for edge_set in self.edge_sets
                          if edge_set.miss_name(self.cell.name, "power") in missed})
        for output in outputs:
            remove_output_power(self.cell.cell, output)
            for edge_set in self.edge_sets:
                if edge_set.output == output:
                    self.left_out_uses.update(id(use) for _, use in self.energy_uses(edge_set))
        self.cleared = outputs
        return outputs

    def pair_power(self) -> list[tuple[str, str]]:
        """Leave out the partner of each split power table that is left out, and its miss rows.

        A two-output event is booked by two tables, the one that takes the other's energy off
        (fa_1's COUT fall from A) and the other output's own table for its edge (SUM rise from A).
        STA adds both for the event, so one of them alone would book a wrong event energy."""
        energy = {(edge_set.output, edge_set.related, edge_set.output_rise): (edge_set, use)
                  for edge_set in self.edge_sets for use in edge_set.tables if use.kind == "energy"}
        already = {name for name, _ in self.missed}
        rows = []
        for (output, related, rise), (edge_set, use) in energy.items():
            if use.other is None:
                continue
            partner = energy.get((use.other, related, use.other_rise))
            if partner is None:
                raise CellError(f"{self.cell.name}: {edge_set.label} takes off {use.other}'s energy, "
                                f"which has no power table from {related}")
            pair = [(edge_set, use), partner]
            gone = [item for item in pair if id(item[1]) in self.left_out_uses]
            for kept_set, kept_use in pair:
                if not gone or id(kept_use) in self.left_out_uses:
                    continue
                self._leave_out(kept_use)
                name = kept_set.miss_name(self.cell.name, "power")
                if name not in already:
                    partner_set = gone[0][0]
                    rows.append((name, f"left out with {partner_set.label} ({partner_set.miss_name(self.cell.name, 'power')}), "
                                       "because the two tables book one two-output event together"))
                    already.add(name)
        self.missed = self.missed + rows
        return rows

    # capacitance
    def capacitance(self) -> dict[str, tuple[float, float]]:
        """Rise and fall capacitance of each input in farads: charge over swing at the middle slew and least load."""
        found = {}
        vdd = self.cell.corner.voltage
        for pin in self.cell.pins("input"):
            charges = {True: [], False: []}
            for edge_set in self.edge_sets:
                if edge_set.related != pin:
                    continue
                point = {"slew": float(edge_set.kit_slews[edge_set.kit_slews.size // 2]),
                         "load": float(edge_set.kit_loads[0])}
                wanted: dict[tuple, list[dict]] = {}
                self.wanted(edge_set, [point], wanted)
                self.run(wanted)
                for (related, state, rise) in wanted:
                    charges[rise].append(abs(self.record(related, state, rise, point)["input_charge"]))
            if not charges[True] or not charges[False]:
                raise CellError(f"{self.cell.name}: input {pin} is the related pin of no arc, so it has no capacitance")
            found[pin] = (float(np.mean(charges[True])) / vdd, float(np.mean(charges[False])) / vdd)
        return found

    # writing
    def write_tables(self, kinds: set[str], kit_library: Group | None = None) -> list[tuple[str, str]]:
        """Fill the tables of these kinds, judge them, and leave out each family that misses.

        Returns the miss rows (name and reason) of the families written by this step."""
        self.fill_tables(kinds)
        return self.leave_out_misses(kinds, kit_library)

    def fill_tables(self, kinds: set[str]) -> None:
        header = self.cell.header
        # no table is written before its edge was checked
        for edge_set in self.edge_sets:
            self.failed(edge_set)
            if edge_set.step is None:
                raise CellError(f"{self.cell.name}: {edge_set.label} has no second simulation of its step")
        for edge_set in self.edge_sets:
            for use, table in zip(edge_set.tables, self.tables(edge_set)):
                if use.kind not in kinds:
                    continue
                scale = header.energy_unit if use.kind == "energy" else header.time_unit
                slews = _index(use.slews, edge_set.slews / header.time_unit)
                loads = _index(use.loads, edge_set.loads / header.capacitance_unit)
                use.group.remove(lambda item: getattr(item, "name", None) in ("index_1", "index_2", "values"))
                use.group.set_complex("index_1", [", ".join(slews)])
                use.group.set_complex("index_2", [", ".join(loads)])
                use.group.set_complex("values", writer.values_rows(table.values / scale))

    def leave_out_misses(self, kinds: set[str], kit_library: Group | None = None) -> list[tuple[str, str]]:
        """Judge the written tables of these kinds and leave out each family of an edge that misses, by the
        check between points, the second simulation of the step or, for power, the held-out points and the
        kit comparison. Every judgement sees every table, so a direction's kit median covers all its events."""
        if self.gates is not None and "energy" in kinds:
            self.judge_held_out()
        kit_reasons = self.kit_gate(kit_library) if kit_library is not None and "energy" in kinds else {}
        rows = []
        for edge_set in self.edge_sets:
            failed = self.left_out(edge_set)
            if edge_set.key in kit_reasons:
                failed["power"] = "; ".join(filter(None, [failed.get("power"), kit_reasons[edge_set.key]]))
            for use in edge_set.tables:
                if use.kind in kinds and FAMILY[use.kind] in failed:
                    self._leave_out(use)
            for family, reason in sorted(failed.items()):
                if any(FAMILY[kind] == family for kind in kinds):
                    rows.append((edge_set.miss_name(self.cell.name, family), reason))
        self.missed = rows
        return rows

    def _leave_out(self, use: TableUse) -> None:
        self.left_out_uses.add(id(use))
        use.parent.remove(lambda item: item is use.group)
        if any(group.kind in TABLE_KINDS for group in use.parent.groups()):
            return
        for pin in self.cell.cell.groups("pin"):
            pin.remove(lambda item: item is use.parent)

    @staticmethod
    def describe(use: TableUse, check: Check) -> str:
        scale, unit = (1e-15, "fJ") if use.kind == "energy" else (1e-12, "ps")
        return (f"{check.share:.2f} of the bound between grid points: {use.group.kind} "
                f"{check.run / scale:.2f} {unit} run against {check.between / scale:.2f} {unit} interpolated "
                f"at {check.point['slew'] * 1e9:.4g} ns and {check.point['load'] * 1e15:.4g} fF")

    def write_capacitance(self) -> None:
        unit = self.cell.header.capacitance_unit
        for pin, (rise, fall) in self.capacitance().items():
            group = self.cell.cell.group("pin", pin)
            group.set("capacitance", writer.number((rise + fall) / 2 / unit))
            group.set("rise_capacitance", writer.number(rise / unit))
            group.set("fall_capacitance", writer.number(fall / unit))

    def output_limits(self) -> dict[str, tuple[float, float]]:
        """max_transition and max_capacitance of each output in SI units, from our transition tables."""
        limit = limits.input_limit(self.cell.library, self.cell.cell) * self.cell.header.time_unit
        found = {}
        for output in self.cell.pins("output"):
            transitions = []
            for edge_set in self.edge_sets:
                if edge_set.output == output:
                    transitions += [table for use, table in zip(edge_set.tables, self.tables(edge_set))
                                    if use.kind == "transition"]
            if not transitions:
                raise CellError(f"{self.cell.name}: output {output} has no transition table for its max_capacitance")
            found[output] = (limit, limits.max_capacitance(transitions, limit))
        return found

    def write_limits(self) -> None:
        header = self.cell.header
        self.limits = self.output_limits()
        for output, (transition, capacitance) in self.limits.items():
            group = self.cell.cell.group("pin", output)
            group.set("max_transition", writer.number(transition / header.time_unit))
            group.set("max_capacitance", writer.number(capacitance / header.capacitance_unit))

    def report(self, refined: bool = False) -> str:
        header = self.cell.header
        lines = [f"cell {self.cell.name} at {self.cell.corner.name}",
                 f"points: {self.progress.run} run, {self.progress.cached} cached, "
                 f"{self.progress.rerun} rerun to settle, {self.progress.step_rerun} rerun with a finer step; "
                 f"ngspice CPU {self.progress.ngspice_seconds:.1f} s in {self.progress.decks} decks",
                 f"grids: {'refined from ' if refined else ''}{self.grid_source}",
                 f"marks and stop from committed estimates: {self.window_source}",
                 ""]
        if refined:
            lines.append("edge | grid | added slews (ns) | added loads (pF) | worst refinement check, share of the bound")
            for edge_set in self.edge_sets:
                worst = ", ".join(f"{kind} {share:.2f}" for kind, share in sorted(edge_set.residual.items()))
                lines.append(" | ".join([
                    edge_set.label,
                    f"{edge_set.slews.size}x{edge_set.loads.size}",
                    " ".join(f"{value / header.time_unit:.6g}" for value in sorted(edge_set.added_slews)) or "-",
                    " ".join(f"{value / header.capacitance_unit:.6g}" for value in sorted(edge_set.added_loads)) or "-",
                    worst,
                ]))
            return "\n".join(lines) + "\n"

        lines.append("edge | grid | table | worst check at the centres of the grid cells")
        for edge_set in self.edge_sets:
            for use, check in zip(edge_set.tables, edge_set.worst):
                lines.append(" | ".join([edge_set.label, f"{edge_set.slews.size}x{edge_set.loads.size}",
                                         use.group.kind, self.describe(use, check)]))
        lines += ["", "second simulation of the step: each edge's run with the fewest simulator points in its slew "
                  "window, run again with a uniform maximum step of a quarter of its longest step in that window",
                  f"edge | point | window points | longest step in the window | first / second (apart) | bounds "
                  f"{STEP_RELATIVE:.1%}, {STEP_ENERGY * 1e15:g} fJ"]
        for edge_set in self.edge_sets:
            lines.append(f"{edge_set.label} | {edge_set.step.line()}")
        if self.gates is not None:
            lines += ["", f"held-out points of the power tables (seed {self.seed}), each the mean over the "
                      f"table's side states, bound {self.gates.relative:.0%} or "
                      f"{self.gates.absolute * 1e15:g} fJ, whichever is larger",
                      "table | points | in the last intervals | worst share of the bound | at"]
            header = self.cell.header
            for edge_set in self.edge_sets:
                for index, found in sorted(edge_set.held_out.items()):
                    use = edge_set.tables[index]
                    slews = [float(text) for text in _index(use.slews, edge_set.slews / header.time_unit)]
                    loads = [float(text) for text in _index(use.loads, edge_set.loads / header.capacitance_unit)]
                    drawn = [(held.point["slew"] / header.time_unit, held.point["load"] / header.capacitance_unit)
                             for held in found]
                    worst = max(found, key=lambda held: held.share)
                    lines.append(f"{self.table_name(edge_set, use)} | {len(found)} | "
                                 f"{gates.in_last_intervals(drawn, slews, loads)} | {worst.share:.3f} | "
                                 f"{worst.point['slew'] * 1e9:.4g} ns, {worst.point['load'] * 1e15:.4g} fF: "
                                 f"{worst.run * 1e15:.3f} fJ run, {worst.between * 1e15:.3f} fJ table")
        if self.kit_medians:
            lines += ["", "median relative error against the kit's event energy (arc plus the related pin's "
                      f"input-pin value) at the kit's grid points, bound {self.gates.kit_median:.0%}"]
            lines += [f"{output} {direction} | {middle:.1%} over {count} events, median of ours less the kit's "
                      f"{offset * 1e15:+.2f} fJ"
                      for (output, direction), (middle, count, offset) in sorted(self.kit_medians.items())]
        if self.kit_state_figures:
            lines += ["", "each side state's own runs against the kit's event energy for its input edge: "
                      "output direction | state | median | median of ours less the kit's"]
            for (output, direction), found in sorted(self.kit_state_figures.items()):
                lines += [f"{output} {direction} | {figure.label()} | {figure.median:.1%} | "
                          f"{figure.offset * header.energy_unit * 1e15:+.2f} fJ" for figure in found]
        lines += ["", "left out of the written library:"]
        lines += [f"{name}    {reason}" for name, reason in self.missed] or ["none"]
        if self.cleared:
            lines.append("outputs with every internal_power group taken out for a power miss: "
                         + ", ".join(self.cleared))
        if self.limits:
            lines += ["", "output | max_transition (ns) | max_capacitance (pF), from our transition tables"]
            for output, (transition, capacitance) in self.limits.items():
                lines.append(f"{output} | {transition / header.time_unit:.4g} | "
                             f"{capacitance / header.capacitance_unit:.6g}")

        lines += ["",
                  "short-circuit energy V_DD * Q_sc in fJ at the least load of the kit grid, by kit slew (ns),",
                  "mean over the side states of the power table, with its share of the internal energy"]
        vdd = self.cell.corner.voltage
        for edge_set in self.edge_sets:
            uses = [use for use in edge_set.tables if use.kind == "energy"]
            if not uses:
                continue
            cells = []
            for slew in edge_set.kit_slews:
                point = {"slew": float(slew), "load": float(edge_set.kit_loads[0])}
                records = [self.record(edge_set.related, state, rise, point) for state, rise in uses[0].states]
                short = vdd * float(np.mean([record["short_circuit_charge"][edge_set.output] for record in records]))
                internal = float(np.mean([record["internal_energy"] for record in records]))
                share = f"{short / internal:.0%}" if internal > 0 else "-"
                cells.append(f"{slew / header.time_unit:.4g}: {short * 1e15:.2f} ({share})")
            lines.append(f"{edge_set.label} | " + ", ".join(cells))
        return "\n".join(lines) + "\n"


def run_together(works: list[Characterisation], wanted: list[dict[tuple, list[dict]]]) -> None:
    """One pool for the points of several cells, so no cell waits for another's last deck."""
    jobs = [job for work, points in zip(works, wanted) for job in work.batch(points)]
    if not jobs:
        return
    first = works[0]
    results = runner.run(jobs, first.cache, first.build, first.workers, first.quiet)
    for work in works:
        work.results.update(results)


def characterise_cells(works: list[Characterisation]) -> None:
    """make lib's runs: every grid point and cell centre, the judgement at the centres, then
    the second simulation of each edge's step and the held-out points of the power tables, each
    stage in one pool for every cell. The held-out points are judged on the tables as written."""
    run_together(works, [work.lib_points() for work in works])
    for work in works:
        work.judge_centres()
    steps = [work.step_points(work.edge_sets) for work in works]
    run_together(works, [wanted for _, wanted in steps])
    for work, (picked, _) in zip(works, steps):
        work.compare_steps(work.edge_sets, picked)
    held = [work for work in works if work.gates is not None]
    if held:
        run_together(held, [work.held_out_wanted() for work in held])


def estimates(committed: grids.GridFile, header) -> tuple[dict, dict, dict, dict, dict]:
    """The window, settle, start and end estimates of a grid file as tables over slew and load in SI units,
    and those of each side state: (window, start, end) by (output, related pin, output rise, state key, input rise)."""
    found: tuple[dict, dict, dict, dict] = ({}, {}, {}, {})
    states: dict = {}
    for key, grid in committed.edges.items():
        def table(rows) -> Table:
            return Table(np.array(grid.kit_slews) * header.time_unit,
                         np.array(grid.kit_loads) * header.capacitance_unit,
                         np.array(rows) * header.time_unit)
        for name, into in zip(grids.ESTIMATES, found):
            if getattr(grid, name) is not None:
                into[key] = table(getattr(grid, name))
        for state in grid.states:
            states[(*key, *state.key)] = tuple(table(getattr(state, name)) for name in grids.STATE_ESTIMATES)
    return (*found, states)


def split_energy(events: list[dict], alone: list[dict], output: str, other: str | None, where: str) -> float:
    """The mean internal energy of a table's events, less the other output's mean energy alone where
    each event switches both."""
    wanted = {output} if other is None else {output, other}
    for record in events:
        if set(record["output_rise"]) != wanted:
            raise CellError(f"{where}: an event switches {sorted(record['output_rise'])}, the table wants "
                            f"{sorted(wanted)}")
    for record in alone:
        if set(record["output_rise"]) != {other}:
            raise CellError(f"{where}: a run of {other} alone switches {sorted(record['output_rise'])}")
    energy = float(np.mean([record["internal_energy"] for record in events]))
    if other is None:
        return energy
    if not alone:
        raise CellError(f"{where}: no run of {other} alone to take off the event")
    return energy - float(np.mean([record["internal_energy"] for record in alone]))


def remove_output_power(cell: Group, output: str) -> int:
    """Take every internal_power group off one output pin; the count removed.

    OpenSTA books a missing rise_power or fall_power table as zero and still averages it with the
    other edge, and it spreads the weight of a removed group over the output's other groups, so
    anything short of the whole output gives a wrong figure where none is wanted."""
    pin = cell.group("pin", output)
    if pin is None or pin.get("direction") != "output":
        raise CellError(f"{cell.name}: {output} is no output pin")
    return pin.remove(lambda item: isinstance(item, Group) and item.kind == "internal_power")


def table_name(cell: str, output: str, related: str, when: str | None, kind: str) -> str:
    """A power table's name, which seeds its held-out draw."""
    return f"{cell}/{output}/{related}/{when or '-'}/{kind}"


def window_step(record: dict, output: str) -> float:
    """The run's longest step in the output's slew window, the steps across its ends included."""
    step = record.get("window_step", {}).get(output)
    if not isinstance(step, float) or not step > 0:
        raise CellError(f"a run of {output} has no longest step in its slew window")
    return step


def figures(record: dict, output: str) -> dict[str, float]:
    """Delay, transition and internal energy of one run, as the step comparison takes them."""
    return {"delay": record["delay"][output], "transition": record["transition"][output],
            "energy": record["internal_energy"]}


def share_of(kind: str, run: float, between: float) -> float:
    """How far interpolation misses a run, as a share of the bound (5%, or 2 ps or 2 fJ)."""
    floor = BOUND_ENERGY if kind == "energy" else BOUND_TIME
    return abs(between - run) / max(BOUND_RELATIVE * abs(run), floor)


def _written(value: float, unit: float) -> float:
    """An added index value as the library will print it (ten digits in its unit), in SI."""
    return float(writer.number(value / unit)) * unit


def _index(texts: list[str], grid: np.ndarray) -> list[str]:
    """The table's own index texts where the grid has them, and new text for added points."""
    found = []
    for value in grid:
        match = [text for text in texts if within_ppm(float(text), float(value))]
        found.append(match[0] if match else writer.number(value))
    return found
