import math
import os
import re
import subprocess
from pathlib import Path
from string import Template

import pytest

from cutab.characterise.cell import CellFile
from cutab.liberty.reader import read
from cutab.spice.deck import options
from cutab.subset import write_subset

ROOT = Path(__file__).parents[1]
DECK = Path(__file__).parent / "cases" / "ac_admittance.sp"
FREQUENCY = 1e8
# The event charge also carries the Miller charge of the gate-drain overlap, which the
# admittance at a quiet rail does not see, so ours may lie above the AC figures but must
# stay within 1.35 times their mean, and never below the smaller one.
MILLER_ROOM = 1.35


def admittance_capacitance(cell: CellFile, pin: str, level: float, side: dict[str, bool], folder: Path) -> float:
    """Capacitance of an input at one rail from the imaginary part of its AC admittance."""
    vdd = cell.corner.voltage
    nets = {port: port.lower() for port in cell.subckt.ports}
    text = Template(DECK.read_text()).substitute(
        cell=cell.name, pin=pin, level=level, corner=cell.corner.name, models="\n".join(cell.section.lines()),
        temperature=cell.corner.temperature,
        supplies="\n".join(f"v{nets[port]} {nets[port]} 0 {voltage}" for port, voltage in cell.supplies.items()),
        subckt=cell.subckt.text, instance_nets=" ".join(nets[port] for port in cell.subckt.ports), pin_net=nets[pin],
        side="\n".join(f"vside_{nets[name]} {nets[name]} 0 {vdd if high else 0}" for name, high in side.items()),
        options=options(), frequency=FREQUENCY)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"imag\(i\(vpin\)\)\s*=\s*(\S+)", result.stdout)
    assert result.returncode == 0 and found, f"ngspice gave no admittance:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return abs(float(found[1])) / (2 * math.pi * FREQUENCY)


@pytest.mark.parametrize("name, pin, side", [("inv_8", "A", {}), ("a21oi_2", "B1", {"A1": False, "A2": True})])
def test_input_capacitance_against_ac_admittance_at_each_rail(name, pin, side, tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    [path] = write_subset(kit, [name], tmp_path / "cells", skeleton=True)
    cell = CellFile.load(path, "tt_025C_1v80")
    low = admittance_capacitance(cell, pin, 0.0, side, tmp_path / "low")
    high = admittance_capacitance(cell, pin, cell.corner.voltage, side, tmp_path / "high")

    written = read(ROOT / "lib" / "new_cells.lib").group("cell", cell.name).group("pin", pin)
    def within(value: float) -> bool:
        return min(low, high) <= value <= MILLER_ROOM * (low + high) / 2

    for kind in ("capacitance", "rise_capacitance", "fall_capacitance"):
        ours = float(written.get(kind)) * cell.header.capacitance_unit
        assert within(ours), (kind, ours, low, high)
        assert not within(2 * ours) and not within(ours / 2)
