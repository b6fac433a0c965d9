import math

import pytest

from wucml.char import loop

BIAS = """* cml_bias, extracted by Magic
.subckt cml_bias IREF VBN VBP VDD VSS
X0 r VBP VDD VDD sg13_lv_pmos w=2u l=0.13u
X1 VDD VBP r VDD sg13_lv_pmos w=2u l=0.13u
X2 VDD VBP VDD VDD sg13_lv_pmos w=2u l=2u
X3 d1 r s VSS sg13_lv_nmos w=2u l=0.5u
.ends
"""


# OPEN LOOP

def test_open_loop_moves_every_replica_finger():
    text = loop.open_loop(BIAS)
    assert ".subckt cml_bias_open IREF VBN VBP VDD VSS VBPT" in text
    assert "X0 r VBPT VDD VDD sg13_lv_pmos" in text
    assert "X1 VDD VBPT r VDD sg13_lv_pmos" in text
    assert "X2 VDD VBP VDD VDD sg13_lv_pmos" in text       # the decap stays on VBP


def test_open_loop_without_replica_fails():
    with pytest.raises(loop.LoopError, match="no replica load"):
        loop.open_loop(BIAS.replace("X0 r VBP", "X0 r VBN").replace("X1 VDD VBP r", "X1 VDD VBN r"))


@pytest.mark.parametrize("text", ["", "* nothing\n", BIAS + BIAS])
def test_open_loop_needs_one_subcircuit(text):
    with pytest.raises(loop.LoopError, match="exactly one"):
        loop.open_loop(text)


def test_deck_refuses_unknown_corner_and_load():
    with pytest.raises(loop.LoopError, match="unknown corner 'nokit'"):
        loop.deck(BIAS, "", 1, "nokit")
    with pytest.raises(loop.LoopError, match="whole number of cells"):
        loop.deck(BIAS, "", 0, "tt")


def test_deck_loads_vbp_with_the_cells():
    text = loop.deck(BIAS, "", 64, "ss")
    assert "cml_buf m=64" in text
    assert "vdd VDD 0 1.08" in text and ".temp 125" in text


# HAND MODEL

def test_hand_crossover_by_hand():
    # 1 mS into 1 pF with unity replica gain crosses at 1/(2 pi 1 ns)
    assert loop.hand_crossover(1e-3, 1.0, 1e-12) == pytest.approx(159.15e6, rel=1e-4)


@pytest.mark.parametrize("gm, gain, farads", [(0, 1, 1e-12), (1e-3, -1, 1e-12), (1e-3, 1, 0)])
def test_hand_crossover_refuses_non_positive(gm, gain, farads):
    with pytest.raises(loop.LoopError, match="must be positive"):
        loop.hand_crossover(gm, gain, farads)


def test_gate_capacitance_by_hand():
    # PMOS 4 um by 0.13 um: 3.9 * 8.854e-12 / 1.9704e-9 = 17.52 fF/um2 over 4 * (0.13 + 2 * 0.016404)
    assert loop.gate_farads("pmos", 4.0, 0.13) == pytest.approx(11.41e-15, rel=2e-3)


def test_vbp_load_grows_by_two_loads_a_cell():
    one = loop.vbp_farads(1, (4.0, 0.13), (16.0, 2.0))
    many = loop.vbp_farads(64, (4.0, 0.13), (16.0, 2.0))
    assert many - one == pytest.approx(63 * 2 * loop.gate_farads("pmos", 4.0, 0.13))


# NGSPICE OUTPUT

GOOD = """crossover_hz        =  2.010000e+08
loop_phase_deg      =  -1.140000e+02
dc_gain             =  4.500000e+01
replica_gain        =  9.800000e-01
phase_margin_deg = 6.600000e+01
"""


def test_parse_reads_every_figure():
    figures = loop.parse(GOOD)
    assert figures["crossover_hz"] == pytest.approx(201e6)
    assert figures["phase_margin_deg"] == pytest.approx(66)


@pytest.mark.parametrize("text", ["", GOOD.replace("crossover_hz", "crossover"),
                                  GOOD.replace("9.800000e-01", "failed")])
def test_parse_fails_on_missing_or_garbled_output(text):
    with pytest.raises(loop.LoopError, match="printed no"):
        loop.parse(text)


def test_command_fails_in_one_line_on_a_missing_netlist(tmp_path, capsys):
    assert loop.main(["--bias", str(tmp_path / "none.spice"), "--buf", str(tmp_path / "none.spice")]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("loop: ")


def test_hand_crossover_is_a_single_pole():
    assert 2 * math.pi * loop.hand_crossover(2e-3, 0.5, 1e-12) * 1e-12 == pytest.approx(1e-3)
