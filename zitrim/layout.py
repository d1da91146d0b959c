import json
from pathlib import Path

import klayout.db as db

from .cells import descriptions, load_cell
from .errors import StepError
from .pcells import library


def arguments(parser):
    parser.add_argument("--cells", nargs="*", help="cells to draw (default: every cells/*.toml)")
    parser.add_argument("--descriptions", default="cells", help="folder of cell descriptions")
    parser.add_argument("--template", help="template (default: <build>/template.toml)")


def draw(name, pcell, parameters, template):
    layout = db.Layout()
    layout.dbu = 0.001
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
    for path in descriptions(args.descriptions, args.cells):
        cell = load_cell(path)
        name = cell.name
        sizing = build / "sizing" / f"{name}.json"
        if not sizing.is_file():
            raise StepError(f"there is no sizing result {sizing}; run zitrim size first")
        pcell = cell.pcell
        if not pcell:
            raise StepError(f"{path} names no pcell")
        declaration = library().layout().pcell_declaration(pcell)
        if declaration is None:
            raise StepError(f"the zitrim library has no PCell {pcell}")
        devices = json.loads(sizing.read_text())["devices"]
        layout = draw(name, pcell, type(declaration).parameters(devices), template)
        output = build / "gds" / f"{name}.gds"
        write(layout, output)
        print(f"{name}: wrote {output}")
