import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import study  # noqa: E402
from buf_speed import CORNERS, EXTRACTED, WiringError, lumped  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "load_study.inc"
SPECIFICATIONS = (ROOT / "signoff" / "wucml.limits.toml", ROOT / "signoff" / "wucml.toml")
RUNS = ROOT / "build" / "load_study" / "runs"
TIMEOUT_S = 900             # hang guard, a run this long fails
JOBS_MAX = 4
UNITS = 64                  # cells on the second bias of a settling run
PAIR_UM = 8.0

# CANDIDATE LOADS
# Every row puts the same load on each buffer output and on the replica. An rppd (res_l > 0)
# sits beside the PMOS, from VDD to the output. Its lengths were set by the kit's model at tt
# (R = 507.6 ohm/um x L + 140.4 ohm at 0.5 um) for a third, a half and two thirds of 200 uA at
# 0.3 V (4.5, 3.0 and 2.25 kohm).
DRAWN = {"load_w": "4u", "load_l": "0.13u", "load_ng": 2, "res_w": "0.5u", "res_l": 0,
         "diode_w": 0, "edge": "20p"}
ROWS = {
    "drawn": {},
    "rppd_third": {"res_l": "8.6u"},
    "rppd_half": {"res_l": "5.6u"},
    "rppd_two_thirds": {"res_l": "4.2u"},
    "rppd_half_pmos2": {"res_l": "5.6u", "load_w": "2u", "load_ng": 1},
    "rppd_two_thirds_pmos2": {"res_l": "4.2u", "load_w": "2u", "load_ng": 1},
    "rppd_two_thirds_pmos1": {"res_l": "4.2u", "load_w": "1u", "load_ng": 1},
    "rppd_most_pmos1": {"res_l": "3.4u", "load_w": "1u", "load_ng": 1},
    # the longest rppd that stands in the NWell band from c2a with its implant inside the cell
    "rppd_drawn_pmos1": {"res_l": "2.9u", "load_w": "1u", "load_ng": 1},
    "diode2": {"diode_w": "2u"},
    "diode4": {"diode_w": "4u"},
    "pmos3": {"load_w": "3u"},
    "pmos8_long": {"load_w": "8u", "load_l": "0.26u", "load_ng": 4},
    "pmos12_long": {"load_w": "12u", "load_l": "0.4u", "load_ng": 6},
    # nearly all of the load in the rppd, the PMOS at the kit's least width, as a bound
    "rppd_bound": {"res_l": "2.7u", "load_w": "0.15u", "load_ng": 1},
}
HEADS_UM = 0.86             # both heads of the kit's rppd, lhead in its model
LOAD_GATE_UM2 = 4.0 * 0.13
DIODE_L_UM = 0.13


def micrometres(size):
    if isinstance(size, (int, float)):
        return float(size)
    if not size.endswith("u"):
        raise ValueError(f"size '{size}' is not in um")
    return float(size[:-1])


def sizes(row):
    return {**DRAWN, **ROWS[row]}


# Area added to one buffer (two loads) over the drawn PMOS, as rppd body and heads and as the
# change of the PMOS gate area. The replica adds half of each.
def area(row):
    values = sizes(row)
    resistor = 0.0
    if micrometres(values["res_l"]) > 0:
        resistor = 2 * micrometres(values["res_w"]) * (micrometres(values["res_l"]) + HEADS_UM)
    gate = 2 * (micrometres(values["load_w"]) * micrometres(values["load_l"])
                + micrometres(values["diode_w"]) * DIODE_L_UM - LOAD_GATE_UM2)
    return resistor, gate


# FIGURES
STATES = ("low", "high")
EDGES = ("rise", "fall")
CHAIN = ([f"state {state} {name}" for state in STATES for name in ("swing_v", "tail_ua")]
         + [f"bias {name}" for name in ("vbp_v", "replica_v", "target_v")]
         + [f"edge {edge} {name}" for edge in EDGES for name in ("slew_ps", "cross_share", "delay_ps")])
LOADS = ("settle1", "settle_many")
SETTLE = [f"{load} {name}" for load in LOADS for name in ("vbp_v", "overshoot_pct", "settle_ns")]
HEADS = ("state", "bias", "edge", "resistor", *LOADS)
FAILURE = re.compile(r"Error:|failed!")


def figures(log, wanted):
    return study.figures(log, HEADS, wanted)


# How far the crossing of Y and Y_N lies from half of Y's swing, the worse edge.
def skew(values):
    return max(abs(values[f"edge {edge} cross_share"] - 0.5) for edge in EDGES)


# LIMITS
def limits(*texts):
    rows = {}
    for text in texts:
        rows.update({row["name"]: row for row in tomllib.loads(text).get("spec", [])})
    bounds = {}
    for name in ("buf_swing", "buf_tail", "bias_swing"):
        if name not in rows or "min" not in rows[name] or "max" not in rows[name]:
            raise ValueError(f"the specification has no {name} row with min and max")
        bounds[name] = (rows[name]["min"], rows[name]["max"])
    for name in ("bias_settle", "bias_overshoot"):
        if name not in rows or "max" not in rows[name]:
            raise ValueError(f"the specification has no {name} row with max")
        bounds[name] = (0.0, rows[name]["max"])
    return bounds


def inside(value, bound):
    return bound[0] <= value <= bound[1]


# The replica must hold its swing inside bias_swing, or the loop has run out of range.
def holds(values, bounds):
    return (all(inside(values[f"state {state} swing_v"], bounds["buf_swing"])
                and inside(values[f"state {state} tail_ua"], bounds["buf_tail"]) for state in STATES)
            and inside(values["bias replica_v"], bounds["bias_swing"]))


def settles(values, bounds):
    return all(inside(values[f"{load} settle_ns"], bounds["bias_settle"])
               and inside(values[f"{load} overshoot_pct"], bounds["bias_overshoot"]) for load in LOADS)


def passing(results, bounds):
    return [row for row, corners in results.items()
            if set(corners) == set(CORNERS) and all(holds(values, bounds) for values in corners.values())]


def best(results, bounds):
    rows = passing(results, bounds)
    if not rows:
        return None
    return min(rows, key=lambda row: max(skew(values) for values in results[row].values()))


# RUNS
def parameters(row, wires, units):
    values = {**sizes(row), "units": units}
    values.update({name: f"{1e15 * value:.4f}f" for name, value in wires.items()})
    return values


def deck(row, corner, folder, wires, units):
    include = os.path.relpath(BENCH, folder)
    values = parameters(row, wires, units)
    lines = [f"load_study {row} {corner} units={units}", *CORNERS[corner],
             ".param " + " ".join(f"{name}={value}" for name, value in values.items()),
             f".include {include}",
             ".end"]
    return "\n".join(lines) + "\n"


def run(row, corner, units, ngspice, spiceinit, wires):
    folder = RUNS / (f"{row}_{corner}" if units == 0 else f"{row}_{corner}_settle")
    log = study.run(folder, "load_study", deck(row, corner, folder, wires, units), ngspice, spiceinit,
                    FAILURE, TIMEOUT_S)
    return figures(log, SETTLE if units else CHAIN)


# RESISTORS
# Each row's rppd alone with 0.3 V across, at the operating point, to check the lengths above.
def resistor_rows():
    return [row for row in ROWS if micrometres(sizes(row)["res_l"]) > 0]


def resistor_deck(corner):
    lines = [f"load_study resistors {corner}", *CORNERS[corner]]
    for index, row in enumerate(resistor_rows()):
        values = sizes(row)
        lines += [f"vres{index} node{index} 0 0.3",
                  f"xres{index} node{index} 0 0 rppd w={values['res_w']} l={values['res_l']}"]
    lines += [".control", "set num_threads=1", "op"]
    for index, row in enumerate(resistor_rows()):
        lines += [f"let ohm{index} = -0.3 / i(vres{index})", f'echo "resistor {row} ohm = $&ohm{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_resistors(corner, ngspice, spiceinit):
    result = study.simulate(RUNS / f"resistors_{corner}", "resistors", resistor_deck(corner), ngspice,
                            spiceinit, TIMEOUT_S)
    failures = study.failures(result.stdout, FAILURE)
    if result.returncode != 0 or failures:
        raise study.FigureError(f"resistors {corner}: ngspice exited with {result.returncode}"
                                + (f", '{failures[0]}'" if failures else ""))
    return figures(result.stdout, [f"resistor {row} ohm" for row in resistor_rows()])


# TABLES
CHAIN_HEADER = ["row", "corner", "cross rise/fall", "Y slew rise/fall (ps)", "swing low/high (V)",
                "tail low/high (uA)", "delay rise/fall (ps)", "VBP (V)", "replica/target (V)",
                "rppd/gate area (um2)"]
SETTLE_HEADER = ["row", "corner", "VBP (V)", "overshoot 1/64 (%)", "settling 1/64 (ns)"]


def chain_line(row, corner, values):
    resistor, gate = area(row)
    return study.line([row, corner,
                       "/".join(f"{values[f'edge {edge} cross_share']:.3f}" for edge in EDGES),
                       "/".join(f"{values[f'edge {edge} slew_ps']:.1f}" for edge in EDGES),
                       "/".join(f"{values[f'state {state} swing_v']:.3f}" for state in STATES),
                       "/".join(f"{values[f'state {state} tail_ua']:.1f}" for state in STATES),
                       "/".join(f"{values[f'edge {edge} delay_ps']:.1f}" for edge in EDGES),
                       f"{values['bias vbp_v']:.3f}",
                       f"{values['bias replica_v']:.3f}/{values['bias target_v']:.3f}",
                       f"{resistor:.2f}/{gate:+.2f}"])


def settle_line(row, corner, values):
    return study.line([row, corner, f"{values['settle1 vbp_v']:.3f}",
                       "/".join(f"{values[f'{load} overshoot_pct']:.2f}" for load in LOADS),
                       "/".join(f"{values[f'{load} settle_ns']:.1f}" for load in LOADS)])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Study of CML loads whose two edges are alike")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--rows", default=",".join(ROWS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--settle", default="", help="rows whose bias settling is run")
    parser.add_argument("--settle-corners", default="ss")
    parser.add_argument("--resistors", action="store_true", help="print each row's rppd alone")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    options = parser.parse_args(arguments)
    rows = study.choose(options.rows, ROWS, "row", skip_blank=True)
    corners = study.choose(options.corners, CORNERS, "corner", skip_blank=True)
    settled = study.choose(options.settle, ROWS, "row", skip_blank=True)
    settle_corners = study.choose(options.settle_corners, CORNERS, "corner", skip_blank=True)

    ngspice, spiceinit = study.simulator()
    study.require((spiceinit,))
    if not options.extracted.is_file():
        sys.exit(f"{options.extracted} is missing (signoff extract --to {options.extracted.parent} "
                 "signoff/wucml.toml cml_buf)")
    try:
        wires = lumped(options.extracted.read_text(), PAIR_UM)
    except WiringError as error:
        sys.exit(f"{options.extracted}: {error}")
    bounds = limits(*(path.read_text() for path in SPECIFICATIONS))

    if options.resistors:
        print(study.line(["row", "width x length (um)", *(f"{corner} (ohm)" for corner in corners),
                          "current at 0.3 V (uA)", "mA per um"]))
        print("|" + "---|" * (len(corners) + 4))
        try:
            measured = {corner: run_resistors(corner, ngspice, spiceinit) for corner in corners}
        except study.FigureError as error:
            sys.exit(str(error))
        for row in resistor_rows():
            values = sizes(row)
            width = micrometres(values["res_w"])
            least = min(measured[corner][f"resistor {row} ohm"] for corner in corners)
            print(study.line([row, f"{values['res_w'][:-1]} x {values['res_l'][:-1]}",
                              *(f"{measured[corner][f'resistor {row} ohm']:.0f}" for corner in corners),
                              f"{1e6 * 0.3 / least:.0f}", f"{1e3 * 0.3 / least / width:.2f}"]))
        return

    jobs = ([(run, row, corner, 0, ngspice, spiceinit, wires) for row in rows for corner in corners]
            + [(run, row, corner, UNITS, ngspice, spiceinit, wires)
               for row in settled for corner in settle_corners])
    outcomes = study.attempts(jobs, min(JOBS_MAX, options.jobs))

    errors = [f"{job[1]} {job[2]} units={job[3]}: {error}" for job, _, error in outcomes if error]
    if errors:
        sys.exit("load_study failed\n" + "\n".join(errors))

    results, settling = {}, {}
    for job, values, _ in outcomes:
        (settling if job[3] else results).setdefault(job[1], {})[job[2]] = values
    if results:
        print(study.table(CHAIN_HEADER, [chain_line(row, corner, values) for row in results
                                         for corner, values in results[row].items()]))
        print()
        print("rows inside buf_swing, buf_tail and bias_swing at every corner: "
              + (", ".join(passing(results, bounds)) or "none"))
        print(f"crossing nearest half of the swing: {best(results, bounds) or 'none'}")
    if settling:
        lines = []
        for row in settling:
            for corner, values in settling[row].items():
                verdict = "inside" if settles(values, bounds) else "outside"
                lines += [settle_line(row, corner, values),
                          f"{row} {corner}: {verdict} bias_settle and bias_overshoot"]
        print()
        print(study.table(SETTLE_HEADER, lines))


if __name__ == "__main__":
    main()
