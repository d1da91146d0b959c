import math
from pathlib import Path

from zitrim import bench, corners, size
from zitrim.cells import instance, load_cell
from zitrim.errors import StepError
from zitrim.spice import POINT_MARK, Job, deck_text, run_jobs

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
TEMPLATE = CELLS / "template.toml"
MODELS = ROOT / "models"
LIMITS = ROOT / corners.LIMITS
COMMAND = "tests/ratio_bench.py"


# SIZING

def sizing(template_path=TEMPLATE, models=MODELS, limits_path=LIMITS):
    """The setting of zitrim size, with its sized reference cell."""
    return size.setting(template_path, models, limits_path, load_cell(CELLS / f"{size.REFERENCE_CELL}.toml"))


def size_cell(setup, cell):
    """The candidate that Algorithm 1 and Equation 3 choose for the cell, before any trim."""
    if cell.name == setup.reference.name:
        return setup.reference_choice
    return setup.size(cell)[0]


def cell(name):
    return load_cell(CELLS / f"{name}.toml")


def chooser(setup):
    """size_cell by cell name, each cell sized once."""
    found = {}

    def choice(name):
        if name not in found:
            found[name] = size_cell(setup, cell(name))
        return found[name]

    return choice


# STACK CURRENT

def stack_deck(cell, widths, length, kind, corner):
    """The cell's stack of one kind on, |Vgs| = |Vds| = VDD, and the other network off at Vds = 0.

    The operating point echoes the current that the output source takes from the stack.
    """
    vdd = corner.vdd
    on, output = (vdd, vdd) if kind == "nmos" else (0.0, 0.0)
    lengths = {"nmos": length, "pmos": length}
    lines = corners.lines(corner) + bench.netlist(cell, widths, lengths) + [
        f"Vvdd vdd 0 {vdd:g}",
        "Vvss vss 0 0",
        f"Voutput output 0 {output:g}",
    ]
    nets = {cell.power: "vdd", cell.ground: "vss", cell.outputs[0]: "output"}
    for pin in cell.inputs:
        lines.append(f"Vgate_{pin} gate_{pin} 0 {on:g}")
        nets[pin] = f"gate_{pin}"
    lines.append(instance(cell, "stack", nets))

    # Current into the output source is positive where the pmos stack drives it
    sign = "-" if kind == "nmos" else ""
    point = ["op", f"let current = {sign}i(voutput)", f'echo "{POINT_MARK} 0 current $&current"']
    return deck_text(COMMAND, lines, [point])


def stack_currents(folder, jobs):
    """Currents in A of (name, deck) pairs, each in its own folder, in the order given."""
    runs = [Job(Path(folder) / name, deck, 1, ("current",), 120.0) for name, deck in jobs]
    return [conducting(name, points[0]["current"])
            for (name, _), points in zip(jobs, run_jobs(runs, workers=len(runs)))]


def conducting(name, current):
    if not (math.isfinite(current) and current > 0):
        raise StepError(f"the stack {name} carries {current!r} A, which is no conducting current")
    return current
