import gzip
from pathlib import Path

import pytest

from cutab.liberty.reader import LibertyError, parse, read

CASES = Path(__file__).parent / "cases"


# garbled input
@pytest.mark.parametrize(
    "name, position, phrase",
    [
        ("liberty_unclosed_group.lib", "3:5", "'cell (small_inv)' is never closed"),
        ("liberty_stray_token.lib", "4:29", "found '1.25'"),
        ("liberty_unterminated_string.lib", "5:26", "quoted string is not closed before the end of the file"),
        ("liberty_unterminated_comment.lib", "3:5", "comment is not closed"),
        ("liberty_attribute_without_value.lib", "4:9", "attribute 'area' has no value"),
        ("liberty_not_liberty.lib", "1:1", "not a Liberty file"),
        ("liberty_empty.lib", "1:1", "the file is empty"),
        ("liberty_semicolon_before_brace.lib", "3:46", "expected ';' after the value of attribute 'area'"),
    ],
)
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
