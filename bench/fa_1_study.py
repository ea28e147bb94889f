"""fa_1's A arcs on the kit grid with both outputs loaded: the event energy and its split between COUT and SUM against the kit."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cutab.characterise.cell import CellFile  # noqa: E402
from cutab.characterise.flow import Characterisation  # noqa: E402
from cutab.liberty import reader  # noqa: E402
from cutab.liberty.table import Table  # noqa: E402
from cutab.subset import write_subset  # noqa: E402

CELL = "sky130_fd_sc_hd__fa_1"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def kit_table(kit_cell, output: str, kind: str) -> Table:
    group = next(group for group in kit_cell.group("pin", output).groups("internal_power")
                 if group.get("related_pin") == "A")
    return Table.from_group(group.group(kind))


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--jobs", type=int)
    arguments = parser.parse_args()
    kit_path = Path(os.environ["PDK_ROOT"]) / KIT
    kit_cell = reader.read(kit_path).group("cell", CELL)

    with tempfile.TemporaryDirectory() as folder:
        [path] = write_subset(kit_path, [CELL], Path(folder), skeleton=True)
        cell = CellFile.load(path, "tt_025C_1v80")
        work = Characterisation(cell, arguments.build, arguments.jobs, quiet=True, kinds={"energy"})
        sets = {edge_set.key: edge_set for edge_set in work.plan.edge_sets if edge_set.related == "A"}
        wanted: dict = {}
        for edge_set in sets.values():
            edge_set.wanted(edge_set.grid_points(), wanted)
        work.records.run(wanted)

        header = cell.header
        vdd = cell.corner.voltage
        energy = header.energy_unit
        print(f"{CELL} from A at {cell.corner.name}, both outputs loaded with the point's load; energies in fJ")
        print("COUT edge | slew (ns) | load (pF) | our event | kit COUT + SUM | our COUT | kit COUT | "
              "our SUM alone | kit SUM | half C V^2")
        errors = {"event": [], "COUT": [], "SUM": []}
        for cout_rise in (True, False):
            cout = sets[("COUT", "A", cout_rise)]
            sum_edge = sets[("SUM", "A", not cout_rise)]
            [cout_use] = [use for use in cout.tables if use.kind == "energy"]
            [sum_use] = [use for use in sum_edge.tables if use.kind == "energy"]
            kit_cout = kit_table(kit_cell, "COUT", cout_use.group.kind)
            kit_sum = kit_table(kit_cell, "SUM", sum_use.group.kind)
            for slew in cout.slews:
                for load in cout.loads:
                    point = {"slew": float(slew), "load": float(load)}
                    events = [work.records.record("A", state, rise, point)["internal_energy"] for state, rise in cout_use.states]
                    ours_cout = work.records.figure(cout, cout_use, point)
                    alone = ours_cout - float(np.mean(events))
                    kit_values = (kit_cout.interpolate(slew / header.time_unit, load / header.capacitance_unit) * energy,
                                  kit_sum.interpolate(slew / header.time_unit, load / header.capacitance_unit) * energy)
                    event = float(np.mean(events))
                    half = 0.5 * load * vdd ** 2
                    errors["event"].append(abs(event - sum(kit_values)) / abs(sum(kit_values)))
                    errors["COUT"].append(abs(ours_cout - kit_values[0]) / abs(kit_values[0]))
                    errors["SUM"].append(abs(-alone - kit_values[1]) / abs(kit_values[1]))
                    if slew in (cout.slews[0], cout.slews[-1]):
                        print(f"{'rise' if cout_rise else 'fall'} | {slew * 1e9:.4g} | {load * 1e12:.4g} | "
                              f"{event * 1e15:.2f} | {sum(kit_values) * 1e15:.2f} | {ours_cout * 1e15:.2f} | "
                              f"{kit_values[0] * 1e15:.2f} | {-alone * 1e15:.2f} | {kit_values[1] * 1e15:.2f} | "
                              f"{half * 1e15:.2f}")
        for name, values in errors.items():
            print(f"median relative error, {name}: {np.median(values):.1%} over {len(values)} points")


if __name__ == "__main__":
    main()
