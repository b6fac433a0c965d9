import klayout.db as db
import pytest

from wucml import draw
from wucml.kit import new_layout
from wucml.netlist import Resistor
from wucml.stick import parse
from wucml.template import tpl

PULL = [("pull", "nmos", "Y", "A", "VSS", "VSS", 1.0, 0.13, 1)]

DIVIDER = """
cell divider
sites 13
strip pull nmos band=pair x=0.50
  Y A VSS
resistor upper x=2.00 bottom=M top=Y
resistor middle x=3.44 bottom=M top=N
resistor lower x=4.88 bottom=VSS top=N
bus A gate
bus Y c2a
"""


def rppd(name, one, other, length=2.0, body="VSS"):
    return Resistor(name, "rppd", one, other, body, 0.5, length)


DIVIDER_NETLIST = [rppd("upper", "Y", "M"), rppd("middle", "M", "N"), rppd("lower", "N", "VSS")]


def render(text, devices=PULL, resistors=()):
    layout = new_layout()
    return layout, draw.draw_logic(layout, parse(text), devices, resistors=resistors)


def joined(layout, cell, *points):
    """True when one merged Metal1 polygon covers every point (um)."""
    metal1 = db.Region(cell.begin_shapes_rec(layout.layer(*tpl.layers["Metal1"]))).merged()
    dots = [db.Point(round(x * 1000), round(y * 1000)) for x, y in points]
    return any(all(polygon.inside(dot) for dot in dots) for polygon in metal1.each())


def head(x, side, length=2.0):
    centre = x + 0.25
    if side == "bottom":
        return centre, tpl.vbn_y
    return centre, tpl.vbn_y + draw.RPPD_HEAD + length + draw.RPPD_HEAD


# RESISTORS

def test_divider_draws_its_jumpers():
    layout, cell = render(DIVIDER, resistors=DIVIDER_NETLIST)
    assert joined(layout, cell, head(2.00, "bottom"), head(3.44, "bottom"))
    assert joined(layout, cell, head(3.44, "top"), head(4.88, "top"))
    assert not joined(layout, cell, head(2.00, "bottom"), head(4.88, "top"))


def test_jumper_joins_three_heads():
    text = DIVIDER.replace("sites 13", "sites 20").replace("x=0.50", "x=7.00").replace(
        "bus A gate", "resistor spare x=0.72 bottom=M top=Y\nbus A gate")
    layout, cell = render(text, resistors=DIVIDER_NETLIST + [rppd("spare", "Y", "M")])
    assert joined(layout, cell, head(0.72, "bottom"), head(2.00, "bottom"), head(3.44, "bottom"))
    assert not joined(layout, cell, head(3.44, "bottom"), head(4.88, "bottom"))


def test_resistor_mismatch_is_refused():
    with pytest.raises(draw.DrawError, match="sticks and netlist differ: resistor lower is in the "
                                             "sticks, not in the netlist"):
        render(DIVIDER, resistors=DIVIDER_NETLIST[:2])
    with pytest.raises(draw.DrawError, match="resistor upper has its body on VDD, not VSS"):
        render(DIVIDER, resistors=[rppd("upper", "Y", "M", body="VDD")] + DIVIDER_NETLIST[1:])


DROP = """
cell drop
sites 12
strip pull nmos band=pair x=0.50
  Y A VSS
resistor drop x=2.00 bottom={bottom} top={top}
bus A gate
bus VBN vbn
bus Y c1a
"""


def drop(bottom, top, length=2.0):
    text = DROP.format(bottom=bottom, top=top)
    if "VBN" not in (bottom, top):
        text = text.replace("bus VBN vbn\n", "")
    return render(text, resistors=[rppd("drop", bottom, top, length)])


# the top head of a 2.38 um body sits on c1a at 3.78 um
@pytest.mark.parametrize("length, good", [(2.38, True), (2.381, False)])
def test_top_head_against_its_bus(length, good):
    if good:
        layout, cell = drop("VSS", "Y", length)
        assert joined(layout, cell, head(2.00, "top", length))
    else:
        with pytest.raises(draw.DrawError, match="resistor drop would run Y across its own body"):
            drop("VSS", "Y", length)


def test_bottom_head_on_the_vbn_line():
    drop("VBN", "Y")


@pytest.mark.parametrize("bottom, top, net", [
    ("Y", "VDD", "Y"),          # bus above the lower head
    ("VDD", "Y", "VDD"),        # rail above the lower head
    ("VBN", "VSS", "VSS"),      # rail below the upper head
])
def test_resistor_across_its_own_body(bottom, top, net):
    with pytest.raises(draw.DrawError, match=f"resistor drop would run {net} across its own body"):
        drop(bottom, top)


# the implant reaches 0.2 um past the body and keeps 0.5 um from either side of the 6.24 um cell
@pytest.mark.parametrize("x, good", [(0.69, False), (0.70, True), (5.04, True), (5.05, False)])
def test_resistor_keeps_clear_of_the_sides(x, good):
    if x < 3:
        text = DIVIDER.replace("upper x=2.00", f"upper x={x}")
    else:
        text = DIVIDER.replace("upper x=2.00", "upper x=2.40").replace("middle x=3.44", "middle x=3.84")
        text = text.replace("lower x=4.88", f"lower x={x}")
    if good:
        render(text, resistors=DIVIDER_NETLIST)
    else:
        with pytest.raises(draw.DrawError, match="within 0.5 um of the cell's side"):
            render(text, resistors=DIVIDER_NETLIST)


# JUMPERS

CROSSING = """
cell crossing
sites 13
strip pull nmos band=pair x=0.50
  Y A VSS
resistor one x={one} bottom={one_bottom} top={one_top}
resistor middle x=3.44 bottom=VSS top=Y
resistor two x={two} bottom={two_bottom} top={two_top}
bus A gate
bus Y c2a
"""


def crossing(side, one, two):
    ends = {"bottom": ("M", "Y"), "top": ("VSS", "M")}[side]
    text = CROSSING.format(one=one, two=two, one_bottom=ends[0], one_top=ends[1],
                           two_bottom=ends[0], two_top=ends[1])
    netlist = [rppd("one", *ends), rppd("middle", "VSS", "Y"), rppd("two", *ends)]
    return render(text, resistors=netlist)


@pytest.mark.parametrize("side", ["bottom", "top"])
@pytest.mark.parametrize("one, two", [(2.00, 4.88), (4.88, 2.00)])
def test_jumper_across_another_head(side, one, two):
    with pytest.raises(draw.DrawError, match="crossing: the jumper of M crosses resistor middle"):
        crossing(side, one, two)


@pytest.mark.parametrize("side", ["bottom", "top"])
def test_jumper_beside_another_head(side):
    layout, cell = crossing(side, 0.72, 2.00)
    assert joined(layout, cell, head(0.72, side), head(2.00, side))


def test_top_jumper_between_unequal_lengths():
    text = DIVIDER.replace("bottom=M top=Y", "bottom=VSS top=Y").replace("middle x=3.44 bottom=M",
                                                                          "middle x=3.44 bottom=VSS")
    netlist = [rppd("upper", "Y", "VSS"), rppd("middle", "VSS", "N", 2.0), rppd("lower", "N", "VSS", 4.0)]
    try:
        layout, cell = render(text, resistors=netlist)
    except draw.DrawError:
        return
    assert joined(layout, cell, head(3.44, "top", 2.0), head(4.88, "top", 4.0))


def test_resistor_over_the_right_edge():
    text = DIVIDER.replace("lower x=4.88", "lower x=5.50")
    with pytest.raises((draw.DrawError, ValueError)):
        render(text, resistors=DIVIDER_NETLIST)


# GATE CONTACTS

LONG_GATE = """
cell long_gate
sites 8
strip pull nmos band=pair x=0.50
  Y G Z
bus G gate
bus Y c2a
bus Z c2b
"""


# Both diffusions strap up, so the contact can only sit over the gate itself. That takes half
# a finger pitch of gate_pad/2 + strap/2 + metal1_space (0.42 um), a 0.46 um gate.
@pytest.mark.parametrize("length, good", [(0.46, True), (0.459, False)])
def test_contact_over_a_long_gate(length, good):
    devices = [("pull", "nmos", "Y", "G", "Z", "VSS", 1.0, length, 1)]
    if not good:
        with pytest.raises(draw.DrawError, match="no free diffusion to contact gate G above the strip"):
            render(LONG_GATE, devices)
        return
    layout, cell = render(LONG_GATE, devices)
    contacts = db.Region(cell.shapes(layout.layer(*tpl.layers["Cont"])))
    centre = round((0.5 + tpl.contact_column + (length + tpl.diffusion_extra) / 2) * 1000)
    assert [polygon.bbox().center().x for polygon in contacts.each()] == [centre]


def test_gate_on_vdd_is_strapped_to_the_rail():
    text = "cell held\nsites 6\nstrip hold nmos band=pair x=0.50\n  Y VDD T\nbus Y c2a\nbus T c1a\n"
    layout, cell = render(text, [("hold", "nmos", "Y", "VDD", "T", "VSS", 1.0, 0.13, 1)])
    contacts = list(db.Region(cell.shapes(layout.layer(*tpl.layers["Cont"]))).each())
    assert len(contacts) == 1
    centre = contacts[0].bbox().center()
    x, y = centre.x / 1000, centre.y / 1000
    assert y == pytest.approx(tpl.gate_y)
    assert joined(layout, cell, (x, y), (x, tpl.height))


# A load from VDD to an output on c2a stands in the NWell band, its upper head under the VDD rail.
LOAD = """
cell load
sites 13
strip pull nmos band=pair x=0.50
  Y A VSS
resistor load x=3.00 base=c2a bottom=Y top=VDD
bus A gate
bus Y c2a
"""


# The PCell's pSD reaches 0.61 um beyond the body, which must keep RPPD_EDGE from the upper edge.
RPPD_PSD_OVER_BODY = 0.61
LONGEST_FROM_C2A = round(tpl.height - draw.RPPD_EDGE - tpl.track_y("c2a") - draw.RPPD_HEAD - RPPD_PSD_OVER_BODY, 3)


@pytest.mark.parametrize("extra, fits", [(0.0, True), (0.01, False)])
def test_resistor_from_c2a_reaches_the_rail(extra, fits):
    length = round(LONGEST_FROM_C2A + extra, 3)
    load = [rppd("load", "VDD", "Y", length=length, body="VDD")]
    if not fits:
        top = tpl.track_y("c2a") + draw.RPPD_HEAD + length + RPPD_PSD_OVER_BODY
        with pytest.raises(draw.DrawError, match=f"resistor load reaches y = {top:.3f} um, within "
                                                 f"{draw.RPPD_EDGE} um of the cell's upper edge"):
            render(LOAD, resistors=load)
        return
    layout, cell = render(LOAD, resistors=load)
    upper = tpl.track_y("c2a") + 2 * draw.RPPD_HEAD + length
    assert joined(layout, cell, (3.25, upper), (3.25, tpl.height))
    # this near the rail the head joins it at its full 0.46 um
    gap = (upper + draw.RPPD_HEAD_SIZE[1] / 2 + tpl.height - tpl.rail_half) / 2
    assert joined(layout, cell, (3.03, gap), (3.47, gap), (3.25, tpl.height))


def test_resistor_in_nwell_needs_its_body_on_vdd():
    with pytest.raises(draw.DrawError, match="resistor load has its body on VSS, not VDD"):
        render(LOAD, resistors=[rppd("load", "VDD", "Y", length=LONGEST_FROM_C2A)])
