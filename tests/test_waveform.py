import numpy as np
import pytest

from wucml.char import waveform
from wucml.char.waveform import WaveformError

PS = 1e-12
RISE, FALL, STOP = 200 * PS, 3200 * PS, 6200 * PS
LOW, HIGH = 0.9, 1.2
DECLARED = [[0, 0], [0.5, 0.1], [1, 0.2], [1.5, 0.3], [2.6, 0.5], [4.4, 0.7], [5.8, 0.8], [9, 0.9],
            [11.5, 0.95], [16, 0.98], [20, 1]]


def knots(points, end_time=20, settled=25):
    """Share knots in units of 10 ps: the declared points with 0.99 at end_time, flat after."""
    times = [time for time, _ in points[:-1]] + [end_time, settled]
    shares = [share for _, share in points[:-1]] + [0.99, 1.0]
    return np.array(times) * 10 * PS, np.array(shares)


def trace(rising, falling, delay=50 * PS, step=0.5 * PS):
    """Y of a run whose edges leave `delay` after each input edge and follow the given knots."""
    times = np.arange(0, STOP + step / 2, step)
    values = np.full(times.shape, LOW)
    for start, (edge_times, edge_shares), up in ((RISE, rising, True), (FALL, falling, False)):
        share = np.interp(times - start - delay, edge_times, edge_shares, left=0, right=1)
        inside = times >= start
        values[inside] = LOW + (HIGH - LOW) * share[inside] if up else HIGH - (HIGH - LOW) * share[inside]
    return times, values


def measured(rising, falling):
    return waveform.averaged(*waveform.edges(*trace(rising, falling), RISE, FALL, STOP))


# SHARES AND AVERAGE
def test_known_edge_gives_the_declared_points():
    edge = knots(DECLARED)
    assert np.allclose(measured(edge, edge), DECLARED, rtol=0, atol=1e-9)
    assert waveform.toml_line(DECLARED) == (
        "waveform = [[0, 0], [0.5, 0.1], [1, 0.2], [1.5, 0.3], [2.6, 0.5], [4.4, 0.7], [5.8, 0.8], "
        "[9, 0.9], [11.5, 0.95], [16, 0.98], [20, 1]]")


def test_origin_is_where_the_first_segment_meets_zero():
    # 0.1 at 1.5 and 0.2 at 2, so share 0 sits at 1 and every point moves back by one unit
    points = [[0, 0], [1.5, 0.1], [2, 0.2], [2.5, 0.3], [3.6, 0.5], [5.4, 0.7], [6.8, 0.8],
              [10, 0.9], [12.5, 0.95], [17, 0.98], [21, 1]]
    edge = knots(points, end_time=21, settled=26)
    assert np.allclose(measured(edge, edge), DECLARED, rtol=0, atol=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_edges_are_averaged(swap):
    fast = knots(DECLARED)
    slow_points = [[time * 3, share] for time, share in DECLARED]
    slow = knots(slow_points, end_time=60, settled=75)
    rising, falling = (slow, fast) if swap else (fast, slow)
    expected = [[time * 2, share] for time, share in DECLARED]
    assert np.allclose(measured(rising, falling), expected, rtol=0, atol=1e-9)


def test_kick_before_the_edge_is_accepted():
    times, shares = knots(DECLARED)
    kicked = (np.concatenate([[0, 2 * PS, 4 * PS], times + 5 * PS]),
              np.concatenate([[0, -0.02, 0], shares]))
    assert np.allclose(measured(kicked, kicked), DECLARED, rtol=0, atol=1e-9)


# FAULTS
def test_edge_that_falls_back_fails():
    times = np.array([0, 20, 40, 60, 100, 200]) * PS
    shares = np.array([0, 0.6, 0.5, 0.7, 1, 1])
    with pytest.raises(WaveformError, match="falls back"):
        measured((times, shares), knots(DECLARED))
    with pytest.raises(WaveformError, match="falls back"):
        measured(knots(DECLARED), (times, shares))


def test_unsettled_edge_fails():
    times = np.array([0, 100, 3000]) * PS
    shares = np.array([0, 0.8, 1])
    with pytest.raises(WaveformError, match="settled"):
        measured((times, shares), knots(DECLARED))
    with pytest.raises(WaveformError, match="settled"):
        measured(knots(DECLARED), (times, shares))


def test_missing_netlist_fails(tmp_path, capsys):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "cml_bias.spice").write_text("* bias\n")
    with pytest.raises(WaveformError, match="cml_buf.spice"):
        waveform.netlists(tmp_path)
    assert waveform.main(["--build", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
