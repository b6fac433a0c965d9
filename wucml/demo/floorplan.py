from dataclasses import dataclass

from ..template import tpl
from .table import check_table, nets
from .tile import tile

MARGIN_SITES = 5                    # core from the die's left and right sides
MARGIN_TRACKS = 3                   # core from the die's bottom and top, in Metal3 tracks
PIN_LENGTH = 0.80                   # side pins on Metal3, from the die's edge inward
PIN_FIRST_TRACK = 12                # first Metal3 track of a row's side pins, from the row's bottom
TOP_PIN_LENGTH = 1.00
STRAP_NETS = ("VSS", "VDD", "VBN", "VBP")
DBU = 1000

# pads of the via stacks, half sizes in um: (layer, half x, half y)
VIAS = {
    "wucml_rail1": [("Metal1", 0.145, 0.145), ("Via1", 0.095, 0.095), ("Metal2", 0.19, 0.19)],
    "wucml_rail2": [("Metal2", 0.19, 0.19), ("Via2", 0.095, 0.095), ("Metal3", 0.19, 0.19)],
    "wucml_rail3": [("Metal3", 0.19, 0.19), ("Via3", 0.095, 0.095), ("Metal4", 0.22, 0.19)],
    "wucml_track3": [("Metal3", 0.145, 0.10), ("Via3", 0.095, 0.095), ("Metal4", 0.22, 0.145)],
}


class FloorplanError(ValueError):
    pass


@dataclass
class Floorplan:
    block: object
    placed: list
    core_sites: int
    template: object = tpl

    @property
    def core_x(self):
        return self.template.width(MARGIN_SITES)

    @property
    def core_y(self):
        return self.template.metal3_y(MARGIN_TRACKS)

    @property
    def rows(self):
        return len(self.block.rows)

    @property
    def die(self):
        t = self.template
        return (round(2 * self.core_x + t.width(self.core_sites), 3),
                round(2 * self.core_y + self.rows * t.height, 3))

    def row_bottom(self, row):
        return round(self.core_y + row * self.template.height, 3)

    def origin(self, cell):
        return round(self.core_x + cell.left(self.template), 3), self.row_bottom(cell.row)

    def rail_heights(self, net):
        """Heights of the rails of VSS (even row edges) or VDD (odd row edges)."""
        first = 0 if net == "VSS" else 1
        return [self.row_bottom(edge) for edge in range(first, self.rows + 1, 2)]

    def track_heights(self, net):
        t = self.template
        inside = t.vbn_y if net == "VBN" else t.vbp_y
        return [round(self.row_bottom(row) + (inside if row % 2 == 0 else t.height - inside), 3)
                for row in range(self.rows)]

    def strap_columns(self):
        """x of the VSS strap of every group; the others follow two Metal4 pitches apart."""
        t, step = self.template, 2 * self.template.site_width
        span = (len(STRAP_NETS) - 1) * step + t.strap_width / 2
        right = self.core_x + t.width(self.core_sites)
        columns, group = [], 0
        while True:
            middle = self.core_x + group * t.strap_pitch + t.strap_pitch / 2
            x = round(t.metal2_offset + int((middle - t.metal2_offset) / t.site_width) * t.site_width, 3)
            if x + span > right:
                if not columns:
                    raise FloorplanError(f"{self.block.name}: a core of {t.width(self.core_sites)} um has no room "
                                         f"for a strap group, whose first strap sits {t.strap_pitch / 2} um in")
                return columns
            columns.append(x)
            group += 1

    def straps(self):
        """(net, x, bottom, top, [(via, y)]) of every Metal4 strap."""
        step, height = 2 * self.template.site_width, self.die[1]
        straps = []
        for column in self.strap_columns():
            for index, net in enumerate(STRAP_NETS):
                x = round(column + index * step, 3)
                if net in ("VSS", "VDD"):
                    ys = self.rail_heights(net)
                    vias = [(name, y) for y in ys for name in ("wucml_rail1", "wucml_rail2", "wucml_rail3")]
                    straps.append((net, x, round(min(ys) - 0.19, 3), height, vias))
                else:
                    ys = self.track_heights(net)
                    straps.append((net, x, round(min(ys) - 0.145, 3), round(max(ys) + 0.145, 3),
                                   [("wucml_track3", y) for y in ys]))
        return straps

    def pins(self):
        """(pin, layer, left, bottom, right, top) in um."""
        width, height = self.die
        half = self.template.metal2 / 2
        shapes, counts = [], {}
        for pin in self.block.pins:
            if pin.side == "top":
                x = next(x for net, x, *_ in self.straps() if net == pin.name)
                shapes.append((pin.name, "Metal4", x - self.template.strap_width / 2, height - TOP_PIN_LENGTH,
                               x + self.template.strap_width / 2, height))
                continue
            key = (pin.side, pin.row)
            counts[key] = counts.get(key, -1) + 1
            y = self.template.metal3_y(MARGIN_TRACKS + pin.row * self.template.tracks
                                       + PIN_FIRST_TRACK + 2 * counts[key])
            left = 0.0 if pin.side == "left" else width - PIN_LENGTH
            shapes.append((pin.name, "Metal3", left, y - half, left + PIN_LENGTH, y + half))
        return shapes


def plan(block, t=tpl):
    check_table(block)
    placed, sites = tile(block, t)
    return Floorplan(block, placed, sites, t)


# DEF

def _dbu(value):
    return int(round(value * DBU))


def _point(x, y):
    return f"( {_dbu(x)} {_dbu(y)} )"


def write_def(floorplan):
    f, t = floorplan, floorplan.template
    width, height = f.die
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {f.block.name} ;",
             f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA {_point(0, 0)} {_point(width, height)} ;"]

    # ROWS AND TRACKS
    for row in range(f.rows):
        orient = "N" if row % 2 == 0 else "FS"
        lines.append(f"ROW row_{row} {t.site} {_dbu(f.core_x)} {_dbu(f.row_bottom(row))} {orient} "
                     f"DO {f.core_sites} BY 1 STEP {_dbu(t.site_width)} 0 ;")
    vertical = int((width - t.metal2_offset) / t.site_width) + 1
    horizontal = int(height / t.row_pitch) + 1
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        lines.append(f"TRACKS X {_dbu(t.metal2_offset)} DO {vertical} STEP {_dbu(t.site_width)} LAYER {layer} ;")
        lines.append(f"TRACKS Y 0 DO {horizontal} STEP {_dbu(t.row_pitch)} LAYER {layer} ;")

    # VIAS
    lines.append(f"VIAS {len(VIAS)} ;")
    for name, pads in VIAS.items():
        rects = " ".join(f"+ RECT {layer} {_point(-hx, -hy)} {_point(hx, hy)}" for layer, hx, hy in pads)
        lines.append(f"- {name} {rects} ;")
    lines.append("END VIAS")

    # COMPONENTS
    lines.append(f"COMPONENTS {len(f.placed)} ;")
    for cell in f.placed:
        x, y = f.origin(cell)
        lines.append(f"- {cell.name} {cell.cell} + PLACED {_point(x, y)} {cell.orient} ;")
    lines.append("END COMPONENTS")

    # PINS
    shapes = f.pins()
    lines.append(f"PINS {len(shapes)} ;")
    directions = {pin.name: pin.direction.upper() for pin in f.block.pins}
    for name, layer, left, bottom, right, top in shapes:
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(name, "SIGNAL")
        special = " + SPECIAL" if use != "SIGNAL" else ""
        lines.append(f"- {name} + NET {name}{special} + DIRECTION {directions[name]} + USE {use}")
        lines.append(f"  + PORT + LAYER {layer} {_point(0, 0)} {_point(right - left, top - bottom)} "
                     f"+ FIXED {_point(left, bottom)} N ;")
    lines.append("END PINS")

    # SPECIALNETS
    straps = f.straps()
    lines.append(f"SPECIALNETS {len(STRAP_NETS)} ;")
    for net in STRAP_NETS:
        joined = " ".join(f"( {cell.name} {net} )" for cell in f.placed)
        if net in ("VDD", "VSS"):
            joined = f"( PIN {net} ) {joined}"
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(net, "SIGNAL")
        lines.append(f"- {net} {joined} + USE {use}")
        first = True
        for strap_net, x, bottom, top, vias in straps:
            if strap_net != net:
                continue
            head = "+ ROUTED" if first else "NEW"
            lines.append(f"  {head} Metal4 {_dbu(t.strap_width)} + SHAPE STRIPE {_point(x, bottom)} ( * {_dbu(top)} )")
            first = False
            for via, y in vias:
                lines.append(f"  NEW {VIAS[via][0][0]} 0 + SHAPE STRIPE {_point(x, y)} {via}")
        lines[-1] += " ;"
    lines.append("END SPECIALNETS")

    # NETS
    signal = nets(f.block)
    lines.append(f"NETS {len(signal)} ;")
    for net, ends in signal.items():
        lines.append(f"- {net} " + " ".join(f"( {owner} {pin} )" for owner, pin in ends) + " ;")
    lines.append("END NETS")
    lines.append("END DESIGN")
    return "\n".join(lines) + "\n"


def cell_names(block):
    return sorted({instance.cell for row in block.rows for instance in row})
