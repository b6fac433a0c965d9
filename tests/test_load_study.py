import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "load_study.py"
SPEC = importlib.util.spec_from_file_location("load_study", SCRIPT)
load_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(load_study)
study = load_study.study

CHAIN_LOG = """\
Circuit: load_study rppd_most_pmos1 ss units=0
No. of Data Rows : 1320
out_low             =  -2.833900e-01
state low swing_v = 0.28339 tail_ua = 192.794
state high swing_v = 0.283501 tail_ua = 192.835
bias vbp_v = 0.171456 replica_v = 0.297759 target_v = 0.278882
slew_rise           =  7.302230e-11 targ=  1.1e-09 trig=  1.03e-09
edge rise slew_ps = 73.0223 cross_share = 0.541409 delay_ps = 31.3823
edge fall slew_ps = 68.3678 cross_share = 0.541634 delay_ps = 31.3826
Note: Simulation executed from .control section
"""

SETTLE_LOG = """\
Circuit: load_study rppd_most_pmos1 ss units=64
settled             =  7.083025e-08
settle1 vbp_v = 0.171455 overshoot_pct = 0 settle_ns = 20.8303
settled             =  1.619603e-07
settle_many vbp_v = 0.171476 overshoot_pct = 0 settle_ns = 111.96
"""

BOUNDS = {"buf_swing": (0.25, 0.35), "buf_tail": (180, 220), "bias_swing": (0.27, 0.33),
          "bias_settle": (0.0, 200), "bias_overshoot": (0.0, 20)}


# FIGURES
def test_good_chain_log():
    values = load_study.figures(CHAIN_LOG, load_study.CHAIN)
    assert set(values) == set(load_study.CHAIN)
    assert values["state high tail_ua"] == pytest.approx(192.835)
    assert values["bias replica_v"] == pytest.approx(0.297759)
    assert values["edge fall slew_ps"] == pytest.approx(68.3678)
    assert values["edge rise cross_share"] == pytest.approx(0.541409)


def test_good_settle_log():
    values = load_study.figures(SETTLE_LOG, load_study.SETTLE)
    assert values["settle_many settle_ns"] == pytest.approx(111.96)
    assert values["settle1 overshoot_pct"] == 0


@pytest.mark.parametrize("line", ["edge rise slew_ps = 73.0223 cross_share = 0.541409 delay_ps = 31.3823\n",
                                  "bias vbp_v = 0.171456 replica_v = 0.297759 target_v = 0.278882\n",
                                  "state low swing_v = 0.28339 tail_ua = 192.794\n"])
def test_missing_chain_figure(line):
    assert line in CHAIN_LOG
    with pytest.raises(study.FigureError, match="is missing"):
        load_study.figures(CHAIN_LOG.replace(line, ""), load_study.CHAIN)


def test_missing_settle_figure():
    log = SETTLE_LOG.replace("settle_many vbp_v = 0.171476 overshoot_pct = 0 settle_ns = 111.96\n", "")
    with pytest.raises(study.FigureError, match="'settle_many vbp_v' is missing"):
        load_study.figures(log, load_study.SETTLE)


# A chain log holds no settling figures, nor a settling log chain figures.
def test_wrong_kind_of_log():
    with pytest.raises(study.FigureError, match="is missing"):
        load_study.figures(CHAIN_LOG, load_study.SETTLE)
    with pytest.raises(study.FigureError, match="is missing"):
        load_study.figures(SETTLE_LOG, load_study.CHAIN)


# A failed measure leaves the value empty, so the next key or nothing takes its place.
@pytest.mark.parametrize("old, new", [("cross_share = 0.541634", "cross_share = "),
                                      ("slew_ps = 73.0223", "slew_ps = 73.02.23"),
                                      ("replica_v = 0.297759", "replica_v = nan"),
                                      ("tail_ua = 192.794", "tail_ua = inf"),
                                      ("delay_ps = 31.3826", "delay_ps = ")])
def test_garbled_chain_figure(old, new):
    assert old in CHAIN_LOG
    with pytest.raises(study.FigureError, match="reads"):
        load_study.figures(CHAIN_LOG.replace(old, new), load_study.CHAIN)


def test_garbled_settle_figure():
    with pytest.raises(study.FigureError, match="'settle1 settle_ns' reads"):
        load_study.figures(SETTLE_LOG.replace("settle_ns = 20.8303", "settle_ns = "), load_study.SETTLE)


@pytest.mark.parametrize("line", ["Error: no such device or model name n.xdut.xbogus",
                                  "Error: measure  cross_rise  when(WHEN) : out of interval",
                                  " meas tran slew_rise trig v(y) val=1 rise=1 targ v(y) val=1.2 rise=1 failed!"])
def test_failure_lines(line):
    assert load_study.FAILURE.search(line)


def test_good_logs_have_no_failure():
    assert not any(load_study.FAILURE.search(line) for line in (CHAIN_LOG + SETTLE_LOG).splitlines())


# A chain run and a settling run take their own folders and figures.
@pytest.mark.parametrize("units, log, name", [(0, CHAIN_LOG, "rppd_half_ss"),
                                               (64, SETTLE_LOG, "rppd_half_ss_settle")])
def test_run(units, log, name, monkeypatch, tmp_path):
    calls = []
    wires = {f"wire_{net}": 1e-15 for net in ("a", "a_n", "y", "y_n", "t", "tt")}
    monkeypatch.setattr(load_study, "RUNS", tmp_path)
    monkeypatch.setattr(study, "run", lambda *arguments: calls.append(arguments) or log)
    values = load_study.run("rppd_half", "ss", units, "ngspice", "init", wires)
    assert values == load_study.figures(log, load_study.SETTLE if units else load_study.CHAIN)
    folder = tmp_path / name
    assert calls == [(folder, "load_study", load_study.deck("rppd_half", "ss", folder, wires, units),
                      "ngspice", "init", load_study.FAILURE, load_study.TIMEOUT_S)]


# SKEW, LIMITS AND THE PICK
def chain_with(swing=0.3, tail=200.0, replica=0.3, rise=0.55, fall=0.55):
    values = load_study.figures(CHAIN_LOG, load_study.CHAIN)
    for state in load_study.STATES:
        values[f"state {state} swing_v"] = swing
        values[f"state {state} tail_ua"] = tail
    values["bias replica_v"] = replica
    values["edge rise cross_share"], values["edge fall cross_share"] = rise, fall
    return values


@pytest.mark.parametrize("rise, fall", [(0.62, 0.45), (0.45, 0.62)])
def test_skew_takes_the_worse_edge(rise, fall):
    assert load_study.skew(chain_with(rise=rise, fall=fall)) == pytest.approx(0.12)


def test_skew_below_half_counts():
    assert load_study.skew(chain_with(rise=0.40, fall=0.52)) == pytest.approx(0.10)


def test_limits_from_the_specification():
    bounds = load_study.limits(*(path.read_text() for path in load_study.SPECIFICATIONS))
    assert bounds == BOUNDS


@pytest.mark.parametrize("text", ['[[spec]]\nname = "buf_swing"\nmin = 0.25\nmax = 0.35\n',
                                  '[[spec]]\nname = "bias_swing"\nmin = 0.27\n'])
def test_limits_missing(text):
    with pytest.raises(ValueError, match="the specification has no"):
        load_study.limits(text)


def test_limits_without_settling():
    texts = [path.read_text() for path in load_study.SPECIFICATIONS]
    with pytest.raises(ValueError, match="bias_settle"):
        load_study.limits(texts[0])


@pytest.mark.parametrize("swing, tail, replica", [(0.25, 180, 0.27), (0.35, 220, 0.33)])
def test_holds_at_the_limit(swing, tail, replica):
    assert load_study.holds(chain_with(swing, tail, replica), BOUNDS)


@pytest.mark.parametrize("swing, tail, replica", [(0.2499, 200, 0.3), (0.3501, 200, 0.3),
                                                  (0.3, 179.9, 0.3), (0.3, 220.1, 0.3),
                                                  (0.3, 200, 0.2699), (0.3, 200, 0.3301)])
def test_just_past_a_limit(swing, tail, replica):
    assert not load_study.holds(chain_with(swing, tail, replica), BOUNDS)


def test_one_state_past_the_limit():
    values = chain_with()
    values["state low tail_ua"] = 220.1
    assert not load_study.holds(values, BOUNDS)


def settle_with(single=10.0, many=100.0, overshoot=0.0):
    values = load_study.figures(SETTLE_LOG, load_study.SETTLE)
    values["settle1 settle_ns"], values["settle_many settle_ns"] = single, many
    values["settle1 overshoot_pct"] = values["settle_many overshoot_pct"] = overshoot
    return values


def test_settles_at_the_limit():
    assert load_study.settles(settle_with(200.0, 200.0, 20.0), BOUNDS)


@pytest.mark.parametrize("single, many, overshoot", [(200.1, 100, 0), (10, 200.1, 0), (10, 100, 20.01)])
def test_settles_just_past_a_limit(single, many, overshoot):
    assert not load_study.settles(settle_with(single, many, overshoot), BOUNDS)


def both(**changes):
    return {corner: chain_with(**changes) for corner in load_study.CORNERS}


@pytest.mark.parametrize("order", [("drawn", "rppd_half"), ("rppd_half", "drawn")])
def test_best_in_either_order(order):
    shares = {"drawn": (0.62, 0.62), "rppd_half": (0.58, 0.44)}
    results = {row: both(rise=shares[row][0], fall=shares[row][1]) for row in order}
    assert load_study.best(results, BOUNDS) == "rppd_half"


# The worse corner decides a row, whichever corner it is.
@pytest.mark.parametrize("worse", ["tt", "ss"])
def test_best_takes_the_worse_corner(worse):
    results = {"rppd_half": both(rise=0.52, fall=0.52), "pmos3": both(rise=0.56, fall=0.56)}
    results["rppd_half"][worse] = chain_with(rise=0.57, fall=0.52)
    assert load_study.best(results, BOUNDS) == "pmos3"


def test_best_refuses_a_row_past_a_limit():
    results = {"rppd_bound": both(rise=0.51, fall=0.51), "rppd_half": both(rise=0.58, fall=0.58)}
    results["rppd_bound"]["ss"] = chain_with(replica=0.3301, rise=0.51, fall=0.51)
    assert load_study.passing(results, BOUNDS) == ["rppd_half"]
    assert load_study.best(results, BOUNDS) == "rppd_half"


def test_best_skips_single_corners():
    results = {"rppd_bound": {"ss": chain_with(rise=0.5, fall=0.5)}, "drawn": both(rise=0.62, fall=0.62)}
    assert load_study.best(results, BOUNDS) == "drawn"
    del results["drawn"]
    assert load_study.best(results, BOUNDS) is None


# AREA AND ROWS
def test_area_of_the_drawn_load_is_nothing():
    assert load_study.area("drawn") == (0.0, 0.0)


def test_area_of_an_rppd_row():
    resistor, gate = load_study.area("rppd_most_pmos1")
    assert resistor == pytest.approx(2 * 0.5 * (3.4 + 0.86))
    assert gate == pytest.approx(2 * (1.0 * 0.13 - 4.0 * 0.13))


def test_area_of_a_diode_row():
    assert load_study.area("diode2") == pytest.approx((0.0, 2 * 2.0 * 0.13))


@pytest.mark.parametrize("size", ["3.4", "3.4n", "3.4uu"])
def test_garbled_size(size):
    with pytest.raises(ValueError):
        load_study.micrometres(size)


# Resistance at tt by the kit's model at 0.5 um, 0.3 V across: the current must stay inside the
# rating of 1.2 mA per um of width, and the rppd inside the kit's least width.
def test_rppd_rows_keep_the_rating():
    for name in load_study.ROWS:
        values = load_study.sizes(name)
        length = load_study.micrometres(values["res_l"])
        if length == 0:
            continue
        width = load_study.micrometres(values["res_w"])
        assert width >= 0.5, name
        resistance = (507.6 * length + 140.4) * 0.5 / width
        assert 0.3 / resistance <= 1.2e-3 * width, name


def globals_of_bench():
    text = load_study.BENCH.read_text().split(".control")[0]
    names = set(re.findall(r"^\.if \((\w+)", text, re.MULTILINE))
    for expression in re.findall(r"\{([^}]*)\}", text):
        names |= set(re.findall(r"(?<![\w.])[a-z_]\w*", expression))
    return names


def test_rows_set_only_bench_parameters():
    known = globals_of_bench() - {"vdd", "hold", "low", "tstep", "tend", "units"}
    wires = {f"wire_{net}" for net in ("a", "a_n", "y", "y_n", "t", "tt")}
    assert set(load_study.DRAWN) | wires == known
    for name, parameters in load_study.ROWS.items():
        assert set(parameters) <= set(load_study.DRAWN), name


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


# The cells are drawn with the load of this row (doc/edges.md); the row named drawn keeps the
# 4 um PMOS load they had before.
DRAWN_ROW = "rppd_drawn_pmos1"


def drawn(sizes):
    values = load_study.sizes(DRAWN_ROW)
    return {key: str(values[value[1:-1]]) if value.startswith("{") else value
            for key, value in sizes.items()}


# A row keeps the study's .if blocks whose option it sets and drops the others.
def options_of(text):
    values = load_study.sizes(DRAWN_ROW)

    def resolve(block):
        return block.group(2) if load_study.micrometres(values[block.group(1)]) > 0 else ""

    return re.sub(r"^\.if \((res_l|diode_w) > 0\)\n(.*?)^\.endif\n", resolve, text,
                  flags=re.MULTILINE | re.DOTALL)


@pytest.mark.parametrize("cell, study", [("cml_buf", "buf_load"), ("cml_bias", "bias_load")])
def test_drawn_row_is_the_drawn_cell(cell, study):
    committed = devices((ROOT / "cdl" / f"{cell}.cdl").read_text(), cell)
    ours = devices(options_of(load_study.BENCH.read_text()), study)
    assert set(committed) == set(ours)
    for name, (nodes, sizes) in committed.items():
        assert ours[name][0] == nodes, name
        assert drawn(ours[name][1]) == sizes, name


# Every option sits on both outputs of the buffer and on the replica.
def test_options_reach_buffer_and_replica():
    text = load_study.BENCH.read_text()
    buffer = devices(text, "buf_load")
    replica = devices(text, "bias_load")
    assert buffer["xrload_y"][0] == ["vdd", "y", "vdd", "rppd"]
    assert buffer["xrload_yn"][0] == ["vdd", "y_n", "vdd", "rppd"]
    assert replica["xreplica_rload"][0] == ["vdd", "r", "vdd", "rppd"]
    assert buffer["xrload_y"][1] == replica["xreplica_rload"][1]
    assert buffer["xdiode_y"][1] == replica["xreplica_diode"][1]
    assert buffer["xload_y"][1] == replica["xreplica_load"][1]


def test_deck():
    folder = load_study.RUNS / "rppd_most_pmos1_ss"
    wires = {f"wire_{net}": 1e-15 for net in ("a", "a_n", "y", "y_n", "t", "tt")}
    lines = load_study.deck("rppd_most_pmos1", "ss", folder, wires, 0).splitlines()
    assert lines[0] == "load_study rppd_most_pmos1 ss units=0"
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".lib cornerRES.lib res_wcs" in lines
    assert "res_l=3.4u" in lines[5] and "load_w=1u load_l=0.13u load_ng=1" in lines[5]
    assert "units=0" in lines[5] and "wire_y=1.0000f" in lines[5]
    assert lines[-2:] == [".include ../../../../benches/load_study.inc", ".end"]


# RESISTORS
def test_resistor_rows_are_the_rppd_rows():
    rows = load_study.resistor_rows()
    assert "rppd_most_pmos1" in rows
    assert not {"drawn", "diode2", "pmos3"} & set(rows)


def test_resistor_deck():
    lines = load_study.resistor_deck("ss").splitlines()
    assert lines[0] == "load_study resistors ss"
    assert ".lib cornerRES.lib res_wcs" in lines
    rows = load_study.resistor_rows()
    index = rows.index("rppd_most_pmos1")
    assert f"xres{index} node{index} 0 0 rppd w=0.5u l=3.4u" in lines
    assert sum(line.startswith("echo") for line in lines) == len(rows)


def resistors_with(monkeypatch, log, code=0):
    calls = []
    result = subprocess.CompletedProcess(["ngspice"], code, log)
    monkeypatch.setattr(study, "simulate", lambda *arguments: calls.append(arguments) or result)
    return load_study.run_resistors("ss", "ngspice", "init"), calls


def test_resistors(monkeypatch, tmp_path):
    monkeypatch.setattr(load_study, "RUNS", tmp_path)
    rows = load_study.resistor_rows()
    log = "".join(f"resistor {row} ohm = {1000 + index}\n" for index, row in enumerate(rows))
    values, calls = resistors_with(monkeypatch, log)
    assert list(values) == [f"resistor {row} ohm" for row in rows]
    assert values[f"resistor {rows[1]} ohm"] == 1001
    assert calls == [(tmp_path / "resistors_ss", "resistors", load_study.resistor_deck("ss"), "ngspice",
                      "init", load_study.TIMEOUT_S)]


# The resistors' run names its corner, its exit code and the first failure line together.
@pytest.mark.parametrize("code, log, message", [
    (1, "", "resistors ss: ngspice exited with 1$"),
    (0, "Error: no such device or model name rppd\n", "resistors ss: ngspice exited with 0, 'Error: no such"),
    (2, "x failed!\n", "resistors ss: ngspice exited with 2, 'x failed!'")])
def test_resistors_failed(code, log, message, monkeypatch):
    with pytest.raises(study.FigureError, match=message):
        resistors_with(monkeypatch, log, code)


def test_resistor_figure_missing(monkeypatch):
    log = "resistor rppd_third ohm = 4505.98\n"
    with pytest.raises(study.FigureError, match="'resistor rppd_half ohm' is missing"):
        resistors_with(monkeypatch, log)
