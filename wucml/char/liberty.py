import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from ..kit import KitError, kit_folder, pdk_root
from . import measure
from .function import Expression, side_states, when

CONFIG = "signoff/wucml.toml"
LIBRARY = "wucml"
SLEWS_PS = (15, 30, 60, 120, 240)
LOADS_FF = (4, 10, 20, 40, 80)
LEAD_PS = 100                     # quiet time before each input edge
SETTLE_PS = 2500                  # time after the edge for the slowest output tail
SETTLE_PS_PER_FF = 30
STEP_PS = 5                       # largest transient step
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
SECTIONS = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}
PROCESS_NUMBER = {"tt": 1, "ss": 1, "ff": 1, "sf": 1, "fs": 1}
REVERSED = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


class LibertyError(RuntimeError):
    pass


# CONFIGURATION

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    def models(self, root):
        models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        return "\n".join([
            f".lib {models}/cornerMOSlv.lib {MOS[self.process]}",
            f".lib {models}/cornerRES.lib res_{SECTIONS[self.res]}",
            f".lib {models}/cornerCAP.lib cap_{SECTIONS[self.cap]}",
        ])


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    functions: dict                   # output -> Expression, logic outputs only
    levels: dict = field(default_factory=dict)
    fixture: str = ""
    area: float = 0.0
    digest: str = ""

    @property
    def inputs(self):
        return sorted({name for expression in self.functions.values() for name in expression.inputs})

    def complement(self, pin):
        partner = f"{pin}_N"
        return partner if partner in self.directions else None


def level(text, vdd):
    """A level such as 'vdd - 0.3' or 1.2, at the corner's supply."""
    if isinstance(text, (int, float)):
        return float(text)
    expression = str(text).replace("vdd", repr(float(vdd)))
    if not re.fullmatch(r"[0-9.eE+\-*/ ()]+", expression):
        raise LibertyError(f"cannot read the level {text!r}")
    return float(eval(expression, {"__builtins__": {}}, {}))


def read_corners(path):
    """The corners of the specification, by name."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from None
    table = {}
    for corner in corners:
        try:
            table[corner["name"]] = Corner(corner["name"], corner["process"], float(corner["vdd"]),
                                           float(corner["temp"]), corner["res"], corner["cap"])
        except KeyError as error:
            raise LibertyError(f"corner {corner.get('name')!r} has no {error.args[0]}") from None
    if not table:
        raise LibertyError(f"{path} declares no corner")
    return table


def read_config(path=CONFIG):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from None
    if not config.get("include"):
        raise LibertyError(f"{path} includes no specification with corners")
    waveform = config.get("models", {}).get("waveform")
    if not waveform:
        raise LibertyError(f"{path} declares no [models] waveform")
    measure.check_waveform(waveform)
    return config, read_corners(config["include"]), waveform


def lef_area(path):
    text = Path(path).read_text()
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not match:
        raise LibertyError(f"{path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def load_cells(config, names, build="build"):
    from ..cells import lookup
    entries = {entry["name"]: entry for entry in config.get("cell", [])}
    cells = []
    for name in names:
        spec = lookup(name)
        entry = entries.get(name, {})
        functions = {output: Expression(text) for output, text in spec.function.items() if text}
        digest_path = Path(build) / "gds" / f"{name}.digest"
        if not digest_path.is_file():
            raise LibertyError(f"{name}: {digest_path} is missing; run wucml build {name}")
        cells.append(Cell(
            name=name,
            ports=spec.port_names,
            directions=dict(spec.ports),
            functions=functions,
            levels=entry.get("levels", {}),
            fixture=entry.get("fixture", ""),
            area=lef_area(Path(build) / "lef" / f"{name}.lef"),
            digest=digest_path.read_text().strip(),
        ))
    return cells


# JOBS

@dataclass
class Job:
    cell: Cell
    corner: Corner
    pin: str
    rising: bool
    side: dict
    slew_ps: float
    folder: Path

    @property
    def name(self):
        side = "".join(f"{pin}{value}" for pin, value in sorted(self.side.items())) or "none"
        edge = "rise" if self.rising else "fall"
        return f"{self.pin}_{edge}_{side}_{self.slew_ps:g}ps"


def arc_jobs(cells, corners, out):
    jobs = []
    for corner in corners:
        for cell in cells:
            for pin in cell.inputs:
                states = []
                for expression in cell.functions.values():
                    for side, _ in side_states(expression, pin):
                        if side not in states:
                            states.append(side)
                for side in states:
                    for rising in (True, False):
                        for slew in SLEWS_PS:
                            folder = Path(out) / corner.name / cell.name
                            jobs.append(Job(cell, corner, pin, rising, side, slew, folder))
    return jobs


def input_levels(cell, pin, corner):
    low, high = cell.levels.get(pin, ["vdd - 0.3", "vdd"])
    return level(low, corner.vdd), level(high, corner.vdd)


def _pwl(pairs):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in pairs) + ")"


def _head(cell, corner, title, root, build):
    lines = [
        title,
        corner.models(root),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".option seed=1",
        f".include {Path(build, 'extracted', cell.name + '.spice').resolve()}",
    ]
    if "cml_bias" in cell.fixture and cell.name != "cml_bias":
        lines.append(f".include {Path(build, 'extracted', 'cml_bias.spice').resolve()}")
    lines += [
        f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        cell.fixture.strip(),
    ]
    return lines


def static_sources(cell, corner, values, skip=()):
    """Source lines holding the inputs at a logic state, and each source with its voltage."""
    lines, sources = [], []
    for pin in cell.inputs:
        if pin in skip:
            continue
        low, high = input_levels(cell, pin, corner)
        pairs = [(pin, high if values[pin] else low)]
        partner = cell.complement(pin)
        if partner:
            pairs.append((partner, low if values[pin] else high))
        for name, volts in pairs:
            lines.append(f"v{name.lower()} {name.lower()} 0 {volts:g}")
            sources.append((f"v{name.lower()}", volts))
    return lines, sources


def arc_deck(job, waveform, root, build):
    cell, corner = job.cell, job.corner
    low, high = input_levels(cell, job.pin, corner)
    slew = job.slew_ps * 1e-12
    start = LEAD_PS * 1e-12
    true_edge, input_time, edge_end = measure.edge_pwl(waveform, slew, start, low, high, job.rising)
    partner = cell.complement(job.pin)
    outputs = [port for port in cell.ports if cell.directions[port] == "output" and port in cell.functions]
    lines = _head(cell, corner, f"* wucml liberty: {cell.name} {job.name} at {corner.name}", root, build)
    lines.append(f"v{job.pin.lower()} {job.pin.lower()} 0 {_pwl(true_edge)}")
    if partner:
        other, _, _ = measure.edge_pwl(waveform, slew, start, low, high, not job.rising)
        lines.append(f"v{partner.lower()} {partner.lower()} 0 {_pwl(other)}")
    lines += static_sources(cell, corner, job.side, skip=(job.pin,))[0]
    lines += [f"cload_{output.lower()} {output.lower()} 0 1f" for output in outputs]
    lines.append(".option method=gear reltol=1e-4")
    probes = [f"v({output.lower()})" for output in outputs] + [f"i(v{job.pin.lower()})", "i(vvdd)"]
    if partner:
        probes.append(f"i(v{partner.lower()})")
    probes += [f"v({name.lower()})" for name in (job.pin, partner) if name]
    lines += [".control", "set wr_singlescale", "set num_threads=1", f"save {' '.join(probes)}"]
    for index, load in enumerate(LOADS_FF):
        stop = edge_end + (SETTLE_PS + SETTLE_PS_PER_FF * load) * 1e-12
        for output in outputs:
            lines.append(f"alter cload_{output.lower()} = {load * 1e-15:g}")
        lines.append(f"tran {STEP_PS * 1e-12:g} {stop:g} 0 {STEP_PS * 1e-12:g}")
        lines.append(f"wrdata {job.name}.{index}.txt {' '.join(probes)}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), outputs, input_time, start, edge_end, probes


def leakage_deck(cell, corner, root, build):
    """One operating point per logic state of the true inputs, each its own copy of the bench."""
    lines = [f"* wucml liberty: {cell.name} leakage at {corner.name}", corner.models(root),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".option seed=1",
             f".include {Path(build, 'extracted', cell.name + '.spice').resolve()}"]
    if "cml_bias" in cell.fixture and cell.name != "cml_bias":
        lines.append(f".include {Path(build, 'extracted', 'cml_bias.spice').resolve()}")
    states = logic_states(cell)
    prints = []
    for index, values in enumerate(states):
        lines.append(f".subckt state{index}")
        lines.append(f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}")
        lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0", cell.fixture.strip()]
        sources, held = static_sources(cell, corner, values)
        lines += sources
        lines += reference_sources(cell, corner)
        lines += [".ends", f"x{index} state{index}"]
        terms = [f"- {volts:g} * i(v.x{index}.{source})" for source, volts in [("vvdd", corner.vdd)] + held]
        prints.append(f"let power{index} = {' '.join(terms)}")
        prints.append(f"print power{index}")
    lines += [".control", "op"] + prints + ["quit", ".endc", ".end", ""]
    return "\n".join(lines), states


def reference_sources(cell, corner):
    """The nominal IREF into a current input, from a supply of its own.

    The reference is left out of the cell's power, as the bias cell's supply vbias is left out
    of a logic cell's, because a block's IREF source is not in the libraries."""
    from ..bias import nominal
    if cell.directions.get("IREF") != "input":
        return []
    return [f"vref vref 0 {corner.vdd:g}", f"iiref vref iref {nominal.iref_ua:g}u"]


def reference_deck(cell, corner, root, build):
    """IREF's capacitance from its admittance at 10 MHz, fed with the nominal reference current."""
    from ..bias import nominal
    lines = [f"* wucml liberty: {cell.name} IREF capacitance at {corner.name}", corner.models(root),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".option seed=1",
             f".include {Path(build, 'extracted', cell.name + '.spice').resolve()}",
             f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0",
             f"iiref vdd iref dc {nominal.iref_ua:g}u ac 1",
             ".control", "ac lin 1 10meg 10meg",
             "let farads = imag(1 / v(iref)) / (2 * pi * 10e6)", "print farads",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_reference(cell, corner, root, build, out):
    if cell.inputs or [port for port, direction in cell.directions.items() if direction == "input"] != ["IREF"]:
        raise LibertyError(f"{cell.name}: only a cell whose one input is IREF is measured by AC")
    output = run_ngspice(Path(out) / corner.name / cell.name / "iref", "iref",
                         reference_deck(cell, corner, root, build), root)
    farads = printed(output, ["farads"])["farads"]
    if not 0 < farads < 1e-9:
        raise LibertyError(f"{cell.name} {corner.name}: IREF capacitance of {farads} F")
    return {"IREF": farads}


def logic_states(cell):
    inputs = cell.inputs
    return [dict(zip(inputs, (index >> bit & 1 for bit in reversed(range(len(inputs))))))
            for index in range(2 ** len(inputs))]


# RUNNING

def run_ngspice(folder, name, text, root):
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise LibertyError(f"no ngspice set-up for the kit at {init}")
    shutil.copyfile(init, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, PDK_ROOT=str(root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise LibertyError("ngspice is not on PATH") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b", result.stdout + result.stderr):
        raise LibertyError(f"ngspice failed on {folder / name}.sp; see its .log")
    return result.stdout


def run_arc(job, waveform, root, build):
    folder = job.folder / job.name
    text, outputs, input_time, start, _, probes = arc_deck(job, waveform, root, build)
    run_ngspice(folder, job.name, text, root)
    column = {probe: index for index, probe in enumerate(probes, 1)}
    partner = job.cell.complement(job.pin)
    low, high = input_levels(job.cell, job.pin, job.corner)
    results = []
    for index, load in enumerate(LOADS_FF):
        data = measure.read_wrdata(folder / f"{job.name}.{index}.txt", len(probes))
        times = data[:, 0]
        edges = {}
        for output in outputs:
            try:
                edges[output] = measure.output_edge(times, data[:, column[f"v({output.lower()})"]],
                                                    start, input_time)
            except measure.MeasureError as error:
                raise LibertyError(f"{job.cell.name} {job.corner.name} {job.name} at {load} fF, "
                                   f"{output}: {error}") from None

        # each input's own 50% point, as simulated, relative to the one the edges are timed from
        crossing = {}
        for name in (job.pin, partner):
            if name:
                time = measure.crossing(times, data[:, column[f"v({name.lower()})"]], (low + high) / 2, start)
                if time is None:
                    raise LibertyError(f"{job.cell.name} {job.corner.name} {job.name} at {load} fF: "
                                       f"{name} never crossed its 50% level")
                crossing[name] = time - input_time

        power = -job.corner.vdd * data[:, column["i(vvdd)"]]
        static = 0.5 * (power[0] + power[-1]) * (times[-1] - times[0])
        loads = len(outputs) * 0.5 * load * 1e-15 * job.corner.vdd ** 2
        charge = {job.pin: measure.charge(times, data[:, column[f"i(v{job.pin.lower()})"]])}
        if partner:
            charge[partner] = measure.charge(times, data[:, column[f"i(v{partner.lower()})"]])
        results.append({
            "energy": measure.charge(times, power) - static - loads,
            "load_ff": load,
            "edges": edges,
            "crossing": crossing,
            "charge": charge,
            "swing": abs(high - low),
        })
    return job, results


def run_leakage(cell, corner, root, build, out):
    text, states = leakage_deck(cell, corner, root, build)
    output = run_ngspice(Path(out) / corner.name / cell.name / "leakage", "leakage", text, root)
    powers = printed(output, [f"power{index}" for index in range(len(states))])
    for index, values in enumerate(states):
        if not powers[f"power{index}"] > 0:
            raise LibertyError(f"{cell.name} {corner.name}: state {values} draws {powers[f'power{index}']} W")
    return [(values, powers[f"power{index}"]) for index, values in enumerate(states)]


def printed(output, names):
    """Figures that ngspice printed as 'name = value', each exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", output)
        if len(found) != 1:
            raise LibertyError(f"ngspice printed {name} {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise LibertyError(f"ngspice printed {name} = {found[0]}, which is no number") from None
    return figures


def characterise(cells, corners, waveform, root, build="build", out="build/char/liberty", workers=None):
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    jobs = arc_jobs([cell for cell in cells if cell.functions], corners, out)
    workers = workers or len(os.sched_getaffinity(0)) or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        arcs = list(pool.map(lambda job: run_arc(job, waveform, root, build), jobs))
        leakage = {(cell.name, corner.name): pool.submit(run_leakage, cell, corner, root, build, out)
                   for corner in corners for cell in cells}
        leakage = {key: future.result() for key, future in leakage.items()}
        reference = {(cell.name, corner.name): pool.submit(run_reference, cell, corner, root, build, out)
                     for corner in corners for cell in cells if not cell.functions}
        reference = {key: future.result() for key, future in reference.items()}
    return arcs, leakage, reference


# TABLES

def arc_tables(cell, corner, arcs):
    """Per output and input: delay and slew tables of each output edge, slowest side state."""
    tables = {}
    for job, results in arcs:
        if job.cell.name != cell.name or job.corner.name != corner.name:
            continue
        starts = [job.pin] + [name for name in [job.cell.complement(job.pin)] if name]
        for output in results[0]["edges"]:
            for result in results:
                edge = result["edges"][output]
                point = (job.slew_ps, result["load_ff"])
                for pin in starts:
                    if pin not in result.get("crossing", {}):
                        raise LibertyError(f"{cell.name} {corner.name} {job.name}: no 50% point of {pin}")
                    entry = tables.setdefault((output, pin, edge["edge"]), {"states": {}})
                    grid = entry["states"].setdefault(when(job.side) or "-",
                                                      {"delay": {}, "slew": {}, "energy": {}})
                    grid["delay"][point] = edge["delay"] - result["crossing"][pin]
                    grid["slew"][point] = edge["slew"]
                    grid["energy"][point] = result["energy"]
    for key, entry in tables.items():
        for kind in ("delay", "slew"):
            values = np.zeros((len(SLEWS_PS), len(LOADS_FF)))
            picked = np.empty(values.shape, dtype=object)
            chosen = {}
            for row, slew in enumerate(SLEWS_PS):
                for column, load in enumerate(LOADS_FF):
                    figures = {}
                    for state, grid in entry["states"].items():
                        if (slew, load) not in grid[kind]:
                            raise LibertyError(f"{cell.name} {corner.name} {key}: no {kind} at "
                                               f"{slew} ps, {load} fF for side {state}")
                        figures[state] = grid[kind][(slew, load)]
                    state, values[row, column] = measure.slowest(figures)
                    picked[row, column] = state
                    chosen[state] = chosen.get(state, 0) + 1
            if np.any(values <= 0) and kind == "slew":
                raise LibertyError(f"{cell.name} {corner.name} {key}: a slew of zero or less")
            entry[kind] = values
            entry[f"{kind}_side"] = max(chosen, key=lambda state: (chosen[state], state))
            if kind == "delay":
                entry["energy"] = np.array([[entry["states"][picked[row, column]]["energy"][(slew, load)]
                                             for column, load in enumerate(LOADS_FF)]
                                            for row, slew in enumerate(SLEWS_PS)])
    return tables


def pin_capacitance(cell, corner, arcs):
    """Charge over swing for each input, the mean of its rising and falling edges at the middle load."""
    middle = LOADS_FF[len(LOADS_FF) // 2]
    slew = SLEWS_PS[len(SLEWS_PS) // 2]
    found = {}
    for job, results in arcs:
        if job.cell.name != cell.name or job.corner.name != corner.name or job.slew_ps != slew:
            continue
        for result in results:
            if result["load_ff"] != middle:
                continue
            for pin, charge in result["charge"].items():
                found.setdefault(pin, []).append(abs(charge) / result["swing"])
    for pin in cell.inputs:
        for name in (pin, cell.complement(pin)):
            if name and name not in found:
                raise LibertyError(f"{cell.name} {corner.name}: no charge measured on {name}")
    return {pin: float(np.mean(values)) for pin, values in found.items()}


# LIBERTY

def _array(values):
    return [EscapedString(", ".join(f"{value:.5f}" for value in row)) for row in np.atleast_2d(values)]


def _index(values):
    return [EscapedString(", ".join(f"{value:g}" for value in values))]


def _grid(kind, name, variable=None):
    """A group indexed by input slew (ns) and output load (pF), as a template when given its variable."""
    group = Group(kind, [name])
    if variable:
        group.attributes += [Attribute("variable_1", variable),
                             Attribute("variable_2", "total_output_net_capacitance")]
    group.attributes += [Attribute("index_1", _index([slew / 1000 for slew in SLEWS_PS])),
                         Attribute("index_2", _index([load / 1000 for load in LOADS_FF]))]
    return group


def _table(kind, template, values):
    group = _grid(kind, template)
    group.attributes.append(Attribute("values", _array(values)))
    return group


def _quoted(text):
    return f'"{text}"'


def library(corner, cells, arcs, leakage, capacitance):
    name = f"{LIBRARY}_{corner.name}"
    lib = Group("library", [name])
    attributes = [
        ("delay_model", "table_lookup"),
        ("time_unit", _quoted("1ns")),
        ("voltage_unit", _quoted("1V")),
        ("current_unit", _quoted("1mA")),
        ("pulling_resistance_unit", _quoted("1kohm")),
        ("leakage_power_unit", _quoted("1nW")),
        ("capacitive_load_unit", [1, "pf"]),
        ("nom_process", PROCESS_NUMBER[corner.process]),
        ("nom_voltage", corner.vdd),
        ("nom_temperature", corner.temp),
        ("default_operating_conditions", corner.name),
        ("input_threshold_pct_rise", measure.INPUT_THRESHOLD * 100),
        ("input_threshold_pct_fall", measure.INPUT_THRESHOLD * 100),
        ("output_threshold_pct_rise", measure.OUTPUT_THRESHOLD * 100),
        ("output_threshold_pct_fall", measure.OUTPUT_THRESHOLD * 100),
        ("slew_lower_threshold_pct_rise", measure.SLEW_LOW * 100),
        ("slew_upper_threshold_pct_rise", measure.SLEW_HIGH * 100),
        ("slew_lower_threshold_pct_fall", measure.SLEW_LOW * 100),
        ("slew_upper_threshold_pct_fall", measure.SLEW_HIGH * 100),
        ("default_cell_leakage_power", 0),
    ]
    lib.attributes += [Attribute(key, value) for key, value in attributes]
    conditions = Group("operating_conditions", [corner.name])
    conditions.attributes += [Attribute("process", PROCESS_NUMBER[corner.process]),
                              Attribute("voltage", corner.vdd),
                              Attribute("temperature", corner.temp)]
    lib.groups.append(conditions)
    lib.groups.append(_grid("lu_table_template", "delay_5x5", "input_net_transition"))
    lib.groups.append(_grid("power_lut_template", "energy_5x5", "input_transition_time"))
    for cell in cells:
        lib.groups.append(cell_group(cell, corner, arcs, leakage, capacitance))
    return lib


def cell_group(cell, corner, arcs, leakage, capacitance):
    group = Group("cell", [cell.name])
    group.attributes.append(Attribute("area", cell.area))
    for supply, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        pg = Group("pg_pin", [supply])
        pg.attributes += [Attribute("pg_type", kind), Attribute("voltage_name", supply)]
        group.groups.append(pg)
    states = leakage.get((cell.name, corner.name))
    if not states:
        raise LibertyError(f"{cell.name} {corner.name}: no leakage was measured")
    mean = sum(power for _, power in states) / len(states)
    group.attributes.append(Attribute("cell_leakage_power", round(mean * 1e9, 3)))
    for values, power in states:
        item = Group("leakage_power", [])
        if values:
            item.attributes.append(Attribute("when", _quoted(when(values))))
        item.attributes.append(Attribute("value", round(power * 1e9, 3)))
        group.groups.append(item)
    tables = arc_tables(cell, corner, arcs) if cell.functions else {}
    farads = capacitance.get((cell.name, corner.name), {})
    for port in cell.ports:
        direction = cell.directions[port]
        if port in ("VDD", "VSS"):
            continue
        pin = Group("pin", [port])
        pin.attributes.append(Attribute("direction", direction))
        if port in farads:
            pin.attributes.append(Attribute("capacitance", round(farads[port] * 1e12, 6)))
        if port in cell.functions:
            pin.attributes.append(Attribute("function", _quoted(cell.functions[port].liberty())))
            starts = [(related, start) for related in cell.functions[port].inputs
                      for start in (related, cell.complement(related)) if start]
            for related, start in starts:
                pin.groups.append(timing_group(cell, corner, port, related, tables, start))
            # A pair's supply energy is booked on its true output alone.
            if port == next(iter(cell.functions)):
                for _, start in starts:
                    pin.groups.append(power_group(port, start, tables, cell, corner))
        group.groups.append(pin)
    return group


def timing_group(cell, corner, output, related, tables, start=None):
    """The arc from a true input, or from its complement (start) with the sense reversed."""
    start = start or related
    senses = {sense for side, sense in side_states(cell.functions[output], related)}
    if len(senses) != 1:
        raise LibertyError(f"{cell.name}: {output} is not unate in {related}")
    sense = senses.pop()
    if start != related:
        sense = REVERSED[sense]
    timing = Group("timing", [])
    timing.attributes += [Attribute("related_pin", _quoted(start)),
                          Attribute("timing_sense", sense),
                          Attribute("timing_type", "combinational")]
    for edge, delay_name, slew_name in (("rise", "cell_rise", "rise_transition"),
                                        ("fall", "cell_fall", "fall_transition")):
        entry = tables.get((output, start, edge))
        if entry is None:
            raise LibertyError(f"{cell.name} {corner.name}: no {edge} edge of {output} from {start}")
        timing.groups.append(_table(delay_name, "delay_5x5", entry["delay"] * 1e9))
        timing.groups.append(_table(slew_name, "delay_5x5", entry["slew"] * 1e9))
    return timing


def power_group(output, related, tables, cell, corner):
    group = Group("internal_power", [])
    group.attributes.append(Attribute("related_pin", _quoted(related)))
    for edge, name in (("rise", "rise_power"), ("fall", "fall_power")):
        entry = tables.get((output, related, edge))
        if entry is None:
            raise LibertyError(f"{cell.name} {corner.name}: no {edge} edge of {output} from {related}")
        group.groups.append(_table(name, "energy_5x5", entry["energy"] * 1e12))
    return group


def header(corner):
    return (f"/* {LIBRARY}_{corner.name}: generated by python -m wucml.char.liberty from ngspice runs on the\n"
            f"   netlists of signoff extract, {corner.name} = {corner.process}, {corner.vdd:g} V, "
            f"{corner.temp:g} C. Do not edit. */\n")


def shapes_file(cells):
    lines = ["# Shapes each cell was characterised on, from build/gds/CELL.digest.",
             "# Generated by python -m wucml.char.liberty. Do not edit."]
    lines += [f"{cell.name} {cell.digest}" for cell in sorted(cells, key=lambda cell: cell.name)]
    return "\n".join(lines) + "\n"


def read_shapes(path):
    shapes = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or not re.fullmatch(r"[0-9a-f]{64}", words[1]):
            raise LibertyError(f"{path}, line {number}: not a cell and its shape digest")
        shapes[words[0]] = words[1]
    return shapes


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wucml.char.liberty",
                                     description="Liberty of every logic cell at each corner")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--no-extract", action="store_true",
                        help="use the netlists already in build/extracted")
    args = parser.parse_args(argv)
    root = str(pdk_root())
    try:
        kit_folder()
        config, corners, waveform = read_config(args.config)
        wanted = args.corners.split(",")
        unknown = [name for name in wanted if name not in corners]
        if unknown:
            raise LibertyError(f"unknown corner {', '.join(unknown)}; the specification has "
                               f"{', '.join(corners)}")
        names = [name for name in config["library"]["cells"] if name_has_liberty(name)]
        if not args.no_extract:
            extract(args.config, names)
        cells = load_cells(config, names, args.build)
        chosen = [corners[name] for name in wanted]
        arcs, leakage, capacitance = characterise(cells, chosen, waveform, root, args.build,
                                                  Path(args.build) / "char" / "liberty", args.jobs)
        capacitance.update({(cell.name, corner.name): pin_capacitance(cell, corner, arcs)
                            for corner in chosen for cell in cells if cell.functions})
        out = Path(args.build) / "lib"
        out.mkdir(parents=True, exist_ok=True)
        for corner in chosen:
            text = header(corner) + str(library(corner, cells, arcs, leakage, capacitance)) + "\n"
            (out / f"{LIBRARY}_{corner.name}.lib").write_text(text)
            print(f"{out / f'{LIBRARY}_{corner.name}.lib'}: {len(cells)} cells")
        (out / f"{LIBRARY}.shapes").write_text(shapes_file(cells))
    except (LibertyError, KitError, measure.MeasureError, OSError) as error:
        print(f"wucml.char.liberty: {error}", file=sys.stderr)
        return 1
    return 0


def extract(config, names):
    try:
        result = subprocess.run(["signoff", "extract", config, *names], capture_output=True, text=True,
                                env=dict(os.environ, PDK_ROOT=str(pdk_root())))
    except FileNotFoundError:
        raise LibertyError("signoff is not on PATH") from None
    if result.returncode != 0:
        raise LibertyError(f"signoff extract failed: {(result.stdout + result.stderr).strip()[-400:]}")


def name_has_liberty(name):
    """Logic cells and cml_bias; taps and fills have no signal pin."""
    from ..cells import lookup
    return lookup(name).kind not in ("tap", "fill")


if __name__ == "__main__":
    sys.exit(main())
