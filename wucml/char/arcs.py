import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

ARC = re.compile(r"^\s*arc\b")
FIELDS = re.compile(r"^\s*arc\s+(upper|lower)\s+(\w+)\s+(rise|fall)\s+side\s+(\S+)\s+(\S+)\s+ps\s*$")
EDGES = ("rise", "fall")


class ArcError(ValueError):
    pass


class Arc(NamedTuple):
    level: str          # upper or lower pair
    pin: str
    edge: str           # of the output
    side: str           # the other inputs, as PIN:VALUE
    delay_ps: float


def read_arcs(lines):
    arcs = []
    for number, line in enumerate(lines, 1):
        if not ARC.match(line):
            continue
        match = FIELDS.match(line)
        if not match:
            raise ArcError(f"line {number}: not an arc line: {line.strip()!r}")
        level, pin, edge, side, text = match.groups()
        try:
            delay = float(text)
        except ValueError:
            raise ArcError(f"line {number}: {level} arc {pin} {edge} has no delay ({text!r})") from None
        if not math.isfinite(delay) or delay <= 0:
            raise ArcError(f"line {number}: {level} arc {pin} {edge} has a delay of {text} ps")
        arcs.append(Arc(level, pin, edge, side, delay))
    return arcs


def worst(arcs, levels=("upper", "lower")):
    """The slowest arc of each pair level; every pin seen must have both output edges."""
    picked = {}
    for level in levels:
        group = [arc for arc in arcs if arc.level == level]
        if not group:
            raise ArcError(f"no {level}-pair arc")
        for pin in sorted({arc.pin for arc in group}):
            edges = {arc.edge for arc in group if arc.pin == pin}
            for edge in EDGES:
                if edge not in edges:
                    raise ArcError(f"{level}-pair arc from {pin} has no {edge} edge")
        picked[level] = max(group, key=lambda arc: arc.delay_ps)
    return picked


def report(picked):
    lines = []
    for level, arc in picked.items():
        lines.append(f"worst {level} arc: {arc.pin} to the output {arc.edge}, side {arc.side}")
        lines.append(f"delay_{level}_ps = {arc.delay_ps:.3f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("wucml.char.arcs: give the ngspice log, or run under signoff", file=sys.stderr)
        return 2
    try:
        text = log.read_text()
        print(report(worst(read_arcs(text.splitlines()))))
    except (OSError, ArcError) as error:
        print(f"wucml.char.arcs: {log}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
