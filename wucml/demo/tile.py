from dataclasses import dataclass

from ..cells import lookup
from ..cells.tap import TIE
from ..template import tpl

TAP = "cml_tap"
FILLS = ("cml_fill_8", "cml_fill_4", "cml_fill_1")
WIDEST_EXTRA = 40                   # sites tried beyond the narrowest row before giving up


class TilingError(ValueError):
    pass


@dataclass(frozen=True)
class Placed:
    name: str
    cell: str
    row: int
    sites: int                      # left edge, in sites from the core's left edge
    width: int                      # in sites
    orient: str                     # N or FS

    def left(self, t=tpl):
        return t.width(self.sites)

    def right(self, t=tpl):
        return t.width(self.sites + self.width)


def sites_of(cell):
    return lookup(cell).sites


def tie_inset(t=tpl):
    """Distance from a tap's side to its ties."""
    return round((t.width(sites_of(TAP)) - TIE[0]) / 2, 3)


def longest_run(t=tpl):
    """Most sites between two taps for which no point lies beyond LU.a of a tie."""
    return int(2 * (t.latchup - tie_inset(t)) / t.site_width + 1e-9)


def fill_cells(sites):
    cells = []
    for fill in FILLS:
        size = sites_of(fill)
        cells += [fill] * (sites // size)
        sites %= size
    return cells


def tile_row(instances, total, t=tpl):
    """A row of `total` sites in signal order: taps, the instances, fills. None if they don't fit."""
    tap, most = sites_of(TAP), longest_run(t)
    items, run = [(None, TAP)], 0
    for instance in instances:
        width = sites_of(instance.cell)
        if width > most:
            raise TilingError(f"{instance.name} ({instance.cell}, {width} sites) is wider than the "
                              f"{most} sites that LU.a allows between two taps")
        if run + width > most:
            items.append((None, TAP))
            run = 0
        items.append((instance.name, instance.cell))
        run += width

    # fills fill the rest and count in the run, as if they held P+ Activ
    remaining = total - sum(sites_of(cell) for _, cell in items) - tap
    while remaining > 0:
        if run >= most:
            if remaining < tap:
                return None
            items.append((None, TAP))
            remaining -= tap
            run = 0
            continue
        piece = min(most - run, remaining)
        items += [(None, fill) for fill in fill_cells(piece)]
        run += piece
        remaining -= piece
    if remaining < 0:
        return None
    return items + [(None, TAP)]


def tile(block, t=tpl):
    """Placed cells of every row, all rows equally wide. Odd rows are FS and run right to left."""
    if not block.rows or not all(block.rows):
        raise TilingError(f"{block.name}: every row needs at least one instance")
    narrowest = max(sum(sites_of(instance.cell) for instance in row) + 2 * sites_of(TAP) for row in block.rows)
    for total in range(narrowest, narrowest + WIDEST_EXTRA):
        rows = [tile_row(row, total, t) for row in block.rows]
        if all(rows):
            break
    else:
        raise TilingError(f"{block.name}: no row width up to {narrowest + WIDEST_EXTRA} sites takes the taps")

    placed, counters = [], {}
    for index, items in enumerate(rows):
        orient = "N" if index % 2 == 0 else "FS"
        if orient == "FS":
            items = items[::-1]
        sites = 0
        for name, cell in items:
            if name is None:
                kind = "tap" if cell == TAP else "fill"
                counters[kind] = counters.get(kind, 0) + 1
                name = f"{kind}_{counters[kind]}"
            placed.append(Placed(name, cell, index, sites, sites_of(cell), orient))
            sites += sites_of(cell)
    return placed, total


def latchup_worst(placed, t=tpl):
    """Farthest any point of a cell with devices lies from the nearest tie in its row, um, and the cell."""
    tap_width, inset = t.width(sites_of(TAP)), tie_inset(t)
    worst = (0.0, None)
    for row in sorted({cell.row for cell in placed}):
        cells = [cell for cell in placed if cell.row == row]
        ties = [(cell.left(t) + inset, cell.left(t) + tap_width - inset) for cell in cells if cell.cell == TAP]
        if not ties:
            raise TilingError(f"row {row} has no tap")
        for cell in cells:
            if cell.cell == TAP or cell.cell in FILLS:
                continue
            left, right = cell.left(t), cell.right(t)
            # the farthest point of a span from a set of ties lies at an end or midway between two ties
            points = [left, right] + [(a[1] + b[0]) / 2 for a, b in zip(ties, ties[1:])]
            for x in (point for point in points if left <= point <= right):
                distance = min(max(low - x, x - high, 0.0) for low, high in ties)
                if distance > worst[0]:
                    worst = (round(distance, 3), cell.name)
    return worst
