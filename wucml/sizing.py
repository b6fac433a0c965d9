import math
from dataclasses import dataclass

# The square law of the source documents has no factor 1/2:
# I = k (VGS - VTH)^2 in saturation, I = 2k ((VGS - VTH) VDS - VDS^2 / 2) in triode.

GRID = 0.01             # um
MIN_FINGER = 0.15       # um, the kit's narrowest finger
SWITCHING_LIMIT = 0.7   # full-switching input over the swing


# GENERIC MODEL

def _positive(name, value):
    if not value > 0:
        raise ValueError(f"{name} must be positive, got {value!r}")


# "CMOS logic gates", transistors in series and in parallel
def parallel(*ks):
    if not ks:
        raise ValueError("parallel needs at least one k")
    for k in ks:
        _positive("k", k)
    return sum(ks)


def series(*ks):
    if not ks:
        raise ValueError("series needs at least one k")
    for k in ks:
        _positive("k", k)
    return 1.0 / sum(1.0 / k for k in ks)


def delay(k, load, vdd, vth):
    _positive("k", k)
    _positive("load", load)
    if not vdd > vth:
        raise ValueError(f"VDD ({vdd} V) must be above VTH ({vth} V)")
    return math.log(2) * load * vdd / (k * (vdd - vth) ** 2)


# "CMOS logic gates", exercise 3
def switching_threshold(kn, kp, vdd, vthn, vthp=None):
    _positive("kn", kn)
    _positive("kp", kp)
    vthp = vthn if vthp is None else vthp
    if not vdd > vthn + vthp:
        raise ValueError(f"VDD ({vdd} V) must be above VTHN + |VTHP| ({vthn + vthp} V)")
    ratio = math.sqrt(kp / kn)
    return (vthn + ratio * (vdd - vthp)) / (1 + ratio)


# "Propagation delay in pass-transistor logic: Elmore's law"
def elmore_coefficient(n):
    if not isinstance(n, int) or isinstance(n, bool) or n < 1:
        raise ValueError(f"the chain needs an integer n >= 1, got {n!r}")
    return n * (n + 1) // 2


# SG13G2 CONSTANTS

@dataclass(frozen=True)
class Mos:
    kprime: float   # A/V2 at W/L = 1
    vth: float      # V, magnitude


@dataclass(frozen=True)
class Process:
    corner: str
    vdd: float
    temperature: float
    nmos: dict      # L in um -> Mos
    pmos: dict

    def device(self, polarity, length):
        table = {"nmos": self.nmos, "pmos": self.pmos}[polarity]
        if length not in table:
            raise ValueError(f"no {polarity} constants at L = {length} um for {self.corner} "
                             f"(have {sorted(table)})")
        return table[length]


# Fitted by benches/kprime.sp at VDS = 0.6 V around the cml_buf operating currents.
tt = Process("tt", 1.2, 25.0,
             nmos={0.13: Mos(58.3e-6, 0.350), 0.5: Mos(130.5e-6, 0.221)},
             pmos={0.13: Mos(33.9e-6, 0.369), 0.5: Mos(33.6e-6, 0.335)})
ss = Process("ss", 1.08, 125.0,
             nmos={0.13: Mos(46.1e-6, 0.329), 0.5: Mos(74.8e-6, 0.180)},
             pmos={0.13: Mos(22.2e-6, 0.323), 0.5: Mos(23.4e-6, 0.301)})


# CML SIZING

@dataclass(frozen=True)
class Transistor:
    width: float    # um, all fingers
    length: float   # um
    fingers: int

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 6)

    def k(self, process, polarity):
        return process.device(polarity, self.length).kprime * self.width / self.length


@dataclass(frozen=True)
class CmlSizes:
    load: Transistor    # sg13_lv_pmos, one per side
    pair: Transistor    # sg13_lv_nmos, one per side
    tail: Transistor    # sg13_lv_nmos
    vbp: float          # V, load gate


def split(width, length, max_finger=2.0, up=False):
    _positive("width", width)
    _positive("max_finger", max_finger)
    fingers = max(1, math.ceil(width / max_finger - 1e-9))
    while True:
        steps = width / fingers / GRID
        finger = round((math.ceil(steps - 1e-9) if up else math.floor(steps + 0.5)) * GRID, 2)
        if finger <= max_finger + 1e-9:
            break
        fingers += 1
    if finger < MIN_FINGER:
        raise ValueError(f"finger of {finger} um is below the kit's {MIN_FINGER} um")
    return Transistor(round(finger * fingers, 2), length, fingers)


def switching_ratio(k, op):
    _positive("k", k)
    return math.sqrt(op.tail_ua * 1e-6 / k) / op.swing_v


def check_switching(k, op, limit=SWITCHING_LIMIT):
    ratio = switching_ratio(k, op)
    if ratio > limit * (1 + 1e-9):
        raise ValueError(f"pair needs {ratio:.3f} of the swing to switch the tail fully, "
                         f"above {limit}")
    return ratio


def load_swing(k, overdrive, tail):
    _positive("k", k)
    if overdrive ** 2 < tail / k:
        raise ValueError(f"load of k = {k:.3g} A/V2 at {overdrive:.3f} V overdrive "
                         f"cannot carry {tail:.3g} A in triode")
    return overdrive - math.sqrt(overdrive ** 2 - tail / k)


def size_cml(op, process, max_finger=2.0, pair_ratio=0.6, tail_overdrive=0.20,
             load_overdrive=0.50, pair_length=0.13, tail_length=0.5, load_length=0.13):
    tail = op.tail_ua * 1e-6
    swing = op.swing_v
    _positive("tail current", tail)
    _positive("swing", swing)
    _positive("pair_ratio", pair_ratio)
    _positive("tail_overdrive", tail_overdrive)

    # load in triode at low output
    if not load_overdrive > swing:
        raise ValueError(f"load overdrive {load_overdrive} V must exceed the swing {swing} V "
                         f"to keep the load in triode")
    pmos = process.device("pmos", load_length)
    vbp = process.vdd - pmos.vth - load_overdrive
    if vbp < -1e-9:
        raise ValueError(f"VBP would be {vbp:.3f} V, below VSS")
    k_load = tail / (2 * (load_overdrive * swing - swing ** 2 / 2))
    load = split(k_load / pmos.kprime * load_length, load_length, max_finger)

    # pair, rounded up so it never switches less than asked
    nmos = process.device("nmos", pair_length)
    k_pair = tail / (pair_ratio * swing) ** 2
    pair = split(k_pair / nmos.kprime * pair_length, pair_length, max_finger, up=True)
    check_switching(pair.k(process, "nmos"), op)

    # tail
    nmos = process.device("nmos", tail_length)
    k_tail = tail / tail_overdrive ** 2
    tail_device = split(k_tail / nmos.kprime * tail_length, tail_length, max_finger)

    return CmlSizes(load, pair, tail_device, round(vbp, 3))


def implied(sizes, op, process):
    tail = op.tail_ua * 1e-6
    pmos = process.device("pmos", sizes.load.length)
    overdrive = tail / (2 * sizes.load.k(process, "pmos") * op.swing_v) + op.swing_v / 2
    return {
        "pair_ratio": switching_ratio(sizes.pair.k(process, "nmos"), op),
        "tail_overdrive": math.sqrt(tail / sizes.tail.k(process, "nmos")),
        "load_overdrive": overdrive,
        "vbp": process.vdd - pmos.vth - overdrive,
    }
