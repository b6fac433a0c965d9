import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from wucml.char import liberty, measure, specify
from wucml.char.function import Expression, FunctionError, side_states, when

ROOT = Path(__file__).resolve().parents[1]
WAVEFORM = [[0, 0], [1, 0.2], [2, 0.5], [3, 0.8], [4, 1]]


# FUNCTIONS
@pytest.mark.parametrize("text, values, expected", [
    ("A & B", {"A": 1, "B": 1}, 1),
    ("A & B", {"A": 1, "B": 0}, 0),
    ("~(A & B)", {"A": 1, "B": 1}, 0),
    ("~A & B", {"A": 0, "B": 1}, 1),
    ("~A & B", {"A": 1, "B": 1}, 0),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("!A", {"A": 0}, 1),
])
def test_expression_follows_verilog_precedence(text, values, expected):
    assert Expression(text)(values) == expected


@pytest.mark.parametrize("text", ["", "A &", "(A & B", "A + B", "A B", "& A"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Expression(text)


def test_side_states_of_and_and_xor():
    assert side_states(Expression("A & B"), "A") == [({"B": 1}, "positive_unate")]
    assert side_states(Expression("~(A & B)"), "B") == [({"A": 1}, "negative_unate")]
    assert side_states(Expression("A ^ B"), "A") == [({"B": 0}, "positive_unate"),
                                                     ({"B": 1}, "negative_unate")]
    with pytest.raises(FunctionError):
        side_states(Expression("A"), "B")
    assert when({"B": 1, "A": 0}) == "!A & B"
    assert when({}) == ""


# DRIVER EDGE
def test_waveform_unit_gives_the_slew_between_its_thresholds():
    # 20% at 1 and 80% at 3 units, so 40 ps of slew is 20 ps a unit
    assert liberty.measure.waveform_unit(WAVEFORM, 40e-12) == pytest.approx(20e-12)
    pairs, crossing, end = measure.edge_pwl(WAVEFORM, 40e-12, 100e-12, 0.9, 1.2, True)
    assert crossing == pytest.approx(140e-12)
    assert end == pytest.approx(180e-12)
    assert pairs[0] == (0.0, 0.9) and pairs[-1][1] == pytest.approx(1.2)
    falling, _, _ = measure.edge_pwl(WAVEFORM, 40e-12, 100e-12, 0.9, 1.2, False)
    assert falling[0] == (0.0, 1.2) and falling[-1][1] == pytest.approx(0.9)


@pytest.mark.parametrize("points", [
    [[0, 0]],
    [[1, 0], [2, 1]],
    [[0, 0], [1, 0.9]],
    [[0, 0], [2, 0.5], [1, 1]],
    [[0, 0], [1, 0.6], [2, 0.5], [3, 1]],
])
def test_bad_waveform_fails(points):
    with pytest.raises(measure.MeasureError):
        measure.check_waveform(points)


def test_slew_must_be_positive():
    with pytest.raises(measure.MeasureError):
        measure.waveform_unit(WAVEFORM, 0)


# OUTPUT EDGE
def ramp(start, stop, low, high, end=3e-9, points=3001):
    times = np.linspace(0, end, points)
    values = np.interp(times, [start, stop], [low, high])
    return times, values


def test_ramp_matches_the_hand_figures():
    # 0.9 V to 1.2 V between 1 and 2 ns: 50% at 1.5 ns, 20 to 80% over 0.6 ns
    times, values = ramp(1e-9, 2e-9, 0.9, 1.2)
    edge = measure.output_edge(times, values, 0.5e-9, 1.2e-9)
    assert edge["edge"] == "rise"
    assert edge["delay"] == pytest.approx(0.3e-9, abs=1e-14)
    assert edge["slew"] == pytest.approx(0.6e-9, abs=1e-14)
    times, values = ramp(1e-9, 2e-9, 1.2, 0.9)
    edge = measure.output_edge(times, values, 0.5e-9, 1.6e-9)
    assert edge["edge"] == "fall"
    assert edge["delay"] == pytest.approx(-0.1e-9, abs=1e-14)


def test_exponential_edge_matches_the_hand_figures():
    # tau = 50 ps: 50% at tau ln 2, 20 to 80% over tau ln 4
    tau = 50e-12
    times = np.linspace(0, 2e-9, 20001)
    values = 0.9 + 0.3 * (1 - np.exp(-np.clip(times - 100e-12, 0, None) / tau))
    edge = measure.output_edge(times, values, 50e-12, 100e-12)
    assert edge["delay"] == pytest.approx(tau * np.log(2), rel=1e-3)
    assert edge["slew"] == pytest.approx(tau * np.log(4), rel=1e-3)


@pytest.mark.parametrize("share, settled", [(0.0049, True), (0.0051, False)])
def test_output_must_settle(share, settled):
    times, values = ramp(1e-9, 2e-9, 0.9, 1.2)
    values = values + np.where(times > 2.8e-9, share * 0.3, 0)
    if settled:
        measure.output_edge(times, values, 0.5e-9, 1.5e-9)
    else:
        with pytest.raises(measure.MeasureError, match="settled"):
            measure.output_edge(times, values, 0.5e-9, 1.5e-9)


@pytest.mark.parametrize("swing, edge", [(0.049, False), (0.051, True)])
def test_output_must_move(swing, edge):
    times, values = ramp(1e-9, 2e-9, 1.2 - swing, 1.2)
    if edge:
        measure.output_edge(times, values, 0.5e-9, 1.5e-9)
    else:
        with pytest.raises(measure.MeasureError, match="no edge"):
            measure.output_edge(times, values, 0.5e-9, 1.5e-9)


def test_non_numbers_fail():
    times, values = ramp(1e-9, 2e-9, 0.9, 1.2)
    values[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.output_edge(times, values, 0.5e-9, 1.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.charge(times, values)


def test_charge_of_a_step():
    times = np.linspace(0, 1e-9, 1001)
    current = np.where((times >= 0.2e-9) & (times <= 0.4e-9), -3e-6, 0.0)
    assert abs(measure.charge(times, current)) / 0.3 == pytest.approx(2e-15, rel=0.02)


def test_wrdata_checks_its_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{index}e-12 1.0 2.0\n" for index in range(5)))
    assert measure.read_wrdata(good, 2).shape == (5, 3)
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(good, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-12 one 2\n2e-12 1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, 2)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", 2)


@pytest.mark.parametrize("values, expected", [
    ({"A": 30.0, "!A": 31.0}, ("!A", 31.0)),
    ({"!A": 31.0, "A": 30.0}, ("!A", 31.0)),
    ({"A": 31.0, "!A": 30.0}, ("A", 31.0)),
])
def test_slowest_side_state_in_both_orders(values, expected):
    assert measure.slowest(values) == expected


def test_slowest_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.slowest({})


# NGSPICE OUTPUT
def test_printed_figures():
    output = "Circuit: x\npower0 = 2.506572e-04\n  power1 = 2.5e-04\n"
    assert liberty.printed(output, ["power0", "power1"]) == {"power0": 2.506572e-4, "power1": 2.5e-4}
    with pytest.raises(liberty.LibertyError, match="0 times"):
        liberty.printed(output, ["power2"])
    with pytest.raises(liberty.LibertyError, match="2 times"):
        liberty.printed(output + "power0 = 1\n", ["power0"])
    with pytest.raises(liberty.LibertyError, match="no number"):
        liberty.printed("farads = nan(ind)x\n", ["farads"])


@pytest.mark.parametrize("text, expected", [("vdd - 0.3", 0.9), ("vdd", 1.2), (0.5, 0.5)])
def test_levels(text, expected):
    assert liberty.level(text, 1.2) == pytest.approx(expected)


def test_level_refuses_anything_but_arithmetic():
    with pytest.raises(liberty.LibertyError):
        liberty.level("__import__('os')", 1.2)


# CONFIGURATION
def test_project_configuration_reads():
    config, corners, waveform = liberty.read_config(str(ROOT / "signoff/wucml.toml"))
    assert sorted(corners) == ["ss", "tt"]
    assert corners["ss"].vdd == 1.08 and corners["ss"].temp == 125
    assert "mos_ss" in corners["ss"].models("/pdk") and "res_wcs" in corners["ss"].models("/pdk")
    assert waveform[0] == [0, 0] and waveform[-1][1] == 1


def test_configuration_without_a_waveform_fails(tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text(f'include = "{ROOT / "signoff/wucml.limits.toml"}"\n[library]\ncells = ["cml_buf"]\n')
    with pytest.raises(liberty.LibertyError, match="waveform"):
        liberty.read_config(str(path))
    with pytest.raises(liberty.LibertyError):
        liberty.read_config(str(tmp_path / "missing.toml"))


def test_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "alone.toml"
    path.write_text('[models]\nwaveform = [[0, 0], [1, 1]]\n')
    with pytest.raises(liberty.LibertyError, match="includes no specification"):
        liberty.read_config(str(path))
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(liberty.LibertyError, match="has no temp"):
        liberty.read_corners(limits)
    limits.write_text('kind = "cells"\n')
    with pytest.raises(liberty.LibertyError, match="declares no corner"):
        liberty.read_corners(limits)


# TABLES
def fake_cell():
    return liberty.Cell("cml_buf", ["A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"],
                        {"A": "input", "A_N": "input", "Y": "output", "Y_N": "output",
                         "VBN": "input", "VBP": "input", "VDD": "inout", "VSS": "inout"},
                        {"Y": Expression("A"), "Y_N": Expression("~A")}, area=101.6064,
                        digest="0" * 64)


TT = liberty.Corner("tt", "tt", 1.2, 25, "typ", "typ")


def fake_arcs(cell, sides=({},), offset=None, shift_ps=0.0, fall_slew_ps=0.0):
    """Arc results with delay = slew/4 + load + side offset (ps), so each entry is known.

    A falling output's slew is fall_slew_ps longer, and A_N crosses its 50% level shift_ps after A."""
    offset = offset or {}
    arcs = []
    for side in sides:
        for rising in (True, False):
            for slew in liberty.SLEWS_PS:
                job = liberty.Job(cell, TT, "A", rising, side, slew, Path("."))
                results = []
                for load in liberty.LOADS_FF:
                    delay = (slew / 4 + load + offset.get(when(side), 0)) * 1e-12
                    first, second = ("rise", "fall") if rising else ("fall", "rise")
                    extra = {"rise": 0.0, "fall": fall_slew_ps * 1e-12}
                    results.append({
                        "load_ff": load,
                        "energy": -load * 1e-15,
                        "edges": {"Y": {"edge": first, "delay": delay, "slew": 2 * delay + extra[first]},
                                  "Y_N": {"edge": second, "delay": delay + 1e-12,
                                          "slew": 2 * delay + extra[second]}},
                        "crossing": {"A": 0.0, "A_N": shift_ps * 1e-12},
                        "charge": {"A": -4.2e-15, "A_N": -4.5e-15},
                        "swing": 0.3,
                    })
                arcs.append((job, results))
    return arcs


def test_tables_hold_each_grid_point():
    cell = fake_cell()
    tables = liberty.arc_tables(cell, TT, fake_arcs(cell))
    delay = tables[("Y", "A", "rise")]["delay"]
    assert delay.shape == (len(liberty.SLEWS_PS), len(liberty.LOADS_FF))
    assert delay[2, 1] == pytest.approx((60 / 4 + 10) * 1e-12)
    assert tables[("Y_N", "A", "fall")]["delay"][0, 0] == pytest.approx((15 / 4 + 4 + 1) * 1e-12)


@pytest.mark.parametrize("sides", [({"B": 0}, {"B": 1}), ({"B": 1}, {"B": 0})])
def test_tables_take_the_slowest_side_state_in_either_order(sides):
    cell = fake_cell()
    arcs = fake_arcs(cell, sides, offset={"B": 7, "!B": 0})
    tables = liberty.arc_tables(cell, TT, arcs)
    entry = tables[("Y", "A", "rise")]
    assert entry["delay"][0, 0] == pytest.approx((15 / 4 + 4 + 7) * 1e-12)
    assert entry["delay_side"] == "B"


def test_missing_grid_point_fails():
    cell = fake_cell()
    arcs = fake_arcs(cell, ({"B": 0}, {"B": 1}))
    job, results = arcs[0]
    arcs[0] = (job, results[:-1])
    with pytest.raises(liberty.LibertyError, match="no delay"):
        liberty.arc_tables(cell, TT, arcs)


def test_complement_tables_are_timed_from_its_own_crossing():
    cell = fake_cell()
    tables = liberty.arc_tables(cell, TT, fake_arcs(cell, shift_ps=2.0))
    true, complement = tables[("Y", "A", "rise")], tables[("Y", "A_N", "rise")]
    assert complement["delay"][2, 1] == pytest.approx((60 / 4 + 10 - 2) * 1e-12)
    assert np.array_equal(complement["slew"], true["slew"])
    assert np.array_equal(complement["energy"], true["energy"])


def test_missing_complement_crossing_fails():
    cell = fake_cell()
    arcs = fake_arcs(cell)
    del arcs[3][1][2]["crossing"]["A_N"]
    with pytest.raises(liberty.LibertyError, match="no 50% point of A_N"):
        liberty.arc_tables(cell, TT, arcs)


def test_pin_capacitance_is_charge_over_swing():
    cell = fake_cell()
    farads = liberty.pin_capacitance(cell, TT, fake_arcs(cell))
    assert farads["A"] == pytest.approx(14e-15)
    assert farads["A_N"] == pytest.approx(15e-15)


def written_library(cell, **fake):
    arcs = fake_arcs(cell, **fake)
    leakage = {("cml_buf", "tt"): [({"A": 0}, 2.5e-4), ({"A": 1}, 2.6e-4)]}
    capacitance = {("cml_buf", "tt"): liberty.pin_capacitance(cell, TT, arcs)}
    return liberty.header(TT) + str(liberty.library(TT, [cell], arcs, leakage, capacitance)) + "\n"


def test_library_reads_back():
    cell = fake_cell()
    lib = parse_liberty(written_library(cell))
    group = lib.get_group("cell", "cml_buf")
    assert group["area"] == pytest.approx(101.6064)
    assert group["cell_leakage_power"] == pytest.approx(255000)
    pins = {str(pin.args[0]): pin for pin in group.get_groups("pin")}
    assert sorted(pins) == ["A", "A_N", "VBN", "VBP", "Y", "Y_N"]
    assert pins["A"]["capacitance"] == pytest.approx(0.014)
    senses = {(str(pin.args[0]), str(timing["related_pin"]).strip('"')): timing["timing_sense"]
              for pin in pins.values() for timing in pin.get_groups("timing")}
    assert senses == {("Y", "A"): "positive_unate", ("Y", "A_N"): "negative_unate",
                      ("Y_N", "A"): "negative_unate", ("Y_N", "A_N"): "positive_unate"}
    powers = [str(power["related_pin"]).strip('"') for power in pins["Y"].get_groups("internal_power")]
    assert powers == ["A", "A_N"]
    assert not pins["Y_N"].get_groups("internal_power")


# SPECIFY AT THE CHAIN'S OPERATING POINT
def grid(values, slews=(10, 20), loads=(1, 3)):
    return specify.Table(np.array(slews, dtype=float), np.array(loads, dtype=float),
                         np.array(values, dtype=float), "test")


@pytest.mark.parametrize("slew, load, expected", [
    (10, 1, 1.0), (20, 1, 3.0), (10, 3, 2.0), (20, 3, 5.0),
    (15, 2, 2.75),                  # the mean of the four corners
    (12.5, 1.5, 1.0 * 0.5625 + 3.0 * 0.1875 + 2.0 * 0.1875 + 5.0 * 0.0625),
])
def test_interpolation_at_and_between_grid_points(slew, load, expected):
    assert specify.interpolate(grid([[1, 2], [3, 5]]), slew, load) == pytest.approx(expected)


def test_interpolation_keeps_to_the_grid_cell_of_the_point():
    table = grid([[0, 0], [10, 10], [0, 0]], slews=(10, 20, 30))
    assert specify.interpolate(table, 25, 2) == pytest.approx(5.0)
    assert specify.interpolate(table, 15, 2) == pytest.approx(5.0)


@pytest.mark.parametrize("slew, load", [(9.99, 2), (20.01, 2), (15, 0.99), (15, 3.01)])
def test_point_just_outside_the_grid_fails(slew, load):
    with pytest.raises(liberty.LibertyError, match="outside its grid"):
        specify.interpolate(grid([[1, 2], [3, 5]]), slew, load)


def test_fixed_point_of_a_settling_slew():
    # out = in / 2 + 20 ps at every load, so a chain settles at 40 ps
    table = grid([[25, 25], [30, 30], [45, 45], [80, 80]], slews=(10, 20, 50, 120))
    assert specify.fixed_point(table, 2) == pytest.approx(40.0, abs=1e-5)


def test_slew_that_swings_for_ever_fails():
    # out = 130 ps - in: from 60 ps the chain alternates between 60 and 70 ps
    table = grid([[110, 110], [10, 10]], slews=(20, 120))
    with pytest.raises(liberty.LibertyError, match="does not settle"):
        specify.fixed_point(table, 2, start_ps=60)


def test_slew_that_grows_past_the_grid_fails():
    # out = 2 in - 50 ps runs away from its fixed point at 50 ps
    table = grid([[-10, -10], [190, 190]], slews=(20, 120))
    with pytest.raises(liberty.LibertyError, match="outside its grid"):
        specify.fixed_point(table, 2, start_ps=60)


def test_specify_takes_each_arc_at_the_operating_point():
    # load 14 fF (A's capacitance); rising slew s = s/2 + 28 settles at 56 ps, falling at 76 ps
    lib = parse_liberty(written_library(fake_cell(), shift_ps=2.0, fall_slew_ps=10.0))
    point = specify.operating_point(lib)
    assert point == pytest.approx((56.0, 76.0, 14.0), abs=1e-4)
    arcs = specify.delays(lib, "cml_buf", point=point)
    rising, falling = 56 / 4 + 14, 76 / 4 + 14
    assert arcs[("A", "Y")] == pytest.approx((rising, falling), abs=1e-4)
    assert arcs[("A", "Y_N")] == pytest.approx((falling + 1, rising + 1), abs=1e-4)
    assert arcs[("A_N", "Y")] == pytest.approx((falling - 2, rising - 2), abs=1e-4)
    assert arcs[("A_N", "Y_N")] == pytest.approx((rising + 1 - 2, falling + 1 - 2), abs=1e-4)
    with pytest.raises(liberty.LibertyError, match="0 cells"):
        specify.delays(lib, "cml_and2", point=point)


@pytest.mark.parametrize("old, new, message", [
    ('"0.004, 0.01, 0.02, 0.04, 0.08"', '"0.004, 0.02, 0.01, 0.04, 0.08"', "rise strictly"),
    ('"0.004, 0.01, 0.02, 0.04, 0.08"', '"0.004, 0.01, 0.02, 0.04"', "values for a"),
    ("timing_sense : positive_unate", "timing_sense : non_unate", "not unate"),
    ("capacitance : 0.014;", "", "no capacitance"),
    ("capacitance : 0.014;", "capacitance : -0.014;", "capacitance of"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "units"),
    ("cell_fall (delay_5x5)", "cell_fell (delay_5x5)", "no cell_fall"),
])
def test_garbled_tables_fail(old, new, message):
    text = written_library(fake_cell())
    assert old in text
    with pytest.raises(liberty.LibertyError, match=message):
        specify.delays(parse_liberty(text.replace(old, new)), "cml_buf")


@pytest.mark.parametrize("value", ["nan", "0.0x75"])
def test_garbled_value_fails(value):
    text = written_library(fake_cell())
    assert "0.02750" in text
    with pytest.raises(liberty.LibertyError, match="non-numbers|cannot be read"):
        specify.delays(parse_liberty(text.replace("0.02750", value)), "cml_buf")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "wucml_tt.lib"
    path.write_text("library (wucml_tt) { cell (cml_buf) { area : ; ")
    with pytest.raises(liberty.LibertyError):
        specify.read_library(path)
    with pytest.raises(liberty.LibertyError):
        specify.read_library(tmp_path / "missing.lib")


# SHAPES
def write_shapes(folder, cells):
    (folder / "wucml.shapes").write_text(liberty.shapes_file(cells))


def test_shapes_must_match(tmp_path):
    cell = fake_cell()
    write_shapes(tmp_path, [cell])
    specify.check_shapes("cml_buf", "0" * 64, tmp_path)
    with pytest.raises(specify.StaleCharacterisation, match="make views"):
        specify.check_shapes("cml_buf", "1" + "0" * 63, tmp_path)
    with pytest.raises(specify.StaleCharacterisation, match="not characterised"):
        specify.check_shapes("cml_and2", "0" * 64, tmp_path)
    with pytest.raises(specify.StaleCharacterisation, match="missing"):
        specify.check_shapes("cml_buf", "0" * 64, tmp_path / "nowhere")


def test_garbled_shapes_fail(tmp_path):
    (tmp_path / "wucml.shapes").write_text("cml_buf 12345\n")
    with pytest.raises(liberty.LibertyError, match="line 1"):
        liberty.read_shapes(tmp_path / "wucml.shapes")


def test_committed_libraries_carry_every_logic_cell():
    shapes = liberty.read_shapes(ROOT / "lib/wucml.shapes")
    for corner in ("tt", "ss"):
        text = (ROOT / f"lib/wucml_{corner}.lib").read_text()
        assert text.startswith(f"/* wucml_{corner}: generated by python -m wucml.char.liberty")
        lib = parse_liberty(text)
        names = sorted(str(cell.args[0]) for cell in lib.get_groups("cell"))
        assert names == sorted(shapes) == ["cml_and2", "cml_bias", "cml_buf"]


# IREF AGAINST A HAND SUM
def iref_cluster_gates():
    """Gate capacitance on IREF and every net the filter and drop resistors join to it, each
    device in saturation: two thirds of the channel and both overlaps."""
    from wucml.char.loop import EPSILON_OX, OVERLAP, OXIDE
    text = (ROOT / "cdl/cml_bias.cdl").read_text().replace("\n+", " ")
    devices = [line.split() for line in text.splitlines() if line.startswith("x")]
    joined, grown = {"IREF"}, True
    while grown:
        grown = False
        for words in devices:
            if len(words) > 4 and words[4] == "rppd":
                ends = {words[1], words[2]} - {"VDD", "VSS"}
                if ends & joined and not ends <= joined:
                    joined |= ends
                    grown = True
    total = 0.0
    for words in devices:
        if words[5:6] in (["sg13_lv_nmos"], ["sg13_lv_pmos"]) and words[2] in joined:
            size = dict(re.findall(r"(\w+)='([\d.]+)u?'", " ".join(words[6:])))
            kind = "nmos" if words[5] == "sg13_lv_nmos" else "pmos"
            width, length = float(size["w"]) * 1e-6, float(size["l"]) * 1e-6
            total += EPSILON_OX / OXIDE[kind] * width * (2 / 3 * length + 2 * OVERLAP[kind]) \
                * float(size.get("m", 1))
    return joined, total


def test_iref_capacitance_against_the_gates_behind_it():
    joined, hand = iref_cluster_gates()
    assert {"IREF", "F1", "VBN", "C1", "C2", "X"} <= joined
    lib = parse_liberty((ROOT / "lib/wucml_tt.lib").read_text())
    pin = [pin for pin in lib.get_group("cell", "cml_bias").get_groups("pin") if pin.args[0] == "IREF"][0]
    measured = pin["capacitance"] * 1e-12
    # The hand sum leaves out junctions and wiring, and PSP's saturated charge lies below two
    # thirds of the channel; 0.81 of the hand sum was measured. A factor of 2 either way fails.
    assert 0.7 * hand < measured < 1.3 * hand


# OPERATING POINTS, WITH NGSPICE'S OUTPUT CANNED
def canned(monkeypatch, text):
    monkeypatch.setattr(liberty, "run_ngspice", lambda folder, name, deck, root: text)


def bias_cell():
    return liberty.Cell("cml_bias", ["IREF", "VBN", "VBP", "VDD", "VSS"],
                        {"IREF": "input", "VBN": "output", "VBP": "output", "VDD": "inout", "VSS": "inout"},
                        {}, area=395.136, digest="0" * 64)


@pytest.mark.parametrize("power, good", [(2.5e-4, True), (1e-12, True), (0.0, False), (-2.5e-4, False)])
def test_leakage_must_be_drawn(monkeypatch, tmp_path, power, good):
    cell = fake_cell()
    canned(monkeypatch, f"power0 = {power:e}\npower1 = 2.5e-04\n")
    if good:
        states = liberty.run_leakage(cell, TT, "/pdk", tmp_path, tmp_path)
        assert states == [({"A": 0}, power), ({"A": 1}, 2.5e-4)]
    else:
        with pytest.raises(liberty.LibertyError, match="draws"):
            liberty.run_leakage(cell, TT, "/pdk", tmp_path, tmp_path)


def test_leakage_of_a_missing_state_fails(monkeypatch, tmp_path):
    canned(monkeypatch, "power0 = 2.5e-04\n")
    with pytest.raises(liberty.LibertyError, match="power1"):
        liberty.run_leakage(fake_cell(), TT, "/pdk", tmp_path, tmp_path)


@pytest.mark.parametrize("farads, good", [(1.03e-13, True), (0.99e-9, True), (1.01e-9, False),
                                          (0.0, False), (-1e-13, False)])
def test_iref_capacitance_limits(monkeypatch, tmp_path, farads, good):
    canned(monkeypatch, f"farads = {farads:e}\n")
    if good:
        assert liberty.run_reference(bias_cell(), TT, "/pdk", tmp_path, tmp_path) == {"IREF": farads}
    else:
        with pytest.raises(liberty.LibertyError, match="IREF capacitance"):
            liberty.run_reference(bias_cell(), TT, "/pdk", tmp_path, tmp_path)


def test_reference_deck_only_for_an_iref_cell(monkeypatch, tmp_path):
    canned(monkeypatch, "farads = 1e-13\n")
    with pytest.raises(liberty.LibertyError, match="only a cell"):
        liberty.run_reference(fake_cell(), TT, "/pdk", tmp_path, tmp_path)


def test_leakage_deck_sums_every_source_at_its_level():
    deck, states = liberty.leakage_deck(fake_cell(), TT, "/pdk", "build")
    assert states == [{"A": 0}, {"A": 1}]
    assert "let power1 = - 1.2 * i(v.x1.vvdd) - 1.2 * i(v.x1.va) - 0.9 * i(v.x1.va_n)" in deck
    assert "let power0 = - 1.2 * i(v.x0.vvdd) - 0.9 * i(v.x0.va) - 1.2 * i(v.x0.va_n)" in deck


def test_bias_leakage_deck_feeds_iref_from_a_supply_of_its_own():
    deck, states = liberty.leakage_deck(bias_cell(), TT, "/pdk", "build")
    lines = deck.splitlines()
    assert states == [{}]
    assert "xdut iref vbn vbp vdd vss cml_bias" in lines
    assert "vref vref 0 1.2" in lines and "iiref vref iref 50u" in lines
    assert "let power0 = - 1.2 * i(v.x0.vvdd)" in lines


def test_logic_leakage_deck_has_no_reference():
    deck, _ = liberty.leakage_deck(fake_cell(), TT, "/pdk", "build")
    assert "iiref" not in deck and "vref" not in deck


@pytest.mark.parametrize("power, good", [(4.55e-4, True), (1e-12, True), (0.0, False), (-4.55e-4, False)])
def test_bias_leakage_must_be_drawn(monkeypatch, tmp_path, power, good):
    canned(monkeypatch, f"power0 = {power:e}\n")
    if good:
        assert liberty.run_leakage(bias_cell(), TT, "/pdk", tmp_path, tmp_path) == [({}, power)]
    else:
        with pytest.raises(liberty.LibertyError, match="draws"):
            liberty.run_leakage(bias_cell(), TT, "/pdk", tmp_path, tmp_path)


def test_bias_leakage_of_a_garbled_run_fails(monkeypatch, tmp_path):
    canned(monkeypatch, "power0 = nan\n")
    with pytest.raises(liberty.LibertyError):
        liberty.run_leakage(bias_cell(), TT, "/pdk", tmp_path, tmp_path)
    canned(monkeypatch, "Circuit: cml_bias\n")
    with pytest.raises(liberty.LibertyError, match="power0 0 times"):
        liberty.run_leakage(bias_cell(), TT, "/pdk", tmp_path, tmp_path)


def test_bias_leakage_is_written_without_when():
    cell = bias_cell()
    leakage = {("cml_bias", "tt"): [({}, 4.55e-4)]}
    capacitance = {("cml_bias", "tt"): {"IREF": 1.03e-13}}
    group = parse_liberty(str(liberty.library(TT, [cell], [], leakage, capacitance))).get_group("cell", "cml_bias")
    assert group["cell_leakage_power"] == pytest.approx(455000)
    items = group.get_groups("leakage_power")
    assert len(items) == 1 and items[0]["value"] == pytest.approx(455000)
    assert "when" not in [str(attribute.name) for attribute in items[0].attributes]


def test_cell_without_leakage_fails():
    with pytest.raises(liberty.LibertyError, match="no leakage"):
        liberty.library(TT, [bias_cell()], [], {}, {("cml_bias", "tt"): {"IREF": 1.03e-13}})


# BIAS LEAKAGE AGAINST A SECOND OPERATING POINT
def test_bias_leakage_against_the_loop_study_supply(tmp_path):
    """The tt library's cml_bias leakage against the supply current of the loop study's own
    operating point, which feeds IREF from VDD, on the netlist the Liberty pass simulated."""
    from wucml.bias import nominal
    from wucml.char import loop
    netlist = ROOT / "build/extracted/cml_bias.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make liberty")
    lib = parse_liberty((ROOT / "lib/wucml_tt.lib").read_text())
    written = lib.get_group("cell", "cml_bias")["cell_leakage_power"]
    assert written is not None, "lib/wucml_tt.lib gives cml_bias no leakage; run make views"
    written *= 1e-9
    _, supply_ua = loop.gm_input(netlist.read_text(), "tt", tmp_path)
    second = (supply_ua - nominal.iref_ua) * 1e-6 * loop.CORNERS["tt"]["vdd"]
    # 455 uW was measured by both (379 uA); the 1% that sign-off's rebuilt check allows fits
    assert abs(written / second - 1) < 0.02, f"library {written * 1e6:.1f} uW, op {second * 1e6:.1f} uW"


def and2_cell():
    ports = ["A", "A_N", "B", "B_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"]
    directions = {port: "input" for port in ports}
    directions.update({"Y": "output", "Y_N": "output", "VDD": "inout", "VSS": "inout"})
    return liberty.Cell("cml_and2", ports, directions,
                        {"Y": Expression("A & B"), "Y_N": Expression("~(A & B)")},
                        fixture="vbias VDDB 0 {vdd}", area=282.24, digest="0" * 64)


def test_arc_deck_moves_the_pair_holds_the_side_and_loads_both_outputs():
    job = liberty.Job(and2_cell(), TT, "B", True, {"A": 1}, 60, Path("."))
    deck, outputs, crossing, start, end, probes = liberty.arc_deck(job, WAVEFORM, "/pdk", "build")
    assert outputs == ["Y", "Y_N"]
    lines = deck.splitlines()
    assert "va a 0 1.2" in lines and "va_n a_n 0 0.9" in lines
    assert any(line.startswith("vb b 0 pwl(0.000000e+00 0.900000") for line in lines)
    assert any(line.startswith("vb_n b_n 0 pwl(0.000000e+00 1.200000") for line in lines)
    for load in liberty.LOADS_FF:
        assert f"alter cload_y = {load * 1e-15:g}" in lines
        assert f"alter cload_y_n = {load * 1e-15:g}" in lines
    assert sum(line.startswith("tran ") for line in lines) == len(liberty.LOADS_FF)
    assert "vbias VDDB 0 {vdd}" in lines
    assert crossing == pytest.approx(start + 60e-12)         # 50% at 2 units of 30 ps
