import argparse
import math
import os
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import study  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "buf_speed.inc"
CELLS = (ROOT / "build" / "cdl" / "cml_bias.cdl",)
EXTRACTED = ROOT / "build" / "buf_speed" / "extract" / "cml_buf.spice"
LIMITS = ROOT / "signoff" / "wucml.limits.toml"
RUNS = ROOT / "build" / "buf_speed" / "runs"
TIMEOUT_S = 600             # hang guard, a run this long fails

CORNERS = {
    "tt": [".param vdd=1.2", ".temp 25", ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ"],
    "ss": [".param vdd=1.08", ".temp 125", ".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs"],
}

# WIRING
# The cell's own signal nets take their extracted capacitance to ground. VDD, VSS, VBN and VBP
# are held, so a capacitor to one of them counts on the other side alone.
WIRED = ("a", "a_n", "y", "y_n", "t", "tt")
PAIR_NETS = {"a", "a_n", "y", "y_n", "t"}


class WiringError(study.FigureError):     # fails a run in the pool as a figure does
    pass


def wiring(text):
    block = re.search(r"^\.subckt\s+cml_buf\b(.*?)^\.ends\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if block is None:
        raise WiringError("no cml_buf subcircuit in the extracted netlist")
    own, shared = dict.fromkeys(WIRED, 0.0), dict.fromkeys(WIRED, 0.0)
    for line in block.group(1).splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise WiringError(f"capacitor line '{line.strip()}' is not NAME NET NET VALUE")
        try:
            value = float(words[3])
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise WiringError(f"capacitor {words[0]} reads '{words[3]}'")
        nets = [net.lower() for net in words[1:3]]
        for net, other in (nets, nets[::-1]):
            if net in WIRED:
                if net in PAIR_NETS and other in PAIR_NETS:
                    shared[net] += value
                else:
                    own[net] += value

    empty = [net for net in WIRED if own[net] + shared[net] == 0]
    if empty:
        raise WiringError(f"no capacitance on {', '.join(empty)}")
    return own, shared


# A capacitor between two nets of the pair (its gates, drains and source) lies along the pair's
# fingers, so it scales with the pair's width. The rest belongs to the loads, the tail and the
# pins and is held.
def lumped(text, pair_um):
    own, shared = wiring(text)
    scale = pair_um / micrometres(DRAWN["pair_w"])
    return {f"wire_{net}": own[net] + scale * shared[net] for net in WIRED}


def micrometres(size):
    if not size.endswith("u"):
        raise ValueError(f"size '{size}' is not in um")
    return float(size[:-1])


# ROWS
Row = namedtuple("Row", "bias drive wired parameters")
DRAWN = {"pair_w": "8u", "pair_ng": 4, "load_w": "1u", "load_l": "0.13u", "load_ng": 1,
         "upper_l": "2.55u", "lower_l": "4.8u", "target_l": 0, "edge": "20p"}
IDEAL_EDGE = "1p"
PAIRS = {4: 2, 5: 3, 6: 3, 7: 4}      # width (um) and fingers, 2 um a finger at most


def pair(width):
    return {"pair_w": f"{width}u", "pair_ng": PAIRS[width]}


# The swing is set by cml_bias (a ratio of VDD) unless a row moves it. bias_study rows move the
# replica's target, as a higher ratio of VDD (upper_l) or as IREF times rppd (target_l). load
# rows lengthen or narrow the loads of every buffer and keep the replica's own load, so the
# swing grows by the ratio of the two loads. The lengths were set for 0.32 and 0.34 V at ss on
# the 4 um PMOS load alone, and were not set again for the rppd load.
CURRENT32 = {**pair(4), "target_l": "11.7u"}
ROWS = {
    "bare": Row("cml_bias", "drive_chain", False, {}),
    "drawn": Row("cml_bias", "drive_chain", True, {}),
    **{f"pair{width}": Row("cml_bias", "drive_chain", True, pair(width)) for width in PAIRS},
    "current32_pair4": Row("bias_study", "drive_chain", True, CURRENT32),
    "current34_pair4": Row("bias_study", "drive_chain", True, {**pair(4), "target_l": "12.3u"}),
    "current32_pair5": Row("bias_study", "drive_chain", True, {**pair(5), "target_l": "10.6u"}),
    "current34_pair5": Row("bias_study", "drive_chain", True, {**pair(5), "target_l": "11.1u"}),
    "ratio32_pair5": Row("bias_study", "drive_chain", True, {**pair(5), "upper_l": "3.5u"}),
    "ratio34_pair5": Row("bias_study", "drive_chain", True, {**pair(5), "upper_l": "3.75u"}),
    "load32_pair5": Row("cml_bias", "drive_chain", True, {**pair(5), "load_w": "3.95u",
                                                          "load_l": "0.14u"}),
    "load34_pair5": Row("cml_bias", "drive_chain", True, {**pair(5), "load_l": "0.145u"}),
    # an ideal step at the pin level into the buffer, loaded as in a chain
    "ideal8": Row("cml_bias", "drive_ideal", True, {"edge": IDEAL_EDGE}),
    "ideal_current32_pair4": Row("bias_study", "drive_ideal", True, {**CURRENT32, "edge": IDEAL_EDGE}),
}

# FIGURES
STATES = ("low", "high")
FIGURES = ([f"state {state} {name}" for state in STATES for name in ("swing_v", "tail_ua")]
           + ["delay rise", "delay fall"]
           + [f"cap {state} {name}" for state in STATES for name in ("drain_ff", "gate_ff", "miller_ff")])
HEADS = ("state", "delay", "cap")
FAILURE = re.compile(r"Error:|failed!")


def figures(log):
    return study.figures(log, HEADS, FIGURES)


def worse(values):
    return max(values["delay rise"], values["delay fall"])


# HAND BOUND
# The output node's resistance is the swing over the tail, and its capacitance the devices on it
# (drains of the pair and load, gate of the next pair) plus the wiring of both cells on the net.
def hand(values, wires):
    swing = sum(values[f"state {state} swing_v"] for state in STATES) / len(STATES)
    tail = sum(values[f"state {state} tail_ua"] for state in STATES) / len(STATES)
    resistance = swing / (tail * 1e-6)
    devices = sum(values[f"cap {state} drain_ff"] + values[f"cap {state} gate_ff"]
                  for state in STATES) / len(STATES)
    miller = sum(values[f"cap {state} miller_ff"] for state in STATES) / len(STATES)
    wire = 1e15 * (wires["wire_y"] + wires["wire_y_n"] + wires["wire_a"] + wires["wire_a_n"]) / 2
    capacitance = devices + wire
    bound = 1e-3 * resistance * capacitance * math.log(2)
    return resistance, capacitance, bound, bound * (capacitance + miller) / capacitance


# LIMITS
def limits(text):
    specification = tomllib.loads(text)
    rows = {row["name"]: row for row in specification.get("spec", [])}
    bounds = {}
    for name in ("buf_swing", "buf_tail"):
        if name not in rows or "min" not in rows[name] or "max" not in rows[name]:
            raise ValueError(f"the specification has no {name} row with min and max")
        bounds[name] = (rows[name]["min"], rows[name]["max"])
    return bounds


def holds(values, bounds):
    low, high = bounds["buf_swing"]
    least, most = bounds["buf_tail"]
    return all(low <= values[f"state {state} swing_v"] <= high
               and least <= values[f"state {state} tail_ua"] <= most for state in STATES)


def passing(results, bounds):
    return [row for row, corners in results.items()
            if ROWS[row].drive == "drive_chain" and ROWS[row].wired and set(corners) == set(CORNERS)
            and all(holds(values, bounds) for values in corners.values())]


def fastest(results, bounds):
    rows = passing(results, bounds)
    if not rows:
        return None
    return min(rows, key=lambda row: max(worse(values) for values in results[row].values()))


# RUNS
def parameters(row, wires):
    values = {**DRAWN, **ROWS[row].parameters}
    values.update({name: f"{1e15 * value:.4f}f" for name, value in wires.items()})
    return values


def deck(row, corner, folder, wires):
    bias, drive, _, _ = ROWS[row]
    include = os.path.relpath(BENCH, folder)
    values = parameters(row, wires)
    lines = [f"buf_speed {row} {corner}", *CORNERS[corner],
             ".param " + " ".join(f"{name}={value}" for name, value in values.items()),
             f".include {include}",
             f"xbias iref vbn vbp vdd 0 {bias}",
             f"xdrive a a_n b b_n vbn vbp vdd {drive}",
             ".end"]
    return "\n".join(lines) + "\n"


def run(row, corner, ngspice, spiceinit, text):
    folder = RUNS / f"{row}_{corner}"
    wires = lumped(text, micrometres(parameters(row, {})["pair_w"]))
    if not ROWS[row].wired:
        wires = dict.fromkeys(wires, 0.0)
    log = study.run(folder, "buf_speed", deck(row, corner, folder, wires), ngspice, spiceinit,
                    FAILURE, TIMEOUT_S)
    return figures(log), wires


# TABLE
HEADER = ["row", "corner", "swing low/high (V)", "tail low/high (uA)", "delay rise/fall (ps)",
          "worse (ps)", "R (ohm)", "C (fF)", "RC ln 2 (ps)", "with Miller (ps)"]


def table_line(row, corner, values, wires):
    resistance, capacitance, bound, miller = hand(values, wires)
    cells = [row, corner,
             "/".join(f"{values[f'state {state} swing_v']:.3f}" for state in STATES),
             "/".join(f"{values[f'state {state} tail_ua']:.1f}" for state in STATES),
             f"{values['delay rise']:.1f}/{values['delay fall']:.1f}",
             f"{worse(values):.1f}",
             f"{resistance:.0f}", f"{capacitance:.1f}", f"{bound:.1f}", f"{miller:.1f}"]
    return study.line(cells)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Speed study of cml_buf with lumped wiring")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--rows", default=",".join(ROWS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    options = parser.parse_args(arguments)
    rows = study.choose(options.rows, ROWS, "row")
    corners = study.choose(options.corners, CORNERS, "corner")

    ngspice, spiceinit = study.simulator()
    study.require((spiceinit, *CELLS), " (cells come from make build)")
    if not options.extracted.is_file():
        sys.exit(f"{options.extracted} is missing (signoff extract --to {options.extracted.parent} "
                 "signoff/wucml.toml cml_buf)")
    text = options.extracted.read_text()
    bounds = limits(LIMITS.read_text())

    jobs = [(run, row, corner, ngspice, spiceinit, text) for row in rows for corner in corners]
    outcomes = study.attempts(jobs, min(3, options.jobs))

    errors = [f"{job[1]} {job[2]}: {error}" for job, _, error in outcomes if error]
    if errors:
        sys.exit("buf_speed study failed\n" + "\n".join(errors))
    lines, results = [], {}
    for job, (values, wires), _ in outcomes:
        lines.append(table_line(job[1], job[2], values, wires))
        results.setdefault(job[1], {})[job[2]] = values
    print(study.table(HEADER, lines))
    print()
    print("rows inside buf_swing and buf_tail at every corner: "
          + (", ".join(passing(results, bounds)) or "none"))
    print(f"fastest of them: {fastest(results, bounds) or 'none'}")


if __name__ == "__main__":
    main()
