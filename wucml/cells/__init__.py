from . import and2, bias, buf, fill, tap
from .and2 import cml_and2
from .bias import cml_bias
from .buf import cml_buf
from .spec import UnknownCell


def catalogue():
    cells = [bias.SPEC, buf.SPEC, and2.SPEC, tap.SPEC, *fill.SPECS]
    return {spec.name: spec for spec in cells}


def lookup(cell):
    name = cell if isinstance(cell, str) else getattr(cell, "name", None)
    cells = catalogue()
    if name not in cells:
        raise UnknownCell(f"unknown cell {name!r}; the library has {', '.join(sorted(cells))}")
    return cells[name]
