"""bench/kit_states.py's pure parts: the arcs it studies, the kit's event energy and the check of an extraction."""

from pathlib import Path

import pytest

from bench_scripts import load
from cutab.characterise.cell import kit_spice
from cutab.spice.netlist import read_subckt

CASES = Path(__file__).parent / "cases"
bench = load("kit_states")


def arc_of(kit_library, cell: str, output: str, related: str, output_rise: bool):
    [arc] = [arc for arc in bench.power_arcs(kit_library.group("cell", f"sky130_fd_sc_hd__{cell}"))
             if (arc.output, arc.related, arc.output_rise) == (output, related, output_rise)]
    return arc


def test_only_arcs_of_more_than_one_side_state_are_studied(kit_library):
    found = bench.power_arcs(kit_library.group("cell", "sky130_fd_sc_hd__a21oi_2"))
    # A1 and A2 reach Y in one side state each (A2=1 or A1=1, B1=0)
    assert sorted((arc.related, arc.output_rise) for arc in found) == [("B1", False), ("B1", True)]
    arc = arc_of(kit_library, "xor2_1", "X", "A", True)
    assert [(edge.side, edge.input_rise) for edge in arc.split.states] == [({"B": False}, True), ({"B": True}, False)]


def test_two_output_events_keep_the_other_output_alone(kit_library):
    arc = arc_of(kit_library, "fa_1", "COUT", "A", True)
    assert (arc.split.other, arc.split.other_rise) == ("SUM", False)
    assert [edge.side for edge in arc.split.subtract] == [{"B": False, "CIN": False}, {"B": True, "CIN": True}]


def test_kit_event_adds_the_related_pin_value_of_the_input_edge(kit_library):
    # mux2i_1's S carries -1.3062 fJ rising and +15.14 fJ falling at 0.0531329 ns; Y rises on both edges
    arc = arc_of(kit_library, "mux2i_1", "Y", "S", True)
    slew, loads = bench.kit_slew(kit_library, arc), bench.kit_loads(kit_library, arc)
    rising = [bench.kit_events(kit_library, arc, True)[(slew, load)] * 1e3 for load in loads]
    falling = [bench.kit_events(kit_library, arc, False)[(slew, load)] * 1e3 for load in loads]
    assert rising == pytest.approx([9.20, 17.91, 57.00], abs=0.005)
    for low, high in zip(rising, falling):
        assert high - low == pytest.approx(15.14 + 1.3062, abs=0.01)


def test_kit_event_without_input_pin_power_is_the_same_for_both_input_edges(kit_library):
    arc = arc_of(kit_library, "xor2_1", "X", "A", False)
    assert bench.kit_events(kit_library, arc, True) == bench.kit_events(kit_library, arc, False)
    slew = bench.kit_slew(kit_library, arc)
    assert [bench.kit_events(kit_library, arc, False)[(slew, load)] * 1e3
            for load in bench.kit_loads(kit_library, arc)] == pytest.approx([-2.52, -11.58, -55.12], abs=0.005)


def test_same_transistors_by_model_width_and_length(pdk_root):
    kit = read_subckt(kit_spice("sky130_fd_sc_hd__inv_1"), "sky130_fd_sc_hd__inv_1")
    assert bench.same_transistors(kit, read_subckt(CASES / "netlist_magic_c_only.spice", "magic_inv_1")) == []
    assert bench.same_transistors(kit, read_subckt(CASES / "netlist_magic_c_only.spice", "magic_inv_1_wide")) == [
        "sky130_fd_pr__nfet_01v8 w=0.65 um l=0.15 um: 1 in the kit netlist, 0 extracted",
        "sky130_fd_pr__nfet_01v8 w=0.74 um l=0.15 um: 0 in the kit netlist, 1 extracted"]


def test_capacitors_come_in_one_order_whatever_magic_wrote():
    text = (CASES / "netlist_magic_c_only.spice").read_text().split("\n\n.subckt magic_inv_1_wide")[0] + "\n"
    lines = text.splitlines()
    first = lines.index(next(line for line in lines if line.startswith("C0")))
    # Magic's next run: the same capacitors, another order, nodes swapped
    shuffled = lines[:first] + ["C0 VNB Y 0.09f $ **FLOATING", "C1 Y VGND 0.1f", "C2 A Y 0.05f", "C3 VPWR Y 0"] \
        + lines[first + 4:]
    ordered = bench.in_order(text)
    assert bench.in_order("\n".join(shuffled) + "\n") == ordered
    assert [line for line in ordered.splitlines() if line.startswith("C")] == [
        "C0 A Y 0.05f", "C1 VGND Y 0.1f", "C2 VNB Y 0.09f $ **FLOATING", "C3 VPWR Y 0"]
    assert ordered.splitlines()[-1] == ".ends" and ordered.startswith("* written by hand")
