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
Circuit: latch_study dual_pin_h10_t6_c8 ss
No. of Data Rows : 1074
track_low           =  -2.870950e-01
held_at             =  2.507860e-01
track low_v = 0.287095 high_v = 0.287095
held swing_v = 0.250786
start cr_v = 0.248829 cf_v = 0.248829
cell track_ua = 399.38 held_ua = 403.722
tail 0 track_ua = 199.69 held_ua = 201.843
tail 1 track_ua = 199.69 held_ua = 201.843
gate high_v = 1.07404 low_v = 0.792559
d_rise              =  5.953820e-11 targ=  1.115664e-09 trig=  1.056126e-09
delay d_rise = 59.5382 ps
delay d_fall = 59.5382 ps
delay ck_rise = 74.661 ps
delay ck_fall = 74.661 ps
Note: Simulation executed from .control section
"""
DUAL = "latch_dual"


def values(**changed):
    found = latch_study.figures(LOG, DUAL)
    for name, value in changed.items():
        found[name.replace("__", " ")] = value
    return found


# LATCH FIGURES
def test_good_log():
    found = latch_study.figures(LOG, DUAL)
    assert set(found) == set(latch_study.FIGURES) | {
        "tail 0 track_ua", "tail 0 held_ua", "tail 1 track_ua", "tail 1 held_ua"}
    assert found["held swing_v"] == pytest.approx(0.250786)
    assert found["start cr_v"] == pytest.approx(0.248829)
    assert found["cell held_ua"] == pytest.approx(403.722)
    assert found["tail 1 held_ua"] == pytest.approx(201.843)
    assert found["gate low_v"] == pytest.approx(0.792559)
    assert found["delay ck_fall"] == pytest.approx(74.661)


def test_one_tail_reads_one():
    found = latch_study.figures(LOG, "latch_core")
    assert "tail 0 track_ua" in found and "tail 1 track_ua" not in found


@pytest.mark.parametrize("line", ["delay ck_fall = 74.661 ps\n",
                                  "held swing_v = 0.250786\n",
                                  "start cr_v = 0.248829 cf_v = 0.248829\n",
                                  "cell track_ua = 399.38 held_ua = 403.722\n",
                                  "tail 1 track_ua = 199.69 held_ua = 201.843\n"])
def test_missing_figure(line):
    name = " ".join(line.split()[:3 if line.startswith("tail") else 2])
    with pytest.raises(study.FigureError, match=f"'{name}' is missing"):
        latch_study.figures(LOG.replace(line, ""), DUAL)


def test_figure_printed_twice():
    with pytest.raises(study.FigureError, match="printed twice"):
        latch_study.figures(LOG + "tail 0 track_ua = 1\n", DUAL)


# A failed measure leaves the value empty, so the unit takes its place.
@pytest.mark.parametrize("old, new", [("ck_rise = 74.661 ps", "ck_rise =  ps"),
                                      ("held swing_v = 0.250786", "held swing_v = nan"),
                                      ("held_ua = 403.722", "held_ua = 40.3.722"),
                                      ("cf_v = 0.248829", "cf_v = inf")])
def test_garbled_figure(old, new):
    assert old in LOG
    with pytest.raises(study.FigureError, match="reads"):
        latch_study.figures(LOG.replace(old, new), DUAL)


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
    cells = latch_study.latch_line("dual_pin_h10_t6_c8", "ss", values()).strip("| ").split(" | ")
    assert len(cells) == len(latch_study.LATCH_HEADER)
    assert cells == ["dual_pin_h10_t6_c8", "ss", "1.074/0.793", "0.287", "0.251", "0.249",
                     "200-202", "404", "59.5/59.5", "59.5", "74.7/74.7", "74.7", "63"]


# Each pick takes the worst of two unequal values, whichever of the pair holds it.
@pytest.mark.parametrize("first, second, column, expected", [
    ("delay d_rise", "delay d_fall", 9, "50.1"),
    ("delay ck_rise", "delay ck_fall", 11, "60.1"),
    ("track low_v", "track high_v", 3, "0.250"),
    ("start cr_v", "start cf_v", 5, "0.150"),
    ("tail 0 track_ua", "tail 1 held_ua", 6, "179-221"),
    ("cell track_ua", "cell held_ua", 7, "410")])
def test_latch_line_worst_in_either_order(first, second, column, expected):
    worse, better = {"delay d_rise": (50.1, 50.0), "delay ck_rise": (60.1, 60.0),
                     "track low_v": (0.25, 0.251), "start cr_v": (0.15, 0.151),
                     "tail 0 track_ua": (179, 221), "cell track_ua": (410, 400)}[first]
    for pair in ((worse, better), (better, worse)):
        found = values()
        found[first], found[second] = pair
        cells = latch_study.latch_line("dual_pin_h10_t6_c8", "ss", found).strip("| ").split(" | ")
        assert cells[column] == expected


# SPECIFICATION
def test_misses_inside():
    assert latch_study.misses(values(delay__d_rise=50.0, delay__d_fall=50.0, delay__ck_rise=60.0,
                                     delay__ck_fall=60.0)) == {
        "latch_swing": 0, "latch_tail": 0, "latch_delay_d": 0, "latch_delay_ck": 0}


@pytest.mark.parametrize("name, value, row", [
    ("track low_v", 0.2499, "latch_swing"), ("track high_v", 0.3501, "latch_swing"),
    ("held swing_v", 0.2499, "latch_swing"), ("tail 1 held_ua", 179.9, "latch_tail"),
    ("tail 0 track_ua", 220.1, "latch_tail"), ("delay d_fall", 50.1, "latch_delay_d"),
    ("delay ck_rise", 60.1, "latch_delay_ck")])
def test_misses_just_past(name, value, row):
    inside = {"delay d_rise": 50.0, "delay d_fall": 50.0, "delay ck_rise": 60.0,
              "delay ck_fall": 60.0}
    found = values()
    found.update(inside)
    found[name] = value
    missed = latch_study.misses(found)
    assert missed[row] > 0
    assert all(miss == 0 for other, miss in missed.items() if other != row)


def test_misses_worst_in_either_order():
    for pair in ((0.20, 0.30), (0.30, 0.20)):
        found = values()
        found["track low_v"], found["track high_v"] = pair
        assert latch_study.misses(found)["latch_swing"] == pytest.approx(0.2)


def result(held=0.26, d=55.0, ck=75.0, cell=400.0):
    found = values()
    found.update({"held swing_v": held, "delay d_rise": d, "delay d_fall": d,
                  "delay ck_rise": ck, "delay ck_fall": ck, "cell track_ua": cell,
                  "cell held_ua": cell})
    return found


def both(**changed):
    return {"tt": result(**changed), "ss": result(**changed)}


def results(rows):
    return {(row, corner): found for row, corners in rows for corner, found in corners.items()}


# The worst miss decides before the count of rows missed.
@pytest.mark.parametrize("order", [1, -1])
def test_nearest_least_worst_miss(order):
    rows = [("two_near", both(d=55.0, ck=66.0)), ("one_far", both(d=50.0, ck=66.006))]
    assert latch_study.nearest(results(rows[::order])) == "two_near"
    rows[1] = ("one_far", both(d=50.0, ck=65.994))
    assert latch_study.nearest(results(rows[::order])) == "one_far"


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_then_sum(order):
    rows = [("both_far", both(d=55.0, ck=66.0)), ("one_far", both(d=50.0, ck=66.0))]
    assert latch_study.nearest(results(rows[::order])) == "one_far"


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_must_hold_at_ss(order):
    rows = [("lost", both(held=0.2499, ck=50.0, d=40.0)), ("held", both(held=0.25))]
    assert latch_study.nearest(results(rows[::order])) == "held"


# An ideal clock is a bound, never a latch to draw.
def test_nearest_skips_bounds():
    rows = [("ideal_h6_t6_c12", both(ck=50.0, d=40.0)), ("drawn", both())]
    assert latch_study.nearest(results(rows)) == "drawn"


def test_nearest_needs_both_corners():
    found = results([("held", both())])
    del found[("held", "tt")]
    assert latch_study.nearest(found) is None


def test_nearest_none_held():
    assert latch_study.nearest(results([("lost", both(held=0.1))])) is None


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_ties_on_current(order):
    rows = [("wide", {"tt": result(cell=600.0), "ss": result()}), ("narrow", both())]
    assert latch_study.nearest(results(rows[::order])) == "narrow"


# AREA
def test_sites_of_drawn_cells():
    buf = [([(2, 0.13)], [0.5, 0.5]), ([(8, 0.13), (2, 0.13)], []), ([(8, 0.5)], [])]
    assert latch_study.sites(buf) == 18
    and2 = [([(28, 0.5), (3, 0.13), (3, 0.13)], [3, 0.5, 0.5])]
    assert latch_study.sites(and2) == 76


def test_sites_round_up():
    # one strip of ten fingers: 5.1 + 0.3 + 1.0 um
    assert latch_study.band_um([(10, 0.13)]) == pytest.approx(6.4)
    # a resistor of 0.78 um and its gap take the band to 7.68 um, 16 sites
    assert latch_study.sites([([(10, 0.13)], [0.78])]) == 16
    assert latch_study.sites([([(10, 0.13)], [0.79])]) == 17


def test_sites_of_unknown_length():
    with pytest.raises(KeyError):
        latch_study.sites([([(2, 1.0)], [])])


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
        latch_study.run_divider("pin_h12_t8_c8", "ss", 4.0, "ngspice", tmp_path / ".spiceinit")


def test_divider_reads_its_wave(monkeypatch, tmp_path):
    folder = tmp_path / "divider_pin_h12_t8_c8_ss_5"

    def run(*arguments):
        assert arguments[:2] == (folder, "study")
        (folder / latch_study.WAVE).write_text(as_text(*sine(0.2)))
        return ""

    monkeypatch.setattr(latch_study, "RUNS", tmp_path)
    monkeypatch.setattr(study, "run", run)
    folder.mkdir()
    division = latch_study.run_divider("pin_h12_t8_c8", "ss", 5.0, "ngspice", "init")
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
    parameters["latch_dual"] |= parameters["latch_core"]
    for name, row in latch_study.ROWS.items():
        assert row.core in latch_study.TAILS, name
        assert set(row.parameters) == parameters[row.core] | parameters[row.clock], name
        for pair in ("hold", "track", "clock", "clock_n"):
            width = float(row.parameters[f"{pair}_w"].rstrip("u"))
            assert width / row.parameters[f"{pair}_ng"] <= latch_study.FINGER_UM, name


def test_row_names():
    assert latch_study.row_name("latch_core", "pin", 12, 8, 8) == "pin_h12_t8_c8"
    assert latch_study.row_name("latch_core", "shift400", 6, 6, 4, 8) == "shift400_h6_t6_c4n8"
    assert latch_study.row_name("latch_dual", "pin", 10, 6, 8, 8) == "dual_pin_h10_t6_c8"
    row = latch_study.ROWS["pin_h10_t6_c6n10"]
    assert (row.parameters["clock_w"], row.parameters["clock_n_w"]) == ("6u", "10u")


def test_latch_deck():
    folder = latch_study.RUNS / "latch_shift400_h6_t6_c8_ss"
    lines = latch_study.latch_deck("shift400_h6_t6_c8", "ss", folder).splitlines()
    assert lines[0] == "latch_study shift400_h6_t6_c8 ss"
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".include ../cells/cml_buf.cdl" in lines
    assert "xclock ck ck_n cks cks_n vbn vdd vss clock_shift" in lines
    assert "xcore d d_n cks cks_n q q_n vbn vbp vdd vss latch_core" in lines
    for chain in latch_study.CHAINS:
        assert any(line.startswith(f"xchain_{chain} ") and line.endswith(" vdd latch_chain")
                   for line in lines)
    assert "set num_threads=1" in lines
    assert lines[-1] == ".end"


@pytest.mark.parametrize("core, count", [("latch_core", 1), ("latch_dual", 2), ("latch_split", 2)])
def test_deck_measures_every_tail(core, count):
    row = next(name for name, row in latch_study.ROWS.items() if row.core == core)
    deck = latch_study.latch_deck(row, "tt", latch_study.RUNS / "any")
    echoes = [line for line in deck.splitlines() if line.startswith('echo "tail ')]
    assert len(echoes) == count
    for source in latch_study.TAILS[core]:
        assert f"i(v.xchain_held.xlatch.{source})" in deck


def test_divider_deck():
    folder = latch_study.RUNS / "divider_ideal_h6_t6_c12_tt_5"
    lines = latch_study.divider_deck("ideal_h6_t6_c12", "tt", 5.0, folder).splitlines()
    assert lines[0] == "latch_study divider ideal_h6_t6_c12 tt 5.0 GHz"
    assert ".param period=2.000000e-10 edge=20p" in lines
    assert "xclock ck ck_n cks cks_n vbn vdd vss clock_ideal" in lines
    assert "xdivider clock clock_n vdd divider" in lines
    assert any(line.startswith(".ic v(xdivider.sq)=") for line in lines)
    assert f".tran 2p {latch_study.CYCLES * 200e-12:.6e}" in lines
    assert lines[-1] == ".end"
