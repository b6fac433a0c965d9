import pytest

from wucml import sizing
from wucml.bias import OperatingPoint, nominal

# Worked numbers of "CMOS logic gates" on its 3.3 V reference transistors. They test
# the hand model only and are not SG13G2 pass marks.
K = 0.86e-3
VDD = 3.3
VTH = 0.34
LOAD = 134e-15


def picoseconds(k):
    return round(sizing.delay(k, LOAD, VDD, VTH) * 1e12)


# GENERIC MODEL

def test_inverter_delay():
    assert picoseconds(K) == 41


def test_two_in_series():
    assert sizing.series(K, K) == pytest.approx(K / 2)
    assert picoseconds(sizing.series(K, K)) == 81


def test_two_in_parallel():
    assert sizing.parallel(K, K) == pytest.approx(2 * K)
    assert picoseconds(sizing.parallel(K, K)) == 20


def test_parallel_pair_in_series():
    k = sizing.series(sizing.parallel(K, K), K)
    assert k == pytest.approx(2 * K / 3)
    assert picoseconds(k) == 61


def test_nor_threshold_with_inputs_tied():
    kn = sizing.parallel(K, K)
    kp = sizing.series(K, K)
    assert round(sizing.switching_threshold(kn, kp, VDD, VTH), 2) == 1.21


def test_symmetric_threshold_is_half_supply():
    assert sizing.switching_threshold(K, K, VDD, VTH) == pytest.approx(VDD / 2)


@pytest.mark.parametrize("n, coefficient", [(1, 1), (2, 3), (3, 6), (4, 10)])
def test_elmore_coefficient(n, coefficient):
    assert sizing.elmore_coefficient(n) == coefficient


# BAD INPUT

@pytest.mark.parametrize("k", [0.0, -K])
def test_non_positive_k(k):
    with pytest.raises(ValueError, match="k must be positive"):
        sizing.delay(k, LOAD, VDD, VTH)
    with pytest.raises(ValueError, match="k must be positive"):
        sizing.series(K, k)
    with pytest.raises(ValueError, match="k must be positive"):
        sizing.parallel(k, K)
    with pytest.raises(ValueError, match="kn must be positive"):
        sizing.switching_threshold(k, K, VDD, VTH)


def test_empty_networks():
    with pytest.raises(ValueError, match="at least one"):
        sizing.series()
    with pytest.raises(ValueError, match="at least one"):
        sizing.parallel()


def test_supply_just_above_threshold():
    assert sizing.delay(K, LOAD, VTH + 0.01, VTH) > 0
    with pytest.raises(ValueError, match="must be above VTH"):
        sizing.delay(K, LOAD, VTH, VTH)
    with pytest.raises(ValueError, match="must be above VTH"):
        sizing.delay(K, LOAD, VTH - 0.01, VTH)


def test_threshold_needs_both_devices_on():
    assert sizing.switching_threshold(K, K, 2 * VTH + 0.01, VTH) > 0
    with pytest.raises(ValueError, match="VTHN"):
        sizing.switching_threshold(K, K, 2 * VTH, VTH)


@pytest.mark.parametrize("n", [0, -1, 1.5, True, "2"])
def test_elmore_bad_n(n):
    with pytest.raises(ValueError, match="n >= 1"):
        sizing.elmore_coefficient(n)


# FINGERS

def test_finger_at_and_past_maximum():
    assert sizing.split(2.0, 0.13).fingers == 1
    assert sizing.split(2.01, 0.13).fingers == 2
    assert sizing.split(4.0, 0.13).fingers == 2
    assert sizing.split(4.01, 0.13).fingers == 3


def test_split_widths_on_grid():
    for width in (0.37, 3.14159, 13.71, 19.2):
        for up in (False, True):
            device = sizing.split(width, 0.13, max_finger=1.5, up=up)
            assert device.finger_width <= 1.5
            assert round(device.finger_width, 2) == device.finger_width
            assert device.width == pytest.approx(device.finger_width * device.fingers)
            if up:
                assert device.width >= width


def test_finger_at_and_below_kit_minimum():
    assert sizing.split(0.15, 0.13).finger_width == 0.15
    with pytest.raises(ValueError, match="below the kit"):
        sizing.split(0.14, 0.13)


def test_split_bad_input():
    with pytest.raises(ValueError, match="width must be positive"):
        sizing.split(0.0, 0.13)
    with pytest.raises(ValueError, match="max_finger must be positive"):
        sizing.split(1.0, 0.13, max_finger=0)


# CML SIZING

def test_nominal_cml_buf_at_tt():
    sizes = sizing.size_cml(nominal, sizing.tt)
    assert (sizes.load.length, sizes.pair.length, sizes.tail.length) == (0.13, 0.13, 0.5)
    for device in (sizes.load, sizes.pair, sizes.tail):
        assert device.finger_width <= 2.0
        assert round(device.width, 2) == device.width
    figures = sizing.implied(sizes, nominal, sizing.tt)
    assert figures["pair_ratio"] <= 0.6
    assert figures["tail_overdrive"] == pytest.approx(0.20, rel=0.01)
    assert figures["load_overdrive"] == pytest.approx(0.50, rel=0.01)
    assert figures["vbp"] == pytest.approx(sizes.vbp, abs=0.005)


def test_tt_pair_switches_fully_at_ss():
    sizes = sizing.size_cml(nominal, sizing.tt)
    assert sizing.implied(sizes, nominal, sizing.ss)["pair_ratio"] <= sizing.SWITCHING_LIMIT


def test_switching_check_at_and_past_limit():
    tail = nominal.tail_ua * 1e-6
    at_limit = tail / (0.7 * nominal.swing_v) ** 2
    assert sizing.check_switching(at_limit, nominal) == pytest.approx(0.7)
    past_limit = tail / (0.701 * nominal.swing_v) ** 2
    with pytest.raises(ValueError, match="switch the tail fully"):
        sizing.check_switching(past_limit, nominal)


def test_size_cml_pair_at_and_past_limit():
    sizing.size_cml(nominal, sizing.tt, pair_ratio=0.7)
    with pytest.raises(ValueError, match="switch the tail fully"):
        sizing.size_cml(nominal, sizing.tt, pair_ratio=0.705)


def test_load_overdrive_at_and_past_swing():
    sizing.size_cml(nominal, sizing.tt, load_overdrive=0.31)
    with pytest.raises(ValueError, match="triode"):
        sizing.size_cml(nominal, sizing.tt, load_overdrive=0.30)


def test_vbp_at_and_past_ground():
    pmos = sizing.tt.device("pmos", 0.13)
    highest = round(sizing.tt.vdd - pmos.vth, 3)
    assert sizing.size_cml(nominal, sizing.tt, load_overdrive=highest).vbp == 0
    with pytest.raises(ValueError, match="below VSS"):
        sizing.size_cml(nominal, sizing.tt, load_overdrive=highest + 0.001)


def test_load_swing_round_trip():
    sizes = sizing.size_cml(nominal, sizing.tt)
    k = sizes.load.k(sizing.tt, "pmos")
    overdrive = sizing.implied(sizes, nominal, sizing.tt)["load_overdrive"]
    assert sizing.load_swing(k, overdrive, 200e-6) == pytest.approx(0.30)


def test_load_swing_at_and_past_saturation():
    k = 1e-3
    assert sizing.load_swing(k, 0.5, k * 0.25) == pytest.approx(0.5)
    with pytest.raises(ValueError, match="cannot carry"):
        sizing.load_swing(k, 0.5, k * 0.2501)


def test_wider_fingers_fewer_devices():
    narrow = sizing.size_cml(nominal, sizing.tt, max_finger=1.0)
    wide = sizing.size_cml(nominal, sizing.tt, max_finger=4.0)
    assert narrow.pair.fingers > wide.pair.fingers
    assert narrow.pair.finger_width <= 1.0


@pytest.mark.parametrize("op, match", [
    (OperatingPoint(tail_ua=0.0, swing_v=0.30, iref_ua=50.0), "tail current"),
    (OperatingPoint(tail_ua=200.0, swing_v=-0.30, iref_ua=50.0), "swing"),
])
def test_size_cml_bad_operating_point(op, match):
    with pytest.raises(ValueError, match=match):
        sizing.size_cml(op, sizing.tt)


def test_size_cml_unknown_length():
    with pytest.raises(ValueError, match="no nmos constants at L = 0.2 um"):
        sizing.size_cml(nominal, sizing.tt, pair_length=0.2)
