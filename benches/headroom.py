import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "headroom.inc"
CELLS = (ROOT / "build" / "cdl" / "cml_bias.cdl", ROOT / "build" / "cdl" / "cml_buf.cdl")
RUNS = ROOT / "build" / "headroom"
TIMEOUT_S = 600             # hang guard, a run this long fails

CORNERS = {
    "tt": [".param vdd=1.2", ".temp 25", ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ"],
    "ss": [".param vdd=1.08", ".temp 125", ".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs"],
}

# ROWS
Row = namedtuple("Row", "drive parameters")
CORE = {"upper_w": "8u", "upper_ng": 4, "lower_b_w": "8u", "lower_b_ng": 4,
        "lower_bn_w": "8u", "lower_bn_ng": 4, "bleed_w": 0,
        "wire_y": 0, "wire_yn": 0, "wire_p": 0, "wire_t": 0, "wire_bs": 0, "wire_bsn": 0}
RPPD = {"load_w": "0.5u", "drop_w": "0.5u", "forward_c": 0}
SHIFT200 = {**RPPD, "shift_tail_w": "16u", "shift_tail_ng": 8, "shift_w": "4u", "shift_ng": 2,
            "load_l": "3.4u", "drop_l": "0.5u"}
SHIFT300 = {**RPPD, "shift_tail_w": "24u", "shift_tail_ng": 12, "shift_w": "4u", "shift_ng": 2,
            "load_l": "2.7u", "drop_l": "0.5u"}
# capacitor lines of the cell's signoff extract netlist at commit 19c212d, summed per net
WIRED = {"wire_y": "5.9f", "wire_yn": "2.1f", "wire_p": "4.2f", "wire_t": "5.7f",
         "wire_bs": "4.2f", "wire_bsn": "3.9f"}
NARROW_BN = {"lower_bn_w": "4u", "lower_bn_ng": 2}
# the same, for the 79-site cell drawn with shift500_bn4_u6
WIRED_79 = {"wire_y": "4.52f", "wire_yn": "2.02f", "wire_p": "4.07f", "wire_t": "5.06f",
            "wire_bs": "4.41f", "wire_bsn": "3.41f"}
NARROW_UPPER = {"upper_w": "6u", "upper_ng": 3}
SHIFT400 = {**RPPD, "shift_tail_w": "32u", "shift_tail_ng": 16, "shift_w": "6u", "shift_ng": 3,
            "load_l": "1.8u", "drop_l": "0.5u", "drop_w": "3u"}
SHIFT500 = {**RPPD, "shift_tail_w": "40u", "shift_tail_ng": 20, "shift_w": "6u", "shift_ng": 3,
            "load_l": "1.4u", "drop_l": "0.5u", "drop_w": "3u"}
# 1 um loads keep the rppd inside its current rating (1.2 mA per um of width) with 600 uA
SHIFT600 = {**RPPD, "shift_tail_w": "48u", "shift_tail_ng": 24, "shift_w": "6u", "shift_ng": 3,
            "load_w": "1u", "load_l": "2.5u", "drop_l": "0.5u", "drop_w": "6u"}

ROWS = {
    "pin8": Row("drive_pin", CORE),
    "pin24": Row("drive_pin", {**CORE, "lower_b_w": "24u", "lower_b_ng": 12,
                                "lower_bn_w": "24u", "lower_bn_ng": 12}),
    "follower": Row("drive_follower", {**CORE, "follower_w": "4u", "follower_ng": 2,
                                       "sink_w": "4u", "sink_ng": 2}),
    "shift_pmos": Row("drive_shift_pmos", {**CORE, "shift_tail_w": "16u", "shift_tail_ng": 8,
                                           "shift_w": "4u", "shift_ng": 2, "drop_l": "1.2u"}),
    # 19.42 um of rppd at 0.5 um reads 10.0 kohm at tt
    "rc_shift": Row("drive_resistive", {**CORE, "series_l": "19.42u", "forward_c": "250f",
                                        "sink_w": "0.8u", "sink_ng": 1}),
    "shift100": Row("drive_shift", {**CORE, **RPPD, "shift_tail_w": "8u", "shift_tail_ng": 4,
                                    "shift_w": "4u", "shift_ng": 2, "load_l": "7.2u",
                                    "drop_l": "1.0u"}),
    "shift200": Row("drive_shift", {**CORE, **SHIFT200}),
    "shift300": Row("drive_shift", {**CORE, **SHIFT300}),
    "shift200_bleed": Row("drive_shift", {**CORE, **SHIFT200, "bleed_w": "2u"}),
    # the lower pair's gates as shift200 sets them, with no shift stage in the way
    "ideal": Row("drive_ideal", {**CORE, "ideal_shift": 0.1, "ideal_gain": 1.3}),
    "ideal_pin_swing": Row("drive_ideal", {**CORE, "ideal_shift": 0.1, "ideal_gain": 1.0}),
    # SPEED LEVERS, WITH THE DRAWN CELL'S WIRING
    "shift200_wired": Row("drive_shift", {**CORE, **SHIFT200, **WIRED}),
    "ideal_wired": Row("drive_ideal", {**CORE, **WIRED, "ideal_shift": 0.1, "ideal_gain": 1.3}),
    "ideal_bn4": Row("drive_ideal", {**CORE, **NARROW_BN, "ideal_shift": 0.1, "ideal_gain": 1.3}),
    "ideal_bn4_wired": Row("drive_ideal", {**CORE, **NARROW_BN, **WIRED, "ideal_shift": 0.1,
                                           "ideal_gain": 1.3}),
    "shift200_bn4": Row("drive_shift", {**CORE, **SHIFT200, **NARROW_BN, **WIRED}),
    "shift300_bn4": Row("drive_shift", {**CORE, **SHIFT300, **NARROW_BN, **WIRED}),
    "shift300_bn4_ff100": Row("drive_shift", {**CORE, **SHIFT300, **NARROW_BN, **WIRED,
                                              "forward_c": "100f"}),
    "shift300_bn45_ff200": Row("drive_shift", {**CORE, **SHIFT300, **WIRED, "lower_bn_w": "4.5u",
                                               "lower_bn_ng": 3, "forward_c": "200f"}),
    # wider drops hold the lower gate's high level near shift200's as the current grows
    "shift300_bn4_level": Row("drive_shift", {**CORE, **SHIFT300, **NARROW_BN, **WIRED,
                                              "load_l": "2.2u", "drop_w": "1.5u"}),
    "shift400_bn4": Row("drive_shift", {**CORE, **SHIFT400, **NARROW_BN, **WIRED}),
    "shift400_bn4_u6": Row("drive_shift", {**CORE, **SHIFT400, **NARROW_BN, **NARROW_UPPER,
                                           **WIRED}),
    "shift500_bn4_u6": Row("drive_shift", {**CORE, **SHIFT500, **NARROW_BN, **NARROW_UPPER,
                                           **WIRED}),
    "shift500_drawn": Row("drive_shift", {**CORE, **SHIFT500, **NARROW_BN, **NARROW_UPPER,
                                          **WIRED_79}),
    "shift500_drawn_ff100": Row("drive_shift", {**CORE, **SHIFT500, **NARROW_BN, **NARROW_UPPER,
                                                **WIRED_79, "forward_c": "100f"}),
    "shift500_drawn_ff200": Row("drive_shift", {**CORE, **SHIFT500, **NARROW_BN, **NARROW_UPPER,
                                                **WIRED_79, "forward_c": "200f"}),
    "shift600_bn4": Row("drive_shift", {**CORE, **SHIFT600, **NARROW_BN, **WIRED}),
    "shift600_bn4_u6": Row("drive_shift", {**CORE, **SHIFT600, **NARROW_BN, **NARROW_UPPER,
                                           **WIRED}),
    "shift600_bn4_u6_ff100": Row("drive_shift", {**CORE, **SHIFT600, **NARROW_BN, **NARROW_UPPER,
                                                 **WIRED, "forward_c": "100f"}),
    "shift600_bn4_u6_ff200": Row("drive_shift", {**CORE, **SHIFT600, **NARROW_BN, **NARROW_UPPER,
                                                 **WIRED, "forward_c": "200f"}),
}

# FIGURES
STATES = ("00", "01", "11", "10")
FIGURES = ([f"state {state} {name}" for state in STATES for name in ("swing_v", "tail_ua", "tail_v")]
           + ["arc lower fall", "arc lower rise", "arc upper rise", "arc upper fall",
              "current drive_ua", "current bleed_ua", "gate high_v", "gate low_v",
              "glitch rise", "glitch fall"])
HEADS = ("state", "arc", "current", "gate", "glitch")
CHAINS = ("lr", "lf", "ur", "uf", "grise", "gfall")
PAIR = re.compile(r"(\w+) = (\S*)")
FAILURE = re.compile(r"^\s*Error\b|failed!")


class FigureError(ValueError):
    pass


def figures(log):
    printed = {}
    for line in log.splitlines():
        words = line.split()
        first = PAIR.search(line)
        if not words or words[0] not in HEADS or first is None:
            continue
        head = line[:first.start()].split()
        for key, value in PAIR.findall(line):
            name = " ".join(head + [key])
            if name in printed:
                raise FigureError(f"figure '{name}' is printed twice")
            printed[name] = value

    values = {}
    for name in FIGURES:
        if name not in printed:
            raise FigureError(f"figure '{name}' is missing")
        try:
            value = float(printed[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FigureError(f"figure '{name}' reads '{printed[name]}'")
        values[name] = value
    return values


# RUNS
def deck(row, corner, folder):
    drive, parameters = ROWS[row]
    include = os.path.relpath(BENCH, folder)
    lines = [f"headroom {row} {corner}", *CORNERS[corner],
             ".param " + " ".join(f"{name}={value}" for name, value in parameters.items()),
             f".include {include}",
             *(f"xdrive_{chain} b_{chain} b_n_{chain} bs_{chain} bs_n_{chain} "
               f"vbn_{chain} vbp_{chain} vdd drive_vss_{chain} {drive}" for chain in CHAINS),
             ".end"]
    return "\n".join(lines) + "\n"


def run(row, corner, ngspice, spiceinit):
    folder = RUNS / f"{row}_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "headroom.sp").write_text(deck(row, corner, folder))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "headroom.sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FigureError(f"ngspice ran past {TIMEOUT_S} s") from None
    (folder / "headroom.log").write_text(result.stdout)

    if result.returncode != 0:
        raise FigureError(f"ngspice exited with {result.returncode}")
    failures = [line.strip() for line in result.stdout.splitlines() if FAILURE.search(line)]
    if failures:
        raise FigureError(f"ngspice reports '{failures[0]}'")
    return figures(result.stdout)


def attempt(job):
    try:
        return job, run(*job), None
    except FigureError as error:
        return job, None, str(error)


# TABLE
def table_line(row, corner, values):
    swings = " ".join(f"{values[f'state {state} swing_v']:.3f}" for state in STATES)
    tails = [values[f"state {state} tail_ua"] for state in STATES]
    nodes = [values[f"state {state} tail_v"] for state in STATES]
    extra = values["current drive_ua"] + values["current bleed_ua"]
    cells = [row, corner, swings,
             f"{min(tails):.0f}-{max(tails):.0f}",
             f"{min(nodes):.3f}-{max(nodes):.3f}",
             f"{values['arc lower fall']:.0f}/{values['arc lower rise']:.0f}",
             f"{values['arc upper rise']:.0f}/{values['arc upper fall']:.0f}",
             f"{extra:.0f}",
             f"{values['gate high_v']:.3f}/{values['gate low_v']:.3f}",
             f"{values['glitch rise']:.3f}/{values['glitch fall']:.3f}"]
    return "| " + " | ".join(cells) + " |"


HEADER = ["row", "corner", "swing 00/01/11/10 (V)", "tail (uA)", "tail node (V)",
          "lower arc fall/rise (ps)", "upper arc rise/fall (ps)", "extra current (uA)",
          "lower gate high/low (V)", "glitch with A low, B rise/fall (V)"]


def choose(text, known, what):
    chosen = text.split(",")
    unknown = [name for name in chosen if name not in known]
    if unknown:
        sys.exit(f"unknown {what}: {', '.join(unknown)} (known: {', '.join(known)})")
    return chosen


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Headroom study of the AND2 lower-pair drives")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--rows", default=",".join(ROWS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(arguments)
    rows = choose(options.rows, ROWS, "row")
    corners = choose(options.corners, CORNERS, "corner")

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        sys.exit("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    for needed in (spiceinit, *CELLS):
        if not needed.is_file():
            sys.exit(f"{needed} is missing (cells come from make build)")

    jobs = [(row, corner, ngspice, spiceinit) for row in rows for corner in corners]
    with ThreadPoolExecutor(max(1, options.jobs)) as pool:
        results = list(pool.map(attempt, jobs))

    errors = [f"{job[0]} {job[1]}: {error}" for job, _, error in results if error]
    if errors:
        sys.exit("headroom study failed\n" + "\n".join(errors))
    print("| " + " | ".join(HEADER) + " |")
    print("|" + "---|" * len(HEADER))
    for job, values, _ in results:
        print(table_line(job[0], job[1], values))


if __name__ == "__main__":
    main()
