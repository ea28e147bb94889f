import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from cutab.spice.raw import RawError, read_raw

CASES = Path(__file__).parent / "cases"

RC_CIRCUIT = """\
VPWR a 0 pulse(0 1.8 1n 0.2n 0.2n 5n 20n)
R1 a b 1k
C1 b 0 1p
"""


def run_ngspice(folder: Path, deck: str) -> None:
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def rc_deck(control: str) -> str:
    return f"* raw reader testbench\n{RC_CIRCUIT}.control\n{control}.endc\n.end\n"


def assert_same_data(left, right):
    assert list(left.data) == list(right.data)
    for name in left.data:
        expected = right.data[name]
        assert left.data[name].shape == expected.shape, name
        numpy.testing.assert_allclose(left.data[name], expected, rtol=1e-12, atol=0, err_msg=name)


# binary against ASCII

def test_binary_matches_ascii_of_same_run(tmp_path):
    run_ngspice(tmp_path, rc_deck(
        "tran 0.05n 30n\n"
        "set filetype=binary\nwrite tran.bin.raw\n"
        "set filetype=ascii\nwrite tran.ascii.raw\n"
    ))
    [binary] = read_raw(tmp_path / "tran.bin.raw")
    [ascii] = read_raw(tmp_path / "tran.ascii.raw")

    assert binary.plotname == "Transient Analysis"
    assert binary.flags == "real"
    assert binary.title == "* raw reader testbench"
    assert binary.variables == [("time", "time"), ("v(a)", "voltage"), ("v(b)", "voltage"), ("i(vpwr)", "current")]
    assert binary.points == ascii.points > 100
    assert all(len(vector) == binary.points for vector in binary.data.values())
    assert_same_data(binary, ascii)

    # RC charge seen by the reader
    assert numpy.all(numpy.diff(binary.data["time"]) > 0)
    assert binary.data["v(a)"].max() == pytest.approx(1.8)
    assert 0.9 < binary.data["v(b)"].max() < 1.8


def test_ascii_file_from_cases():
    [plot] = read_raw(CASES / "raw_two_points.raw")
    assert plot.points == 2
    assert plot.variables == [("time", "time"), ("v(out)", "voltage")]
    assert plot.data["time"].tolist() == [0.0, 1e-9]
    assert plot.data["v(out)"].tolist() == [1.8, 0.9]


# several plots in one file

def test_two_plots_in_one_write(tmp_path):
    run_ngspice(tmp_path, rc_deck(
        "tran 0.1n 30n\ndc VPWR 0 1.8 0.3\n"
        "set filetype=binary\nwrite both.raw tran1.all dc1.all\n"
        "set filetype=ascii\nwrite both.ascii.raw tran1.all dc1.all\n"
    ))
    plots = read_raw(tmp_path / "both.raw")
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "DC transfer characteristic"]
    transient, sweep = plots
    assert sweep.points == 7
    numpy.testing.assert_allclose(sweep.data["v(v-sweep)"], numpy.linspace(0, 1.8, 7), rtol=1e-12, atol=1e-15)
    numpy.testing.assert_allclose(sweep.data["v(b)"], sweep.data["v(a)"], rtol=1e-9)
    assert "time" in transient.data

    for binary, ascii in zip(plots, read_raw(tmp_path / "both.ascii.raw"), strict=True):
        assert_same_data(binary, ascii)


def test_appendwrite_loop(tmp_path):
    run_ngspice(tmp_path, rc_deck(
        "set filetype=binary\nset appendwrite\n"
        "foreach value 1k 2k 4k\n  alter R1 $value\n  tran 0.1n 10n\n  write loop.raw v(b)\nend\n"
    ))
    plots = read_raw(tmp_path / "loop.raw")
    assert len(plots) == 3
    peaks = [plot.data["v(b)"].max() for plot in plots]

    # a larger resistor charges the capacitor less during the pulse
    assert peaks[0] > peaks[1] > peaks[2] > 0


# refused files

def write_binary(tmp_path: Path) -> Path:
    run_ngspice(tmp_path, rc_deck("tran 0.1n 30n\nset filetype=binary\nwrite tran.raw\n"))
    return tmp_path / "tran.raw"


def test_truncated_file_fails(tmp_path):
    path = write_binary(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob[:-8])
    with pytest.raises(RawError, match="truncated") as error:
        read_raw(path)
    assert str(path) in str(error.value)


def test_header_only_fails(tmp_path):
    path = write_binary(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob[: blob.index(b"Binary:\n") + len(b"Binary:\n")])
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_variable_count_mismatch_fails(tmp_path):
    path = write_binary(tmp_path)
    blob = path.read_bytes()
    assert b"No. Variables: 4\n" in blob
    path.write_bytes(blob.replace(b"No. Variables: 4\n", b"No. Variables: 5\n", 1))
    with pytest.raises(RawError, match="5 variables, 4 are listed") as error:
        read_raw(path)
    assert str(path) in str(error.value)


def test_trailing_bytes_fail(tmp_path):
    path = write_binary(tmp_path)
    path.write_bytes(path.read_bytes() + b"\x00" * 8)
    with pytest.raises(RawError, match="plot 2"):
        read_raw(path)


def test_complex_data_fails(tmp_path):
    run_ngspice(tmp_path, rc_deck("ac dec 5 1k 1g\nset filetype=binary\nwrite ac.raw\n"))
    with pytest.raises(RawError, match="complex"):
        read_raw(tmp_path / "ac.raw")


def test_missing_header_line_fails():
    path = CASES / "raw_missing_plotname.raw"
    with pytest.raises(RawError, match="plotname") as error:
        read_raw(path)
    assert path.name in str(error.value)


def test_garbled_number_fails():
    with pytest.raises(RawError, match="garbled number '9.0000000O0000000e-01'"):
        read_raw(CASES / "raw_garbled_number.raw")


def test_empty_and_missing_files_fail(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_operating_point_repeats_first_vector(tmp_path):
    run_ngspice(tmp_path, rc_deck("op\nset filetype=binary\nwrite op.raw v(a) i(vpwr)\n"))
    [plot] = read_raw(tmp_path / "op.raw")
    assert plot.plotname == "Operating Point"
    assert plot.points == 1
    assert [name for name, _ in plot.variables] == ["v(a)", "v(a)", "i(vpwr)"]
    assert list(plot.data) == ["v(a)", "i(vpwr)"]
    assert plot.data["v(a)"][0] == 0.0


def test_repeated_variable_with_other_values_fails():
    with pytest.raises(RawError, match="time is listed twice"):
        read_raw(CASES / "raw_duplicate_differs.raw")
