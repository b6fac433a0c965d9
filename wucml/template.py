"""Physical template of every wucml cell: site, rails, tracks, wells and layers."""

from dataclasses import dataclass, field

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

    # DRAWING RULES (the kit's minimum values, um)
    endcap: float = 0.18              # Gat.c
    bar: float = 0.30                 # gate bar height, poly around a 0.16 contact
    contact: float = 0.16             # Cnt.a
    via: float = 0.19                 # V1.a, V2.a
    via_space: float = 0.22           # V1.b
    strap: float = 0.16               # Metal1 over a diffusion contact column
    pad: tuple = (0.21, 0.29)         # Metal1 or Metal2 around a via, x by y
    metal2: float = 0.20
    gate_pad: float = 0.32            # Metal1 over a gate contact, wide enough for M1.d alone
    bus_min: float = 0.75             # shortest Metal2 bus, for M2.d
    diffusion_extra: float = 0.38     # PCell finger pitch less the gate length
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

    def track_y(self, name):
        named = {"vbn": self.vbn_y, "vbp": self.vbp_y, "gate": self.gate_y}
        for index, y in enumerate(self.channel1):
            named[f"c1{'abc'[index]}"] = y
        for index, y in enumerate(self.channel2):
            named[f"c2{'abc'[index]}"] = y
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
