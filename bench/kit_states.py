"""The kit's event energy against ours on the kit's SPICE netlist and on a C-only Magic extraction of the
kit's layout, one row per side state and input edge of every power arc with more than one side state."""

import argparse
import datetime
import os
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cutab.characterise import arcs, kit  # noqa: E402
from cutab.characterise.cell import CellFile  # noqa: E402
from cutab.characterise.flow import Characterisation  # noqa: E402
from cutab.characterise.records import run_together, split_energy  # noqa: E402
from cutab.characterise.grids import state_key  # noqa: E402
from cutab.liberty import reader  # noqa: E402
from cutab.liberty.table import within_ppm  # noqa: E402
from cutab.liberty.tree import Group  # noqa: E402
from cutab.spice import netlist  # noqa: E402
from cutab.subset import write_subset  # noqa: E402

CELLS = ("mux2i_1", "xor2_1", "a21oi_2", "fa_1")
LIBRARY = "sky130_fd_sc_hd"
CORNER = "tt_025C_1v80"
KIT = f"sky130A/libs.ref/{LIBRARY}/lib/{LIBRARY}__{CORNER}.lib"
LAYOUTS = f"sky130A/libs.ref/{LIBRARY}/mag"
MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"
# the probe's slew, a kit index, and the first, fourth and sixth load of the arc's own kit table
SLEW = 0.0531329
LOAD_INDICES = (0, 3, 5)
# a row whose extracted energy lies this far from the kit's event at any of its loads is listed at the end
APART = 2e-15

# Magic's extraction of one cell, capacitance only: capacitance to substrate and coupling between nets,
# and no lumped or extracted resistance. The options are set one by one on Magic's defaults and never
# with `extract no all`, which also clears the distributed fringe (EXT_DOFRINGEHALO), an option that
# `extract do` neither lists nor sets again: in Magic 8.3.629 `no all` and then capacitance and coupling
# gave xor2_1 306 fF of capacitors in all where the defaults give 4.16 fF (scratch runs of 2026-12-23).
# ext2spice writes the cell as a subcircuit whose ports are its port labels, which the kit names as the
# Liberty pins and power pins, every capacitor down to 0 fF, no merged transistors, and geometry in
# microns without an .option card, which the kit models' own `.option scale=1.0u` reads.
EXTRACTION = """\
crashbackups stop
drc off
path search +{layouts}
load {cell}
select top cell
extract path {folder}
extract style ngspice()
extract do capacitance
extract do coupling
extract do adjust
extract no lumped
extract no resistance
extract no length
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice extresist off
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice merge none
ext2spice -o {spice}
quit -noprompt
"""


class StudyError(RuntimeError):
    pass


@dataclass
class Arc:
    """One power table's output edge from one related pin, and the events that it books."""

    cell: str
    output: str
    related: str
    when: str | None
    output_rise: bool
    split: arcs.PowerStates

    @property
    def label(self) -> str:
        return f"{self.output} {'rise' if self.output_rise else 'fall'}"


def power_arcs(cell: Group) -> list[Arc]:
    """Every output edge of every internal_power group of the cell whose events take more than one side
    state, with its states as the power step takes them (arcs.power_states)."""
    inputs = [pin.name for pin in cell.groups("pin") if pin.get("direction") == "input"]
    functions = {pin.name: pin.get("function") for pin in cell.groups("pin")
                 if pin.get("direction") == "output" and pin.get("function")}
    found = []
    for output in functions:
        for group in cell.group("pin", output).groups("internal_power"):
            related, when = group.get("related_pin").strip(), group.get("when")
            for output_rise in (True, False):
                split = arcs.power_states(functions, inputs, output, related, when, output_rise)
                if len({state_key(edge.side) for edge in split.states}) > 1:
                    found.append(Arc(cell.name, output, related, when, output_rise, split))
    return found


def kit_events(kit_library: Group, arc: Arc, input_rise: bool) -> dict[tuple[float, float], float]:
    """What STA books for the event in the kit's library at each point of the arc's kit table, in its energy
    unit, by (slew, load) in the library's units: kit.kit_events, as the power step's kit comparison takes it."""
    found = kit.kit_events(kit_library.group("cell", arc.cell), kit_library, arc.output, arc.related, arc.when,
                           "rise" if arc.output_rise else "fall", [input_rise])
    return {(slew, load): event for _, slew, load, event in found}


def kit_loads(kit_library: Group, arc: Arc) -> list[float]:
    """The chosen loads of the arc's own kit table, in the library's unit."""
    loads = sorted({load for _, load in kit_events(kit_library, arc, True)})
    return [loads[index] for index in LOAD_INDICES]


def kit_slew(kit_library: Group, arc: Arc) -> float:
    """SLEW as the arc's kit table writes it."""
    match = [slew for slew in {slew for slew, _ in kit_events(kit_library, arc, True)} if within_ppm(slew, SLEW)]
    if len(match) != 1:
        raise StudyError(f"{arc.cell} {arc.label} from {arc.related}: {SLEW} is not one slew of the kit's table")
    return match[0]


def same_transistors(plain: netlist.Subckt, extracted: netlist.Subckt) -> list[str]:
    """How the transistors of two netlists of a cell differ by model, width and length in metres, to the
    picometre; none where both hold the same ones. The extraction names its transistors and internal
    nets in its own way, so only the counts of each kind compare."""
    def kinds(subckt: netlist.Subckt) -> Counter:
        return Counter((device.model, round(device.params["w"] * 1e12), round(device.params["l"] * 1e12))
                       for device in subckt.devices)
    kit_kinds, extracted_kinds = kinds(plain), kinds(extracted)
    found = []
    for key in sorted(set(kit_kinds) | set(extracted_kinds)):
        if kit_kinds[key] != extracted_kinds[key]:
            model, width, length = key
            found.append(f"{model} w={width * 1e-6:g} um l={length * 1e-6:g} um: {kit_kinds[key]} in the kit "
                         f"netlist, {extracted_kinds[key]} extracted")
    return found


def in_order(text: str) -> str:
    """An ext2spice netlist with its capacitors in one order, each with its two nodes in name order and
    numbered afresh. Magic writes the same capacitors in another order on every run, and the order
    enters the deck and with it every point's cache key."""
    lines = text.splitlines()
    capacitors = sorted((sorted(words[1:3]), words[3:]) for words in (line.split() for line in lines)
                        if words and words[0][0] in "Cc")
    others = [line for line in lines if not (line.split() and line.split()[0][0] in "Cc")]
    ends = [index for index, line in enumerate(others) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise StudyError(f"an extracted netlist holds {len(ends)} .ends lines, not one")
    numbered = [" ".join([f"C{index}", *nodes, *rest]) for index, (nodes, rest) in enumerate(capacitors)]
    return "\n".join(others[:ends[0]] + numbered + others[ends[0]:]) + "\n"


def extract(cell: str, folder: Path, pdk: Path) -> Path:
    """The cell's C-only extraction by Magic, written with its Tcl script and log into folder, and its
    netlist with the capacitors in order beside Magic's own."""
    folder.mkdir(parents=True, exist_ok=True)
    written = folder / f"{cell}.magic.spice"
    spice = folder / f"{cell}.spice"
    script = folder / f"{cell}.tcl"
    written.unlink(missing_ok=True)
    script.write_text(EXTRACTION.format(layouts=pdk / LAYOUTS, cell=cell, folder=folder.resolve(),
                                        spice=written.resolve()))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk / MAGIC_RC), str(script.resolve())],
                            cwd=folder, capture_output=True, text=True)
    log = folder / f"{cell}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not written.is_file():
        raise StudyError(f"magic did not extract {cell} (exit {result.returncode}); see {log}")
    # Magic answers a command it does not take with its usage and goes on
    if "usage" in log.read_text().lower():
        raise StudyError(f"magic refused a command of {script}; see {log}")
    # the geometry must stay in the kit models' scale of 1.0u, so an .option card of Magic's is refused
    if any(line.lstrip().lower().startswith(".option") for line in written.read_text().splitlines()):
        raise StudyError(f"{written} sets an .option, which would change the kit models' scale")
    spice.write_text(in_order(written.read_text()))
    return spice


def points_of(work: Characterisation, arc: Arc, slew: float, loads: list[float], header) -> list[dict]:
    """The arc's points at the kit's slew and loads given, as the edge's kit grid holds them, so the plain
    netlist's runs are make lib's own and come from its cache."""
    edge_set = next(found for found in work.plan.edge_sets if found.key == (arc.output, arc.related, arc.output_rise))

    def on_grid(value: float, grid, unit: float) -> float:
        match = [float(point) for point in grid if within_ppm(point / unit, value)]
        if len(match) != 1:
            raise StudyError(f"{arc.cell} {arc.label} from {arc.related}: {value:g} is not one point of the "
                             "edge's kit grid")
        return match[0]
    return [{"slew": on_grid(slew, edge_set.kit_slews, header.time_unit),
             "load": on_grid(load, edge_set.kit_loads, header.capacitance_unit)} for load in loads]


def energies(work: Characterisation, arc: Arc, edge: arcs.Edge, points: list[dict]) -> list[float]:
    """Our energy of one event at each point, in J; for a two-output event the event less the other
    output's mean energy alone, as the power table books it (records.split_energy)."""
    where = f"{arc.cell}: {arc.label} from {arc.related}"
    found = []
    for point in points:
        event = work.records.record(arc.related, state_key(edge.side), edge.input_rise, point)
        if event["output_rise"].get(arc.output) != arc.output_rise:
            raise StudyError(f"{where}: the run of {edge.side} did not make the edge")
        alone = [work.records.record(arc.related, state_key(other.side), other.input_rise, point)
                 for other in arc.split.subtract]
        found.append(split_energy([event], alone, arc.output, arc.split.other, where))
    return found


def wanted(arc: Arc, points: list[dict], into: dict) -> None:
    for edge in arc.split.states + arc.split.subtract:
        into.setdefault((arc.related, state_key(edge.side), edge.input_rise), []).extend(points)


def state_text(side: dict[str, bool]) -> str:
    return " ".join(f"{pin}={int(level)}" for pin, level in side.items()) or "-"


def figures(values: list[float]) -> str:
    return " / ".join(f"{value * 1e15:.2f}" for value in values)


def commit() -> str:
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    return f"{found} (with uncommitted changes)" if status else found


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--grids", type=Path, default=ROOT / "grids",
                        help="committed grid files, whose estimates set the runs' marks as in make lib")
    parser.add_argument("--jobs", type=int)
    arguments = parser.parse_args()
    pdk = Path(os.environ["PDK_ROOT"])
    kit_path = pdk / KIT
    kit_library = reader.read(kit_path)
    names = [f"{LIBRARY}__{cell}" for cell in CELLS]
    folder = arguments.build / "extracted"

    works, wanted_lists, plans, notes = [], [], [], []
    with tempfile.TemporaryDirectory() as temporary:
        paths = write_subset(kit_path, names, Path(temporary), skeleton=True)
        for name, path in zip(names, paths):
            plain = CellFile.load(path, CORNER)
            extracted = CellFile.load(path, CORNER)
            extracted.subckt = netlist.read_subckt(extract(name, folder, pdk), name)
            problems = same_transistors(plain.subckt, extracted.subckt)
            if problems or sorted(extracted.subckt.ports) != sorted(plain.subckt.ports):
                raise StudyError(f"{name}: the extraction differs from the kit netlist: "
                                 + "; ".join(problems or [f"ports {extracted.subckt.ports}"]))
            total = sum(netlist.spice_number(line.split()[3]) for line in extracted.subckt.capacitors)
            version = next((line.split(" - ")[0] for line in (folder / f"{name}.log").read_text().splitlines()
                            if line.startswith("Magic ")), "Magic of unknown version")
            notes.append(f"{name}: {len(extracted.subckt.devices)} transistors as in the kit netlist, "
                         f"{len(extracted.subckt.capacitors)} capacitors of {total * 1e15:.2f} fF in all ({version})")
            pair = [Characterisation(cell, arguments.build, arguments.jobs, quiet=True, kinds={"energy"},
                                     grid_folder=arguments.grids) for cell in (plain, extracted)]
            into: dict = {}
            for arc in power_arcs(plain.cell):
                slew, loads = kit_slew(kit_library, arc), kit_loads(kit_library, arc)
                points = points_of(pair[0], arc, slew, loads, plain.header)
                wanted(arc, points, into)
                plans.append((pair, arc, [(slew, load) for load in loads], points))
            # both netlists run the same points, each under its own cache keys
            works += pair
            wanted_lists += [into, into]
        run_together([work.records for work in works], wanted_lists)

    print(f"bench/kit_states.py at {commit()}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, "
          f"{CORNER}")
    print(f"internal energy in fJ by the split model at {SLEW} ns input slew and the kit's first, fourth and sixth "
          "load of the arc's own table, for every power arc with more than one side state")
    print("kit event: the kit's arc value plus the related pin's input-pin internal_power for the input edge; "
          "extracted: our runs on a C-only Magic extraction of the kit's layout "
          f"({folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}); plain: on the kit's SPICE netlist")
    print("rows marked * are two-output events, given as the power table books them: the event less the other "
          "output's mean energy alone (records.split_energy)")
    for note in notes:
        print(note)
    print("")
    print("cell | output edge | input edge | side state | loads (fF) | kit event | extracted | plain")
    apart = []
    for (plain_work, extracted_work), arc, indices, points in plans:
        header = plain_work.cell.header
        for edge in arc.split.states:
            events = kit_events(kit_library, arc, edge.input_rise)
            kit_values = [events[index] * header.energy_unit for index in indices]
            on_extracted = energies(extracted_work, arc, edge, points)
            on_plain = energies(plain_work, arc, edge, points)
            split = f" * less {arc.split.other} {'rise' if arc.split.other_rise else 'fall'} alone" \
                if arc.split.other else ""
            event = (f"{arc.cell.split('__')[1]} | {arc.label}{split} | {arc.related} "
                     f"{'rising' if edge.input_rise else 'falling'} | {state_text(edge.side)}")
            loads = " / ".join(f"{point['load'] * 1e15:.4g}" for point in points)
            print(f"{event} | {loads} | {figures(kit_values)} | {figures(on_extracted)} | {figures(on_plain)}")
            gaps = [ours - theirs for ours, theirs in zip(on_extracted, kit_values)]
            if any(abs(gap) > APART for gap in gaps):
                apart.append(f"{event}: extracted less kit event {figures(gaps)}")
    print("")
    rows = sum(len(arc.split.states) for _, arc, _, _ in plans)
    print(f"{rows} rows; {len(apart)} with extracted and kit event more than {APART * 1e15:g} fJ apart at some load:")
    for line in apart:
        print(line)
    for work, label in zip(works, ["plain", "extracted"] * len(CELLS)):
        progress = work.records.progress
        print(f"{work.cell.name} {label}: {progress.run} points run, {progress.cached} cached, "
              f"{progress.rerun} rerun to settle, {progress.step_rerun} rerun with a finer step")


if __name__ == "__main__":
    main()
