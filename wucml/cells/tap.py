import hdl21 as h

from ..draw import Canvas, draw_frame
from .spec import SUPPLY_PORTS, CellSpec

SITES = 3
TIE = (0.90, 0.36)          # Activ of each tie, x by y; 0.27 um from the sides for NW.e at a row end
EDGE = 0.19                 # tie Activ from the rail's centre line, for pSD.b across a shared rail
CONTACT_PITCH = 0.34


def cml_tap():
    @h.module
    class cml_tap:
        VBN, VBP = h.Inputs(2)
        VDD, VSS = h.Inouts(2)

    return cml_tap


def draw(layout, template):
    # The ties are drawn on the kit's layers rather than as ntap1 and ptap1 PCells, because
    # ntap1 brings its own nBuLay, which the deck joins with the nBuLay it derives from the
    # NWell band and then finds slivers under NBL.a. Both ties stay inside the cell, so that
    # rows offset from each other never overlap their contacts across a shared rail.
    t = template
    canvas = Canvas(layout, "cml_tap", t)
    width, height = draw_frame(canvas, SITES)
    left = round((width - TIE[0]) / 2, 3)
    for rail, inward in ((0.0, 1), (height, -1)):
        near, far = rail + inward * EDGE, rail + inward * (EDGE + TIE[1])
        bottom, top = min(near, far), max(near, far)
        canvas.box("Activ", left, bottom, left + TIE[0], top)
        if rail == 0.0:
            canvas.box("pSD", left - 0.03, bottom - 0.03, left + TIE[0] + 0.03, top + 0.03)
        middle = (bottom + top) / 2
        count = int((TIE[0] - 2 * 0.08 - t.contact) / CONTACT_PITCH) + 1
        first = left + (TIE[0] - (count - 1) * CONTACT_PITCH) / 2
        for index in range(count):
            canvas.centred("Cont", first + index * CONTACT_PITCH, middle, t.contact, t.contact)
        # Metal1 over the contacts, reaching into the rail
        reach = rail - inward * 0.05
        canvas.box("Metal1", first - t.contact / 2 - 0.02, min(middle - 0.13, reach),
                   first + (count - 1) * CONTACT_PITCH + t.contact / 2 + 0.02, max(middle + 0.13, reach))
    return canvas.cell


SPEC = CellSpec(
    name="cml_tap",
    kind="tap",
    ports=list(SUPPLY_PORTS),
    module=cml_tap,
    draw=draw,
    sites=SITES,
    macro_class="CORE WELLTAP",
)
