import importlib.util
import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "headroom.py"
SPEC = importlib.util.spec_from_file_location("headroom", SCRIPT)
headroom = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(headroom)

NEEDED = {"pin8", "pin24", "follower", "shift_pmos", "rc_shift",
          "shift100", "shift200", "shift300", "shift200_bleed", "ideal",
          "ideal_pin_swing"}

LOG = """\
Circuit: headroom shift200 ss
No. of Data Rows : 7680
state 00 swing_v = 0.324228 tail_ua = 199.607 tail_v = 0.294005
state 01 swing_v = 0.280188 tail_ua = 193.307 tail_v = 0.255704
state 11 swing_v = 0.269404 tail_ua = 193.493 tail_v = 0.256368
state 10 swing_v = 0.316831 tail_ua = 199.818 tail_v = 0.294104
gate_high           =  9.661773e-01
gate_low            =  6.164676e-01
gate high_v = 0.966177 low_v = 0.616468
lower_fall          =  6.112607e-11 targ=  5.589361e-09 trig=  5.528234e-09
arc lower fall = 61.1261 ps
arc lower rise = 83.6562 ps
arc upper rise = 33.6913 ps
arc upper fall = 30.7459 ps
current drive_ua = 200.14 bleed_ua = 0.0026
Note: Simulation executed from .control section
"""


def test_good_log():
    values = headroom.figures(LOG)
    assert set(values) == set(headroom.FIGURES)
    assert values["state 11 swing_v"] == pytest.approx(0.269404)
    assert values["arc lower rise"] == pytest.approx(83.6562)
    assert values["gate low_v"] == pytest.approx(0.616468)
    assert values["current drive_ua"] == pytest.approx(200.14)


def test_missing_figure():
    log = LOG.replace("arc upper fall = 30.7459 ps\n", "")
    with pytest.raises(headroom.FigureError, match="arc upper fall"):
        headroom.figures(log)


# A failed measure leaves the value empty, so the unit takes its place.
@pytest.mark.parametrize("old, new", [("tail_v = 0.255704", "tail_v = 0.25.5704"),
                                      ("swing_v = 0.269404", "swing_v = nan"),
                                      ("rise = 83.6562 ps", "rise =  ps")])
def test_garbled_figure(old, new):
    with pytest.raises(headroom.FigureError):
        headroom.figures(LOG.replace(old, new))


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


def test_deck():
    folder = headroom.RUNS / "shift200_ss"
    lines = headroom.deck("shift200", "ss", folder).splitlines()
    assert lines[0] == "headroom shift200 ss"
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert lines[-2] == "xdrive b b_n bs bs_n vbn vbp vdd drive_vss drive_shift"
    assert lines[-1] == ".end"
