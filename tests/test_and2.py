import pytest

from wucml.cells import and2, buf
from wucml.netlist import devices, resistors
from wucml.network import check
from wucml.stick import match_netlist, match_resistors

from test_build import kit_env, run_cli

LITERALS = {"A": ("A", True), "A_N": ("A", False), "B": ("B", True), "B_N": ("B", False),
            "BS": ("B", True), "BS_N": ("B", False)}


@pytest.fixture(scope="module")
def found():
    return devices(and2.cml_and2())


def test_and2_conducts_as_its_function(found):
    assert check(found, and2.SPEC.function["Y"], ["A", "B"], literals=LITERALS) == []


def test_and2_with_the_shift_outputs_swapped_fails(found):
    swapped = [device._replace(g={"BS": "BS_N", "BS_N": "BS"}.get(device.g, device.g)) for device in found]
    assert check(swapped, "A & B", ["A", "B"], literals=LITERALS) == [
        "A=1 B=0: current reaches Y_N, the function wants Y",
        "A=1 B=1: current reaches Y, the function wants Y_N",
    ]


def test_buf_conducts_as_its_function():
    assert check(devices(buf.cml_buf()), buf.SPEC.function["Y"], ["A"], tail="TT") == []


def test_and2_sticks_match_the_netlist(found):
    module = and2.cml_and2()
    assert match_netlist(and2.SPEC.sticks, found) == []
    assert match_resistors(and2.SPEC.sticks, resistors(module)) == []


def test_and2_ports_and_function():
    assert and2.SPEC.port_names == ["A", "A_N", "B", "B_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"]
    assert and2.SPEC.function == {"Y": "A & B", "Y_N": "~(A & B)"}


def test_other_operating_point_fails():
    from wucml.bias import OperatingPoint
    with pytest.raises(ValueError, match="bias.nominal only"):
        and2.cml_and2(OperatingPoint(tail_ua=100.0, swing_v=0.3, iref_ua=50.0))


def test_sticks_show_prints_both_pull_networks():
    result = run_cli("sticks", "cml_and2", "--show", env=kit_env())
    assert result.returncode == 0, result.stderr
    text = result.stdout.split("Pull networks")[1]
    y = next(line for line in text.splitlines() if line.strip().startswith("Y:"))
    y_n = next(line for line in text.splitlines() if line.strip().startswith("Y_N:"))
    assert y.count("A_N") == 3 and y.count("BS_N") == 2 and y.count(" BS ") == 4
    assert y_n.count(" A ") == 3 and y_n.count(" BS ") == 4 and "A_N" not in y_n
