import argparse
import importlib
import sys

from .errors import StepError
from .kit import KitError

STEPS = {
    "template": ("template", "read the kit's cells and write build/template.toml"),
    "fit": ("fit", "fit the current, stack and parallel models to ngspice sweeps and replay the splits"),
    "size": ("size", "size each cell and write build/sizing and build/cdl"),
    "fold": ("fold", "fold the library's devices on the fixed row, write build/sizing/folding.json "
                     "and the folded CDL"),
    "layout": ("layout", "draw each cell and write build/gds"),
    "lef": ("lef", "write build/lef from the drawn GDS"),
    "characterise": ("characterise", "characterise the extracted cells into build/lib and build/verilog"),
    "spread": ("study", "measure the delay spread of the cells and their kit neighbours under mismatch"),
    "block-spice": (None, "write ngspice decks of the routed timer"),
    "datasheets": (None, "write one page for each cell from Liberty and the sign-off report"),
}



def parser():
    top = argparse.ArgumentParser(prog="zitrim")
    top.add_argument("--build", default="build", help="folder that every step writes under")
    steps = top.add_subparsers(dest="step", required=True)
    for name, (module, text) in STEPS.items():
        sub = steps.add_parser(name, help=text)
        if module:
            importlib.import_module(f"zitrim.{module}").arguments(sub)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    module = STEPS[args.step][0]
    if module is None:
        print(f"zitrim {args.step}: this step is not built yet", file=sys.stderr)
        return 2
    try:
        importlib.import_module(f"zitrim.{module}").run(args)
    except (KitError, StepError) as error:
        print(f"zitrim {args.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
