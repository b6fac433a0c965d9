from dataclasses import dataclass, field


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: dict = field(default_factory=dict)     # signal port: block net; rails and bias join by abutment


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str                  # input, output or inout
    side: str                       # left, right or top
    row: int                        # the row it sits beside (top pins: none)
    level: str
    use: str


@dataclass(frozen=True)
class Block:
    name: str
    pins: tuple
    rows: tuple                     # rows of instances, bottom first, each in the order the signal flows


SIDES = ("left", "right", "top")
TOP_PINS = ("VDD", "VSS")               # they sit on the first group's straps


class TableError(ValueError):
    pass


def nets(block):
    """Signal nets: {net: [(instance or PIN, pin)]}, pins first."""
    joined = {pin.name: [("PIN", pin.name)] for pin in block.pins if pin.side != "top"}
    for row in block.rows:
        for instance in row:
            for port, net in instance.nets.items():
                joined.setdefault(net, []).append((instance.name, port))
    return joined


def check_table(block):
    """The table's own faults, before any cell is looked up."""
    if not block.rows or not all(block.rows):
        raise TableError(f"{block.name}: every row needs at least one instance")
    seen = set()
    for instance in (instance for row in block.rows for instance in row):
        if instance.name in seen:
            raise TableError(f"{block.name}: the instance name {instance.name} is used twice")
        seen.add(instance.name)
    for pin in block.pins:
        if pin.side not in SIDES:
            raise TableError(f"{block.name}: pin {pin.name} is on side {pin.side!r}; sides are {', '.join(SIDES)}")
        if pin.side == "top" and pin.name not in TOP_PINS:
            raise TableError(f"{block.name}: pin {pin.name} is on top, where only {' and '.join(TOP_PINS)} sit")
        if pin.side != "top" and not 0 <= pin.row < len(block.rows):
            raise TableError(f"{block.name}: pin {pin.name} is beside row {pin.row}, which the block lacks")
    loose = [f"{net} ({' '.join(ends[0])})" for net, ends in nets(block).items() if len(ends) < 2]
    if loose:
        raise TableError(f"{block.name}: nets with one end only: {', '.join(loose)}")


def chain(prefix, cell, count, first, last, start=1):
    """Buffers in series from the pair `first` to the pair `last`, numbered from `start`."""
    stages = []
    for index in range(start, start + count):
        source = first if index == start else f"n{index - 1}"
        target = last if index == start + count - 1 else f"n{index}"
        stages.append(Instance(f"{prefix}{index}", cell, {
            "A": source, "A_N": f"{source}_N", "Y": target, "Y_N": f"{target}_N"}))
    return stages


# CML_DEMO1
# The chain runs left to right along row 0 through the AND2 gate, turns over cml_bias and comes
# back along row 1.
CML_LEVEL = "CML, VDD - 0.30 V to VDD"

CML_DEMO1 = Block(
    name="cml_demo1",
    pins=(
        Pin("IN", "input", "left", 0, CML_LEVEL, "chain input"),
        Pin("IN_N", "input", "left", 0, CML_LEVEL, "chain input, inverted"),
        Pin("EN", "input", "left", 0, CML_LEVEL, "enable, high passes the chain through cml_and2"),
        Pin("EN_N", "input", "left", 0, CML_LEVEL, "enable, inverted"),
        Pin("OUT", "output", "left", 1, CML_LEVEL, "chain output, drives one cml_buf"),
        Pin("OUT_N", "output", "left", 1, CML_LEVEL, "chain output, inverted"),
        Pin("IREF", "input", "right", 0, "current, 50 uA sourced into the pin",
            "reference of cml_bias, which sets every tail"),
        Pin("VDD", "inout", "top", -1, "1.2 V (1.08 V at ss)", "supply"),
        Pin("VSS", "inout", "top", -1, "0 V", "ground"),
    ),
    rows=(
        (*chain("buf", "cml_buf", 4, "IN", "n4"),
         Instance("gate", "cml_and2", {"A": "n4", "A_N": "n4_N", "B": "EN", "B_N": "EN_N",
                                       "Y": "gated", "Y_N": "gated_N"}),
         Instance("bias", "cml_bias", {"IREF": "IREF"})),
        tuple(chain("buf", "cml_buf", 8, "gated", "OUT", start=5)),
    ),
)
