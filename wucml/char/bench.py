import math
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

from ..kit import KitError, kit_folder, pdk_root
from .arcs import ArcError, read_arcs, worst
from .liberty import read_corners
from .pex import ROOT, split_instance, subcircuit

SWING = 0.3                             # V, every CML pin
FRACTION = 0.8                          # of the settled swing, for the toggle criterion
TOGGLE_LOW, TOGGLE_HIGH = 2e9, 32e9     # Hz, the bisection's bracket
TOGGLE_STEPS = 8
TOGGLE_PERIODS = 6
# Holding each state twice as long moves no delay by as much as 0.1 ps. From 0.5 ns to 1 ns
# the AND2's swing still grew by up to 2%.
HOLD = 1e-9                             # s, each settled state
EDGE = 20e-12                           # s, the ideal sources' ramps
MAX_STEP = 5e-12
TIMEOUT = 600                           # s, a hung run fails
LN2 = math.log(2)


class CharError(RuntimeError):
    pass


class Cell(NamedTuple):
    levels: dict                        # pair level -> input pin
    states: tuple                       # settled input states, each a dict of pin -> 0 or 1
    sequence: tuple                     # (time in holds, pin, value) steps of the delay deck


CORNERS = read_corners(ROOT / "signoff" / "wucml.limits.toml")

# The inputs step from the operating point to each state in turn, one hold apiece. The AND2
# runs AB = 10, 11, 01, 11, 10, 00. B rises into A = 1 first, from the operating point, because
# the node between its pairs floats while B is low and keeps drifting for tens of nanoseconds,
# and the arc is slowest from the settled state.
CELLS = {
    "cml_buf": Cell({"upper": "A"},
                    ({"A": 1}, {"A": 0}),
                    ((0, "A", 1), (1, "A", 0), (2, "A", 1))),
    "cml_and2": Cell({"upper": "A", "lower": "B"},
                     ({"A": 1, "B": 0}, {"A": 1, "B": 1}, {"A": 0, "B": 1}, {"A": 0, "B": 0}),
                     ((0, "A", 1), (0, "B", 0), (1, "B", 1), (2, "A", 0), (3, "A", 1), (4, "B", 0),
                      (5, "A", 0))),
}

FIGURE = re.compile(r"^\s*(swing_v|tail_ua|static_v|toggle_v)\s*=\s*(\S*)\s*$")
TAU = re.compile(r"^\s*tau\s+(upper|lower)\s+(\w+)\s+(rise|fall)\s+(\S*)\s+ps\s*$")
TROUBLE = re.compile(r"(?i)^\s*error\b|\bfailed\b|^\s*fatal")


def kit_root():
    try:
        kit_folder()
    except KitError as error:
        raise CharError(str(error)) from None
    return str(pdk_root())


# NETLISTS

def rename(text, cell, name):
    """The netlist with subcircuit cell renamed, so that a second netlist of it can sit beside."""
    header = re.compile(rf"(?im)^(\.subckt\s+){re.escape(cell)}(?=\s)")
    if len(header.findall(text)) != 1:
        raise CharError(f"the netlist of {cell} must hold exactly one .subckt {cell}")
    text = header.sub(rf"\g<1>{name}", text)
    return re.sub(rf"(?im)^(\.ends\s+){re.escape(cell)}\b", rf"\g<1>{name}", text)


def loads(text, cell):
    """The output loads of a cell: PMOS on VBP between VDD and Y or Y_N."""
    _, body = subcircuit(text, cell, f"netlist of {cell}")
    names = {"Y": [], "Y_N": []}
    for line in body:
        if line[0] not in "xX":
            continue
        name, nodes, model, _ = split_instance(line)
        if model != "sg13_lv_pmos" or len(nodes) != 4 or nodes[1] != "VBP":
            continue
        channel = {nodes[0], nodes[2]}
        for output in names:
            if channel == {"VDD", output}:
                names[output].append(name.lower())
    for output, found in names.items():
        if not found:
            raise CharError(f"no load (PMOS on VBP from VDD to {output}) in the netlist of {cell}")
    return names["Y"] + names["Y_N"]


# DECKS

def header(title, corner, root):
    if corner not in CORNERS:
        raise CharError(f"unknown corner {corner!r}; wucml char knows {', '.join(CORNERS)}")
    c = CORNERS[corner]
    return f"""{title}, {corner}
{c.models(root)}
.option seed=1
.temp {c.temp:g}
.param vdd={c.vdd:g}
"""


def level(value):
    return "{vdd}" if value else f"{{vdd - {SWING}}}"


def pwl(steps, edge=EDGE):
    """A PWL source from (time, value) steps, each change a ramp of edge seconds."""
    points = []
    for time, value in steps:
        if points:
            points += [(time, points[-1][1]), (time + edge, value)]
        else:
            points.append((time, value))
    if len(points) == 1:
        points.append((1.0, points[0][1]))
    return " ".join(f"{time:.6g} {value}" for time, value in points)


def circuit(cell, netlists, sources):
    """Bias, two cml_buf in series driving each input, the cell under test, and a cml_buf load
    that drives another, as in a chain."""
    pins = list(CELLS[cell].levels.values())
    lines = [netlists["cml_bias"], netlists["cml_buf"], rename(netlists["dut"], cell, "dut"),
             "* SUPPLY AND BIAS", "vdd vdd 0 {vdd}", "iref vdd iref 50u",
             "xbias iref vbn vbp vdd 0 cml_bias", "", "* SOURCES THROUGH TWO CML_BUF IN SERIES"]
    for pin in pins:
        true, complement = sources[pin]
        name = pin.lower()
        lines += [f"v{name} {name}0 0 pwl({true})", f"v{name}_n {name}0_n 0 pwl({complement})",
                  f"xfirst_{name} {name}0 {name}0_n {name}_mid {name}_mid_n vbn vbp vdd 0 cml_buf",
                  f"xsecond_{name} {name}_mid {name}_mid_n {name} {name}_n vbn vbp vdd 0 cml_buf"]
    ports = " ".join(f"{pin.lower()} {pin.lower()}_n" for pin in pins)
    lines += ["", "* DEVICE UNDER TEST AND A LOADED CML_BUF LOAD", f"xdut {ports} y y_n vbn vbp vdd 0 dut",
              "xload y y_n z z_n vbn vbp vdd 0 cml_buf", "xnext z z_n w w_n vbn vbp vdd 0 cml_buf", ""]
    return "\n".join(lines) + "\n"


def differential(steps, edge=EDGE):
    """True and complementary PWL strings for one input pin."""
    true = [(time, level(value)) for time, value in steps]
    complement = [(time, level(1 - value)) for time, value in steps]
    return pwl(true, edge), pwl(complement, edge)


def delay_deck(cell, corner, netlists, root):
    bench = CELLS[cell]
    end = HOLD * (max(time for time, _, _ in bench.sequence) + 1)
    sources = {}
    for pin in bench.levels.values():
        steps = [(time * HOLD, value) for time, name, value in bench.sequence if name == pin]
        sources[pin] = differential(steps)
    probes = [f"@n.xdut.{name}.nsg13_lv_pmos[ids]" for name in loads(netlists["dut"], cell)]
    lines = [header(f"wucml char: {cell} swing, tail and arcs, in a chain of cml_buf", corner, root),
             circuit(cell, netlists, sources),
             f".tran {MAX_STEP:.3g} {end:.6g} 0 {MAX_STEP:.3g}",
             ".control", "set num_threads=1", f"save all {' '.join(probes)}", "run",
             "let out = v(y) - v(y_n)", f"let loads = {' + '.join(probes)}", "",
             "* SETTLED STATES, AT THE END OF EACH HOLD"]

    # each state once, read at the end of its first hold
    held, measured = {}, []
    for time in range(int(round(end / HOLD))):
        held.update({name: value for step, name, value in bench.sequence if step == time})
        if held in bench.states and held not in measured:
            measured.append(dict(held))
            at = (time + 1) * HOLD - 10e-12
            label = ",".join(f"{pin}:{value}" for pin, value in held.items())
            lines += [f"* state {label}",
                      f"meas tran level find out at={at:.6g}",
                      f"meas tran current find loads at={at:.6g}",
                      "let swing = abs(level)", "let tail = 1e6 * current",
                      'echo "swing_v = $&swing"', 'echo "tail_ua = $&tail"']
    if len(measured) != len(bench.states):
        raise CharError(f"the delay deck of {cell} reaches {len(measured)} of its {len(bench.states)} states")
    lines += ["", "* ARCS AND OUTPUT TIME CONSTANTS"]
    lines += arc_measures(cell)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def arc_measures(cell):
    bench = CELLS[cell]
    pins = {pin: level for level, pin in bench.levels.items()}
    lines = []
    for time, pin, value in bench.sequence:
        if time == 0:
            continue
        before = {name: held for step, name, held in bench.sequence if step < time}
        side = {name: state for name, state in before.items() if name != pin}
        if not all(side.values()):
            continue                    # the output cannot move
        edge = "rise" if value else "fall"
        start = time * HOLD - 0.1e-9
        final = time * HOLD + HOLD - 10e-12
        label = ",".join(f"{name}:{state}" for name, state in side.items()) or "-"
        key = f"{pins[pin]}_{pin.lower()}_{edge}"
        lines += [f"* {pins[pin]} {pin} {edge}",
                  f"let input_{pin.lower()} = v({pin.lower()}) - v({pin.lower()}_n)",
                  f"meas tran d_{key} trig input_{pin.lower()} val=0 {edge}=1 td={start:.6g} "
                  f"targ out val=0 {edge}=1 td={start:.6g}",
                  f"meas tran final_{key} find out at={final:.6g}",
                  f"let half_{key} = final_{key} / 2",
                  f"meas tran zero_{key} when out=0 {edge}=1 td={start:.6g}",
                  f"meas tran half_at_{key} when out=$&half_{key} {edge}=1 td={start:.6g}",
                  f"let ps_{key} = 1e12 * d_{key}",
                  f"let tau_{key} = 1e12 * (half_at_{key} - zero_{key}) / {LN2:.9f}",
                  f'echo "arc {pins[pin]} {pin} {edge} side {label} $&ps_{key} ps"',
                  f'echo "tau {pins[pin]} {pin} {edge} $&tau_{key} ps"']
    return lines


def toggle_deck(cell, level_name, corner, netlists, frequency, root):
    """The level's input steps high after one hold and toggles at frequency after two, the
    other inputs held high."""
    bench = CELLS[cell]
    if level_name not in bench.levels:
        raise CharError(f"{cell} has no {level_name}-pair input")
    if not frequency > 0:
        raise CharError(f"toggle frequency must be positive, got {frequency!r}")
    pin = bench.levels[level_name]
    period = 1 / frequency
    start = 2 * HOLD
    end = start + TOGGLE_PERIODS * period
    steps = [(0.0, 0), (HOLD, 1)]
    steps += [(start + index * period / 2, index % 2) for index in range(2 * TOGGLE_PERIODS)]
    sources = {name: differential([(0.0, 1)]) for name in bench.levels.values()}
    sources[pin] = differential(steps, min(EDGE, period / 8))
    step = min(MAX_STEP, period / 40)
    lines = [header(f"wucml char: {cell} {level_name}-pair toggle at {frequency / 1e9:.4g} GHz", corner, root),
             circuit(cell, netlists, sources),
             f".tran {step:.3g} {end:.6g} 0 {step:.3g}",
             ".control", "set num_threads=1", "run",
             "let out = v(y) - v(y_n)",
             f"meas tran settled_low find out at={HOLD - 10e-12:.6g}",
             f"meas tran settled_high find out at={start - 10e-12:.6g}",
             f"meas tran top max out from={end - period:.6g} to={end:.6g}",
             f"meas tran bottom min out from={end - period:.6g} to={end:.6g}",
             "let settled = settled_high - settled_low",
             "let reached = top - bottom",
             'echo "static_v = $&settled"',
             'echo "toggle_v = $&reached"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# NGSPICE OUTPUT

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CharError(f"ngspice printed no number for {what} ({text!r})") from None
    if not math.isfinite(value):
        raise CharError(f"ngspice printed {text} for {what}")
    return value


def parse(output, counts):
    """Figures, arcs and time constants from an ngspice log; counts gives how many of each
    figure the deck prints, and any ngspice error or failed measure fails the whole log."""
    for line in output.splitlines():
        if TROUBLE.search(line):
            raise CharError(f"ngspice: {line.strip()}")
    figures = {name: [] for name in counts}
    taus = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            name = match.group(1)
            figures.setdefault(name, []).append(number(match.group(2), name))
        match = TAU.match(line)
        if match:
            key = match.group(1, 2, 3)
            taus[key] = number(match.group(4), "tau " + " ".join(key))
            if taus[key] <= 0:
                raise CharError(f"time constant {' '.join(key)} is {taus[key]} ps")
    for name, count in counts.items():
        if len(figures.get(name, [])) != count:
            raise CharError(f"ngspice printed {len(figures.get(name, []))} {name} lines, the deck makes {count}")
    try:
        arcs = read_arcs(output.splitlines())
    except ArcError as error:
        raise CharError(str(error)) from None
    return figures, arcs, taus


def ngspice(text, folder, name, root):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise CharError(f"no ngspice set-up for the kit at {init}")
    (folder / ".spiceinit").write_text(init.read_text())
    (folder / name).write_text(text)
    env = dict(os.environ, PDK_ROOT=str(root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharError(f"ngspice hung on {folder / name} for {TIMEOUT} s") from None
    (folder / (Path(name).stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharError(f"ngspice failed on {folder / name} (exit {result.returncode})")
    return result.stdout + result.stderr


# MEASUREMENTS

def delays(cell, corner, netlists, folder, root):
    """Swing and tail in every settled state, the worst arc of each pair level and the output
    time constant of every arc."""
    bench = CELLS[cell]
    output = ngspice(delay_deck(cell, corner, netlists, root), folder, "delay.sp", root)
    states = len(bench.states)
    figures, arcs, taus = parse(output, {"swing_v": states, "tail_ua": states})
    try:
        picked = worst(arcs, levels=tuple(bench.levels))
    except ArcError as error:
        raise CharError(str(error)) from None
    missing = [(arc.level, arc.pin, arc.edge) for arc in arcs if (arc.level, arc.pin, arc.edge) not in taus]
    if missing:
        raise CharError(f"no time constant for {missing}")
    return {"swing_v": figures["swing_v"], "tail_ua": figures["tail_ua"], "arcs": arcs,
            "worst": picked, "tau_ps": taus}


def reaches(settled, reached, fraction=FRACTION):
    """Whether the output's peak-to-peak swing under toggling reaches the fraction of its
    settled swing."""
    if not settled > 0:
        raise CharError(f"the settled output swing is {settled} V, so nothing toggles")
    if reached < 0:
        raise CharError(f"a peak-to-peak swing of {reached} V")
    return reached / settled >= fraction


def bisect(passes, low=TOGGLE_LOW, high=TOGGLE_HIGH, steps=TOGGLE_STEPS):
    """Geometric bisection over exactly `steps` midpoints; returns the bracket (highest
    frequency seen to pass, lowest seen to fail). An end is simulated only when no midpoint
    fell on its side, so a result is always bracketed by two runs."""
    if not 0 < low < high:
        raise CharError(f"the toggle bracket must be 0 < low < high, got {low} and {high}")
    if not isinstance(steps, int) or steps < 1:
        raise CharError(f"the bisection needs a whole number of steps, got {steps!r}")
    good, bad = low, high
    passed = failed = False
    for _ in range(steps):
        middle = math.sqrt(good * bad)
        if passes(middle):
            good, passed = middle, True
        else:
            bad, failed = middle, True
    if not passed and not passes(low):
        raise CharError(f"the output misses the criterion even at {low / 1e9:g} GHz")
    if not failed and passes(high):
        raise CharError(f"the output still meets the criterion at {high / 1e9:g} GHz")
    return good, bad


def toggle(cell, level_name, corner, netlists, folder, root, low=TOGGLE_LOW, high=TOGGLE_HIGH,
           steps=TOGGLE_STEPS):
    runs = []

    def passes(frequency):
        name = f"toggle_{len(runs):02d}.sp"
        text = toggle_deck(cell, level_name, corner, netlists, frequency, root)
        figures, _, _ = parse(ngspice(text, folder, name, root), {"static_v": 1, "toggle_v": 1})
        result = reaches(figures["static_v"][0], figures["toggle_v"][0])
        runs.append((frequency, figures["toggle_v"][0] / figures["static_v"][0], result))
        return result

    good, bad = bisect(passes, low, high, steps)
    return {"toggle_hz": good, "bracket_hz": (good, bad), "runs": runs}


def hand_toggle(tau, fraction=FRACTION):
    """Square-wave frequency at which a single pole of time constant tau, switched fully at each
    edge, keeps the fraction of its swing peak to peak: tanh(1 / (4 f tau)) = fraction."""
    if not tau > 0 or not 0 < fraction < 1:
        raise CharError(f"hand toggle needs tau > 0 and 0 < fraction < 1, got {tau} and {fraction}")
    return 1 / (4 * tau * math.atanh(fraction))
