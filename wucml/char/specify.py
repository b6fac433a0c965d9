import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from liberty.parser import parse_liberty

from .liberty import LIBRARY, LibertyError, read_shapes

LIB = Path("lib")
CHAIN = "cml_buf"                 # the Verilog delays are those of a steady chain of this cell
CHAIN_ARC = ("A", "Y")
ITERATIONS = 200
TOLERANCE_PS = 1e-6
COMMAND = "make views"
INPUT_EDGE = {"positive_unate": {"rise": "rise", "fall": "fall"},
              "negative_unate": {"rise": "fall", "fall": "rise"}}


class StaleCharacterisation(RuntimeError):
    pass


class Table(NamedTuple):
    slews: np.ndarray             # ps
    loads: np.ndarray             # fF
    values: np.ndarray            # ps
    name: str


class OperatingPoint(NamedTuple):
    rise_ps: float                # input slew of a rising input
    fall_ps: float
    load_ff: float


def read_library(path):
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    except Exception as error:
        raise LibertyError(f"{path} is no readable Liberty: {error}") from None


def check_units(library, path):
    time = str(library.get("time_unit", "")).strip('"')
    load = [[str(item).lower() for item in value] for value in library.get_attributes("capacitive_load_unit")]
    if time != "1ns" or load != [["1", "pf"]]:
        raise LibertyError(f"{path}: units of {time or 'no time'} and {load or 'no load'}, "
                           f"not 1ns and 1pf")


# TABLES

def read_table(group, name):
    try:
        slews = np.asarray(group.get_array("index_1"), dtype=float).ravel() * 1000
        loads = np.asarray(group.get_array("index_2"), dtype=float).ravel() * 1000
        values = np.asarray(group.get_array("values"), dtype=float) * 1000
    except Exception as error:
        raise LibertyError(f"{name} cannot be read as a table: {error}") from None
    if values.shape != (len(slews), len(loads)):
        raise LibertyError(f"{name} holds {values.shape} values for a {len(slews)} x {len(loads)} grid")
    for index in (slews, loads):
        if len(index) < 2 or not np.all(np.isfinite(index)) or np.any(np.diff(index) <= 0):
            raise LibertyError(f"{name} has an index that does not rise strictly")
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{name} holds non-numbers")
    return Table(slews, loads, values, name)


def interpolate(table, slew_ps, load_ff):
    """Bilinear within the grid cell that holds the point, as STA does; never beyond the grid."""
    if not (table.slews[0] <= slew_ps <= table.slews[-1] and table.loads[0] <= load_ff <= table.loads[-1]):
        raise LibertyError(f"{table.name}: {slew_ps:.3f} ps and {load_ff:.3f} fF lie outside its grid "
                           f"({table.slews[0]:g} to {table.slews[-1]:g} ps, "
                           f"{table.loads[0]:g} to {table.loads[-1]:g} fF)")
    row = min(int(np.searchsorted(table.slews, slew_ps, side="right")) - 1, len(table.slews) - 2)
    column = min(int(np.searchsorted(table.loads, load_ff, side="right")) - 1, len(table.loads) - 2)
    across = (slew_ps - table.slews[row]) / (table.slews[row + 1] - table.slews[row])
    down = (load_ff - table.loads[column]) / (table.loads[column + 1] - table.loads[column])
    corners = table.values[row:row + 2, column:column + 2]
    return float((1 - across) * (1 - down) * corners[0, 0] + across * (1 - down) * corners[1, 0]
                 + (1 - across) * down * corners[0, 1] + across * down * corners[1, 1])


def fixed_point(table, load_ff, start_ps=None):
    """The input slew that the table gives back as output slew at this load."""
    slew = table.slews[len(table.slews) // 2] if start_ps is None else start_ps
    for _ in range(ITERATIONS):
        following = interpolate(table, slew, load_ff)
        if abs(following - slew) <= TOLERANCE_PS:
            return following
        slew = following
    raise LibertyError(f"{table.name}: the slew does not settle at {load_ff:.3f} fF "
                       f"within {ITERATIONS} stages (last {slew:.3f} ps)")


# CELLS

def cell_group(library, cell, path):
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise LibertyError(f"{path} has {len(groups)} cells named {cell}")
    return groups[0]


def timings(group, cell, path):
    """(related pin, output) -> (sense, {'cell_rise': Table, ...}) of every arc of one cell."""
    arcs = {}
    for pin in group.get_groups("pin"):
        output = str(pin.args[0])
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            sense = str(timing["timing_sense"])
            if sense not in INPUT_EDGE:
                raise LibertyError(f"{path}: {cell} {related} to {output} is {sense}, not unate")
            tables = {}
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                found = timing.get_groups(kind)
                if len(found) != 1:
                    raise LibertyError(f"{path}: {cell} {related} to {output} has no {kind}")
                tables[kind] = read_table(found[0], f"{path}: {cell} {related} to {output} {kind}")
            if (related, output) in arcs:
                raise LibertyError(f"{path}: {cell} has two arcs from {related} to {output}")
            arcs[(related, output)] = (sense, tables)
    return arcs


def operating_point(library, path="Liberty"):
    """Input slews and load of a steady chain of CHAIN, each output loaded by one CHAIN input."""
    check_units(library, path)
    group = cell_group(library, CHAIN, path)
    related, output = CHAIN_ARC
    pins = {str(pin.args[0]): pin for pin in group.get_groups("pin")}
    try:
        load = float(pins[related]["capacitance"]) * 1000
    except (KeyError, TypeError, ValueError):
        raise LibertyError(f"{path}: {CHAIN} pin {related} has no capacitance") from None
    if not load > 0 or not math.isfinite(load):
        raise LibertyError(f"{path}: {CHAIN} pin {related} has a capacitance of {load} fF")
    arcs = timings(group, CHAIN, path)
    if CHAIN_ARC not in arcs or arcs[CHAIN_ARC][0] != "positive_unate":
        raise LibertyError(f"{path}: {CHAIN} has no positive unate arc from {related} to {output}")
    tables = arcs[CHAIN_ARC][1]
    return OperatingPoint(fixed_point(tables["rise_transition"], load),
                          fixed_point(tables["fall_transition"], load), load)


def delays(library, cell, path="Liberty", point=None):
    """(related pin, output) -> (rise, fall) of the output in ps, at the chain's operating point."""
    point = point or operating_point(library, path)
    slews = {"rise": point.rise_ps, "fall": point.fall_ps}
    found = {}
    for arc, (sense, tables) in timings(cell_group(library, cell, path), cell, path).items():
        found[arc] = tuple(interpolate(tables[f"cell_{edge}"], slews[INPUT_EDGE[sense][edge]], point.load_ff)
                           for edge in ("rise", "fall"))
    return found


def check_shapes(cell, digest, lib=LIB):
    path = Path(lib) / f"{LIBRARY}.shapes"
    if not path.is_file():
        raise StaleCharacterisation(f"{cell}: {path} is missing, so its Liberty cannot be matched to "
                                    f"the drawing; run `{COMMAND}`")
    shapes = read_shapes(path)
    if cell not in shapes:
        raise StaleCharacterisation(f"{cell} is not characterised in {path}; run `{COMMAND}`")
    if shapes[cell] != digest:
        raise StaleCharacterisation(
            f"{cell}: the drawn shapes ({digest[:12]}) differ from those its Liberty was measured on "
            f"({shapes[cell][:12]}); run `{COMMAND}` to characterise it again")


def corner_delays(cell, corners, lib):
    found = []
    for corner in corners:
        path = Path(lib) / f"{LIBRARY}_{corner}.lib"
        library = read_library(path)
        found.append(delays(library, cell, path, operating_point(library, path)))
    return found


def specify(cell, digest, corners=("tt", "ss"), lib=LIB):
    """Typical and slow delays of each arc as (min:typ:max) from the committed Liberty."""
    check_shapes(cell, digest, lib)
    typical, slow = corner_delays(cell, corners, lib)
    if set(typical) != set(slow):
        raise LibertyError(f"{cell}: the corners' libraries hold different arcs")
    return {arc: tuple((typical[arc][index], slow[arc][index]) for index in range(2))
            for arc in sorted(typical)}


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wucml.char.specify",
                                     description="operating point and Verilog delays of each library")
    parser.add_argument("--lib", default=str(LIB))
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("cells", nargs="*", default=["cml_buf", "cml_and2"])
    args = parser.parse_args(argv)
    try:
        for corner in args.corners.split(","):
            path = Path(args.lib) / f"{LIBRARY}_{corner}.lib"
            library = read_library(path)
            point = operating_point(library, path)
            print(f"{corner}: input slew {point.rise_ps:.2f} ps rising, {point.fall_ps:.2f} ps falling, "
                  f"load {point.load_ff:.3f} fF")
            for cell in args.cells:
                for (related, output), (rise, fall) in sorted(delays(library, cell, path, point).items()):
                    print(f"{corner}: {cell} {related} to {output}: {rise:.2f} ps rise, {fall:.2f} ps fall")
    except LibertyError as error:
        print(f"wucml.char.specify: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
