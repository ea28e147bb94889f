"""The pending list, and the tables that the build left out."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

MISSES_HEADER = [
    "# Written by cutab timing and cutab power: tables left out of the written library because their",
    "# check between grid points, the second simulation of their step, a held-out point or the kit",
    "# comparison misses its bound, with the figures.",
]
ROW = re.compile(r"(\S+)\s+(\S.*)")
TEST_MISS = "miss:test:"


class PendingError(ValueError):
    pass


@dataclass
class Row:
    key: str
    reason: str
    line: int


def read_rows(path: Path) -> list[Row]:
    """Rows of a pending list or a misses file: a key, white space and a reason."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PendingError(f"{path}: no such file") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = ROW.fullmatch(stripped)
        if match is None:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {stripped!r}")
        rows.append(Row(match.group(1), match.group(2).strip(), number))
    return rows


def update_misses(path: Path, cell: str, family: str, rows: list[tuple[str, str]]) -> None:
    """Replace the rows of one cell and family (timing or power) in the misses file."""
    path = Path(path)
    prefix = f"miss:{family}:{cell}/"
    for name, _ in rows:
        if not name.startswith(prefix):
            raise PendingError(f"{name} is not a {family} miss of {cell}")
    kept = [row for row in read_rows(path) if not row.key.startswith(prefix)] if path.exists() else []
    found = sorted([(row.key, row.reason) for row in kept] + list(rows))
    path.parent.mkdir(parents=True, exist_ok=True)
    width = max([len(name) for name, _ in found], default=0) + 4
    lines = MISSES_HEADER + [f"{name:<{width}}{reason}" for name, reason in found]
    temporary = path.with_suffix(".new")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def compare(misses: list[Row], pending: list[Row]) -> list[str]:
    """Every miss needs its own row in the pending list, and every miss row there a table that misses."""
    problems = []
    listed = {row.key: row for row in pending}
    missed = {row.key for row in misses}
    for row in misses:
        if row.key not in listed:
            problems.append(f"{row.key} misses ({row.reason}) and has no row in the pending list")
        elif row.reason not in listed[row.key].reason:
            problems.append(f"pending row {row.key} (line {listed[row.key].line}) does not give the error that this "
                            f"build measured: {row.reason}")
    for row in pending:
        # a listed test case is held by its expected failure, not by a table of the build
        if row.key.startswith("miss:") and not row.key.startswith(TEST_MISS) and row.key not in missed:
            problems.append(f"pending row {row.key} (line {row.line}) names no table that misses in this build; "
                            "drop the row if its table now passes")
    return problems
