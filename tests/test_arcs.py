import pytest

from cutab.characterise.arcs import ArcError, Edge, edges, sense, side_states, slowest
from cutab.liberty.expr import ExpressionError

A21OI = "(!A1&!B1) | (!A2&!B1)"
XOR2 = "(A&!B) | (!A&B)"
MUX2 = "(A0&!S) | (A1&S)"
MUX4 = "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)"


def test_inverter_has_one_empty_state():
    assert side_states("(!A)", ["A"], "A") == [{}]
    assert sense("(!A)", ["A"], "A", {}) == "negative_unate"


def test_a21oi():
    pins = ["A1", "A2", "B1"]
    assert side_states(A21OI, pins, "A1") == [{"A2": True, "B1": False}]
    assert side_states(A21OI, pins, "A2") == [{"A1": True, "B1": False}]
    assert side_states(A21OI, pins, "B1") == [
        {"A1": False, "A2": False},
        {"A1": False, "A2": True},
        {"A1": True, "A2": False},
    ]
    for related in pins:
        states = side_states(A21OI, pins, related)
        assert all(sense(A21OI, pins, related, side) == "negative_unate" for side in states)
        assert side_states(A21OI, pins, related, timing_sense="negative_unate") == states
        with pytest.raises(ArcError, match="no side state"):
            side_states(A21OI, pins, related, timing_sense="positive_unate")


def test_side_pins_follow_given_order():
    states = side_states(A21OI, ["B1", "A2", "A1"], "B1")
    assert [list(side) for side in states] == [["A2", "A1"]] * 3
    assert states == [
        {"A2": False, "A1": False},
        {"A2": False, "A1": True},
        {"A2": True, "A1": False},
    ]


def test_xor_split_by_timing_sense():
    assert side_states(XOR2, ["A", "B"], "A", timing_sense="positive_unate") == [{"B": False}]
    assert side_states(XOR2, ["A", "B"], "A", timing_sense="negative_unate") == [{"B": True}]
    assert side_states(XOR2, ["A", "B"], "A", timing_sense="non_unate") == [{"B": False}, {"B": True}]
    assert side_states(XOR2, ["A", "B"], "A") == [{"B": False}, {"B": True}]
    assert sense(XOR2, ["A", "B"], "A", {"B": False}) == "positive_unate"
    assert sense(XOR2, ["A", "B"], "A", {"B": True}) == "negative_unate"


def test_mux_select():
    pins = ["A0", "A1", "S"]
    assert side_states(MUX2, pins, "S") == [{"A0": False, "A1": True}, {"A0": True, "A1": False}]
    assert side_states(MUX2, pins, "S", timing_sense="positive_unate") == [{"A0": False, "A1": True}]
    assert side_states(MUX2, pins, "A0") == [{"A1": False, "S": False}, {"A1": True, "S": False}]


def test_when_restricts():
    pins = ["A1", "A2", "B1"]
    assert side_states(A21OI, pins, "B1", when="!A1") == [{"A1": False, "A2": False}, {"A1": False, "A2": True}]
    assert side_states(A21OI, pins, "B1", when="A1 & !A2") == [{"A1": True, "A2": False}]
    assert side_states(MUX2, ["A0", "A1", "S"], "S", when="A0&!A1") == [{"A0": True, "A1": False}]
    with pytest.raises(ArcError, match="no side state"):
        side_states(A21OI, pins, "B1", when="A1&A2")


def test_when_on_related_pin_fails():
    with pytest.raises(ArcError, match="related pin"):
        side_states(A21OI, ["A1", "A2", "B1"], "B1", when="!B1&A1")


def test_when_on_unknown_pin_fails():
    with pytest.raises(ArcError, match="C1"):
        side_states(A21OI, ["A1", "A2", "B1"], "B1", when="!C1")


def test_garbled_when_fails():
    with pytest.raises(ExpressionError):
        side_states(A21OI, ["A1", "A2", "B1"], "B1", when="!A1 &")


def test_edges():
    assert edges("(!A)", ["A"], "A") == [
        Edge("A", {}, input_rise=True, output_rise=False),
        Edge("A", {}, input_rise=False, output_rise=True),
    ]
    assert edges(XOR2, ["A", "B"], "B") == [
        Edge("B", {"A": False}, input_rise=True, output_rise=True),
        Edge("B", {"A": False}, input_rise=False, output_rise=False),
        Edge("B", {"A": True}, input_rise=True, output_rise=False),
        Edge("B", {"A": True}, input_rise=False, output_rise=True),
    ]
    assert len(edges(A21OI, ["A1", "A2", "B1"], "B1")) == 6


def test_four_side_pins_are_not_sampled():
    pins = ["A", "B", "C", "D", "E"]
    states = side_states("A^B^C^D^E", pins, "A", limit=4)
    assert len(states) == 16


def test_many_side_pins_are_sampled_evenly():
    pins = ["A", "B", "C", "D", "E", "F"]
    everything = side_states("A^B^C^D^E^F", pins, "A", limit=32)
    assert len(everything) == 32
    sampled = side_states("A^B^C^D^E^F", pins, "A")
    assert len(sampled) == 16
    assert sampled == [everything[index] for index in (0, 2, 4, 6, 8, 10, 12, 14, 16, 18, 20, 22, 24, 26, 28, 31)]
    assert side_states("A^B^C^D^E^F", pins, "A") == sampled
    assert side_states("A^B^C^D^E^F", pins, "A", limit=1) == [everything[0]]


def test_mux4_select_sampling():
    pins = ["A0", "A1", "A2", "A3", "S0", "S1"]
    everything = side_states(MUX4, pins, "S0")
    assert len(everything) == 16
    assert side_states(MUX4, pins, "S0", limit=5) == [everything[index] for index in (0, 3, 7, 11, 15)]
    for side in everything:
        if side["S1"]:
            assert side["A2"] != side["A3"]
        else:
            assert side["A0"] != side["A1"]


def test_no_side_state_fails():
    with pytest.raises(ArcError, match="no side state"):
        side_states("B", ["A", "B"], "A")
    with pytest.raises(ArcError, match="no side state"):
        side_states("A | !A", ["A"], "A")
    with pytest.raises(ArcError, match="no side state"):
        edges("B", ["A", "B"], "A")


def test_garbled_function_fails():
    with pytest.raises(ExpressionError):
        side_states("(!A1&!B1) | (!A2&!B1", ["A1", "A2", "B1"], "A1")
    with pytest.raises(ExpressionError):
        sense("A &", ["A"], "A", {})


@pytest.mark.parametrize(
    "function, pins, related, message",
    [
        ("(!A)", ["A"], "B", "not among the pins"),
        ("A&C", ["A", "B"], "A", "not among the pins"),
        ("A&B", ["A", "B", "A"], "A", "repeat"),
    ],
)
def test_bad_pins_fail(function, pins, related, message):
    with pytest.raises(ArcError, match=message):
        side_states(function, pins, related)


def test_bad_arguments_fail():
    with pytest.raises(ArcError, match="timing_sense"):
        side_states(XOR2, ["A", "B"], "A", timing_sense="positive")
    with pytest.raises(ArcError, match="limit"):
        side_states(XOR2, ["A", "B"], "A", limit=0)


def test_sense_checks_side():
    with pytest.raises(ArcError, match="exactly"):
        sense(A21OI, ["A1", "A2", "B1"], "A1", {"A2": True})
    with pytest.raises(ArcError, match="exactly"):
        sense(A21OI, ["A1", "A2", "B1"], "A1", {"A2": True, "B1": False, "C1": True})
    with pytest.raises(ArcError, match="does not reach"):
        sense(A21OI, ["A1", "A2", "B1"], "A1", {"A2": False, "B1": False})


# worst side state
def test_slowest_in_both_orders():
    assert slowest({"fast": 1.2e-10, "slow": 3.4e-10}) == "slow"
    assert slowest({"slow": 3.4e-10, "fast": 1.2e-10}) == "slow"
    low, high = (("A2", True), ("B1", False)), (("A2", False), ("B1", False))
    assert slowest({low: 1.0, high: 2.0}) == high
    assert slowest({high: 2.0, low: 1.0}) == high
    assert slowest({"a": -3.0, "b": -1.0, "c": -2.0}) == "b"
    assert slowest({"c": -2.0, "b": -1.0, "a": -3.0}) == "b"
    assert slowest({"only": 0.5}) == "only"


def test_slowest_tie_keeps_first():
    assert slowest({"first": 2.0, "second": 2.0}) == "first"


@pytest.mark.parametrize(
    "values",
    [{}, {"a": 1.0, "b": float("nan")}, {"a": float("nan"), "b": 1.0}, {"a": float("inf")}, {"a": None}, {"a": "1.0"}],
    ids=["empty", "nan-last", "nan-first", "inf", "none", "string"],
)
def test_slowest_garbled_fails(values):
    with pytest.raises(ArcError):
        slowest(values)
