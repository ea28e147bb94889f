import os
from pathlib import Path

import numpy as np
import pytest

from cutab.characterise.arcs import ArcError, power_states
from cutab.characterise.cell import CellError, CellFile
from cutab.characterise import writing
from cutab.characterise.flow import Characterisation
from cutab.characterise.records import split_energy
from cutab.subset import write_subset

FUNCTIONS = {"COUT": "(A&B) | (A&CIN) | (B&CIN)", "SUM": "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"}
PINS = ["A", "B", "CIN"]


def pairs(edges):
    return [(edge.side, edge.input_rise) for edge in edges]


# which events a table books
def test_cout_from_a_books_the_event_less_sum_alone():
    split = power_states(FUNCTIONS, PINS, "COUT", "A", None, True)
    assert pairs(split.states) == [({"B": False, "CIN": True}, True), ({"B": True, "CIN": False}, True)]
    assert (split.other, split.other_rise) == ("SUM", False)
    assert pairs(split.subtract) == [({"B": False, "CIN": False}, False), ({"B": True, "CIN": True}, False)]

    split = power_states(FUNCTIONS, PINS, "COUT", "A", None, False)
    assert (split.other, split.other_rise) == ("SUM", True)
    assert pairs(split.subtract) == [({"B": False, "CIN": False}, True), ({"B": True, "CIN": True}, True)]


def test_sum_books_its_events_alone():
    for rise in (True, False):
        split = power_states(FUNCTIONS, PINS, "SUM", "A", None, rise)
        assert split.subtract == [] and split.other is None
        assert [edge.side["B"] == edge.side["CIN"] for edge in split.states] == [True, True]


def test_single_output_is_unchanged():
    split = power_states({"Y": "!A"}, ["A"], "Y", "A", None, True)
    assert pairs(split.states) == [({}, False)] and split.subtract == []


def test_an_event_of_two_other_outputs_is_refused():
    functions = {"X": "A&B", "Y": "A&B", "Z": "A&B"}
    with pytest.raises(ArcError, match="only one other output edge can be split off"):
        power_states(functions, ["A", "B"], "X", "A", None, True)


# the split of the energy
def record(energy: float, **switched: bool) -> dict:
    return {"internal_energy": energy, "output_rise": switched}


def test_split_takes_the_mean_alone_off_the_mean_event():
    events = [record(10e-15, COUT=True, SUM=False), record(12e-15, COUT=True, SUM=False)]
    alone = [record(3e-15, SUM=False), record(5e-15, SUM=False)]
    assert split_energy(events, alone, "COUT", "SUM", "fa_1") == pytest.approx(7e-15, abs=1e-24)
    assert split_energy([record(4e-15, Y=True)], [], "Y", None, "inv_8") == 4e-15


def test_split_refuses_runs_that_switch_the_wrong_outputs():
    with pytest.raises(CellError, match="an event switches"):
        split_energy([record(1e-15, COUT=True)], [record(1e-15, SUM=False)], "COUT", "SUM", "fa_1")
    with pytest.raises(CellError, match="a run of SUM alone switches"):
        split_energy([record(1e-15, COUT=True, SUM=False)], [record(1e-15, SUM=False, COUT=True)], "COUT", "SUM", "fa_1")
    with pytest.raises(CellError, match="no run of SUM alone"):
        split_energy([record(1e-15, COUT=True, SUM=False)], [], "COUT", "SUM", "fa_1")


# COUT rise_power plus SUM fall_power against a direct run of the event
def test_cout_rise_plus_sum_fall_is_the_event(tmp_path):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    [path] = write_subset(kit, ["fa_1"], tmp_path / "cells", skeleton=True)
    work = Characterisation(CellFile.load(path, "tt_025C_1v80"), tmp_path, workers=2, quiet=True, kinds={"energy"})
    sets = {edge_set.key: edge_set for edge_set in work.plan.edge_sets}
    cout, sum_fall = sets[("COUT", "A", True)], sets[("SUM", "A", False)]
    point = {"slew": float(cout.slews[1]), "load": float(cout.loads[2])}
    wanted: dict = {}
    cout.wanted([point], wanted)
    sum_fall.wanted([point], wanted)
    work.records.run(wanted)

    [cout_use] = [use for use in cout.tables if use.kind == "energy"]
    [sum_use] = [use for use in sum_fall.tables if use.kind == "energy"]
    events = [work.records.record("A", state, rise, point) for state, rise in cout_use.states]
    assert [event["output_rise"] for event in events] == [{"COUT": True, "SUM": False}] * 2
    direct = float(np.mean([event["internal_energy"] for event in events]))
    total = work.records.figure(cout, cout_use, point) + work.records.figure(sum_fall, sum_use, point)

    # each event by hand: COUT's load charge comes off, and the half C V^2 of the rising COUT
    # and of the falling SUM cancel, as both carry the same load
    vdd = 1.8
    for event in events:
        by_hand = event["supply_energy"] - event["leakage_energy"] - point["load"] * vdd ** 2
        assert event["internal_energy"] == pytest.approx(by_hand, rel=2e-3, abs=0)
    assert total == pytest.approx(direct, rel=1e-12, abs=0)

    # SUM's share is no rounding error: COUT keeps a small part of the event
    assert abs(work.records.figure(cout, cout_use, point) - direct) > 0.5 * abs(direct)


# the two tables of one event stay or go together
@pytest.fixture
def work(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    [path] = write_subset(kit, ["fa_1"], tmp_path / "cells", skeleton=True)
    return Characterisation(CellFile.load(path, "tt_025C_1v80"), tmp_path, workers=1, quiet=True, kinds={"energy"})


def energy_use(work, key):
    edge_set = {edge_set.key: edge_set for edge_set in work.plan.edge_sets}[key]
    return [use for use in edge_set.tables if use.kind == "energy"][0]


@pytest.mark.parametrize("first, partner", [(("COUT", "A", False), ("SUM", "A", True)),
                                            (("SUM", "A", True), ("COUT", "A", False))])
def test_a_left_out_table_takes_its_partner_along(work, first, partner):
    writing.leave_out(work.cell.cell, energy_use(work, first), work.findings.written)
    rows = work.pair_power()
    gone = energy_use(work, partner)
    assert gone.group not in list(gone.parent.groups())
    name = f"miss:power:sky130_fd_sc_hd__fa_1/{partner[0]}/A/{'rise' if partner[2] else 'fall'}"
    assert [row[0] for row in rows] == [name]
    assert "book one two-output event together" in rows[0][1]
    kept = energy_use(work, ("SUM", "A", False))
    assert kept.group in list(kept.parent.groups())


def test_nothing_left_out_keeps_every_pair(work):
    assert work.pair_power() == []
