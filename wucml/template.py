from dataclasses import dataclass, field

from .bias import MOST_CELLS

# LAYERS (IHP SG13G2 GDS numbers)
LAYERS = {
    "Activ": (1, 0),
    "Activ.filler": (1, 22),
    "GatPoly": (5, 0),
    "GatPoly.filler": (5, 22),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "prBoundary": (189, 4),
}


@dataclass(frozen=True)
class Template:
    site: str = "wucml_site"
    site_width: float = 0.48          # Metal2 and Metal4 pitch
    row_pitch: float = 0.42           # Metal1, Metal3 and Metal5 pitch
    tracks: int = 28                  # cell height in Metal1 tracks
    rail_half: float = 0.30           # rail width inside the cell
    metal2_offset: float = 0.24       # first Metal2 track from the cell's left edge
    vbn_track: int = 2                # Metal3 track of VBN, also the tail gate bar
    vbp_track: int = 26               # Metal3 track of VBP, also the load gate bar
    channel1: tuple = (3.78, 4.20, 4.62)     # Metal2 buses between tail and pair bands
    channel2: tuple = (7.70, 8.12)           # Metal2 buses between pair and load bands
    pair_top: float = 6.95            # pair band active top (gates above)
    finger_max: float = 2.0           # widest finger in any band
    nwell_bottom: float = 7.56
    nwell_over: float = 0.63          # NWell beyond the VDD edge, shared by flipped rows
    psd_band: tuple = (8.14, 11.10)
    swing: float = 0.30               # nominal single-ended swing, V

    # BLOCKS
    latchup: float = 20.0             # LU.a, any P+ Activ in NWell to an NWell tie
    strap_pitch: float = 23.04        # Metal4 strap groups, 48 sites apart
    strap_width: float = 0.44         # Metal4 straps of VSS, VDD, VBN and VBP, two pitches apart

    # DRAWING RULES (the kit's minimum values, um)
    endcap: float = 0.18              # Gat.c
    bar: float = 0.30                 # gate bar height, poly around a 0.16 contact
    contact: float = 0.16             # Cnt.a
    via: float = 0.19                 # V1.a, V2.a
    via_space: float = 0.22           # V1.b
    strap: float = 0.16               # Metal1 over a diffusion contact column
    pad: tuple = (0.21, 0.29)         # Metal1 or Metal2 around a via, x by y
    metal2: float = 0.20
    metal2_space: float = 0.21        # M2.b
    metal1_space: float = 0.18        # M1.b
    gate_pad: float = 0.32            # Metal1 over a gate contact, wide enough for M1.d alone
    bus_min: float = 0.75             # shortest Metal2 bus, for M2.d
    gate_keepout: float = 0.50        # Activ, and so gates, from the cell's sides
    diffusion_extra: float = 0.38     # PCell finger pitch less the gate length
    gate_length: float = 0.13         # shortest LV gate
    contact_column: float = 0.15      # PCell contact column centre from the Activ's end
    layers: dict = field(default_factory=lambda: dict(LAYERS))

    @property
    def height(self):
        return round(self.tracks * self.row_pitch, 3)

    def width(self, sites):
        return round(sites * self.site_width, 3)

    def metal2_x(self, index):
        return round(self.metal2_offset + index * self.site_width, 3)

    def metal3_y(self, index):
        return round(index * self.row_pitch, 3)

    @property
    def tail_bottom(self):
        return round(self.vbn_y + self.bar / 2 + self.endcap, 3)

    @property
    def gate_y(self):
        return round(self.pair_top + self.endcap + self.bar / 2, 3)

    @property
    def load_top(self):
        return round(self.vbp_y - self.bar / 2 - self.endcap, 3)

    @property
    def rail_y(self):
        return {"VSS": 0.0, "VDD": self.height}

    @property
    def gate_tracks(self):
        """The track on each band's gate bar, where that band's gates are contacted."""
        return {"tail": "vbn", "pair": "gate", "load": "vbp"}

    @property
    def bias_tracks(self):
        return {"VBN": "vbn", "VBP": "vbp"}

    @property
    def channel_tracks(self):
        return [f"c1{'abc'[index]}" for index in range(len(self.channel1))] + \
            [f"c2{'abc'[index]}" for index in range(len(self.channel2))]

    def track_y(self, name):
        named = {"vbn": self.vbn_y, "vbp": self.vbp_y, "gate": self.gate_y}
        named.update(zip(self.channel_tracks, self.channel1 + self.channel2))
        if name not in named:
            raise ValueError(f"unknown track {name!r}; the template has {', '.join(named)}")
        return named[name]

    def band(self, name, finger):
        """Active bottom, top and gate side of a finger of this width in a band."""
        if not 0 < finger <= self.finger_max:
            raise ValueError(f"finger width {finger} um outside (0, {self.finger_max}]")
        if name == "tail":
            return self.tail_bottom, round(self.tail_bottom + finger, 3), "below"
        if name == "pair":
            return round(self.pair_top - finger, 3), self.pair_top, "above"
        if name == "load":
            return round(self.load_top - finger, 3), self.load_top, "above"
        raise ValueError(f"unknown band {name!r}; the template has tail, pair, load")

    @property
    def vbn_y(self):
        return self.metal3_y(self.vbn_track)

    @property
    def vbp_y(self):
        return self.metal3_y(self.vbp_track)


tpl = Template()


# TEMPLATE NOTE

def markdown(t=tpl):
    """doc/template.md, written from the numbers above."""
    rows = [
        ("VSS rail, Metal1", -t.rail_half, t.rail_half),
        ("VBN track, Metal3, and the tail gate bar", t.vbn_y - t.metal2 / 2, t.vbn_y + t.metal2 / 2),
        ("tail band, NMOS Activ (gates below)", t.tail_bottom, t.tail_bottom + t.finger_max),
        ("channel 1, Metal2 buses", t.channel1[0] - t.metal2 / 2, t.channel1[-1] + t.metal2 / 2),
        ("pair band, NMOS Activ (gates above)", t.pair_top - t.finger_max, t.pair_top),
        ("pair gate track, Metal2", t.gate_y - t.metal2 / 2, t.gate_y + t.metal2 / 2),
        ("channel 2, Metal2 buses", t.channel2[0] - t.metal2 / 2, t.channel2[-1] + t.metal2 / 2),
        ("NWell band", t.nwell_bottom, t.height + t.nwell_over),
        ("pSD band", t.psd_band[0], t.psd_band[1]),
        ("load band, PMOS Activ (gates above)", t.load_top - t.finger_max, t.load_top),
        ("VBP track, Metal3, and the load gate bar", t.vbp_y - t.metal2 / 2, t.vbp_y + t.metal2 / 2),
        ("VDD rail, Metal1", t.height - t.rail_half, t.height + t.rail_half),
    ]
    lines = [
        "<!-- Generated by wucml.template.markdown from wucml/template.py; edit that file, then run make views. -->",
        "# Cell template",
        "",
        f"Every wucml row cell sits on the site `{t.site}`, {t.site_width} um wide (the Metal2 and Metal4 "
        f"pitch) and {t.height} um high ({t.tracks} tracks of {t.row_pitch} um, the Metal1, Metal3 and "
        "Metal5 pitch). Cells are a whole number of sites wide. The LEF macros are CLASS CORE, the tap "
        "is CORE WELLTAP and the fills are CORE SPACER.",
        "",
        "## Levels",
        "",
        f"Every logic pin of every cell uses one CML level: high is VDD and low is VDD minus the swing "
        f"({t.swing} V at the nominal operating point). Every signal is a pair (`A`/`A_N`, `Y`/`Y_N`). "
        "A cell whose input drives a lower pair shifts that input inside the cell, ahead of the pair, "
        "so any output can drive any input.",
        "",
        "## Bias",
        "",
        f"VBN and VBP come from one `cml_bias` in the row or block. One `cml_bias` feeds at most {MOST_CELLS} "
        "unit cells, a unit being two PMOS loads on VBP and one tail on VBN, as in `cml_buf`. A cell with "
        "more loads or tails counts as that many units. The limit and its reasons are in `doc/bias.md`.",
        "",
        "## Bands and tracks",
        "",
        "Heights are from the cell's bottom edge, in um. Fingers narrower than the band are drawn "
        "against its gate side.",
        "",
        "| band or track | from | to |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {low:.3f} | {high:.3f} |" for name, low, high in rows]
    lines += [
        "",
        "- VDD and VSS run on Metal1 along the top and bottom edges and are shared by flipped rows.",
        "- VBN and VBP each run on a Metal3 track over the full width and join along a row by "
        "abutment. They never lie on a shared edge.",
        "- Inside a cell, straps on the diffusions are vertical Metal1 and the nets are joined by "
        "horizontal Metal2 buses. A pin is the Metal2 bus of its net, labelled on a Metal2 track "
        f"(the first at {t.metal2_offset} um, then every {t.site_width} um). The two pins of a pair are "
        "labelled on adjacent tracks.",
        f"- Gates of the kit's `nmos` and `pmos` PCells are joined by a GatPoly bar {t.bar} um high, "
        f"{t.endcap} um beyond the Activ, contacted over a diffusion whose strap leaves on the other side.",
        f"- Every gate and every Activ stays {t.gate_keepout} um from the cell's sides, so that a fill cell's "
        "GatPoly dummy meets GFil.d and GFil.f against any neighbour.",
        "- The strips of one band lie side by side. Two strips whose Activ would touch or overlap are "
        "refused, since their end diffusions would merge.",
        "",
        "## Which track a net may use",
        "",
        "Each Metal2 bus runs on one named track. Three tracks lie on a gate bar row, where the gates of "
        "one band are contacted, and the channels between the bands carry the nets of the diffusions.",
        "",
        "| track | height | nets it may carry |",
        "|---|---|---|",
    ]
    bars = {track: band for band, track in t.gate_tracks.items()}
    bias = {track: net for net, track in t.bias_tracks.items()}
    for track in sorted(["vbn", "gate", "vbp"] + t.channel_tracks, key=t.track_y):
        if track in bars:
            gates = f"nets that gate the {bars[track]} band"
            nets = f"{bias[track]}, and {gates}" if track in bias else gates.capitalize()
        else:
            nets = "Nets with a diffusion"
        lines.append(f"| {track} | {t.track_y(track):.2f} | {nets} |")
    lines += [
        "",
        "- VBN runs on vbn and VBP on vbp in every cell.",
        "- A net that is a gate and no strip's diffusion (a pin such as `A`, or `IREF` of `cml_bias`, which "
        "also joins resistor heads) must gate strips of one band only, and runs on that band's gate track.",
        "- A net with a diffusion runs on a channel track, or on the gate track of a band that it gates "
        "(`BS` of `cml_and2`, a shift stage's drain in the tail band and a gate of the pair band).",
        "- Two nets may share a track where their buses stay the Metal2 space apart. The drawing checks "
        "the spans.",
        "- A strap that crosses another band must pass where that band has no strip. When the sticks "
        "match the netlist, each diffusion's contact column, strap and via pad are placed with the "
        "netlist's gate lengths, and Metal1 of two nets that would touch is refused, because DRC sees "
        "one shape there and only LVS would find the short. Straps closer than the Metal1 space are "
        "left to sign-off's DRC, and gate contacts are not placed by the sticks.",
        "",
        "## Wells, implants and taps",
        "",
        "- The PMOS loads sit in one NWell band along the VDD edge, under a pSD band. NMOS Activ has no "
        "implant layer drawn, as in the kit's own standard cells, whose NMOS carry no nSD.",
        "- Row cells have no ties. `cml_tap` carries a substrate tie under VSS and an NWell tie under "
        "VDD, drawn on the kit's layers, each kept inside the cell so that offset rows never overlap "
        "their contacts. Place taps at the row ends and closer than the latch-up spacing of the kit "
        f"(LU.a, {t.latchup:g} um from any P+ Activ in NWell to an NWell tie).",

        "- `cml_fill_1` is too narrow for any dummy (AFil.a1 asks 1 um of Activ and GFil.b 0.7 um of "
        "GatPoly). `cml_fill_4` carries a GatPoly dummy. `cml_fill_8` carries a GatPoly dummy and an "
        "Activ dummy, which AFil.c keeps 1.1 um from any neighbour's Cont or GatPoly.",
        "",
        "## Blocks",
        "",
        "- Rows alternate between N and FS, so that flipped rows share their rails. A row starts and ends "
        "with `cml_tap`, and no stretch of other cells between two taps is so long that a point of it "
        f"lies more than {t.latchup:g} um from a tie. Fills close the gaps.",
        f"- Groups of four vertical Metal4 straps ({t.strap_width} um wide, VSS, VDD, VBN and VBP, "
        f"{2 * t.site_width} um apart) repeat every {t.strap_pitch} um. A VSS or VDD strap meets its rails "
        "through a stack of Via1, Via2 and Via3, and a VBN or VBP strap meets its Metal3 track through Via3.",
        "- Signal nets are routed on Metal2 to Metal4. Metal3 over a cell is free but for the VBN and "
        "VBP tracks, and Metal4 but for the straps.",
        "",
        "## Layers",
        "",
        "| name | GDS layer/datatype |",
        "|---|---|",
    ]
    lines += [f"| {name} | {number}/{datatype} |" for name, (number, datatype) in t.layers.items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(markdown(), end="")
