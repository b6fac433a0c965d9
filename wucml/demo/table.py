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
# The chain runs left to right along row 0, turns over cml_bias and comes back along row 1.
CML_LEVEL = "CML, VDD - 0.30 V to VDD"

CML_DEMO1 = Block(
    name="cml_demo1",
    pins=(
        Pin("IN", "input", "left", 0, CML_LEVEL, "chain input"),
        Pin("IN_N", "input", "left", 0, CML_LEVEL, "chain input, inverted"),
        Pin("OUT", "output", "left", 1, CML_LEVEL, "chain output, drives one cml_buf"),
        Pin("OUT_N", "output", "left", 1, CML_LEVEL, "chain output, inverted"),
        Pin("IREF", "input", "right", 0, "current, 50 uA sourced into the pin",
            "reference of cml_bias, which sets every tail"),
        Pin("VDD", "inout", "top", -1, "1.2 V (1.08 V at ss)", "supply"),
        Pin("VSS", "inout", "top", -1, "0 V", "ground"),
    ),
    rows=(
        (*chain("buf", "cml_buf", 4, "IN", "n4"), Instance("bias", "cml_bias", {"IREF": "IREF"})),
        tuple(chain("buf", "cml_buf", 8, "n4", "OUT", start=5)),
    ),
)
