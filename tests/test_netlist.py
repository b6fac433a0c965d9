import re

import hdl21 as h
import pytest
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosHvParams, IhpResParams
from ihp_hdl21.primitives import HV_NMOS, RPPD

from wucml.cells import bias
from wucml.netlist import Device, NetlistError, Resistor, devices, mos, resistors, rppd


def divider():
    module = h.Module(name="divider")
    for name in ("TOP", "MID", "VSS"):
        setattr(module, name, h.Port())
    module.upper = rppd(0.5, 2)(p=module.TOP, n=module.MID, b=module.VSS)
    module.pull = mos("nmos", 1, 0.13, 1)(d=module.MID, g=module.TOP, s=module.VSS, b=module.VSS)
    module.lower = rppd(1.0, 4.8)(p=module.MID, n=module.VSS, b=module.VSS)
    return module


def raw(params, name="raw"):
    module = h.Module(name=name)
    module.a = h.Port()
    module.b = h.Port()
    module.r = RPPD(params)(p=module.a, n=module.b, b=module.b)
    return module


# RPPD

def test_resistors_in_declaration_order():
    assert resistors(divider()) == [
        Resistor("upper", "rppd", "TOP", "MID", "VSS", 0.5, 2.0),
        Resistor("lower", "rppd", "MID", "VSS", "VSS", 1.0, 4.8),
    ]


def test_devices_skip_resistors():
    assert devices(divider()) == [Device("pull", "nmos", "MID", "TOP", "VSS", "VSS", 1.0, 0.13, 1)]


def test_bias_cell_lists_both():
    module = bias.cml_bias()
    listed = resistors(module)
    assert [resistor.name for resistor in listed] == [name for name, _, _ in bias.RESISTORS] + ["replica_rload"]
    # the replica's load stands in NWell, the divider and the drop in the substrate
    bodies = {resistor.name: resistor.b for resistor in listed}
    assert bodies.pop("replica_rload") == "VDD"
    assert set(bodies.values()) == {"VSS"}
    assert len(devices(module)) == 15


@pytest.mark.parametrize("w_um, l_um", [(0.5, 0.5), (0.501, 0.5), (0.5, 0.501), (2, 100)])
def test_rppd_at_the_limits(w_um, l_um):
    module = raw(rppd(w_um, l_um).params)
    assert resistors(module)[0][-2:] == (w_um, l_um)


@pytest.mark.parametrize("w_um, l_um, message", [
    (0.499, 2, "rppd: w = 0.499 um is below the minimum of 0.5 um"),
    (2, 0.499, "rppd: l = 0.499 um is below the minimum of 0.5 um"),
    (0.5005, 2, "rppd: w = 0.5005 um is not a whole number of nanometres"),
    (2, 2.0001, "rppd: l = 2.0001 um is not a whole number of nanometres"),
    ("0.5u", 2, "rppd: w must be a number of um, got '0.5u'"),
    (0.5, None, "rppd: l must be a number of um, got None"),
    (True, 2, "rppd: w must be a number of um, got True"),
])
def test_rppd_past_the_limits(w_um, l_um, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        rppd(w_um, l_um)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_rppd_not_finite(value):
    with pytest.raises(NetlistError):
        rppd(value, 2)


# RAW INSTANCES

def test_multiplier_only_through_a_raw_instance():
    assert rppd(0.5, 2).params.m == 1
    module = raw(IhpResParams(w=0.5 * µ, l=2 * µ, m=2))
    with pytest.raises(NetlistError, match="instance r: m must be 1, draw segments in series instead"):
        resistors(module)


def test_raw_instance_with_prefixes_reads_back():
    module = raw(IhpResParams(w=500 * h.prefix.NANO, l=2 * µ, m=1))
    assert resistors(module) == [Resistor("r", "rppd", "a", "b", "b", 0.5, 2.0)]


def test_bare_resistor_size_fails():
    with pytest.raises(NetlistError, match="instance r: w = 0.5.* has no unit prefix"):
        resistors(raw(IhpResParams()))


@pytest.mark.parametrize("w, l", [(0.499 * µ, 2 * µ), (0.5 * µ, 0.499 * µ), (0.5005 * µ, 2 * µ)])
def test_raw_resistor_past_the_limits(w, l):
    with pytest.raises(NetlistError):
        resistors(raw(IhpResParams(w=w, l=l, m=1)))


def test_unconnected_resistor_pin_fails():
    module = h.Module(name="open")
    module.a = h.Port()
    module.r = rppd(0.5, 2)(p=module.a, n=module.a)
    with pytest.raises(NetlistError, match="instance r: pin b is not connected"):
        resistors(module)


def test_unknown_kind_still_fails():
    module = divider()
    module.guard = HV_NMOS(IhpMosHvParams(w=4 * µ, l=0.45 * µ))(
        d=module.MID, g=module.VSS, s=module.VSS, b=module.VSS)
    for reader in (devices, resistors):
        with pytest.raises(NetlistError, match=r"instance guard is of unknown kind sg13_hv_nmos, "
                                               r"expected one of \[.*'rppd'\]"):
            reader(module)


def test_ideal_resistor_is_not_a_kit_resistor():
    module = divider()
    module.load = h.Resistor(r=1000)(p=module.TOP, n=module.MID)
    with pytest.raises(NetlistError, match="instance load is of unknown kind IdealResistor"):
        resistors(module)
