from itertools import product

import pytest

from cutab.liberty.expr import ExpressionError, parse


def truth_table_matches(text, pins, reference):
    tree = parse(text)
    for bits in product((False, True), repeat=len(pins)):
        assignment = dict(zip(pins, bits))
        assert tree.evaluate(assignment) == bool(reference(*bits)), (text, assignment)


# kit functions
@pytest.mark.parametrize(
    "text, pins, reference",
    [
        ("(!A)", ["A"], lambda a: not a),
        ("(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"], lambda a1, a2, b1: not (a1 and a2) and not b1),
        ("(A&!B) | (!A&B)", ["A", "B"], lambda a, b: a != b),
        ("(A0&!S) | (A1&S)", ["A0", "A1", "S"], lambda a0, a1, s: a1 if s else a0),
        ("(A1&A2&A3) | (B1&C1)", ["A1", "A2", "A3", "B1", "C1"], lambda a1, a2, a3, b1, c1: (a1 and a2 and a3) or (b1 and c1)),
        ("!(A B)", ["A", "B"], lambda a, b: not (a and b)),
        ("A'", ["A"], lambda a: not a),
        ("(A B)'", ["A", "B"], lambda a, b: not (a and b)),
        ("A^B", ["A", "B"], lambda a, b: a != b),
        ("A*B + C", ["A", "B", "C"], lambda a, b, c: (a and b) or c),
        ("A+B*C", ["A", "B", "C"], lambda a, b, c: a or (b and c)),
        ("A|B&C", ["A", "B", "C"], lambda a, b, c: a or (b and c)),
        ("A(B+C)", ["A", "B", "C"], lambda a, b, c: a and (b or c)),
        ("A !B", ["A", "B"], lambda a, b: a and not b),
        ("!!A", ["A"], lambda a: a),
        ("A''", ["A"], lambda a: a),
        ("  A_1   &\tb2 ", ["A_1", "b2"], lambda a, b: a and b),
    ],
)
def test_truth_tables(text, pins, reference):
    truth_table_matches(text, pins, reference)


def test_xor_binds_tighter_than_and():
    truth_table_matches("A&B^C", ["A", "B", "C"], lambda a, b, c: a and (b != c))
    truth_table_matches("A^B&C", ["A", "B", "C"], lambda a, b, c: (a != b) and c)
    truth_table_matches("A^B|C", ["A", "B", "C"], lambda a, b, c: (a != b) or c)
    truth_table_matches("A|B^C", ["A", "B", "C"], lambda a, b, c: a or (b != c))
    truth_table_matches("!A^B", ["A", "B"], lambda a, b: (not a) != b)
    truth_table_matches("A^B^C", ["A", "B", "C"], lambda a, b, c: (a != b) != c)


def test_constants():
    for text, expected in [("0", False), ("1", True), ("!0", True), ("1'", False), ("(0|1)&1", True), ("1^1", False)]:
        tree = parse(text)
        assert tree.evaluate({}) is expected, text
        assert tree.variables() == set()
    truth_table_matches("A & 1", ["A"], lambda a: a)
    truth_table_matches("A | 0", ["A"], lambda a: a)
    truth_table_matches("A | 1", ["A"], lambda a: True)


def test_variables():
    assert parse("(!A1&!B1) | (!A2&!B1)").variables() == {"A1", "A2", "B1"}
    assert parse("A0 S'").variables() == {"A0", "S"}


def test_missing_pin_value_fails():
    with pytest.raises(ExpressionError, match="pin B has no value"):
        parse("A&B").evaluate({"A": True})


@pytest.mark.parametrize(
    "text, column",
    [
        ("", 1),
        ("   ", 4),
        ("(A&B", 5),
        ("((A)", 5),
        ("A&B)", 4),
        (")A", 1),
        ("()", 2),
        ("A&", 3),
        ("A |", 4),
        ("& A", 1),
        ("A & | B", 5),
        ("A^", 3),
        ("!", 2),
        ("'A", 1),
        ("A # B", 3),
        ("A[0]", 2),
        ('"A"', 1),
        ("A;", 2),
        ("A & 2", 5),
        ("1A", 1),
        ("A - B", 3),
    ],
)
def test_garbled_expressions_fail(text, column):
    with pytest.raises(ExpressionError) as caught:
        parse(text)
    assert caught.value.column == column
    assert caught.value.text == text
    assert f"column {column}" in str(caught.value)


def test_non_string_fails():
    with pytest.raises(TypeError):
        parse(None)
