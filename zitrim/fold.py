import re
from dataclasses import dataclass
from operator import mul
from pathlib import Path

from . import kit, template, units
from .cells import load_cells, write_cdl
from .errors import StepError
from .files import read_json, record_text, write_whole
from .record import check_devices, read_sizing
from .row import Pair, cell_pairs, cell_width, column_width, folds, row_of, width_steps

COMMAND = "zitrim fold"
FINGER_GRID = 5
NO_DUAL = "-"

TIE_BREAK = ("equal estimates go to the larger P height, then to the larger N height, "
             "because on the fixed row a taller fold never adds a column")


# WIDTH SETS

@dataclass(frozen=True)
class Bounds:
    p_least: int
    p_largest: int
    n_least: int
    n_largest: int


def bounds(template_data, rules):
    diffusion = template_data["diffusion"]
    found = Bounds(
        p_least=units.steps_above(kit.rule(rules, "pmos_minW")),
        p_largest=units.steps_below(diffusion["p_height_max"]),
        n_least=units.steps_above(kit.rule(rules, "nmos_minW")),
        n_largest=units.steps_below(diffusion["n_height_max"]),
    )
    if found.p_largest < found.p_least or found.n_largest < found.n_least:
        raise StepError("the template's largest diffusion heights lie below the kit's least device width")
    return found


def check_pairs(pairs, limits, where="the width set"):
    if not pairs:
        raise StepError(f"{where} holds no transistor pair")
    for index, pair in enumerate(pairs):
        name = pair.p_device or pair.n_device or f"pair {index + 1}"
        for kind, width, least in (("P", pair.p, limits.p_least), ("N", pair.n, limits.n_least)):
            if isinstance(width, bool) or not isinstance(width, int):
                raise StepError(f"{where}: {name} has a {kind} width {width!r}, not a whole number of 10 nm steps")
            if width < 0:
                raise StepError(f"{where}: {name} has a negative {kind} width")
            if 0 < width < least:
                raise StepError(f"{where}: {name} has a {kind} width of {units.step_microns(width):g} um, "
                                f"below the kit's least of {units.step_microns(least):g} um")
        if pair.p == 0 and pair.n == 0:
            raise StepError(f"{where}: {name} has neither a P nor an N transistor")
        if pair.column <= 0:
            raise StepError(f"{where}: {name} has no column width")


def read_widths(path, row, length):
    """A width set written as one 'p n' line a pair, in 10 nm steps, with '-' for a missing dual."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"the width set {path} is missing")
    pairs = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or not all(re.fullmatch(rf"-?\d+|{NO_DUAL}", field) for field in fields):
            raise StepError(f"{path} line {number} is not a pair of widths in 10 nm steps: {line.strip()!r}")
        p, n = (0 if field == NO_DUAL else int(field) for field in fields)
        if fields == [NO_DUAL, NO_DUAL]:
            raise StepError(f"{path} line {number} has neither a P nor an N transistor")
        for field, width in zip(fields, (p, n)):
            if field != NO_DUAL and width <= 0:
                raise StepError(f"{path} line {number} gives a width of {field}, which is not positive")
        pairs.append(Pair(p, n, row.column(length), p_device=f"line {number}"))
    if not pairs:
        raise StepError(f"{path} holds no transistor pair")
    return pairs


# CANDIDATE HEIGHTS

def candidate_heights(widths, least, largest):
    """The reduced set of Theorem 1, largest first.

    Every ceil(w / k) between the least and the largest height, with both bounds added. A height
    between two neighbours of this set folds every width as the lower one does.
    """
    heights = {least, largest}
    for width in widths:
        if width <= 0:
            continue
        parts = 1
        while True:
            height = folds(width, parts)
            if height < least:
                break
            if height <= largest:
                heights.add(height)
            parts += 1
    return sorted(heights, reverse=True)


def grid_heights(least, largest):
    return list(range(largest, least - 1, -1))


# AREA ESTIMATE

@dataclass(frozen=True)
class Choice:
    estimate: int
    p_height: int
    n_height: int

    @property
    def um2(self):
        return self.estimate / units.UNITS_PER_MICRON ** 2


def estimate(pairs, p_height, n_height, row, overheads=1):
    """Area in nm2 of the pairs folded on the fixed row, with the template's overhead for each cell."""
    return row.height * (column_width(pairs, p_height, n_height) + overheads * row.overhead)


def least(choices):
    """The choice of least estimate. Equal estimates go to the larger P height, then the larger N height."""
    best = None
    for choice in choices:
        if best is None or (choice.estimate, -choice.p_height, -choice.n_height) < \
                (best.estimate, -best.p_height, -best.n_height):
            best = choice
    if best is None:
        raise StepError("there is no fold height to choose from")
    return best


def search(pairs, p_heights, n_heights, row, overheads=1):
    """Every pair of heights given, estimated; the least of them by the rule of least()."""
    columns = [pair.column for pair in pairs]
    n_counts = {height: [folds(pair.n, height) for pair in pairs] for height in n_heights}

    def choices():
        for p_height in p_heights:
            p_counts = [folds(pair.p, p_height) for pair in pairs]
            for n_height in n_heights:
                width = sum(map(mul, columns, map(max, p_counts, n_counts[n_height])))
                yield Choice(row.height * (width + overheads * row.overhead), p_height, n_height)

    return least(choices())


def reduced(pairs, limits, row, overheads=1):
    p_heights = candidate_heights([pair.p for pair in pairs], limits.p_least, limits.p_largest)
    n_heights = candidate_heights([pair.n for pair in pairs], limits.n_least, limits.n_largest)
    return search(pairs, p_heights, n_heights, row, overheads), p_heights, n_heights


def exhaustive(pairs, limits, row, overheads=1):
    p_heights = grid_heights(limits.p_least, limits.p_largest)
    n_heights = grid_heights(limits.n_least, limits.n_largest)
    return search(pairs, p_heights, n_heights, row, overheads)


# FINGERS

def fingers(width, height, least):
    """Finger count and finger width in nm of a width in 10 nm steps folded at a height.

    The fingers are equal and on the 5 nm grid. A width that does not divide is rounded up.
    """
    if width <= 0:
        raise StepError(f"a width of {units.step_microns(width):g} um cannot be folded")
    count = folds(width, height)
    step = count * FINGER_GRID
    finger = -(-(width * units.SIZING_STEP) // step) * FINGER_GRID
    if finger < least * units.SIZING_STEP:
        raise StepError(f"a width of {units.step_microns(width):g} um folded at {units.step_microns(height):g} um "
                        f"makes fingers of {units.text(finger)} um, below the kit's least of "
                        f"{units.step_microns(least):g} um")
    return count, finger


# CELLS

def finger_plan(cell, devices, choice, limits):
    plan = {}
    for device in cell.devices:
        record = devices[device.name]
        width = width_steps(cell, device, record)
        if device.type == "pmos":
            height, least_width = choice.p_height, limits.p_least
        else:
            height, least_width = choice.n_height, limits.n_least
        count, finger = fingers(width, height, least_width)
        plan[device.name] = {
            "type": device.type,
            "w": units.microns(count * finger),
            "l": record["l"],
            "fingers": count,
            "finger_w": units.microns(finger),
            "sized_w": record["w"],
        }
    return plan


@dataclass
class Folded:
    choice: Choice
    p_heights: list
    n_heights: list
    cells: dict


def fold_library(cells, records, limits, row, neighbour_widths):
    """Fold every cell at the heights of least estimate over all pairs of the library."""
    pairs = {cell.name: cell_pairs(cell, records[cell.name]["devices"], row) for cell in cells}
    every = [pair for cell_pairs_found in pairs.values() for pair in cell_pairs_found]
    check_pairs(every, limits, "the library")
    choice, p_heights, n_heights = reduced(every, limits, row, overheads=len(cells))

    folded, wider = {}, []
    for cell in cells:
        width = cell_width(pairs[cell.name], choice.p_height, choice.n_height, row)
        goal = neighbour_widths[cell.name]
        if width > goal:
            wider.append(f"{cell.name} folds to {units.text(width)} um, wider than "
                         f"{cell.neighbour} at {units.text(goal)} um")
        folded[cell.name] = {
            "neighbour": cell.neighbour,
            "neighbour_width": units.microns(goal),
            "width": units.microns(width),
            "sites": width // row.site,
            "devices": finger_plan(cell, records[cell.name]["devices"], choice, limits),
        }
    if wider:
        raise StepError("folded wider than the kit: " + "; ".join(wider))
    return Folded(choice, p_heights, n_heights, folded)


# RECORD

def plan_text(folded, limits, row):
    document = {
        "bounds": {
            "p_least": units.step_microns(limits.p_least),
            "p_largest": units.step_microns(limits.p_largest),
            "n_least": units.step_microns(limits.n_least),
            "n_largest": units.step_microns(limits.n_largest),
        },
        "candidates": {
            "p": [units.step_microns(height) for height in folded.p_heights],
            "n": [units.step_microns(height) for height in folded.n_heights],
        },
        "heights": {"p": units.step_microns(folded.choice.p_height), "n": units.step_microns(folded.choice.n_height)},
        "estimate_um2": round(folded.choice.um2, 6),
        "row": {"height": units.microns(row.height), "overhead": units.microns(row.overhead),
                "gate_clearance": units.microns(row.gate_clearance)},
        "tie_break": TIE_BREAK,
        "cells": folded.cells,
    }
    return record_text(COMMAND, document)


def read_plan(path, cell):
    """The folded devices of one cell, refused where the record is not whole."""
    record = read_json(path, f"there is no folding result {path}; run zitrim fold first")
    if not isinstance(record, dict) or record.get("generator") != COMMAND:
        raise StepError(f"{path} was not written by {COMMAND}")
    cells = record.get("cells")
    if not isinstance(cells, dict) or not isinstance(cells.get(cell.name), dict):
        raise StepError(f"{path} folds no cell {cell.name}")

    def fail(field, text):
        raise StepError(f"{path}: the field cells.{cell.name}.{field} {text}")

    devices = cells[cell.name].get("devices")
    check_devices(devices, cell, fail)
    return devices


def summary(folded, limits):
    choice = folded.choice
    lines = [
        f"P height {units.text(choice.p_height * units.SIZING_STEP)} um from {len(folded.p_heights)} candidates "
        f"between {units.text(limits.p_least * units.SIZING_STEP)} and {units.text(limits.p_largest * units.SIZING_STEP)} um",
        f"N height {units.text(choice.n_height * units.SIZING_STEP)} um from {len(folded.n_heights)} candidates "
        f"between {units.text(limits.n_least * units.SIZING_STEP)} and {units.text(limits.n_largest * units.SIZING_STEP)} um",
        f"estimate {choice.um2:.4f} um2; {TIE_BREAK}",
        f"  {'cell':<14}{'width (um)':>11}{'neighbour':>18}{'(um)':>7}",
    ]
    for name, entry in folded.cells.items():
        lines.append(f"  {name:<14}{entry['width']:>11.2f}{entry['neighbour']:>18}{entry['neighbour_width']:>7.2f}")
    return "\n".join(lines)


# REPORT

def device_order(name):
    """MN2 before MN10, so that a column of finger counts reads in device number order."""
    prefix, number = re.fullmatch(r"(.*?)(\d*)", name).groups()
    return prefix, int(number or -1)


def fingers_text(devices):
    return ", ".join(f"{name} {devices[name]['fingers']}" for name in sorted(devices, key=device_order))


def report_text(folded, limits, row):
    choice = folded.choice
    heights = {"P": (limits.p_least, limits.p_largest, folded.p_heights, choice.p_height),
               "N": (limits.n_least, limits.n_largest, folded.n_heights, choice.n_height)}
    lines = [
        f"<!-- Generated by {COMMAND} (make library) from zitrim/fold.py -->",
        "",
        "# Folding",
        "",
        "We fold every cell of the library at one P height and one N height, so that the cells abut with one "
        "diffusion pattern and the router sees the same cell interior everywhere. The figures below come from "
        f"`{COMMAND}` in `make library`, on the sizes that `zitrim size` takes from the committed models and "
        "template.",
        "",
        "## Method",
        "",
        "- The P and N transistors that one input drives in one stage form a pair, and a transistor with no "
        "dual is paired with zero.",
        "- The candidate heights are the reduced set of Theorem 1 of \"An Efficient Transistor Folding Algorithm "
        "for Row-Based CMOS Layout Design\" (Section 3). For P they are every ceil(w / k) of a P width w on the "
        "10 nm grid that lies between the kit's least device width and the template's largest P height, and "
        "both of these bounds. N is treated alike.",
        f"- Our row is fixed at {units.text(row.height)} um, so the estimate is the row height times the summed "
        f"width of the gate columns and the template's horizontal overhead of {units.text(row.overhead)} um for "
        "each cell. A gate column is its gate length plus the template's gate clearance of "
        f"{units.text(row.gate_clearance)} um (Cnt_a and Cnt_f on both sides), as the PCells draw it.",
        "- We take the pair of heights with the least estimate over all pairs of the library. Equal estimates "
        "go to the larger P height, then to the larger N height.",
        "- Each cell's folded width, rounded up to whole sites, is held to its kit neighbour's right after "
        "folding, and the step fails where it is wider.",
        f"- Each device is split into equal fingers no taller than its fold height, on the {FINGER_GRID} nm "
        "grid. A width that does not divide is rounded up to the next one that does, and the CDL carries the "
        "rounded width.",
        "",
        "Column counts never rise with the fold height, so on a fixed row the least estimate always falls at the "
        "largest heights of the template. The search therefore confirms the row rather than trading height "
        "against width as the paper's variable-height estimate does.",
        "",
        "For the same reason the comparison of the reduced and the exhaustive search in the tests catches only a "
        "lost largest height, on the width set drop_largest. A second test compares the candidates of every "
        "width set, P and N apart, with every grid height at which some width's fold count changes from the "
        "height below, plus both bounds, worked out without Theorem 1. It catches any dropped or wrong "
        "candidate, and the fault that the sign-off run plants fails it. A third test takes the least "
        "estimate over the grid without the search's picker on the sets of up to ten pairs, so a picker of "
        "the greatest estimate fails it. The timing of the two searches is in *Folding search speed*.",
        "",
        "## Library heights",
        "",
        f"The library folds at P {units.text(choice.p_height * units.SIZING_STEP)} um and "
        f"N {units.text(choice.n_height * units.SIZING_STEP)} um, chosen from {len(folded.p_heights)} P and "
        f"{len(folded.n_heights)} N candidates, for an estimate of {choice.um2:.4f} um2 over "
        f"{len(folded.cells)} cells.",
        "",
        "| Kind | Least (um) | Largest (um) | Candidates | Chosen (um) | Candidate heights (um) |",
        "|---|---|---|---|---|---|",
    ]
    for kind, (least_height, largest, candidates, chosen) in heights.items():
        shown = ", ".join(units.text(height * units.SIZING_STEP) for height in candidates)
        lines.append(f"| {kind} | {units.text(least_height * units.SIZING_STEP)} "
                     f"| {units.text(largest * units.SIZING_STEP)} | {len(candidates)} "
                     f"| {units.text(chosen * units.SIZING_STEP)} | {shown} |")
    lines += [
        "",
        "## Cells",
        "",
        "| Cell | Folded width (um) | Kit neighbour | Width (um) | Fingers |",
        "|---|---|---|---|---|",
    ]
    for name, entry in folded.cells.items():
        lines.append(f"| {name} | {entry['width']:.2f} | {entry['neighbour']} | {entry['neighbour_width']:.2f} "
                     f"| {fingers_text(entry['devices'])} |")
    return "\n".join(lines) + "\n"


# COMMAND

def arguments(parser):
    parser.add_argument("--cell-folder", default="cells", help="folder of the cell descriptions")
    parser.add_argument("--template", help="template to read instead of <build>/template.toml")


def run(args):
    build = Path(args.build)

    # Nothing of an earlier run stays behind when this one fails
    output = build / "sizing" / "folding.json"
    report = build / "doc" / "folding.md"
    for target in (output, report):
        target.unlink(missing_ok=True)

    template_data = template.load(args.template or build / "template.toml")
    limits = bounds(template_data, kit.read_rules())
    row = row_of(template_data)
    lef_text = kit.stdcell_lef().read_text()
    cells = load_cells(args.cell_folder)
    records = {cell.name: read_sizing(build / "sizing" / f"{cell.name}.json", cell) for cell in cells}
    goals = {cell.name: units.database_units(kit.neighbour_width(lef_text, cell.neighbour), f"{cell.neighbour} width")
             for cell in cells}

    folded = fold_library(cells, records, limits, row, goals)

    write_whole(output, plan_text(folded, limits, row))
    write_whole(report, report_text(folded, limits, row))
    for cell in cells:
        devices = folded.cells[cell.name]["devices"]
        sizes = {name: (entry["w"], entry["l"], entry["fingers"]) for name, entry in devices.items()}
        write_cdl(cell, sizes, build / "cdl" / f"{cell.name}.cdl", COMMAND)
    print(summary(folded, limits))
    print(f"zitrim fold: wrote {output}, {report} and the folded CDL of each cell")
