from pathlib import Path

import klayout.db as db

from . import units
from .cells import drawn_cells
from .errors import StepError
from .pcells import library
from .fold import read_plan


def arguments(parser):
    parser.add_argument("--cells", nargs="*", help="cells to draw, every cell that names a pcell by default")
    parser.add_argument("--cell-folder", default="cells", help="folder of the cell descriptions")
    parser.add_argument("--template", help="template (default: <build>/template.toml)")


def draw(name, pcell, parameters, template):
    layout = db.Layout()
    layout.dbu = units.DATABASE_UNIT
    top = layout.create_cell(name)
    zitrim = library()
    declaration = zitrim.layout().pcell_declaration(pcell)
    if declaration is None:
        raise StepError(f"the zitrim library has no PCell {pcell}")
    declaration.error = None
    variant = layout.add_pcell_variant(zitrim, declaration.id(), dict(parameters, template=str(template)))
    if declaration.error:
        raise StepError(f"{pcell} could not draw {name}: {declaration.error}")
    if layout.cell(variant).bbox().empty():
        raise StepError(f"{pcell} drew nothing for {name}")
    top.insert(db.CellInstArray(variant, db.Trans()))
    top.flatten(-1, True)
    return layout


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


def run(args):
    build = Path(args.build)
    template = Path(args.template) if args.template else build / "template.toml"
    if not template.is_file():
        raise StepError(f"there is no template {template}; run zitrim template first")
    for cell in drawn_cells(args.cell_folder, args.cells):
        declaration = library().layout().pcell_declaration(cell.pcell)
        if declaration is None:
            raise StepError(f"the zitrim library has no PCell {cell.pcell}")
        devices = read_plan(build / "sizing" / "folding.json", cell)
        layout = draw(cell.name, cell.pcell, type(declaration).parameters(devices), template)
        output = build / "gds" / f"{cell.name}.gds"
        write(layout, output)
        print(f"{cell.name}: wrote {output}")
