from pathlib import Path

import klayout.db as db

from wucml.template import LAYERS

METALS = ("Metal1", "Metal2", "Metal3")
LABEL_DATATYPES = ("text", "pin")
MACRO_CLASSES = (
    "CORE", "CORE WELLTAP", "CORE SPACER", "CORE FEEDTHRU", "CORE TIEHIGH",
    "CORE TIELOW", "CORE ANTENNACELL", "BLOCK",
)
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "ANALOG", "CLOCK", "POWER", "GROUND")
LIBRARY_HEADER = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def microns(value, dbu, cell):
    um = value * dbu
    rounded = round(um, 3)
    if abs(um - rounded) > 1e-9:
        raise ValueError(f"{cell}: coordinate {um} um is off the 0.001 um grid")
    text = f"{rounded:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rectangles(region, cell, layer):
    boxes = []
    for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise ValueError(f"{cell}: {layer} shape {piece} is not Manhattan")
        box = piece.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def rect_lines(boxes, dbu, cell, indent):
    lines = []
    for box in boxes:
        numbers = " ".join(microns(value, dbu, cell) for value in box)
        lines.append(f"{indent}RECT {numbers} ;")
    return lines


def layer_region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def layer_labels(layout, cell, metal):
    labels = []
    for kind in LABEL_DATATYPES:
        layer, datatype = LAYERS[f"{metal}.{kind}"]
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            labels.append((text.string, db.Point(text.x, text.y)))
    return labels


def load_cell(gds_path, cell_name):
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{cell_name}: no cell of that name in {Path(gds_path).name}")
    return layout, cell


def boundary_size(layout, cell, cell_name, macro_class, tpl):
    boundary = layer_region(layout, cell, "prBoundary").merged()
    if boundary.is_empty():
        raise ValueError(f"{cell_name}: no prBoundary (189/4) shape, so the macro has no size")
    if not boundary.is_box():
        raise ValueError(f"{cell_name}: prBoundary (189/4) is not a single rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{cell_name}: prBoundary (189/4) must start at the cell origin")
    dbu = layout.dbu
    width = round(box.width() * dbu, 3)
    height = round(box.height() * dbu, 3)

    # Row cells must fit the site exactly, or placement shifts them off the rails.
    if macro_class.startswith("CORE"):
        sites = width / tpl.site_width
        if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
            raise ValueError(
                f"{cell_name}: width {width} um is not a multiple of the site width {tpl.site_width} um")
        if abs(height - tpl.height) > 1e-6:
            raise ValueError(f"{cell_name}: height {height} um differs from the row height {tpl.height} um")
    return box


def find_pins(layout, cell, cell_name, pins):
    pin_regions = {name: {} for name in pins}
    obstructions = {}
    labelled = set()
    for metal in METALS:
        drawn = layer_region(layout, cell, metal).merged()
        labels = layer_labels(layout, cell, metal)
        for name, _ in labels:
            if name not in pins:
                raise ValueError(
                    f"{cell_name}: label {name!r} on {metal} names no declared pin "
                    f"(declared: {', '.join(sorted(pins))})")

        polygons = list(drawn.each())
        owners = [set() for _ in polygons]
        for name, point in labels:
            hits = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
            if not hits:
                raise ValueError(
                    f"{cell_name}: pin {name} is labelled on {metal} at "
                    f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) but no {metal} shape is there")
            for index in hits:
                owners[index].add(name)
            labelled.add(name)

        obstruction = db.Region()
        for polygon, names in zip(polygons, owners):
            if len(names) > 1:
                raise ValueError(
                    f"{cell_name}: pins {', '.join(sorted(names))} share one {metal} shape")
            if names:
                (name,) = names
                pin_regions[name].setdefault(metal, db.Region()).insert(polygon)
            else:
                obstruction.insert(polygon)
        if not obstruction.is_empty():
            obstructions[metal] = obstruction

    for name in pins:
        if name not in labelled:
            raise ValueError(f"{cell_name}: pin {name} has no label on {', '.join(METALS)}")
    return pin_regions, obstructions


def write_site_lef(tpl):
    lines = ["# Generated by wucml.views.lef from wucml.template. Do not edit."]
    lines += LIBRARY_HEADER
    lines += [
        f"SITE {tpl.site}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {tpl.site_width:g} BY {tpl.height:g} ;",
        f"END {tpl.site}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def write_lef(gds_path, cell, pins, macro_class, tpl):
    if macro_class not in MACRO_CLASSES:
        raise ValueError(f"{cell}: unknown macro class {macro_class!r}")
    for name, (direction, use) in pins.items():
        if direction not in DIRECTIONS:
            raise ValueError(f"{cell}: pin {name} has unknown direction {direction!r}")
        if use not in USES:
            raise ValueError(f"{cell}: pin {name} has unknown use {use!r}")

    layout, top = load_cell(gds_path, cell)
    dbu = layout.dbu
    box = boundary_size(layout, top, cell, macro_class, tpl)
    pin_regions, obstructions = find_pins(layout, top, cell, pins)

    # MACRO
    lines = [f"# Generated by wucml.views.lef from {Path(gds_path).name}. Do not edit."]
    lines += LIBRARY_HEADER
    lines += [
        f"MACRO {cell}",
        f"  CLASS {macro_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {microns(box.width(), dbu, cell)} BY {microns(box.height(), dbu, cell)} ;",
        "  SYMMETRY X Y ;",
    ]
    if macro_class.startswith("CORE"):
        lines.append(f"  SITE {tpl.site} ;")

    # PINS
    for name in sorted(pins):
        direction, use = pins[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            if metal in pin_regions[name]:
                lines.append(f"      LAYER {metal} ;")
                boxes = rectangles(pin_regions[name][metal].merged(), cell, metal)
                lines += rect_lines(boxes, dbu, cell, "        ")
        lines += ["    END", f"  END {name}"]

    # OBS
    if obstructions:
        lines.append("  OBS")
        for metal in METALS:
            if metal in obstructions:
                lines.append(f"    LAYER {metal} ;")
                lines += rect_lines(rectangles(obstructions[metal], cell, metal), dbu, cell, "      ")
        lines.append("  END")

    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
