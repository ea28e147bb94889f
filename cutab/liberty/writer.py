"""Liberty writer in the layout of the sky130 kit files."""

from __future__ import annotations

import gzip
import math
import os

import numpy as np

from cutab.liberty.reader import WORD
from cutab.liberty.tree import Attribute, Group, Value

INDENT = "    "


def number(x: float) -> str:
    """Ten significant digits, in plain decimal unless the value is very small or large."""
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"cannot write {x} as a Liberty number")
    if x == 0.0:
        return "0.000000000"
    exponent = int(f"{x:.9e}".split("e")[1])
    if -5 <= exponent < 10:
        return f"{x:.{9 - exponent}f}"
    return f"{x:.9e}"


def values_rows(array) -> list[str]:
    table = np.asarray(array, dtype=float)
    if table.ndim == 1:
        table = table[np.newaxis, :]
    if table.ndim != 2 or table.size == 0:
        raise ValueError(f"a values table must be a non-empty 1-D or 2-D array, got shape {table.shape}")
    return [", ".join(number(x) for x in row) for row in table]


def _text(value: Value) -> str:
    if value.quoted:
        if "\n" in value.text:
            raise ValueError(f"quoted value {value.text[:40]!r} contains a line break")
        return f'"{value.text}"'
    if not WORD.fullmatch(value.text):
        raise ValueError(f"value {value.text!r} must be quoted: it is not a single Liberty word")
    return value.text


def _attribute(attribute: Attribute, indent: str, lines: list[str]) -> None:
    name = attribute.name
    if not attribute.values:
        if attribute.complex:
            lines.append(f"{indent}{name}();")
            return
        raise ValueError(f"simple attribute '{name}' has no value")
    if not attribute.complex:
        if len(attribute.values) != 1:
            raise ValueError(f"simple attribute '{name}' has {len(attribute.values)} values")
        lines.append(f"{indent}{name} : {_text(attribute.values[0])};")
        return
    texts = [_text(value) for value in attribute.values]

    # One table row a line, as the kit lays out values
    if name == "values" and len(texts) > 1:
        lines.append(f"{indent}{name}({texts[0]}, \\")
        for text in texts[1:-1]:
            lines.append(f"{indent}{INDENT}{text}, \\")
        lines.append(f"{indent}{INDENT}{texts[-1]});")
        return
    lines.append(f"{indent}{name}({', '.join(texts)});")


def _group(group: Group, indent: str, lines: list[str]) -> None:
    args = ", ".join(_text(value) for value in group.args)
    lines.append(f"{indent}{group.kind} ({args}) {{")
    inner = indent + INDENT
    after_cell = False
    for item in group.items:
        if type(item) is Group:
            if item.kind == "cell":
                lines.append("")
            _group(item, inner, lines)
            after_cell = item.kind == "cell"
            continue
        after_cell = False

        # a quoted simple attribute, the commonest line, written inline
        values = item.values
        if not item.complex and len(values) == 1 and values[0].quoted and "\n" not in values[0].text:
            lines.append(f'{inner}{item.name} : "{values[0].text}";')
            continue
        _attribute(item, inner, lines)
    if after_cell:
        lines.append("")
    lines.append(f"{indent}}}")


def format_library(group: Group, banner: list[str] | None = None) -> str:
    lines: list[str] = []
    if banner:
        lines += ["/*"] + [f" * {line}".rstrip() for line in banner] + [" */"]
    _group(group, "", lines)
    return "\n".join(lines) + "\n"


def write(group: Group, path, banner: list[str] | None = None) -> None:
    write_text(format_library(group, banner), path)


def write_text(text: str, path) -> None:
    name = os.fspath(path)
    if name.endswith(".gz"):
        with gzip.open(name, "wt", encoding="utf-8") as stream:
            stream.write(text)
    else:
        with open(name, "w", encoding="utf-8") as stream:
            stream.write(text)
