import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "buf_speed.py"
SPEC = importlib.util.spec_from_file_location("buf_speed", SCRIPT)
buf_speed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(buf_speed)
study = buf_speed.study

LOG = """\
Circuit: buf_speed current32_pair4 ss
No. of Data Rows : 1
cap low drain_ff = 5.63812 gate_ff = 4.34394 miller_ff = 3.87486
cap high drain_ff = 6.20819 gate_ff = 5.77095 miller_ff = 3.87602
No. of Data Rows : 1320
out_low             =  -3.206843e-01
tail_low            =  1.852495e-04
out_high            =  3.196647e-01
tail_high           =  1.852682e-04
state low swing_v = 0.320684 tail_ua = 185.25
state high swing_v = 0.319665 tail_ua = 185.268
rise                =  2.648701e-11 targ=  1.081874e-09 trig=  1.055387e-09
fall                =  2.645299e-11 targ=  2.081782e-09 trig=  2.055329e-09
delay rise = 26.487 ps
delay fall = 26.453 ps
Note: Simulation executed from .control section
"""

EXTRACTED = """\
* cml_buf, extracted by Magic
.subckt cml_buf A A_N Y Y_N VBN VBP VDD VSS
X0 t A_N Y VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Cw0 A A_N 1e-16
Cw1 A VSS 3e-16
Cw2 A_N VDD 4e-16
Cw3 A_N Y 5e-16
Cw4 VDD Y 6e-16
Cw5 Y_N VSS 7e-16
Cw6 Y_N t 8e-16
Cw7 t tt 9e-16
Cw8 VSS tt 2e-16
.ends cml_buf
"""

BOUNDS = {"buf_swing": (0.25, 0.35), "buf_tail": (180, 220)}


# FIGURES
def test_good_log():
    values = buf_speed.figures(LOG)
    assert set(values) == set(buf_speed.FIGURES)
    assert values["state high swing_v"] == pytest.approx(0.319665)
    assert values["state low tail_ua"] == pytest.approx(185.25)
    assert values["delay fall"] == pytest.approx(26.453)
    assert values["cap high gate_ff"] == pytest.approx(5.77095)
    assert buf_speed.worse(values) == pytest.approx(26.487)


@pytest.mark.parametrize("line", ["delay rise = 26.487 ps\n",
                                  "state high swing_v = 0.319665 tail_ua = 185.268\n",
                                  "cap low drain_ff = 5.63812 gate_ff = 4.34394 miller_ff = 3.87486\n"])
def test_missing_figure(line):
    name = " ".join(line.split(" =")[0].split())
    assert line in LOG
    with pytest.raises(study.FigureError, match=f"'{name}' is missing"):
        buf_speed.figures(LOG.replace(line, ""))


# A failed measure leaves the value empty, so the unit takes its place.
@pytest.mark.parametrize("old, new", [("rise = 26.487 ps", "rise =  ps"),
                                      ("swing_v = 0.320684", "swing_v = 0.32.0684"),
                                      ("tail_ua = 185.268", "tail_ua = nan"),
                                      ("gate_ff = 5.77095", "gate_ff = inf"),
                                      ("miller_ff = 3.87486", "miller_ff = ")])
def test_garbled_figure(old, new):
    assert old in LOG
    with pytest.raises(study.FigureError, match="reads"):
        buf_speed.figures(LOG.replace(old, new))


# Lines ngspice printed when a device or a measure of the deck was wrong.
@pytest.mark.parametrize("line", [" Reference value :  0.00000e+00Error: no such device or model name n.xdut.xbogus",
                                  "Error: measure  rise  trig(TRIG) : out of interval",
                                  " meas tran rise trig input val=5 rise=1 targ output val=0 rise=1 failed!"])
def test_failure_lines(line):
    assert buf_speed.FAILURE.search(line)


def test_good_log_has_no_failure():
    assert not any(buf_speed.FAILURE.search(line) for line in LOG.splitlines())


# A run takes its own folder, deck name, failure lines and hang guard, and its wiring scaled to
# the row's pair.
def test_run(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(buf_speed, "RUNS", tmp_path)
    monkeypatch.setattr(study, "run", lambda *arguments: calls.append(arguments) or LOG)
    values, wires = buf_speed.run("current32_pair4", "ss", "ngspice", "init", EXTRACTED)
    assert values == buf_speed.figures(LOG)
    assert wires == buf_speed.lumped(EXTRACTED, 4.0)
    folder = tmp_path / "current32_pair4_ss"
    assert calls == [(folder, "buf_speed", buf_speed.deck("current32_pair4", "ss", folder, wires),
                      "ngspice", "init", buf_speed.FAILURE, buf_speed.TIMEOUT_S)]


def test_run_unwired(monkeypatch, tmp_path):
    monkeypatch.setattr(buf_speed, "RUNS", tmp_path)
    monkeypatch.setattr(study, "run", lambda *arguments: LOG)
    _, wires = buf_speed.run("bare", "tt", "ngspice", "init", EXTRACTED)
    assert set(wires.values()) == {0.0}


# WIRING
def test_wiring_sums():
    own, shared = buf_speed.wiring(EXTRACTED)
    assert own["a"] == pytest.approx(3e-16)
    assert shared["a"] == pytest.approx(1e-16)
    assert own["a_n"] == pytest.approx(4e-16)
    assert shared["a_n"] == pytest.approx(6e-16)
    assert own["y"] == pytest.approx(6e-16)
    assert shared["y"] == pytest.approx(5e-16)
    assert own["t"] == pytest.approx(9e-16)
    assert shared["t"] == pytest.approx(8e-16)
    assert own["tt"] == pytest.approx(11e-16)


def test_lumped_scales_the_pair_alone():
    drawn = buf_speed.lumped(EXTRACTED, 8.0)
    half = buf_speed.lumped(EXTRACTED, 4.0)
    assert drawn["wire_y"] == pytest.approx(11e-16)
    assert half["wire_y"] == pytest.approx(6e-16 + 2.5e-16)
    assert half["wire_tt"] == drawn["wire_tt"] == pytest.approx(11e-16)


@pytest.mark.parametrize("old, new", [("Cw4 VDD Y 6e-16", "Cw4 VDD Y 6e-1.6"),
                                      ("Cw4 VDD Y 6e-16", "Cw4 VDD Y 0.6f"),
                                      ("Cw4 VDD Y 6e-16", "Cw4 VDD Y nan"),
                                      ("Cw4 VDD Y 6e-16", "Cw4 VDD Y -6e-16"),
                                      ("Cw4 VDD Y 6e-16", "Cw4 VDD 6e-16")])
def test_garbled_capacitor(old, new):
    with pytest.raises(buf_speed.WiringError):
        buf_speed.wiring(EXTRACTED.replace(old, new))


def test_net_without_wiring():
    with pytest.raises(buf_speed.WiringError, match="no capacitance on y_n"):
        buf_speed.wiring(EXTRACTED.replace("Cw5 Y_N VSS 7e-16\n", "").replace("Cw6 Y_N t", "Cw6 Y t"))


@pytest.mark.parametrize("text", ["", EXTRACTED.replace(".subckt cml_buf", ".subckt cml_and2"),
                                  EXTRACTED.replace(".ends cml_buf", "")])
def test_no_cell(text):
    with pytest.raises(buf_speed.WiringError, match="no cml_buf"):
        buf_speed.wiring(text)


# A bad extract fails each run with its message and leaves the other rows to run.
def test_wiring_error_fails_the_run_alone():
    job = (buf_speed.run, "drawn", "ss", "ngspice", "init", EXTRACTED.replace(".ends cml_buf", ""))
    assert study.attempt(job) == (job, None, "no cml_buf subcircuit in the extracted netlist")


# Capacitors of another cell in the same file stay out of the sums.
def test_other_cell_ignored():
    other = ".subckt cml_and2 A Y VSS\nCw0 A Y 1e-12\n.ends cml_and2\n"
    assert buf_speed.wiring(other + EXTRACTED) == buf_speed.wiring(EXTRACTED)


# LIMITS AND THE PICK
def test_limits_from_the_specification():
    bounds = buf_speed.limits(buf_speed.LIMITS.read_text())
    assert bounds == BOUNDS


@pytest.mark.parametrize("text", ['[[spec]]\nname = "buf_swing"\nmin = 0.25\nmax = 0.35\n',
                                  '[[spec]]\nname = "buf_tail"\nmin = 180\nmax = 220\n'
                                  '[[spec]]\nname = "buf_swing"\nmin = 0.25\n'])
def test_limits_missing(text):
    with pytest.raises(ValueError, match="no buf_"):
        buf_speed.limits(text)


def figures_with(swing=0.3, tail=200.0, rise=30.0, fall=30.0):
    values = buf_speed.figures(LOG)
    for state in buf_speed.STATES:
        values[f"state {state} swing_v"] = swing
        values[f"state {state} tail_ua"] = tail
    values["delay rise"], values["delay fall"] = rise, fall
    return values


@pytest.mark.parametrize("swing, tail", [(0.25, 180), (0.35, 220)])
def test_holds_at_the_limit(swing, tail):
    assert buf_speed.holds(figures_with(swing, tail), BOUNDS)


@pytest.mark.parametrize("swing, tail", [(0.2499, 200), (0.3501, 200), (0.3, 179.9), (0.3, 220.1)])
def test_just_past_a_limit(swing, tail):
    assert not buf_speed.holds(figures_with(swing, tail), BOUNDS)


def test_one_state_past_the_limit():
    values = figures_with()
    values["state high swing_v"] = 0.2499
    assert not buf_speed.holds(values, BOUNDS)


def both(**changes):
    return {corner: figures_with(**changes) for corner in buf_speed.CORNERS}


@pytest.mark.parametrize("order", [("pair5", "pair6"), ("pair6", "pair5")])
def test_fastest_in_either_order(order):
    delays = {"pair5": (24.0, 25.0), "pair6": (26.0, 23.0)}
    results = {row: both(rise=delays[row][0], fall=delays[row][1]) for row in order}
    assert buf_speed.fastest(results, BOUNDS) == "pair5"


# The slower corner decides a row, whichever corner it is.
@pytest.mark.parametrize("slow", ["tt", "ss"])
def test_fastest_takes_the_slower_corner(slow):
    results = {"pair5": both(rise=20.0, fall=20.0), "pair6": both(rise=24.0, fall=24.0)}
    results["pair5"][slow] = figures_with(rise=25.0, fall=20.0)
    assert buf_speed.fastest(results, BOUNDS) == "pair6"


def test_fastest_refuses_a_row_past_a_limit():
    results = {"pair4": both(rise=20.0, fall=20.0), "pair6": both(rise=28.0, fall=28.0)}
    results["pair4"]["ss"] = figures_with(swing=0.2499, rise=20.0, fall=20.0)
    assert buf_speed.passing(results, BOUNDS) == ["pair6"]
    assert buf_speed.fastest(results, BOUNDS) == "pair6"


# Bounds and unwired rows are not candidates, nor is a row run at one corner.
def test_fastest_skips_bounds_and_single_corners():
    results = {"ideal8": both(rise=10.0, fall=10.0), "bare": both(rise=11.0, fall=11.0),
               "pair4": {"ss": figures_with(rise=12.0, fall=12.0)},
               "drawn": both(rise=33.0, fall=33.0)}
    assert buf_speed.fastest(results, BOUNDS) == "drawn"
    del results["drawn"]
    assert buf_speed.fastest(results, BOUNDS) is None


# HAND BOUND
def test_hand_bound():
    values = buf_speed.figures(LOG)
    wires = {"wire_a": 1e-15, "wire_a_n": 1e-15, "wire_y": 2e-15, "wire_y_n": 2e-15}
    resistance, capacitance, bound, miller = buf_speed.hand(values, wires)
    assert resistance == pytest.approx(0.3201745 / 185.259e-6, rel=1e-6)
    assert capacitance == pytest.approx((5.63812 + 4.34394 + 6.20819 + 5.77095) / 2 + 3)
    assert bound == pytest.approx(resistance * capacitance * 1e-3 * math.log(2))
    assert miller == pytest.approx(bound * (capacitance + 3.87544) / capacitance)


# ROWS AND DECK
def globals_of_bench():
    text = buf_speed.BENCH.read_text().split(".control")[0]
    names = set(re.findall(r"^\.if \((\w+)", text, re.MULTILINE))
    for expression in re.findall(r"\{([^}]*)\}", text):
        names |= set(re.findall(r"(?<![\w.])[a-z_]\w*", expression))
    return names


def test_rows_set_only_bench_parameters():
    known = globals_of_bench() - {"vdd", "hold", "low"}
    assert set(buf_speed.DRAWN) | {f"wire_{net}" for net in buf_speed.WIRED} == known
    for name, row in buf_speed.ROWS.items():
        assert set(row.parameters) <= set(buf_speed.DRAWN), name
        assert row.bias in ("cml_bias", "bias_study"), name
        assert row.drive in ("drive_chain", "drive_ideal"), name
        assert (row.parameters.get("edge") == buf_speed.IDEAL_EDGE) == (row.drive == "drive_ideal"), name


def test_pairs_keep_fingers_within_the_band():
    for width, fingers in buf_speed.PAIRS.items():
        assert width / fingers <= 2.0


def devices(text, subcircuit):
    block = re.search(rf"^\.subckt\s+{subcircuit}\b(.*?)^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL).group(1)
    joined = re.sub(r"\n\+", " ", block)
    found = {}
    for line in joined.splitlines():
        words = line.replace("'", "").split()
        if words and words[0].lower().startswith("x"):
            sizes = dict(word.split("=") for word in words if "=" in word)
            sizes.pop("m", None)
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            found[words[0].lower()] = (nodes, sizes)
    return found


def drawn(sizes):
    return {key: str(buf_speed.DRAWN[value[1:-1]]) if value.startswith("{") else value
            for key, value in sizes.items()}


# With the drawn parameters the study's own subcircuits are the committed cells.
def test_unit_is_the_drawn_buffer():
    cell = devices((ROOT / "cdl" / "cml_buf.cdl").read_text(), "cml_buf")
    unit = devices(buf_speed.BENCH.read_text(), "buf_unit")
    assert set(cell) == set(unit)
    for name, (nodes, sizes) in cell.items():
        assert unit[name][0] == nodes, name
        assert drawn(unit[name][1]) == sizes, name


def test_bias_study_is_the_drawn_bias():
    cell = devices((ROOT / "cdl" / "cml_bias.cdl").read_text(), "cml_bias")
    text = buf_speed.BENCH.read_text()
    divider = re.sub(r"^\.if.*?^\.else\n(.*?)^\.endif\n", r"\1", text, flags=re.MULTILINE | re.DOTALL)
    study = devices(divider, "bias_study")
    assert set(cell) == set(study)
    for name, (nodes, sizes) in cell.items():
        assert study[name][0] == nodes, name
        assert drawn(study[name][1]) == sizes, name


def test_deck():
    folder = buf_speed.RUNS / "current32_pair4_ss"
    wires = buf_speed.lumped(EXTRACTED, 4.0)
    lines = buf_speed.deck("current32_pair4", "ss", folder, wires).splitlines()
    assert lines[0] == "buf_speed current32_pair4 ss"
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".lib cornerRES.lib res_wcs" in lines
    assert "pair_w=4u pair_ng=2" in lines[5] and "target_l=11.7u" in lines[5]
    assert "wire_y=0.8500f" in lines[5]
    assert lines[-3:] == ["xbias iref vbn vbp vdd 0 bias_study",
                          "xdrive a a_n b b_n vbn vbp vdd drive_chain", ".end"]
