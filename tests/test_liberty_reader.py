import gzip
import os
from pathlib import Path

import pytest

from cutab.liberty.reader import LibertyError, _Parser, parse, read
from cutab.liberty.tree import Group

CASES = Path(__file__).parent / "cases"


# garbled input: the file, where the reader stops and what it says
GARBLED = [
    ("liberty_unclosed_group.lib", "3:5", "'cell (small_inv)' is never closed"),
    ("liberty_stray_token.lib", "4:29", "expected ';' after the value of attribute 'area', found '1.25'"),
    ("liberty_unterminated_string.lib", "5:26", "quoted string is not closed before the end of the file"),
    ("liberty_unterminated_comment.lib", "3:5", "comment is not closed"),
    ("liberty_attribute_without_value.lib", "4:9", "attribute 'area' has no value"),
    ("liberty_not_liberty.lib", "1:1", "not a Liberty file"),
    ("liberty_empty.lib", "1:1", "the file is empty"),
    ("liberty_semicolon_before_brace.lib", "3:46", "expected ';' after the value of attribute 'area'"),
]


@pytest.mark.parametrize("name, position, phrase", GARBLED)
def test_garbled_file_fails_at_its_line(name, position, phrase):
    path = CASES / name
    assert path.is_file(), f"test input {path} is missing"
    with pytest.raises(LibertyError) as caught:
        read(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{position}: "), message
    assert phrase in message, message


def test_missing_file():
    path = CASES / "liberty_absent.lib"
    assert not path.exists()
    with pytest.raises(FileNotFoundError, match="liberty_absent.lib"):
        read(path)


def test_unexpected_character():
    with pytest.raises(LibertyError, match=r"^x.lib:2:13: unexpected character"):
        parse('library (x) {\n    area : 1\x01;\n}\n', "x.lib")


def test_text_after_library():
    with pytest.raises(LibertyError, match=r"^<string>:3:1: unexpected 'library'"):
        parse("library (a) {\n}\nlibrary (b) {\n}\n")


# well-formed input
def test_semicolon_may_be_missing_at_end_of_line():
    library = read(CASES / "liberty_missing_semicolons.lib")
    assert library.get("time_unit") == "1ns"
    assert library.get("nom_voltage") == "1.8000000000"
    assert library.attribute("technology").complex
    assert library.group("cell", "small_inv").get("area") == "3.7536000000"


def test_small_library_tree():
    library = read(CASES / "liberty_small.lib")
    assert library.kind == "library" and library.name == "cutab_small"
    unit = library.attribute("capacitive_load_unit")
    assert unit.complex and [(value.text, value.quoted) for value in unit.values] == [
        ("1.0000000000", False), ("pf", True)]
    assert library.attribute("default_wire_load_mode").value.quoted is False
    pin = library.group("cell", "small_nand2").group("pin", "Y")
    power = pin.group("internal_power").group("rise_power")
    rows = power.attribute("values").values
    assert [row.numbers() for row in rows] == [[0.012, 0.013, 0.015], [0.022, 0.023, 0.025]]
    assert [timing.get("related_pin") for timing in pin.groups("timing")] == ["A", "B"]


def test_string_continuation_is_removed():
    library = read(CASES / "liberty_small.lib")
    index = library.group("cell").group("pin", "Y").group("internal_power").group("rise_power")
    text = index.attribute("index_2").text
    assert "\\" not in text and "\n" not in text
    assert index.attribute("index_2").value.numbers() == [0.0005, 0.01, 0.05]


def test_line_numbers():
    library = read(CASES / "liberty_small.lib")
    assert library.line == 3
    cell = library.group("cell")
    assert cell.line == 32
    assert cell.attribute("area").line == 41
    rise = cell.group("pin", "Y").group("internal_power").group("rise_power")
    assert rise.attribute("values").line == 68
    assert cell.group("pin", "Y").group("internal_power").group("fall_power").line == 71


def test_gzipped_file(tmp_path):
    text = (CASES / "liberty_small.lib").read_text()
    packed = tmp_path / "small.lib.gz"
    packed.write_bytes(gzip.compress(text.encode()))
    assert read(packed) == parse(text)


# The inline path and the statement reader must build the same tree, line numbers included
class StatementOnly(_Parser):
    def body(self, top, start):
        stack, items = [(top, start)], top.items
        while items is not None:
            items = self.statement(stack, items)


def statements_only(text: str) -> Group:
    return StatementOnly(text, "<string>").library()


@pytest.mark.parametrize("name", ["liberty_small.lib", "liberty_small_shuffled.lib",
                                  "liberty_missing_semicolons.lib", "liberty_unusual_layout.lib"])
def test_inline_path_builds_the_statement_tree(name):
    text = (CASES / name).read_text()
    assert parse(text) == statements_only(text)


def kit_files() -> list[Path]:
    root = Path(os.environ["PDK_ROOT"])
    return sorted((root / "sky130A/libs.ref/sky130_fd_sc_hd/lib").glob("*.lib")) + \
        sorted((root / "sky130_fd_sc_hdll/nldm").glob("*.lib.gz"))


def test_kit_files_are_all_there():
    names = [path.name for path in kit_files()]
    assert len(names) == 21, names
    assert sum(name.endswith("_ccsnoise.lib") for name in names) == 2


@pytest.mark.parametrize("path", kit_files(), ids=lambda path: path.name)
def test_inline_path_builds_the_statement_tree_of_every_kit_file(path):
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as stream:
        text = stream.read()
    assert parse(text) == statements_only(text)


def test_unusual_layout_is_read_as_written():
    library = read(CASES / "liberty_unusual_layout.lib")
    assert library.get("nom_voltage") == "1.8"
    assert [value.text for value in library.attribute("voltage_map").values] == ["VPWR", "1.8"]
    template = library.group("lu_table_template", "del_1_2")
    assert template.line == 7 and template.get("index_2") == "1, 2"
    cell = library.group("cell", "a")
    assert cell.get("area") == "1.0" and [pin.name for pin in cell.groups("pin")] == ["A", "Y"]
    pin = cell.group("pin", "Y")
    assert pin.get("function") == "!A" and pin.attribute("function").line == 19
    timing = pin.group("timing")
    assert timing.get("related_pin") == "A"
    values = timing.group("cell_rise").attribute("values")
    assert [value.text for value in values.values] == ["0.1, 0.2", "0.3, 0.4"] and values.line == 23
