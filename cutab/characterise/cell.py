"""A cell file ready for characterisation, and the transient job of one related pin, side state and edge."""

from __future__ import annotations

import math
import os
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np

from ..liberty import reader
from ..liberty.expr import parse
from ..liberty.header import Corner, DriverWaveform, Header, read_header, resolve_corner
from ..liberty.table import Table
from ..liberty.tree import Group
from ..spice import models, netlist
from ..spice.deck import EDGE_START, MARK_SOURCES, MARKS_PER_SOURCE, ArcDeck, Device
from ..spice import runner
from ..spice.runner import Attempt, CoarseStep, NotSettled
from . import measure
from .grids import state_key

MEASURE_VERSION = "7"

# where the grid file commits estimates of the output's slew window and of when that window starts and
# ends, the first run puts breakpoints ("marks") on the lattice of the start of the input edge plus
# whole gaps. Each output edge that the job makes has its own gap, the ramp times the greatest power of
# two that is at most its window estimate over MARK_GAPS, and marks every gap from MARK_BEFORE window
# estimates before its estimated start to MARK_AFTER past its estimated end, and every COARSE_MARKS-th
# gap from the start of the input edge up to there; the estimates are the side state's own where the
# grid file has them. Where the deck's mark sources cannot hold them all, the coarse marks are dropped,
# and then every gap doubles as often as it takes.
#
# ngspice steps onto each mark and cuts its next step to a tenth of the gap, so steps inside a gap run
# at about 0.1, 0.2, 0.4 and 0.3 of it and the longest, not the count, sets how well a crossing is
# interpolated. In one run of bench/marks.py (2026-12-23 12:59 UTC) 12 gaps to the window, with marks
# to two windows past its end and a tail at 1/400 of the stop, left a21oi_2's Y fall from B1 (A1=1,
# A2=0) at 1.5 ns and 0.5 fF 0.287% off in delay against a uniform step of a 400th of its window, and
# 32 gaps 0.004%, or 0.035% with the gap of the run's own side state (run of 15:45 UTC). Between marks
# and past the last one ngspice's own error control sets the step, at most 1/TAIL_STEPS of the stop
# time. Without estimates the first run takes a uniform maximum step: a twentieth of the input ramp,
# at least LEAST_STEP, at most 1/400 of the stop time.
MARK_GAPS = 32
MARK_BEFORE = 2.0
MARK_AFTER = 0.5
# every fourth gap before the window cost fa_1's slow ramps most of their marks once each side state had
# a stretch of its own; the method document (Marks) gives bench/marks.py at every fourth, every
# sixteenth and none
COARSE_MARKS = 16
MOST_MARKS = MARK_SOURCES * MARKS_PER_SOURCE
# no mark within this share of a gap of a corner of the input's waveform, where ngspice steps anyway:
# a mark that lands on a corner but for rounding in the deck text left it a step of 4e-23 s ("Timestep
# too small") in a21oi_2's B1 rise at 0.0531 ns and 128 fF on 2026-12-23
MARK_CLEARANCE = 0.25
# the supply current's tail, summed by the trapezoid rule over coarse steps, moves the energy: in runs
# of bench/marks.py on 2026-12-23 inv_8's Y rise at 0.1225 ns and 1.035 pF lay 0.152 fJ from a uniform
# step of a 400th of its window at 1/1000 of the stop time (13:05 UTC) and 0.024 fJ at 1/1500 (12:59 UTC)
TAIL_STEPS = 1500
RAMP_STEPS = 20
STOP_STEPS = 400
LEAST_STEP = 0.5e-12
# a switching output's slew window (20 to 80% in sky130) must hold this many simulator points, take no
# step longer than its length over this count, and in a marked run lie inside the stretch marked every
# gap; a point that fails any of them is run once more with a uniform maximum step of the window's
# length over RERUN_MARGIN times this count, because the finer run's window comes out a little shorter
WINDOW_POINTS = 40
RERUN_MARGIN = 1.25

# rough on-resistance of a 1 um wide device, used only for the rough stop time of a run
OHM_MICRON = {"pfet": 12e3, "nfet": 6e3}
SERIES_ALLOWANCE = 3.0
SELF_CAPACITANCE = 5e-15
# where the grid file commits an estimate of the time a run takes to settle, the run stops at this
# many times that estimate after the edge starts where that is later than the rough stop time
SETTLE_MARGIN = 2.0


class CellError(ValueError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set")
    return Path(root)


def kit_spice(library_name: str) -> Path:
    kit = library_name.split("__")[0]
    path = pdk_root() / "sky130A" / "libs.ref" / kit / "spice" / f"{kit}.spice"
    if not path.is_file():
        raise CellError(f"no kit SPICE library for {library_name} at {path}")
    return path


@dataclass
class CellFile:
    """A one-cell library and everything its decks need."""

    path: Path
    library: Group
    cell: Group
    header: Header
    corner: Corner
    subckt: netlist.Subckt
    section: models.ModelSection
    # committed estimates of each output edge's slew window, time to settle and times its slew window
    # starts and ends, by (output, related pin, output rise), over slew and load in SI units
    windows: dict[tuple[str, str, bool], Table] = field(default_factory=dict)
    settles: dict[tuple[str, str, bool], Table] = field(default_factory=dict)
    ends: dict[tuple[str, str, bool], Table] = field(default_factory=dict)
    starts: dict[tuple[str, str, bool], Table] = field(default_factory=dict)
    # the window, start and end estimates of one side state and input edge, by (output, related pin,
    # output rise, state key, input rise), where the grid file has them
    state_estimates: dict[tuple, tuple[Table, Table, Table]] = field(default_factory=dict)

    @classmethod
    def load(cls, path: Path, corner_name: str) -> "CellFile":
        library = reader.read(path)
        cells = list(library.groups("cell"))
        if len(cells) != 1:
            raise CellError(f"{path}: expected one cell, found {len(cells)}")
        header = read_header(library)
        corner = resolve_corner(header, corner_name, models.sections(pdk_root()))
        if header.waveform is None:
            raise CellError(f"{path}: the header has no normalized_driver_waveform")
        cell = cells[0]
        subckt = netlist.read_subckt(kit_spice(cell.name), cell.name)
        return cls(path, library, cell, header, corner, subckt, models.model_section(corner.section, pdk_root()))

    @property
    def name(self) -> str:
        return self.cell.name

    def pins(self, direction: str) -> list[str]:
        return [pin.name for pin in self.cell.groups("pin") if pin.get("direction") == direction]

    def switched(self, related: str, side: dict[str, bool], input_rise: bool) -> list[tuple[str, str, bool]]:
        """The output edges, as (output, related pin, output rise), that the input edge makes by the functions."""
        found = []
        for pin in self.cell.groups("pin"):
            function = pin.get("function") if pin.get("direction") == "output" else None
            if not function:
                continue
            tree = parse(function)
            before = tree.evaluate({**side, related: not input_rise})
            after = tree.evaluate({**side, related: input_rise})
            if before != after:
                found.append((pin.name, related, bool(after)))
        return found

    def use_estimates(self, windows: dict, settles: dict, starts: dict | None = None,
                      ends: dict | None = None, states: dict | None = None) -> None:
        self.windows, self.settles = dict(windows), dict(settles)
        self.starts, self.ends = dict(starts or {}), dict(ends or {})
        self.state_estimates = dict(states or {})

    def estimates(self, related: str, side: dict[str, bool], input_rise: bool) -> tuple[list, ...]:
        """The window, settle, start and end estimates of every output edge that the job makes, in the
        order of the edges, and the edges' outputs. The window, start and end are the side state's own
        where the grid file has them, else the edge's over all its states. A kind that lacks one of
        them gives none at all, so the job falls back to the rule without that kind."""
        edges = sorted(self.switched(related, side, input_rise))
        own = {edge: self.state_estimates.get((*edge, state_key(side), input_rise)) for edge in edges}

        def kind(tables: dict, position: int | None) -> list[Table]:
            picked = [own[edge][position] if position is not None and own[edge] else tables.get(edge)
                      for edge in edges]
            return picked if edges and all(table is not None for table in picked) else []
        return (kind(self.windows, 0), kind(self.settles, None), kind(self.starts, 1), kind(self.ends, 2),
                [edge[0] for edge in edges])

    @cached_property
    def supplies(self) -> dict[str, float]:
        voltages = {}
        for pin in self.cell.groups("pg_pin"):
            name = pin.get("voltage_name")
            if name not in self.header.voltage_map:
                raise CellError(f"{self.name}: pg_pin {pin.name} names voltage {name}, not in the voltage_map")
            voltages[pin.name] = self.header.voltage_map[name]
        for port in self.subckt.ports:
            if port not in voltages and port not in self.pins("input") + self.pins("output"):
                raise CellError(f"{self.name}: subcircuit port {port} is no pin or pg_pin of the Liberty cell")
        return voltages

    def power_rail(self) -> str:
        for pin in self.cell.groups("pg_pin"):
            if pin.get("pg_type") == "primary_power":
                return pin.name
        raise CellError(f"{self.name}: no primary_power pg_pin")

    def ground_rail(self) -> str:
        for pin in self.cell.groups("pg_pin"):
            if pin.get("pg_type") == "primary_ground":
                return pin.name
        raise CellError(f"{self.name}: no primary_ground pg_pin")

    def bias_of(self, rail: str) -> str | None:
        for pin in self.cell.groups("pg_pin"):
            if pin.name == rail:
                return pin.get("related_bias_pin")
        return None

    @cached_property
    def stage(self) -> dict[str, list[Device]]:
        """Per output: the output stage's rail devices whose drain current is saved."""
        power, ground = self.power_rail(), self.ground_rail()
        stages = {}
        for output in self.pins("output"):
            devices = []
            for device in netlist.output_stage(self.subckt, output, rails=(power, ground)):
                pull_up = "pfet" in device.model
                rail = power if pull_up else ground
                for terminal, other in (("d", "s"), ("s", "d")):
                    if device.nets[terminal] == rail:
                        net = device.nets[other]
                        vector = f"v({net.lower()})" if net in self.subckt.ports else f"v(xdut.{net.lower()})"
                        devices.append(Device(device.name, device.model, terminal, pull_up, vector))
                        break
            stages[output] = devices
        return stages

    @cached_property
    def resistance(self) -> dict[tuple[str, bool], float]:
        """Rough pull-up (True) and pull-down (False) resistance of each output, for stop times."""
        estimate = {}
        for output in self.pins("output"):
            for pull_up in (True, False):
                kind = "pfet" if pull_up else "nfet"
                width = sum(self.width(device) for device in self.stage[output] if device.pull_up == pull_up)
                if width <= 0:
                    raise CellError(f"{self.name}: output {output} has no {kind} on its rail")
                estimate[(output, pull_up)] = OHM_MICRON[kind] * 1e-6 / width * SERIES_ALLOWANCE
        return estimate

    def width(self, device: Device) -> float:
        for found in self.subckt.devices:
            if found.name == device.name:
                return found.params["w"]
        raise CellError(f"{self.name}: no device {device.name}")

    def pin_capacitance(self, output: str) -> float:
        """Liberty capacitance of an output pin in farads, 0 where it has none."""
        pin = self.cell.group("pin", output)
        text = pin.get("capacitance") if pin is not None else None
        return float(text) * self.header.capacitance_unit if text else 0.0

    def thresholds(self) -> measure.Thresholds:
        header = self.header
        return measure.Thresholds(header.input_threshold_rise, header.input_threshold_fall,
                                  header.output_threshold_rise, header.output_threshold_fall,
                                  header.slew_lower_rise, header.slew_upper_rise,
                                  header.slew_lower_fall, header.slew_upper_fall, header.slew_derate)

    def job(self, related: str, side: dict[str, bool], input_rise: bool) -> "ArcJob":
        """The job's marks follow the committed estimates of each edge it makes, its side state's own
        where the grid file has them, and its stop the greatest settle estimate."""
        windows, settles, starts, ends, outputs = self.estimates(related, side, input_rise)
        deck = ArcDeck(
            cell=self.name,
            corner=self.corner.name,
            temperature=self.corner.temperature,
            model_lines=self.section.lines(),
            subckt_text=self.subckt.text,
            ports=self.subckt.ports,
            supplies=self.supplies,
            related_pin=related,
            input_rise=input_rise,
            side=dict(side),
            outputs=self.pins("output"),
            vdd=self.corner.voltage,
            stage_devices=[device for devices in self.stage.values() for device in devices],
        )
        power = self.power_rail()
        return ArcJob(
            name=f"{self.name} {related} {'rise' if input_rise else 'fall'} "
                 + (" ".join(f"{pin}={int(level)}" for pin, level in side.items()) or "-"),
            deck=deck,
            waveform=self.header.waveform,
            thresholds=self.thresholds(),
            split_model=self.header.split_model,
            supply_pins=[power] + ([self.bias_of(power)] if self.bias_of(power) else []),
            pin_capacitance={output: self.pin_capacitance(output) for output in self.pins("output")},
            resistance=self.resistance,
            hashes=self.section.hashes(),
            stages_by_output=self.stage,
            windows=windows,
            settles=settles,
            starts=starts,
            ends=ends,
            edge_outputs=outputs,
        )


@dataclass
class ArcJob:
    name: str
    deck: ArcDeck
    waveform: DriverWaveform
    thresholds: measure.Thresholds
    split_model: bool
    supply_pins: list[str]
    pin_capacitance: dict[str, float]
    resistance: dict[tuple[str, bool], float]
    hashes: dict[str, str]
    requested: list[dict] = field(default_factory=list)
    stages_by_output: dict[str, list[Device]] = field(default_factory=dict)
    windows: list[Table] = field(default_factory=list)
    settles: list[Table] = field(default_factory=list)
    starts: list[Table] = field(default_factory=list)
    ends: list[Table] = field(default_factory=list)
    # the output of each edge that the job makes, in the order of the estimates
    edge_outputs: list[str] = field(default_factory=list)
    progress: runner.Progress | None = field(default=None, repr=False)
    _common: str | None = field(default=None, repr=False)
    _keys: dict = field(default_factory=dict, repr=False)

    def key(self, point: dict) -> str:
        """The point's cache key, worked out once."""
        memo = tuple(sorted(point.items()))
        if memo not in self._keys:
            self._keys[memo] = runner.key_of(self, point)
        return self._keys[memo]

    def common(self) -> str:
        if self._common is None:
            self._common = self.deck.common()
        return self._common

    def model_hashes(self) -> dict[str, str]:
        return self.hashes

    def points(self) -> list[dict]:
        return self.requested

    def text(self, point_texts: list[str]) -> str:
        return self.deck.text(point_texts)

    def loads(self, point: dict) -> dict[str, float]:
        """External load of each output: the index value less the pin's own capacitance."""
        return {output: point["load"] - self.pin_capacitance[output] for output in self.deck.outputs}

    def rough_stop(self, point: dict) -> float:
        """The stop time from the drive of the output stage alone, ten rough time constants past two ramps."""
        edge = self.waveform.edge(point["slew"])
        ramp = edge[-1][0] - edge[0][0]
        tau = max(self.resistance[(output, rise)] * (point["load"] + SELF_CAPACITANCE)
                  for output in self.deck.outputs for rise in (True, False))
        return EDGE_START + 2.0 * ramp + 10.0 * (tau + 20e-12)

    def stop_time(self, point: dict) -> float:
        """The point's own stop where it sets one; else the rough stop, or SETTLE_MARGIN times the
        committed settle estimate where that is later.

        A stop before the rough one would book a slow supply tail as leakage and miss what flows
        after it, which moves the energy by more than 0.1 fJ at some points, so the estimate only
        lengthens a run that would otherwise run again to settle."""
        if "stop" in point:
            return float(point["stop"])
        rough = self.rough_stop(point)
        if not self.settles:
            return rough
        settle = max(window_at(table, point["slew"], point["load"]) for table in self.settles)
        if not settle > 0:
            raise CellError(f"{self.name}: the committed settle time at slew {point['slew']:.4g} s, "
                            f"load {point['load']:.4g} F is {settle:.4g} s, not a time")
        return max(rough, EDGE_START + SETTLE_MARGIN * settle)

    def marked(self, point: dict, attempt: Attempt) -> bool:
        """Whether the run is marked: a first run or a rerun to settle, with window estimates and
        an estimate of the end (or the settle estimate in its place), and no step of the point's own
        or from a rerun at a finer step."""
        return bool(self.windows) and bool(self.ends or self.settles) and "max_step" not in point \
            and attempt.max_step is None

    def max_step(self, point: dict, attempt: Attempt) -> float:
        """The point's own step where it sets one, else a rerun's, else the first run's rule."""
        if "max_step" in point:
            return float(point["max_step"])
        if attempt.max_step is not None:
            return attempt.max_step
        edge = self.waveform.edge(point["slew"])
        ramp = edge[-1][0] - edge[0][0]
        stop = self.stop_time(point) * attempt.stretch
        if self.marked(point, attempt):
            return stop / TAIL_STEPS
        return min(stop / STOP_STEPS, max(ramp / RAMP_STEPS, LEAST_STEP))

    def estimate(self, tables: list[Table], pick, point: dict, what: str) -> float:
        found = pick(window_at(table, point["slew"], point["load"]) for table in tables)
        if not found > 0:
            raise CellError(f"{self.name}: the committed {what} at slew {point['slew']:.4g} s, "
                            f"load {point['load']:.4g} F is {found:.4g} s, not a time")
        return found

    def stretches(self, point: dict) -> list[tuple[str, float, float, float]]:
        """Each edge's output, window estimate and the stretch that its own marks cover every gap, from the
        start of the input edge: MARK_BEFORE window estimates before its estimated start (0 without start
        estimates) to MARK_AFTER past its estimated end (the greatest settle estimate, which comes later,
        without end estimates)."""
        count = len(self.windows)
        if len(self.edge_outputs) != count or len(set(self.edge_outputs)) != count \
                or any(tables and len(tables) != count for tables in (self.starts, self.ends)):
            raise CellError(f"{self.name}: estimates of {count} windows, {len(self.starts)} starts and "
                            f"{len(self.ends)} ends for the outputs {self.edge_outputs}")
        found = []
        for index, output in enumerate(self.edge_outputs):
            window = self.estimate([self.windows[index]], min, point, "slew window")
            begin = 0.0
            if self.starts:
                begin = max(0.0, self.estimate([self.starts[index]], min, point, "start of the slew window")
                            - MARK_BEFORE * window)
            end = self.estimate([self.ends[index]], max, point, "end of the slew window") if self.ends \
                else self.estimate(self.settles, max, point, "settle time")
            found.append((output, window, begin, end + MARK_AFTER * window))
        return found

    def marks(self, point: dict, attempt: Attempt) -> tuple[float, list[float]]:
        """The least gap and the marks of a marked run (0 and none for a run that is not), each mark
        before the stop time."""
        return self.plan(point, attempt)[:2]

    def plan(self, point: dict, attempt: Attempt) -> tuple[float, list[float], dict[str, list[float]]]:
        """The least gap, the marks, and for each output the first and last of its marks every gap,
        from the start of the input edge. Each edge's gap is the ramp times the greatest power of two
        that is at most its window estimate over MARK_GAPS, so every mark lies on the lattice of the
        least gap."""
        if not self.marked(point, attempt):
            return 0.0, [], {}
        edge = self.waveform.edge(point["slew"])
        corners = [time for time, _ in edge]
        ramp = edge[-1][0] - edge[0][0]
        stretches = self.stretches(point)
        gaps = [first_step(ramp, window / MARK_GAPS) for _, window, _, _ in stretches]
        stop = self.stop_time(point) * attempt.stretch - EDGE_START
        # over the most, the coarse marks go first and then every gap doubles
        every = COARSE_MARKS
        while True:
            unit = min(gaps)
            picked: set[int] = set()
            fine: dict[str, list[float]] = {}
            for (output, _, begin, until), gap in zip(stretches, gaps):
                scale = round(gap / unit)
                count = math.ceil(until / gap - 1e-9)
                own = [index for index in range(1, count + 1)
                       if index * gap < stop and (index * gap >= begin or (every and index % every == 0))
                       and all(abs(index * gap - corner) > MARK_CLEARANCE * gap for corner in corners)]
                dense = [index * gap for index in own if index * gap >= begin]
                if dense:
                    fine[output] = [dense[0], dense[-1]]
                picked.update(index * scale for index in own)
            if len(picked) <= MOST_MARKS:
                return unit, [EDGE_START + index * unit for index in sorted(picked)], fine
            if every:
                every = 0
            else:
                gaps = [gap * 2.0 for gap in gaps]

    def point_text(self, point: dict, raw: str, attempt: Attempt) -> str:
        edge = self.waveform.edge(point["slew"])
        return self.deck.point_text(raw, edge, self.loads(point), self.stop_time(point) * attempt.stretch,
                                    self.max_step(point, attempt), self.marks(point, attempt)[1])

    def measure(self, point: dict, plot, attempt: Attempt) -> dict:
        data = plot.data
        deck = self.deck
        vdd = deck.vdd
        time = data["time"]
        v_in = data[f"v({deck.net(deck.related_pin)})"]
        supply = -sum(data[f"i(v{deck.net(pin)})"] for pin in self.supply_pins)
        stop = float(time[-1])

        # each output's stretch where the marks lie every gap of its own
        gap, marks, fine = self.plan(point, attempt)
        record: dict = {"delay": {}, "transition": {}, "short_circuit_charge": {}, "output_rise": {},
                        "window": {}, "window_points": {}, "window_step": {}, "window_start": {}, "window_end": {},
                        "max_step": self.max_step(point, attempt), "mark_gap": gap,
                        "marked": fine}
        windows = []
        crossings = []
        load_terms = 0.0
        for output in deck.outputs:
            v_out = data[f"v({deck.net(output)})"]
            swing = float(v_out[-1] - v_out[0])
            if abs(swing) < 0.5 * vdd:
                # an output that does not switch must be back at its rail
                if abs(swing) > measure.SETTLE_VOLTAGE * vdd:
                    raise NotSettled()
                continue
            rise = swing > 0
            if not measure.settled(time, v_out, supply, vdd, rise):
                raise NotSettled()
            record["output_rise"][output] = rise
            record["delay"][output] = measure.delay(time, v_in, v_out, vdd, deck.input_rise, rise, self.thresholds)
            record["transition"][output] = measure.transition(time, v_out, vdd, rise, self.thresholds)
            window = measure.slew_window(time, v_out, vdd, rise, self.thresholds)
            record["window"][output] = window[1] - window[0]
            record["window_points"][output] = measure.points_inside(time, *window)
            record["window_step"][output] = measure.largest_step(time, *window)
            record["window_start"][output] = window[0] - EDGE_START
            record["window_end"][output] = window[1] - EDGE_START
            windows.append(window[1] - window[0])
            level = (self.thresholds.output_rise if rise else self.thresholds.output_fall) * vdd
            crossings.append(measure.crossing(time, v_out, level, rise))

            capacitance = point["load"]
            load_terms += measure.internal_energy(0.0, 0.0, vdd, capacitance, swing, rise, self.split_model)

            devices = [device for device in self.stages_by_output[output] if device.pull_up != rise]
            rail_voltage = vdd if not rise else 0.0
            record["short_circuit_charge"][output] = sum(
                measure.charge(time, device.rail_current(data[device.raw_name], data[device.other_vector], rail_voltage),
                               EDGE_START, stop) for device in devices)

        levels = [(data[f"v({deck.net(output)})"],
                   (vdd if record["output_rise"][output] else 0.0) if output in record["output_rise"]
                   else float(data[f"v({deck.net(output)})"][0])) for output in deck.outputs]
        record["settle"] = measure.settle_time(time, supply, levels, vdd) - EDGE_START
        if not crossings:
            raise measure.MeasureError(f"{self.name}: no output switched at slew {point['slew']:.4g} s, "
                                       f"load {point['load']:.4g} F")
        least = min(record["window_points"].values())
        if least < WINDOW_POINTS and "max_step" not in point:
            raise CoarseStep(min(windows) / (WINDOW_POINTS * RERUN_MARGIN),
                             f"{least} simulator points in the slew window, fewer than {WINDOW_POINTS}")
        # a part in a billion keeps evenly spaced samples of exactly 40 steps from failing on rounding
        coarse = [output for output in record["window_step"]
                  if record["window_step"][output] > record["window"][output] / WINDOW_POINTS * (1 + 1e-9)]
        if coarse and "max_step" not in point:
            output = coarse[0]
            raise CoarseStep(min(windows) / (WINDOW_POINTS * RERUN_MARGIN),
                             f"a step of {record['window_step'][output]:.4g} s in {output}'s slew window of "
                             f"{record['window'][output]:.4g} s, longer than a {WINDOW_POINTS}th of it")
        for output in record["window_start"] if marks else []:
            earliest, latest = record["window_start"][output], record["window_end"][output]
            stretch = fine.get(output)
            if stretch is None or earliest < stretch[0] or latest > stretch[1]:
                raise CoarseStep(min(windows) / (WINDOW_POINTS * RERUN_MARGIN),
                                 f"{output}'s slew window from {earliest:.4g} to {latest:.4g} s after the edge "
                                 f"starts leaves its marked stretch {stretch}")
        cross = min(crossings)
        record["supply_energy"] = measure.supply_energy(time, supply, vdd, EDGE_START, stop)
        record["leakage_energy"] = measure.leakage_energy(time, supply, vdd, EDGE_START, cross, stop)
        record["internal_energy"] = record["supply_energy"] - record["leakage_energy"] + load_terms
        # the whole event, as for the supply: a later stage's Miller coupling draws charge after the ramp
        record["input_charge"] = measure.charge(time, -data[f"i({deck.source})"], EDGE_START, stop)
        record["stop"] = stop
        return record


def first_step(ramp: float, target: float) -> float:
    """The ramp times the greatest power of two (of either sign) that is at most target, so that a
    small change of the estimate leaves the step, and with it the cache key, as it was."""
    if not (ramp > 0 and target > 0 and math.isfinite(ramp) and math.isfinite(target)):
        raise CellError(f"no first step for a ramp of {ramp!r} s and a target of {target!r} s")
    exponent = math.floor(math.log2(target / ramp))
    step = math.ldexp(ramp, exponent)
    # log2 may round across a power of two; the step must not exceed the target
    while step > target:
        step /= 2.0
    while step * 2.0 <= target:
        step *= 2.0
    return step


def window_at(table: Table, slew: float, load: float) -> float:
    """Bilinear interpolation of a window estimate, with slew and load held to the table's range:
    past the last index the estimate stays at the edge of the table rather than extrapolate."""
    slew = min(max(slew, table.index_1[0]), table.index_1[-1])
    load = min(max(load, table.index_2[0]), table.index_2[-1])
    return table.interpolate(slew, load)
