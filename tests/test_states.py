# ------------------------------------------------------------------
# test_states.py: states, when strings and functions
# ------------------------------------------------------------------
import pytest

from instateleak import states
from instateleak.states import ExpressionError


def test_a21oi_has_eight_states_and_inv_two():
    assert len(states.combinational(["A1", "A2", "B1"])) == 8
    assert len(states.combinational(["A"])) == 2


@pytest.mark.parametrize("pins", [["A1", "A2", "B1"], ["A"]])
def test_when_strings_parse_back_to_their_states(pins):
    every = states.combinational(pins)
    for state in every:
        assert states.states_of(state.when, pins) == [state]


def test_liberty_operators():
    pins = ["A", "B", "C"]
    assert states.truth("A*B+C", pins) == states.truth("(A&B)|C", pins)
    assert states.truth("A' B", pins) == states.truth("!A&B", pins)
    assert states.truth("A^B", pins) == states.truth("(A&!B)|(!A&B)", pins)


@pytest.mark.parametrize("text", ["A&", "(A|B", "A&&B", "A$B", ""])
def test_garbled_expression_fails(text):
    with pytest.raises(ExpressionError):
        states.truth(text, ["A", "B"])


def test_expression_naming_an_unknown_pin_fails():
    with pytest.raises(ExpressionError):
        states.truth("A&D", ["A", "B"])


def test_function_from_a21oi_truth_table():
    pins = ["A1", "A2", "B1"]
    bits = states.truth("!((A1&A2)|B1)", pins)
    text = states.function_text(bits, pins)
    assert states.truth(text, pins) == bits


@pytest.mark.parametrize("reference", ["A&B", "!(A&B)", "A^B", "A|!B", "!A", "A"])
def test_function_round_trip(reference):
    pins = ["A", "B"]
    bits = states.truth(reference, pins)
    assert states.truth(states.function_text(bits, pins), pins) == bits


def test_unateness():
    pins = ["A", "B"]
    assert states.unateness(states.truth("!(A&B)", pins), pins, "A") == "negative_unate"
    assert states.unateness(states.truth("A&B", pins), pins, "B") == "positive_unate"
    assert states.unateness(states.truth("A^B", pins), pins, "A") == "non_unate"


# ------------------------------------------------------------------
# flip-flop states
# ------------------------------------------------------------------

def test_flip_flop_state_counts():
    assert len(states.sequential(["CLK", "D", "SCD", "SCE"], "Q")) == 32
    assert len(states.sequential(["CLK", "D"], "Q")) == 8
    assert len(states.sequential(["CLK", "D", "RESET_B"], "Q", clear="!RESET_B")) == 12


def test_a_clear_forces_the_stored_bit():
    found = states.sequential(["CLK", "D", "RESET_B"], "Q", clear="!RESET_B")
    assert not [state for state in found if state.levels["RESET_B"] == 0 and state.levels["Q"] == 1]
    assert len([state for state in found if state.levels["RESET_B"] == 0]) == 4
    assert "!CLK&!D&!RESET_B&!Q" in [state.when for state in found]
    preset = states.sequential(["CLK", "D", "SET_B"], "Q", preset="!SET_B")
    assert not [state for state in preset if state.levels["SET_B"] == 0 and state.levels["Q"] == 0]


def test_clear_and_preset_together_or_on_no_pin_are_refused():
    with pytest.raises(states.ExpressionError):
        states.sequential(["CLK", "R", "S"], "Q", clear="R", preset="S")
    with pytest.raises(states.ExpressionError):
        states.sequential(["CLK", "D"], "Q", clear="!RESET_B")
