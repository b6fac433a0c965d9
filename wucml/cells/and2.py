import hdl21 as h

from .. import bias, sizing
from ..draw import draw_logic
from ..netlist import devices, resistors, rppd
from ..stick import parse
from .buf import LOAD_RESISTOR, SIZES as UNIT
from .spec import SUPPLY_PORTS, CellSpec, nmos, pmos

STICKS = """
cell cml_and2
sites 79
strip shift_bn nmos band=tail x=0.50
  S B_N BS B_N S B_N BS
strip shift_b nmos band=tail x=10.15
  BS_N B S B BS_N B S
strip tails nmos band=tail x=12.48
  VSS VBN T VBN VSS VBN T VBN VSS VBN T VBN VSS VBN T VBN VSS
  VBN S VBN VSS VBN S VBN VSS VBN S VBN VSS VBN S VBN VSS
  VBN S VBN VSS VBN S VBN VSS VBN S VBN VSS VBN S VBN VSS
  VBN S VBN VSS VBN S VBN VSS
strip lower_bn nmos band=pair x=12.50
  Y BS_N T BS_N Y
strip lower_b nmos band=pair x=14.34
  T BS P BS T BS P BS T
strip upper nmos band=pair x=17.20
  Y A_N P A_N Y A_N P A Y_N A P A Y_N
strip load pmos band=load x=18.22
  Y VBP VDD VBP Y_N
resistor rload_y x=11.75 base=c2a lift=0.08 bottom=Y top=VDD
resistor rload_yn x=21.50 base=c2a lift=0.08 bottom=Y_N top=VDD
resistor load_bs x=3.23 bottom=C top=BS
resistor drop x=4.67 bottom=C top=VDD
resistor load_bsn x=8.61 bottom=C top=BS_N
bus VBN vbn
bus B vbn
bus B_N vbn
bus VBP vbp
bus T c1a
bus S c1b
bus P c1c
bus A gate
bus A_N gate
bus BS gate
bus Y c2a
bus Y_N c2a
bus BS_N c2b
pin A_N 38
pin A 39
pin B_N 12
pin B 13
pin Y 38
pin Y_N 39
"""

PORTS = [("A", "input"), ("A_N", "input"), ("B", "input"), ("B_N", "input"),
         ("Y", "output"), ("Y_N", "output"), *SUPPLY_PORTS]

# B reaches the lower pair through a shift stage inside the cell: a pair on a tail of 2.5 units
# with rppd loads whose common node C sits one drop below VDD, so that the shift and the swing of
# the lower pair's gates (BS, BS_N) are ratios of like resistors times the mirrored current. The
# B_N device is half the B device, so it lets go of Y early when B rises. The choice is in
# doc/speed.md, from benches/headroom.py.
SIZES = {
    "load": UNIT["load"],
    "upper": sizing.Transistor(6.0, 0.13, 3),
    "lower_b": sizing.Transistor(8.0, 0.13, 4),
    "lower_bn": sizing.Transistor(4.0, 0.13, 2),
    "tail": UNIT["tail"],
    "shift_pair": sizing.Transistor(6.0, 0.13, 3),
    "shift_tail": sizing.Transistor(40.0, 0.5, 20),
}
# 500 uA through a 0.5 um load stays inside the rppd rating of 1.2 mA per um of width
RESISTORS = {"load": (0.5, 1.4), "drop": (3.0, 0.5)}


def cml_and2(tail=bias.nominal):
    if tail != bias.nominal:
        raise ValueError(f"cml_and2 is drawn for bias.nominal only, not {tail}")
    load, upper, unit = SIZES["load"], SIZES["upper"], SIZES["tail"]
    through_b, through_bn = SIZES["lower_b"], SIZES["lower_bn"]
    pair, current = SIZES["shift_pair"], SIZES["shift_tail"]

    def resistor(kind):
        return rppd(*RESISTORS[kind])

    @h.module
    class cml_and2:
        A, A_N, B, B_N, VBN, VBP = h.Inputs(6)
        Y, Y_N = h.Outputs(2)
        VDD, VSS = h.Inouts(2)
        P, T, BS, BS_N, C, S = h.Signals(6)

        # OUTPUT STAGE
        load_y = pmos(load)(d=Y, g=VBP, s=VDD, b=VDD)
        load_yn = pmos(load)(d=Y_N, g=VBP, s=VDD, b=VDD)
        rload_y = rppd(*LOAD_RESISTOR)(p=VDD, n=Y, b=VDD)
        rload_yn = rppd(*LOAD_RESISTOR)(p=VDD, n=Y_N, b=VDD)
        upper_a = nmos(upper)(d=Y_N, g=A, s=P, b=VSS)
        upper_an = nmos(upper)(d=Y, g=A_N, s=P, b=VSS)
        lower_b = nmos(through_b)(d=P, g=BS, s=T, b=VSS)
        lower_bn = nmos(through_bn)(d=Y, g=BS_N, s=T, b=VSS)
        tail = nmos(unit)(d=T, g=VBN, s=VSS, b=VSS)

        # SHIFT STAGE
        drop = resistor("drop")(p=VDD, n=C, b=VSS)
        load_bs = resistor("load")(p=C, n=BS, b=VSS)
        load_bsn = resistor("load")(p=C, n=BS_N, b=VSS)
        shift_b = nmos(pair)(d=BS_N, g=B, s=S, b=VSS)
        shift_bn = nmos(pair)(d=BS, g=B_N, s=S, b=VSS)
        shift_tail = nmos(current)(d=S, g=VBN, s=VSS, b=VSS)

    return cml_and2


def _draw(layout, template):
    module = cml_and2()
    return draw_logic(layout, SPEC.sticks, devices(module), template, resistors(module))


SPEC = CellSpec(
    name="cml_and2",
    kind="logic",
    ports=PORTS,
    module=cml_and2,
    draw=_draw,
    sites=79,
    function={"Y": "A & B", "Y_N": "~(A & B)"},
    sticks=parse(STICKS, "cml_and2 sticks"),
)
