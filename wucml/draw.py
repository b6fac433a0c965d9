import hashlib

import klayout.db as db

from .stick import RPPD_MARGIN, SUPPLIES, StickError, devices_of, match_netlist, match_resistors
from .template import tpl as default_template


class DrawError(RuntimeError):
    pass


class Canvas:
    """One cell being drawn, with a layer cache and um coordinates."""

    def __init__(self, layout, name, template):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.tpl = template
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            number, datatype = self.tpl.layers[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise DrawError(f"{self.cell.name}: empty {layer} box {left, bottom, right, top}")
        self.cell.shapes(self.layer(layer)).insert(db.DBox(left, bottom, right, top))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(f"{metal}.text")).insert(db.DText(text, db.DTrans(x, y)))

    def pcell(self, kind, width, length, fingers, x, y):
        params = {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": fingers}
        device = self.layout.create_cell(kind, "SG13_dev", params)
        if device is None:
            raise DrawError(f"the kit has no PCell {kind}")
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
        return device


# TEMPLATE FURNITURE

def draw_frame(canvas, sites, bias_labels=True):
    t = canvas.tpl
    canvas.sites = sites
    width, height = t.width(sites), t.height
    canvas.box("prBoundary", 0, 0, width, height)
    for net, y in t.rail_y.items():
        canvas.box("Metal1", 0, y - t.rail_half, width, y + t.rail_half)
        canvas.box("Metal1.pin", 0, y - t.rail_half, width, y + t.rail_half)
        canvas.label("Metal1", net, width / 2, y)
    canvas.box("NWell", 0, t.nwell_bottom, width, height + t.nwell_over)
    canvas.box("pSD", 0, t.psd_band[0], width, t.psd_band[1])
    for net, y in (("VBN", t.vbn_y), ("VBP", t.vbp_y)):
        canvas.box("Metal3", 0, y - t.metal2 / 2, width, y + t.metal2 / 2)
        if bias_labels:
            canvas.box("Metal3.pin", 0, y - t.metal2 / 2, width, y + t.metal2 / 2)
            canvas.label("Metal3", net, width / 2, y)
    return width, height


# STRIPS

def _finger_pitch(t, length):
    return round(length + t.diffusion_extra, 3)


def _strip_geometry(strip, sizes, t):
    """Per diffusion centre x, per column gate centre x, finger width and lengths."""
    groups = devices_of(strip)
    lengths = []
    for group in groups:
        finger, length = sizes[(strip.kind, group["gate"], frozenset(group["nets"]))]
        lengths.extend([length] * len(group["columns"]))
    centres = [strip.x + t.contact_column]
    for length in lengths:
        centres.append(round(centres[-1] + _finger_pitch(t, length), 3))
    gates = [round((centres[i] + centres[i + 1]) / 2, 3) for i in range(len(lengths))]
    return groups, finger, lengths, centres, gates


def draw_strip(canvas, strip, sizes, buses):
    t = canvas.tpl
    groups, finger, lengths, centres, gates = _strip_geometry(strip, sizes, t)
    bottom, top, side = t.band(strip.band, finger)

    # Activ, and so every gate, keeps clear of the sides, for a fill cell's GatPoly dummy next door
    width = canvas.tpl.width(canvas.sites)
    left, right = strip.x, round(centres[-1] + t.contact_column, 3)
    if left < t.gate_keepout - 1e-6 or right > width - t.gate_keepout + 1e-6:
        raise DrawError(f"strip {strip.name}: its Activ spans x = {left} to {right} um, within "
                        f"{t.gate_keepout} um of the cell's side")

    # devices, one PCell per column group
    for group in groups:
        first = group["columns"][0]
        count = len(group["columns"])
        canvas.pcell(strip.kind, finger * count, lengths[first], count,
                     centres[first] - t.contact_column, bottom)

    # straps from each diffusion towards its bus or rail
    direction = []
    for net, x in zip(strip.diffusions, centres):
        if net in SUPPLIES:
            target = t.rail_y[net]
            direction.append("up" if target > top else "down")
            low, high = (top, target) if target > top else (target, bottom)
            canvas.box("Metal1", x - t.strap / 2, low, x + t.strap / 2, high)
            continue
        target = buses.track(net)
        if target > top - t.pad[1] / 2:
            direction.append("up")
            canvas.box("Metal1", x - t.strap / 2, top - 0.01, x + t.strap / 2, target)
        elif target < bottom + t.pad[1] / 2:
            direction.append("down")
            canvas.box("Metal1", x - t.strap / 2, target, x + t.strap / 2, bottom + 0.01)
        else:
            direction.append("none")
        buses.via1(net, x, target)

    # gate bars and their contacts
    if side == "above":
        bar_low, bar_high = top + t.endcap, top + t.endcap + t.bar
        blocked = "up"
    else:
        bar_low, bar_high = bottom - t.endcap - t.bar, bottom - t.endcap
        blocked = "down"
    bar_y = (bar_low + bar_high) / 2
    taken = []
    # a long gate leaves room for its contact pad between the straps on either side
    clear = t.gate_pad / 2 + t.strap / 2 + t.metal1_space
    for gate in dict.fromkeys(strip.gates):
        columns = [i for i, name in enumerate(strip.gates) if name == gate]
        first, last = columns[0], columns[-1]
        candidates = [centres[d] for d in sorted(
            (d for d in range(first, last + 2) if direction[d] != blocked),
            key=lambda d: (not first < d <= last, d))]
        candidates += [gates[i] for i in columns if _finger_pitch(t, lengths[i]) / 2 >= clear]
        x = None
        for place in candidates:
            span = (min(gates[first], place) - t.bar / 2, max(gates[last], place) + t.bar / 2)
            if all(span[1] + t.endcap <= low or span[0] >= high + t.endcap for low, high in taken):
                x = place
                break
        if x is None:
            raise DrawError(f"strip {strip.name}: no free diffusion to contact gate {gate} "
                            f"{side} the strip")
        taken.append(span)
        canvas.box("GatPoly", span[0], bar_low, span[1], bar_high)
        canvas.centred("Cont", x, bar_y, t.contact, t.contact)
        canvas.centred("Metal1", x, bar_y, t.gate_pad, t.pad[1])
        if gate in SUPPLIES:
            # a gate held on, strapped straight to its rail
            rail = t.rail_y[gate]
            canvas.box("Metal1", x - t.pad[0] / 2, min(rail, bar_y), x + t.pad[0] / 2, max(rail, bar_y))
            continue
        target = buses.track(gate)
        if abs(target - bar_y) > 1e-6:
            canvas.box("Metal1", x - t.pad[0] / 2, min(target, bar_y), x + t.pad[0] / 2, max(target, bar_y))
        buses.via1(gate, x, target)
    return left, right


class Buses:
    """Metal2 buses of a cell: one horizontal bus a net, joined to terminals by Via1."""

    def __init__(self, canvas, sticks):
        self.canvas = canvas
        self.sticks = sticks
        self.points = {}

    def track(self, net):
        if net not in self.sticks.buses:
            raise StickError(f"{self.sticks.cell}: net {net} has no bus")
        return self.canvas.tpl.track_y(self.sticks.buses[net])

    def via1(self, net, x, y):
        t = self.canvas.tpl
        self.canvas.centred("Metal1", x, y, *t.pad)
        for other in self.points.get(net, []):
            if abs(other - x) < t.via + t.via_space:
                # a via this close would merge with its neighbour; bridge on Metal1 instead
                self.canvas.box("Metal1", min(x, other) - t.pad[0] / 2, y - t.pad[1] / 2,
                                max(x, other) + t.pad[0] / 2, y + t.pad[1] / 2)
                return
        self.canvas.centred("Via1", x, y, t.via, t.via)
        self.points.setdefault(net, []).append(x)

    def draw(self):
        t = self.canvas.tpl
        end = t.via / 2 + 0.05
        spans = []
        for net, xs in self.points.items():
            y = self.track(net)
            left, right = min(xs) - end, max(xs) + end
            if right - left < t.bus_min:
                grow = (t.bus_min - (right - left)) / 2
                left, right = left - grow, right + grow
            if net in self.sticks.pins:
                x = t.metal2_x(self.sticks.pins[net])
                left, right = min(left, x - t.metal2 / 2), max(right, x + t.metal2 / 2)
                self.canvas.label("Metal2", net, x, y)
            for other, other_y, other_left, other_right in spans:
                if abs(other_y - y) < t.metal2 + t.metal2_space and \
                        left < other_right + t.metal2_space and other_left < right + t.metal2_space:
                    raise DrawError(f"{self.sticks.cell}: buses {other} and {net} meet on Metal2 "
                                    f"near x = {max(left, other_left):.3f} um")
            spans.append((net, y, left, right))
            self.canvas.box("Metal2", left, y - t.metal2 / 2, right, y + t.metal2 / 2)
            if net in ("VBN", "VBP"):
                for x in xs:
                    self.canvas.centred("Via2", x, y, t.via, t.via)


# CELLS

def device_sizes(devices):
    sizes = {}
    for name, kind, drain, gate, source, bulk, width, length, count in devices:
        key = (kind, gate, frozenset((drain, source)))
        finger = round(width / count, 3)
        if key in sizes and sizes[key] != (finger, length):
            raise DrawError(f"devices with gate {gate} between {drain}/{source} differ in size")
        sizes[key] = (finger, length)
    return sizes


# RESISTORS

# The rppd PCell stands upright: body from y = 0 to l, heads below and above, Metal1 of each
# head centred 0.28 um beyond the body.
RPPD_HEAD = 0.28
RPPD_HEAD_SIZE = (0.46, 0.30)
RPPD_SKIPPED = {(8, 2), (63, 0)}        # the PCell's own pin shapes and labels
RPPD_EDGE = 0.155                       # half of pSD.b and EXTB.b (0.31 um)


def draw_resistor(canvas, resistor, size, buses, base):
    """One rppd with its lower head on the y = base line; returns the heads' centres."""
    t = canvas.tpl
    width, length = size
    params = {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0}
    device = canvas.layout.create_cell("rppd", "SG13_dev", params)
    if device is None:
        raise DrawError("the kit has no PCell rppd")
    # the implant and block layers keep clear of the sides like gates do, because a fill
    # cell's GatPoly dummy next door needs 1.1 um to them (GFil.d)
    left, right = resistor.x - RPPD_MARGIN, resistor.x + width + RPPD_MARGIN
    if left < t.gate_keepout - 1e-6 or right > t.width(canvas.sites) - t.gate_keepout + 1e-6:
        raise DrawError(f"{canvas.cell.name}: resistor {resistor.name} spans x = {left:.3f} to "
                        f"{right:.3f} um, within {t.gate_keepout} um of the cell's side")
    body = base + RPPD_HEAD
    dbu = canvas.layout.dbu
    move = db.Trans(round(resistor.x / dbu), round(body / dbu))
    top = None
    for index in canvas.layout.layer_indexes():
        info = canvas.layout.get_info(index)
        if (info.layer, info.datatype) in RPPD_SKIPPED:
            continue
        region = db.Region(device.begin_shapes_rec(index))
        if not region.is_empty():
            placed = region.transformed(move)
            canvas.cell.shapes(index).insert(placed)
            top = max(top, placed.bbox().top * dbu) if top is not None else placed.bbox().top * dbu
    # the implants meet their mirror image in the flipped row above, so each keeps half of
    # pSD.b and EXTB.b from the shared edge
    if top is not None and top > t.height - RPPD_EDGE + 1e-6:
        raise DrawError(f"{canvas.cell.name}: resistor {resistor.name} reaches y = {top:.3f} um, "
                        f"within {RPPD_EDGE} um of the cell's upper edge")
    x = round(resistor.x + width / 2, 3)
    heads = {"bottom": (x, round(base, 3)), "top": (x, round(body + length + RPPD_HEAD, 3))}
    half = RPPD_HEAD_SIZE[1] / 2
    for side, (net, (hx, hy)) in zip(("bottom", "top"),
                                     ((resistor.bottom, heads["bottom"]), (resistor.top, heads["top"]))):
        if net in SUPPLIES:
            target = t.rail_y[net]
        elif net in buses.sticks.buses:
            target = buses.track(net)
        else:
            continue
        if (side == "top" and target < hy - 1e-6) or (side == "bottom" and target > hy + 1e-6):
            raise DrawError(f"{buses.sticks.cell}: resistor {resistor.name} would run {net} "
                            f"across its own body")
        reach = t.pad[0] / 2
        if net in SUPPLIES and abs(target - hy) - half - t.rail_half < t.metal1_space:
            # a head this near its rail joins it at full width, since a narrow strap would leave
            # a notch under M1.b on either side
            reach = RPPD_HEAD_SIZE[0] / 2
        if abs(target - hy) > 1e-6:
            canvas.box("Metal1", hx - reach, min(target, hy - half),
                       hx + reach, max(target, hy + half))
        if net not in SUPPLIES:
            buses.via1(net, hx, target)
    return heads


def draw_jumpers(canvas, sticks, heads):
    for net, ends in sticks.jumpers().items():
        side = ends[0][0]
        places = sorted(heads[resistor.name][side] for _, resistor in ends)
        ys = {y for _, y in places}
        if len(ys) > 1:
            raise DrawError(f"{sticks.cell}: the jumper of {net} joins heads at y = "
                            f"{' and '.join(str(y) for y in sorted(ys))} um; give the resistors one length")
        joined = {resistor.name for _, resistor in ends}
        left, right, y = places[0][0], places[-1][0], places[0][1]
        for name, place in heads.items():
            if name not in joined and left < place[side][0] < right:
                raise DrawError(f"{sticks.cell}: the jumper of {net} crosses resistor {name}")
        width, height = RPPD_HEAD_SIZE
        canvas.box("Metal1", left - width / 2, y - height / 2, right + width / 2, y + height / 2)


def draw_logic(layout, sticks, devices, template=None, resistors=()):
    t = template or default_template
    problems = match_netlist(sticks, devices) + match_resistors(sticks, resistors)
    if problems:
        raise DrawError(f"{sticks.cell}: sticks and netlist differ: " + "; ".join(problems))
    canvas = Canvas(layout, sticks.cell, t)
    draw_frame(canvas, sticks.sites)
    sizes = device_sizes(devices)
    buses = Buses(canvas, sticks)
    spans = []
    for strip in sticks.strips:
        left, right = draw_strip(canvas, strip, sizes, buses)
        for other, other_left, other_right in spans:
            if other.band == strip.band and left <= other_right + 1e-6 and other_left <= right + 1e-6:
                raise DrawError(f"{sticks.cell}: strips {other.name} and {strip.name} overlap in the "
                                f"{strip.band} band, at x = {other_left} to {other_right} and {left} to {right} um")
        spans.append((strip, left, right))
    listed = {resistor.name: (resistor.w_um, resistor.l_um) for resistor in resistors}
    heads = {resistor.name: draw_resistor(canvas, resistor, listed[resistor.name], buses,
                                          t.track_y(resistor.base) + resistor.lift)
             for resistor in sticks.resistors}
    draw_jumpers(canvas, sticks, heads)
    buses.draw()
    return canvas.cell


def shape_digest(layout, cell):
    """SHA-256 over every drawn shape of the flattened cell, in a fixed order."""
    lines = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        boxes = sorted(str(polygon) for polygon in region.each())
        texts = []
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                texts.append(f"{shape.text.string}@{shape.text.transformed(iterator.trans()).trans.disp}")
            iterator.next()
        if boxes or texts:
            lines.append(f"{info.layer}/{info.datatype} " + " ".join(boxes + sorted(texts)))
    lines.sort()
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()
