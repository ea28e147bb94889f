import os
from pathlib import Path

import pytest

from cutab.spice.netlist import (
    NetlistError,
    gate_nets,
    output_stage,
    rail_devices,
    read_subckt,
    spice_number,
)

PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def library() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert path.is_file(), f"{path} is missing"
    return path


def names(devices):
    return sorted(device.name for device in devices)


def test_spice_numbers():
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("150000u") == pytest.approx(0.15)
    assert spice_number("2.5meg") == pytest.approx(2.5e6)
    assert spice_number("3M") == pytest.approx(3e-3)
    assert spice_number("10fF") == pytest.approx(1e-14)
    with pytest.raises(ValueError):
        spice_number("u150")


def test_inv_8(library):
    cell = read_subckt(library, "sky130_fd_sc_hd__inv_8")
    assert cell.name == "sky130_fd_sc_hd__inv_8"
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.text.startswith(".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\n")
    assert cell.text.rstrip().endswith(".ends")
    assert len(cell.devices) == 16
    assert cell.instances == []

    # geometry in metres: the kit writes w=1e+06u l=150000u for 1.0 um by 0.15 um
    pfets = [device for device in cell.devices if device.model == PFET]
    nfets = [device for device in cell.devices if device.model == NFET]
    assert len(pfets) == len(nfets) == 8
    for device in pfets:
        assert device.params["w"] == pytest.approx(1.0e-6, rel=1e-12)
        assert device.params["l"] == pytest.approx(0.15e-6, rel=1e-12)
        assert device.nets["b"] == "VPB"
    for device in nfets:
        assert device.params["w"] == pytest.approx(0.65e-6, rel=1e-12)
        assert device.nets["b"] == "VNB"

    first = cell.devices[0]
    assert first.name == "X0"
    assert first.nets == {"d": "VGND", "g": "A", "s": "Y", "b": "VNB"}

    stage = output_stage(cell, "Y")
    assert names(stage) == names(cell.devices)
    assert names(rail_devices(stage, "VPWR")) == names(pfets)
    assert names(rail_devices(stage, "VGND")) == names(nfets)
    assert gate_nets(stage) == {"A"}


def test_a21oi_2(library):
    cell = read_subckt(library, "sky130_fd_sc_hd__a21oi_2")
    assert len(cell.devices) == 12
    stage = output_stage(cell, "Y")
    assert names(stage) == names(cell.devices)

    # pull-up: A1 and A2 in parallel from VPWR, then B1 to Y
    assert names(rail_devices(stage, "VPWR")) == ["X1", "X2", "X3", "X6"]
    assert all(device.model == PFET for device in rail_devices(stage, "VPWR"))
    assert names(rail_devices(stage, "VGND")) == ["X0", "X5", "X8", "X9"]
    assert all(device.model == NFET for device in rail_devices(stage, "VGND"))
    assert gate_nets(stage) == {"A1", "A2", "B1"}


def test_xor2_1_stage_driven_by_internal_node(library):
    cell = read_subckt(library, "sky130_fd_sc_hd__xor2_1")
    stage = output_stage(cell, "X")
    assert names(stage) == ["X2", "X3", "X4", "X7", "X8", "X9"]

    internal = gate_nets(stage) - set(cell.ports)
    assert internal == {"a_35_297#"}
    assert gate_nets(stage) == {"A", "B", "a_35_297#"}
    assert names(rail_devices(stage, "VPWR")) == ["X3", "X4"]
    assert names(rail_devices(stage, "VGND")) == ["X2", "X9"]


def test_continuation_lines_are_joined(library):
    cell = read_subckt(library, "sky130_fd_sc_hd__sdfbbn_1")
    assert cell.ports[-2:] == ["Q", "Q_N"]
    assert "\n+" not in cell.text
    assert cell.text.splitlines()[0].endswith("VPWR Q Q_N")


def test_stage_through_resistor_fails(library):
    cell = read_subckt(library, "sky130_fd_sc_hd__conb_1")
    assert cell.devices == [] and len(cell.instances) == 2
    with pytest.raises(NetlistError, match="HI"):
        output_stage(cell, "HI")


def test_unknown_cell_fails_with_suggestion(library):
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__inv_8") as error:
        read_subckt(library, "sky130_fd_sc_hd__inv_9")
    assert "unknown cell 'sky130_fd_sc_hd__inv_9'" in str(error.value)
    assert str(library) in str(error.value)


def test_output_that_is_not_a_port_fails(library):
    cell = read_subckt(library, "sky130_fd_sc_hd__inv_8")
    with pytest.raises(NetlistError, match="not a port"):
        output_stage(cell, "Z")


def test_garbled_netlists_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt spice_open A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(NetlistError, match="no .ends"):
        read_subckt(path, "spice_open")

    path.write_text(".subckt spice_bad A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1.2.3 l=0.15\n.ends\n")
    with pytest.raises(NetlistError, match="garbled w"):
        read_subckt(path, "spice_bad")

    path.write_text(".subckt spice_bad A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends\n")
    with pytest.raises(NetlistError, match="unexpected parameter 'm=2'"):
        read_subckt(path, "spice_bad")

    with pytest.raises(NetlistError, match="cannot read"):
        read_subckt(tmp_path / "absent.spice", "spice_bad")
