import argparse
import sys
from pathlib import Path

import numpy as np

from ..kit import KitError, kit_folder, pdk_root
from . import measure
from .liberty import CONFIG, LibertyError, level, read_config, run_ngspice

SHARES = (0.1, 0.2, 0.3, 0.5, 0.7, 0.8, 0.9, 0.95, 0.98)
END_SHARE = 0.99                  # where the averaged edge is taken as done
UNIT_PS = 10                      # time unit of the declared waveform
CORNER = "tt"
LOAD_FF = 10
RAMP_PS = 50                      # input ramp of the first buffer, 0 to 100%
LEAD_PS = 200
WINDOW_PS = 3000                  # time given to each edge of Y
STEP_PS = 1
WIGGLE = 0.01                     # share of the swing an edge may fall back


class WaveformError(RuntimeError):
    pass


# DECK

def netlists(build):
    paths = [Path(build, "extracted", f"{name}.spice").resolve() for name in ("cml_buf", "cml_bias")]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise WaveformError(f"no extracted netlist {', '.join(missing)}; run make liberty or signoff extract")
    return paths


def buf_fixture(config):
    for entry in config.get("cell", []):
        if entry.get("name") == "cml_buf" and entry.get("fixture"):
            return entry["fixture"].strip()
    raise WaveformError("the configuration gives cml_buf no fixture")


def deck(corner, fixture, paths, root):
    low, high = level("vdd - 0.3", corner.vdd), level("vdd", corner.vdd)
    rise = LEAD_PS * 1e-12
    fall = rise + WINDOW_PS * 1e-12
    stop = fall + WINDOW_PS * 1e-12
    ramp = RAMP_PS * 1e-12

    def pulse(first, second):
        pairs = [(0, first), (rise, first), (rise + ramp, second), (fall, second), (fall + ramp, first)]
        return "pwl(" + " ".join(f"{time:g} {volts:g}" for time, volts in pairs) + ")"

    lines = [
        f"* wucml waveform: a cml_buf after two cml_buf, {LOAD_FF} fF on each output, at {corner.name}",
        corner.models(root),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".option seed=1",
    ]
    lines += [f".include {path}" for path in paths]
    lines += [
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        fixture,
        f"va a 0 {pulse(low, high)}",
        f"va_n a_n 0 {pulse(high, low)}",
        "xfirst a a_n n1 n1_n vbn vbp vdd vss cml_buf",
        "xsecond n1 n1_n n2 n2_n vbn vbp vdd vss cml_buf",
        "xdut n2 n2_n y y_n vbn vbp vdd vss cml_buf",
    ]
    lines += [f"c{node} {node} 0 {LOAD_FF}f" for node in ("n1", "n1_n", "n2", "n2_n", "y", "y_n")]
    lines += [
        ".option method=gear reltol=1e-4",
        ".control",
        "set wr_singlescale",
        "set num_threads=1",
        "save v(y)",
        f"tran {STEP_PS * 1e-12:g} {stop:g} 0 {STEP_PS * 1e-12:g}",
        "wrdata waveform.txt v(y)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), rise, fall, stop


# EDGES

def normalise(times, values, start, stop):
    """Shares of one edge between start and stop, 0 at its level at start and 1 at stop."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 3 or not np.all(np.isfinite(values[inside])):
        raise WaveformError("the edge has too few points or holds non-numbers")
    times, values = times[inside], values[inside]
    first, last = values[0], values[-1]
    if abs(last - first) < 0.05:
        raise WaveformError(f"the output moved {abs(last - first) * 1000:.1f} mV, which is no edge")
    shares = (values - first) / (last - first)

    tail = times >= stop - 0.1 * (stop - start)
    if np.max(np.abs(shares[tail] - 1)) > measure.SETTLED:
        raise WaveformError("the edge had not settled when its window ended")
    # A kick the wrong way before the edge leaves is feedthrough, so the check starts at 0.1.
    moving = shares >= SHARES[0]
    if not np.any(moving):
        raise WaveformError(f"the edge never reached {SHARES[0]} of its swing")
    edge = shares[np.argmax(moving):]
    fallback = np.max(np.maximum.accumulate(edge) - edge)
    if fallback > WIGGLE:
        raise WaveformError(f"the edge falls back by {fallback:.3f} of its swing")
    return times, shares


def share_times(times, shares):
    """Time of the first crossing of every listed share and the end share."""
    found = {}
    for share in SHARES + (END_SHARE,):
        time = measure.crossing(times, shares, share, times[0])
        if time is None:
            raise WaveformError(f"the edge never reached {share} of its swing")
        found[share] = time
    return found


def averaged(rising, falling):
    """The declared waveform from the share times of both edges, in units of UNIT_PS.

    Share 0 is placed where the line through the 0.1 and 0.2 points meets zero, and that time
    is the origin. Share 1 takes the time of END_SHARE."""
    mean = {share: 0.5 * (rising[share] + falling[share]) for share in rising}
    origin = mean[0.1] - (mean[0.2] - mean[0.1])
    unit = UNIT_PS * 1e-12
    points = [[0.0, 0.0]]
    points += [[round((mean[share] - origin) / unit, 1), share] for share in SHARES]
    points.append([round((mean[END_SHARE] - origin) / unit, 1), 1.0])
    try:
        measure.check_waveform(points)
    except measure.MeasureError as error:
        raise WaveformError(f"the averaged edge is no waveform: {error}") from None
    return points


def toml_line(points):
    def number(value):
        return f"{value:g}"
    return "waveform = [" + ", ".join(f"[{number(time)}, {number(share)}]" for time, share in points) + "]"


def edges(times, values, rise, fall, stop):
    rising = share_times(*normalise(times, values, rise, fall))
    falling = share_times(*normalise(times, values, fall, stop))
    return rising, falling


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wucml.char.waveform",
                                     description="The declared driver edge: a cml_buf output in a chain, "
                                                 "rising and falling edges averaged")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="build/char/waveform")
    args = parser.parse_args(argv)
    try:
        paths = netlists(args.build)
        config, corners, _ = read_config(args.config)
        if CORNER not in corners:
            raise WaveformError(f"the specification has no corner {CORNER}")
        kit_folder()
        root = str(pdk_root())
        text, rise, fall, stop = deck(corners[CORNER], buf_fixture(config), paths, root)
        run_ngspice(Path(args.out), "waveform", text, root)
        data = measure.read_wrdata(Path(args.out) / "waveform.txt", 1)
        rising, falling = edges(data[:, 0], data[:, 1], rise, fall, stop)
        points = averaged(rising, falling)
    except (WaveformError, LibertyError, KitError, measure.MeasureError, OSError) as error:
        print(f"wucml.char.waveform: {error}", file=sys.stderr)
        return 1

    slews = [(edge[0.8] - edge[0.2]) * 1e12 for edge in (rising, falling)]
    print(f"# Y rises in {slews[0]:.1f} ps and falls in {slews[1]:.1f} ps (20 to 80%), "
          f"{LOAD_FF} fF, {CORNER}; one unit is {UNIT_PS} ps")
    print(toml_line(points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
