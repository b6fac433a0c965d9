import math
from decimal import Decimal
from typing import NamedTuple

import hdl21 as h
from hdl21.prefix import MICRO
from ihp_hdl21.pdk_data import IhpMosParams, IhpResParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS, RPPD

# KIT DEVICES
KINDS = {"nmos": LV_NMOS, "pmos": LV_PMOS}
SUBCIRCUITS = {device.name: kind for kind, device in KINDS.items()}
RESISTORS = {RPPD.name: RPPD}
DOMAIN = LV_NMOS.domain
PINS = ("d", "g", "s", "b")
RESISTOR_PINS = ("p", "n", "b")

MIN_L_UM = 0.13         # LV core devices
MIN_FINGER_UM = 0.15    # wmin of the kit's model
MIN_RPPD_UM = 0.5       # Wmin and Lmin of the kit's rppd PCell


class Device(NamedTuple):
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w_um: float     # total over all fingers
    l_um: float
    ng: int


class Resistor(NamedTuple):
    name: str
    kind: str
    p: str
    n: str
    b: str
    w_um: float
    l_um: float


class NetlistError(ValueError):
    pass


def _nanometres(value, what):
    if not math.isfinite(value):
        raise NetlistError(f"{what} = {value} um is not a finite size")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6:
        raise NetlistError(f"{what} = {value} um is not a whole number of nanometres")
    return nm


def _check_size(w_um, l_um, ng, where):
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise NetlistError(f"{where}: ng must be a whole number of fingers, got {ng!r}")
    for what, value in (("w", w_um), ("l", l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise NetlistError(f"{where}: {what} must be a number of um, got {value!r}")
    if l_um < MIN_L_UM:
        raise NetlistError(f"{where}: l = {l_um} um is below the minimum of {MIN_L_UM} um")
    if w_um / ng < MIN_FINGER_UM:
        raise NetlistError(
            f"{where}: w = {w_um} um over {ng} fingers is below {MIN_FINGER_UM} um a finger"
        )
    _nanometres(w_um, f"{where}: w")
    _nanometres(l_um, f"{where}: l")


def _micrometres(value_um):
    nm = _nanometres(value_um, "size")
    return h.Prefixed(number=Decimal(nm) / 1000, prefix=MICRO)


def mos(kind, w_um, l_um, ng):
    """A kit MOS device, ready to be connected as mos(...)(d=, g=, s=, b=)."""
    if kind not in KINDS:
        raise NetlistError(f"unknown device kind {kind!r}, expected one of {sorted(KINDS)}")
    _check_size(w_um, l_um, ng, kind)
    params = IhpMosParams(w=_micrometres(w_um), l=_micrometres(l_um), ng=ng, m=1)
    return KINDS[kind](params)


def _check_resistor(w_um, l_um, where):
    for what, value in (("w", w_um), ("l", l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise NetlistError(f"{where}: {what} must be a number of um, got {value!r}")
        _nanometres(value, f"{where}: {what}")
        if value < MIN_RPPD_UM:
            raise NetlistError(f"{where}: {what} = {value} um is below the minimum of {MIN_RPPD_UM} um")


def rppd(w_um, l_um):
    """A kit rppd resistor, ready to be connected as rppd(...)(p=, n=, b=)."""
    _check_resistor(w_um, l_um, "rppd")
    return RPPD(IhpResParams(w=_micrometres(w_um), l=_micrometres(l_um), m=1))


def _to_um(value, what):
    # ihp_hdl21 documents bare sizes as um, but the netlist passes them on and SPICE reads
    # metres, so we only accept sizes that carry a prefix
    if not isinstance(value, h.Prefixed) or value.prefix == h.prefix.UNIT:
        raise NetlistError(f"{what} = {value} has no unit prefix, build devices with mos()")
    return float(value.number.scaleb(value.prefix.value + 6))


def _to_count(value, what):
    if isinstance(value, h.Prefixed):
        value = value.number.scaleb(value.prefix.value)
    if Decimal(value) != int(value):
        raise NetlistError(f"{what} = {value} is not a whole number")
    return int(value)


def _net(instance, pin):
    target = instance.conns.get(pin)
    if target is None:
        raise NetlistError(f"instance {instance.name}: pin {pin} is not connected")
    if not isinstance(target, h.Signal) or target.width != 1:
        raise NetlistError(f"instance {instance.name}: pin {pin} must connect to a single net")
    return target.name


def _kit_instances(module):
    for group in ("instarrays", "instbundles"):
        if getattr(module, group):
            raise NetlistError(f"module {module.name}: instance arrays and bundles are not supported")
    known = sorted(SUBCIRCUITS) + sorted(RESISTORS)
    for instance in module.instances.values():
        call = instance.of
        external = getattr(call, "module", None)
        if (
            not isinstance(call, h.ExternalModuleCall)
            or external.domain != DOMAIN
            or external.name not in known
        ):
            name = getattr(external, "name", None) or getattr(getattr(call, "prim", call), "name", call)
            raise NetlistError(
                f"instance {instance.name} is of unknown kind {name}, expected one of {known}"
            )
        yield instance, call, external.name


def _size(params, where, instead):
    if _to_count(params.m, f"{where}: m") != 1:
        raise NetlistError(f"{where}: m must be 1, {instead}")
    return _to_um(params.w, f"{where}: w"), _to_um(params.l, f"{where}: l")


def resistors(module):
    """Every kit resistor of a flat module, in declaration order."""
    result = []
    for instance, call, kind in _kit_instances(module):
        if kind not in RESISTORS:
            continue
        where = f"instance {instance.name}"
        w_um, l_um = _size(call.params, where, "draw segments in series instead")
        _check_resistor(w_um, l_um, where)
        nets = [_net(instance, pin) for pin in RESISTOR_PINS]
        result.append(Resistor(instance.name, kind, *nets, w_um, l_um))
    return result


def devices(module):
    """Every MOS device of a flat module of kit devices, in declaration order."""
    result = []
    for instance, call, kind in _kit_instances(module):
        if kind not in SUBCIRCUITS:
            continue
        where = f"instance {instance.name}"
        external = call.module
        params = call.params
        w_um, l_um = _size(params, where, "give the total width in w instead")
        ng = _to_count(params.ng, f"{where}: ng")
        _check_size(w_um, l_um, ng, where)

        nets = [_net(instance, pin) for pin in PINS]
        result.append(Device(instance.name, SUBCIRCUITS[external.name], *nets, w_um, l_um, ng))
    return result
