import json
import re
from pathlib import Path

import pytest

from jeweller.arcs import Arc, arcs_for, evaluate, variables
from jeweller.liberty.read import CellView, Pin

CASES = Path(__file__).parent / "cases"


def cell(name, inputs, outputs):
    pins = {pin: Pin(pin, "input") for pin in inputs}
    for pin, function, three_state in outputs:
        pins[pin] = Pin(pin, "output", function=function, three_state=three_state)
    return CellView(name, 1.0, {"VGND": ("VGND", "primary_ground"), "VPWR": ("VPWR", "primary_power")}, pins)


def combinational(name, inputs, **functions):
    return cell(name, inputs, [(pin, function, None) for pin, function in functions.items()])


def read_case(path):
    data = json.loads(path.read_text())
    pins = {entry["name"]: Pin(**entry) for entry in data["pins"]}
    pg_pins = {name: tuple(value) for name, value in data["pg_pins"].items()}
    return CellView(data["name"], data["area"], pg_pins, pins)


def by_key(arcs):
    return {arc.key: arc for arc in arcs}


A221OI = "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"
MUX2I = "(!A0&!S) | (!A1&S)"
SUM = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"
COUT = "(A&B) | (A&CIN) | (B&CIN)"
O2BB2A = "(!A1_N&B1) | (!A2_N&B1) | (!A1_N&B2) | (!A2_N&B2)"


# parser

@pytest.mark.parametrize("expression, assignment, expected", [
    ("(!A)", {"A": 0}, 1),
    ("(!A)", {"A": 1}, 0),
    ("A'", {"A": 1}, 0),
    ("(A&B)'", {"A": 1, "B": 1}, 0),
    ("!A'", {"A": 1}, 1),
    ("A B", {"A": 1, "B": 1}, 1),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A*B", {"A": 1, "B": 0}, 0),
    ("A&B", {"A": 1, "B": 1}, 1),
    ("A|B", {"A": 0, "B": 1}, 1),
    ("A+B", {"A": 0, "B": 0}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A^B", {"A": 0, "B": 1}, 1),
    ("0", {}, 0),
    ("1", {}, 1),
    ("A | 1", {"A": 0}, 1),
    ("A & 0", {"A": 1}, 0),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A^B&C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A^B C", {"A": 1, "B": 0, "C": 1}, 1),
    ("!A^B", {"A": 1, "B": 1}, 1),
    ("A' B + C", {"A": 0, "B": 1, "C": 0}, 1),
    (A221OI, {"A1": 1, "A2": 1, "B1": 0, "B2": 0, "C1": 0}, 0),
    (A221OI, {"A1": 1, "A2": 0, "B1": 1, "B2": 0, "C1": 0}, 1),
    (SUM, {"A": 1, "B": 1, "CIN": 1}, 1),
    (SUM, {"A": 1, "B": 1, "CIN": 0}, 0),
])
def test_evaluate(expression, assignment, expected):
    assert evaluate(expression, assignment) == expected


def test_variables_in_order_of_appearance():
    assert variables(A221OI) == ["A1", "B1", "C1", "B2", "A2"]
    assert variables("(TE_B)") == ["TE_B"]
    assert variables("A & 1") == ["A"]


@pytest.mark.parametrize("garbled", ["(A&B", "A&B)", "A & & B", "A |", "^A", "A $ B", "A1&B[0]", "", "10"])
def test_garbled_function_raises_naming_it(garbled):
    with pytest.raises(ValueError, match=re.escape(repr(garbled))):
        evaluate(garbled, {"A": 1, "B": 1, "A1": 1})


def test_missing_or_bad_value_raises():
    with pytest.raises(ValueError, match="B"):
        evaluate("A&B", {"A": 1})
    with pytest.raises(ValueError):
        evaluate("A", {"A": 2})


# arcs

def test_clkinv_8():
    arcs = arcs_for(combinational("clkinv_8", ["A"], Y="(!A)"))
    assert arcs == [Arc("clkinv_8", "A", "Y", "negative_unate", "combinational", ((),))]
    assert arcs[0].edges == ("fall", "rise")
    assert arcs[0].key == "A-Y/negative_unate/combinational"


def test_a221oi_1():
    arcs = arcs_for(combinational("a221oi_1", ["A1", "A2", "B1", "B2", "C1"], Y=A221OI))
    assert [arc.related_pin for arc in arcs] == ["A1", "A2", "B1", "B2", "C1"]
    assert {arc.timing_sense for arc in arcs} == {"negative_unate"}
    assert arcs[0].side_states == (
        (("A2", 1), ("B1", 0), ("B2", 0), ("C1", 0)),
        (("A2", 1), ("B1", 0), ("B2", 1), ("C1", 0)),
        (("A2", 1), ("B1", 1), ("B2", 0), ("C1", 0)),
    )
    assert arcs[2].side_states == (
        (("A1", 0), ("A2", 0), ("B2", 1), ("C1", 0)),
        (("A1", 0), ("A2", 1), ("B2", 1), ("C1", 0)),
        (("A1", 1), ("A2", 0), ("B2", 1), ("C1", 0)),
    )
    assert len(arcs[4].side_states) == 9
    assert sum(len(arc.side_states) for arc in arcs) == 21


def test_mux2i_2():
    arcs = arcs_for(combinational("mux2i_2", ["A0", "A1", "S"], Y=MUX2I))
    assert [arc.key for arc in arcs] == [
        "A0-Y/negative_unate/combinational",
        "A1-Y/negative_unate/combinational",
        "S-Y/positive_unate/combinational",
        "S-Y/negative_unate/combinational",
    ]
    assert arcs[0].side_states == ((("A1", 0), ("S", 0)), (("A1", 1), ("S", 0)))
    assert arcs[1].side_states == ((("A0", 0), ("S", 1)), (("A0", 1), ("S", 1)))
    assert arcs[2].side_states == ((("A0", 1), ("A1", 0)),)
    assert arcs[3].side_states == ((("A0", 0), ("A1", 1)),)
    assert arcs[2].edges == ("rise", "fall")


def test_fa_1():
    arcs = arcs_for(combinational("fa_1", ["A", "B", "CIN"], COUT=COUT, SUM=SUM))
    cout = [arc for arc in arcs if arc.output == "COUT"]
    total = [arc for arc in arcs if arc.output == "SUM"]
    assert arcs == cout + total
    assert [arc.related_pin for arc in cout] == ["A", "B", "CIN"]
    assert {arc.timing_sense for arc in cout} == {"positive_unate"}
    assert cout[0].side_states == ((("B", 0), ("CIN", 1)), (("B", 1), ("CIN", 0)))
    assert [(arc.related_pin, arc.timing_sense) for arc in total] == [
        (pin, sense) for pin in ("A", "B", "CIN") for sense in ("positive_unate", "negative_unate")]
    keys = by_key(total)
    assert keys["A-SUM/positive_unate/combinational"].side_states == ((("B", 0), ("CIN", 0)), (("B", 1), ("CIN", 1)))
    assert keys["A-SUM/negative_unate/combinational"].side_states == ((("B", 0), ("CIN", 1)), (("B", 1), ("CIN", 0)))
    assert sum(len(arc.side_states) for arc in arcs) == 18


def test_xor_case():
    arcs = arcs_for(read_case(CASES / "arcs_xor.json"))
    assert [(arc.related_pin, arc.timing_sense, arc.side_states) for arc in arcs] == [
        ("A", "positive_unate", ((("B", 0),),)),
        ("A", "negative_unate", ((("B", 1),),)),
        ("B", "positive_unate", ((("A", 0),),)),
        ("B", "negative_unate", ((("A", 1),),)),
    ]


def test_o2bb2a_1():
    arcs = by_key(arcs_for(combinational("o2bb2a_1", ["A1_N", "A2_N", "B1", "B2"], X=O2BB2A)))
    assert sorted(arcs) == sorted([
        "A1_N-X/negative_unate/combinational", "A2_N-X/negative_unate/combinational",
        "B1-X/positive_unate/combinational", "B2-X/positive_unate/combinational"])
    assert arcs["A1_N-X/negative_unate/combinational"].side_states == (
        (("A2_N", 1), ("B1", 0), ("B2", 1)),
        (("A2_N", 1), ("B1", 1), ("B2", 0)),
        (("A2_N", 1), ("B1", 1), ("B2", 1)),
    )
    assert arcs["B1-X/positive_unate/combinational"].side_states == (
        (("A1_N", 0), ("A2_N", 0), ("B2", 0)),
        (("A1_N", 0), ("A2_N", 1), ("B2", 0)),
        (("A1_N", 1), ("A2_N", 0), ("B2", 0)),
    )


def test_ebufn_2():
    arcs = arcs_for(cell("ebufn_2", ["A", "TE_B"], [("Z", "(A)", "(TE_B)")]))

    # a three-state arc's states are pairs in the order of its edges: the disable arc's rise (0 to Z) starts from
    # Z driven low and the enable arc's fall (Z to 0) ends there, so both pairs hold A = 0 first
    assert [(arc.related_pin, arc.timing_sense, arc.timing_type, arc.edges, arc.side_states) for arc in arcs] == [
        ("A", "positive_unate", "combinational", ("rise", "fall"), ((("TE_B", 0),),)),
        ("TE_B", "positive_unate", "three_state_disable", ("rise", "fall"), (((("A", 0),), (("A", 1),)),)),
        ("TE_B", "negative_unate", "three_state_enable", ("fall", "rise"), (((("A", 0),), (("A", 1),)),)),
    ]


def test_active_high_enable_gives_positive_enable_arc():
    arcs = by_key(arcs_for(cell("ebuf_case", ["A", "TE"], [("Z", "(A)", "(!TE)")])))
    assert arcs["A-Z/positive_unate/combinational"].side_states == ((("TE", 1),),)

    # rise first for the positive enable (Z to 1 with A = 1), fall first for the negative disable (1 to Z, A = 1)
    assert arcs["TE-Z/positive_unate/three_state_enable"].side_states == (((("A", 1),), (("A", 0),)),)
    assert arcs["TE-Z/negative_unate/three_state_disable"].side_states == (((("A", 1),), (("A", 0),)),)


def test_three_state_pairs_repeat_the_shorter_side():
    arcs = by_key(arcs_for(cell("and_case", ["A", "B", "TE_B"], [("Z", "(A&B)", "(TE_B)")])))
    high = (("A", 1), ("B", 1))
    assert arcs["TE_B-Z/negative_unate/three_state_enable"].side_states == (
        ((("A", 0), ("B", 0)), high), ((("A", 0), ("B", 1)), high), ((("A", 1), ("B", 0)), high))
    assert arcs["TE_B-Z/positive_unate/three_state_disable"].side_states == (
        ((("A", 0), ("B", 0)), high), ((("A", 0), ("B", 1)), high), ((("A", 1), ("B", 0)), high))


@pytest.mark.parametrize("three_state", ["(TE_B|EN)", "(TE_B&!EN)", "(TE_B^EN)", "!(TE_B&EN)"])
def test_enable_of_more_than_one_pin_raises(three_state):
    with pytest.raises(ValueError, match="not a single enable pin"):
        arcs_for(cell("bad_case", ["A", "TE_B", "EN"], [("Z", "(A)", three_state)]))


def test_three_state_output_that_never_drives_one_raises():
    with pytest.raises(ValueError, match="no state of the other inputs drives 1"):
        arcs_for(cell("bad_case", ["A", "TE_B"], [("Z", "(A&!A)", "(TE_B)")]))


def test_unused_pin_gets_no_side_state():
    arcs = arcs_for(combinational("inv_case", ["A", "B"], Y="(!A)"))
    assert [(arc.related_pin, arc.side_states) for arc in arcs] == [("A", ((),))]


@pytest.mark.parametrize("function, three_state", [("(A&C)", None), ("(!Y)", None), ("(A)", "(EN)")])
def test_function_naming_a_missing_input_raises(function, three_state):
    with pytest.raises(ValueError, match="not an input"):
        arcs_for(cell("bad_case", ["A", "B"], [("Y", function, three_state)]))


@pytest.mark.parametrize("function", ["(A&B", "A && B", "A # B"])
def test_garbled_cell_function_raises(function):
    with pytest.raises(ValueError, match="function"):
        arcs_for(combinational("bad_case", ["A", "B"], Y=function))
