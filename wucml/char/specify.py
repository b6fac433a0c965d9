from pathlib import Path

from liberty.parser import parse_liberty

from .liberty import LIBRARY, LOADS_FF, SLEWS_PS, LibertyError, read_shapes

LIB = Path("lib")
SLEW_PS = SLEWS_PS[len(SLEWS_PS) // 2]        # the Verilog delay is the centre entry of each table
LOAD_FF = LOADS_FF[len(LOADS_FF) // 2]
COMMAND = "make views"


class StaleCharacterisation(RuntimeError):
    pass


def read_library(path):
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    except Exception as error:
        raise LibertyError(f"{path} is no readable Liberty: {error}") from None


def _entry(table, path, name):
    rows = [float(value) for value in table.get_array("index_1").ravel()]
    columns = [float(value) for value in table.get_array("index_2").ravel()]
    values = table.get_array("values")
    try:
        row = rows.index(SLEW_PS / 1000)
        column = columns.index(LOAD_FF / 1000)
    except ValueError:
        raise LibertyError(f"{path}: {name} has no entry at {SLEW_PS} ps and {LOAD_FF} fF") from None
    if values.shape != (len(rows), len(columns)):
        raise LibertyError(f"{path}: {name} holds {values.shape} values for a "
                           f"{len(rows)} x {len(columns)} grid")
    return float(values[row, column]) * 1000


def delays(library, cell, path="Liberty"):
    """(related pin, output) -> (rise, fall) in ps, at the centre of each delay table."""
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise LibertyError(f"{path} has {len(groups)} cells named {cell}")
    arcs = {}
    for pin in groups[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            figures = []
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.get_groups(kind)
                if len(tables) != 1:
                    raise LibertyError(f"{path}: {cell} {related} to {pin.args[0]} has no {kind}")
                figures.append(_entry(tables[0], path, f"{cell} {related} to {pin.args[0]} {kind}"))
            arcs[(related, str(pin.args[0]))] = tuple(figures)
    return arcs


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


def specify(cell, digest, corners=("tt", "ss"), lib=LIB):
    """Typical and slow delays of each arc as (min:typ:max) from the committed Liberty."""
    check_shapes(cell, digest, lib)
    found = []
    for corner in corners:
        path = Path(lib) / f"{LIBRARY}_{corner}.lib"
        found.append(delays(read_library(path), cell, path))
    typical, slow = found
    if set(typical) != set(slow):
        raise LibertyError(f"{cell}: the corners' libraries hold different arcs")
    return {arc: tuple((typical[arc][index], slow[arc][index]) for index in range(2))
            for arc in sorted(typical)}
