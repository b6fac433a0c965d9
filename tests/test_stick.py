import math
import os
from collections import Counter

import hdl21 as h
import pytest

from wucml import draw, stick
from wucml.cells import bias, buf
from wucml.netlist import Resistor, devices, resistors
from wucml.stick import (StickError, devices_of, euler_order, match_netlist, match_resistors, netlist_orders,
                          parse, show)

NETLIST = [
    ("load_y", "pmos", "Y", "VBP", "VDD", "VDD", 1.0, 0.13, 1),
    ("load_yn", "pmos", "Y_N", "VBP", "VDD", "VDD", 1.0, 0.13, 1),
    ("pair_a", "nmos", "Y_N", "A", "T", "VSS", 8.0, 0.13, 4),
    ("pair_an", "nmos", "Y", "A_N", "T", "VSS", 8.0, 0.13, 4),
    ("hold", "nmos", "T", "VDD", "TT", "VSS", 4.0, 0.13, 2),
    ("tail", "nmos", "TT", "VBN", "VSS", "VSS", 16.0, 0.5, 8),
]

INVERTER = """
cell inv_like
sites 6
strip pull nmos band=pair x=0.50
  Y A VSS
bus A gate
bus Y c2a
"""

DIVIDER = """
cell divider
sites 12
strip pull nmos band=pair x=0.50
  Y A VSS
resistor upper x=2.00 bottom=M top=Y
resistor middle x=3.44 bottom=M top=N
resistor lower x=4.88 bottom=VSS top=N
bus A gate
bus Y c2a
"""

DIVIDER_NETLIST = [
    Resistor("upper", "rppd", "Y", "M", "VSS", 0.5, 2.0),
    Resistor("middle", "rppd", "M", "N", "VSS", 0.5, 2.0),
    Resistor("lower", "rppd", "N", "VSS", "VSS", 0.5, 2.0),
]


@pytest.fixture
def sticks():
    return parse(buf.STICKS, "cml_buf sticks")


def resize(name, count):
    # keeps the finger width, so that only the count differs
    return [device[:6] + (round(device[6] / device[8] * count, 3), device[7], count)
            if device[0] == name else device for device in NETLIST]


def fingers_of(order):
    return [(order[i + 1], order[i], order[i + 2]) for i in range(0, len(order) - 2, 2)]


def finger_set(fingers):
    return Counter((gate, frozenset((one, two))) for gate, one, two in fingers)


def assert_strip_order(order, fingers):
    assert len(order) == 2 * len(fingers) + 1
    assert finger_set(fingers_of(order)) == finger_set(fingers)


# PARSE

def test_buffer_strips(sticks):
    assert (sticks.cell, sticks.sites) == ("cml_buf", 19)
    assert [(s.name, s.kind, s.band, s.x) for s in sticks.strips] == [
        ("tail", "nmos", "tail", 0.5),
        ("pair", "nmos", "pair", 1.62),
        ("series", "nmos", "pair", 6.66),
        ("load", "pmos", "load", 3.1),
    ]
    assert [s.line for s in sticks.strips] == [4, 6, 8, 10]


def test_buffer_resistors(sticks):
    assert [(r.name, r.x, r.bottom, r.top, r.base, r.lift, r.body, r.line) for r in sticks.resistors] == [
        ("rload_yn", 0.7, "Y_N", "VDD", "c2a", 0.08, "VDD", 12),
        ("rload_y", 7.8, "Y", "VDD", "c2a", 0.08, "VDD", 13),
    ]


def test_buffer_columns(sticks):
    assert sticks.strip("pair").columns == [
        ("T", "A", "Y_N"), ("Y_N", "A", "T"), ("T", "A", "Y_N"), ("Y_N", "A", "T"),
        ("T", "A_N", "Y"), ("Y", "A_N", "T"), ("T", "A_N", "Y"), ("Y", "A_N", "T"),
    ]
    assert sticks.strip("load").columns == [
        ("Y_N", "VBP", "VDD"), ("VDD", "VBP", "Y"),
    ]
    assert sticks.strip("series").columns == [("TT", "VDD", "T"), ("T", "VDD", "TT")]
    assert len(sticks.strip("tail").columns) == 8


def test_buffer_diffusions_and_gates(sticks):
    assert sticks.strip("tail").diffusions == ["VSS", "TT"] * 4 + ["VSS"]
    assert sticks.strip("tail").gates == ["VBN"] * 8
    assert sticks.strip("pair").diffusions == ["T", "Y_N", "T", "Y_N", "T", "Y", "T", "Y", "T"]
    assert sticks.strip("pair").gates == ["A"] * 4 + ["A_N"] * 4
    assert sticks.strip("series").diffusions == ["TT", "T", "TT"]
    assert sticks.strip("series").gates == ["VDD", "VDD"]
    assert sticks.strip("load").diffusions == ["Y_N", "VDD", "Y"]


def test_buffer_buses_and_pins(sticks):
    assert sticks.buses == {"VBN": "vbn", "VBP": "vbp", "TT": "c1a", "T": "c1c", "A": "gate",
                            "A_N": "gate", "Y": "c2a", "Y_N": "c2a"}
    assert sticks.pins == {"A": 6, "A_N": 7, "Y_N": 7, "Y": 8}
    assert sticks.nets() == ["VSS", "VBN", "TT", "T", "A", "Y_N", "A_N", "Y", "VDD", "VBP"]


def test_buffer_spec_holds_its_sticks():
    assert show(buf.SPEC.sticks) == show(parse(buf.STICKS))


def test_unknown_strip_name(sticks):
    with pytest.raises(StickError, match="cml_buf: no strip named middle"):
        sticks.strip("middle")


def test_net_order_over_several_lines():
    sticks = parse(INVERTER.replace("  Y A VSS\n", "  Y A\n  VSS A\n\tY\n"))
    assert sticks.strip("pull").order == ["Y", "A", "VSS", "A", "Y"]


def test_comments_are_ignored():
    sticks = parse("# inverter\n" + INVERTER.replace("bus A gate", "bus A gate  # input"))
    assert sticks.buses == {"A": "gate", "Y": "c2a"}


@pytest.mark.parametrize("text", [None, "", "  \n\t\n"])
def test_missing_input(text):
    with pytest.raises(StickError, match="^inv: empty stick diagram$"):
        parse(text, "inv")


def test_error_names_source_and_line():
    with pytest.raises(StickError, match=r"^inv:8: unknown keyword 'wire'$"):
        parse(INVERTER + "wire A Y\n", "inv")


# LIMITS

@pytest.mark.parametrize("order, good", [
    ("Y", False),
    ("Y A", False),
    ("Y A VSS", True),
    ("Y A VSS A", False),
    ("Y A VSS A Y", True),
])
def test_strip_length(order, good):
    text = INVERTER.replace("  Y A VSS", f"  {order}")
    if good:
        assert parse(text).strip("pull").order == order.split()
    else:
        with pytest.raises(StickError, match=rf"must alternate .* \({len(order.split())} nets\)"):
            parse(text)


@pytest.mark.parametrize("index, good", [(-1, False), (0, True), (5, True), (6, False)])
def test_pin_track_against_sites(index, good):
    text = INVERTER + f"pin Y {index}\n"
    if good:
        assert parse(text).pins == {"Y": index}
    else:
        with pytest.raises(StickError, match=f"pin Y on track {index}, outside 6 sites"):
            parse(text)


@pytest.mark.parametrize("y, y_n, good", [(3, 4, True), (4, 3, True), (3, 5, False), (5, 3, False),
                                          (3, 3, False)])
def test_differential_pins_adjacent(y, y_n, good):
    text = INVERTER.replace("  Y A VSS", "  Y A VSS A Y_N") + f"bus Y_N c2b\npin Y {y}\npin Y_N {y_n}\n"
    if good:
        assert parse(text).pins == {"Y": y, "Y_N": y_n}
    else:
        with pytest.raises(StickError, match=f"pins Y and Y_N must sit on adjacent tracks, not {y} and {y_n}"):
            parse(text)


def test_differential_pin_alone():
    text = INVERTER.replace("  Y A VSS", "  Y A VSS A Y_N") + "bus Y_N c2b\npin Y 3\n"
    assert parse(text).pins == {"Y": 3}


RAIL_GATE = """
cell rail_gate
sites 6
strip pull {kind} band={band} x=0.50
  Y {rail} T
bus Y c2a
bus T c1a
"""


# only an nmos in the pair band may be held on, by a gate on VDD
@pytest.mark.parametrize("rail, kind, band, good", [
    ("VDD", "nmos", "pair", True),
    ("VDD", "nmos", "tail", False),
    ("VDD", "pmos", "load", False),
    ("VSS", "nmos", "pair", False),
    ("VSS", "nmos", "tail", False),
    ("VSS", "pmos", "load", False),
])
def test_gate_on_a_rail(rail, kind, band, good):
    text = RAIL_GATE.format(rail=rail, kind=kind, band=band)
    if good:
        assert parse(text).strip("pull").gates == [rail]
    else:
        with pytest.raises(StickError, match=f"strip pull has a gate on {rail}$"):
            parse(text)


def test_gate_on_vss_among_others():
    with pytest.raises(StickError, match="strip pull has a gate on VSS"):
        parse(INVERTER.replace("  Y A VSS", "  Y A VSS VSS Y"))


def test_supplies_need_no_bus():
    assert "VSS" not in parse(INVERTER).buses


# TRACKS

def buffer(*changes):
    text = buf.STICKS
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return text


@pytest.mark.parametrize("net, own, other", [("VBN", "vbn", "c1b"), ("VBP", "vbp", "c2a"), ("VBN", "vbn", "vbp"),
                                             ("VBP", "vbp", "gate")])
def test_bias_net_on_its_own_track(net, own, other):
    assert parse(buffer()).buses[net] == own
    with pytest.raises(StickError, match=f"bus {net} on {other}: the bias net {net} runs on its own track, {own}$"):
        parse(buffer((f"bus {net} {own}", f"bus {net} {other}")))


@pytest.mark.parametrize("net, track, held", [
    ("T", "vbn", "VBN and the gates of the tail band, and T gates no tail strip"),
    ("Y", "vbp", "VBP and the gates of the load band, and Y gates no load strip"),
    ("Y_N", "gate", "the gates of the pair band, and Y_N gates no pair strip"),
])
def test_gate_track_holds_its_band_gates_only(net, track, held):
    old = f"bus {net} {parse(buffer()).buses[net]}"
    with pytest.raises(StickError, match=f"bus {net} on {track}: that track holds {held}$"):
        parse(buffer((old, f"bus {net} {track}")))


SHIFT = """
cell shift
sites 20
strip tail nmos band=tail x=0.50
  VSS VBN S
strip shift nmos band=tail x=2.00
  S B BS B S
strip lower nmos band=pair x=0.50
  T BS P
bus VBN vbn
bus B {b}
bus S c1b
bus BS {bs}
bus T c1a
bus P c1c
"""


# B only gates the tail band; BS is a drain in the tail band and a gate in the pair band
@pytest.mark.parametrize("b, bs, error", [
    ("vbn", "gate", None),
    ("vbn", "c2b", None),
    ("vbn", "c1a", None),                       # shared with T; draw.py judges the spans
    ("gate", "gate", "bus B on gate: that track holds the gates of the pair band, and B gates no pair strip"),
    ("c1a", "gate", "bus B on c1a: B is only a gate, of the tail band, so its bus runs on that band's gate track, vbn"),
    ("vbn", "vbp", "bus BS on vbp: that track holds VBP and the gates of the load band, and BS gates no load strip"),
])
def test_gate_nets_and_drain_gate_nets(b, bs, error):
    text = SHIFT.format(b=b, bs=bs)
    if error is None:
        assert parse(text).buses == {"VBN": "vbn", "B": b, "S": "c1b", "BS": bs, "T": "c1a", "P": "c1c"}
    else:
        with pytest.raises(StickError, match=f"{error}$"):
            parse(text)


@pytest.mark.parametrize("track", ["c2a", "c1b"])
def test_gate_only_net_off_its_gate_track(track):
    with pytest.raises(StickError, match=f"bus A_N on {track}: A_N is only a gate, of the pair band, so its bus "
                                         "runs on that band's gate track, gate$"):
        parse(buffer(("bus A_N gate", f"bus A_N {track}")))


def test_drain_and_gate_net_on_a_channel():
    text = INVERTER.replace("  Y A VSS", "  Y A VSS N N") + "bus N c1a\n"
    assert parse(text).buses["N"] == "c1a"


@pytest.mark.parametrize("first, second", [("shift", "lower"), ("lower", "shift")])
def test_gate_only_net_in_two_bands(first, second):
    text = SHIFT.format(b="vbn", bs="gate").replace("  T BS P", "  T BS P B T")
    strips = {"shift": "strip shift nmos band=tail x=2.00\n  S B BS B S\n",
              "lower": "strip lower nmos band=pair x=0.50\n  T BS P B T\n"}
    text = text.replace(strips["shift"], "").replace(strips["lower"], "")
    text = text.replace("bus VBN", strips[first] + strips[second] + "bus VBN")
    bands = {"shift": "tail", "lower": "pair"}
    with pytest.raises(StickError, match=f"net B is only a gate, of strips in the {bands[first]} and "
                                         f"{bands[second]} bands"):
        parse(text)


def test_cells_keep_the_track_rules():
    from wucml.cells import and2
    assert parse(bias.STICKS).buses["IREF"] == "vbn"
    assert parse(and2.STICKS).buses["BS_N"] == "c2b"


# STRIP PLACES

# the buffer's cell is 9.12 um wide; its series strip of two 0.13 um gates is 1.32 um long
@pytest.mark.parametrize("old, new, error", [
    ("band=tail x=0.50", "band=tail x=0.50", None),
    ("band=tail x=0.50", "band=tail x=0.49", "strip tail starts at x = 0.49 um, within 0.5 um of the cell's left side"),
    ("band=pair x=6.66", "band=pair x=7.30", None),
    ("band=pair x=6.66", "band=pair x=7.31",
     "strip series reaches x = 8.63 um even with the shortest gates, within 0.5 um of the cell's right side at 9.12 um"),
])
def test_strip_against_the_side_keepouts(old, new, error):
    text = buffer((old, new))
    if error is None:
        parse(text)
    else:
        with pytest.raises(StickError, match=f"{error}$"):
            parse(text)


# the pair strip at 1.62 um ends at 6.00 um with its eight 0.13 um gates
@pytest.mark.parametrize("x, good", [(6.01, True), (6.00, False), (5.64, False)])
@pytest.mark.parametrize("series_first", [False, True])
def test_strips_of_one_band_side_by_side(x, good, series_first):
    text = buffer(("band=pair x=6.66", f"band=pair x={x:.2f}"))
    if series_first:
        series = f"strip series nmos band=pair x={x:.2f}\n  TT VDD T VDD TT\n"
        text = text.replace(series, "").replace("strip pair nmos", series + "strip pair nmos")
    if good:
        assert parse(text).strip("series").x == x
    else:
        with pytest.raises(StickError, match=f"strip series starts at x = {x} um, on strip pair, which reaches "
                                             "x = 6.0 um even with the shortest gates$"):
            parse(text)


def test_strips_in_other_bands_may_overlap():
    assert parse(buffer()).strip("load").x < 6.0


# RESISTORS

def divider(*changes):
    text = DIVIDER
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return text


def test_divider_resistors():
    sticks = parse(DIVIDER, "divider")
    assert [(r.name, r.x, r.bottom, r.top, r.line) for r in sticks.resistors] == [
        ("upper", 2.0, "M", "Y", 6),
        ("middle", 3.44, "M", "N", 7),
        ("lower", 4.88, "VSS", "N", 8),
    ]
    assert sticks.nets() == ["Y", "A", "VSS", "M", "N"]


def test_divider_jumpers():
    jumpers = parse(DIVIDER).jumpers()
    assert {net: [(side, r.name) for side, r in ends] for net, ends in jumpers.items()} == {
        "M": [("bottom", "upper"), ("bottom", "middle")],
        "N": [("top", "middle"), ("top", "lower")],
    }


def test_bused_net_is_no_jumper():
    sticks = parse(divider(("bus Y c2a", "bus Y c2a\nbus M c1a")))
    assert set(sticks.jumpers()) == {"N"}


def test_show_divider():
    lines = show(parse(DIVIDER)).splitlines()
    assert "resistor upper (rppd, x = 2.0 um, lower head on vbn): M below, Y above" in lines
    assert "resistor lower (rppd, x = 4.88 um, lower head on vbn): VSS below, N above" in lines


@pytest.mark.parametrize("old, new, message", [
    ("resistor upper x=2.00 bottom=M top=Y", "resistor", "divider:6: resistor needs a name$"),
    ("x=2.00 ", "", "divider:6: resistor upper has no x=$"),
    (" top=Y", "", "divider:6: resistor upper has no top=$"),
    ("bottom=M top=Y", "top=Y", "divider:6: resistor upper has no bottom=$"),
    ("top=Y", "top=Y w=0.5", "divider:6: unknown resistor option 'w'$"),
    ("top=Y", "top=Y top=N", "divider:6: option top given twice$"),
    ("top=Y", "top=Y 0.5", "divider:6: expected key=value, got '0.5'$"),
    ("x=2.00", "x=2u", "divider:6: '2u' is not a number$"),
    ("x=2.00", "x=nan", "divider:6: 'nan' is not a finite number$"),
    ("resistor middle", "resistor upper", "divider:6: resistor upper given twice$"),
    ("bottom=M top=Y", "bottom=Y top=Y", "divider:6: resistor upper has Y at both heads$"),
    ("bottom=VSS top=N", "bottom=VSS top=VSS", "divider:8: resistor lower has VSS at both heads$"),
])
def test_bad_resistor_line(old, new, message):
    with pytest.raises(StickError, match=message):
        parse(divider((old, new)), "divider")


@pytest.mark.parametrize("x, good", [(0.19, False), (0.2, True), (5.06, True), (5.07, False)])
def test_resistor_x_against_the_cell(x, good):
    text = divider(("x=2.00", f"x={x}"))
    if good:
        assert parse(text).resistors[0].x == x
    else:
        with pytest.raises(StickError, match=f"resistor upper starts at x = {x} um, outside the 5.76 um cell"):
            parse(text)


JUMPER_RULE = "net {net} has no bus, so it must join two or more resistor heads on one side"


@pytest.mark.parametrize("old, new, net", [
    # on one head only
    ("bottom=VSS top=N", "bottom=VSS top=Y", "N"),
    # on three heads, one of them above
    ("bus A gate", "resistor spare x=1.00 bottom=Y top=M\nbus A gate", "M"),
    # one head below, the other above
    ("bottom=M top=Y", "bottom=Y top=M", "M"),
    ("bottom=VSS top=N", "bottom=N top=VSS", "N"),
])
def test_jumper_rule(old, new, net):
    with pytest.raises(StickError, match=JUMPER_RULE.format(net=net)):
        parse(divider((old, new)))


def test_jumper_on_three_heads():
    sticks = parse(divider(("bus A gate", "resistor spare x=1.00 bottom=M top=Y\nbus A gate")))
    assert sorted(resistor.name for _, resistor in sticks.jumpers()["M"]) == ["middle", "spare", "upper"]


def test_strip_net_without_bus_is_no_jumper():
    with pytest.raises(StickError, match="net Y has no bus$"):
        parse(divider(("bus Y c2a\n", "")))


def test_pin_on_a_jumper_fails():
    with pytest.raises(StickError):
        parse(DIVIDER + "pin M 3\n")


# RESISTOR MATCH

def test_clean_resistors():
    sticks = parse(DIVIDER)
    assert match_resistors(sticks, DIVIDER_NETLIST) == []
    assert match_resistors(sticks, DIVIDER_NETLIST[::-1]) == []


def test_resistor_ends_unordered():
    # rppd is symmetric, so p and n may face either head
    flipped = [r._replace(p=r.n, n=r.p) for r in DIVIDER_NETLIST]
    assert match_resistors(parse(DIVIDER), flipped) == []


def test_resistor_missing_from_netlist():
    assert match_resistors(parse(DIVIDER), DIVIDER_NETLIST[:2]) == [
        "resistor lower is in the sticks, not in the netlist",
    ]


def test_resistor_missing_from_sticks():
    spare = Resistor("spare", "rppd", "Y", "VSS", "VSS", 0.5, 2.0)
    assert match_resistors(parse(DIVIDER), DIVIDER_NETLIST + [spare]) == [
        "resistor spare is in the netlist, not in the sticks",
    ]


def test_resistor_renamed():
    netlist = [r._replace(name="top") if r.name == "upper" else r for r in DIVIDER_NETLIST]
    assert match_resistors(parse(DIVIDER), netlist) == [
        "resistor top is in the netlist, not in the sticks",
        "resistor upper is in the sticks, not in the netlist",
    ]


def test_no_netlist_resistors():
    assert len(match_resistors(parse(DIVIDER), [])) == 3


@pytest.mark.parametrize("order", [1, -1])
def test_resistor_nets_swapped(order):
    upper, middle, lower = DIVIDER_NETLIST
    netlist = [upper._replace(p="M", n="N"), middle._replace(p="Y", n="M"), lower][::order]
    assert match_resistors(parse(DIVIDER), netlist) == [
        "resistor middle joins M/N in the sticks, Y/M in the netlist",
        "resistor upper joins M/Y in the sticks, M/N in the netlist",
    ]


@pytest.mark.parametrize("body", ["VDD", "Y"])
def test_resistor_body_off_vss(body):
    netlist = [r._replace(b=body) if r.name == "middle" else r for r in DIVIDER_NETLIST]
    assert match_resistors(parse(DIVIDER), netlist) == [
        f"resistor middle has its body on {body}, not VSS, the net under a resistor whose lower "
        f"head is on vbn"]


# A resistor whose lower head lies in the NWell band sits on NWell, which is VDD.
@pytest.mark.parametrize("base, body", [("c2a", "VDD"), ("c2b", "VDD"), ("vbp", "VDD"),
                                        ("c1c", "VSS"), ("gate", "VSS"), ("vbn", "VSS")])
def test_resistor_body_follows_its_base(base, body):
    sticks = parse(DIVIDER.replace("resistor middle x=", f"resistor middle base={base} x="))
    assert next(r for r in sticks.resistors if r.name == "middle").body == body
    other = "VSS" if body == "VDD" else "VDD"
    netlist = [r._replace(b=body) if r.name == "middle" else r for r in DIVIDER_NETLIST]
    assert match_resistors(sticks, netlist) == []
    netlist = [r._replace(b=other) if r.name == "middle" else r for r in DIVIDER_NETLIST]
    assert match_resistors(sticks, netlist) == [
        f"resistor middle has its body on {other}, not {body}, the net under a resistor whose "
        f"lower head is on {base}"]


@pytest.mark.parametrize("base", ["c3a", "C2A", "VDD"])
def test_resistor_base_must_be_a_track(base):
    with pytest.raises(StickError, match="resistor middle: base: unknown track"):
        parse(DIVIDER.replace("resistor middle x=", f"resistor middle base={base} x="))


def test_bias_sticks_match_its_netlist():
    module = bias.cml_bias()
    assert match_netlist(bias.SPEC.sticks, devices(module)) == []
    assert match_resistors(bias.SPEC.sticks, resistors(module)) == []
    assert len(bias.SPEC.sticks.resistors) == 11


# DEVICES

def test_devices_of_buffer(sticks):
    assert devices_of(sticks.strip("tail")) == [
        {"gate": "VBN", "nets": {"TT", "VSS"}, "columns": list(range(8))},
    ]
    assert devices_of(sticks.strip("series")) == [
        {"gate": "VDD", "nets": {"TT", "T"}, "columns": [0, 1]},
    ]
    assert devices_of(sticks.strip("pair")) == [
        {"gate": "A", "nets": {"Y_N", "T"}, "columns": [0, 1, 2, 3]},
        {"gate": "A_N", "nets": {"Y", "T"}, "columns": [4, 5, 6, 7]},
    ]
    # same gate, new diffusion pair: a second device
    assert devices_of(sticks.strip("load")) == [
        {"gate": "VBP", "nets": {"VDD", "Y_N"}, "columns": [0]},
        {"gate": "VBP", "nets": {"VDD", "Y"}, "columns": [1]},
    ]


def test_devices_of_gate_coming_back():
    strip = stick.Strip("pull", "nmos", "pair", 0.5, "Y A T B Z B T A Y".split())
    assert [(group["gate"], group["columns"]) for group in devices_of(strip)] == [
        ("A", [0]), ("B", [1, 2]), ("A", [3]),
    ]


# EULER ORDER

def test_two_finger_pairs_share_tail():
    fingers = [("A", "Y_N", "T"), ("A", "Y_N", "T"), ("A_N", "Y", "T"), ("A_N", "Y", "T")]
    order = euler_order(fingers)
    assert_strip_order(order, fingers)
    assert order == ["T", "A", "Y_N", "A", "T", "A_N", "Y", "A_N", "T"]


def test_three_fingers_a_side():
    fingers = [("A", "Y_N", "T")] * 3 + [("A_N", "T", "Y")] * 3
    order = euler_order(fingers)
    assert_strip_order(order, fingers)
    assert {order[0], order[-1]} == {"Y", "Y_N"}


@pytest.mark.parametrize("name", ["tail", "pair", "series", "load"])
def test_buffer_strips_have_an_order(sticks, name):
    fingers = [(gate, left, right) for left, gate, right in sticks.strip(name).columns]
    assert_strip_order(euler_order(fingers), fingers)
    assert_strip_order(euler_order(fingers[::-1]), fingers)


def test_and2_pairs_on_one_strip():
    fingers = [("A", "Y_N", "P"), ("A_N", "Y", "P"), ("B", "P", "T"), ("B_N", "Y", "T")]
    assert_strip_order(euler_order(fingers), fingers)
    assert_strip_order(euler_order(fingers[::-1]), fingers)


def test_single_finger():
    assert euler_order([("A", "Y", "VSS")]) == ["VSS", "A", "Y"]


def test_no_fingers():
    assert euler_order([]) is None


def test_disconnected_devices():
    assert euler_order([("A", "Y", "T"), ("B", "Z", "U")]) is None
    assert euler_order([("A", "Y", "T"), ("A", "T", "Y"), ("B", "Z", "U"), ("B", "U", "Z")]) is None


def test_four_odd_nets():
    # a star: centre T of degree 3 and three leaves of degree 1
    assert euler_order([("A", "Y", "T"), ("B", "Z", "T"), ("C", "W", "T")]) is None
    # connected, even count of fingers, still four odd nets
    assert euler_order([("A", "Y", "T"), ("B", "Z", "T"), ("C", "W", "T"), ("D", "U", "T")]) is None


def test_two_odd_nets_start_the_order():
    fingers = [("A", "T", "Y"), ("B", "T", "Z"), ("B", "Z", "T")]
    order = euler_order(fingers)
    assert_strip_order(order, fingers)
    assert {order[0], order[-1]} == {"T", "Y"}


# NETLIST MATCH

def test_clean_netlist(sticks):
    assert match_netlist(sticks, NETLIST) == []
    assert match_netlist(sticks, NETLIST[::-1]) == []


def test_drain_and_source_unordered(sticks):
    swapped = [(name, kind, source, gate, drain, bulk, w, l, ng)
               for name, kind, drain, gate, source, bulk, w, l, ng in NETLIST]
    assert match_netlist(sticks, swapped) == []


def test_unequal_finger_width_on_a_strip(sticks):
    netlist = [device[:6] + (6.0, 0.13, 4) if device[0] == "pair_an" else device for device in NETLIST]
    assert match_netlist(sticks, netlist) == ["strip pair holds fingers of unequal width 1.5, 2.0 um"]


def test_device_split_in_two(sticks):
    split = resize("pair_a", 3) + [("pair_a2", "nmos", "T", "A", "Y_N", "VSS", 2.0, 0.13, 1)]
    assert match_netlist(sticks, split) == []


@pytest.mark.parametrize("count", [3, 5])
def test_fingers_off_by_one(sticks, count):
    assert match_netlist(sticks, resize("pair_a", count)) == [
        f"nmos gate A between T/Y_N: 4 finger(s) in the sticks, {count} in the netlist",
    ]


def test_sticks_short_of_a_finger():
    text = buf.STICKS.replace("  Y_N VBP VDD VBP Y\n", "  Y_N VBP VDD\n")
    assert text != buf.STICKS
    assert match_netlist(parse(text), NETLIST) == [
        "pmos gate VBP between VDD/Y: 0 finger(s) in the sticks, 1 in the netlist",
    ]


@pytest.mark.parametrize("first, second", [("pair_a", "pair_an"), ("pair_an", "pair_a")])
def test_unequal_counts_in_both_orders(sticks, first, second):
    counts = {first: 3, second: 5}
    netlist = [device[:6] + (2.0 * counts[device[0]], device[7], counts[device[0]])
               if device[0] in counts else device for device in NETLIST]
    problems = match_netlist(sticks, netlist)
    assert len(problems) == 2
    assert problems == sorted(problems)
    expected = {"pair_a": "nmos gate A between T/Y_N", "pair_an": "nmos gate A_N between T/Y"}
    assert f"{expected[first]}: 4 finger(s) in the sticks, 3 in the netlist" in problems
    assert f"{expected[second]}: 4 finger(s) in the sticks, 5 in the netlist" in problems


def test_device_missing_from_netlist(sticks):
    assert match_netlist(sticks, [d for d in NETLIST if d[0] != "tail"]) == [
        "nmos gate VBN between TT/VSS: 8 finger(s) in the sticks, 0 in the netlist",
    ]


def test_gate_swapped(sticks):
    netlist = [("pair_a", "nmos", "Y_N", "A_N", "T", "VSS", 8.0, 0.13, 4) if d[0] == "pair_a" else d
               for d in NETLIST]
    assert match_netlist(sticks, netlist) == [
        "nmos gate A between T/Y_N: 4 finger(s) in the sticks, 0 in the netlist",
        "nmos gate A_N between T/Y_N: 0 finger(s) in the sticks, 4 in the netlist",
    ]


def test_empty_netlist_reports_every_device(sticks):
    assert len(match_netlist(sticks, [])) == 6


def test_device_without_fingers(sticks):
    with pytest.raises(StickError, match="spare has 0 fingers"):
        match_netlist(sticks, NETLIST + [("spare", "nmos", "Y", "B", "T", "VSS", 2.0, 0.13, 0)])


def test_missing_netlist(sticks):
    with pytest.raises(StickError):
        match_netlist(sticks, None)



# METAL1 STRAPS

# M (tail band) runs up to c1b from x = 1.16 um, N (pair band) runs down to c1a, so their straps
# share the channel from 3.64 to 4.35 um; a via pad and a strap touch at 0.185 um between centres
STRAPS = """
cell straps
sites 12
strip low nmos band=tail x=0.50
  VSS G M
strip high nmos band=pair x={x}
  N H VSS
bus G vbn
bus H gate
bus M c1b
bus N c1a
"""

STRAPS_NETLIST = [
    ("low", "nmos", "M", "G", "VSS", "VSS", 2.0, 0.13, 1),
    ("high", "nmos", "N", "H", "VSS", "VSS", 2.0, 0.13, 1),
]


def straps(x, netlist=STRAPS_NETLIST, high_first=False):
    text = STRAPS.format(x=x)
    if high_first:
        low = "strip low nmos band=tail x=0.50\n  VSS G M\n"
        text = text.replace(low, "").replace("bus G vbn", low + "bus G vbn")
    return match_netlist(parse(text), netlist)


@pytest.mark.parametrize("x, touching", [(1.195, True), (1.2, False), (0.825, True), (0.82, False)])
@pytest.mark.parametrize("high_first", [False, True])
def test_straps_of_two_nets_touching(x, touching, high_first):
    problems = straps(x, high_first=high_first)
    if touching:
        left, right = sorted([("M", "low", 1.16, "bus M on c1b"), ("N", "high", round(x + 0.15, 3), "bus N on c1a")],
                             key=lambda strap: strap[2])
        assert problems == [f"strip {left[1]}: {left[0]} at x = {left[2]} um, running to {left[3]}, meets "
                            f"{right[0]} of strip {right[1]} at x = {right[2]} um, running to {right[3]}, on Metal1"]
    else:
        assert problems == []


def test_strap_length_comes_from_the_netlist():
    # with a 0.5 um gate M moves to x = 1.53 um, onto the strap of N at 1.545 um
    longer = [device[:7] + (0.5, 1) if device[0] == "low" else device for device in STRAPS_NETLIST]
    assert straps(1.395) == []
    assert straps(1.395, longer)[0].startswith("strip low: M at x = 1.53 um")


# N's two diffusions each land on a tail strap; the one with the deeper overlap is reported
WORST_STRIPS = [
    "strip low nmos band=tail x=0.50\n  VSS G M\n",
    "strip far nmos band=tail x={far}\n  VSS G K\n",
    "strip high nmos band=pair x=1.05\n  N H VSS H N\n",
]

WORST_BUSES = "bus G vbn\nbus H gate\nbus M c1b\nbus K c1b\nbus N c1a\n"

WORST_NETLIST = [
    ("low", "nmos", "M", "G", "VSS", "VSS", 2.0, 0.13, 1),
    ("far", "nmos", "K", "G", "VSS", "VSS", 2.0, 0.13, 1),
    ("high", "nmos", "N", "H", "VSS", "VSS", 4.0, 0.13, 2),
]


@pytest.mark.parametrize("far, worst", [
    (1.66, "strip low: M at x = 1.16 um, running to bus M on c1b, meets N of strip high at x = 1.2 um"),
    (1.58, "strip high: N at x = 2.22 um, running to bus N on c1a, meets K of strip far at x = 2.24 um"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_straps_report_the_deepest_overlap(far, worst, reverse):
    strips = WORST_STRIPS[::-1] if reverse else WORST_STRIPS
    text = "cell straps\nsites 12\n" + "".join(strips).format(far=far) + WORST_BUSES
    netlist = WORST_NETLIST[::-1] if reverse else WORST_NETLIST
    problems = match_netlist(parse(text), netlist)
    assert len(problems) == 1
    assert problems[0].startswith(worst + ", running to ")


def test_straps_skipped_while_fingers_differ():
    assert straps(1.195, STRAPS_NETLIST[:1]) == [
        "nmos gate H between N/VSS: 1 finger(s) in the sticks, 0 in the netlist",
    ]


@pytest.mark.parametrize("length", ["0.13u", math.nan, math.inf, 0.0, -0.13, None, True])
def test_garbled_gate_length(length):
    netlist = [device[:7] + (length, 1) if device[0] == "high" else device for device in STRAPS_NETLIST]
    with pytest.raises(StickError, match=r"device high has gate length"):
        straps(2.0, netlist)


def test_garbled_width():
    netlist = [device[:6] + ("2u", 0.13, 1) if device[0] == "high" else device for device in STRAPS_NETLIST]
    with pytest.raises(StickError, match=r"device high has width '2u'"):
        straps(2.0, netlist)


def test_one_finger_kind_in_two_lengths():
    netlist = STRAPS_NETLIST + [("high2", "nmos", "VSS", "H", "N", "VSS", 2.0, 0.5, 1)]
    netlist = [device[:6] + (2.0, 0.13, 1) if device[0] == "high" else device for device in netlist]
    text = STRAPS.format(x=2.0).replace("  N H VSS", "  N H VSS H N")
    with pytest.raises(StickError, match="devices with gate H between VSS/N differ in size"):
        match_netlist(parse(text), netlist)


def test_finger_too_wide_for_its_band():
    netlist = [device[:6] + (2.5, 0.13, 1) if device[0] == "high" else device for device in STRAPS_NETLIST]
    with pytest.raises(StickError, match=r"strip high: finger width 2.5 um outside \(0, 2.0\]"):
        straps(2.0, netlist)


def test_cells_have_no_touching_straps():
    from wucml.cells import and2
    for spec in (buf.SPEC, bias.SPEC, and2.SPEC):
        module = spec.module()
        assert match_netlist(spec.sticks, devices(module)) == []


# SHOW

def test_show_buffer(sticks):
    text = show(sticks)
    assert text.splitlines()[0] == "cell cml_buf: 19 sites, 4 strips"
    for line in [
        "strip pair (nmos, band pair, x = 1.62 um)",
        "  columns:",
        "     0      T |   A   | Y_N  ",
        "     4      T |  A_N  | Y    ",
        "  diffusions: T  Y_N  T  Y_N  T  Y  T  Y  T",
        "  Euler order: T - A - Y_N - A - T - A - Y_N - A - T - A_N - Y - A_N - T - A_N - Y - A_N - T",
        "  device: gate A, T/Y_N, columns 0-3 (4 fingers)",
        "  device: gate VBN, TT/VSS, columns 0-7 (8 fingers)",
        "strip series (nmos, band pair, x = 6.66 um)",
        "  device: gate VDD, T/TT, columns 0-1 (2 fingers)",
        "  device: gate VBP, VDD/Y, columns 1-1 (1 finger)",
        "resistor rload_y (rppd, x = 7.8 um, lower head on c2a): Y below, VDD above",
        "buses: VBN on vbn, VBP on vbp, TT on c1a, T on c1c, A on gate, A_N on gate, Y on c2a, "
        "Y_N on c2a",
        "pins:  A at Metal2 track 6, A_N at Metal2 track 7, Y_N at Metal2 track 7, Y at Metal2 track 8",
    ]:
        assert line in text.splitlines()


def test_show_single_finger_without_pins():
    lines = show(parse(INVERTER)).splitlines()
    assert "  device: gate A, VSS/Y, columns 0-0 (1 finger)" in lines
    assert not any(line.startswith("pins:") for line in lines)


# GARBLED VALUES THAT PARSE ACCEPTS

@pytest.mark.parametrize("x", ["nan", "inf"])
def test_strip_x_not_finite(x):
    with pytest.raises(StickError, match="not a finite number"):
        parse(INVERTER.replace("x=0.50", f"x={x}"))


@pytest.mark.parametrize("sites", [0, -2])
def test_sites_below_one(sites):
    with pytest.raises(StickError, match="sites"):
        parse(INVERTER.replace("sites 6", f"sites {sites}"))


@pytest.mark.parametrize("old, new", [
    ("pin Y 3", "pin Y 3\npin Y 4"),
    ("cell inv_like", "cell inv_like\ncell other"),
    ("sites 6", "sites 6\nsites 8"),
    ("band=pair", "band=pair band=tail"),
])
def test_value_given_twice(old, new):
    with pytest.raises(StickError):
        parse((INVERTER + "pin Y 3\n").replace(old, new))


# LAYOUT

def test_to_layout_of_buffer():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    import klayout.db as db

    import wucml.cells
    import wucml.template

    layout = stick.to_layout(wucml.cells.cml_buf(), pitch=wucml.template.tpl)
    assert isinstance(layout, db.Layout)
    cell = layout.cell("cml_buf")
    assert cell is not None
    width = cell.dbbox().width()
    assert math.isclose(width, wucml.template.tpl.width(19), abs_tol=1e-3)


def test_to_layout_by_name_and_by_module():
    by_name = stick.to_layout("cml_bias")
    by_module = stick.to_layout(bias.cml_bias())
    one, other = by_name.cell("cml_bias"), by_module.cell("cml_bias")
    assert math.isclose(one.dbbox().width(), 33.6, abs_tol=1e-3)
    assert draw.shape_digest(by_name, one) == draw.shape_digest(by_module, other)
    assert stick.to_layout("cml_buf").cell("cml_buf") is not None


@pytest.mark.parametrize("cell, shown", [("cml_nothing", "'cml_nothing'"), (None, "None"), (42, "None")])
def test_to_layout_of_an_unregistered_cell(cell, shown):
    with pytest.raises(StickError, match=f"no drawing is registered for {shown}"):
        stick.to_layout(cell)


def test_to_layout_of_an_unregistered_module():
    with pytest.raises(StickError, match="no drawing is registered for 'cml_nothing'"):
        stick.to_layout(h.Module(name="cml_nothing"))


def test_netlist_orders_of_the_buffer(sticks):
    def multiset(fingers):
        return sorted((gate, tuple(sorted((left, right)))) for gate, left, right in fingers)

    orders = netlist_orders(sticks, NETLIST)
    assert set(orders) == {"tail", "pair", "series", "load"}
    for name, order in orders.items():
        drawn = [(gate, left, right) for left, gate, right in sticks.strip(name).columns]
        assert multiset(fingers_of(order)) == multiset(drawn)


def test_netlist_orders_without_the_devices(sticks):
    assert netlist_orders(sticks, []) == {"tail": None, "pair": None, "series": None, "load": None}
