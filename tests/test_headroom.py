import importlib.util
import re
from pathlib import Path

import pytest

from wucml.cells import and2

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "headroom.py"
SPEC = importlib.util.spec_from_file_location("headroom", SCRIPT)
headroom = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(headroom)
study = headroom.study

NEEDED = {"pin8", "pin24", "follower", "shift_pmos", "rc_shift",
          "shift100", "shift200", "shift300", "shift200_bleed", "ideal",
          "ideal_pin_swing", "shift200_wired", "ideal_wired", "ideal_bn4", "ideal_bn4_wired",
          "shift200_bn4", "shift300_bn4", "shift300_bn4_ff100", "shift300_bn45_ff200",
          "shift300_bn4_level", "shift400_bn4", "shift400_bn4_u6", "shift500_bn4_u6",
          "shift500_drawn", "shift500_drawn_ff100", "shift500_drawn_ff200", "shift600_bn4", "shift600_bn4_u6", "shift600_bn4_u6_ff100",
          "shift600_bn4_u6_ff200"}
FEED_FORWARD = {"rc_shift", "shift300_bn4_ff100", "shift300_bn45_ff200", "shift500_drawn_ff100",
                "shift500_drawn_ff200", "shift600_bn4_u6_ff100", "shift600_bn4_u6_ff200"}
UNWIRED = {"pin8", "pin24", "follower", "shift_pmos", "rc_shift", "shift100", "shift200",
           "shift300", "shift200_bleed", "ideal", "ideal_pin_swing", "ideal_bn4"}

LOG = """\
Circuit: headroom shift200 ss
No. of Data Rows : 414
out_at              =  -3.191049e-01
tail_at             =  1.989708e-04
node_at             =  2.927632e-01
drive_at            =  2.002049e-04
core_at             =  1.989709e-04
state 00 swing_v = 0.319105 tail_ua = 198.971 tail_v = 0.292763
out_at              =  -2.794939e-01
tail_at             =  1.935363e-04
node_at             =  2.542107e-01
drive_at            =  2.002049e-04
core_at             =  1.935364e-04
state 01 swing_v = 0.279494 tail_ua = 193.536 tail_v = 0.254211
out_at              =  2.671974e-01
tail_at             =  1.936455e-04
node_at             =  2.548779e-01
drive_at            =  2.002049e-04
core_at             =  1.936455e-04
state 11 swing_v = 0.267197 tail_ua = 193.645 tail_v = 0.254878
out_at              =  -3.159045e-01
tail_at             =  1.989928e-04
node_at             =  2.929427e-01
drive_at            =  2.002049e-04
core_at             =  1.989929e-04
state 10 swing_v = 0.315905 tail_ua = 198.993 tail_v = 0.292943
gate_high           =  9.640811e-01
gate_low            =  6.174990e-01
gate high_v = 0.964081 low_v = 0.617499
lower_fall          =  6.072917e-11 targ=  2.168740e-10 trig=  1.561448e-10
lower_rise          =  8.645635e-11 targ=  2.426571e-10 trig=  1.562008e-10
upper_rise          =  3.371157e-11 targ=  1.942011e-10 trig=  1.604895e-10
upper_fall          =  3.039458e-11 targ=  1.909446e-10 trig=  1.605501e-10
arc lower fall = 60.7292 ps
arc lower rise = 86.4564 ps
arc upper rise = 33.7116 ps
arc upper fall = 30.3946 ps
start               =  -3.191049e-01
nearest             =  -1.436403e-01 at=  2.250000e-10
glitch rise = 0.175465 V
start               =  -2.794939e-01
nearest             =  -2.706821e-01 at=  1.670000e-10
glitch fall = 0.0088118 V
current drive_ua = 200.205 bleed_ua = 7.5E-05
Note: Simulation executed from .control section
"""


def test_good_log():
    values = headroom.figures(LOG)
    assert set(values) == set(headroom.FIGURES)
    assert values["state 11 swing_v"] == pytest.approx(0.267197)
    assert values["arc lower rise"] == pytest.approx(86.4564)
    assert values["gate low_v"] == pytest.approx(0.617499)
    assert values["current drive_ua"] == pytest.approx(200.205)
    assert values["current bleed_ua"] == pytest.approx(7.5e-5)
    assert values["glitch rise"] == pytest.approx(0.175465)
    assert values["glitch fall"] == pytest.approx(0.0088118)


@pytest.mark.parametrize("line", ["arc upper fall = 30.3946 ps\n",
                                  "glitch rise = 0.175465 V\n",
                                  "glitch fall = 0.0088118 V\n"])
def test_missing_figure(line):
    name = line.split(" =")[0]
    with pytest.raises(study.FigureError, match=f"'{name}' is missing"):
        headroom.figures(LOG.replace(line, ""))


# A failed measure leaves the value empty, so the unit takes its place.
@pytest.mark.parametrize("old, new", [("tail_v = 0.254211", "tail_v = 0.25.4211"),
                                      ("swing_v = 0.267197", "swing_v = nan"),
                                      ("rise = 86.4564 ps", "rise =  ps"),
                                      ("glitch fall = 0.0088118 V", "glitch fall =  V"),
                                      ("bleed_ua = 7.5E-05", "bleed_ua = inf")])
def test_garbled_figure(old, new):
    assert old in LOG
    with pytest.raises(study.FigureError, match="reads"):
        headroom.figures(LOG.replace(old, new))


# Lines ngspice printed when a measure of the deck fell outside the run.
@pytest.mark.parametrize("line", ["Error: measure  drive_at  find(AT) : out of interval",
                                  "Error: RHS \"drive_sum + drive_at\" invalid",
                                  " meas tran drive_at find i(vdrive_lr) at=5n failed!"])
def test_failure_lines(line):
    assert headroom.FAILURE.search(line)


def test_good_log_has_no_failure():
    assert not any(headroom.FAILURE.search(line) for line in LOG.splitlines())


def test_table_line():
    values = headroom.figures(LOG)
    cells = headroom.table_line("shift200", "ss", values).strip("| ").split(" | ")
    assert len(cells) == len(headroom.HEADER)
    assert cells == ["shift200", "ss", "0.319 0.279 0.267 0.316", "194-199", "0.254-0.293",
                     "61/86", "34/30", "200", "0.964/0.617", "0.175/0.009"]


# The tail and tail node columns give the least and the greatest, whichever state holds them.
def test_table_line_ranges_in_either_order():
    values = headroom.figures(LOG)
    swapped = dict(values)
    for name in ("tail_ua", "tail_v"):
        swapped[f"state 00 {name}"] = values[f"state 01 {name}"]
        swapped[f"state 01 {name}"] = values[f"state 00 {name}"]
    cells = headroom.table_line("shift200", "ss", values).split(" | ")
    swapped_cells = headroom.table_line("shift200", "ss", swapped).split(" | ")
    assert cells[3:5] == swapped_cells[3:5] == ["194-199", "0.254-0.293"]


def subcircuit_parameters():
    parameters, name = {}, None
    for line in headroom.BENCH.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            parameters[name] = set()
        elif words[:1] == [".ends"]:
            name = None
        elif name:
            for expression in re.findall(r"\{([^}]*)\}|^\.if\s*\((.*)\)", line):
                parameters[name] |= set(re.findall(r"[a-z_]\w*", "".join(expression)))
    return parameters


def test_rows():
    assert set(headroom.ROWS) == NEEDED
    parameters = subcircuit_parameters()
    for name, row in headroom.ROWS.items():
        assert row.drive in parameters, name
        assert set(row.parameters) == parameters["and2_core"] | parameters[row.drive], name
        assert (row.parameters["bleed_w"] != 0) == (name == "shift200_bleed"), name
        assert (row.parameters.get("forward_c", 0) != 0) == (name in FEED_FORWARD), name
        assert (row.parameters["wire_y"] != 0) == (name not in UNWIRED), name


def micrometres(value):
    assert value.endswith("u"), value
    return float(value[:-1])


# The drawn row is the cell: a change to either side shows here.
def test_drawn_row_is_the_cell():
    sizes, resistors = and2.SIZES, and2.RESISTORS
    row = headroom.ROWS["shift500_drawn"].parameters
    for prefix, size in (("upper", sizes["upper"]), ("lower_b", sizes["lower_b"]),
                         ("lower_bn", sizes["lower_bn"]), ("shift", sizes["shift_pair"]),
                         ("shift_tail", sizes["shift_tail"])):
        assert micrometres(row[f"{prefix}_w"]) == size.width, prefix
        assert row[f"{prefix}_ng"] == size.fingers, prefix
    for kind in ("load", "drop"):
        assert (micrometres(row[f"{kind}_w"]), micrometres(row[f"{kind}_l"])) == resistors[kind]
    assert row["forward_c"] == 0
    assert row["wire_y"] == headroom.WIRED_79["wire_y"]


def test_deck():
    folder = headroom.RUNS / "shift200_ss"
    lines = headroom.deck("shift200", "ss", folder).splitlines()
    assert lines[0] == "headroom shift200 ss"
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert lines[-7:-1] == [f"xdrive_{chain} b_{chain} b_n_{chain} bs_{chain} bs_n_{chain} "
                            f"vbn_{chain} vbp_{chain} vdd drive_vss_{chain} drive_shift"
                            for chain in ("lr", "lf", "ur", "uf", "grise", "gfall")]
    assert lines[-1] == ".end"


# Every chain of the bench meets its drive on these nodes and returns it through its own source.
@pytest.mark.parametrize("chain", headroom.CHAINS)
def test_bench_chain(chain):
    bench = headroom.BENCH.read_text().split()
    for node in (f"b_{chain}", f"b_n_{chain}", f"bs_{chain}", f"bs_n_{chain}",
                 f"vbn_{chain}", f"vbp_{chain}", f"drive_vss_{chain}"):
        assert node in bench, node
    assert f"vdrive_{chain}" in bench
    assert f"xdut_{chain}" in bench
