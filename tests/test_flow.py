from pathlib import Path

import numpy as np
import pytest

from cutab.characterise.cell import MEASURE_VERSION, CellError, CellFile
from cutab.characterise.flow import Characterisation, _index
from cutab.liberty import writer
from cutab.liberty.table import within_ppm
from cutab.spice import runner
from cutab.spice.cache import Cache
from cutab.subset import TABLE_GROUPS, write_subset

CORNER = "tt_025C_1v80"
PINS = ("A1", "A2", "B1")


@pytest.fixture(scope="module")
def skeleton(kit_path, tmp_path_factory) -> Path:
    [path] = write_subset(kit_path, ["a21oi_2"], tmp_path_factory.mktemp("a21oi_2"), skeleton=True)
    return path


@pytest.fixture
def flow(skeleton, tmp_path) -> Characterisation:
    return characterisation(skeleton, tmp_path / "build")


def characterisation(path: Path, build: Path) -> Characterisation:
    return Characterisation(CellFile.load(path, CORNER), build, workers=1, quiet=True)


def edge(flow: Characterisation, label: str):
    [found] = [edge_set for edge_set in flow.edge_sets if edge_set.label == label]
    return found


def use_of(edge_set, kind: str):
    [found] = [use for use in edge_set.tables if use.kind == kind]
    return found


def made_up(output_rise: bool, delay: float = 50e-12, transition: float = 40e-12, energy: float = 2e-15) -> dict:
    return {"delay": {"Y": delay}, "transition": {"Y": transition}, "output_rise": {"Y": output_rise},
            "short_circuit_charge": {"Y": 0.0}, "internal_energy": energy, "input_charge": 1e-15,
            "supply_energy": energy, "leakage_energy": 0.0, "stop": 2e-9}


def put(flow: Characterisation, edge_set, state: tuple, input_rise: bool, point: dict, record: dict) -> None:
    job = flow.job(edge_set.related, state, input_rise)
    flow.results[runner.key_of(job, point)] = record


def fill(flow: Characterisation, edge_set) -> None:
    """Smooth made-up records at every grid point of every state of the edge."""
    for slew in edge_set.slews:
        for load in edge_set.loads:
            point = {"slew": float(slew), "load": float(load)}
            delay = 20e-12 + 0.4 * slew + 3e3 * load
            record = made_up(edge_set.output_rise, delay, 10e-12 + 0.8 * slew + 6e3 * load, 1e-15 + 1e-6 * slew)
            for use in edge_set.tables:
                for state, input_rise in use.states:
                    put(flow, edge_set, state, input_rise, point, record)


def midpoint(axis: np.ndarray, interval: int) -> float:
    return float((axis[interval] + axis[interval + 1]) / 2)


def misses(flow: Characterisation, edge_set, shares: dict[tuple, float]) -> list[tuple]:
    """Every check of the edge's grid, missing by the share given for its intervals, else not at all."""
    return [(shares.get((i, j), 0.0), i, j, "cell_rise") for _, i, j in flow.checks(edge_set)]


# edge sets of a21oi_2
def test_six_edge_sets(flow):
    labels = sorted(edge_set.label for edge_set in flow.edge_sets)
    assert labels == sorted(f"Y from {pin} {way}" for pin in PINS for way in ("rise", "fall"))


def test_side_states_of_each_table(flow):
    for edge_set in flow.edge_sets:
        assert sorted(use.kind for use in edge_set.tables) == ["delay", "energy", "transition"]
        count = 3 if edge_set.related == "B1" else 1
        for use in edge_set.tables:
            assert len(use.states) == count
            # Y = !((A1 & A2) | B1) is negative unate in every input
            assert all(input_rise != edge_set.output_rise for _, input_rise in use.states)


def test_b1_side_states(flow):
    for output_rise in ("rise", "fall"):
        for use in edge(flow, f"Y from B1 {output_rise}").tables:
            sides = sorted(dict(state)["A1"] * 2 + dict(state)["A2"] for state, _ in use.states)
            assert sides == [0, 1, 2]


def test_every_table_used_once(flow):
    tables = [group for group in flow.cell.cell.walk() if group.kind in TABLE_GROUPS]
    used = [use.group for edge_set in flow.edge_sets for use in edge_set.tables]
    assert len(tables) == 18
    assert sorted(map(id, used)) == sorted(map(id, tables))


# start grid
def test_start_grid_is_union_of_kit_indices(flow):
    header = flow.cell.header
    for edge_set in flow.edge_sets:
        for axis, unit in (("slews", header.time_unit), ("loads", header.capacitance_unit)):
            grid = getattr(edge_set, axis)
            assert grid.size == 7
            assert np.all(np.diff(grid) > 0)
            np.testing.assert_array_equal(getattr(edge_set, f"kit_{axis}"), grid)
            for use in edge_set.tables:
                kit = [float(text) * unit for text in getattr(use, axis)]
                assert all(any(within_ppm(value, point) for point in grid) for value in kit)
                assert all(any(within_ppm(value, point) for value in kit) for point in grid)


def test_start_grid_ignores_added_points_of_written_tables(flow, skeleton, tmp_path):
    for edge_set in flow.edge_sets:
        edge_set.slews = np.sort(np.append(edge_set.slews, [midpoint(edge_set.slews, 1), midpoint(edge_set.slews, 4)]))
        edge_set.loads = np.sort(np.append(edge_set.loads, [midpoint(edge_set.loads, 2), midpoint(edge_set.loads, 5)]))
        fill(flow, edge_set)
    flow.write_tables({"delay", "transition"})
    written = tmp_path / "written" / skeleton.name
    written.parent.mkdir()
    writer.write(flow.cell.library, written)

    again = characterisation(written, tmp_path / "again")
    for first, second in zip(flow.edge_sets, again.edge_sets):
        assert second.label == first.label
        for use in second.tables:
            if use.kind == "energy":
                assert use.group.attribute("values") is None and len(use.slews) == 7
            else:
                assert use.group.attribute("values") is not None
                assert len(use.slews) == len(use.loads) == 9
        assert second.slews.size == second.loads.size == 7
        np.testing.assert_allclose(second.slews, first.kit_slews, rtol=1e-12, atol=0)
        np.testing.assert_allclose(second.loads, first.kit_loads, rtol=1e-12, atol=0)


def test_edge_without_empty_table_is_refused(flow, skeleton, tmp_path):
    for use in edge(flow, "Y from A1 rise").tables:
        use.group.set_complex("values", writer.values_rows(np.ones((7, 7))))
    filled = tmp_path / "filled" / skeleton.name
    filled.parent.mkdir()
    writer.write(flow.cell.library, filled)

    with pytest.raises(CellError, match="Y from A1 rise"):
        characterisation(filled, tmp_path / "again")


# table values from the side states
@pytest.mark.parametrize("slowest_first", [True, False], ids=["slowest_first", "slowest_last"])
def test_figure_takes_the_slowest_state(flow, slowest_first):
    edge_set = edge(flow, "Y from B1 rise")
    point = {"slew": float(edge_set.slews[3]), "load": float(edge_set.loads[2])}
    delays = [90e-12, 60e-12, 30e-12]
    transitions = [20e-12, 45e-12, 70e-12]
    energies = [1e-15, 2e-15, 6e-15]
    if not slowest_first:
        delays, transitions, energies = delays[::-1], transitions[::-1], energies[::-1]
    states = use_of(edge_set, "delay").states
    for (state, input_rise), delay, transition, energy in zip(states, delays, transitions, energies):
        put(flow, edge_set, state, input_rise, point, made_up(True, delay, transition, energy))

    assert flow.figure(edge_set, use_of(edge_set, "delay"), point) == 90e-12
    assert flow.figure(edge_set, use_of(edge_set, "transition"), point) == 20e-12
    assert flow.figure(edge_set, use_of(edge_set, "energy"), point) == pytest.approx(3e-15, rel=1e-12)


def test_figure_refuses_a_record_of_the_other_edge(flow):
    edge_set = edge(flow, "Y from B1 fall")
    point = {"slew": float(edge_set.slews[0]), "load": float(edge_set.loads[0])}
    states = use_of(edge_set, "delay").states
    for number, (state, input_rise) in enumerate(states):
        put(flow, edge_set, state, input_rise, point, made_up(output_rise=number == 1))

    with pytest.raises(CellError, match="did not make"):
        flow.figure(edge_set, use_of(edge_set, "delay"), point)


# grid refinement
def test_grow_adds_the_worst_three_intervals(flow):
    edge_set = edge(flow, "Y from A1 fall")
    slews, loads = edge_set.slews.copy(), edge_set.loads.copy()
    shares = {(0, None): 0.9, (1, None): 0.7, (2, None): 0.61, (3, None): 0.65, (4, None): 0.5, (5, None): 0.95}

    assert flow.grow(edge_set, misses(flow, edge_set, shares))
    assert edge_set.added_slews == [midpoint(slews, 0), midpoint(slews, 1), midpoint(slews, 5)]
    assert edge_set.added_loads == []
    np.testing.assert_array_equal(edge_set.slews, np.sort(np.append(slews, edge_set.added_slews)))
    np.testing.assert_array_equal(edge_set.loads, loads)


def test_grow_budget_lasts_over_rounds(flow):
    edge_set = edge(flow, "Y from A1 fall")
    shares = {(i, None): 0.9 for i in range(6)}
    assert flow.grow(edge_set, misses(flow, edge_set, shares))
    assert edge_set.slews.size == 10

    slews = edge_set.slews.copy()
    shares = {(i, None): 0.9 for i in range(9)}
    assert not flow.grow(edge_set, misses(flow, edge_set, shares))
    np.testing.assert_array_equal(edge_set.slews, slews)

    shares[(None, 2)] = 0.9
    assert flow.grow(edge_set, misses(flow, edge_set, shares))
    np.testing.assert_array_equal(edge_set.slews, slews)
    assert edge_set.loads.size == 8


def test_grow_with_two_added_takes_one_more(flow):
    edge_set = edge(flow, "Y from A2 rise")
    assert flow.grow(edge_set, misses(flow, edge_set, {(1, None): 0.8, (4, None): 0.8}))
    assert len(edge_set.added_slews) == 2

    slews = edge_set.slews.copy()
    assert flow.grow(edge_set, misses(flow, edge_set, {(0, None): 0.7, (3, None): 0.9, (7, None): 0.8}))
    assert len(edge_set.added_slews) == 3
    assert edge_set.added_slews[-1] == midpoint(slews, 3)
    assert edge_set.slews.size == 10


@pytest.mark.parametrize("axis", ["slews", "loads"])
def test_grid_line_blames_its_own_axis(flow, axis):
    edge_set = edge(flow, "Y from B1 rise")
    before = {name: getattr(edge_set, name).copy() for name in ("slews", "loads")}
    interval = (2, None) if axis == "slews" else (None, 3)

    assert flow.grow(edge_set, misses(flow, edge_set, {interval: 0.9}))
    other = "loads" if axis == "slews" else "slews"
    assert getattr(edge_set, f"added_{axis}") == [midpoint(before[axis], 2 if axis == "slews" else 3)]
    assert getattr(edge_set, f"added_{other}") == []
    np.testing.assert_array_equal(getattr(edge_set, other), before[other])


@pytest.mark.parametrize("axis", ["slews", "loads"])
def test_cell_centre_blames_the_axis_that_misses_more(flow, axis):
    edge_set = edge(flow, "Y from B1 fall")
    before = {name: getattr(edge_set, name).copy() for name in ("slews", "loads")}
    line = {"slews": 0.3, "loads": 0.1} if axis == "slews" else {"slews": 0.1, "loads": 0.3}
    shares = {(2, None): line["slews"], (None, 4): line["loads"], (2, 4): 0.9}

    assert flow.grow(edge_set, misses(flow, edge_set, shares))
    if axis == "slews":
        assert edge_set.added_slews == [midpoint(before["slews"], 2)] and edge_set.added_loads == []
    else:
        assert edge_set.added_loads == [midpoint(before["loads"], 4)] and edge_set.added_slews == []


@pytest.mark.parametrize("axis", ["slews", "loads"])
@pytest.mark.parametrize("share, grows", [(0.6 - 1e-9, False), (0.6, False), (0.6 + 1e-9, True)])
def test_refine_share_threshold(flow, axis, share, grows):
    edge_set = edge(flow, "Y from A2 fall")
    interval = (1, None) if axis == "slews" else (None, 1)

    assert flow.grow(edge_set, misses(flow, edge_set, {interval: share})) == grows
    assert len(getattr(edge_set, f"added_{axis}")) == int(grows)
    assert edge_set.slews.size + edge_set.loads.size == 14 + int(grows)


def test_pick_orders_by_share_then_interval():
    axis = np.array([1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0])
    assert Characterisation._pick({0: 0.7, 2: 0.9, 4: 0.8, 5: 0.65}, axis, 3) == [1.5, 6.0, 24.0]
    assert Characterisation._pick({3: 0.8, 1: 0.8}, axis, 1) == [3.0]
    assert Characterisation._pick({3: 0.8}, axis, 0) == []
    assert Characterisation._pick({3: 0.8}, axis, -1) == []


# index texts
def test_index_keeps_own_texts():
    texts = ["0.0100000000", "0.0531329000", "0.1224740000"]
    grid = np.array([0.01, 0.0531329 * (1 + 9e-6), 0.1224745])
    assert _index(texts, grid) == ["0.0100000000", "0.0531329000", "0.1224740000"]


def test_index_writes_added_points_with_ten_digits():
    texts = ["0.0531329000", "0.1224740000"]
    grid = np.array([0.0531329, (0.0531329 + 0.1224745) / 2, 0.122474 * (1 + 11e-6), 2.25])
    found = _index(texts, grid)
    assert found == ["0.0531329000", "0.08780370000", "0.1224753472", "2.250000000"]


# ngspice runs and the cache
SLEW = 0.1224745e-9
LOAD = 0.0227538e-12


@pytest.fixture(scope="module")
def inverter(kit_path, tmp_path_factory):
    folder = tmp_path_factory.mktemp("inv_8")
    [path] = write_subset(kit_path, ["inv_8"], folder / "cells", skeleton=True)
    cell = CellFile.load(path, CORNER)
    job = cell.job("A", {}, True)
    cache = Cache(folder / "cache", MEASURE_VERSION)
    progress = runner.Progress(quiet=True)
    job.requested = [{"slew": SLEW, "load": LOAD}]
    results = runner.run([job], cache, folder, workers=1, quiet=True, progress=progress)
    return job, cache, folder, results, progress


def test_run_measures_the_inverter(inverter):
    job, _, _, results, progress = inverter
    assert progress.run == 1 and progress.cached == 0
    record = results[runner.key_of(job, {"slew": SLEW, "load": LOAD})]
    assert 10e-12 < record["delay"]["Y"] < 200e-12
    assert record["output_rise"]["Y"] is False


def test_second_run_is_cached(inverter):
    job, cache, folder, results, _ = inverter
    progress = runner.Progress(quiet=True)
    job.requested = [{"slew": SLEW, "load": LOAD}]
    again = runner.run([job], cache, folder, workers=1, quiet=True, progress=progress)
    assert (progress.run, progress.cached, progress.rerun, progress.decks) == (0, 1, 0, 0)
    assert again == results


def test_added_point_runs_alone(inverter):
    job, cache, folder, results, _ = inverter
    progress = runner.Progress(quiet=True)
    added = {"slew": SLEW, "load": 2 * LOAD}
    job.requested = [{"slew": SLEW, "load": LOAD}, added]
    again = runner.run([job], cache, folder, workers=1, quiet=True, progress=progress)
    assert progress.run == 1 and progress.cached == 1
    assert set(again) == set(results) | {runner.key_of(job, added)}
