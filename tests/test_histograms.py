import numpy as np
import pytest
from matplotlib import image

from cutab.verify import BINS, VerifyError, draw_histograms

BAR = np.array([31, 119, 180]) / 255    # tab:blue
# one or two values in every bin, the open last one included
VALUES = [0.0, 0.1, 0.15, 0.25, 0.3, 0.35, 0.45, 0.5, 0.55, 0.65, 0.7, 0.75, 0.85, 0.9, 0.95, 1.0, 2.5]


def bar_runs(row) -> int:
    """Runs of the bar colour along one row of pixels."""
    inside = np.all(np.abs(row[:, :3] - BAR) < 0.05, axis=1)
    return int(np.count_nonzero(inside[1:] & ~inside[:-1]) + inside[0])


def test_one_bar_a_bin(tmp_path):
    line = draw_histograms([("inv_1.Y.rise", VALUES)], tmp_path)
    assert line == f"PNG histograms: 1 drawn in {tmp_path}"

    picture = image.imread(tmp_path / "kit.inv_1.Y.rise.png")
    assert picture.shape[:2] == (400, 600)

    # a row just above the x axis, where every bar is present
    rows = np.flatnonzero(np.all(np.abs(picture[:, :, :3] - BAR) < 0.05, axis=2).any(axis=1))
    assert bar_runs(picture[rows[-1] - 2]) == len(BINS)


def test_non_finite_value_fails(tmp_path):
    for bad in (float("nan"), float("inf")):
        with pytest.raises(VerifyError, match="finite"):
            draw_histograms([("inv_1.Y.fall", [0.2, bad])], tmp_path)
    assert not list(tmp_path.glob("*.png"))


def test_negative_value_fails(tmp_path):
    with pytest.raises(VerifyError):
        draw_histograms([("inv_1.Y.fall", [-0.1])], tmp_path)


def test_nothing_to_draw(tmp_path):
    assert draw_histograms([], tmp_path) == f"PNG histograms: 0 drawn in {tmp_path}"
    assert not list(tmp_path.glob("*.png"))
