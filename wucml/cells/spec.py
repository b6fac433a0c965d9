from dataclasses import dataclass, field
from typing import Callable, Optional

from ..netlist import mos
from ..stick import Sticks, register

SUPPLY_PORTS = [("VBN", "input"), ("VBP", "input"), ("VDD", "inout"), ("VSS", "inout")]


def nmos(size):
    return mos("nmos", size.width, size.length, size.fingers)


def pmos(size):
    return mos("pmos", size.width, size.length, size.fingers)


class UnknownCell(KeyError):
    def __str__(self):
        return self.args[0]


@dataclass
class CellSpec:
    name: str
    kind: str                         # logic, bias, tap or fill
    ports: list                       # (name, direction) in the schematic's order
    module: Callable                  # () -> Hdl21 module
    draw: Callable                    # (layout, template) -> klayout cell
    sites: int
    macro_class: str = "CORE"
    function: dict = field(default_factory=dict)
    sticks: Optional[Sticks] = None

    def __post_init__(self):
        register(self.name, self.draw)

    @property
    def port_names(self):
        return [name for name, _ in self.ports]

    def lef_pins(self):
        uses = {"VDD": "POWER", "VSS": "GROUND"}
        directions = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
        return {name: (directions[direction], uses.get(name, "SIGNAL"))
                for name, direction in self.ports}
