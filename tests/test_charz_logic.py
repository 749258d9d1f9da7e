"""Characteriser logic tests"""

import pytest

from charz import logic
from charz.logic import Function, FunctionError


def table(text, pins):
    """Output of the function for every state of the pins, first pin slowest"""
    function = Function(text)
    return [function.value(levels) for levels in logic.states(pins)]


# Parsing

@pytest.mark.parametrize("text, expected", [
    ("A", [0, 1]),
    ("!A", [1, 0]),
    ("A'", [1, 0]),
    ("A''", [0, 1]),
    ("!!A", [0, 1]),
    (" !A ", [1, 0]),
])
def test_one_pin(text, expected):
    assert table(text, ["A"]) == expected


@pytest.mark.parametrize("text, expected", [
    ("A B", [0, 0, 0, 1]),
    ("A&B", [0, 0, 0, 1]),
    ("A*B", [0, 0, 0, 1]),
    ("A+B", [0, 1, 1, 1]),
    ("A|B", [0, 1, 1, 1]),
    ("A^B", [0, 1, 1, 0]),
    ("!(A&B)", [1, 1, 1, 0]),
    ("(A+B)'", [1, 0, 0, 0]),
    ("!A B", [0, 1, 0, 0]),
    ("A !B", [0, 0, 1, 0]),
    ("A' B'", [1, 0, 0, 0]),
    ("(A) (B)", [0, 0, 0, 1]),
])
def test_two_pins(text, expected):
    assert table(text, ["A", "B"]) == expected


@pytest.mark.parametrize("text, expected", [
    ("A B+C", "(A&B)|C"),
    ("A+B C", "A|(B&C)"),
    ("A&(B+C)", "A&(B|C)"),
    ("!A&B|C", "((!A)&B)|C"),
    ("A+B^C", "A|(B^C)"),
    ("(A&!S)|(B&S)", "(A&(!S))|(B&S)"),
])
def test_grouping(text, expected):
    pins = ["A", "B", "C", "S"]
    assert table(text, pins) == table(expected, pins)


def test_xor_binds_tighter_than_and():
    assert table("A^B&C", ["A", "B", "C"]) == table("(A^B)&C", ["A", "B", "C"])


@pytest.mark.parametrize("text, expected", [
    ("0", [0, 0]),
    ("1", [1, 1]),
    ("A&1", [0, 1]),
    ("A|1", [1, 1]),
    ("A&0", [0, 0]),
    ("!0", [1, 1]),
])
def test_constants(text, expected):
    assert table(text, ["A"]) == expected


def test_pins_in_order_of_use():
    assert Function("S&B | !S&A").pins() == ["S", "B", "A"]
    assert Function("1").pins() == []


@pytest.mark.parametrize("text, message", [
    ("A &", "ends early"),
    ("(A", "ends early"),
    ("A)", "unexpected '\\)'"),
    ("A $ B", "unexpected '\\$'"),
    ("A + + B", "unexpected '\\+'"),
    ("()", "unexpected '\\)'"),
    ("10", "unexpected '1'"),
    ("", "empty function"),
    ("   ", "empty function"),
])
def test_garbled_function_fails(text, message):
    with pytest.raises(FunctionError, match=message):
        Function(text)


def test_pin_without_level_fails():
    with pytest.raises(FunctionError, match="no level for pin B"):
        Function("A&B").value({"A": 1})


# States and conditions

def test_states_first_pin_slowest():
    assert logic.states(["A", "B"]) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert logic.states([]) == [{}]


@pytest.mark.parametrize("levels, expected", [
    ({"S0": 0, "S1": 1}, "!S0&S1"),
    ({"A": 1}, "A"),
    ({"A": 0}, "!A"),
    ({}, ""),
])
def test_condition(levels, expected):
    assert logic.condition(levels) == expected


# Sensitising states

def test_inverter_is_negative_unate():
    assert logic.sensitising(Function("!A"), "A", ["A"]) == ([{}], "negative_unate")


def test_buffer_is_positive_unate():
    assert logic.sensitising(Function("A"), "A", ["A"]) == ([{}], "positive_unate")


def test_and_needs_the_other_input_high():
    function = Function("A&B")
    assert logic.sensitising(function, "A", ["A", "B"]) == ([{"B": 1}], "positive_unate")
    assert logic.sensitising(function, "B", ["A", "B"]) == ([{"A": 1}], "positive_unate")


def test_nand3_side_states():
    sides, sense = logic.sensitising(Function("!(A&B&C)"), "B", ["A", "B", "C"])
    assert (sides, sense) == ([{"A": 1, "C": 1}], "negative_unate")


def test_xor_is_non_unate():
    assert logic.sensitising(Function("A^B"), "A", ["A", "B"]) == ([{"B": 0}, {"B": 1}], "non_unate")


def test_pin_that_moves_nothing():
    assert logic.sensitising(Function("A"), "B", ["A", "B"]) == ([], None)
