import argparse
import re
import sys
from pathlib import Path

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
LOAD_OHM = 1500.0           # 0.30 V swing over a 200 uA tail


class WireError(ValueError):
    pass


def farads(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)f?", text.lower())
    try:
        value = float(found[1]) * SCALES.get(found[2], 1.0)
    except (TypeError, ValueError):
        raise WireError(f"capacitance {text!r} is not a number") from None
    if value < 0:
        raise WireError(f"capacitance {text!r} is negative")
    return value


def net_capacitance(netlist):
    """Total capacitance on each net of a flat netlist, F; a coupling capacitor counts on both nets."""
    totals = {}
    for number, line in enumerate(netlist.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise WireError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
        value = farads(fields[3])
        for net in fields[1:3]:
            totals[net.lower()] = totals.get(net.lower(), 0.0) + value
    if not totals:
        raise WireError("the netlist holds no capacitor")
    return totals


def pairs(totals, nets):
    """(net, true fF, inverted fF, difference fF, hand lag ps) for every pair named."""
    rows = []
    for net in nets:
        true, inverted = net.lower(), f"{net.lower()}_n"
        missing = [name for name in (true, inverted) if name not in totals]
        if missing:
            raise WireError(f"the netlist has no net {', '.join(missing)}")
        difference = totals[true] - totals[inverted]
        rows.append((net, totals[true] * 1e15, totals[inverted] * 1e15, difference * 1e15,
                     0.69 * LOAD_OHM * difference * 1e12))
    return rows


def widest(rows):
    return max(rows, key=lambda row: abs(row[3]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wucml.demo.wires",
                                     description="capacitance of each wire of the routed pairs")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+", help="true wires; each pairs with NET_N")
    args = parser.parse_args(argv)
    try:
        path = Path(args.netlist)
        if not path.is_file():
            raise WireError(f"{path} is missing; run signoff extract first")
        rows = pairs(net_capacitance(path.read_text()), args.nets)
    except WireError as error:
        print(f"wires: {error}", file=sys.stderr)
        return 2
    print("| pair | true (fF) | inverted (fF) | difference (fF) | 0.69 R dC (ps) |")
    print("|---|---|---|---|---|")
    for net, true, inverted, difference, lag in rows:
        print(f"| {net} | {true:.2f} | {inverted:.2f} | {difference:+.2f} | {lag:+.2f} |")
    net, *_, lag = widest(rows)
    print(f"\nwidest difference: {net}, {lag:+.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
