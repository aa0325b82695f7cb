"""Liberty function expressions"""

import pytest

from char import logic


def test_inverter_function():
    tree = logic.parse("(!A)")
    assert [logic.evaluate(tree, {"A": level}) for level in (0, 1)] == [1, 0]
    assert logic.timing_sense(tree, ["A"], "A") == "negative_unate"
    assert logic.verilog(tree) == "~A"


def test_precedence_not_xor_and_or():
    tree = logic.parse("A^B C+!D")
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                for d in (0, 1):
                    expected = ((a ^ b) & c) | (1 - d)
                    assert logic.evaluate(tree, {"A": a, "B": b, "C": c, "D": d}) == expected


def test_postfix_not_and_constants():
    tree = logic.parse("(A*B)' | 0")
    assert [logic.evaluate(tree, {"A": a, "B": 1}) for a in (0, 1)] == [1, 0]


def test_nand_side_state_and_sense():
    tree = logic.parse("!(A&B)")
    assert logic.side_states(tree, ["A", "B"], "A") == [({"B": 1}, "negative_unate")]
    assert logic.timing_sense(tree, ["A", "B"], "B") == "negative_unate"


def test_buffer_is_positive_and_xor_is_non_unate():
    assert logic.timing_sense(logic.parse("A"), ["A"], "A") == "positive_unate"
    assert logic.timing_sense(logic.parse("A^B"), ["A", "B"], "A") == "non_unate"


def test_unread_pin_has_no_sense():
    assert logic.timing_sense(logic.parse("A"), ["A", "B"], "B") is None


@pytest.mark.parametrize("text", ["", "A &", "(A", "A $ B", "A)", "&A"])
def test_garbled_function_is_refused(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_function_that_is_not_text_is_refused():
    with pytest.raises(logic.FunctionError):
        logic.parse(None)


def test_pin_without_a_level_is_refused():
    with pytest.raises(logic.FunctionError, match="pin B"):
        logic.evaluate(logic.parse("A&B"), {"A": 1})


def test_when_condition():
    assert logic.when({"A": 0, "B": 1}) == "!A&B"
