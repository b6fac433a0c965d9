import math
import os
from collections import Counter

import pytest

from wucml import stick
from wucml.cells import buf
from wucml.stick import StickError, devices_of, euler_order, match_netlist, netlist_orders, parse, show

NETLIST = [
    ("load_y", "pmos", "Y", "VBP", "VDD", "VDD", 4.0, 0.13, 2),
    ("load_yn", "pmos", "Y_N", "VBP", "VDD", "VDD", 4.0, 0.13, 2),
    ("pair_a", "nmos", "Y_N", "A", "T", "VSS", 6.0, 0.13, 3),
    ("pair_an", "nmos", "Y", "A_N", "T", "VSS", 6.0, 0.13, 3),
    ("tail", "nmos", "T", "VBN", "VSS", "VSS", 12.0, 0.5, 6),
]

INVERTER = """
cell inv_like
sites 6
strip pull nmos band=pair x=0.50
  Y A VSS
bus A gate
bus Y c2a
"""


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
    assert (sticks.cell, sticks.sites) == ("cml_buf", 14)
    assert [(s.name, s.kind, s.band, s.x) for s in sticks.strips] == [
        ("tail", "nmos", "tail", 0.5),
        ("pair", "nmos", "pair", 1.62),
        ("load", "pmos", "load", 1.62),
    ]
    assert [s.line for s in sticks.strips] == [4, 6, 8]


def test_buffer_columns(sticks):
    assert sticks.strip("pair").columns == [
        ("Y_N", "A", "T"), ("T", "A", "Y_N"), ("Y_N", "A", "T"),
        ("T", "A_N", "Y"), ("Y", "A_N", "T"), ("T", "A_N", "Y"),
    ]
    assert sticks.strip("load").columns == [
        ("VDD", "VBP", "Y_N"), ("Y_N", "VBP", "VDD"), ("VDD", "VBP", "Y"), ("Y", "VBP", "VDD"),
    ]
    assert len(sticks.strip("tail").columns) == 6


def test_buffer_diffusions_and_gates(sticks):
    assert sticks.strip("tail").diffusions == ["VSS", "T", "VSS", "T", "VSS", "T", "VSS"]
    assert sticks.strip("tail").gates == ["VBN"] * 6
    assert sticks.strip("pair").diffusions == ["Y_N", "T", "Y_N", "T", "Y", "T", "Y"]
    assert sticks.strip("pair").gates == ["A"] * 3 + ["A_N"] * 3
    assert sticks.strip("load").diffusions == ["VDD", "Y_N", "VDD", "Y", "VDD"]


def test_buffer_buses_and_pins(sticks):
    assert sticks.buses == {"VBN": "vbn", "VBP": "vbp", "T": "c1a", "A": "gate", "A_N": "gate",
                            "Y": "c2a", "Y_N": "c2b"}
    assert sticks.pins == {"A": 6, "A_N": 7, "Y_N": 5, "Y": 6}
    assert sticks.nets() == ["VSS", "VBN", "T", "Y_N", "A", "A_N", "Y", "VDD", "VBP"]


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


@pytest.mark.parametrize("supply", ["VSS", "VDD"])
def test_gate_on_supply(supply):
    with pytest.raises(StickError, match=f"strip pull has a gate on {supply}"):
        parse(INVERTER.replace("  Y A VSS", f"  Y {supply} VSS"))


def test_supplies_need_no_bus():
    assert "VSS" not in parse(INVERTER).buses


# DEVICES

def test_devices_of_buffer(sticks):
    assert devices_of(sticks.strip("tail")) == [
        {"gate": "VBN", "nets": {"T", "VSS"}, "columns": [0, 1, 2, 3, 4, 5]},
    ]
    assert devices_of(sticks.strip("pair")) == [
        {"gate": "A", "nets": {"Y_N", "T"}, "columns": [0, 1, 2]},
        {"gate": "A_N", "nets": {"Y", "T"}, "columns": [3, 4, 5]},
    ]
    # same gate, new diffusion pair: a second device
    assert devices_of(sticks.strip("load")) == [
        {"gate": "VBP", "nets": {"VDD", "Y_N"}, "columns": [0, 1]},
        {"gate": "VBP", "nets": {"VDD", "Y"}, "columns": [2, 3]},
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


@pytest.mark.parametrize("name", ["tail", "pair", "load"])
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
    netlist = [device[:6] + (4.5, 0.13, 3) if device[0] == "pair_an" else device for device in NETLIST]
    assert match_netlist(sticks, netlist) == ["strip pair holds fingers of unequal width 1.5, 2.0 um"]


def test_device_split_in_two(sticks):
    split = resize("pair_a", 2) + [("pair_a2", "nmos", "T", "A", "Y_N", "VSS", 2.0, 0.13, 1)]
    assert match_netlist(sticks, split) == []


@pytest.mark.parametrize("count", [2, 4])
def test_fingers_off_by_one(sticks, count):
    assert match_netlist(sticks, resize("pair_a", count)) == [
        f"nmos gate A between T/Y_N: 3 finger(s) in the sticks, {count} in the netlist",
    ]


def test_sticks_short_of_a_finger():
    text = buf.STICKS.replace("VDD VBP Y_N VBP VDD VBP Y VBP VDD", "VDD VBP Y_N VBP VDD VBP Y")
    assert match_netlist(parse(text), NETLIST) == [
        "pmos gate VBP between VDD/Y: 1 finger(s) in the sticks, 2 in the netlist",
    ]


@pytest.mark.parametrize("first, second", [("pair_a", "pair_an"), ("pair_an", "pair_a")])
def test_unequal_counts_in_both_orders(sticks, first, second):
    counts = {first: 2, second: 4}
    netlist = [device[:6] + (2.0 * counts[device[0]], device[7], counts[device[0]])
               if device[0] in counts else device for device in NETLIST]
    problems = match_netlist(sticks, netlist)
    assert len(problems) == 2
    assert problems == sorted(problems)
    expected = {"pair_a": "nmos gate A between T/Y_N", "pair_an": "nmos gate A_N between T/Y"}
    assert f"{expected[first]}: 3 finger(s) in the sticks, 2 in the netlist" in problems
    assert f"{expected[second]}: 3 finger(s) in the sticks, 4 in the netlist" in problems


def test_device_missing_from_netlist(sticks):
    assert match_netlist(sticks, [d for d in NETLIST if d[0] != "tail"]) == [
        "nmos gate VBN between T/VSS: 6 finger(s) in the sticks, 0 in the netlist",
    ]


def test_gate_swapped(sticks):
    netlist = [("pair_a", "nmos", "Y_N", "A_N", "T", "VSS", 6.0, 0.13, 3) if d[0] == "pair_a" else d
               for d in NETLIST]
    assert match_netlist(sticks, netlist) == [
        "nmos gate A between T/Y_N: 3 finger(s) in the sticks, 0 in the netlist",
        "nmos gate A_N between T/Y_N: 0 finger(s) in the sticks, 3 in the netlist",
    ]


def test_empty_netlist_reports_every_device(sticks):
    assert len(match_netlist(sticks, [])) == 5


def test_device_without_fingers(sticks):
    with pytest.raises(StickError, match="spare has 0 fingers"):
        match_netlist(sticks, NETLIST + [("spare", "nmos", "Y", "B", "T", "VSS", 2.0, 0.13, 0)])


def test_missing_netlist(sticks):
    with pytest.raises(StickError):
        match_netlist(sticks, None)


# SHOW

def test_show_buffer(sticks):
    text = show(sticks)
    assert text.splitlines()[0] == "cell cml_buf: 14 sites, 3 strips"
    for line in [
        "strip pair (nmos, band pair, x = 1.62 um)",
        "  columns:",
        "     0    Y_N |   A   | T    ",
        "     3      T |  A_N  | Y    ",
        "  diffusions: Y_N  T  Y_N  T  Y  T  Y",
        "  Euler order: Y_N - A - T - A - Y_N - A - T - A_N - Y - A_N - T - A_N - Y",
        "  device: gate A, T/Y_N, columns 0-2 (3 fingers)",
        "  device: gate VBN, T/VSS, columns 0-5 (6 fingers)",
        "  device: gate VBP, VDD/Y, columns 2-3 (2 fingers)",
        "buses: VBN on vbn, VBP on vbp, T on c1a, A on gate, A_N on gate, Y on c2a, Y_N on c2b",
        "pins:  A at Metal2 track 6, A_N at Metal2 track 7, Y_N at Metal2 track 5, Y at Metal2 track 6",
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
    assert math.isclose(width, wucml.template.tpl.width(14), abs_tol=1e-3)


def test_netlist_orders_of_the_buffer(sticks):
    def multiset(fingers):
        return sorted((gate, tuple(sorted((left, right)))) for gate, left, right in fingers)

    orders = netlist_orders(sticks, NETLIST)
    assert set(orders) == {"tail", "pair", "load"}
    for name, order in orders.items():
        drawn = [(gate, left, right) for left, gate, right in sticks.strip(name).columns]
        assert multiset(fingers_of(order)) == multiset(drawn)


def test_netlist_orders_without_the_devices(sticks):
    assert netlist_orders(sticks, []) == {"tail": None, "pair": None, "load": None}
