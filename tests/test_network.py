import re

import pytest

from wucml.cells.buf import cml_buf
from wucml.netlist import devices as netlist_devices
from wucml.network import (NetworkError, Pair, check, conducts, devices, evaluate,
                           parse_function, pull_networks, tree)

AND2 = [("B", "P", "T"), ("B_N", "Y", "T"), ("A", "Y_N", "P"), ("A_N", "Y", "P")]
SHIFTED = {"A": ("A", True), "A_N": ("A", False), "BS": ("B", True), "BS_N": ("B", False)}


def and2_netlist(fingers=4):
    return [
        ("load_y", "pmos", "Y", "VBP", "VDD", "VDD", 4.0, 0.13, 2),
        ("load_yn", "pmos", "Y_N", "VBP", "VDD", "VDD", 4.0, 0.13, 2),
        ("pair_a", "nmos", "Y_N", "A", "P", "VSS", 8.0, 0.13, fingers),
        ("pair_an", "nmos", "Y", "A_N", "P", "VSS", 8.0, 0.13, fingers),
        ("pair_b", "nmos", "P", "BS", "T", "VSS", 8.0, 0.13, fingers),
        ("pair_bn", "nmos", "Y", "BS_N", "T", "VSS", 8.0, 0.13, fingers),
        ("hold", "nmos", "T", "VDD", "TT", "VSS", 4.0, 0.13, 2),
        ("tail", "nmos", "TT", "VBN", "VSS", "VSS", 16.0, 0.5, 8),
    ]


# PARSER

@pytest.mark.parametrize("text, expected", [
    ("~A&B|C", ("or", ("and", ("not", ("input", "A")), ("input", "B")), ("input", "C"))),
    ("A|B^C&D", ("or", ("input", "A"), ("xor", ("input", "B"), ("and", ("input", "C"), ("input", "D"))))),
    ("~(A|B)", ("not", ("or", ("input", "A"), ("input", "B")))),
    ("A & 1 | 0", ("or", ("and", ("input", "A"), ("constant", True)), ("constant", False))),
])
def test_parse_precedence(text, expected):
    assert parse_function(text, ["A", "B", "C", "D"]) == expected


def test_evaluate():
    function = parse_function("~A & B | C ^ 1", ["A", "B", "C"])
    assert evaluate(function, {"A": False, "B": True, "C": True})
    assert not evaluate(function, {"A": True, "B": True, "C": True})
    assert evaluate(function, {"A": True, "B": False, "C": False})


@pytest.mark.parametrize("text", [
    "A + B", "A & C", "(A & B", "A & B)", "", "  ", "A &", "& A", "~", "A B", "A ~ B", "2", "()",
])
def test_parse_garbled(text):
    with pytest.raises(NetworkError, match=re.escape(repr(text))):
        parse_function(text, ["A", "B"])


@pytest.mark.parametrize("vector", [{"A": True}, {"A": True, "B": "x"}])
def test_evaluate_garbled_vector(vector):
    with pytest.raises(NetworkError):
        evaluate(parse_function("A & B", ["A", "B"]), vector)


# TREE

def test_tree_and2():
    pair = tree("A & B", ["A", "B"])
    assert pair == Pair("B", "T", Pair("A", "P", "Y_N", "Y"), "Y")
    assert devices(pair) == AND2


@pytest.mark.parametrize("text, levels, expected", [
    ("A", ["A"], Pair("A", "T", "Y_N", "Y")),
    ("A ^ B", ["A", "B"], Pair("B", "T", Pair("A", "P", "Y", "Y_N"), Pair("A", "P1", "Y_N", "Y"))),
    ("A | B", ["A", "B"], Pair("B", "T", "Y_N", Pair("A", "P", "Y_N", "Y"))),
    ("S & A | ~S & B", ["A", "B", "S"],
     Pair("S", "T", Pair("A", "P", "Y_N", "Y"), Pair("B", "P1", "Y_N", "Y"))),
])
def test_tree(text, levels, expected):
    assert tree(text, levels) == expected


@pytest.mark.parametrize("text, levels", [
    ("A & B", ["A"]), ("A", ["A", "B"]), ("A & B", ["A", "B", "A"]), ("A & B", []), ("A & B +", ["A", "B"]),
])
def test_tree_bad_levels(text, levels):
    with pytest.raises(NetworkError):
        tree(text, levels)


# CHECK

@pytest.mark.parametrize("text, levels", [("A & B", ["A", "B"]), ("A ^ B", ["A", "B"]),
                                          ("S & A | ~S & B", ["A", "B", "S"])])
def test_check_own_tree(text, levels):
    assert check(devices(tree(text, levels)), text, levels) == []


def test_check_netlist_form():
    assert check(and2_netlist(), "A & B", ["A", "B"], literals=SHIFTED) == []
    assert check(netlist_devices(cml_buf()), "A", ["A"]) == []


def test_check_stops_at_outputs():
    assert check(AND2 + [("VDD", "Y", "Y_N")], "A & B", ["A", "B"]) == []


@pytest.mark.parametrize("replace, add, expected", [
    ({2: ("A", "Y", "P"), 3: ("A_N", "Y_N", "P")}, [], [
        "A=0 B=1: current reaches Y_N, the function wants Y",
        "A=1 B=1: current reaches Y, the function wants Y_N"]),
    ({1: ("B_N", "Y_N", "T")}, [], [
        "A=0 B=0: current reaches Y_N, the function wants Y",
        "A=1 B=0: current reaches Y_N, the function wants Y"]),
    ({}, [("B_N", "Y_N", "T")], [
        "A=0 B=0: current reaches Y and Y_N",
        "A=1 B=0: current reaches Y and Y_N"]),
    ({3: None}, [], ["A=0 B=1: current reaches no output"]),
])
def test_check_faults(replace, add, expected):
    faulty = [replace.get(index, device) for index, device in enumerate(AND2)]
    faulty = [device for device in faulty if device] + add
    assert check(faulty, "A & B", ["A", "B"]) == expected


@pytest.mark.parametrize("fault", [
    dict(text="A & (B"),
    dict(devices=AND2 + [("C", "Y", "T")]),
    dict(devices=[]),
    dict(devices=AND2 + [("A", "Y")]),
    dict(devices=and2_netlist(), literals=None),
    dict(tail="Q"),
])
def test_check_cannot_run(fault):
    arguments = dict(devices=AND2, text="A & B", literals=None, tail="T") | fault
    with pytest.raises(NetworkError):
        check(arguments["devices"], arguments["text"], ["A", "B"], tail=arguments["tail"],
              literals=arguments["literals"])


def test_conducts_unknown_gate():
    literals = {gate: literal for gate, literal in SHIFTED.items() if gate != "BS_N"}
    with pytest.raises(NetworkError, match="gate net BS_N"):
        conducts(and2_netlist(), "T", ("Y", "Y_N"), literals, {"A": True, "B": True})


# PULL NETWORKS

def test_pull_networks():
    assert pull_networks(AND2, "T", ("Y", "Y_N")) == {
        "Y": [("B", "P", "T"), ("B_N", "Y", "T"), ("A_N", "Y", "P")],
        "Y_N": [("B", "P", "T"), ("A", "Y_N", "P")],
    }


def test_pull_networks_fingers():
    networks = pull_networks(and2_netlist(fingers=4), "T", ("Y", "Y_N"))
    assert networks["Y_N"] == [("A", "Y_N", "P")] * 4 + [("BS", "P", "T")] * 4
    assert len(networks["Y"]) == 12
