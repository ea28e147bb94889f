"""One timing group per side state: the groups, their conditions and what the checks and OpenSTA make of them."""

import dataclasses
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cutab.characterise import arcs, checks
from cutab.characterise.cell import CellError, CellFile
from cutab.characterise.flow import Characterisation
from cutab.characterise.plan import TableUse
from cutab.liberty import writer
from cutab.spice import runner
from cutab.subset import write_subset

CORNER = "tt_025C_1v80"
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def skeletons(kit_path, tmp_path_factory) -> dict[str, Path]:
    folder = tmp_path_factory.mktemp("skeletons")
    paths = write_subset(kit_path, ["xor2_1", "a21oi_2"], folder, skeleton=True)
    return {path.stem.split("__")[1]: path for path in paths}


def timing_groups(work: Characterisation, output: str) -> list[tuple[str, str | None, str | None, str]]:
    pin = work.cell.cell.group("pin", output)
    return [(group.get("related_pin"), group.get("when"), group.get("sdf_cond"), group.get("timing_sense"))
            for group in pin.groups("timing")]


# the groups against the function, by hand
def test_xor2_1_gets_a_group_for_each_level_of_the_other_input(skeletons, tmp_path):
    work = Characterisation(CellFile.load(skeletons["xor2_1"], CORNER), tmp_path, quiet=True)
    # X = A ^ B follows A with B low and inverts it with B high
    assert timing_groups(work, "X") == [
        ("A", "!B", "B==1'b0", "positive_unate"), ("A", "B", "B==1'b1", "negative_unate"),
        ("B", "!A", "A==1'b0", "positive_unate"), ("B", "A", "A==1'b1", "negative_unate")]


def test_a21oi_2_gets_three_groups_for_b1_and_keeps_one_for_each_a_input(skeletons, tmp_path):
    work = Characterisation(CellFile.load(skeletons["a21oi_2"], CORNER), tmp_path, quiet=True)
    # Y = !((A1 & A2) | B1): A1 reaches Y only with A2 high and B1 low, B1 with A1 & A2 low
    assert timing_groups(work, "Y") == [
        ("A1", None, None, "negative_unate"), ("A2", None, None, "negative_unate"),
        ("B1", "!A1&!A2", "A1==1'b0 && A2==1'b0", "negative_unate"),
        ("B1", "!A1&A2", "A1==1'b0 && A2==1'b1", "negative_unate"),
        ("B1", "A1&!A2", "A1==1'b1 && A2==1'b0", "negative_unate")]


def test_the_groups_read_back_as_they_were_written(skeletons, tmp_path):
    first = Characterisation(CellFile.load(skeletons["a21oi_2"], CORNER), tmp_path, quiet=True)
    path = tmp_path / "expanded.lib"
    writer.write(first.cell.library, path)
    again = Characterisation(CellFile.load(path, CORNER), tmp_path, quiet=True)
    assert timing_groups(again, "Y") == timing_groups(first, "Y")
    assert [len(edge_set.tables) for edge_set in again.plan.edge_sets] == \
        [len(edge_set.tables) for edge_set in first.plan.edge_sets]


def test_a_when_the_function_does_not_allow_is_refused():
    function, pins = "(!(A1&A2)&!B1)", ["A1", "A2", "B1"]
    assert arcs.state_of_when(function, pins, "B1", "!A1&A2", "negative_unate") == {"A1": False, "A2": True}
    # with A1 and A2 high, Y is low whatever B1 does
    with pytest.raises(arcs.ArcError, match="no side state lets B1 reach the output"):
        arcs.state_of_when(function, pins, "B1", "A1&A2", None)
    with pytest.raises(arcs.ArcError, match="allows 2 side states"):
        arcs.state_of_when(function, pins, "B1", "!A1", None)
    with pytest.raises(arcs.ArcError, match="makes the arc positive_unate"):
        arcs.state_of_when("(A^B)", ["A", "B"], "A", "!B", "negative_unate")


def rewritten(path: Path, folder: Path, old: str, new: str) -> Path:
    text = path.read_text()
    assert old in text
    target = folder / path.name
    target.write_text(text.replace(old, new, 1))
    return target


def written_a21oi_2(skeletons, folder: Path) -> Path:
    work = Characterisation(CellFile.load(skeletons["a21oi_2"], CORNER), folder, quiet=True)
    path = folder / "a21oi_2.lib"
    writer.write(work.cell.library, path)
    return path


@pytest.mark.parametrize("when, says", [("A1&A2", ".*reach the output"), ("!A1&&A2", "")],
                         ids=["not allowed", "garbled"])
def test_a_bad_when_in_a_cell_file_fails_with_its_file_and_line(skeletons, tmp_path, when, says):
    (tmp_path / "bad").mkdir()
    path = rewritten(written_a21oi_2(skeletons, tmp_path), tmp_path / "bad", 'when : "!A1&A2";', f'when : "{when}";')
    line = next(number for number, text in enumerate(path.read_text().splitlines(), 1) if f'when : "{when}";' in text)
    with pytest.raises(CellError, match=rf"{re.escape(str(path))}:{line}: timing of Y from B1: {says}"):
        Characterisation(CellFile.load(path, CORNER), tmp_path, quiet=True)


def test_groups_with_and_without_when_for_one_pin_are_refused(skeletons, tmp_path):
    (tmp_path / "bad").mkdir()
    path = rewritten(written_a21oi_2(skeletons, tmp_path), tmp_path / "bad", 'when : "!A1&A2";\n', "")
    with pytest.raises(CellError, match="mixes groups with and without when"):
        Characterisation(CellFile.load(path, CORNER), tmp_path, quiet=True)


# two states whose delays cross inside a grid cell
def crossing_case() -> dict:
    return tomllib.loads((CASES / "crossing_states.toml").read_text())


def crossing_records(work: Characterisation, case: dict) -> tuple:
    """The case's linear delay and transition of each state at every point the edge asks for."""
    edge_set = next(found for found in work.plan.edge_sets if found.label == case["edge"])
    states = edge_set.states_of()
    points = edge_set.grid_points() + edge_set.centres()
    for (state, input_rise), model in zip(states, case["state"]):
        job = work.records.job(edge_set.related, state, input_rise)
        for point in points:
            slew, load = point["slew"], point["load"]
            delay = model["delay"][0] + model["delay"][1] * slew + model["delay"][2] * load
            transition = model["transition"][0] + model["transition"][1] * slew + model["transition"][2] * load
            work.records.results[runner.key_of(job, point)] = {
                "delay": {"Y": delay}, "transition": {"Y": transition}, "output_rise": {"Y": edge_set.output_rise},
                "internal_energy": 1e-15, "short_circuit_charge": {"Y": 0.0}}
    return edge_set, states


def test_each_state_passes_between_points_where_the_slowest_state_steps(skeletons, tmp_path):
    case = crossing_case()
    work = Characterisation(CellFile.load(skeletons["a21oi_2"], CORNER), tmp_path, quiet=True)
    edge_set, states = crossing_records(work, case)
    uses = [use for use in edge_set.tables if use.kind != "energy" and use.states[0] in states[:2]]
    assert sorted(use.kind for use in uses) == ["delay", "delay", "transition", "transition"]
    worst = checks.judge(work.records, dataclasses.replace(edge_set, tables=uses), edge_set.centres())
    # each state's table is linear, so bilinear interpolation is exact
    assert max(check.share for check in worst) < 1e-6

    # the table the library held before: the transition of the slower of the two states at each point
    transition = next(use for use in uses if use.kind == "transition")
    slowest = TableUse(transition.group, transition.parent, "transition", states[:2], transition.slews,
                       transition.loads)
    [stepped] = checks.judge(work.records, dataclasses.replace(edge_set, tables=[slowest]), edge_set.centres())
    assert stepped.share > case["stepped_share"]
    assert 8.06e-15 < stepped.point["load"] < 20.4e-15


# OpenSTA times the worst of the conditional arcs, and the state's own under case analysis
def sta_delays(library: Path, folder: Path) -> dict[str, float]:
    assert shutil.which("sta"), "sta is not on PATH"
    script = (CASES / "sta_conditional.tcl").read_text().replace("LIBRARY", str(library))
    (folder / "run.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(folder / "run.tcl")],
                            cwd=CASES, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "Warning" not in output and "Error" not in output, output
    found = {}
    for label, value in re.findall(r"^(\w+) (-?\d+\.\d+)$", output, re.M):
        found[label] = float(value)
    assert set(found) == {"free", "b_low", "b_high"}, output
    return found


def swapped_tables(folder: Path) -> Path:
    """The case library with the two groups' cell_rise values exchanged, so the other state is slower."""
    text = (CASES / "sta_conditional.lib").read_text()
    rows = re.findall(r'cell_rise \("del_1_2_2"\) \{.*?values\((.*?)\);', text, re.S)
    assert len(rows) == 2
    first, second = rows
    text = text.replace(first, "FIRST", 1).replace(second, first, 1).replace("FIRST", second, 1)
    path = folder / "sta_conditional_swapped.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_opensta_takes_the_worst_conditional_arc_and_the_state_under_case_analysis(tmp_path, order):
    library = CASES / "sta_conditional.lib" if order == "as written" else swapped_tables(tmp_path)
    found = sta_delays(library, tmp_path)
    # by hand: at 0.1 ns and 0.002 pF, on the grid, the two groups' cell_rise are 0.150 (B low) and 0.210 (B high)
    low, high = (0.150, 0.210) if order == "as written" else (0.210, 0.150)
    assert found["b_low"] == pytest.approx(low, abs=1e-5)
    assert found["b_high"] == pytest.approx(high, abs=1e-5)
    assert found["free"] == pytest.approx(max(low, high), abs=1e-5)
    assert np.isclose(found["free"], 0.210, atol=1e-5)


def test_conditional_groups_must_name_every_state_once(skeletons, tmp_path):
    written = written_a21oi_2(skeletons, tmp_path)
    text = written.read_text()
    groups = re.findall(r"( {12}timing \(\) \{\n(?:.*\n)*? {12}\})", text)
    slowest = next(group for group in groups if 'when : "A1&!A2";' in group)

    (tmp_path / "missing").mkdir()
    missing = tmp_path / "missing" / written.name
    missing.write_text(text.replace(slowest + "\n", "", 1))
    with pytest.raises(CellError, match=r"no group for the side states of when A1&!A2"):
        Characterisation(CellFile.load(missing, CORNER), tmp_path, quiet=True)

    (tmp_path / "twice").mkdir()
    twice = tmp_path / "twice" / written.name
    twice.write_text(text.replace(slowest, slowest + "\n" + slowest, 1))
    line = next(number for number, text in enumerate(twice.read_text().splitlines(), 1) if 'when : "A1&!A2";' in text)
    with pytest.raises(CellError, match=rf"{re.escape(str(twice))}:{line}: .*when 'A1&!A2' has 2 groups"):
        Characterisation(CellFile.load(twice, CORNER), tmp_path, quiet=True)


def test_an_arc_of_more_states_than_are_run_gets_no_groups_per_state():
    # A reaches the output of a five-input xor in all 16 states of the other four, and is run in all of them
    function, pins = "(A^B^C^D^E)", ["A", "B", "C", "D", "E"]
    assert len(arcs.every_side_state(function, pins, "A")) == 16
    with pytest.raises(arcs.ArcError, match="16 side states let A reach the output.*more than the 15"):
        arcs.every_side_state(function, pins, "A", most=15)
    with pytest.raises(arcs.ArcError, match="32 side states"):
        arcs.every_side_state("(A^B^C^D^E^F)", pins + ["F"], "A")


def test_one_non_unate_group_becomes_a_group_per_state_with_its_own_sense(skeletons, tmp_path):
    # the kit splits xor2_1's arcs by sense; here X from A is one non_unate group, as other libraries write it
    text = skeletons["xor2_1"].read_text()
    groups = re.findall(r"( {12}timing \(\) \{\n(?:.*\n)*? {12}\})", text)
    from_a = [group for group in groups if 'related_pin : "A";' in group]
    assert len(from_a) == 2
    merged = text.replace(from_a[1] + "\n", "", 1).replace(
        from_a[0], from_a[0].replace('timing_sense : "positive_unate";', 'timing_sense : "non_unate";'), 1)
    assert 'timing_sense : "non_unate";' in merged
    path = tmp_path / skeletons["xor2_1"].name
    path.write_text(merged)
    work = Characterisation(CellFile.load(path, CORNER), tmp_path, quiet=True)
    assert [group for group in timing_groups(work, "X") if group[0] == "A"] == [
        ("A", "!B", "B==1'b0", "positive_unate"), ("A", "B", "B==1'b1", "negative_unate")]
