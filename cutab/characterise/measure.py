"""Delay, transition, energy and charge of one simulated point."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

from . import bounds


class MeasureError(ValueError):
    pass


def samples(*arrays, least: int = 2) -> None:
    """Refuse a run with fewer than least samples, or arrays of unequal length."""
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise MeasureError(f"the run's vectors have unequal lengths {sorted(lengths)}")
    count = lengths.pop()
    if count < least:
        raise MeasureError(f"the run holds {count} time point{'s' if count != 1 else ''}, at least {least} are needed")


def crossing(time: np.ndarray, signal: np.ndarray, level: float, rising: bool, last: bool = True) -> float:
    """Time at which the signal crosses level in the given direction, linearly interpolated."""
    samples(time, signal)
    above = signal >= level
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(indices) == 0:
        raise MeasureError(f"the signal never {'rises' if rising else 'falls'} through {level:.4g}")
    index = indices[-1] if last else indices[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def value_at(time: np.ndarray, signal: np.ndarray, at: float) -> float:
    return float(np.interp(at, time, signal))


def window(time: np.ndarray, signal: np.ndarray, start: float, stop: float) -> float:
    """Integral of signal from start to stop on the simulator's own time points."""
    samples(time, signal)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run (0 to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, signal, start)], signal[inside], [value_at(time, signal, stop)]))
    return float(trapezoid(values, points))


@dataclass
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float


def delay(time, v_in, v_out, vdd: float, input_rise: bool, output_rise: bool, thresholds: Thresholds) -> float:
    level_in = (thresholds.input_rise if input_rise else thresholds.input_fall) * vdd
    level_out = (thresholds.output_rise if output_rise else thresholds.output_fall) * vdd
    start = crossing(time, v_in, level_in, input_rise, last=False)
    return crossing(time, v_out, level_out, output_rise) - start


def slew_window(time, v_out, vdd: float, output_rise: bool, thresholds: Thresholds) -> tuple[float, float]:
    """Times of the output's last crossings of the slew thresholds, first threshold first."""
    if output_rise:
        first = crossing(time, v_out, thresholds.slew_lower_rise * vdd, True)
        second = crossing(time, v_out, thresholds.slew_upper_rise * vdd, True)
    else:
        first = crossing(time, v_out, thresholds.slew_upper_fall * vdd, False)
        second = crossing(time, v_out, thresholds.slew_lower_fall * vdd, False)
    return first, second


def transition(time, v_out, vdd: float, output_rise: bool, thresholds: Thresholds) -> float:
    first, second = slew_window(time, v_out, vdd, output_rise, thresholds)
    return (second - first) / thresholds.slew_derate


def points_inside(time, start: float, stop: float) -> int:
    """How many of the simulator's time points lie in the window from start to stop, both ends included."""
    if not start <= stop:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s ends before it starts")
    time = np.asarray(time)
    return int(np.count_nonzero((time >= start) & (time <= stop)))


def largest_step(time, start: float, stop: float) -> float:
    """The longest of the simulator's steps that reach into the window from start to stop, the two
    steps across its ends included, since a crossing there is interpolated across them."""
    if not start <= stop:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s ends before it starts")
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not time[0] <= start or not stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s does not lie in the run")
    first = min(max(int(np.searchsorted(time, start, side="right")) - 1, 0), time.size - 2)
    # a window that ends on the sample it starts on still reaches into the step after it
    last = min(max(int(np.searchsorted(time, stop, side="left")), first + 1), time.size - 1)
    return float(np.max(np.diff(time[first:last + 1])))


def settled(time, v_out, supply_current, vdd: float, output_rise: bool) -> bool:
    samples(time, v_out, supply_current)
    target = vdd if output_rise else 0.0
    if abs(v_out[-1] - target) > bounds.SETTLE_VOLTAGE * vdd:
        return False
    peak = float(np.max(np.abs(supply_current)))
    return abs(float(supply_current[-1])) <= bounds.SETTLE_CURRENT * peak


def settle_time(time, supply_current, outputs: list[tuple[np.ndarray, float]], vdd: float) -> float:
    """The time from which every output stays within SETTLE_VOLTAGE of its level and the supply
    current within SETTLE_CURRENT of its peak: the sample after the last one outside either band.
    outputs pairs each output's voltage with the level it must hold at the end."""
    samples(time, supply_current, *[voltage for voltage, _ in outputs])
    current = np.abs(np.asarray(supply_current, dtype=float))
    outside = current > bounds.SETTLE_CURRENT * float(np.max(current))
    for voltage, level in outputs:
        outside |= np.abs(np.asarray(voltage, dtype=float) - level) > bounds.SETTLE_VOLTAGE * vdd
    found = np.nonzero(outside)[0]
    if found.size == 0:
        return float(time[0])
    return float(time[min(int(found[-1]) + 1, len(time) - 1)])


def supply_energy(time, supply_current, vdd: float, start: float, stop: float) -> float:
    """V_DD times the charge drawn from the supply over the event window."""
    return vdd * window(time, supply_current, start, stop)


def leakage_energy(time, supply_current, vdd: float, start: float, cross: float, stop: float) -> float:
    """Static power before the event up to the output's crossing, and after it from there on."""
    samples(time, supply_current)
    before = vdd * value_at(time, supply_current, start)
    after = vdd * float(supply_current[-1])
    return before * (cross - start) + after * (stop - cross)


def internal_energy(supply: float, leakage: float, vdd: float, capacitance: float, swing: float,
                    output_rise: bool | None, split_model: bool) -> float:
    """Internal energy of one event; capacitance is the output net's total, swing its voltage change.

    Rise: supply less leakage less V_DD times the load charge, plus half C V^2 under the split model.
    Fall: supply less leakage, less half C V^2 under the split model.
    No change of rail (output_rise None): supply less leakage.
    """
    energy = supply - leakage
    if output_rise is None:
        return energy
    half = 0.5 * capacitance * vdd * vdd
    if output_rise:
        energy -= vdd * capacitance * swing
        return energy + half if split_model else energy
    return energy - half if split_model else energy


def charge(time, current, start: float, stop: float) -> float:
    return window(time, current, start, stop)
