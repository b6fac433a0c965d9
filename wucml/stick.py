import math
from dataclasses import dataclass, field

from .kit import new_layout
from .template import tpl

SUPPLIES = ("VDD", "VSS")
KINDS = ("nmos", "pmos")
BANDS = {"tail": "nmos", "pair": "nmos", "load": "pmos"}
BULK = {"nmos": "VSS", "pmos": "VDD"}
RPPD_MARGIN = 0.2           # um, the rppd PCell's implant and block layers beyond its body
RPPD_MIN_WIDTH = 0.5


class StickError(ValueError):
    pass


@dataclass
class Strip:
    name: str
    kind: str
    band: str
    x: float                        # left edge of the first diffusion, um
    order: list                     # diffusion, gate, diffusion, gate, ..., diffusion
    line: int = 0

    @property
    def diffusions(self):
        return self.order[0::2]

    @property
    def gates(self):
        return self.order[1::2]

    @property
    def columns(self):
        return [(self.order[i], self.order[i + 1], self.order[i + 2])
                for i in range(0, len(self.order) - 2, 2)]


@dataclass
class Resistor:
    name: str                       # the netlist instance it draws
    x: float                        # left edge of the body, um
    top: str                        # net at the upper head
    bottom: str                     # net at the lower head
    line: int = 0
    base: str = "vbn"               # track of the lower head
    lift: float = 0.0               # the lower head above its track, um, strapped down to it

    @property
    def body(self):
        """The net under the body: NWell (VDD) when the lower head lies in the NWell band."""
        return "VDD" if tpl.track_y(self.base) >= tpl.nwell_bottom else "VSS"


@dataclass
class Sticks:
    cell: str
    sites: int
    strips: list = field(default_factory=list)
    buses: dict = field(default_factory=dict)      # net -> track name
    pins: dict = field(default_factory=dict)       # net -> Metal2 track index of its label
    resistors: list = field(default_factory=list)

    def strip(self, name):
        for strip in self.strips:
            if strip.name == name:
                return strip
        raise StickError(f"{self.cell}: no strip named {name}")

    def nets(self):
        found = []
        for strip in self.strips:
            for net in strip.order:
                if net not in found:
                    found.append(net)
        for resistor in self.resistors:
            for net in (resistor.bottom, resistor.top):
                if net not in found:
                    found.append(net)
        return found

    def jumpers(self):
        """Nets that only join resistor heads on the same side, with no bus."""
        heads = {}
        for resistor in self.resistors:
            heads.setdefault(resistor.top, []).append(("top", resistor))
            heads.setdefault(resistor.bottom, []).append(("bottom", resistor))
        on_strips = {net for strip in self.strips for net in strip.order}
        return {net: ends for net, ends in heads.items()
                if net not in SUPPLIES and net not in self.buses and net not in on_strips}


# PARSER

def parse(text, source="<sticks>"):
    if text is None or not any(line.split("#", 1)[0].strip() for line in text.splitlines()):
        raise StickError(f"{source}: empty stick diagram")
    cell = None
    sites = None
    strips, buses, pins, resistors = [], {}, {}, []
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].rstrip()
        if not line.strip():
            continue
        where = f"{source}:{number}"
        words = line.split()
        indented = line[0] in " \t"
        if indented:
            if current is None:
                raise StickError(f"{where}: net order outside a strip")
            current.order.extend(words)
            continue
        current = None
        keyword, args = words[0], words[1:]
        if keyword == "cell":
            _count(where, keyword, args, 1)
            if cell is not None:
                raise StickError(f"{where}: second cell line")
            cell = args[0]
        elif keyword == "sites":
            _count(where, keyword, args, 1)
            if sites is not None:
                raise StickError(f"{where}: second sites line")
            sites = _number(where, args[0], int)
            if sites < 1:
                raise StickError(f"{where}: sites must be 1 or more, got {sites}")
        elif keyword == "strip":
            if len(args) < 2:
                raise StickError(f"{where}: strip needs a name and a kind")
            name, kind, options = args[0], args[1], _options(where, args[2:])
            if kind not in KINDS:
                raise StickError(f"{where}: unknown device kind {kind!r}")
            for key in ("band", "x"):
                if key not in options:
                    raise StickError(f"{where}: strip {name} has no {key}=")
            current = Strip(name, kind, options.pop("band"), _number(where, options.pop("x"), float),
                            [], number)
            if options:
                raise StickError(f"{where}: unknown strip option {sorted(options)[0]!r}")
            strips.append(current)
        elif keyword == "resistor":
            if len(args) < 1:
                raise StickError(f"{where}: resistor needs a name")
            name, options = args[0], _options(where, args[1:])
            for key in ("x", "top", "bottom"):
                if key not in options:
                    raise StickError(f"{where}: resistor {name} has no {key}=")
            resistors.append(Resistor(name, _number(where, options.pop("x"), float),
                                      options.pop("top"), options.pop("bottom"), number,
                                      options.pop("base", "vbn"),
                                      _number(where, options.pop("lift", "0"), float)))
            if options:
                raise StickError(f"{where}: unknown resistor option {sorted(options)[0]!r}")
        elif keyword == "bus":
            _count(where, keyword, args, 2)
            if args[0] in buses:
                raise StickError(f"{where}: second bus for {args[0]}")
            buses[args[0]] = args[1]
        elif keyword == "pin":
            _count(where, keyword, args, 2)
            if args[0] in pins:
                raise StickError(f"{where}: second pin for {args[0]}")
            pins[args[0]] = _number(where, args[1], int)
        else:
            raise StickError(f"{where}: unknown keyword {keyword!r}")
    if cell is None:
        raise StickError(f"{source}: no cell line")
    if sites is None:
        raise StickError(f"{source}: no sites line")
    sticks = Sticks(cell, sites, strips, buses, pins, resistors)
    check(sticks, source)
    return sticks


def _count(where, keyword, args, count):
    if len(args) != count:
        raise StickError(f"{where}: {keyword} takes {count} value(s), got {len(args)}")


def _number(where, text, kind):
    try:
        value = kind(text)
    except ValueError:
        raise StickError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StickError(f"{where}: {text!r} is not a finite number")
    return value


def _options(where, words):
    options = {}
    for word in words:
        if "=" not in word:
            raise StickError(f"{where}: expected key=value, got {word!r}")
        key, value = word.split("=", 1)
        if key in options:
            raise StickError(f"{where}: option {key} given twice")
        options[key] = value
    return options


def check(sticks, source="<sticks>"):
    if not sticks.strips:
        raise StickError(f"{source}: no strips")
    names = [strip.name for strip in sticks.strips]
    for name in names:
        if names.count(name) > 1:
            raise StickError(f"{source}: strip {name} given twice")
    width = tpl.width(sticks.sites)
    for strip in sticks.strips:
        where = f"{source}:{strip.line}"
        if strip.band not in BANDS:
            raise StickError(f"{where}: strip {strip.name} in unknown band {strip.band!r}; "
                             f"the template has {', '.join(BANDS)}")
        if BANDS[strip.band] != strip.kind:
            raise StickError(f"{where}: strip {strip.name} puts {strip.kind} in the "
                             f"{strip.band} band, which holds {BANDS[strip.band]}")
        if len(strip.order) < 3 or len(strip.order) % 2 == 0:
            raise StickError(f"{where}: strip {strip.name} must alternate diffusion and gate, "
                             f"starting and ending on a diffusion ({len(strip.order)} nets)")
        if not 0 <= strip.x < width:
            raise StickError(f"{where}: strip {strip.name} starts at x = {strip.x} um, outside "
                             f"the {width} um cell")
        _check_keepout(strip, where, width, tpl)
        for gate in strip.gates:
            if gate in SUPPLIES and (gate, strip.kind, strip.band) != ("VDD", "nmos", "pair"):
                raise StickError(f"{where}: strip {strip.name} has a gate on {gate}")
        runs = [gate for index, gate in enumerate(strip.gates)
                if index == 0 or strip.gates[index - 1] != gate]
        for gate in runs:
            if runs.count(gate) > 1:
                raise StickError(f"{where}: strip {strip.name} has gate {gate} split by another "
                                 f"gate; its bar would short them")
    _check_overlaps(sticks, source, tpl)
    _check_resistors(sticks, source, width)
    nets = sticks.nets()
    jumpers = sticks.jumpers()
    for net in nets:
        if net not in SUPPLIES and net not in sticks.buses and net not in jumpers:
            raise StickError(f"{source}: net {net} has no bus")
    for net in list(sticks.buses) + list(sticks.pins):
        if net not in nets:
            raise StickError(f"{source}: {net} is not on any strip")
    for net, track in sticks.buses.items():
        try:
            tpl.track_y(track)
        except ValueError as error:
            raise StickError(f"{source}: bus {net}: {error}") from None
    _check_tracks(sticks, source, tpl)
    for net in sticks.pins:
        if net in SUPPLIES:
            raise StickError(f"{source}: {net} is a rail, not a pin on a Metal2 track")
        if net not in sticks.buses:
            raise StickError(f"{source}: pin {net} has no bus to carry its label")
    for net, index in sticks.pins.items():
        if not 0 <= index < sticks.sites:
            raise StickError(f"{source}: pin {net} on track {index}, outside {sticks.sites} sites")
        partner = sticks.pins.get(f"{net}_N")
        if partner is not None and abs(partner - index) != 1:
            raise StickError(f"{source}: pins {net} and {net}_N must sit on adjacent tracks, "
                             f"not {index} and {partner}")


def shortest_end(strip, tpl):
    """Right end of the strip's Activ if every gate were the shortest; the drawn end is no less."""
    pitch = tpl.gate_length + tpl.diffusion_extra
    return round(strip.x + 2 * tpl.contact_column + len(strip.gates) * pitch, 3)


def _check_overlaps(sticks, source, tpl):
    """Strips of one band lie side by side; touching Activ would merge their end diffusions."""
    for band in BANDS:
        placed = sorted((strip for strip in sticks.strips if strip.band == band), key=lambda strip: strip.x)
        for left, right in zip(placed, placed[1:]):
            end = shortest_end(left, tpl)
            if right.x < end + 1e-6:
                raise StickError(f"{source}:{right.line}: strip {right.name} starts at x = {right.x} um, "
                                 f"on strip {left.name}, which reaches x = {end} um even with the "
                                 f"shortest gates")


def _check_keepout(strip, where, width, tpl):
    """The strip's Activ inside the side keep-outs; its right end is taken with the shortest gates."""
    keepout = tpl.gate_keepout
    if strip.x < keepout - 1e-6:
        raise StickError(f"{where}: strip {strip.name} starts at x = {strip.x} um, within {keepout} um "
                         f"of the cell's left side")
    right = shortest_end(strip, tpl)
    if right > width - keepout + 1e-6:
        raise StickError(f"{where}: strip {strip.name} reaches x = {right} um even with the shortest "
                         f"gates, within {keepout} um of the cell's right side at {width} um")


def _check_tracks(sticks, source, tpl):
    """Bias nets on their own tracks, and a gate track holding only the gates of its band."""
    gated, drained = {}, set()
    for strip in sticks.strips:
        drained.update(strip.diffusions)
        for gate in strip.gates:
            bands = gated.setdefault(gate, [])
            if strip.band not in bands:
                bands.append(strip.band)
    band_of_track = {track: band for band, track in tpl.gate_tracks.items()}
    for net, track in sticks.buses.items():
        own = tpl.bias_tracks.get(net)
        if own is not None:
            if track != own:
                raise StickError(f"{source}: bus {net} on {track}: the bias net {net} runs on its "
                                 f"own track, {own}")
            continue
        band = band_of_track.get(track)
        if band is not None and band not in gated.get(net, []):
            holder = [bias for bias, bias_track in tpl.bias_tracks.items() if bias_track == track]
            held = f"{holder[0]} and the gates" if holder else "the gates"
            raise StickError(f"{source}: bus {net} on {track}: that track holds {held} of the "
                             f"{band} band, and {net} gates no {band} strip")
        if net in gated and net not in drained:
            bands = gated[net]
            if len(bands) > 1:
                raise StickError(f"{source}: net {net} is only a gate, of strips in the "
                                 f"{' and '.join(bands)} bands; its one bus can serve one band's "
                                 f"gate track")
            wanted = tpl.gate_tracks[bands[0]]
            if track != wanted:
                raise StickError(f"{source}: bus {net} on {track}: {net} is only a gate, of the "
                                 f"{bands[0]} band, so its bus runs on that band's gate track, {wanted}")


def _check_resistors(sticks, source, width):
    names = [resistor.name for resistor in sticks.resistors]
    for resistor in sticks.resistors:
        where = f"{source}:{resistor.line}"
        if names.count(resistor.name) > 1:
            raise StickError(f"{where}: resistor {resistor.name} given twice")
        # the rppd PCell reaches RPPD_MARGIN beyond its body on both sides
        if not RPPD_MARGIN <= resistor.x <= width - RPPD_MARGIN - RPPD_MIN_WIDTH:
            raise StickError(f"{where}: resistor {resistor.name} starts at x = {resistor.x} um, "
                             f"outside the {width} um cell")
        if resistor.top == resistor.bottom:
            raise StickError(f"{where}: resistor {resistor.name} has {resistor.top} at both heads")
        try:
            tpl.track_y(resistor.base)
        except ValueError as error:
            raise StickError(f"{where}: resistor {resistor.name}: base: {error}") from None
        if not 0 <= resistor.lift < tpl.row_pitch:
            raise StickError(f"{where}: resistor {resistor.name} is lifted by {resistor.lift} um; "
                             f"a lift lies from 0 to less than a track ({tpl.row_pitch} um)")
    for net, ends in sticks.jumpers().items():
        sides = {side for side, _ in ends}
        if len(ends) < 2 or len(sides) != 1:
            raise StickError(f"{source}: net {net} has no bus, so it must join two or more "
                             f"resistor heads on one side")


# EULER ORDER

def euler_order(fingers):
    """One diffusion-sharing order for a set of fingers, or None when no single strip holds them.

    fingers: (gate, net, net) tuples, one a finger. The nets are the vertices and the fingers
    the edges of a multigraph; a strip is an Euler trail through it (Hierholzer), which exists
    when the graph is connected and has zero or two nets of odd degree.
    """
    fingers = list(fingers)
    if not fingers:
        return None
    edges = {}
    for index, (gate, one, two) in enumerate(fingers):
        edges.setdefault(one, []).append((index, two))
        edges.setdefault(two, []).append((index, one))
    odd = sorted(net for net, ends in edges.items() if len(ends) % 2)
    if len(odd) not in (0, 2):
        return None
    start = odd[0] if odd else sorted(edges)[0]
    used = [False] * len(fingers)
    for ends in edges.values():
        ends.sort(key=lambda end: (fingers[end[0]][0], end[1], end[0]))
    stack, trail = [(start, None)], []
    while stack:
        net = stack[-1][0]
        ends = edges[net]
        while ends and used[ends[0][0]]:
            ends.pop(0)
        if ends:
            index, other = ends.pop(0)
            used[index] = True
            stack.append((other, index))
        else:
            trail.append(stack.pop())
    if not all(used):
        return None
    trail.reverse()
    order = [trail[0][0]]
    for net, index in trail[1:]:
        order.extend([fingers[index][0], net])
    return order


def netlist_orders(sticks, devices):
    """For each strip, an Euler order of the netlist's fingers that the strip draws."""
    orders = {}
    for strip in sticks.strips:
        keys = {(gate, frozenset((left, right))) for left, gate, right in strip.columns}
        fingers = []
        for name, kind, drain, gate, source, bulk, width, length, count in devices:
            if kind == strip.kind and (gate, frozenset((drain, source))) in keys:
                fingers.extend([(gate, drain, source)] * count)
        orders[strip.name] = euler_order(fingers)
    return orders


def devices_of(strip):
    """Columns grouped into devices: runs of the same gate whose diffusions alternate two nets."""
    groups = []
    for index, (left, gate, right) in enumerate(strip.columns):
        previous = groups[-1] if groups else None
        if previous and previous["gate"] == gate and {left, right} == previous["nets"]:
            previous["columns"].append(index)
        else:
            groups.append({"gate": gate, "nets": {left, right}, "columns": [index]})
    return groups


def match_resistors(sticks, resistors):
    """Check the drawn resistors against the netlist's, by instance name and nets."""
    problems = []
    drawn = {resistor.name: resistor for resistor in sticks.resistors}
    listed = {resistor.name: resistor for resistor in resistors}
    for name in sorted(set(drawn) | set(listed)):
        if name not in listed:
            problems.append(f"resistor {name} is in the sticks, not in the netlist")
        elif name not in drawn:
            problems.append(f"resistor {name} is in the netlist, not in the sticks")
        else:
            one, other = drawn[name], listed[name]
            if {one.top, one.bottom} != {other.p, other.n}:
                problems.append(f"resistor {name} joins {one.bottom}/{one.top} in the sticks, "
                                f"{other.p}/{other.n} in the netlist")
            if other.b != one.body:
                problems.append(f"resistor {name} has its body on {other.b}, not {one.body}, "
                                f"the net under a resistor whose lower head is on {one.base}")
    return problems


def match_netlist(sticks, devices):
    """Check the sticks against a netlist: same devices, finger counts and nets.

    devices: (name, kind, d, g, s, b, w, l, ng) tuples. Returns a list of mismatch lines.
    """
    if devices is None:
        raise StickError(f"{sticks.cell}: no netlist to compare the sticks with")
    fingers, strips_of = {}, {}
    for strip in sticks.strips:
        for left, gate, right in strip.columns:
            key = (strip.kind, gate, frozenset((left, right)))
            fingers[key] = fingers.get(key, 0) + 1
            strips_of.setdefault(key, set()).add(strip.name)
    wanted, finger_width = {}, {}
    problems = []
    for name, kind, drain, gate, source, bulk, width, length, count in devices:
        if not isinstance(count, int) or count < 1:
            raise StickError(f"{sticks.cell}: device {name} has {count!r} fingers")
        for label, value in (("width", width), ("gate length", length)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or \
                    not math.isfinite(value) or value <= 0:
                raise StickError(f"{sticks.cell}: device {name} has {label} {value!r}")
        if bulk != BULK.get(kind):
            problems.append(f"{kind} {name} has its body on {bulk}, not {BULK.get(kind)}")
        key = (kind, gate, frozenset((drain, source)))
        wanted[key] = wanted.get(key, 0) + count
        for strip in strips_of.get(key, ()):
            finger_width.setdefault(strip, set()).add(round(width / count, 3))
    for strip, widths in sorted(finger_width.items()):
        if len(widths) > 1:
            problems.append(f"strip {strip} holds fingers of unequal width "
                            f"{', '.join(str(w) for w in sorted(widths))} um")
    for key in sorted(set(fingers) | set(wanted), key=lambda k: (k[0], k[1], sorted(k[2]))):
        drawn, netlisted = fingers.get(key, 0), wanted.get(key, 0)
        if drawn != netlisted:
            kind, gate, nets = key
            problems.append(f"{kind} gate {gate} between {'/'.join(sorted(nets))}: "
                            f"{drawn} finger(s) in the sticks, {netlisted} in the netlist")
    if not problems:
        problems = _check_straps(sticks, devices, tpl)
    return problems


# METAL1 STRAPS

@dataclass
class Strap:
    strip: str
    net: str
    x: float
    target: str                     # the bus or rail the strap runs to
    boxes: list                     # Metal1 as (left, bottom, right, top), um


def straps_of(sticks, devices, tpl):
    """Metal1 of every diffusion as draw.py lays it: the contact column, its strap and its via pad.

    Needs the netlist's gate lengths to place the columns, so it runs once the fingers match.
    """
    sizes = {}
    for name, kind, drain, gate, source, bulk, width, length, count in devices:
        key = (kind, gate, frozenset((drain, source)))
        size = (round(width / count, 3), length)
        if sizes.setdefault(key, size) != size:
            raise StickError(f"{sticks.cell}: devices with gate {gate} between {drain}/{source} differ in size")
    straps = []
    for strip in sticks.strips:
        finger, _ = sizes[(strip.kind, strip.columns[0][1], frozenset(strip.columns[0][::2]))]
        try:
            bottom, top, _ = tpl.band(strip.band, finger)
        except ValueError as error:
            raise StickError(f"{sticks.cell}: strip {strip.name}: {error}") from None
        x = round(strip.x + tpl.contact_column, 3)
        for index, net in enumerate(strip.diffusions):
            if index:
                left, gate, right = strip.columns[index - 1]
                x = round(x + sizes[(strip.kind, gate, frozenset((left, right)))][1] + tpl.diffusion_extra, 3)
            if net in SUPPLIES:
                y, target, pad = tpl.rail_y[net], f"the {net} rail", []
            else:
                y, target = tpl.track_y(sticks.buses[net]), f"bus {net} on {sticks.buses[net]}"
                pad = [(x - tpl.pad[0] / 2, y - tpl.pad[1] / 2, x + tpl.pad[0] / 2, y + tpl.pad[1] / 2)]
            column = (x - tpl.strap / 2, min(bottom, y), x + tpl.strap / 2, max(top, y))
            straps.append(Strap(strip.name, net, x, target, [column] + pad))
    return straps


def _gap(one, other):
    """Closest approach of two boxes; zero or less when they touch."""
    across = max(one[0] - other[2], other[0] - one[2])
    along = max(one[1] - other[3], other[1] - one[3])
    if across <= 0 or along <= 0:
        return max(across, along)
    return math.hypot(across, along)


def _check_straps(sticks, devices, tpl):
    """Straps of two nets must not touch, also where one crosses a channel or a band.

    Touching Metal1 is one shape to drc, so only lvs would find the short. Straps closer than
    M1.b are left to drc, because the good sticks cases allow a tail net on c1a below a pair net
    on c1b at one x, with their via pads 0.13 um apart.
    """
    straps = straps_of(sticks, devices, tpl)
    worst = None
    for index, one in enumerate(straps):
        for other in straps[index + 1:]:
            if one.net == other.net:
                continue
            gap = round(min(_gap(a, b) for a in one.boxes for b in other.boxes), 3)
            if gap <= 0:
                pair = tuple(sorted((one, other), key=lambda strap: (strap.x, strap.strip, strap.net)))
                rank = (gap, pair[0].x, pair[1].x, pair[0].strip, pair[1].strip)
                if worst is None or rank < worst[0]:
                    worst = (rank, pair)
    if worst is None:
        return []
    _, (one, other) = worst
    return [f"strip {one.strip}: {one.net} at x = {one.x} um, running to {one.target}, meets "
            f"{other.net} of strip {other.strip} at x = {other.x} um, running to {other.target}, "
            f"on Metal1"]


# SHOW

def show(sticks):
    lines = [f"cell {sticks.cell}: {sticks.sites} sites, {len(sticks.strips)} strips"]
    for strip in sticks.strips:
        lines.append("")
        lines.append(f"strip {strip.name} ({strip.kind}, band {strip.band}, x = {strip.x} um)")
        lines.append("  columns:")
        for index, (left, gate, right) in enumerate(strip.columns):
            lines.append(f"    {index:2d}  {left:>5} | {gate:^5} | {right:<5}")
        diffusions = "  ".join(f"{net}" for net in strip.diffusions)
        lines.append(f"  diffusions: {diffusions}")
        lines.append(f"  Euler order: {' - '.join(strip.order)}")
        for group in devices_of(strip):
            first, last = group["columns"][0], group["columns"][-1]
            nets = "/".join(sorted(group["nets"]))
            lines.append(f"  device: gate {group['gate']}, {nets}, columns {first}-{last}"
                         f" ({len(group['columns'])} finger{'s' if len(group['columns']) > 1 else ''})")
    for resistor in sticks.resistors:
        lines.append("")
        lines.append(f"resistor {resistor.name} (rppd, x = {resistor.x} um, lower head on "
                     f"{resistor.base}): {resistor.bottom} below, {resistor.top} above")
    lines.append("")
    lines.append("buses: " + ", ".join(f"{net} on {track}" for net, track in sticks.buses.items()))
    if sticks.pins:
        lines.append("pins:  " + ", ".join(f"{net} at Metal2 track {index}"
                                         for net, index in sticks.pins.items()))
    return "\n".join(lines)


# LAYOUT

# Cells register their drawing here when they are defined, so that neither this module nor
# draw.py has to import the cells.
_DRAWERS = {}


def register(name, drawer):
    _DRAWERS[name] = drawer


def to_layout(module, pitch=None):
    """Draw a cell module's sticks as kit PCells and wires; returns a klayout.db.Layout."""
    name = module if isinstance(module, str) else getattr(module, "name", None)
    if name not in _DRAWERS:
        raise StickError(f"no drawing is registered for {name!r}; make the module with wucml.cells")
    layout = new_layout()
    _DRAWERS[name](layout, pitch or tpl)
    return layout
