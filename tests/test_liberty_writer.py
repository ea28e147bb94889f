import functools
import os
from pathlib import Path

import numpy as np
import pytest

from cutab.liberty.compare import differences
from cutab.liberty.peer import PeerError, from_peer
from cutab.liberty.reader import parse, read
from cutab.liberty.tree import Attribute, Group, Value
from cutab.liberty.writer import format_library, number, values_rows, write

CASES = Path(__file__).parent / "cases"
KIT_CELLS = ("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_2")


@functools.lru_cache(maxsize=1)
def kit_library() -> Group:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the sky130A kit Liberty cannot be read"
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert path.is_file(), f"kit Liberty file {path} is missing"
    return read(path)


def kit_two_cells() -> Group:
    library = kit_library()
    items = [item for item in library.items
             if not (isinstance(item, Group) and item.kind == "cell" and item.name not in KIT_CELLS)]
    kept = Group(library.kind, library.args, items, library.line)
    assert sorted(cell.name for cell in kept.groups("cell")) == sorted(KIT_CELLS)
    return kept


# numbers
def test_number_has_ten_significant_digits():
    assert number(0.0455936) == "0.04559360000"
    assert number(-0.0025894) == "-0.002589400000"
    assert number(1.8) == "1.800000000"
    assert number(25) == "25.00000000"
    assert number(101865.71) == "101865.7100"
    assert number(0.0) == "0.000000000"


def test_number_uses_exponent_far_from_one():
    assert number(1.5e-7) == "1.500000000e-07"
    assert number(2.5e12) == "2.500000000e+12"


def test_number_round_trips_ten_digit_inputs():
    generator = np.random.default_rng(7)
    mantissas = generator.integers(1_000_000_000, 10_000_000_000, size=3000)
    exponents = generator.integers(-14, 14, size=3000)
    signs = generator.choice([-1, 1], size=3000)
    for mantissa, exponent, sign in zip(mantissas, exponents, signs):
        text = f"{sign * mantissa}e{exponent}"
        assert float(number(float(text))) == float(text), text


def test_number_refuses_nan():
    with pytest.raises(ValueError):
        number(float("nan"))


def test_values_rows():
    assert values_rows(np.array([0.5, 1.25])) == ["0.5000000000, 1.250000000"]
    assert values_rows([[1.0, 2.0], [3.0, 4.0]]) == [
        "1.000000000, 2.000000000", "3.000000000, 4.000000000"]
    with pytest.raises(ValueError):
        values_rows(np.zeros((2, 2, 2)))


# layout
def test_values_layout_follows_kit():
    table = Group("cell_rise", [Value("del_1_7_7", True)], [
        Attribute("index_1", [Value("0.01, 0.02", True)], complex=True),
        Attribute("values", [Value(row, True) for row in values_rows([[1, 2], [3, 4], [5, 6]])], complex=True),
    ])
    text = format_library(Group("library", [Value("x", True)], [table]))
    assert text.splitlines() == [
        'library ("x") {',
        '    cell_rise ("del_1_7_7") {',
        '        index_1("0.01, 0.02");',
        '        values("1.000000000, 2.000000000", \\',
        '            "3.000000000, 4.000000000", \\',
        '            "5.000000000, 6.000000000");',
        '    }',
        '}',
    ]


def test_untouched_values_keep_source_text():
    lines = [line.strip() for line in format_library(read(CASES / "liberty_small.lib")).splitlines()]
    for line in (
        'capacitive_load_unit(1.0000000000, "pf");',
        "default_wire_load_mode : top;",
        "capacitance : 1.42e-05;",
        "fanout_length(1, 23.2746);",
        "define(def_sim_opt, library, string);",
    ):
        assert line in lines


def test_cells_are_set_apart_by_blank_lines():
    text = format_library(read(CASES / "liberty_small.lib"))
    assert '    }\n\n    cell ("small_nand2") {\n' in text
    assert text.endswith("    }\n\n}\n")


def test_unquoted_value_with_blank_is_refused():
    library = Group("library", [Value("x")], [Attribute("function", [Value("A & B")])])
    with pytest.raises(ValueError, match="must be quoted"):
        format_library(library)


# round trips
def test_small_library_round_trip(tmp_path):
    library = read(CASES / "liberty_small.lib")
    write(library, tmp_path / "small.lib")
    assert differences(library, read(tmp_path / "small.lib")) == []


def test_small_library_read_by_peer():
    library = read(CASES / "liberty_small.lib")
    assert differences(library, from_peer(format_library(library))) == []


def test_gzipped_write(tmp_path):
    library = read(CASES / "liberty_small.lib")
    write(library, tmp_path / "small.lib.gz")
    assert differences(library, read(tmp_path / "small.lib.gz")) == []


def test_kit_cells_round_trip():
    library = kit_two_cells()
    assert differences(library, parse(format_library(library))) == []


def test_kit_cells_read_by_peer():
    library = kit_two_cells()
    assert differences(library, from_peer(format_library(library))) == []


def test_peer_failure_is_an_error():
    with pytest.raises(PeerError, match="liberty-parser"):
        from_peer('library ("x") {\n    area : 1;\n')
    with pytest.raises(PeerError, match="empty"):
        from_peer('library ("x") {\n}\n')
