import re
from pathlib import Path

import klayout.db as db

from . import gds as gds_file
from . import kit, units
from .cells import load_cells
from .errors import StepError

METALS = ("Metal1", "Metal2")
CUT = "Via1"
UPPER_LAYERS = ("Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
                "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {None: "SIGNAL", "power": "POWER", "ground": "GROUND"}


def arguments(parser):
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="cells to write, every described cell by default")
    parser.add_argument("--cell-folder", default="cells", help="folder of the cell descriptions")


def run(args):
    build = Path(args.build)
    cells = load_cells(args.cell_folder, args.cells)
    layers = kit.read_layers()
    site = read_site()

    texts = {}
    for cell in cells:
        gds = build / "gds" / f"{cell.name}.gds"
        texts[cell.name] = macro_text(cell, gds, layers, site)

    folder = build / "lef"
    for name, text in texts.items():
        target = folder / f"{name}.lef"
        try:
            folder.mkdir(parents=True, exist_ok=True)
            target.write_text(text)
        except OSError as error:
            raise StepError(f"cannot write {shown(target)}: {error.strerror}") from None
        print(f"wrote {shown(target)}")


# KIT SITE

def read_site(path=None):
    path = Path(path) if path else kit.stdcell_lef()
    match = re.search(r"^SITE\s+(\S+)\s*$(.*?)^END\s+\1\s*$", path.read_text(), re.M | re.S)
    size = match and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(2))
    if not size:
        raise kit.KitError(f"no SITE with a SIZE could be read from {path}")
    return {"name": match.group(1),
            "width": units.database_units(float(size.group(1)), f"the width of {match.group(1)}"),
            "height": units.database_units(float(size.group(2)), f"the height of {match.group(1)}")}


# GDS READING

def read_top(gds, name):
    layout = gds_file.read(gds, shown(gds))

    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        found = ", ".join(tops) if tops else "none"
        raise StepError(f"{shown(gds)} must have the single top cell {name}, found {found}")
    top = layout.cell(name)
    if top.child_cells():
        raise StepError(f"{shown(gds)} is not flat, {name} places other cells")
    return layout, top


def labels(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return []
    found = []
    for shape in top.shapes(index).each(db.Shapes.STexts):
        position = shape.text_pos
        found.append((shape.text_string, db.Point(position.x, position.y)))
    return found


def boundary_box(layout, top, layers, gds):
    region = gds_file.region(layout, top, kit.layer(layers, "prBoundary", "boundary"))
    polygons = list(region.each())
    if not polygons:
        raise StepError(f"{shown(gds)} has no prBoundary")
    if len(polygons) > 1 or not polygons[0].is_box():
        raise StepError(f"the prBoundary of {shown(gds)} is not a single box")
    return polygons[0].bbox()


# GEOMETRY

class Grid:
    def __init__(self, dbu, gds):
        self.dbu = dbu
        self.gds = gds

    def nm(self, value):
        return units.from_layout(value, self.dbu, f"{shown(self.gds)}: a coordinate")

    def where(self, box):
        return f"({units.text(self.nm(box.left))}, {units.text(self.nm(box.bottom))}; " \
               f"{units.text(self.nm(box.right))}, {units.text(self.nm(box.top))})"

    def rectangles(self, region, what):
        crooked = region.non_rectilinear()
        if not crooked.is_empty():
            raise StepError(f"{shown(self.gds)} has a non-Manhattan {what} shape at "
                            f"{self.where(crooked.bbox())}")
        boxes = set()
        for polygon in region.each_merged():
            for piece in polygon.decompose_convex(db.Polygon.PO_any):
                box = piece.bbox()
                boxes.add((self.nm(box.left), self.nm(box.bottom),
                           self.nm(box.right), self.nm(box.top)))
        return sorted(boxes)


# PINS AND OBSTRUCTIONS

def collect(layout, top, layers, ports, gds, grid):
    pins = {port: {} for port in ports}
    obstructions = {}
    found = []
    for metal in METALS:
        found += [(metal, text, point) for text, point in labels(layout, top, kit.layer(layers, metal, "text"))]
    if not found:
        raise StepError(f"{shown(gds)} has no pin label on {' or '.join(METALS)}")
    for metal, text, point in found:
        if text not in ports:
            raise StepError(f"{shown(gds)} has a {metal} label {text!r} at "
                            f"{grid.where(db.Box(point, point))} that is not a port")

    for metal in METALS:
        drawing = gds_file.region(layout, top, kit.layer(layers, metal))
        pin_shapes = gds_file.region(layout, top, kit.layer(layers, metal, "pin"))
        grid.rectangles(drawing, metal)
        grid.rectangles(pin_shapes, f"{metal} pin")
        bare = pin_shapes - drawing
        if not bare.is_empty():
            raise StepError(f"{shown(gds)} has a {metal} pin shape beyond the {metal} drawing "
                            f"at {grid.where(bare.bbox())}")

        pieces = list(pin_shapes.each_merged())
        for layer_name, text, point in found:
            if layer_name == metal and not any(piece.inside(point) for piece in pieces):
                raise StepError(f"{shown(gds)} has the {metal} label {text} at "
                                f"{grid.where(db.Box(point, point))} outside every {metal} pin shape")
        for piece in pieces:
            names = sorted({text for layer_name, text, point in found
                            if layer_name == metal and piece.inside(point)})
            if not names:
                raise StepError(f"{shown(gds)} has a {metal} pin shape at "
                                f"{grid.where(piece.bbox())} with no label")
            if len(names) > 1:
                raise StepError(f"{shown(gds)} has one {metal} pin shape at "
                                f"{grid.where(piece.bbox())} labelled {' and '.join(names)}")
            pins[names[0]].setdefault(metal, db.Region()).insert(piece)

        obstructions[metal] = drawing - pin_shapes

    missing = [port for port in ports if not pins[port]]
    if missing:
        raise StepError(f"{shown(gds)} has no label for pin {', '.join(missing)}")

    # Pin vias
    # A Via1 cut joins a pin's port only when the pin's shapes cover it on both
    # metals, otherwise it stays an obstruction.
    cuts = gds_file.region(layout, top, kit.layer(layers, CUT))
    grid.rectangles(cuts, CUT)
    left = cuts.dup()
    for port in ports:
        if all(metal in pins[port] for metal in METALS):
            held = cuts.inside(pins[port][METALS[0]]).inside(pins[port][METALS[1]])
            if not held.is_empty():
                pins[port][CUT] = held
                left -= held
    obstructions[CUT] = left
    return pins, obstructions


def check_upper_layers(layout, top, layers, gds):
    for name in UPPER_LAYERS:
        key = f"{name}.drawing"
        if key in layers and not gds_file.region(layout, top, layers[key]).is_empty():
            raise StepError(f"{shown(gds)} draws on {name}, but the LEF covers only "
                            f"{', '.join(METALS[:1] + (CUT,) + METALS[1:])}")


# LEF TEXT

def macro_text(cell, gds, layers, site):
    name = cell.name
    ports = list(cell.ports)
    layout, top = read_top(gds, name)
    grid = Grid(layout.dbu, gds)

    box = boundary_box(layout, top, layers, gds)
    left, bottom, width, height = (grid.nm(box.left), grid.nm(box.bottom),
                                   grid.nm(box.width()), grid.nm(box.height()))
    if left or bottom:
        raise StepError(f"the prBoundary of {shown(gds)} starts at "
                        f"({units.text(left)}, {units.text(bottom)}), not at the origin")
    if height != site["height"] or width % site["width"]:
        raise StepError(f"the prBoundary of {shown(gds)} is {units.text(width)} by {units.text(height)} um, "
                        f"not whole {site['name']} sites of {units.text(site['width'])} by "
                        f"{units.text(site['height'])} um")

    check_upper_layers(layout, top, layers, gds)
    pins, obstructions = collect(layout, top, layers, ports, gds, grid)
    order = (METALS[0], CUT, METALS[1])

    lines = [
        f"# Generated by zitrim lef from {shown(gds)}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {units.text(width)} BY {units.text(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site['name']} ;",
    ]

    for port in ports:
        pin = cell.pins[port]
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {DIRECTIONS[pin.direction]} ;",
            f"    USE {USES[pin.use]} ;",
        ]
        if pin.use is not None:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer_name in order:
            if layer_name in pins[port]:
                lines.append(f"      LAYER {layer_name} ;")
                lines += rect_lines(grid.rectangles(pins[port][layer_name], layer_name), 8)
        lines += ["    END", f"  END {port}"]

    blocked = [(layer_name, grid.rectangles(obstructions[layer_name], layer_name))
               for layer_name in order]
    blocked = [(layer_name, boxes) for layer_name, boxes in blocked if boxes]
    if blocked:
        lines.append("  OBS")
        for layer_name, boxes in blocked:
            lines.append(f"    LAYER {layer_name} ;")
            lines += rect_lines(boxes, 6)
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def rect_lines(boxes, indent):
    return [" " * indent + "RECT " + " ".join(units.text(value) for value in box) + " ;" for box in boxes]


def shown(path):
    path = Path(path)
    if path.is_absolute():
        try:
            return path.relative_to(Path.cwd()).as_posix()
        except ValueError:
            return path.as_posix()
    return path.as_posix()
