import pytest

from galder.views.logic import Expression, Logic, LogicError, cover

NCL2OF2 = ["- - L : L", "H H H : H", "L L H : L", "H L H : N", "L H H : N"]
DOMINO = ["L - - : L", "H H H : H", "H L - : N", "H - L : N"]


@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 1}, 0),
    ("A'", {"A": 0}, 1),
    ("A & B | !C", {"A": 0, "B": 1, "C": 0}, 1),
    ("(A+B)*C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A B", {"A": 1, "B": 1}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("1", {}, 1),
])
def test_expression(text, values, expected):
    assert Expression(text)(values) == expected


@pytest.mark.parametrize("text", ["A & & B", "A $ B", "(A | B", "", "A B)"])
def test_garbled_expression(text):
    with pytest.raises(LogicError):
        Expression(text)


def test_space_after_the_last_name():
    # the tokenizer's catch-all group takes the trailing space on its own
    assert Expression("A & B ")({"A": 1, "B": 1}) == 1


def test_function_names_an_input():
    with pytest.raises(LogicError, match="not inputs"):
        Logic("X", ["A"], functions={"Y": "A & B"})


def test_threshold_gate_arcs():
    logic = Logic("R", ["A", "B", "RESET_B"], tables={"Q": NCL2OF2})
    arcs = {(arc.pin, arc.input_edge, arc.output_edge, arc.side) for arc in logic.arcs()}
    assert ("A", "rise", "rise", (1, 1)) in arcs
    assert ("A", "fall", "fall", (0, 1)) in arcs
    assert ("RESET_B", "rise", "rise", (1, 1)) in arcs
    assert {side for pin, _, edge, side in arcs if pin == "RESET_B" and edge == "fall"} == {(1, 1), (0, 1), (1, 0)}
    assert not logic.combinational()
    assert logic.unateness("A", "Q") == "positive_unate"


def test_xor_input_and_unused_input_are_non_unate():
    logic = Logic("X", ["A", "B", "C"], functions={"Y": "!A", "Z": "A ^ B"})
    assert logic.unateness("A", "Y") == "negative_unate"
    assert logic.unateness("A", "Z") == "non_unate"
    assert logic.unateness("C", "Y") == "non_unate"


def test_precharge_keeps_inputs_rising():
    logic = Logic("D", ["CLK", "A", "B"], tables={"X": DOMINO}, precharge="!CLK")
    arcs = {(arc.pin, arc.input_edge) for arc in logic.arcs()}
    assert arcs == {("CLK", "rise"), ("CLK", "fall"), ("A", "rise"), ("B", "rise")}
    assert logic.combinational()
    assert cover(logic.inputs, logic.truth("X")) == "CLK & A & B"


def test_without_precharge_the_domino_holds():
    logic = Logic("D", ["CLK", "A", "B"], tables={"X": DOMINO})
    assert not logic.combinational()


def test_paths_start_at_a_set_vector():
    logic = Logic("R", ["A", "B", "RESET_B"], tables={"Q": NCL2OF2})
    for arc in logic.arcs():
        assert arc.path[0] == (0, 0, 0)
        for earlier, later in zip(arc.path, arc.path[1:]):
            assert sum(a != b for a, b in zip(earlier, later)) == 1


def test_rows_that_disagree():
    with pytest.raises(LogicError, match="disagree"):
        Logic("X", ["A"], tables={"Y": ["H : H", "- : L"]})


def test_rows_that_leave_a_vector_out():
    with pytest.raises(LogicError, match="no row"):
        Logic("X", ["A", "B"], tables={"Y": ["H H : H", "L L : L"]})


def test_garbled_row():
    with pytest.raises(LogicError, match="cannot read"):
        Logic("X", ["A"], tables={"Y": ["H H : H"]})


def test_no_start():
    with pytest.raises(LogicError, match="no known start"):
        Logic("X", ["A"], tables={"Y": ["- : N"]}).start()


@pytest.mark.parametrize("ones, expected", [
    ([(1, 1)], "A & B"),
    ([(0, 1), (1, 0), (1, 1)], "A | B"),
    ([(0, 1), (1, 0)], "A & !B | !A & B"),
    ([], "0"),
    ([(0, 0), (0, 1), (1, 0), (1, 1)], "1"),
])
def test_cover(ones, expected):
    assert cover(["A", "B"], ones) == expected


def test_cover_keeps_the_inputs_after_a_merged_one():
    assert cover(["A", "B", "C"], [(0, 0, 0), (1, 0, 0)]) == "!B & !C"
    assert cover(["A", "B", "C"], [(0, 1, 1), (1, 1, 1)]) == "B & C"


def test_from_options_checks_pins():
    options = {"pins": {"A": "input", "Y": "output"}, "logic": {"function": {"Z": "!A"}}}
    with pytest.raises(LogicError, match="not an output"):
        Logic.from_options("X", options)
