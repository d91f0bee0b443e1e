# ----------------------------------------------------------------------------
# test_logic.py : Liberty expressions, cell functions and arcs
# ----------------------------------------------------------------------------

import itertools

import pytest

from shade import logic
from shade.cells import CELLS
from shade.logic import Expression, LogicError


def truth(text, pins):
    expression = Expression(text)
    return [expression.value(dict(zip(pins, bits))) for bits in itertools.product((0, 1), repeat=len(pins))]


# ---------------------------------------------------------------- expressions

@pytest.mark.parametrize("text, table", [
    ("!A", [1, 0]),
    ("A'", [1, 0]),
    ("!(A&B)", [1, 1, 1, 0]),
    ("(A*B)'", [1, 1, 1, 0]),
    ("A|B", [0, 1, 1, 1]),
    ("A+B", [0, 1, 1, 1]),
    ("A^B", [0, 1, 1, 0]),
])
def test_operators(text, table):
    pins = sorted(Expression(text).pins())
    assert truth(text, pins) == table


def test_precedence_and_binds_tighter_than_or():
    assert truth("A|B&C", ["A", "B", "C"]) == truth("A|(B&C)", ["A", "B", "C"])
    assert truth("!A&B", ["A", "B"]) == [0, 1, 0, 0]


def test_constants():
    assert Expression("1").value({}) == 1
    assert Expression("0").value({}) == 0
    assert Expression("1").verilog() == "1'b1"


def test_verilog_text():
    assert Expression("!(A&B)").verilog() == "~(A & B)"


@pytest.mark.parametrize("text", ["", "A&", "(A", "A)", "A $ B", "&A", "A B"])
def test_garbled_expressions_fail(text):
    with pytest.raises(LogicError):
        Expression(text)


def test_missing_pin_in_state_fails():
    with pytest.raises(LogicError, match="needs pin B"):
        Expression("A&B").value({"A": 1})


def test_condition_text():
    assert logic.condition({"A": 1, "B": 0}) == "A&!B"


# ---------------------------------------------------------------- cells and arcs

def test_every_cell_has_a_function():
    for name in CELLS:
        logic.load(name)


def test_nand2_arcs_and_side_states():
    nand = logic.load("shade33_nand2_1")
    arcs = nand.arcs()
    assert [(a.pin, a.output, a.sense, a.sides) for a in arcs] == [
        ("A", "Y", "negative_unate", [{"B": 1}]),
        ("B", "Y", "negative_unate", [{"A": 1}]),
    ]


def test_buffer_is_positive_unate():
    (arc,) = logic.load("shade33_buf_1").arcs()
    assert arc.sense == "positive_unate"


def test_several_side_states_are_all_kept():
    cell = logic.Cell("or3", ["Y", "A", "B", "C"], ["A", "B", "C"], {"Y": Expression("A|B|C")})
    arc = cell.arcs()[0]
    assert arc.sides == [{"B": 0, "C": 0}]
    cell = logic.Cell("and_or", ["Y", "A", "B", "C"], ["A", "B", "C"], {"Y": Expression("A&(B|C)")})
    assert cell.arcs()[0].sides == [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]


def test_non_unate_arc_fails():
    cell = logic.Cell("xor", ["Y", "A", "B"], ["A", "B"], {"Y": Expression("A^B")})
    with pytest.raises(LogicError, match="not unate"):
        cell.arcs()


def test_tie_and_filler_have_no_arcs():
    assert logic.load("shade33_tiehi").arcs() == []
    assert logic.load("shade33_fill_1").filler


def test_function_of_an_unknown_output_fails(tmp_path):
    functions = tmp_path / "functions.toml"
    functions.write_text('[shade33_inv_1]\nZ = "!A"\n')
    with pytest.raises(LogicError, match="do not match the CDL outputs"):
        logic.load("shade33_inv_1", functions, logic.FUNCTIONS.parent / "shade33_inv_1.cdl")


def test_function_naming_a_pin_that_is_not_an_input_fails(tmp_path):
    functions = tmp_path / "functions.toml"
    functions.write_text('[shade33_inv_1]\nY = "!C"\n')
    with pytest.raises(LogicError, match="not inputs"):
        logic.load("shade33_inv_1", functions, logic.FUNCTIONS.parent / "shade33_inv_1.cdl")


def test_missing_or_garbled_function_file_fails(tmp_path):
    with pytest.raises(LogicError, match="cannot read"):
        logic.load("shade33_inv_1", tmp_path / "absent.toml")
    garbled = tmp_path / "functions.toml"
    garbled.write_text("[shade33_inv_1\n")
    with pytest.raises(LogicError, match="cannot read"):
        logic.load("shade33_inv_1", garbled)
    garbled.write_text('[shade33_nand2_1]\nY = "!(A&B)"\n')
    with pytest.raises(LogicError, match="no entry"):
        logic.load("shade33_inv_1", garbled)


# ---------------------------------------------------------------- latches

LATCH     = "shade33_dlat_1"
LATCH_CDL = logic.FUNCTIONS.parent / f"{LATCH}.cdl"


def latch_entry(tmp_path, text):
    functions = tmp_path / "functions.toml"
    functions.write_text(f"[{LATCH}]\n{text}\n")
    return logic.load(LATCH, functions, LATCH_CDL)


def test_latch_loads_with_its_pins_and_state():
    cell = logic.load(LATCH)
    assert (cell.latch.enable, cell.latch.data_in, cell.latch.state) == ("GATE", "D", "IQ")
    assert cell.outputs["Q"].text == "IQ"
    assert [(a.pin, a.output, a.sense, a.sides) for a in cell.arcs()] == [("D", "Q", "positive_unate", [{"GATE": 1}])]


def test_latch_states_hold_either_value_only_while_opaque():
    cell = logic.load(LATCH)
    held = [(state["D"], state["GATE"], cell.value("Q", state, stored)) for state, stored in cell.held_states()]
    assert held == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
    with pytest.raises(LogicError, match="stored value"):
        cell.value("Q", {"D": 1, "GATE": 0})


def test_combinational_cell_ignores_a_stored_value():
    assert logic.load("shade33_buf_1").value("X", {"A": 1}, stored=0) == 1


@pytest.mark.parametrize("latch, message", [
    ('{ enable = "CLK", data_in = "D" }', "not an input"),
    ('{ enable = "GATE", data_in = "Q" }', "not an input"),
    ('{ enable = "GATE", data_in = "GATE" }', "both GATE"),
    ('{ enable = "GATE" }', "exactly enable, data_in"),
    ('{ enable = "GATE", data_in = "D", clear = "R" }', "exactly enable, data_in"),
    ('"GATE"', "exactly enable, data_in"),
])
def test_latch_entry_naming_unknown_pins_or_keys_fails(tmp_path, latch, message):
    with pytest.raises(LogicError, match=message):
        latch_entry(tmp_path, f'Q = "IQ"\nlatch = {latch}')


def test_unknown_key_beside_a_latch_fails(tmp_path):
    with pytest.raises(LogicError, match="do not match the CDL outputs"):
        latch_entry(tmp_path, 'Q = "IQ"\nlatch = { enable = "GATE", data_in = "D" }\nclock = "GATE"')


def test_state_without_a_latch_entry_fails(tmp_path):
    with pytest.raises(LogicError, match="not inputs"):
        latch_entry(tmp_path, 'Q = "IQ"')
