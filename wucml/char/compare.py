import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, pex
from .bench import CharError

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*$")
NETS = {
    "cml_buf": ("A", "A_N", "Y", "Y_N", "VBN", "VBP"),
    "cml_and2": ("A", "A_N", "B", "B_N", "Y", "Y_N", "VBN", "VBP"),
    "cml_bias": ("IREF", "VBN", "VBP"),
}


def spice_number(text):
    match = VALUE.match(text)
    if not match:
        raise CharError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def net_capacitance(text, cell):
    """Sum of every capacitor on each net of the subcircuit, in farads."""
    _, body = pex.subcircuit(text, cell, f"netlist of {cell}")
    totals = {}
    for line in body:
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) < 4:
            raise CharError(f"short capacitor line: {line!r}")
        value = spice_number(words[3])
        for net in {words[1], words[2]}:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def capacitance_table(cell, kpex_text, magic_text):
    kpex_nets, magic_nets = net_capacitance(kpex_text, cell), net_capacitance(magic_text, cell)
    lines = ["| net | klayout-pex (fF) | Magic (fF) | ratio |", "|---|---|---|---|"]
    for net in NETS[cell]:
        if net not in kpex_nets or net not in magic_nets:
            raise CharError(f"{cell}: net {net} has no capacitor in one of the netlists")
        ours, theirs = kpex_nets[net] * 1e15, magic_nets[net] * 1e15
        lines.append(f"| {net} | {ours:.2f} | {theirs:.2f} | {ours / theirs:.2f} |")
    return "\n".join(lines)


def delay_rows(cell, corners, routes, folder, root, jobs):
    """Worst arc of each level and corner, one netlist set per route."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {(route, corner): pool.submit(bench.delays, cell, corner, netlists,
                                             Path(folder) / route / corner, root)
                for route, netlists in routes.items() for corner in corners}
        found = {key: job.result() for key, job in runs.items()}
    lines = ["| netlists | corner | " + " | ".join(f"{level} arc, fall / rise (ps)"
                                                for level in bench.CELLS[cell].levels) + " |",
             "|---|---|" + "---|" * len(bench.CELLS[cell].levels)]
    for (route, corner), figures in found.items():
        cells = []
        for level in bench.CELLS[cell].levels:
            edges = {arc.edge: arc.delay_ps for arc in figures["arcs"] if arc.level == level}
            cells.append(f"{edges['fall']:.1f} / {edges['rise']:.1f}")
        lines.append(f"| {route} | {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wucml.char.compare",
                                     description="klayout-pex against signoff extract: net capacitance and delay")
    parser.add_argument("--cells", default="cml_buf,cml_and2")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        root = bench.kit_root()
        out = Path(args.out)
        cells = args.cells.split(",")
        corners = args.corners.split(",")
        for corner in corners:
            if corner not in bench.CORNERS:
                raise CharError(f"unknown corner {corner!r}")
        for cell in cells:
            if cell not in NETS:
                raise CharError(f"unknown cell {cell!r}; the comparison knows {', '.join(NETS)}")
        names = sorted(set(cells) | {"cml_bias", "cml_buf"})
        magic = {}
        for name in names:
            path = out / "extracted" / f"{name}.spice"
            if not path.is_file():
                raise CharError(f"{path} is missing; run signoff extract signoff/wucml.toml {name}")
            magic[name] = path.read_text()
        folder = out / "char" / "compare"
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {name: pool.submit(pex.extract, name, out / "gds" / f"{name}.gds",
                                      out / "cdl" / f"{name}.cdl", folder / "pex" / name)
                    for name in names}
            kpex = {name: job.result().read_text() for name, job in jobs.items()}
        for cell in cells:
            print(f"## {cell}\n")
            print(capacitance_table(cell, kpex[cell], magic[cell]) + "\n")
            if cell in bench.CELLS:
                routes = {route: {"dut": texts[cell], "cml_bias": texts["cml_bias"], "cml_buf": texts["cml_buf"]}
                          for route, texts in (("klayout-pex", kpex), ("Magic", magic))}
                print(delay_rows(cell, corners, routes, folder / cell, root, args.jobs) + "\n")
    except (OSError, RuntimeError, KeyError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
