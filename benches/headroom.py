import argparse
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import study  # noqa: E402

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
FAILURE = re.compile(r"^\s*Error\b|failed!")


def figures(log):
    return study.figures(log, HEADS, FIGURES)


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
    log = study.run(folder, "headroom", deck(row, corner, folder), ngspice, spiceinit, FAILURE,
                    TIMEOUT_S)
    return figures(log)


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
    return study.line(cells)


HEADER = ["row", "corner", "swing 00/01/11/10 (V)", "tail (uA)", "tail node (V)",
          "lower arc fall/rise (ps)", "upper arc rise/fall (ps)", "extra current (uA)",
          "lower gate high/low (V)", "glitch with A low, B rise/fall (V)"]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Headroom study of the AND2 lower-pair drives")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--rows", default=",".join(ROWS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(arguments)
    rows = study.choose(options.rows, ROWS, "row")
    corners = study.choose(options.corners, CORNERS, "corner")

    ngspice, spiceinit = study.simulator()
    study.require((spiceinit, *CELLS), " (cells come from make build)")

    jobs = [(run, row, corner, ngspice, spiceinit) for row in rows for corner in corners]
    results = study.attempts(jobs, options.jobs)

    errors = [f"{job[1]} {job[2]}: {error}" for job, _, error in results if error]
    if errors:
        sys.exit("headroom study failed\n" + "\n".join(errors))
    print(study.table(HEADER, [table_line(job[1], job[2], values) for job, values, _ in results]))


if __name__ == "__main__":
    main()
