import argparse
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path
from typing import NamedTuple

PATHS = ("buf6", "and2_a", "and2_b", "demo1")
EDGES = ("rise", "fall")
PINS = ("A", "A_N")
PORTS = {"A": "start", "A_N": "start_n"}
OPPOSITE = {"rise": "fall", "fall": "rise"}
SYMBOL = {"rise": "^", "fall": "v"}
STAGES = 9
TIMEOUT_S = 300

PATH_LINE = re.compile(r"^\s*path\b")
MEASURE = re.compile(r"^\s*path\s+(\S+)\s+(rise|fall)\s+(delay|slew A|slew A_N)\s+(\S+)\s+ps\s*$")
MARKER = re.compile(r"^PATHS REPORT (\S+) (rise|fall)$")
PIN_ROW = re.compile(r"^\s*(?:-?\d+\.\d+\s+)*?(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
STAGE_ROW = re.compile(r"^stage\s+(\d+)\s+rise\s+(\S+)\s+fall\s+(\S+)\s*$")
SCALE = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
FARADS = {"ff": 1e-15, "pf": 1e-12}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SIGNAL_PINS = {"A", "A_N", "B", "B_N", "Y", "Y_N"}


class PathError(ValueError):
    pass


class Measured(NamedTuple):
    delay_ps: float
    slew_ps: dict       # start pin to its own 20-80% slew on this edge


class Result(NamedTuple):
    path: str
    edge: str
    sta_ps: float
    pin: str            # the start pin whose arrival was the later
    spice_ps: float

    @property
    def error_pct(self):
        return 100 * (self.sta_ps - self.spice_ps) / self.spice_ps


# NGSPICE LOG
def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PathError(f"{what} is not a number ({text!r})") from None
    if not math.isfinite(value) or value <= 0:
        raise PathError(f"{what} is {text}")
    return value


def read_log(lines, paths=PATHS):
    found = {}
    for count, line in enumerate(lines, 1):
        if not PATH_LINE.match(line):
            continue
        match = MEASURE.match(line)
        if not match:
            raise PathError(f"run.log line {count}: not a path line: {line.strip()!r}")
        path, edge, item, text = match.groups()
        if path not in paths:
            raise PathError(f"run.log line {count}: unknown path {path}")
        key = (path, edge, item)
        if key in found:
            raise PathError(f"run.log line {count}: path {path} {edge} {item} given twice")
        found[key] = number(text, f"path {path} {edge} {item}")

    measured = {}
    for path in paths:
        for edge in EDGES:
            for item in ("delay", "slew A", "slew A_N"):
                if (path, edge, item) not in found:
                    raise PathError(f"run.log has no {item} for path {path} {edge}")
            slews = {pin: found[(path, edge, f"slew {pin}")] for pin in PINS}
            measured[(path, edge)] = Measured(found[(path, edge, "delay")], slews)
    return measured


# LIBERTY
def library_units(text):
    time = re.search(r'time_unit\s*:\s*"?(\d+(?:\.\d+)?)\s*(fs|ps|ns|us)"?\s*;', text)
    load = re.search(r"capacitive_load_unit\s*\(\s*(\d+(?:\.\d+)?)\s*,\s*(ff|pf)\s*\)", text, re.IGNORECASE)
    if not time or not load:
        raise PathError("the library gives no time_unit or capacitive_load_unit")
    time_ps = float(time.group(1)) * SCALE[time.group(2)]
    load_f = float(load.group(1)) * FARADS[load.group(2).lower()]
    return time_ps, load_f


def has_complement_arcs(text):
    return re.search(r'related_pin\s*:\s*"?\w+_N"?\s*;', text) is not None


# NETLISTS FOR OPENSTA
def buffer(name, a, a_n, y, y_n):
    return (f"  cml_buf {name} (.A({a}), .A_N({a_n}), .Y({y}), .Y_N({y_n}), "
            f".VBN(vbn), .VBP(vbp), .VDD(vdd), .VSS(vss));")


def and2(name, a, a_n, b, b_n, y, y_n):
    return (f"  cml_and2 {name} (.A({a}), .A_N({a_n}), .B({b}), .B_N({b_n}), .Y({y}), .Y_N({y_n}), "
            f".VBN(vbn), .VBP(vbp), .VDD(vdd), .VSS(vss));")


def path_netlist(path):
    ports = ["start", "start_n", "stop", "stop_n"]
    body = []
    if path == "buf6":
        nets = [("start", "start_n")] + [(f"n{stage}", f"n{stage}_n") for stage in range(3, 8)] + [("stop", "stop_n")]
        for stage, (source, sink) in enumerate(zip(nets, nets[1:]), 3):
            body.append(buffer(f"x{stage}", *source, *sink))
        body.append(buffer("x9", "stop", "stop_n", "t", "t_n"))
    elif path in ("and2_a", "and2_b"):
        ports += ["side", "side_n"]
        pins = ("start", "start_n", "side", "side_n") if path == "and2_a" else ("side", "side_n", "start", "start_n")
        body.append(and2("xgate", *pins, "g", "g_n"))
        body.append(buffer("xout", "g", "g_n", "stop", "stop_n"))
        body.append(buffer("xtrail", "stop", "stop_n", "t", "t_n"))
    elif path == "demo1":
        ports += ["en", "en_n", "iref"]
        body.append("  cml_demo1 xdemo (.IN(start), .IN_N(start_n), .EN(en), .EN_N(en_n), .OUT(stop), "
                    ".OUT_N(stop_n), .IREF(iref), .VDD(vdd), .VSS(vss));")
        body.append(buffer("xtrail", "stop", "stop_n", "t", "t_n"))
    else:
        raise PathError(f"unknown path {path}")
    lines = [f"module path_{path} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in ports if not port.startswith("stop")]
    lines += ["  output stop;", "  output stop_n;", "  wire vbn, vbp, vdd, vss;"]
    return "\n".join(lines + body + ["endmodule", ""])


# BLOCK WIRING
def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)\w*", text.lower())
    if not match:
        raise PathError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_capacitance(lines):
    """Capacitance to anything on each net of each subcircuit, in farads, by lower-case net name."""
    cells = {}
    current = None
    for count, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = cells.setdefault(words[1], defaultdict(float))
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head.startswith("c"):
            if len(words) < 4:
                raise PathError(f"cells.spice line {count}: capacitor without a value: {line.strip()!r}")
            first, second = words[1].lower(), words[2].lower()
            value = spice_value(words[3])
            if first != second:
                current[first] += value
                current[second] += value
    return cells


def read_instances(text):
    """Each instance of the block's Verilog as (cell, name, {pin: net})."""
    instances = []
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", text, re.MULTILINE | re.DOTALL):
        if cell in ("module", "input", "output", "inout", "wire"):
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", body))
        instances.append((cell, name, pins))
    return instances


def block_loads(verilog_text, capacitance, block="cml_demo1"):
    """Wiring on each signal net of the block, less what the cells' own extracted netlists already
    hold on the pins the net joins, since the Liberty was taken on those netlists."""
    if block not in capacitance:
        raise PathError(f"cells.spice has no subcircuit {block}")
    flat = capacitance[block]
    nets = defaultdict(list)
    for cell, _, pins in read_instances(verilog_text):
        for pin, net in pins.items():
            if pin in SIGNAL_PINS:
                nets[net].append((cell, pin))
    if not nets:
        raise PathError(f"no cell instance in the Verilog of {block}")
    loads = {}
    for net, pins in sorted(nets.items()):
        total = flat.get(net.lower(), 0.0)
        if total <= 0:
            raise PathError(f"{block}'s extraction has no capacitance on net {net}")
        own = 0.0
        for cell, pin in pins:
            if cell not in capacitance:
                raise PathError(f"cells.spice has no subcircuit {cell}")
            own += capacitance[cell].get(pin.lower(), 0.0)
        loads[net] = max(total - own, 0.0)
    return loads


def top_net(net):
    ports = {"IN": "start", "IN_N": "start_n", "OUT": "stop", "OUT_N": "stop_n", "EN": "en", "EN_N": "en_n"}
    return ports.get(net, f"xdemo/{net}")


# OPENSTA
def sta_script(path, library, netlist, measured, time_ps, block_verilog=None, loads=None, load_f=1e-12):
    rise, fall = measured[(path, "rise")], measured[(path, "fall")]
    lines = [f"read_liberty {library}"]
    if block_verilog:
        lines.append(f"read_verilog {block_verilog}")
    lines += [f"read_verilog {netlist}", f"link_design path_{path}"]

    # start slews; A_N moves against A
    lines.append(f"set_input_transition -rise {rise.slew_ps['A'] / time_ps:.6f} [get_ports start]")
    lines.append(f"set_input_transition -fall {fall.slew_ps['A'] / time_ps:.6f} [get_ports start]")
    lines.append(f"set_input_transition -fall {rise.slew_ps['A_N'] / time_ps:.6f} [get_ports start_n]")
    lines.append(f"set_input_transition -rise {fall.slew_ps['A_N'] / time_ps:.6f} [get_ports start_n]")
    for net, farads in sorted((loads or {}).items()):
        lines.append(f"set_load {farads / load_f:.8f} [get_nets {top_net(net)}]")

    for edge in EDGES:
        for pin in PINS:
            start = edge if pin == "A" else OPPOSITE[edge]
            lines.append(f'puts "PATHS REPORT {pin} {edge}"')
            lines.append(f"report_checks -unconstrained -{start}_from [get_ports {PORTS[pin]}] "
                         f"-{edge}_to [get_ports stop] -format full -digits 4 -fields {{slew cap}}")
    lines += ['puts "PATHS END"', "exit", ""]
    return "\n".join(lines)


def read_report(lines, pin, edge):
    """The arrival at stop, in library units, of one report_checks section; None if no path."""
    text = "\n".join(lines)
    if re.search(r"^\s*No paths found\.\s*$", text, re.MULTILINE):
        return None
    port = PORTS[pin]
    start_edge = edge if pin == "A" else OPPOSITE[edge]
    if not re.search(rf"^Startpoint:\s+{port}\s+\(input port\)", text, re.MULTILINE):
        raise PathError(f"report from {port} {start_edge}: no startpoint {port}")
    if not re.search(r"^Endpoint:\s+stop\s+\(output port\)", text, re.MULTILINE):
        raise PathError(f"report from {port} {start_edge}: no endpoint stop")
    rows = [PIN_ROW.match(line) for line in lines]
    rows = [row for row in rows if row]
    arrivals = [ARRIVAL.match(line) for line in lines]
    arrivals = [float(row.group(1)) for row in arrivals if row]
    if not rows or len(arrivals) != 1:
        raise PathError(f"report from {port} {start_edge}: no path rows or no single data arrival time")
    first, last = rows[0], rows[-1]
    if first.group(4) != port or first.group(3) != SYMBOL[start_edge]:
        raise PathError(f"report from {port} {start_edge}: the path starts at {first.group(4)} {first.group(3)}")
    if last.group(4) != "stop" or last.group(3) != SYMBOL[edge]:
        raise PathError(f"report from {port} {start_edge}: the path ends at {last.group(4)} {last.group(3)}")
    for row in rows[1:-1]:
        sense = edge if not row.group(4).endswith("_N") else OPPOSITE[edge]
        if row.group(3) != SYMBOL[sense]:
            raise PathError(f"report from {port} {start_edge}: {row.group(4)} moves {row.group(3)} on a {edge} path")
    arrival = arrivals[0]
    total = sum(float(row.group(1)) for row in rows)
    if abs(float(last.group(2)) - arrival) > 1e-9 or abs(total - arrival) > 1e-4 * len(rows):
        raise PathError(f"report from {port} {start_edge}: the increments ({total}) do not add up to the arrival ({arrival})")
    if arrival <= 0:
        raise PathError(f"report from {port} {start_edge}: arrival {arrival}")
    return arrival


def read_sta(text):
    """Arrivals by (start pin, output edge) from the whole OpenSTA log."""
    lines = text.splitlines()
    for line in lines:
        if re.match(r"^\s*(Error|Warning)\b", line):
            raise PathError(f"OpenSTA: {line.strip()}")
    if not any(line.strip() == "PATHS END" for line in lines):
        raise PathError("OpenSTA stopped before the end of its script")
    sections = {}
    current = None
    for line in lines:
        match = MARKER.match(line.strip())
        if match:
            current = (match.group(1), match.group(2))
            if current[0] not in PINS or current in sections:
                raise PathError(f"OpenSTA: unexpected section {line.strip()!r}")
            sections[current] = []
        elif line.strip() == "PATHS END":
            current = None
        elif current:
            sections[current].append(line)
    arrivals = {}
    for pin in PINS:
        for edge in EDGES:
            if (pin, edge) not in sections:
                raise PathError(f"OpenSTA printed no report for {pin} {edge}")
            arrivals[(pin, edge)] = read_report(sections[(pin, edge)], pin, edge)
    return arrivals


def worst_arrival(arrivals, edge, complements):
    """The later arrival over both start pins; a missing path from A_N only while the library has no
    arc from a complement pin."""
    found = {}
    for pin in PINS:
        arrival = arrivals.get((pin, edge))
        if arrival is None:
            if pin == "A" or complements:
                raise PathError(f"no {edge} path from {pin}")
            continue
        found[pin] = arrival
    pin = max(found, key=found.get)
    return pin, found[pin]


def run_tool(command, cwd, log):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise PathError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"{command[0]} ran past {TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    Path(log).write_text(output)
    if done.returncode != 0:
        raise PathError(f"{command[0]} exited with {done.returncode}; see {log}")
    return output


def run_sta(path, library, work, measured, sta="sta", block_verilog=None, loads=None):
    library = Path(library).resolve()
    work = Path(work).resolve()
    if not library.is_file():
        raise PathError(f"no library {library}")
    text = library.read_text()
    time_ps, load_f = library_units(text)
    netlist = work / f"path_{path}.v"
    netlist.write_text(path_netlist(path))
    script = work / f"path_{path}.tcl"
    script.write_text(sta_script(path, library, netlist.resolve(), measured, time_ps,
                                 block_verilog, loads, load_f))
    output = run_tool([sta, "-no_init", "-no_splash", "-exit", str(script.resolve())], work, work / f"path_{path}.sta.log")
    arrivals = read_sta(output)
    complements = has_complement_arcs(text)
    results = []
    for edge in EDGES:
        pin, arrival = worst_arrival(arrivals, edge, complements)
        results.append(Result(path, edge, arrival * time_ps, pin, measured[(path, edge)].delay_ps))
    return results


def worst_error(results):
    if not results:
        raise PathError("no path was compared")
    for result in results:
        if not math.isfinite(result.error_pct):
            raise PathError(f"path {result.path} {result.edge}: error {result.error_pct}")
    return max(abs(result.error_pct) for result in results)


# ICARUS
def testbench():
    stages = "\n".join(
        f"  cml_buf x{stage} (.A(y[{stage - 1}]), .A_N(y_n[{stage - 1}]), .Y(y[{stage}]), .Y_N(y_n[{stage}]), "
        f".VBN(vbn), .VBP(vbp), .VDD(vdd), .VSS(vss));" for stage in range(1, STAGES + 1))
    return f"""`timescale 1ps/10fs
module chain_tb;
  reg in;
  wire vbn, vbp, vdd, vss;
  wire [{STAGES}:0] y, y_n;
  real rise [0:{STAGES}];
  real fall [0:{STAGES}];
  integer stage;

  assign y[0] = in;
  assign y_n[0] = ~in;
{stages}

  genvar index;
  generate
    for (index = 0; index <= {STAGES}; index = index + 1) begin : probe
      always @(posedge y[index]) rise[index] = $realtime;
      always @(negedge y[index]) fall[index] = $realtime;
    end
  endgenerate

  initial begin
    for (stage = 0; stage <= {STAGES}; stage = stage + 1) begin
      rise[stage] = -1.0;
      fall[stage] = -1.0;
    end
    in = 1'b0;
    #2000 in = 1'b1;
    #2000 in = 1'b0;
    #2000;
    for (stage = 1; stage <= {STAGES}; stage = stage + 1)
      $display("stage %0d rise %0.4f fall %0.4f", stage, rise[stage] - rise[stage - 1], fall[stage] - fall[stage - 1]);
    $display("CHAIN DONE");
    $finish;
  end
endmodule
"""


def read_icarus(text):
    stages = {}
    for line in text.splitlines():
        match = STAGE_ROW.match(line.strip())
        if match:
            stage = int(match.group(1))
            rise = number(match.group(2), f"Icarus stage {stage} rise")
            fall = number(match.group(3), f"Icarus stage {stage} fall")
            stages[stage] = (rise, fall)
    if not any(line.strip() == "CHAIN DONE" for line in text.splitlines()):
        raise PathError("Icarus: the testbench did not finish")
    missing = [stage for stage in range(1, STAGES + 1) if stage not in stages]
    if missing:
        raise PathError(f"Icarus: no delays for stage {missing[0]}")
    return {stage: rise - fall for stage, (rise, fall) in sorted(stages.items())}


def run_icarus(verilog, work, corner, iverilog="iverilog", vvp="vvp"):
    verilog = Path(verilog).resolve()
    if not verilog.is_file():
        raise PathError(f"no Verilog model {verilog}")
    work = Path(work).resolve()
    bench = work / "chain_tb.v"
    bench.write_text(testbench())

    # min:typ:max holds tt as typ and the slower of tt and ss as max
    delays = "typ" if corner == "tt" else "max"
    image = work / "chain_tb.vvp"
    run_tool([iverilog, "-gspecify", f"-T{delays}", "-o", str(image), str(bench), str(verilog)], work, work / "iverilog.log")
    return delays, read_icarus(run_tool([vvp, "-n", str(image)], work, work / "vvp.log"))


# REPORT
def report(results, corner, delays, skews):
    lines = []
    for result in results:
        lines.append(f"path {result.path} {result.edge}: sta {result.sta_ps:.2f} ps from {result.pin}, "
                     f"ngspice {result.spice_ps:.2f} ps, error {result.error_pct:+.2f}%")
    lines.append(f"icarus at {corner} takes the {delays} delays of verilog/cml_buf.v")
    for stage, skew in skews.items():
        lines.append(f"icarus stage {stage} rise_minus_fall_ps = {skew:.3f}")
    lines.append(f"error_pct = {worst_error(results):.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wucml.char.paths")
    parser.add_argument("--run", help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="default $SIGNOFF_CORNER")
    parser.add_argument("--library", help="default build/lib/wucml_CORNER.lib")
    parser.add_argument("--block", default="build/demo/cml_demo1.v")
    parser.add_argument("--verilog", default="verilog/cml_buf.v")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    run = args.run or os.environ.get("SIGNOFF_DIR")
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if not run or not corner:
        print("wucml.char.paths: give --run and --corner, or run under signoff", file=sys.stderr)
        return 2
    run = Path(run)
    library = Path(args.library or f"build/lib/wucml_{corner}.lib")
    try:
        measured = read_log((run / "run.log").read_text().splitlines())
        work = run / "paths"
        work.mkdir(exist_ok=True)

        block = Path(args.block)
        capacitance = read_capacitance((run / "cells.spice").read_text().splitlines())
        loads = block_loads(block.read_text(), capacitance)
        (work / "demo1_loads.txt").write_text(
            "".join(f"{net} {farads * 1e15:.4f} fF\n" for net, farads in loads.items()))

        results = []
        for path in PATHS:
            extra = {"block_verilog": block.resolve(), "loads": loads} if path == "demo1" else {}
            results += run_sta(path, library, work, measured, **extra)
        delays, skews = run_icarus(args.verilog, work, corner)
        print(report(results, corner, delays, skews))
    except (OSError, PathError) as error:
        print(f"wucml.char.paths: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
