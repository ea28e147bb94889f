"""Header facts of a Liberty library, in SI units, and corner resolution."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .tree import Group

UNIT_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


class HeaderError(ValueError):
    pass


def _unit(text: str, base: str) -> float:
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([fpnumk]?)" + base + r"\s*", text, re.IGNORECASE)
    if not match:
        raise HeaderError(f"cannot read the unit {text!r} (expected a multiple of {base})")
    scale = float(match.group(1)) if match.group(1) else 1.0
    return scale * UNIT_PREFIX[match.group(2).lower()]


def _required(library: Group, name: str) -> str:
    text = library.get(name)
    if text is None:
        raise HeaderError(f"the library header has no {name}")
    return text


def _percent(library: Group, name: str) -> float:
    return float(_required(library, name)) / 100.0


@dataclass
class DriverWaveform:
    """normalized_driver_waveform: input slew by normalised voltage gives time."""

    slews: np.ndarray
    voltages: np.ndarray
    times: np.ndarray

    def edge(self, slew: float) -> list[tuple[float, float]]:
        """Time and normalised voltage of the input edge at one slew, in seconds."""
        times = [float(np.interp(slew, self.slews, self.times[:, column], left=np.nan, right=np.nan))
                 for column in range(len(self.voltages))]
        if any(np.isnan(times)):
            # outside the waveform's own slew index: scale the nearest row linearly
            row = 0 if slew < self.slews[0] else len(self.slews) - 1
            times = list(self.times[row] * slew / self.slews[row])
        return [(time, float(voltage)) for time, voltage in zip(times, self.voltages)]


@dataclass
class Header:
    name: str
    time_unit: float
    voltage_unit: float
    capacitance_unit: float
    leakage_power_unit: float
    current_unit: float
    input_threshold_rise: float
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float
    split_model: bool
    voltage_map: dict[str, float] = field(default_factory=dict)
    corners: dict[str, tuple[float, float]] = field(default_factory=dict)
    default_corner: str | None = None
    waveform: DriverWaveform | None = None

    @property
    def energy_unit(self) -> float:
        return self.capacitance_unit * self.voltage_unit ** 2

    def corner(self, name: str, model_sections: list[str]) -> "Corner":
        return resolve_corner(self, name, model_sections)


@dataclass
class Corner:
    name: str
    section: str
    voltage: float
    temperature: float


def read_header(library: Group) -> Header:
    if library.kind != "library":
        raise HeaderError(f"expected a library group, found {library.kind}")

    capacitive = library.attribute("capacitive_load_unit")
    if capacitive is None or len(capacitive.values) != 2:
        raise HeaderError("the library header has no capacitive_load_unit(scale, unit)")
    try:
        scale = float(capacitive.values[0].text)
    except ValueError:
        raise HeaderError(f"capacitive_load_unit at line {capacitive.line} has the scale "
                          f"{capacitive.values[0].text!r}, not a number") from None
    capacitance_unit = scale * _unit(capacitive.values[1].text, "f")

    waveform = None
    table = library.group("normalized_driver_waveform")
    if table is not None:
        slews = np.array(table.attribute("index_1").value.numbers())
        voltages = np.array(table.attribute("index_2").value.numbers())
        rows = [value.numbers() for value in table.attribute("values").values]
        times = np.array(rows)
        if times.shape != (len(slews), len(voltages)):
            raise HeaderError(f"normalized_driver_waveform at line {table.line} has {times.shape} values "
                              f"for a {len(slews)} by {len(voltages)} index")
        time_unit = _unit(_required(library, "time_unit"), "s")
        waveform = DriverWaveform(slews * time_unit, voltages, times * time_unit)

    voltage_map = {}
    for item in library.attributes("voltage_map"):
        voltage_map[item.values[0].text] = float(item.values[1].text)

    corners = {}
    for group in library.groups("operating_conditions"):
        corners[group.name] = (float(group.get("voltage")), float(group.get("temperature")))

    return Header(
        name=library.name,
        time_unit=_unit(_required(library, "time_unit"), "s"),
        voltage_unit=_unit(_required(library, "voltage_unit"), "V"),
        capacitance_unit=capacitance_unit,
        leakage_power_unit=_unit(_required(library, "leakage_power_unit"), "W"),
        current_unit=_unit(_required(library, "current_unit"), "A"),
        input_threshold_rise=_percent(library, "input_threshold_pct_rise"),
        input_threshold_fall=_percent(library, "input_threshold_pct_fall"),
        output_threshold_rise=_percent(library, "output_threshold_pct_rise"),
        output_threshold_fall=_percent(library, "output_threshold_pct_fall"),
        slew_lower_rise=_percent(library, "slew_lower_threshold_pct_rise"),
        slew_upper_rise=_percent(library, "slew_upper_threshold_pct_rise"),
        slew_lower_fall=_percent(library, "slew_lower_threshold_pct_fall"),
        slew_upper_fall=_percent(library, "slew_upper_threshold_pct_fall"),
        slew_derate=float(library.get("slew_derate_from_library", "1.0")),
        split_model=(library.get("switching_power_split_model", "false").lower() == "true"),
        voltage_map=voltage_map,
        corners=corners,
        default_corner=library.get("default_operating_conditions"),
        waveform=waveform,
    )


def model_sections(model_library: Path) -> list[str]:
    sections = []
    for line in model_library.read_text().splitlines():
        match = re.match(r"\s*\.lib\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            sections.append(match.group(1))
    return sections


def resolve_corner(header: Header, name: str, sections: list[str]) -> Corner:
    """The corner's voltage and temperature come from its operating_conditions group, and the
    model section from the leading field of its name, because process is 1.0 in every kit corner."""
    if name not in header.corners:
        raise HeaderError(f"corner {name!r} is not an operating_conditions group of {header.name}; "
                          f"the header offers {', '.join(sorted(header.corners)) or 'none'}")
    section = name.split("_", 1)[0]
    if section not in sections:
        raise HeaderError(f"corner {name!r} names the model section {section!r}, which the model library "
                          f"does not have; it offers {', '.join(sections)}")
    voltage, temperature = header.corners[name]
    return Corner(name, section, voltage, temperature)
