# ==============================================================================
#  test_cells.py  cell function, pin directions and arc states
# ==============================================================================

from itertools import product
from pathlib import Path
from types import SimpleNamespace

import pytest

from ebbcurrent import cells, netlist, spice
from ebbcurrent.cells import (LogicError, arc_states, evaluate, pin_directions, read_levels,
                              sop_function, truth_table)

CASES  = Path(__file__).parent / "cases"
PREFIX = "sky130_fd_sc_hd__"
NAND2  = PREFIX + "nand2_1"
VDD    = 1.8                           # V, tt corner

# Each cell as its inputs, each output as a function of the input levels, and
# its number of arc states.
REFERENCE = {
    "clkinv_8": (("A",),              {"Y": lambda A: 1 - A},                                   1),
    "buf_1":    (("A",),              {"X": lambda A: A},                                       1),
    "nand2_1":  (("A", "B"),          {"Y": lambda A, B: 1 - (A & B)},                          2),
    "nor3_1":   (("A", "B", "C"),     {"Y": lambda A, B, C: 1 - (A | B | C)},                   3),
    "a21oi_2":  (("A1", "A2", "B1"),  {"Y": lambda A1, A2, B1: 1 - ((A1 & A2) | B1)},           5),
    "mux2i_1":  (("A0", "A1", "S"),   {"Y": lambda A0, A1, S: 1 - (A1 if S else A0)},           6),
    "xnor2_1":  (("A", "B"),          {"Y": lambda A, B: 1 - (A ^ B)},                          4),
    "fa_1":     (("A", "B", "CIN"),   {"COUT": lambda A, B, CIN: int(A + B + CIN >= 2),
                                       "SUM":  lambda A, B, CIN: A ^ B ^ CIN},                 18),
}


# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

def vectors(inputs):
    """Level maps in vector order, first input as the top bit."""
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def reference_truth(inputs, functions):
    return {output: tuple(function(**levels) for levels in vectors(inputs))
            for output, function in functions.items()}


def function_truth(function, inputs):
    return tuple(evaluate(function, levels) for levels in vectors(inputs))


# ------------------------------------------------------------------------------
#  nand2_1 through ngspice
# ------------------------------------------------------------------------------

def test_nand2_function_from_ngspice(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    header = spice.model_header("tt")
    logic = cells.characterise_logic([NAND2], "tt", header, tmp_path)[NAND2]

    assert (logic.inputs, logic.outputs) == (("A", "B"), ("Y",))
    expected = function_truth("!(A&B)", logic.inputs)
    assert logic.truth["Y"] == expected
    assert function_truth(logic.functions["Y"], logic.inputs) == expected

    assert [(state.pin, state.sense, state.when) for state in logic.states] == [
        ("A", "negative_unate", "B"),
        ("B", "negative_unate", "A"),
    ]
    assert logic.first_state("B").sdf_cond == "A == 1'b1"


# ------------------------------------------------------------------------------
#  Level classification
# ------------------------------------------------------------------------------

def test_mid_rail_output_fails():
    with pytest.raises(LogicError, match=r"sky130_fd_sc_hd__nand2_1: output Y is 0\.9 V at A=1 B=0"):
        truth_table(NAND2, ("A", "B"), ("Y",), {"Y": (1.8, 1.8, 0.9, 0.0)}, VDD)


# The bounds at VDD 1.8 V are 0.18 V and 1.62 V.
@pytest.mark.parametrize("volts", [0.181, 1.619])
def test_level_just_inside_the_band_fails(volts):
    with pytest.raises(LogicError, match=rf"{volts:g} V at A=0 B=1"):
        truth_table(NAND2, ("A", "B"), ("Y",), {"Y": (1.8, volts, 1.8, 0.0)}, VDD)


def test_levels_past_the_bounds_pass():
    levels = {"Y": (1.621, 1.63, 0.17, 0.179)}
    assert truth_table(NAND2, ("A", "B"), ("Y",), levels, VDD) == {"Y": (1, 1, 0, 0)}


def test_constant_output_fails():
    with pytest.raises(LogicError, match="constant 1"):
        sop_function(("A", "B"), (1, 1, 1, 1))


# ------------------------------------------------------------------------------
#  Cell names and data files
# ------------------------------------------------------------------------------

def test_unknown_cell_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match=f"no netlist for cell {PREFIX}nosuch_1"):
        cells.characterise_logic([PREFIX + "nosuch_1"], "tt", "", tmp_path)


def test_unknown_kit_fails():
    with pytest.raises(netlist.NetlistError, match="kit nokit is not supported"):
        netlist.read_cell(NAND2, kit="nokit")


@pytest.mark.parametrize("case, message", [("short", "3 rows, expected 4"),
                                           ("garbled", "unparsed line '2 high'")])
def test_bad_level_file_fails(case, message):
    result = SimpleNamespace(path=lambda name: CASES / f"cells_nand2_{case}.dat")
    with pytest.raises(spice.SimulationError, match=message):
        read_levels(netlist.read_cell(NAND2), result)


# ------------------------------------------------------------------------------
#  Arc states from truth tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("short_name", REFERENCE)
def test_arc_states_of_library_cell(short_name):
    inputs, functions, count = REFERENCE[short_name]
    truth = reference_truth(inputs, functions)
    states = arc_states(PREFIX + short_name, inputs, tuple(functions), truth)
    assert len(states) == count
    assert len({state.label for state in states}) == count

    for state in states:
        function = sop_function(inputs, truth[state.output])
        assert function_truth(function, inputs) == truth[state.output]

        # the sense holds in the when state, and the when names only that state
        side = dict(state.side)
        low = evaluate(function, {**side, state.pin: 0})
        high = evaluate(function, {**side, state.pin: 1})
        assert low != high
        assert state.sense == ("positive_unate" if high else "negative_unate")
        if side:
            others = [name for name in inputs if name != state.pin]
            matches = [levels for levels in vectors(others) if evaluate(state.when, levels)]
            assert matches == [side]
        else:
            assert state.when == state.sdf_cond == ""


def test_library_arc_state_count():
    total = sum(len(arc_states(name, inputs, tuple(functions), reference_truth(inputs, functions)))
                for name, (inputs, functions, _) in REFERENCE.items())
    assert total == 40


def test_xnor2_senses_both_ways():
    inputs, functions, _ = REFERENCE["xnor2_1"]
    states = arc_states(PREFIX + "xnor2_1", inputs, ("Y",), reference_truth(inputs, functions))
    assert [(state.pin, state.side, state.sense, state.sdf_cond) for state in states] == [
        ("A", (("B", 0),), "negative_unate", "B == 1'b0"),
        ("A", (("B", 1),), "positive_unate", "B == 1'b1"),
        ("B", (("A", 0),), "negative_unate", "A == 1'b0"),
        ("B", (("A", 1),), "positive_unate", "A == 1'b1"),
    ]


def test_side_state_order_and_names():
    inputs, functions, _ = REFERENCE["a21oi_2"]
    states = arc_states(PREFIX + "a21oi_2", inputs, ("Y",), reference_truth(inputs, functions))
    assert [(state.label, state.when) for state in states] == [
        ("A1_to_Y_A21_B10", "A2&!B1"),
        ("A2_to_Y_A11_B10", "A1&!B1"),
        ("B1_to_Y_A10_A20", "!A1&!A2"),
        ("B1_to_Y_A10_A21", "!A1&A2"),
        ("B1_to_Y_A11_A20", "A1&!A2"),
    ]
    assert states[3].sdf_cond == "A1 == 1'b0 && A2 == 1'b1"


# ------------------------------------------------------------------------------
#  Pin directions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("short_name", REFERENCE)
def test_pin_directions_of_kit_cell(short_name):
    inputs, functions, _ = REFERENCE[short_name]
    assert pin_directions(netlist.read_cell(PREFIX + short_name)) == (inputs, tuple(functions))


def test_port_reaching_nothing_fails():
    path = CASES / "cells_floating_port.spice"
    cell = netlist.parse_subckts(path.read_text(), path)["spare_inv"]
    with pytest.raises(LogicError, match="spare_inv: port SPARE reaches no gate"):
        pin_directions(cell)


# ------------------------------------------------------------------------------
#  Function evaluator
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("function, levels, value", [
    ("!A | !B",                 {"A": 1, "B": 1},            0),
    ("(!A1&!B1) | (!A2&!B1)",   {"A1": 1, "A2": 0, "B1": 0}, 1),
    ("A | B & C",               {"A": 0, "B": 1, "C": 0},    0),
    ("A ^ B & C",               {"A": 1, "B": 1, "C": 0},    0),
    ("!(A ^ B)",                {"A": 1, "B": 1},            1),
    ("!!CIN",                   {"CIN": 0},                  0),
])
def test_evaluate(function, levels, value):
    assert evaluate(function, levels) == value


@pytest.mark.parametrize("function", ["A & | B", "(A", "A)", "A B", "", "A + B", "!"])
def test_garbled_function_fails(function):
    with pytest.raises(LogicError):
        evaluate(function, {"A": 1, "B": 0})


def test_pin_without_level_fails():
    with pytest.raises(LogicError, match="pin C"):
        evaluate("A & C", {"A": 1})
