"""Compare the tables of two written libraries entry by entry at the index points they share, for
the method document: how far a change of the measurement moved each figure.

    python bench/compare_builds.py OLD.lib NEW.lib

Prints, per cell and table kind, the entries compared, the farthest apart and where. Delay and
transition are compared as a share of the old value where the old value is at least 10 ps, else in
ps; energy in fJ."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from cutab.liberty import reader
from cutab.liberty.header import read_header
from cutab.liberty.table import Table

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
# below this old value a delay or transition is compared in ps, not as a share
SMALL_TIME = 10e-12


class CompareError(Exception):
    pass


def tables(path: Path) -> dict[tuple, Table]:
    """Every timing and power table of the library by (cell, pin, related pin, condition, table): indices in
    the library's units, values in SI units."""
    library = reader.read(path)
    templates = {group.name: group for kind in ("lu_table_template", "power_lut_template")
                 for group in library.groups(kind)}
    header = read_header(library)
    time_unit, energy_unit = header.time_unit, header.energy_unit
    found = {}
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for kind, names, unit in (("timing", TIMING_TABLES, time_unit), ("internal_power", POWER_TABLES, energy_unit)):
                seen: dict[tuple, int] = {}
                for group in pin.groups(kind):
                    # groups of one related pin and condition (fa_1's SUM has one per sense) in their order
                    related = group.get("related_pin", "").strip('"')
                    condition = (group.get("when") or group.get("timing_sense") or "-").strip('"')
                    order = seen.get((related, condition), 0)
                    seen[(related, condition)] = order + 1
                    for table in group.groups():
                        if table.kind not in names:
                            continue
                        key = (cell.name, pin.name, related, condition + (f" #{order + 1}" if order else ""),
                               table.kind)
                        if key in found:
                            raise CompareError(f"{path}: two tables for {key}")
                        parsed = Table.from_group(table, templates.get(table.name))
                        found[key] = Table(parsed.index_1, parsed.index_2, parsed.values * unit)
    if not found:
        raise CompareError(f"{path}: no timing or power tables")
    return found


def common(old: np.ndarray, new: np.ndarray) -> list[tuple[int, int]]:
    """Pairs of positions whose index values agree within a part in a million."""
    pairs = []
    for i, value in enumerate(old):
        match = np.nonzero(np.abs(new - value) <= 1e-6 * abs(value))[0]
        if match.size:
            pairs.append((i, int(match[0])))
    return pairs


def compare(old_path: Path, new_path: Path) -> list[str]:
    old, new = tables(old_path), tables(new_path)
    missing = sorted(set(old) ^ set(new))
    lines = ["cell | table kind | entries | farthest apart | at (ns, pF, related pin, when, table)"]
    worst: dict[tuple, tuple] = {}
    counts: dict[tuple, int] = {}
    for key in sorted(set(old) & set(new)):
        a, b = old[key], new[key]
        if a.index_2 is None or b.index_2 is None:
            raise CompareError(f"{key}: a table of one index")
        family = "energy" if key[4] in POWER_TABLES else ("delay" if key[4].startswith("cell") else "transition")
        group = (key[0], family)
        for i, k in common(a.index_1, b.index_1):
            for j, m in common(a.index_2, b.index_2):
                first, second = a.values[i, j], b.values[k, m]
                if family == "energy":
                    apart, shown = abs(second - first), f"{abs(second - first) * 1e15:.4f} fJ"
                    score = apart / 1e-15
                elif abs(first) >= SMALL_TIME:
                    apart = abs(second - first) / abs(first)
                    shown, score = f"{apart:.3%}", apart / 0.002
                else:
                    apart = abs(second - first)
                    shown, score = f"{apart * 1e12:.3f} ps", apart / 2e-12
                counts[group] = counts.get(group, 0) + 1
                where = f"{a.index_1[i]:.4g}, {a.index_2[j]:.4g}, {key[2]}, {key[3]}, {key[1]} {key[4]}"
                if group not in worst or score > worst[group][0]:
                    worst[group] = (score, shown, where)
    for group in sorted(worst):
        lines.append(f"{group[0]} | {group[1]} | {counts[group]} | {worst[group][1]} | {worst[group][2]}")
    if missing:
        lines.append(f"tables in one library only: {len(missing)}: " + ", ".join(map(str, missing[:6])))
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("old", type=Path)
    parser.add_argument("new", type=Path)
    arguments = parser.parse_args(argv)
    try:
        print("\n".join(compare(arguments.old, arguments.new)))
    except (CompareError, OSError, ValueError) as error:
        print(f"compare_builds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
