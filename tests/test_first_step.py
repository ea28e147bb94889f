"""The first run's step from a committed estimate of the output's slew window."""

import dataclasses
import math

import numpy as np
import pytest

from cutab.characterise import cell as cell_module
from cutab.characterise import measure
from cutab.characterise.cell import CellError, CellFile, first_step, window_at
from cutab.liberty.table import Table
from cutab.spice.deck import EDGE_START
from cutab.spice.runner import Attempt
from cutab.subset import write_subset

CORNER = "tt_025C_1v80"
MARGIN = cell_module.WINDOW_POINTS * cell_module.RERUN_MARGIN


@pytest.fixture(scope="module")
def inverter(kit_path, tmp_path_factory):
    folder = tmp_path_factory.mktemp("inv_8_first_step")
    [path] = write_subset(kit_path, ["inv_8"], folder / "cells", skeleton=True)
    return CellFile.load(path, CORNER)


def steered(cell, windows=(), settles=()):
    """inv_8's job of A rising with the estimates given, as the committed files would give them."""
    job = cell.job("A", {}, True)
    return dataclasses.replace(job, windows=list(windows), settles=list(settles), _keys={}, _common=None)


def ramp_of(job, point: dict) -> float:
    edge = job.waveform.edge(point["slew"])
    return edge[-1][0] - edge[0][0]


# a table whose four corners all differ: 10, 20, 40 and 70 ps, on slews 0.1 and 1 ns, loads 1 and 100 fF
def corners() -> Table:
    return Table(np.array([0.1e-9, 1e-9]), np.array([1e-15, 100e-15]), np.array([[10e-12, 20e-12], [40e-12, 70e-12]]))


def three_by_three() -> Table:
    return Table(np.array([0.1e-9, 0.5e-9, 1e-9]), np.array([1e-15, 10e-15, 100e-15]),
                 np.array([[10e-12, 12e-12, 20e-12], [25e-12, 30e-12, 50e-12], [40e-12, 45e-12, 70e-12]]))


@pytest.mark.parametrize("target, exponent", [(1.0, 0), (0.999, -1), (0.5, -1), (0.49, -2), (2.0, 1), (3.9, 1),
                                              (2 ** -10 * 1.0001, -10)])
def test_first_step_is_the_ramp_times_a_power_of_two(target, exponent):
    ramp = 80e-12
    step = first_step(ramp, target * ramp)
    assert step == math.ldexp(ramp, exponent)
    assert step <= target * ramp < 2 * step


def test_a_small_change_of_the_estimate_keeps_the_step():
    ramp = 80e-12
    assert first_step(ramp, 0.30 * ramp) == first_step(ramp, 0.27 * ramp) == ramp / 4


@pytest.mark.parametrize("ramp, target", [(0.0, 1e-12), (1e-12, 0.0), (-1e-12, 1e-12), (1e-12, math.nan),
                                          (math.inf, 1e-12)])
def test_first_step_refuses_what_is_no_time(ramp, target):
    with pytest.raises(CellError):
        first_step(ramp, target)


def test_window_estimate_off_the_grid_in_both_axes():
    # a quarter along the slew axis and half along the load axis, by hand
    slew, load = 0.325e-9, 50.5e-15
    low = 10e-12 + 0.25 * (40e-12 - 10e-12)
    high = 20e-12 + 0.25 * (70e-12 - 20e-12)
    assert window_at(corners(), slew, load) == pytest.approx(low + 0.5 * (high - low), rel=1e-12)


def test_window_estimate_in_the_last_interval():
    # the last interval of both axes of a 3 by 3 table: slew 0.9 ns, load 55 fF
    slew, load = 0.9e-9, 55e-15
    fraction_slew, fraction_load = 0.8, 0.5
    low = 30e-12 + fraction_slew * (45e-12 - 30e-12)
    high = 50e-12 + fraction_slew * (70e-12 - 50e-12)
    assert window_at(three_by_three(), slew, load) == pytest.approx(low + fraction_load * (high - low), rel=1e-12)


def test_window_estimate_stays_at_the_edge_past_the_table():
    table = corners()
    assert window_at(table, 5e-9, 1000e-15) == pytest.approx(70e-12)
    assert window_at(table, 1e-12, 0.1e-15) == pytest.approx(10e-12)
    assert window_at(table, 5e-9, 0.1e-15) == pytest.approx(40e-12)


def test_first_run_step_follows_the_least_estimate(inverter):
    point = {"slew": 0.325e-9, "load": 50.5e-15}
    small = Table(corners().index_1, corners().index_2, corners().values / 3)
    for order in ([corners(), small], [small, corners()]):
        job = steered(inverter, order)
        ramp = ramp_of(job, point)
        expected = first_step(ramp, min(window_at(small, **point) / MARGIN, job.stop_time(point) / 400))
        assert job.max_step(point, Attempt()) == expected


def test_first_run_step_puts_the_margin_into_the_window(inverter):
    point = {"slew": 0.1e-9, "load": 1e-15}
    job = steered(inverter, [corners()])
    step = job.max_step(point, Attempt())
    assert 10e-12 / (2 * MARGIN) < step <= 10e-12 / MARGIN


def test_first_run_step_keeps_the_stop_time_bound(inverter):
    point = {"slew": 0.1e-9, "load": 1e-15}
    huge = Table(corners().index_1, corners().index_2, corners().values * 1e6)
    job = steered(inverter, [huge])
    assert job.max_step(point, Attempt()) <= job.stop_time(point) / 400


def test_a_rerun_or_the_point_own_step_overrides_the_estimate(inverter):
    job = steered(inverter, [corners()])
    point = {"slew": 0.1e-9, "load": 1e-15}
    assert job.max_step(point, Attempt(max_step=2e-12)) == 2e-12
    assert job.max_step(dict(point, max_step=3e-12), Attempt()) == 3e-12


def test_the_step_is_in_the_key(inverter):
    point = {"slew": 0.1e-9, "load": 1e-15}
    plain = inverter.job("A", {}, True)
    estimated = steered(inverter, [corners()])
    assert plain.max_step(point, Attempt()) != estimated.max_step(point, Attempt())
    assert plain.key(point) != estimated.key(point)


def test_a_window_that_is_no_time_fails(inverter):
    zero = Table(corners().index_1, corners().index_2, np.zeros((2, 2)))
    job = steered(inverter, [zero])
    with pytest.raises(CellError, match="not a time"):
        job.max_step({"slew": 0.1e-9, "load": 1e-15}, Attempt())


# the stop time from a committed estimate of the time to settle
def test_stop_follows_the_greatest_settle_estimate_past_the_rough_stop(inverter):
    point = {"slew": 0.325e-9, "load": 50.5e-15}
    small = Table(corners().index_1, corners().index_2, corners().values * 300)
    large = Table(corners().index_1, corners().index_2, corners().values * 500)
    for order in ([small, large], [large, small]):
        job = steered(inverter, settles=order)
        expected = EDGE_START + cell_module.SETTLE_MARGIN * window_at(large, **point)
        assert expected > job.rough_stop(point)
        assert job.stop_time(point) == pytest.approx(expected, rel=1e-12)


def test_stop_is_never_before_the_rough_stop(inverter):
    point = {"slew": 0.1e-9, "load": 1e-15}
    tiny = Table(corners().index_1, corners().index_2, corners().values / 100)
    job = steered(inverter, settles=[tiny])
    assert job.stop_time(point) == job.rough_stop(point)


@pytest.mark.parametrize("share, longer", [(0.999, False), (1.001, True)])
def test_stop_just_either_side_of_the_rough_stop(inverter, share, longer):
    point = {"slew": 0.1e-9, "load": 1e-15}
    job = steered(inverter)
    rough = job.rough_stop(point)
    settle = share * (rough - EDGE_START) / cell_module.SETTLE_MARGIN
    flat = Table(corners().index_1, corners().index_2, np.full((2, 2), settle))
    job = steered(inverter, settles=[flat])
    assert job.stop_time(point) == (pytest.approx(EDGE_START + share * (rough - EDGE_START), rel=1e-12)
                                    if longer else rough)


def test_without_an_estimate_the_stop_is_the_rough_one(inverter):
    point = {"slew": 0.1e-9, "load": 1e-15}
    job = inverter.job("A", {}, True)
    assert job.stop_time(point) == job.rough_stop(point)


def test_a_point_with_its_own_stop_keeps_it(inverter):
    point = {"slew": 0.1e-9, "load": 1e-15, "stop": 3e-9}
    job = steered(inverter, settles=[corners()])
    assert job.stop_time(point) == 3e-9
    assert job.key(point) != job.key({"slew": 0.1e-9, "load": 1e-15})


def test_a_settle_time_that_is_no_time_fails(inverter):
    zero = Table(corners().index_1, corners().index_2, np.zeros((2, 2)))
    job = steered(inverter, settles=[zero])
    with pytest.raises(CellError, match="not a time"):
        job.stop_time({"slew": 0.1e-9, "load": 1e-15})


# the time to settle of one run, by hand
def settle_case():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e-9
    supply = np.array([0.0, 1e-3, 5e-4, 2e-6, 5e-7, 1e-7, 1e-7])
    output = np.array([0.0, 0.2, 1.0, 1.7, 1.799, 1.7995, 1.7999])
    quiet = np.array([1.8, 1.8, 1.79, 1.8, 1.8, 1.8, 1.8])
    return time, supply, output, quiet


def test_settle_time_is_the_sample_after_the_last_outside_either_band():
    time, supply, output, quiet = settle_case()
    # the supply current is under 1e-6 A (a thousandth of its peak) from 4 ns, the output within
    # 1.8 mV of 1.8 V from 4 ns, and the quiet output back within its band from 3 ns
    assert measure.settle_time(time, supply, [(output, 1.8), (quiet, 1.8)], 1.8) == pytest.approx(4e-9)
    # the supply alone settles later when its tail is raised, and the output alone when its end is lower
    late = supply.copy()
    late[4] = 2e-6
    assert measure.settle_time(time, late, [(output, 1.8)], 1.8) == pytest.approx(5e-9)
    low = output.copy()
    low[5] = 1.79
    assert measure.settle_time(time, supply, [(low, 1.8)], 1.8) == pytest.approx(6e-9)


def test_settle_time_of_a_run_that_never_settles_is_its_last_sample():
    time, supply, output, _ = settle_case()
    assert measure.settle_time(time, supply, [(output, 0.0)], 1.8) == pytest.approx(6e-9)


def test_settle_time_refuses_unequal_vectors():
    time, supply, output, _ = settle_case()
    with pytest.raises(measure.MeasureError, match="unequal lengths"):
        measure.settle_time(time, supply, [(output[:-1], 1.8)], 1.8)


def test_the_cell_gives_a_job_the_estimates_of_the_edge_it_makes(inverter):
    # A rising makes Y fall in inv_8, so only the fall edge's tables steer it
    cell = dataclasses.replace(inverter)
    cell.use_estimates({("Y", "A", False): corners()}, {("Y", "A", False): three_by_three()})
    job = cell.job("A", {}, True)
    assert job.windows == [cell.windows[("Y", "A", False)]] and job.settles == [cell.settles[("Y", "A", False)]]
    assert cell.job("A", {}, False).windows == [] and cell.job("A", {}, False).settles == []
    assert cell.switched("A", {}, True) == [("Y", "A", False)] and cell.switched("A", {}, False) == [("Y", "A", True)]


def test_a_job_with_one_kind_of_estimate_missing_falls_back_for_that_kind(inverter):
    cell = dataclasses.replace(inverter)
    cell.use_estimates({("Y", "A", False): corners()}, {})
    job = cell.job("A", {}, True)
    assert job.windows and job.settles == []
    point = {"slew": 0.1e-9, "load": 1e-15}
    assert job.stop_time(point) == job.rough_stop(point)
