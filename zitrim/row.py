import itertools
from dataclasses import dataclass

from . import units


# ROW AND GATE COLUMNS

@dataclass(frozen=True)
class Row:
    height: int
    site: int
    gate_clearance: int
    overhead: int

    def column(self, length):
        """Width in nm of one contacted gate column of the given gate length in nm."""
        return length + self.gate_clearance


def row_of(template_data):
    columns = template_data["columns"]
    return Row(
        height=units.database_units(template_data["row"]["height"], "the row height"),
        site=units.database_units(template_data["row"]["site_width"], "the site width"),
        gate_clearance=units.database_units(columns["gate_clearance"], "the gate clearance"),
        overhead=units.database_units(columns["overhead"], "the horizontal overhead"),
    )


# PAIRS ON ONE COLUMN

@dataclass(frozen=True)
class Pair:
    """A P and an N transistor on one gate column, widths in 10 nm steps, 0 where one is missing."""
    p: int
    n: int
    column: int
    p_device: str = ""
    n_device: str = ""


def width_steps(cell, device, record):
    return units.on_grid(record["w"], units.SIZING_STEP, f"{cell.name} {device.name} width") // units.SIZING_STEP


def cell_pairs(cell, devices, row):
    """Pairs of the P and N devices that one input drives in one stage, in description order."""
    groups = {}
    for device in cell.devices:
        groups.setdefault((device.stage, device.gate), {"nmos": [], "pmos": []})[device.type].append(device)
    pairs = []
    for group in groups.values():
        for p_device, n_device in itertools.zip_longest(group["pmos"], group["nmos"]):
            widths, lengths = {}, []
            for kind, device in (("p", p_device), ("n", n_device)):
                if device is None:
                    widths[kind] = 0
                    continue
                record = devices[device.name]
                widths[kind] = width_steps(cell, device, record)
                lengths.append(units.database_units(record["l"], f"{cell.name} {device.name} length"))
            pairs.append(Pair(widths["p"], widths["n"], row.column(max(lengths)),
                              p_device.name if p_device else "", n_device.name if n_device else ""))
    return pairs


# FOLDED WIDTH

def folds(width, height):
    """Fingers of a width folded at a height; a missing transistor takes none."""
    return -(-width // height)


def column_width(pairs, p_height, n_height):
    """Summed gate column width in nm at the given fold heights."""
    return sum(pair.column * max(folds(pair.p, p_height), folds(pair.n, n_height)) for pair in pairs)


def cell_width(pairs, p_height, n_height, row):
    """Folded width in nm, rounded up to whole sites."""
    width = column_width(pairs, p_height, n_height) + row.overhead
    return -(-width // row.site) * row.site
