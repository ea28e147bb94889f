"""Cell subcircuits from the kit's SPICE library, and the transistors that drive an output."""

from __future__ import annotations

import difflib
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


# The kit's models set `.option scale=1.0u`, so instance geometry is in microns:
# the library's w=1e+06u reads as 1.0 and means 1.0 um.
GEOMETRY_SCALE = 1e-6
# the power of the scale that each transistor parameter takes, in metres: the kit's netlist gives w and l,
# Magic's ext2spice (without `ext2spice scale on`) also the drain and source junctions' areas and perimeters
PARAMETER_POWERS = {"w": 1, "l": 1, "ad": 2, "as": 2, "pd": 1, "ps": 1}

TRANSISTOR_MODEL = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+")
TERMINALS = ("d", "g", "s", "b")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")


@dataclass
class Device:
    name: str
    nets: dict[str, str]
    model: str
    params: dict[str, float]

    @property
    def channel(self) -> tuple[str, str]:
        return self.nets["d"], self.nets["s"]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    text: str
    devices: list[Device] = field(default_factory=list)
    instances: list[str] = field(default_factory=list)
    # parasitic capacitors of an extracted netlist ("C0 A B 0.2f"), which carry no channel current
    capacitors: list[str] = field(default_factory=list)


def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _logical_lines(path: Path) -> list[str]:
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


_libraries: dict[tuple[str, int, int], dict[str, list[str]]] = {}


def _subckt_texts(path: Path) -> dict[str, list[str]]:
    try:
        status = path.stat()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read SPICE library ({error.strerror})") from error
    memo = (str(path.absolute()), status.st_mtime_ns, status.st_size)
    if memo in _libraries:
        return _libraries[memo]

    cells: dict[str, list[str]] = {}
    current: list[str] | None = None
    for line in _logical_lines(path):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} opens inside another subcircuit")
            current = [line]
            name = words[1]
            if name in cells:
                raise NetlistError(f"{path}: subcircuit {name} is defined twice")
            cells[name] = current
        elif current is not None:
            current.append(line)
            if keyword == ".ends":
                current = None
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current[0].split()[1]} has no .ends")
    _libraries[memo] = cells
    return cells


def _device(cell: str, words: list[str]) -> Device:
    name = words[0]
    nets = dict(zip(TERMINALS, words[1:5]))
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in PARAMETER_POWERS or key in params:
            raise NetlistError(f"{cell}: {name} has unexpected parameter {word!r}")
        try:
            params[key] = spice_number(value) * GEOMETRY_SCALE ** PARAMETER_POWERS[key]
        except ValueError:
            raise NetlistError(f"{cell}: {name} has garbled {key} {value!r}") from None
    if not {"w", "l"} <= set(params):
        raise NetlistError(f"{cell}: {name} needs both w and l")
    return Device(name=name, nets=nets, model=words[5], params=params)


def _capacitor(cell: str, words: list[str], line: str) -> str:
    """A two-terminal capacitor with a value, as ext2spice writes it; a `$` comment may follow."""
    if len(words) < 4 or (len(words) > 4 and not words[4].startswith("$")):
        raise NetlistError(f"{cell}: capacitor line {line!r} is not 'name node node value'")
    try:
        spice_number(words[3])
    except ValueError:
        raise NetlistError(f"{cell}: {words[0]} has garbled value {words[3]!r}") from None
    return line


def read_subckt(path, cell: str) -> Subckt:
    path = Path(path)
    cells = _subckt_texts(path)
    if cell not in cells:
        nearest = difflib.get_close_matches(cell, list(cells), n=3, cutoff=0.6)
        hint = f"nearest: {', '.join(nearest)}" if nearest else "no similar name"
        raise NetlistError(f"{path}: unknown cell {cell!r} ({hint})")

    lines = cells[cell]
    header = lines[0].split()
    subckt = Subckt(name=header[1], ports=header[2:], text="\n".join(lines) + "\n")
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) >= 6 and words[0][0] in "Xx" and TRANSISTOR_MODEL.fullmatch(words[5]):
            subckt.devices.append(_device(cell, words))
        elif words[0][0] in "Cc":
            subckt.capacitors.append(_capacitor(cell, words, line))
        else:
            subckt.instances.append(line)
    return subckt


def output_stage(subckt: Subckt, output: str, rails=("VPWR", "VGND")) -> list[Device]:
    """Transistors channel-connected to the output, traced through source and drain.

    The trace stops at the rails and also at every other port, because a port
    is driven from outside the cell just like a rail.
    """
    if output not in subckt.ports:
        raise NetlistError(f"{subckt.name}: {output!r} is not a port ({' '.join(subckt.ports)})")
    boundary = (set(rails) | set(subckt.ports)) - {output}
    stage: list[Device] = []
    reached = {output}
    frontier = [output]
    while frontier:
        net = frontier.pop()
        for device in subckt.devices:
            if device in stage or net not in device.channel:
                continue
            stage.append(device)
            for other in device.channel:
                if other not in reached and other not in boundary:
                    reached.add(other)
                    frontier.append(other)
    if not stage:
        raise NetlistError(f"{subckt.name}: no transistor drives {output}")

    # a resistor, diode or sub-cell on the stage would be missed by the trace
    for line in subckt.instances:
        if reached & set(line.split()[1:]):
            raise NetlistError(f"{subckt.name}: cannot trace {output} through {line.split()[0]}")
    return sorted(stage, key=lambda device: subckt.devices.index(device))


def rail_devices(stage: list[Device], rail: str) -> list[Device]:
    return [device for device in stage if rail in device.channel]


def gate_nets(stage: list[Device]) -> set[str]:
    return {device.nets["g"] for device in stage}
