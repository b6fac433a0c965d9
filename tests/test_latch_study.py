import importlib.util
import math
import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "latch_study.py"
SPEC = importlib.util.spec_from_file_location("latch_study", SCRIPT)
latch_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(latch_study)
study = latch_study.study

LOG = """\
Circuit: latch_study h6_t6_c12 ss
No. of Data Rows : 1074
track_low           =  -2.794018e-01
track_high          =  2.794018e-01
held_at             =  2.475030e-01
start_cr            =  -2.484430e-01
start_cf            =  2.484430e-01
tail_track          =  1.972182e-04
tail_held           =  1.969211e-04
track low_v = 0.279402 high_v = 0.279402
held swing_v = 0.247503
start cr_v = 0.248443 cf_v = 0.248443
tail track_ua = 197.218 held_ua = 196.921
gate_high           =  9.750512e-01
gate_low            =  6.491318e-01
gate high_v = 0.975051 low_v = 0.649132
d_rise              =  5.259579e-11 targ=  1.115664e-09 trig=  1.063069e-09
d_fall              =  5.259579e-11 targ=  1.115664e-09 trig=  1.063069e-09
ck_rise             =  7.204912e-11 targ=  1.120597e-09 trig=  1.048548e-09
ck_fall             =  7.204912e-11 targ=  1.120597e-09 trig=  1.048548e-09
delay d_rise = 52.5958 ps
delay d_fall = 52.5958 ps
delay ck_rise = 72.0491 ps
delay ck_fall = 72.0491 ps
Note: Simulation executed from .control section
"""


# LATCH FIGURES
def test_good_log():
    values = latch_study.figures(LOG)
    assert set(values) == set(latch_study.FIGURES)
    assert values["held swing_v"] == pytest.approx(0.247503)
    assert values["start cr_v"] == pytest.approx(0.248443)
    assert values["tail held_ua"] == pytest.approx(196.921)
    assert values["gate low_v"] == pytest.approx(0.649132)
    assert values["delay ck_fall"] == pytest.approx(72.0491)


@pytest.mark.parametrize("line", ["delay ck_fall = 72.0491 ps\n",
                                  "held swing_v = 0.247503\n",
                                  "start cr_v = 0.248443 cf_v = 0.248443\n"])
def test_missing_figure(line):
    name = " ".join(line.split()[:2])
    with pytest.raises(study.FigureError, match=f"'{name}' is missing"):
        latch_study.figures(LOG.replace(line, ""))


# A failed measure leaves the value empty, so the unit takes its place.
@pytest.mark.parametrize("old, new", [("ck_rise = 72.0491 ps", "ck_rise =  ps"),
                                      ("held swing_v = 0.247503", "held swing_v = nan"),
                                      ("held_ua = 196.921", "held_ua = 19.6.921"),
                                      ("cf_v = 0.248443", "cf_v = inf")])
def test_garbled_figure(old, new):
    assert old in LOG
    with pytest.raises(study.FigureError, match="reads"):
        latch_study.figures(LOG.replace(old, new))


# Lines ngspice printed when the CK to Q measure found no edge of Q.
@pytest.mark.parametrize("line", [
    "Error: measure  ck_rise  trig(TARG) : out of interval",
    " meas tran ck_rise trig ck_cr val=0 rise=1 targ out_cr val=0 rise=1 failed!",
    "Warning from checkvalid: vector ck_rise is not available or has zero length.",
    "Error: &ck_rise_ps: no such variable."])
def test_failure_lines(line):
    assert latch_study.FAILURE.search(line)


def test_good_log_has_no_failure():
    assert not any(latch_study.FAILURE.search(line) for line in LOG.splitlines())


# LATCH TABLE
def test_latch_line():
    cells = latch_study.latch_line("h6_t6_c12", "ss", latch_study.figures(LOG)).strip("| ").split(" | ")
    assert len(cells) == len(latch_study.LATCH_HEADER)
    assert cells == ["h6_t6_c12", "ss", "0.975/0.649", "0.279", "0.248", "0.248", "197-197",
                     "52.6/52.6", "52.6", "72.0/72.0", "72.0"]


# Each pick takes the worst of two unequal values, whichever of the pair holds it.
@pytest.mark.parametrize("first, second, column, expected", [
    ("delay d_rise", "delay d_fall", 8, "50.1"),
    ("delay ck_rise", "delay ck_fall", 10, "60.1"),
    ("track low_v", "track high_v", 3, "0.250"),
    ("start cr_v", "start cf_v", 5, "0.150"),
    ("tail track_ua", "tail held_ua", 6, "179-221")])
def test_latch_line_worst_in_either_order(first, second, column, expected):
    worse, better = {"delay d_rise": (50.1, 50.0), "delay ck_rise": (60.1, 60.0),
                     "track low_v": (0.25, 0.251), "start cr_v": (0.15, 0.151),
                     "tail track_ua": (179, 221)}[first]
    for pair in ((worse, better), (better, worse)):
        values = latch_study.figures(LOG)
        values[first], values[second] = pair
        cells = latch_study.latch_line("row", "ss", values).strip("| ").split(" | ")
        assert cells[column] == expected


# DIVIDER WAVE
PERIOD = 200e-12


def sine(amplitude, output_period=2 * PERIOD, offset=0.0, step=2e-12):
    count = round(latch_study.CYCLES * PERIOD / step)
    times = [index * step for index in range(count + 1)]
    values = [offset + amplitude * math.sin(2 * math.pi * time / output_period + 0.3)
              for time in times]
    return times, values


def as_text(times, values):
    return "".join(f" {time:.8e}  {value:.8e} \n" for time, value in zip(times, values))


def test_wave_reads_wrdata():
    times, values = latch_study.wave(as_text(*sine(0.2)))
    assert len(times) == len(values) == latch_study.CYCLES * 100 + 1
    assert values[0] == pytest.approx(0.2 * math.sin(0.3))


@pytest.mark.parametrize("text, message", [("", "empty"),
                                           (" 0 0.1\n", "empty"),
                                           (" 0 0.1\n 1e-12 0.1 0.2\n", "not TIME VALUE"),
                                           (" 0 0.1\n 1e-12 nan\n", "not finite"),
                                           (" 0 0.1\n 1e-12 0.1x\n", "not TIME VALUE"),
                                           (" 2e-12 0.1\n 1e-12 0.1\n", "back in time")])
def test_wave_garbled(text, message):
    with pytest.raises(study.FigureError, match=message):
        latch_study.wave(text)


def test_divides():
    division = latch_study.judge(*sine(0.2), PERIOD)
    assert division.divides
    assert division.swing_v == pytest.approx(0.2, abs=1e-4)
    assert division.period_ps == pytest.approx(400, abs=0.5)


@pytest.mark.parametrize("amplitude, divides", [(0.101, True), (0.099, False)])
def test_swing_limit(amplitude, divides):
    assert latch_study.judge(*sine(amplitude), PERIOD).divides is divides


@pytest.mark.parametrize("ratio, divides", [(1.09, True), (0.91, True), (1.11, False),
                                            (0.89, False), (0.5, False), (2.0, False)])
def test_period_limit(ratio, divides):
    assert latch_study.judge(*sine(0.2, 2 * PERIOD * ratio), PERIOD).divides is divides


# The swing is the lesser excursion from zero, whichever side it is on.
@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_swing_least_side(offset):
    division = latch_study.judge(*sine(0.199, offset=offset), PERIOD)
    assert division.swing_v == pytest.approx(0.099, abs=1e-4)
    assert not division.divides


def test_stuck_output():
    times, _ = sine(0.2)
    division = latch_study.judge(times, [0.3] * len(times), PERIOD)
    assert not division.divides
    assert math.isnan(division.period_ps)


def test_short_wave():
    times, values = sine(0.2)
    with pytest.raises(study.FigureError, match="after the judged window"):
        latch_study.judge(times[-100:], values[-100:], PERIOD)


def test_missing_wave(monkeypatch, tmp_path):
    monkeypatch.setattr(latch_study, "RUNS", tmp_path)
    monkeypatch.setattr(study, "run", lambda *arguments: "")
    with pytest.raises(study.FigureError, match="divider.txt is missing"):
        latch_study.run_divider("h12_t8_c8", "ss", 4.0, "ngspice", tmp_path / ".spiceinit")


def test_divider_reads_its_wave(monkeypatch, tmp_path):
    folder = tmp_path / "divider_h12_t8_c8_ss_5"

    def run(*arguments):
        assert arguments[:2] == (folder, "study")
        (folder / latch_study.WAVE).write_text(as_text(*sine(0.2)))
        return ""

    monkeypatch.setattr(latch_study, "RUNS", tmp_path)
    monkeypatch.setattr(study, "run", run)
    folder.mkdir()
    division = latch_study.run_divider("h12_t8_c8", "ss", 5.0, "ngspice", "init")
    assert division.divides
    assert division.period_ps == pytest.approx(400, abs=0.5)


# DIVIDER TABLE
def division(divides, swing=0.2):
    return latch_study.Division(divides, swing, 400.0)


@pytest.mark.parametrize("order", [(2.0, 4.5, 5.0), (5.0, 4.5, 2.0)])
def test_highest(order):
    outcomes = {2.0: division(True, 0.3), 4.5: division(True, 0.15), 5.0: division(False, 0.05)}
    divisions = {frequency: outcomes[frequency] for frequency in order}
    assert latch_study.highest(divisions) == 4.5
    assert latch_study.divider_line("row", "ss", divisions) == "| row | ss | 4.5 | 0.150 | 5 |"


def test_highest_none():
    divisions = {2.0: division(False), 3.0: division(False)}
    assert latch_study.highest(divisions) is None
    assert latch_study.divider_line("row", "tt", divisions) == "| row | tt | none | - | 2 3 |"


def test_sweep():
    assert latch_study.sweep("2:8:0.5") == [2 + 0.5 * index for index in range(13)]
    assert latch_study.sweep("4:4:1") == [4.0]


# DECKS
def subcircuit_parameters():
    parameters, name = {}, None
    for line in latch_study.BENCH.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            parameters[name] = set()
        elif words[:1] == [".ends"]:
            name = None
        elif name:
            for expression in re.findall(r"\{([^}]*)\}", line):
                parameters[name] |= set(re.findall(r"[a-z_]\w*", expression))
    return parameters


def test_rows():
    parameters = subcircuit_parameters()
    for name, row in latch_study.ROWS.items():
        assert row.clock in ("clock_pin", "clock_ideal"), name
        assert set(row.parameters) == parameters["latch_core"] | parameters[row.clock], name
        assert row.parameters["wire"] == "5f"
        for pair in ("hold", "track", "clock"):
            width = float(row.parameters[f"{pair}_w"].rstrip("u"))
            assert width / row.parameters[f"{pair}_ng"] <= latch_study.FINGER_UM, name


def test_latch_deck():
    folder = latch_study.RUNS / "latch_h12_t8_c8_ss"
    lines = latch_study.latch_deck("h12_t8_c8", "ss", folder).splitlines()
    assert lines[0] == "latch_study h12_t8_c8 ss"
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".include ../cells/cml_buf.cdl" in lines
    for chain in latch_study.CHAINS:
        assert (f"xclock_{chain} ck_{chain} ck_n_{chain} cks_{chain} cks_n_{chain} "
                f"vdd clock_pin") in lines
    assert "set num_threads=1" in lines
    assert lines[-1] == ".end"


def test_divider_deck():
    folder = latch_study.RUNS / "divider_h6_t6_c12_tt_5"
    lines = latch_study.divider_deck("h6_t6_c12", "tt", 5.0, folder).splitlines()
    assert lines[0] == "latch_study divider h6_t6_c12 tt 5.0 GHz"
    assert ".param period=2.000000e-10 edge=20p" in lines
    assert "xclock ck ck_n cks cks_n vdd clock_ideal" in lines
    assert any(line.startswith(".ic v(xdivider.sq)=") for line in lines)
    assert f".tran 2p {latch_study.CYCLES * 200e-12:.6e}" in lines
    assert lines[-1] == ".end"
