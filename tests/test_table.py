import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from cutab.liberty.table import Table, TableError, union_grid, within_ppm
from cutab.liberty.tree import Attribute, Group, Value

# Every cell of this grid has four different corners and no plane fits it, so a
# wrong interval or a clamp at the edge gives a different number.
SLEW = [1.0, 2.0, 4.0]
LOAD = [10.0, 20.0, 50.0]
GRID = [
    [1.0, 3.0, 4.0],
    [2.0, 7.0, 11.0],
    [5.0, 6.0, 20.0],
]


def table_group(index_1="1, 2, 4", index_2="10, 20, 50", rows=("1, 3, 4", "2, 7, 11", "5, 6, 20")):
    items = [Attribute("index_1", [Value(index_1, True)], complex=True, line=11)]
    if index_2 is not None:
        items.append(Attribute("index_2", [Value(index_2, True)], complex=True, line=12))
    if rows is not None:
        items.append(Attribute("values", [Value(row, True) for row in rows], complex=True, line=13))
    return Group("cell_rise", [Value("del_1_3_3")], items, line=10)


@pytest.fixture
def table():
    return Table(np.array(SLEW), np.array(LOAD), np.array(GRID))


# hand calculations
@pytest.mark.parametrize(
    "x, y, expected",
    [
        (1.5, 15.0, (1 + 2 + 3 + 7) / 4),
        (3.0, 30.0, 57 / 6),
        (1.25, 44.0, 5.4),
        (0.5, 5.0, 0.25),
        (5.0, 60.0, 185 / 6),
        (0.0, 60.0, -11 / 3),
        (6.0, 0.0, 11.0),
        (3.0, 5.0, 2.0),
    ],
    ids=[
        "first-interval",
        "last-interval-both",
        "first-x-last-y",
        "below-both",
        "above-both",
        "below-x-above-y",
        "above-x-below-y",
        "last-x-below-y",
    ],
)
def test_bilinear_by_hand(table, x, y, expected):
    assert table.interpolate(x, y) == pytest.approx(expected, rel=1e-12)


def test_grid_points_are_exact(table):
    for row, x in enumerate(SLEW):
        for column, y in enumerate(LOAD):
            assert table.interpolate(x, y) == GRID[row][column]


def test_matches_scipy_inside_and_outside(table):
    reference = RegularGridInterpolator((SLEW, LOAD), GRID, method="linear", bounds_error=False, fill_value=None)
    for x in np.linspace(0.0, 6.0, 25):
        for y in np.linspace(0.0, 70.0, 29):
            assert table.interpolate(x, y) == pytest.approx(float(reference([[x, y]])[0]), rel=1e-12, abs=1e-12)


def test_one_dimensional():
    line = Table(np.array(SLEW), None, np.array([1.0, 3.0, 4.0]))
    assert line.interpolate(1.5) == pytest.approx(2.0)
    assert line.interpolate(3.0) == pytest.approx(3.5)
    assert line.interpolate(0.0) == pytest.approx(-1.0)
    assert line.interpolate(5.0) == pytest.approx(4.5)
    assert [line.interpolate(x) for x in SLEW] == [1.0, 3.0, 4.0]


def test_single_point_axis_is_constant_along_it():
    column = Table(np.array([0.5]), np.array(LOAD), np.array([[1.0, 3.0, 4.0]]))
    assert column.interpolate(9.0, 30.0) == pytest.approx(3 + 1 / 3)
    assert column.interpolate(-9.0, 60.0) == pytest.approx(4 + 1 / 3)


def test_coordinates_must_match_dimensions(table):
    with pytest.raises(TableError):
        table.interpolate(1.0)
    with pytest.raises(TableError):
        Table(np.array(SLEW), None, np.array([1.0, 3.0, 4.0])).interpolate(1.0, 10.0)
    with pytest.raises(TableError):
        table.interpolate(float("nan"), 10.0)


# reading groups
def test_from_group_reads_rows(table):
    read = Table.from_group(table_group())
    np.testing.assert_array_equal(read.index_1, SLEW)
    np.testing.assert_array_equal(read.index_2, LOAD)
    np.testing.assert_array_equal(read.values, GRID)
    assert read.interpolate(3.0, 30.0) == pytest.approx(57 / 6)


def test_from_group_line_continuation():
    read = Table.from_group(table_group(rows=("1, 3, \\\n 4", "2, 7, 11", "5, 6, 20")))
    np.testing.assert_array_equal(read.values, GRID)


def test_from_group_one_dimensional():
    read = Table.from_group(table_group(index_2=None, rows=("1, 3, 4",)))
    assert read.dimensions == 1
    assert read.interpolate(3.0) == pytest.approx(3.5)


def test_from_group_takes_missing_indices_from_template():
    group = Group("cell_rise", [Value("del_1_3_3")], [Attribute("values", [Value(row, True) for row in ("1, 3, 4", "2, 7, 11", "5, 6, 20")], line=4)], line=3)
    template = table_group(rows=None)
    assert Table.from_group(group, template).interpolate(1.5, 15.0) == pytest.approx(3.25)
    with pytest.raises(TableError, match="index_1 is missing"):
        Table.from_group(group)


@pytest.mark.parametrize(
    "group, message",
    [
        (table_group(rows=("1, 3, 4", "2, 7", "5, 6, 20")), "row 2 of values has 2 entries"),
        (table_group(rows=("1, 3, 4", "2, 7, 11, 12", "5, 6, 20")), "row 2 of values has 4 entries"),
        (table_group(rows=("1, 3, 4", "2, 7, 11")), "values have 2 rows"),
        (table_group(rows=("1, 3, 4", "2, x, 11", "5, 6, 20")), "'x', which is not a number"),
        (table_group(rows=("1, 3, 4", "2, , 11", "5, 6, 20")), "'', which is not a number"),
        (table_group(rows=("1, 3, 4", "2, 7, 11,", "5, 6, 20")), "not a number"),
        (table_group(rows=("1, 3, 4", "2, nan, 11", "5, 6, 20")), "not finite"),
        (table_group(index_1="1, 2; 4"), "not a number"),
        (table_group(index_1="1, 4, 2"), "strictly increasing"),
        (table_group(index_2="10, 10, 50"), "strictly increasing"),
        (table_group(rows=None), "values are missing"),
        (table_group(index_2=None, rows=("1, 3, 4", "2, 7, 11")), "one row"),
        (table_group(index_2=None, rows=("1, 3",)), "shape"),
    ],
    ids=[
        "short-row",
        "long-row",
        "missing-row",
        "word",
        "empty-entry",
        "trailing-comma",
        "nan",
        "semicolon-in-index",
        "unsorted-index_1",
        "repeated-index_2",
        "no-values",
        "one-dimensional-two-rows",
        "one-dimensional-short",
    ],
)
def test_garbled_group_fails_with_line(group, message):
    with pytest.raises(TableError, match=message) as caught:
        Table.from_group(group)
    assert "line 10" in str(caught.value)


def test_three_dimensional_group_fails():
    group = table_group()
    group.items.append(Attribute("index_3", [Value("1, 2", True)], complex=True, line=14))
    with pytest.raises(TableError, match="line 10"):
        Table.from_group(group)


def test_constructor_shape_mismatch_fails():
    with pytest.raises(TableError, match="shape"):
        Table(np.array(SLEW), np.array(LOAD), np.array(GRID).T[:2])
    with pytest.raises(TableError):
        Table(np.array([]), None, np.array([]))


# grid merging
def test_within_ppm():
    assert within_ppm(0.1224740, 0.1224745)
    assert within_ppm(0.1224745, 0.1224740)
    assert not within_ppm(0.1224740, 0.1225)
    assert not within_ppm(0.1225, 0.1224740)
    assert within_ppm(0.0, 0.0)
    assert not within_ppm(0.0, 1e-30)


def test_union_grid_merges_within_ten_ppm():
    union, maps = union_grid([np.array([0.01, 0.1224740, 0.5]), np.array([0.1224745, 0.1225, 0.6])])
    np.testing.assert_array_equal(union, [0.01, 0.1224740, 0.1225, 0.5, 0.6])
    assert maps == [[0, 1, 3], [1, 2, 4]]


def test_union_grid_keeps_first_of_cluster():
    union, maps = union_grid([np.array([0.1224740]), np.array([0.1224745])])
    np.testing.assert_array_equal(union, [0.1224740])
    assert maps == [[0], [0]]

    union, maps = union_grid([np.array([0.1224745]), np.array([0.1224740])])
    np.testing.assert_array_equal(union, [0.1224745])
    assert maps == [[0], [0]]


def test_union_grid_sorts_and_maps_back():
    grids = [np.array([0.3, 0.9]), np.array([0.1, 0.3000001, 0.5]), np.array([0.9000002])]
    union, maps = union_grid(grids)
    np.testing.assert_array_equal(union, [0.1, 0.3, 0.5, 0.9])
    assert maps == [[1, 3], [0, 1, 2], [3]]
    for grid, indices in zip(grids, maps):
        assert all(within_ppm(value, union[index]) for value, index in zip(grid, indices))


@pytest.mark.parametrize(
    "grids",
    [[], [np.array([])], [np.array([0.1, float("nan")])], [np.array([0.1224740, 0.1224745])]],
    ids=["no-grids", "empty-grid", "nan", "cluster-inside-one-grid"],
)
def test_union_grid_garbled_fails(grids):
    with pytest.raises(TableError):
        union_grid(grids)
