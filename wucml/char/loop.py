import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from ..bias import MOST_CELLS
from ..kit import pdk_root

CORNERS = {
    "tt": {"vdd": 1.2, "temp": 25, "mos": "mos_tt", "res": "res_typ"},
    "ss": {"vdd": 1.08, "temp": 125, "mos": "mos_ss", "res": "res_wcs"},
}
EPSILON_OX = 3.9 * 8.854e-12            # F/m
# Gate oxide and overlap per side of the kit's LV devices after layout (sg13g2_moslv_parm.lib)
OXIDE = {"nmos": 2.2404e-9, "pmos": 1.9704e-9}
OVERLAP = {"nmos": 2.9423e-8 - 9e-9, "pmos": 2.5254e-8 - 8.85e-9}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)")


class LoopError(RuntimeError):
    pass


# OPEN LOOP

def open_loop(netlist):
    """The cml_bias subcircuit with its replica load's gate moved from VBP to a new port VBPT."""
    lines = netlist.splitlines()
    header = [i for i, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+cml_bias\b", line)]
    if len(header) != 1:
        raise LoopError("the netlist must hold exactly one .subckt cml_bias")
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5] == "sg13_lv_pmos" \
                and words[2] == "VBP" and "r" in (words[1].lower(), words[3].lower()):
            words[2] = "VBPT"
            lines[index] = " ".join(words)
            moved += 1
    if not moved:
        raise LoopError("no replica load (sg13_lv_pmos between r and VDD, gate VBP) in the netlist")
    lines[header[0]] = re.sub(r"(?i)\.subckt\s+cml_bias", ".subckt cml_bias_open", lines[header[0]]) + " VBPT"
    return "\n".join(lines) + "\n"


def deck(bias_netlist, buf_netlist, cells, corner):
    if corner not in CORNERS:
        raise LoopError(f"unknown corner {corner!r}; the loop study knows {', '.join(CORNERS)}")
    if not isinstance(cells, int) or cells < 1:
        raise LoopError(f"the load must be a whole number of cells, got {cells!r}")
    c = CORNERS[corner]
    return f"""cml_bias loop gain, replica load gate broken, {cells} cml_buf on VBP, {corner}
.lib cornerMOSlv.lib {c['mos']}
.lib cornerRES.lib {c['res']}
.temp {c['temp']}
{open_loop(bias_netlist)}
{buf_netlist}
vdd VDD 0 {c['vdd']}
iref VDD IREF 50u
xbias IREF VBN VBP VDD 0 VBPT cml_bias_open
* the inductor closes the loop for the operating point only, the capacitor injects the test signal
lbreak VBP VBPT 1e9
cbreak VBPT drive 1
vdrive drive 0 dc 0 ac 1
va A 0 {c['vdd']}
van AN 0 {c['vdd'] - 0.3}
xload A AN Y YN VBN VBP VDD 0 cml_buf m={cells}
.control
set num_threads=1
op
ac dec 40 1e4 1e11
let loop = -v(vbp) / v(vbpt)
let loop_mag = mag(loop)
let loop_phase = 180 * cph(loop) / pi
let replica_mag = mag(v(xbias.r) / v(vbpt))
meas ac crossover_hz when loop_mag=1 fall=1
meas ac loop_phase_deg find loop_phase at=crossover_hz
meas ac dc_gain find loop_mag at=1e4
meas ac replica_gain find replica_mag at=1e4
let phase_margin_deg = 180 + loop_phase_deg
print phase_margin_deg
.endc
.end
"""


def gate_farads(kind, width_um, length_um):
    """Gate capacitance of a device held in inversion or triode: channel plus both overlaps."""
    cox = EPSILON_OX / OXIDE[kind]
    return cox * width_um * 1e-6 * (length_um * 1e-6 + 2 * OVERLAP[kind])


def vbp_farads(cells, load, decap):
    """VBP's gate load: the decap and two triode loads for every cell; wiring left out."""
    return gate_farads("pmos", *decap) + cells * 2 * gate_farads("pmos", *load)


def hand_crossover(gm, gain, farads):
    for name, value in (("gm", gm), ("replica gain", gain), ("capacitance", farads)):
        if not value > 0:
            raise LoopError(f"{name} must be positive, got {value!r}")
    return gm * gain / (2 * math.pi * farads)


def parse(output):
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in ("crossover_hz", "phase_margin_deg", "dc_gain", "replica_gain")
               if name not in figures]
    if missing:
        raise LoopError(f"ngspice printed no {', '.join(missing)}")
    return figures


def _ngspice(text, name, workdir):
    """Run one deck in workdir with the kit's ngspice set-up; returns its standard output."""
    path = Path(workdir) / name
    path.write_text(text)
    root = str(pdk_root())
    init = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise LoopError(f"no ngspice set-up for the kit at {init}")
    (Path(workdir) / ".spiceinit").write_text(init.read_text())
    env = dict(os.environ, PDK_ROOT=root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=env,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise LoopError("ngspice is not on PATH") from None
    if result.returncode != 0:
        raise LoopError(f"ngspice failed on {name}: {result.stderr.strip().splitlines()[-1:]}")
    return result.stdout


def simulate(text, workdir):
    return parse(_ngspice(text, "loop.sp", workdir))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wucml.char.loop",
                                     description="open-loop gain of the cml_bias replica loop")
    parser.add_argument("--bias", default="build/extracted/cml_bias.spice")
    parser.add_argument("--buf", default="build/extracted/cml_buf.spice")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--cells", default=f"1,{MOST_CELLS}")
    args = parser.parse_args(argv)
    from ..cells.bias import SIZES
    from ..cells.buf import SIZES as UNIT
    try:
        bias_netlist = Path(args.bias).read_text()
        buf_netlist = Path(args.buf).read_text()
        corners = args.corners.split(",")
        cells = [int(count) for count in args.cells.split(",")]
        decap = SIZES["decap"]
        load = UNIT["load"]
        print("| corner | cells | crossover (MHz) | phase margin (deg) | DC loop gain | replica gain "
              "| input gm (mS) | hand crossover (MHz) | cml_bias supply (uA) |")
        print("|---|---|---|---|---|---|---|---|---|")
        for corner in corners:
            for count in cells:
                with tempfile.TemporaryDirectory() as workdir:
                    figures = simulate(deck(bias_netlist, buf_netlist, count, corner), workdir)
                    gm, supply = gm_input(bias_netlist, corner, workdir)
                farads = vbp_farads(count, (load.width, load.length), (decap.width, decap.length))
                hand = hand_crossover(gm, figures["replica_gain"], farads)
                print(f"| {corner} | {count} | {figures['crossover_hz'] / 1e6:.0f} | "
                      f"{figures['phase_margin_deg']:.0f} | {figures['dc_gain']:.0f} | "
                      f"{figures['replica_gain']:.2f} | {gm * 1e3:.3f} | {hand / 1e6:.0f} | {supply:.0f} |")
    except (OSError, ValueError, LoopError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 2
    return 0


def gm_input(bias_netlist, corner, workdir):
    """Transconductance of the amplifier's replica input, summed over its fingers, and the
    cell's supply current, both at the operating point."""
    names = [words[0] for words in (line.split() for line in bias_netlist.splitlines())
             if len(words) >= 6 and words[0][0] in "xX" and words[5] == "sg13_lv_nmos"
             and words[2].lower() == "r" and {words[1].lower(), words[3].lower()} == {"d1", "s"}]
    if not names:
        raise LoopError("no amplifier input device (gate r, between d1 and s) in the netlist")
    c = CORNERS[corner]
    probes = "\n".join(f"let g{index} = @n.xbias.{name.lower()}.nsg13_lv_nmos[gm]"
                       for index, name in enumerate(names))
    total = " + ".join(f"g{index}" for index in range(len(names)))
    text = f"""cml_bias amplifier input gm, {corner}
.lib cornerMOSlv.lib {c['mos']}
.lib cornerRES.lib {c['res']}
.temp {c['temp']}
{bias_netlist}
vdd VDD 0 {c['vdd']}
iref VDD IREF 50u
xbias IREF VBN VBP VDD 0 cml_bias
.control
set num_threads=1
op
{probes}
let gm_total = {total}
let supply_ua = -1e6 * i(vdd)
print gm_total supply_ua
.endc
.end
"""
    output = _ngspice(text, "gm.sp", workdir)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    if "gm_total" not in figures or "supply_ua" not in figures:
        raise LoopError("ngspice printed no gm_total or supply_ua")
    return figures["gm_total"], figures["supply_ua"]


if __name__ == "__main__":
    sys.exit(main())
