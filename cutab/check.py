"""Round trip of a Liberty file through our reader and writer, optionally read again by the peer parser."""

from __future__ import annotations

import os
import time
from dataclasses import dataclass, field

from .liberty import reader, writer
from .liberty.compare import differences
from .liberty.tree import Group


@dataclass
class Counts:
    cells: int = 0
    pins: int = 0
    timing: int = 0
    internal_power: int = 0
    tables: int = 0

    def line(self) -> str:
        return (f"{self.cells} cells, {self.pins} pins, {self.timing} timing groups, "
                f"{self.internal_power} internal_power groups, {self.tables} tables")


@dataclass
class Check:
    path: str
    counts: Counts
    seconds: dict[str, float] = field(default_factory=dict)
    differences: list[str] = field(default_factory=list)
    peer_differences: list[str] | None = None

    @property
    def equal(self) -> bool:
        return not self.differences and not self.peer_differences

    def report(self) -> str:
        times = ", ".join(f"{step} {seconds:.2f} s" for step, seconds in self.seconds.items())
        lines = [f"{self.path}: {self.counts.line()}", f"time: {times}"]
        lines += [f"round trip: {difference}" for difference in self.differences]
        lines.append(f"round trip: {_verdict(self.differences)}")
        if self.peer_differences is not None:
            lines += [f"peer: {difference}" for difference in self.peer_differences]
            lines.append(f"peer: {_verdict(self.peer_differences)}")
        lines.append("equal" if self.equal else "not equal")
        return "\n".join(lines) + "\n"


def _verdict(found: list[str]) -> str:
    return "equal" if not found else f"{len(found)} differences"


def count(library: Group) -> Counts:
    counts = Counts()
    for cell in library.groups("cell"):
        counts.cells += 1
        for group in cell.walk():
            if group.kind == "pin":
                counts.pins += 1
            elif group.kind == "timing":
                counts.timing += 1
            elif group.kind == "internal_power":
                counts.internal_power += 1
            if group.attribute("values") is not None:
                counts.tables += 1
    return counts


def check(path, peer: bool = False, output=None) -> Check:
    """Read, write, read back and compare; with peer, also compare liberty-parser's reading of our text."""
    name = os.fspath(path)
    seconds = {}

    start = time.perf_counter()
    library = reader.read(name)
    seconds["read"] = time.perf_counter() - start

    start = time.perf_counter()
    text = writer.format_library(library)
    seconds["write"] = time.perf_counter() - start

    start = time.perf_counter()
    again = reader.parse(text, f"{name} (written)")
    seconds["read back"] = time.perf_counter() - start

    start = time.perf_counter()
    found = differences(library, again)
    seconds["compare"] = time.perf_counter() - start
    seconds["round trip"] = sum(seconds.values())
    result = Check(name, count(library), seconds, found)

    if output is not None:
        writer.write_text(text, output)
    if peer:
        from .liberty.peer import from_peer

        start = time.perf_counter()
        theirs = from_peer(text)
        seconds["peer read"] = time.perf_counter() - start
        start = time.perf_counter()
        result.peer_differences = differences(library, theirs)
        seconds["peer compare"] = time.perf_counter() - start
    return result
