from pathlib import Path

from cutab.liberty import compare
from cutab.liberty.compare import differences
from cutab.liberty.reader import parse, read
from cutab.liberty.tree import Attribute, Group, Value

CASES = Path(__file__).parent / "cases"
PIN_Y = "cell(small_nand2)/pin(Y)"


def small() -> Group:
    return read(CASES / "liberty_small.lib")


def pin_y(library: Group) -> Group:
    return library.group("cell", "small_nand2").group("pin", "Y")


def timing(library: Group, related_pin: str) -> Group:
    return next(group for group in pin_y(library).groups("timing") if group.get("related_pin") == related_pin)


def test_same_library_has_no_differences():
    assert differences(small(), small()) == []


def test_changed_number_reported_with_path():
    changed = small()
    values = timing(changed, "B").group("cell_rise").attribute("values")
    values.values[1].text = values.values[1].text.replace("0.1548116000", "0.1548117000")
    assert differences(small(), changed) == [
        f"{PIN_Y}/timing(B,combinational)/cell_rise/values[1][2]: 0.1548116000 != 0.1548117000"]


def test_order_comments_and_whitespace_ignored():
    assert differences(small(), read(CASES / "liberty_small_shuffled.lib")) == []


def test_timing_groups_matched_by_related_pin_in_either_order():
    swapped = small()
    pin = pin_y(swapped)
    first, second = (index for index, item in enumerate(pin.items) if isinstance(item, Group) and item.kind == "timing")
    pin.items[first], pin.items[second] = pin.items[second], pin.items[first]
    assert [group.get("related_pin") for group in pin.groups("timing")] == ["B", "A"]
    assert differences(small(), swapped) == []


def test_missing_group_reported_on_its_side():
    removed = small()
    pin = pin_y(removed)
    pin.remove(lambda item: isinstance(item, Group) and item.kind == "timing" and item.get("related_pin") == "B")
    assert differences(small(), removed) == [f"{PIN_Y}/timing(B,combinational): missing on the right"]
    assert differences(removed, small()) == [f"{PIN_Y}/timing(B,combinational): missing on the left"]


def test_missing_attribute_reported():
    removed = small()
    removed.group("cell", "small_nand2").remove(lambda item: isinstance(item, Attribute) and item.name == "area")
    assert differences(small(), removed) == ["cell(small_nand2)/area: missing on the right"]


def test_numbers_compare_by_value():
    left = parse('library (x) {\n    nom_voltage : 1.8;\n    index_1("1, 2.50");\n}\n')
    right = parse('library (x) {\n    nom_voltage : 1.8000000000;\n    index_1("1.0, 2.5");\n}\n')
    assert differences(left, right) == []


def test_repeated_complex_attributes_matched_by_first_argument():
    changed = small()
    for attribute in changed.attributes("voltage_map"):
        if attribute.values[0].text == "VPWR":
            attribute.values[1] = Value("1.6000000000")
    assert differences(small(), changed) == ["voltage_map(VPWR)[1]: 1.8000000000 != 1.6000000000"]


def test_duplicate_key_reported():
    doubled = small()
    cell = doubled.group("cell", "small_nand2")
    cell.items.append(next(cell.groups("leakage_power")))
    assert differences(small(), doubled) == [
        "cell(small_nand2)/leakage_power(A&B): duplicate key, 1 on the left and 2 on the right"]


def test_equal_duplicates_paired_in_order():
    left, right = small(), small()
    for library in (left, right):
        cell = library.group("cell", "small_nand2")
        cell.items.append(Group("leakage_power", [], [Attribute("value", [Value("0.5")]),
                                                     Attribute("when", [Value("A&B", True)])]))
    next(right.group("cell").groups("leakage_power")).set("value", "0.0012000000")
    assert differences(left, right) == ["cell(small_nand2)/leakage_power(A&B)#1/value: 0.0011000000 != 0.0012000000"]


# the side-by-side walk against the keyed comparison
def keyed(left: Group, right: Group) -> list[str]:
    found: list[str] = []
    compare._compare_members("", left, right, found)
    return found


def test_walk_finds_a_kit_library_equal_to_its_reading_again(kit_library):
    from cutab.liberty.writer import format_library

    again = parse(format_library(kit_library))
    assert compare._identical(kit_library, again)
    cell = kit_library.group("cell", "sky130_fd_sc_hd__a21oi_2")
    assert keyed(cell, again.group("cell", "sky130_fd_sc_hd__a21oi_2")) == []


def test_walk_gives_way_to_keys_where_order_differs():
    shuffled = read(CASES / "liberty_small_shuffled.lib")
    assert not compare._identical(small(), shuffled)
    assert differences(small(), shuffled) == []


def test_walk_never_hides_a_difference_of_keys():
    # "1ns" and "1.0ns" are equal values, but as a when they name two different groups
    def library(when: str) -> Group:
        return parse(f'library (x) {{\n    cell (a) {{\n        leakage_power () {{\n'
                     f'            when : "{when}";\n            value : 1;\n        }}\n    }}\n}}\n')

    left, right = library("1ns"), library("1.0ns")
    assert not compare._identical(left, right)
    assert differences(left, right) == ["cell(a)/leakage_power(1ns): missing on the right",
                                        "cell(a)/leakage_power(1.0ns): missing on the left"]


def test_walk_and_keys_agree_on_every_planted_change():
    changes = []
    number = small()
    values = timing(number, "A").group("cell_rise").attribute("values")
    values.values[0].text = values.values[0].text.replace("0.0202742000", "0.0202743000")
    changes.append(number)
    quoted = small()
    quoted.group("cell", "small_nand2").group("pin", "A").set("direction", "input", quoted=False)
    changes.append(quoted)
    written = small()
    written.set("nom_voltage", "1.80")
    changes.append(written)
    for changed in changes:
        assert compare._identical(small(), changed) == (keyed(small(), changed) == [])
    assert [bool(keyed(small(), changed)) for changed in changes] == [True, False, False]
