import hdl21 as h

from ..draw import Canvas, draw_frame
from .spec import SUPPLY_PORTS, CellSpec

ACTIV_FILL = 1.00           # AFil.a1, least Activ:filler width
POLY_FILL = 0.70            # GFil.b, least GatPoly:filler width


def _module(name):
    def generate():
        module = h.Module(name=name)
        for port, direction in SUPPLY_PORTS:
            kind = h.Input if direction == "input" else h.Inout
            module.add(kind(name=port))
        return module
    return generate


def _drawer(name, sites):
    def draw(layout, template):
        t = template
        canvas = Canvas(layout, name, t)
        width, height = draw_frame(canvas, sites)
        middle = width / 2

        # GatPoly dummy between the tail and pair bands, 0.61 um or more from the sides, so
        # that a neighbour's gates, kept 0.5 um from its own sides, meet GFil.f
        if width - POLY_FILL >= 2 * 0.61:
            canvas.box("GatPoly.filler", middle - POLY_FILL / 2, t.channel1[0] - POLY_FILL / 2,
                       middle + POLY_FILL / 2, t.channel1[0] + POLY_FILL / 2)

        # Activ dummy in the pair band. AFil.c keeps it 1.1 um from any Cont or GatPoly,
        # which a neighbour may hold at its side, so it needs the 3.84 um cell, and AFil.d
        # keeps it 1 um below the NWell band.
        if width - ACTIV_FILL >= 2 * 1.1:
            canvas.box("Activ.filler", middle - ACTIV_FILL / 2, t.channel1[0] + POLY_FILL / 2 + 1.1,
                       middle + ACTIV_FILL / 2, t.nwell_bottom - 1.0)
        return canvas.cell
    return draw


SPECS = [
    CellSpec(name=f"cml_fill_{sites}", kind="fill", ports=list(SUPPLY_PORTS),
             module=_module(f"cml_fill_{sites}"), draw=_drawer(f"cml_fill_{sites}", sites),
             sites=sites, macro_class="CORE SPACER")
    for sites in (1, 4, 8)
]
