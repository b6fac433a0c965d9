import math
import re
from pathlib import Path

import pytest

from wucml import cli, kit
from wucml.char import bench, compare, pex, run
from wucml.char.arcs import Arc
from wucml.char.bench import CharError

FIXTURE = (Path(__file__).parent / "cases" / "pex" / "kpex_tiny_buf.spice").read_text()
CDL = (Path(__file__).parent / "cases" / "pex" / "tiny_buf.cdl").read_text()
BUF = """swing_v = 0.307078
tail_ua = 208.826
swing_v = 0.306906
tail_ua = 208.786
arc upper A fall side - 31.0252 ps
tau upper A fall 51.6212 ps
arc upper A rise side - 30.9954 ps
tau upper A rise 51.8692 ps
"""
AND2_ARCS = ["arc upper A rise side B:1 36.2 ps", "arc upper A fall side B:1 33.4 ps",
             "arc lower B fall side A:1 65.6 ps", "arc lower B rise side A:1 84.2 ps"]
MAGIC_BUF = """* cml_buf, extracted by Magic
.subckt cml_buf A A_N Y Y_N VBN VBP VDD VSS
X2 VDD VBP Y VDD sg13_lv_pmos w=2u l=0.13u pre_layout=0
X9 Y_N VBP VDD VDD sg13_lv_pmos w=2u l=0.13u pre_layout=0
X10 Y_N A t VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
Cw0 A A_N 6.723e-17
Cw1 Y t 8.4558e-16
Cw2 Y VDD 1.1633e-16
.ends
"""


def and2_output(order):
    lines = []
    for state in range(4):
        lines += [f"swing_v = 0.3{state}", f"tail_ua = 20{state}.5"]
    for line in AND2_ARCS[::order]:
        level, pin, edge = line.split()[1:4]
        lines += [line, f"tau {level} {pin} {edge} 50.0 ps"]
    return "\n".join(lines) + "\n"


def netlists():
    return {"dut": MAGIC_BUF, "cml_buf": MAGIC_BUF, "cml_bias": ".subckt cml_bias IREF VBN VBP VDD VSS\n.ends\n"}


# NGSPICE OUTPUT

def test_parse_reads_every_figure():
    figures, arcs, taus = bench.parse(BUF, {"swing_v": 2, "tail_ua": 2})
    assert figures["swing_v"] == [0.307078, 0.306906]
    assert arcs[1] == Arc("upper", "A", "rise", "-", 30.9954)
    assert taus["upper", "A", "fall"] == 51.6212


@pytest.mark.parametrize("output, message", [
    ("", "printed 0 swing_v lines"),
    (BUF.replace("swing_v = 0.306906\n", ""), "printed 1 swing_v lines"),
    (BUF.replace("0.306906", ""), "no number for swing_v"),
    (BUF.replace("0.306906", "nan"), "printed nan for swing_v"),
    (BUF.replace("208.786", "20x.7"), "no number for tail_ua"),
    (BUF + "Error: measure  d_upper_a_rise  trig(TRIG) : out of interval\n", "out of interval"),
    (BUF + " meas tran d_upper_a_rise trig input_a val=0 rise=1 failed!\n", "failed"),
    (BUF.replace("tau upper A rise 51.8692 ps", "tau upper A rise -3.0 ps"), "time constant"),
    (BUF.replace("tau upper A rise 51.8692 ps", "tau upper A rise  ps"), "no number for tau"),
    (BUF.replace("31.0252 ps", "ps"), "not an arc line"),
    (BUF.replace("31.0252 ps", "-31.0 ps"), "delay of -31.0"),
])
def test_garbled_or_missing_output_fails(output, message):
    with pytest.raises(CharError, match=re.escape(message)):
        bench.parse(output, {"swing_v": 2, "tail_ua": 2})


# WORST ARCS THROUGH THE DELAY BENCH

@pytest.fixture
def canned(monkeypatch):
    outputs = []

    def ngspice(text, folder, name, root):
        return outputs.pop(0)
    monkeypatch.setattr(bench, "ngspice", ngspice)
    return outputs


@pytest.mark.parametrize("order", [1, -1])
def test_buffer_worst_edge_in_both_orders(canned, order, tmp_path):
    lines = BUF.replace("30.9954", "33.5").splitlines()
    edges = [lines[4:6], lines[6:8]][::order]
    canned.append("\n".join(lines[:4] + edges[0] + edges[1]) + "\n")
    found = bench.delays("cml_buf", "tt", netlists(), tmp_path, "/opt/pdk")
    assert (found["worst"]["upper"].edge, found["worst"]["upper"].delay_ps) == ("rise", 33.5)


@pytest.mark.parametrize("order", [1, -1])
def test_and2_worst_arc_of_each_level_in_both_orders(canned, order, tmp_path):
    canned.append(and2_output(order))
    found = bench.delays("cml_and2", "ss", {**netlists(), "dut": MAGIC_BUF.replace("cml_buf", "cml_and2")},
                         tmp_path, "/opt/pdk")
    assert found["worst"]["upper"] == Arc("upper", "A", "rise", "B:1", 36.2)
    assert found["worst"]["lower"] == Arc("lower", "B", "rise", "A:1", 84.2)
    assert found["swing_v"] == [0.30, 0.31, 0.32, 0.33]


def test_arc_without_time_constant_fails(canned, tmp_path):
    canned.append(BUF.replace("tau upper A rise 51.8692 ps\n", ""))
    with pytest.raises(CharError, match="no time constant"):
        bench.delays("cml_buf", "tt", netlists(), tmp_path, "/opt/pdk")


def test_and2_missing_edge_fails(canned, tmp_path):
    canned.append(and2_output(1).replace("arc lower B rise side A:1 84.2 ps\n", ""))
    with pytest.raises(CharError, match="lower-pair arc from B has no rise edge"):
        bench.delays("cml_and2", "tt", {**netlists(), "dut": MAGIC_BUF.replace("cml_buf", "cml_and2")},
                     tmp_path, "/opt/pdk")


# TOGGLE CRITERION AND BISECTION

@pytest.mark.parametrize("scale, meets", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_criterion_just_past_either_side(scale, meets):
    assert bench.reaches(0.6, 0.6 * bench.FRACTION * scale) is meets


@pytest.mark.parametrize("settled, reached", [(0.0, 0.1), (-0.3, 0.1), (0.3, -0.01)])
def test_criterion_refuses_nonsense(settled, reached):
    with pytest.raises(CharError):
        bench.reaches(settled, reached)


def counted(threshold):
    calls = []

    def passes(frequency):
        calls.append(frequency)
        return frequency <= threshold
    return passes, calls


@pytest.mark.parametrize("scale, first", [(1 + 1e-9, True), (1 - 1e-9, False)])
def test_bisection_just_past_the_first_midpoint(scale, first):
    middle = math.sqrt(2e9 * 32e9)
    passes, calls = counted(middle * scale)
    good, bad = bench.bisect(passes, 2e9, 32e9, 8)
    assert len(calls) == 8
    assert (calls[1] > calls[0]) is first
    assert good <= middle * scale < bad
    assert bad / good == pytest.approx(16 ** (1 / 256))


def test_bisection_brackets_the_threshold():
    passes, calls = counted(5.3e9)
    good, bad = bench.bisect(passes, 2e9, 32e9, 6)
    assert good <= 5.3e9 < bad and len(calls) == 6


def test_bisection_tries_the_low_end_only_when_every_midpoint_fails():
    passes, calls = counted(2.05e9)
    good, bad = bench.bisect(passes, 2e9, 32e9, 4)
    assert good == 2e9 and calls[-1] == 2e9 and len(calls) == 5


def test_bisection_fails_below_the_bracket():
    passes, calls = counted(1e9)
    with pytest.raises(CharError, match="misses the criterion even at 2 GHz"):
        bench.bisect(passes, 2e9, 32e9, 4)


def test_bisection_fails_above_the_bracket():
    passes, calls = counted(40e9)
    with pytest.raises(CharError, match="still meets the criterion at 32 GHz"):
        bench.bisect(passes, 2e9, 32e9, 4)
    assert calls[-1] == 32e9


@pytest.mark.parametrize("low, high, steps", [(2e9, 2e9, 4), (0, 32e9, 4), (2e9, 32e9, 0), (2e9, 32e9, 2.5)])
def test_bisection_refuses_bad_bracket_or_steps(low, high, steps):
    with pytest.raises(CharError):
        bench.bisect(lambda frequency: True, low, high, steps)


def test_hand_toggle_estimate():
    # tanh(1 / (4 f tau)) = 0.8 with tau = 50 ps: f = 1 / (4 * 50 ps * 1.0986) = 4.551 GHz
    assert bench.hand_toggle(50e-12) == pytest.approx(4.551e9, rel=1e-3)
    with pytest.raises(CharError):
        bench.hand_toggle(0.0)


def test_toggle_search_finds_a_single_pole(canned, tmp_path, monkeypatch):
    tau = 50e-12

    def ngspice(text, folder, name, root):
        frequency = float(re.search(r"toggle at (\S+) GHz", text).group(1)) * 1e9
        return f"static_v = 0.6\ntoggle_v = {0.6 * math.tanh(1 / (4 * frequency * tau))}\n"
    monkeypatch.setattr(bench, "ngspice", ngspice)
    found = bench.toggle("cml_buf", "upper", "tt", netlists(), tmp_path, "/opt/pdk")
    good, bad = found["bracket_hz"]
    assert len(found["runs"]) == bench.TOGGLE_STEPS
    # the deck's title rounds the frequency to four digits
    assert good * 0.999 <= bench.hand_toggle(tau) <= bad * 1.001


# DECKS

def times(source):
    return [float(time) for time in re.findall(r"(\S+) \{[^}]*\}", source)]


@pytest.mark.parametrize("frequency", [2e9, 32e9])
def test_toggle_sources_rise_in_time(frequency):
    text = bench.toggle_deck("cml_buf", "upper", "tt", netlists(), frequency, "/opt/pdk")
    source = re.search(r"^va a0 0 pwl\((.*)\)$", text, re.M).group(1)
    found = times(source)
    assert all(later > earlier for earlier, later in zip(found, found[1:]))
    assert len(found) == 1 + 2 * (1 + 2 * bench.TOGGLE_PERIODS)


def test_toggle_holds_the_other_input_high():
    text = bench.toggle_deck("cml_and2", "lower", "ss", {**netlists(), "dut": MAGIC_BUF.replace("cml_buf", "cml_and2")},
                             4e9, "/opt/pdk")
    assert "va a0 0 pwl(0 {vdd} 1 {vdd})" in text
    assert re.search(r"^vb b0 0 pwl\(0 \{vdd - 0.3\} 1e-09 \{vdd - 0.3\}", text, re.M)


@pytest.mark.parametrize("level, frequency", [("lower", 4e9), ("upper", 0.0)])
def test_toggle_deck_refuses_bad_requests(level, frequency):
    with pytest.raises(CharError):
        bench.toggle_deck("cml_buf", level, "tt", netlists(), frequency, "/opt/pdk")


def test_delay_deck_probes_the_loads_at_the_corner():
    text = bench.delay_deck("cml_buf", "ss", netlists(), "/opt/pdk")
    assert "@n.xdut.x2.nsg13_lv_pmos[ids] + @n.xdut.x9.nsg13_lv_pmos[ids]" in text
    assert "cornerMOSlv.lib mos_ss" in text and "cornerCAP.lib cap_wcs" in text
    assert ".temp 125" in text and ".param vdd=1.08" in text
    assert ".subckt dut A A_N" in text and "xdut b b_n" not in text


def test_delay_deck_measures_every_and2_state_and_arc():
    text = bench.delay_deck("cml_and2", "tt", {**netlists(), "dut": MAGIC_BUF.replace("cml_buf", "cml_and2")},
                            "/opt/pdk")
    assert [line[8:] for line in text.splitlines() if line.startswith("* state ")] == \
        ["A:1,B:0", "A:1,B:1", "A:0,B:1", "A:0,B:0"]
    # the lower pair rises first, from the operating point
    assert re.findall(r'echo "arc (\w+ \w+ \w+ side \S+)', text) == \
        ["lower B rise side A:1", "upper A fall side B:1", "upper A rise side B:1", "lower B fall side A:1"]
    assert "td=9e-10 targ out val=0 rise=1 td=9e-10" in text


def buffers(text):
    """Each cml_buf of a deck, as its input node and its output node."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] == "cml_buf":
            assert words[1] not in found, f"two cml_buf on {words[1]}"
            found[words[1]] = words[3]
    return found


@pytest.mark.parametrize("deck", ["delay", "toggle"])
def test_inputs_pass_two_buffers_and_the_load_drives_another(deck):
    nets = {**netlists(), "dut": MAGIC_BUF.replace("cml_buf", "cml_and2")}
    if deck == "delay":
        text = bench.delay_deck("cml_and2", "tt", nets, "/opt/pdk")
    else:
        text = bench.toggle_deck("cml_and2", "lower", "tt", nets, 4e9, "/opt/pdk")
    chain = buffers(text)
    assert chain[chain["a0"]] == "a" and chain[chain["b0"]] == "b"
    assert re.search(r"^xdut a a_n b b_n y y_n ", text, re.M)
    assert chain["y"] in chain and len(chain) == 6


def test_unknown_corner_in_a_deck_fails():
    with pytest.raises(CharError, match="unknown corner 'fast'"):
        bench.delay_deck("cml_buf", "fast", netlists(), "/opt/pdk")


def test_loads_of_the_kpex_netlist():
    text = pex.prepare(FIXTURE, CDL, "tiny_buf")
    assert bench.loads(text, "tiny_buf") == ["x6", "x5"]


def test_netlist_without_loads_fails():
    with pytest.raises(CharError, match="no load .* to Y_N"):
        bench.loads(MAGIC_BUF.replace("X9 Y_N VBP", "X9 Y_N VBN"), "cml_buf")


def test_rename_needs_one_subcircuit():
    assert ".subckt dut A" in bench.rename(MAGIC_BUF, "cml_buf", "dut")
    with pytest.raises(CharError, match="exactly one"):
        bench.rename(MAGIC_BUF + MAGIC_BUF, "cml_buf", "dut")


# TABLE

@pytest.mark.parametrize("values", [[0.279, 0.281], [0.281, 0.279]])
def test_spread_in_both_orders(values):
    assert run.spread(values, 3) == "0.279-0.281"


def test_table_names_the_worst_arc():
    row = {"swing_v": [0.30, 0.33], "tail_ua": [207.9, 214.5],
           "worst": {"upper": Arc("upper", "A", "rise", "B:1", 36.2), "lower": Arc("lower", "B", "rise", "A:1", 84.2)},
           "toggle": {"upper": {"toggle_hz": 3.75e9}, "lower": {"toggle_hz": 3.26e9}}}
    text = run.table("cml_and2", {"tt": row})
    assert "| tt | 0.300-0.330 | 207.9-214.5 | 36.2 | A rise, side B:1 | 3.75 | 84.2 | B rise, side A:1 | 3.26 |" in text


# NET CAPACITANCE

def test_net_capacitance_sums_every_capacitor():
    totals = compare.net_capacitance(MAGIC_BUF, "cml_buf")
    assert totals["Y"] == pytest.approx(8.4558e-16 + 1.1633e-16)
    assert totals["A"] == pytest.approx(6.723e-17)


@pytest.mark.parametrize("text, value", [("0.112991f", 0.112991e-15), ("6.723e-17", 6.723e-17), ("2MEG", 2e6)])
def test_spice_numbers(text, value):
    assert compare.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1.2.3f", "abc"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(CharError):
        compare.spice_number(text)


# COMMAND LINE

def char(tmp_path, capsys, *words):
    code = cli.main(["char", *words, "--out", str(tmp_path / "build")])
    error = capsys.readouterr().err
    return code, error


@pytest.mark.parametrize("words, message", [
    (["cml_tap"], "unknown cell 'cml_tap'"),
    (["nocell"], "unknown cell 'nocell'"),
    (["cml_buf", "--corners", "tt,fast"], "unknown corner 'fast'"),
    (["cml_buf", "--corners", "tt,"], "empty corner name"),
    (["cml_buf", "--corners", "tt,tt"], "named twice"),
    (["cml_buf", "--jobs", "0"], "argument --jobs: must be at least 1, got 0"),
    (["cml_buf"], "gds/cml_buf.gds is missing; run wucml build cml_buf"),
])
def test_bad_request_fails_in_one_line_and_writes_nothing(tmp_path, capsys, monkeypatch, words, message):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    code, error = char(tmp_path, capsys, *words)
    assert code != 0
    assert message in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "build").exists()


def test_unset_pdk_root_without_the_kit_at_the_default_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(kit, "DEFAULT_ROOT", str(tmp_path / "nokit"))
    code, error = char(tmp_path, capsys, "cml_buf")
    assert code != 0 and f"PDK_ROOT is not set and its default {tmp_path}/nokit has no ihp-sg13g2" in error
    assert not (tmp_path / "build").exists()


def test_pdk_root_without_the_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, error = char(tmp_path, capsys, "cml_buf")
    assert code != 0 and "has no ihp-sg13g2" in error
    assert not (tmp_path / "build").exists()
