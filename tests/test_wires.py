import pytest

from wucml.demo.wires import WireError, farads, main, net_capacitance, pairs, widest

NETLIST = """* two pairs
Cw0 n1 VSS 4f
Cw1 n1_n VSS 3.5e-15
Cw2 n1 n1_n 1f
Cw3 n2 VSS 2f
Cw4 n2_N VSS 2.5f
M1 a b c d sg13_lv_nmos w=1u l=0.13u
"""


# CAPACITANCE
def test_coupling_counts_on_both_nets():
    totals = net_capacitance(NETLIST)
    assert totals["n1"] == pytest.approx(5e-15)
    assert totals["n1_n"] == pytest.approx(4.5e-15)


@pytest.mark.parametrize("text, value", [("4f", 4e-15), ("4fF", 4e-15), ("0.5p", 0.5e-12), ("3e-15", 3e-15)])
def test_values_with_and_without_a_scale(text, value):
    assert farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text, words", [
    ("C1 a b\n", "a capacitor needs two nets and a value"),
    ("C1 a b 4q\n", "is not a number"),
    ("C1 a b -4f\n", "negative"),
    ("C1 a b nan\n", "is not a number"),
    ("* nothing here\n", "no capacitor"),
])
def test_garbled_netlist_fails(text, words):
    with pytest.raises(WireError, match=words):
        net_capacitance(text)


# PAIRS
def test_hand_lag_follows_the_heavier_wire():
    rows = {row[0]: row for row in pairs(net_capacitance(NETLIST), ["n1", "n2"])}
    assert rows["n1"][3] == pytest.approx(0.5)
    assert rows["n1"][4] == pytest.approx(0.69 * 1500 * 0.5e-15 * 1e12)
    assert rows["n2"][3] == pytest.approx(-0.5)
    assert rows["n2"][4] < 0


@pytest.mark.parametrize("order", [["n1", "n2"], ["n2", "n1"]])
def test_widest_pair_found_in_either_order(order):
    text = NETLIST.replace("Cw4 n2_N VSS 2.5f", "Cw4 n2_N VSS 3f")
    assert widest(pairs(net_capacitance(text), order))[0] == "n2"


def test_pair_without_its_partner_fails():
    with pytest.raises(WireError, match="no net n3, n3_n"):
        pairs(net_capacitance(NETLIST), ["n3"])


def test_missing_netlist_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), "n1"]) == 2
    assert "is missing" in capsys.readouterr().err
