from collections import Counter

import pytest

from cutab.liberty.compare import differences
from cutab.liberty.reader import read
from cutab.liberty.writer import write
from cutab.merge import merge_files
from cutab.subset import header_of, subset
from skeleton_rules import KEPT, input_pins, kept, meant, touches_kept

KIT_CELLS = 428


@pytest.fixture(scope="module")
def kit(kit_library):
    return kit_library


@pytest.fixture(scope="module")
def names(kit):
    found = [cell.name for cell in kit.groups("cell")]
    assert len(found) == KIT_CELLS
    return found


def write_cells(cells, folder):
    folder.mkdir()
    paths = []
    for name, library in cells.items():
        paths.append(folder / f"{name}.lib")
        write(library, paths[-1])
    return paths


def test_whole_kit_through_subset_and_merge_is_unchanged(kit, names, tmp_path):
    paths = write_cells(subset(kit, names), tmp_path / "cells")
    merge_files(paths, tmp_path / "merged.lib")
    back = read(tmp_path / "merged.lib")

    assert [cell.name for cell in back.groups("cell")] == names
    assert differences(kit, back) == []

    # the identifying attributes, counted, in case the comparison ever skips them
    lost, totals = [], Counter()
    for name in names:
        expected = kept(kit.group("cell", name), skeleton=False)
        if kept(back.group("cell", name), skeleton=False) != expected:
            lost.append(name)
        totals.update(entry[1] for entry in expected)
    assert lost == []
    assert all(totals[name] for name in KEPT), totals


def test_whole_kit_skeleton_differs_only_where_meant(kit, names, tmp_path):
    paths = write_cells(subset(kit, names, skeleton=True), tmp_path / "cells")
    header = header_of(kit, skeleton=True)

    unmeant, touched, lost, headers = {}, {}, {}, {}
    totals = Counter()
    for name, path in zip(names, paths):
        cell = kit.group("cell", name)
        library = read(path)
        back = library.group("cell", name)
        assert [one.name for one in library.groups("cell")] == [name]

        found = differences(cell, back)
        inputs = input_pins(cell)
        wrong = [difference for difference in found if not meant(difference, inputs)]
        if wrong or not found:
            unmeant[name] = wrong or ["no difference at all"]
        if any(touches_kept(difference) for difference in found):
            touched[name] = [difference for difference in found if touches_kept(difference)]

        expected, kept_back = kept(cell, skeleton=True), kept(back, skeleton=False)
        if expected != kept_back:
            lost[name] = sorted(set(expected) ^ set(kept_back))
        totals.update(entry[1] for entry in kept_back)

        header_diff = differences(header, header_of(library, skeleton=False))
        if header_diff:
            headers[name] = header_diff

    assert unmeant == {}
    assert touched == {}
    assert lost == {}
    assert headers == {}
    assert all(totals[name] for name in KEPT), totals
