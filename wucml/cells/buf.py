import hdl21 as h

from .. import bias, sizing
from ..draw import draw_logic
from ..netlist import devices, mos, resistors, rppd
from ..stick import parse
from .spec import SUPPLY_PORTS, CellSpec

STICKS = """
cell cml_buf
sites 19
strip tail nmos band=tail x=0.50
  VSS VBN TT VBN VSS VBN TT VBN VSS VBN TT VBN VSS VBN TT VBN VSS
strip pair nmos band=pair x=1.62
  T A Y_N A T A Y_N A T A_N Y A_N T A_N Y A_N T
strip series nmos band=pair x=6.66
  TT VDD T VDD TT
strip load pmos band=load x=3.10
  Y_N VBP VDD VBP Y
resistor rload_yn x=0.70 base=c2a lift=0.08 bottom=Y_N top=VDD
resistor rload_y x=7.80 base=c2a lift=0.08 bottom=Y top=VDD
bus VBN vbn
bus VBP vbp
bus TT c1a
bus T c1c
bus A gate
bus A_N gate
bus Y c2a
bus Y_N c2a
pin A 6
pin A_N 7
pin Y_N 7
pin Y 8
"""

PORTS = [("A", "input"), ("A_N", "input"), ("Y", "output"), ("Y_N", "output"), *SUPPLY_PORTS]


# Sizes settled from size_cml's start with benches/buf_sizing.sp, on the schematic with an
# ideal mirror bias: 25.8 ps and 0.28 V of swing at tt (VBP 0.36 V), 28.5 ps and 0.29 V at ss
# (VBP 0.20 V). size_cml's square-law pair is 13.8 um; with wn set to 8u the bench gives
# 31.5 ps at tt, and with 4u only 0.24 V of swing. In benches/chain_ss.sp (eight buffers fed by
# cml_bias, schematic) a 6 um pair (commit e2c4626) let the seventh stage's swing fall to
# 0.252 V, against the 0.25 V limit. An 8 um pair holds 0.275 V there (0.307 V at tt) for
# 30.5 ps a stage (29.1 ps at tt), so the pair is 8 um.
# The series device, gate on VDD, holds the tail drain near the node of a three-device cell
# (0.250 V at ss, 0.374 V at tt in benches/chain_*.sp), because the unit tail's current moves by
# 6.5% (tt) and 7.3% (ss) between 0.25 V and 0.37 V in the bias bench.
SIZES = {
    "load": sizing.Transistor(1.0, 0.13, 1),
    "pair": sizing.Transistor(8.0, 0.13, 4),
    "series": sizing.Transistor(4.0, 0.13, 2),
    "tail": sizing.Transistor(16.0, 0.5, 8),
}
# Most of the load current runs in an rppd beside the PMOS, so that the output's two edges are
# alike (doc/edges.md). The resistor stands in the NWell band from the output's track to the VDD
# rail. Its lower head is lifted 0.08 um above the track to keep its poly 0.2 um from the pair
# band's gate bars. Its implant must then keep half of pSD.b from the cell's upper edge, which
# allows a body of 2.93 um at most, and the body is 2.9 um.
LOAD_RESISTOR = (0.5, 2.9)


def cml_buf(tail=bias.nominal):
    if tail != bias.nominal:
        raise ValueError(f"cml_buf is drawn for bias.nominal only, not {tail}")
    load, pair, series, current = SIZES["load"], SIZES["pair"], SIZES["series"], SIZES["tail"]

    @h.module
    class cml_buf:
        A, A_N, VBN, VBP = h.Inputs(4)
        Y, Y_N = h.Outputs(2)
        VDD, VSS = h.Inouts(2)
        T, TT = h.Signals(2)

        load_y = mos("pmos", load.width, load.length, load.fingers)(d=Y, g=VBP, s=VDD, b=VDD)
        load_yn = mos("pmos", load.width, load.length, load.fingers)(d=Y_N, g=VBP, s=VDD, b=VDD)
        rload_y = rppd(*LOAD_RESISTOR)(p=VDD, n=Y, b=VDD)
        rload_yn = rppd(*LOAD_RESISTOR)(p=VDD, n=Y_N, b=VDD)
        pair_a = mos("nmos", pair.width, pair.length, pair.fingers)(d=Y_N, g=A, s=T, b=VSS)
        pair_an = mos("nmos", pair.width, pair.length, pair.fingers)(d=Y, g=A_N, s=T, b=VSS)
        hold = mos("nmos", series.width, series.length, series.fingers)(d=T, g=VDD, s=TT, b=VSS)
        tail = mos("nmos", current.width, current.length, current.fingers)(d=TT, g=VBN, s=VSS, b=VSS)

    return cml_buf


def _draw(layout, template):
    module = cml_buf()
    return draw_logic(layout, SPEC.sticks, devices(module), template, resistors(module))


SPEC = CellSpec(
    name="cml_buf",
    kind="logic",
    ports=PORTS,
    module=cml_buf,
    draw=_draw,
    sites=19,
    function={"Y": "A", "Y_N": "~A"},
    sticks=parse(STICKS, "cml_buf sticks"),
)
