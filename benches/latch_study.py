import argparse
import math
import os
import re
import shutil
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import study  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "latch_study.inc"
SOURCES = (ROOT / "cdl" / "cml_bias.cdl", ROOT / "cdl" / "cml_buf.cdl")
RUNS = ROOT / "build" / "latch_study"
CELLS = RUNS / "cells"
TIMEOUT_S = 900             # hang guard, a run this long fails
JOBS_MOST = 4

CORNERS = {
    "tt": [".param vdd=1.2", ".temp 25", ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ"],
    "ss": [".param vdd=1.08", ".temp 125", ".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs"],
}


# ROWS
# A row is a core, the clock drive in front of it and the parameters of both.
Row = namedtuple("Row", "core clock parameters")
FINGER_UM = 2

# Wiring of cml_and2 at commit 605d58a (signoff extract, capacitor lines summed per net), mapped
# onto the latch by what each net joins: Q and Q_N take Y's, the busier output, the nodes under
# the track and hold pairs take P's, the tail node T's, the shifted clock gates BS's (the larger
# of the two) and the shift tail S's from commit 35c9a65. The pins keep 5 fF, as no extracted
# figure covers a pin bus. A core on two tails has two of everything, so Q carries twice Y's.
WIRES = {"wire_q": "4.18f", "wire_pair": "4.07f", "wire_t": "5.06f"}
SHIFT_WIRES = {"wire_cks": "4.41f", "wire_s": "10.84f"}
WIRE_PIN = "5f"
# high VDD - 0.1 V and low VDD - 0.45 V from a pin pair of 0.3 V
IDEAL = {"ideal_gain": 0.35 / 0.3, "ideal_shift": 0.1}
# the shift stages of benches/headroom.py, by current in uA
SHIFTS = {
    200: {"shift_tail_w": "16u", "shift_tail_ng": 8, "shift_w": "4u", "shift_ng": 2,
          "shift_load_w": "0.5u", "shift_load_l": "3.4u", "drop_w": "0.5u", "drop_l": "0.5u"},
    300: {"shift_tail_w": "24u", "shift_tail_ng": 12, "shift_w": "4u", "shift_ng": 2,
          "shift_load_w": "0.5u", "shift_load_l": "2.2u", "drop_w": "1.5u", "drop_l": "0.5u"},
    400: {"shift_tail_w": "32u", "shift_tail_ng": 16, "shift_w": "6u", "shift_ng": 3,
          "shift_load_w": "0.5u", "shift_load_l": "1.8u", "drop_w": "3u", "drop_l": "0.5u"},
}
TAILS = {"latch_core": ("xcore.vtail",), "latch_dual": ("xcore.xa.vtail", "xcore.xb.vtail"),
         "latch_split": ("xcore.vtail", "xcore.vtail_b")}
CORE_NAMES = {"latch_core": "", "latch_dual": "dual_", "latch_split": "split_"}
CLOCK_NAMES = {"clock_pin": "pin", "clock_ideal": "ideal", "clock_shift": "shift"}


def widths(hold, track, clock, clock_n=None):
    parameters = dict(WIRES)
    for name, width in (("hold", hold), ("track", track), ("clock", clock),
                        ("clock_n", clock if clock_n is None else clock_n)):
        parameters[f"{name}_w"] = f"{width:g}u"
        parameters[f"{name}_ng"] = math.ceil(width / FINGER_UM)
    return parameters


def row_name(core, drive, hold, track, clock, clock_n=None):
    clock_text = f"c{clock:g}" if clock_n in (None, clock) else f"c{clock:g}n{clock_n:g}"
    return f"{CORE_NAMES[core]}{drive}_h{hold:g}_t{track:g}_{clock_text}"


def make_rows():
    rows = {}

    def add(core, clock, drive, extra, hold, track, clock_w, clock_n=None):
        name = row_name(core, drive, hold, track, clock_w, clock_n)
        rows[name] = Row(core, clock, {**widths(hold, track, clock_w, clock_n), **extra})

    # classic core, clock at the pin level
    for hold in (8, 10, 12):
        for track in (4, 6, 8):
            for clock, clock_n in ((6, 6), (8, 8), (12, 12), (4, 8), (6, 10)):
                add("latch_core", "clock_pin", "pin", {}, hold, track, clock, clock_n)

    # classic core behind a shift stage inside the latch
    for current, shift in SHIFTS.items():
        for hold in (6, 8):
            for track in (4, 6):
                for clock, clock_n in ((6, 6), (8, 8), (4, 8)):
                    add("latch_core", "clock_shift", f"shift{current}", {**shift, **SHIFT_WIRES},
                        hold, track, clock, clock_n)

    # two unit tails
    for core in ("latch_dual", "latch_split"):
        for hold in (8, 10, 12):
            for track in (4, 6):
                for clock in (6, 8):
                    add(core, "clock_pin", "pin", {}, hold, track, clock)

    # bounds on any shift stage
    add("latch_core", "clock_ideal", "ideal", IDEAL, 6, 6, 12)
    add("latch_core", "clock_ideal", "ideal", IDEAL, 8, 6, 6)
    return rows


ROWS = make_rows()


# AREA
# Width from finger counts at the template's pitches. Every band lays its strips and resistors
# side by side with a gap between neighbours and at both cell edges, and the widest band sets
# the cell. This reads 18 sites for cml_buf (drawn 19) and 76 for cml_and2 (drawn 79).
SITE_UM = 0.48
PITCH_UM = {0.13: 0.51, 0.5: 0.88}
STRIP_UM = 0.3
GAP_UM = 0.5


def band_um(strips, resistors=()):
    fingers = sum(count * PITCH_UM[length] for count, length in strips)
    items = len(strips) + len(resistors)
    return fingers + STRIP_UM * len(strips) + sum(resistors) + GAP_UM * (items + 1)


def sites(bands):
    width = max(band_um(*band) for band in bands)
    return math.ceil(width / SITE_UM - 1e-9)


def bands(row):
    core, clock, parameters = ROWS[row]
    copies = 2 if core == "latch_dual" else 1
    tails = 2 if core == "latch_split" else 1
    pair = [(2 * parameters[f"{name}_ng"], 0.13) for name in ("track", "hold")]
    clocks = [(parameters["clock_ng"] + parameters["clock_n_ng"], 0.13)]
    if core == "latch_split":
        clocks = [(2 * parameters["clock_ng"], 0.13), (2 * parameters["clock_n_ng"], 0.13)]
    load = ([(2 * copies, 0.13)], [0.5] * 2 * copies)
    tail_fingers = 8 * copies * tails
    tail = ([(tail_fingers, 0.5)], [])
    if clock == "clock_shift":
        width = float(parameters["drop_w"].rstrip("u"))
        load_w = float(parameters["shift_load_w"].rstrip("u"))
        tail = ([(tail_fingers + parameters["shift_tail_ng"], 0.5),
                 (2 * parameters["shift_ng"], 0.13)], [width, load_w, load_w])
    return [load, ((pair + clocks) * copies, []), tail]


# FIGURES
FIGURES = ["track low_v", "track high_v", "held swing_v", "start cr_v", "start cf_v",
           "cell track_ua", "cell held_ua", "gate high_v", "gate low_v",
           "delay d_rise", "delay d_fall", "delay ck_rise", "delay ck_fall"]
HEADS = ("track", "held", "start", "tail", "cell", "gate", "delay")
FAILURE = re.compile(r"^\s*Error\b|failed!|is not available|no such vector", re.IGNORECASE)


def tail_figures(core):
    return [f"tail {index} {state}_ua" for index in range(len(TAILS[core]))
            for state in ("track", "held")]


def figures(log, core="latch_core"):
    return study.figures(log, HEADS, FIGURES + tail_figures(core))


# LATCH DECK
# Chains, each from its own DC operating point:
#   chain  D source          CK source  edge at the latch
#   dr     rises at hold     high       D to Q, Q rises
#   df     falls at hold     high       D to Q, Q falls
#   cr     high              rises      CK to Q, Q held low until then
#   cf     low               rises      CK to Q, Q held high until then
#   held   falls at flip     falls      none, Q must hold high against D low
# The cr and cf chains start with Q forced by .ic against D, then hold it for 1 ns before the
# edge. A .nodeset there was not kept, and the DC solution came out with Q = D.
CHAINS = {"dr": ("rise fall", "high low"), "df": ("fall rise", "high low"),
          "cr": ("high low", "rise fall"), "cf": ("low high", "rise fall"),
          "held": ("late_fall late_rise", "fall rise")}

SOURCES_DECK = """\
.param hold=1n edge=20p flip=0.1n settle=1n
.param low={vdd - 0.3}
.csparam hold={hold}
.csparam judge={hold + flip + settle}
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 {low}
vrise rise 0 pwl(0 {low} {hold} {low} {hold + edge} {vdd})
vfall fall 0 pwl(0 {vdd} {hold} {vdd} {hold + edge} {low})
vlate_rise late_rise 0 pwl(0 {low} {hold + flip} {low} {hold + flip + edge} {vdd})
vlate_fall late_fall 0 pwl(0 {vdd} {hold + flip} {vdd} {hold + flip + edge} {low})
.ic v(xchain_cr.q)={low} v(xchain_cr.q_n)={vdd} v(xchain_cf.q)={vdd} v(xchain_cf.q_n)={low}
.tran 2p {hold + flip + settle + 20p}
"""

CONTROL_LATCH = """\
.control
set num_threads=1
run
let before = hold - 20p
let out_dr = v(xchain_dr.q) - v(xchain_dr.q_n)
let out_df = v(xchain_df.q) - v(xchain_df.q_n)
let out_cr = v(xchain_cr.q) - v(xchain_cr.q_n)
let out_cf = v(xchain_cf.q) - v(xchain_cf.q_n)
let out_held = v(xchain_held.q) - v(xchain_held.q_n)
let in_dr = v(xchain_dr.d) - v(xchain_dr.d_n)
let in_df = v(xchain_df.d) - v(xchain_df.d_n)
let ck_cr = v(xchain_cr.ck) - v(xchain_cr.ck_n)
let ck_cf = v(xchain_cf.ck) - v(xchain_cf.ck_n)

* SWINGS AND CURRENTS
meas tran track_low find out_dr at=$&before
meas tran track_high find out_df at=$&before
meas tran held_at find out_held at=$&judge
meas tran start_cr find out_cr at=$&before
meas tran start_cf find out_cf at=$&before
meas tran cell_track find i(v.xchain_dr.vcell) at=$&before
meas tran cell_held find i(v.xchain_held.vcell) at=$&judge
let low_v = -track_low
let cr_v = -start_cr
let cell_track_ua = 1e6 * cell_track
let cell_held_ua = 1e6 * cell_held
echo "track low_v = $&low_v high_v = $&track_high"
echo "held swing_v = $&held_at"
echo "start cr_v = $&cr_v cf_v = $&start_cf"
echo "cell track_ua = $&cell_track_ua held_ua = $&cell_held_ua"
{tails}
* CLOCK GATES, CK HIGH
meas tran gate_high find v(xchain_dr.xlatch.cks) at=$&before
meas tran gate_low find v(xchain_dr.xlatch.cks_n) at=$&before
echo "gate high_v = $&gate_high low_v = $&gate_low"

* ARCS
meas tran d_rise trig in_dr val=0 rise=1 targ out_dr val=0 rise=1
meas tran d_fall trig in_df val=0 fall=1 targ out_df val=0 fall=1
meas tran ck_rise trig ck_cr val=0 rise=1 targ out_cr val=0 rise=1
meas tran ck_fall trig ck_cf val=0 rise=1 targ out_cf val=0 fall=1
let d_rise_ps = 1e12 * d_rise
let d_fall_ps = 1e12 * d_fall
let ck_rise_ps = 1e12 * ck_rise
let ck_fall_ps = 1e12 * ck_fall
echo "delay d_rise = $&d_rise_ps ps"
echo "delay d_fall = $&d_fall_ps ps"
echo "delay ck_rise = $&ck_rise_ps ps"
echo "delay ck_fall = $&ck_fall_ps ps"
.endc
"""


def control_latch(core):
    lines = []
    for index, source in enumerate(TAILS[core]):
        lines += [f"meas tran tail{index}_track find i(v.xchain_dr.xlatch.{source}) at=$&before",
                  f"meas tran tail{index}_held find i(v.xchain_held.xlatch.{source}) at=$&judge",
                  f"let tail{index}_track_ua = 1e6 * tail{index}_track",
                  f"let tail{index}_held_ua = 1e6 * tail{index}_held",
                  f'echo "tail {index} track_ua = $&tail{index}_track_ua '
                  f'held_ua = $&tail{index}_held_ua"']
    return CONTROL_LATCH.replace("{tails}", "\n".join(lines))


# The latch as a cell: its clock drive, its core and the wiring of its pins.
def latch_subcircuit(row):
    core, clock, _ = ROWS[row]
    return "\n".join([
        ".subckt latch d d_n ck ck_n q q_n vbn vbp vdd vss",
        f"xclock ck ck_n cks cks_n vbn vdd vss {clock}",
        f"xcore d d_n cks cks_n q q_n vbn vbp vdd vss {core}",
        *(f"cwire_{net} {net} 0 {WIRE_PIN}" for net in ("d", "d_n", "ck", "ck_n")),
        ".ends"])


def head_lines(title, row, corner, folder):
    parameters = ROWS[row].parameters
    includes = [os.path.relpath(path, folder) for path in
                (CELLS / "cml_bias.cdl", CELLS / "cml_buf.cdl", BENCH)]
    return [title, *CORNERS[corner],
            ".param " + " ".join(f"{name}={value}" for name, value in parameters.items()),
            *(f".include {include}" for include in includes), latch_subcircuit(row)]


def latch_deck(row, corner, folder):
    lines = head_lines(f"latch_study {row} {corner}", row, corner, folder)
    lines.append(SOURCES_DECK.rstrip())
    for chain, (d_sources, ck_sources) in CHAINS.items():
        lines.append(f"xchain_{chain} {d_sources} {ck_sources} vdd latch_chain")
    lines += [control_latch(ROWS[row].core).rstrip(), ".end"]
    return "\n".join(lines) + "\n"


# DIVIDER DECK
CYCLES = 16                 # clock periods in a run
JUDGED = 8                  # last clock periods judged
SWING_LEAST_V = 0.1
PERIOD_TOLERANCE = 0.1
WAVE = "divider.txt"


def divider_deck(row, corner, frequency_ghz, folder):
    period = 1e-9 / frequency_ghz
    lines = head_lines(f"latch_study divider {row} {corner} {frequency_ghz} GHz", row, corner,
                       folder)
    lines += [f".param period={period:.6e} edge=20p",
              ".param low={vdd - 0.3}",
              "vdd vdd 0 {vdd}",
              "vclock clock 0 pulse({low} {vdd} 0 {edge} {edge} {period/2 - edge} {period})",
              "vclock_n clock_n 0 pulse({vdd} {low} 0 {edge} {edge} {period/2 - edge} {period})",
              "xdivider clock clock_n vdd divider",
              # set state, consistent with CK low: master transparent, slave holding
              ".ic v(xdivider.sq)={vdd} v(xdivider.sq_n)={low} "
              "v(xdivider.mq)={low} v(xdivider.mq_n)={vdd}",
              f".tran 2p {CYCLES * period:.6e}",
              ".control", "set num_threads=1", "run",
              "let out = v(xdivider.sq) - v(xdivider.sq_n)",
              f"wrdata {WAVE} out", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wave(text):
    times, values = [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            time, value = (float(word) for word in words)
        except ValueError:
            raise study.FigureError(f"wave line '{line.strip()}' is not TIME VALUE") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise study.FigureError(f"wave line '{line.strip()}' is not finite")
        if times and time < times[-1]:
            raise study.FigureError(f"wave goes back in time at {time:.4e}")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise study.FigureError("wave is empty")
    return times, values


def crossings(times, values, direction):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < 0 <= after) if direction > 0 else (before > 0 >= after):
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


Division = namedtuple("Division", "divides swing_v period_ps")


def judge(times, values, period):
    start = times[-1] - JUDGED * period
    if times[0] > start:
        raise study.FigureError(f"wave starts at {times[0]:.4e}, after the judged window")
    window = [(time, value) for time, value in zip(times, values) if time >= start]
    judged_times = [time for time, _ in window]
    judged_values = [value for _, value in window]
    swing = min(max(judged_values), -min(judged_values))

    rises = crossings(judged_times, judged_values, 1)
    falls = crossings(judged_times, judged_values, -1)
    # JUDGED clock periods hold JUDGED / 2 output periods
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    expected = 2 * period
    right = (len(periods) >= JUDGED // 2 - 1 and abs(len(rises) - len(falls)) <= 1
             and all(abs(measured / expected - 1) <= PERIOD_TOLERANCE for measured in periods))
    mean_ps = 1e12 * sum(periods) / len(periods) if periods else math.nan
    return Division(right and swing >= SWING_LEAST_V, swing, mean_ps)


def highest(divisions):
    dividing = [frequency for frequency, division in divisions.items() if division.divides]
    return max(dividing) if dividing else None


# RUNS
def run_latch(row, corner, ngspice, spiceinit):
    folder = RUNS / f"latch_{row}_{corner}"
    log = study.run(folder, "study", latch_deck(row, corner, folder), ngspice, spiceinit, FAILURE,
                    TIMEOUT_S)
    return figures(log, ROWS[row].core)


def run_divider(row, corner, frequency_ghz, ngspice, spiceinit):
    folder = RUNS / f"divider_{row}_{corner}_{frequency_ghz:g}"
    study.run(folder, "study", divider_deck(row, corner, frequency_ghz, folder), ngspice, spiceinit,
              FAILURE, TIMEOUT_S)
    path = folder / WAVE
    if not path.is_file():
        raise study.FigureError(f"{WAVE} is missing")
    return judge(*wave(path.read_text()), 1e-9 / frequency_ghz)


# SPECIFICATION
# Each row's limits, and the figures it judges. A latch holds its state when the swing held
# against an opposite D at ss reaches the row's floor.
LIMITS = {"latch_swing": (0.25, 0.35), "latch_tail": (180, 220), "latch_delay_d": (None, 50),
          "latch_delay_ck": (None, 60)}
HELD_LEAST_V = LIMITS["latch_swing"][0]
BOUNDS = {name for name, row in ROWS.items() if row.clock == "clock_ideal"}


def tails(values):
    return [value for name, value in values.items() if name.startswith("tail ")]


def judged(values):
    return {"latch_swing": [values["track low_v"], values["track high_v"], values["held swing_v"]],
            "latch_tail": tails(values),
            "latch_delay_d": [values["delay d_rise"], values["delay d_fall"]],
            "latch_delay_ck": [values["delay ck_rise"], values["delay ck_fall"]]}


# The share of its limit by which a row's worst figure misses it, 0 inside.
def misses(values):
    found = {}
    for row, figures_of_row in judged(values).items():
        least, most = LIMITS[row]
        worst = 0.0
        for value in figures_of_row:
            if least is not None and value < least:
                worst = max(worst, (least - value) / least)
            if most is not None and value > most:
                worst = max(worst, (value - most) / most)
        found[row] = worst
    return found


def current(values):
    return max(values["cell track_ua"], values["cell held_ua"])


# The latch nearest every row: among those that hold their state at ss, the least worst miss
# over rows and corners, then the least sum of each row's worse miss, then the least current
# at tt. The worst miss comes first so that no row is left far out for another to pass.
def nearest(results):
    ranked = []
    for row in sorted({row for row, _ in results} - BOUNDS):
        if any((row, corner) not in results for corner in CORNERS):
            continue
        if results[(row, "ss")]["held swing_v"] < HELD_LEAST_V:
            continue
        worse = [max(misses(results[(row, corner)])[name] for corner in CORNERS)
                 for name in LIMITS]
        ranked.append(((round(max(worse), 9), round(sum(worse), 9),
                        current(results[(row, "tt")])), row))
    return min(ranked)[1] if ranked else None


# TABLES
LATCH_HEADER = ["row", "corner", "clock gate high/low (V)", "track swing (V)", "held swing (V)",
                "held at CK edge (V)", "tail (uA)", "cell (uA)", "D to Q rise/fall (ps)",
                "D to Q worst (ps)", "CK to Q rise/fall (ps)", "CK to Q worst (ps)", "sites"]


def latch_line(row, corner, values):
    currents = tails(values)
    d_arcs = (values["delay d_rise"], values["delay d_fall"])
    ck_arcs = (values["delay ck_rise"], values["delay ck_fall"])
    cells = [row, corner,
             f"{values['gate high_v']:.3f}/{values['gate low_v']:.3f}",
             f"{min(values['track low_v'], values['track high_v']):.3f}",
             f"{values['held swing_v']:.3f}",
             f"{min(values['start cr_v'], values['start cf_v']):.3f}",
             f"{min(currents):.0f}-{max(currents):.0f}",
             f"{current(values):.0f}",
             f"{d_arcs[0]:.1f}/{d_arcs[1]:.1f}", f"{max(d_arcs):.1f}",
             f"{ck_arcs[0]:.1f}/{ck_arcs[1]:.1f}", f"{max(ck_arcs):.1f}",
             f"{sites(bands(row))}"]
    return study.line(cells)


DIVIDER_HEADER = ["row", "corner", "highest dividing clock (GHz)", "swing there (V)",
                  "failing clocks (GHz)"]


def divider_line(row, corner, divisions):
    top = highest(divisions)
    failing = sorted(frequency for frequency, division in divisions.items()
                     if not division.divides)
    cells = [row, corner, "none" if top is None else f"{top:g}",
             "-" if top is None else f"{divisions[top].swing_v:.3f}",
             " ".join(f"{frequency:g}" for frequency in failing) or "none"]
    return study.line(cells)


def sweep(text):
    first, last, step = (float(part) for part in text.split(":"))
    count = round((last - first) / step)
    return [round(first + index * step, 6) for index in range(count + 1)]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Latch and divider study on the schematic")
    parser.add_argument("--jobs", type=int, default=JOBS_MOST)
    parser.add_argument("--rows", default=",".join(ROWS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--dividers", default="", help="rows to divide with, none by default")
    parser.add_argument("--sweep", default="2:8:0.5", help="first:last:step in GHz")
    options = parser.parse_args(arguments)
    rows = study.choose(options.rows, ROWS, "row") if options.rows else []
    dividers = study.choose(options.dividers, ROWS, "row") if options.dividers else []
    corners = study.choose(options.corners, CORNERS, "corner")
    frequencies = sweep(options.sweep)

    ngspice, spiceinit = study.simulator()
    study.require((spiceinit, *SOURCES))
    # Runs read their own copy of the cells, so that a rebuild does not change them midway.
    CELLS.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        shutil.copy(source, CELLS / source.name)

    jobs = [(run_latch, row, corner, ngspice, spiceinit) for row in rows for corner in corners]
    jobs += [(run_divider, row, corner, frequency, ngspice, spiceinit)
             for row in dividers for corner in corners for frequency in frequencies]
    results = study.attempts(jobs, min(options.jobs, JOBS_MOST))

    errors = [" ".join(str(part) for part in job[1:-2]) + f": {error}"
              for job, _, error in results if error]
    latches = {(job[1], job[2]): values for job, values, _ in results
               if values and job[0] is run_latch}
    if latches:
        print(study.table(LATCH_HEADER, [latch_line(row, corner, values)
                                         for (row, corner), values in latches.items()]))
        print(f"nearest every latch row with its state held at ss: {nearest(latches)}")
    divisions = {}
    for job, division, _ in results:
        if division and job[0] is run_divider:
            divisions.setdefault((job[1], job[2]), {})[job[3]] = division
    if divisions:
        print(study.table(DIVIDER_HEADER, [divider_line(row, corner, found)
                                           for (row, corner), found in divisions.items()]))
    if errors:
        sys.exit("latch study failed\n" + "\n".join(errors))


if __name__ == "__main__":
    main()
