import hdl21 as h

from .. import bias, sizing
from ..draw import draw_logic
from ..netlist import devices, resistors, rppd
from ..stick import parse
from .buf import LOAD_RESISTOR, SIZES as UNIT
from .spec import CellSpec, nmos, pmos

STICKS = """
cell cml_bias
sites 70
strip rtail nmos band=tail x=0.50
  VSS VBN RTT VBN VSS VBN RTT VBN VSS VBN RTT VBN VSS VBN RTT VBN VSS
strip otail nmos band=tail x=8.30
  VSS VBN S
strip ref nmos band=tail x=23.20
  VSS IREF X IREF VSS
strip replica nmos band=pair x=0.59
  RT VDD R VDD RT VDD R VDD RT VDD RTT VDD RT
strip input nmos band=pair x=4.30
  S R D1 R S TGT D2 TGT S
strip sink nmos band=pair x=10.14
  N N VSS N VBP N VSS N N
strip rload pmos band=load x=2.10
  R VBP VDD
resistor replica_rload x=0.70 base=c2a lift=0.08 bottom=R top=VDD
strip source pmos band=load x=3.90
  VBP D1 VDD D1 D1 D1 VDD D1 VBP
strip mirror pmos band=load x=8.30
  N D2 VDD D2 D2 D2 VDD D2 N
strip decap pmos band=load x=13.12
  VDD VBP VDD VBP VDD VBP VDD VBP VDD VBP VDD VBP VDD VBP VDD VBP VDD
resistor filter_b x=15.70 bottom=VBN top=F1
resistor filter_a x=17.14 bottom=IREF top=F1
resistor drop_a x=18.58 bottom=IREF top=C1
resistor drop_b x=20.02 bottom=C2 top=C1
resistor drop_c x=21.46 bottom=C2 top=X
resistor lower_c x=26.30 bottom=VSS top=B2
resistor lower_b x=27.74 bottom=B1 top=B2
resistor lower_a x=29.18 bottom=B1 top=TGT
resistor upper_b x=30.62 bottom=A1 top=TGT
resistor upper_a x=32.06 bottom=A1 top=VDD
bus VBN vbn
bus IREF vbn
bus VBP vbp
bus RTT c1a
bus X c1a
bus S c1b
bus RT c1c
bus R c2a
bus D1 c2a
bus N c2a
bus D2 c2b
bus TGT gate
pin IREF 36
"""

PORTS = [("IREF", "input"), ("VBN", "output"), ("VBP", "output"), ("VDD", "inout"), ("VSS", "inout")]

# The replica is the on half of cml_buf: its load (the PMOS and the rppd beside it), pair device,
# series device and tail.
# The resistors are rppd 0.5 um wide. The divider sets the swing target as a ratio of VDD, and the
# drop resistors hold the reference drain near the three-device tail node, so the 4:1 mirror is
# exact there at both corners. The upper segments are 2.55 um, not 2.4 um, since the rppd loads
# lowered the swing at ss and the AND2 kept only 3 mV of it (doc/edges.md).
SIZES = {
    "reference": sizing.Transistor(4.0, 0.5, 2),
    "amp_tail": sizing.Transistor(2.0, 0.5, 1),
    "amp_input": sizing.Transistor(4.0, 0.5, 2),
    "amp_load": sizing.Transistor(4.0, 0.3, 2),
    "amp_sink": sizing.Transistor(4.0, 0.5, 2),
    "decap": sizing.Transistor(16.0, 2.0, 8),
}
RESISTOR_WIDTH = 0.5
RESISTOR_LENGTHS = {"filter": 2.0, "drop": 2.38, "upper": 2.55, "lower": 4.8}
RESISTORS = [
    ("filter_a", "IREF", "F1"), ("filter_b", "F1", "VBN"),
    ("drop_a", "IREF", "C1"), ("drop_b", "C1", "C2"), ("drop_c", "C2", "X"),
    ("upper_a", "VDD", "A1"), ("upper_b", "A1", "TGT"),
    ("lower_a", "TGT", "B1"), ("lower_b", "B1", "B2"), ("lower_c", "B2", "VSS"),
]


def cml_bias(tail=bias.nominal):
    if tail != bias.nominal:
        raise ValueError(f"cml_bias is drawn for bias.nominal only, not {tail}")
    load, pair, series, unit = UNIT["load"], UNIT["pair"], UNIT["series"], UNIT["tail"]
    ref, amp_tail, amp_input = SIZES["reference"], SIZES["amp_tail"], SIZES["amp_input"]
    amp_load, amp_sink, decap = SIZES["amp_load"], SIZES["amp_sink"], SIZES["decap"]

    module = h.Module(name="cml_bias")
    for name, direction in PORTS:
        kind = {"input": h.Input, "output": h.Output, "inout": h.Inout}[direction]
        module.add(kind(name=name))
    for name in ("X", "F1", "C1", "C2", "R", "RT", "RTT", "TGT", "A1", "B1", "B2", "S", "D1", "D2", "N"):
        module.add(h.Signal(name=name))
    net = {name: getattr(module, name) for name in module.signals} | \
        {name: getattr(module, name) for name in module.ports}

    def add(name, device, **pins):
        module.add(device(**{pin: net[value] for pin, value in pins.items()}), name=name)

    # REFERENCE
    add("reference", nmos(ref), d="X", g="IREF", s="VSS", b="VSS")
    for name, one, other in RESISTORS:
        length = RESISTOR_LENGTHS[name.split("_")[0]]
        add(name, rppd(RESISTOR_WIDTH, length), p=one, n=other, b="VSS")

    # REPLICA
    add("replica_load", pmos(load), d="R", g="VBP", s="VDD", b="VDD")
    add("replica_rload", rppd(*LOAD_RESISTOR), p="VDD", n="R", b="VDD")
    add("replica_pair", nmos(pair), d="R", g="VDD", s="RT", b="VSS")
    add("replica_series", nmos(series), d="RT", g="VDD", s="RTT", b="VSS")
    add("replica_tail", nmos(unit), d="RTT", g="VBN", s="VSS", b="VSS")

    # AMPLIFIER
    add("amp_tail", nmos(amp_tail), d="S", g="VBN", s="VSS", b="VSS")
    add("amp_replica", nmos(amp_input), d="D1", g="R", s="S", b="VSS")
    add("amp_target", nmos(amp_input), d="D2", g="TGT", s="S", b="VSS")
    add("amp_load_replica", pmos(amp_load), d="D1", g="D1", s="VDD", b="VDD")
    add("amp_load_target", pmos(amp_load), d="D2", g="D2", s="VDD", b="VDD")
    add("amp_source", pmos(amp_load), d="VBP", g="D1", s="VDD", b="VDD")
    add("amp_mirror", pmos(amp_load), d="N", g="D2", s="VDD", b="VDD")
    add("amp_diode", nmos(amp_sink), d="N", g="N", s="VSS", b="VSS")
    add("amp_sink", nmos(amp_sink), d="VBP", g="N", s="VSS", b="VSS")
    add("decap", pmos(decap), d="VDD", g="VBP", s="VDD", b="VDD")
    return module


def _draw(layout, template):
    module = cml_bias()
    return draw_logic(layout, SPEC.sticks, devices(module), template, resistors(module))


SPEC = CellSpec(
    name="cml_bias",
    kind="bias",
    ports=PORTS,
    module=cml_bias,
    draw=_draw,
    sites=70,
    function={"VBN": None, "VBP": None},
    sticks=parse(STICKS, "cml_bias sticks"),
)
