import math
from pathlib import Path

import pytest

from zitrim import corners, kit, models, size, template
from zitrim.cells import load_cell

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "sizing" / "paths_differ.toml"
LENGTHS = {"nmos": 20, "pmos": 13}

# Conducting chains written out from the networks of the case, each from the output down
N_PATHS = [("MN0", "MN3"), ("MN1", "MN2", "MN3")]
P_PATHS = [("MP0", "MP1"), ("MP0", "MP2"), ("MP3",)]


@pytest.fixture(scope="module")
def sized():
    cell = load_cell(CASE)
    fits = size.read_fits(ROOT / "models")
    limits = size.library_limits(template.load(ROOT / "cells" / "template.toml"), kit.read_rules())
    stage = cell.stages[0]
    return cell, fits, limits, stage, size.size_stage(fits, stage, LENGTHS, limits, stage.drive)


def current(model, path, widths, length, vdd):
    """Mean current of a chain over the first half of the output swing."""
    network = models.series(model, [widths[name] * 0.01 for name in path], length * 0.01)
    if len(path) > 1:
        return network.current
    drop = model.dibl_at(widths[path[0]] * 0.01, length * 0.01) * vdd / 2
    return network.current * (1 - math.exp(-drop)) / drop


def test_the_case_sizes_with_the_pmos_at_its_largest(sized):
    *_, result = sized
    assert result.limited == "pmos"
    assert result.centred


def test_the_case_has_p_paths_that_differ(sized):
    cell, fits, _, _, result = sized
    model = fits["tt_0p30V_25C"]["pmos"]
    currents = [current(model, path, result.widths, LENGTHS["pmos"], 0.3) for path in P_PATHS]
    assert max(currents) > 1.1 * min(currents)


def test_equation3_by_hand(sized):
    """The N unit where ln(I_N / I_P) of the weakest N chain and the strongest P chain sums to zero."""
    cell, fits, limits, stage, result = sized
    vdd = {name: corner.vdd for name, corner in corners.library().items()}
    best_p = {name: max(current(fitted["pmos"], path, result.widths, LENGTHS["pmos"], vdd[name])
                        for path in P_PATHS)
              for name, fitted in fits.items()}

    def imbalance(unit):
        widths = size.shape(fits["tt_0p30V_25C"]["nmos"], stage.pull_down, unit, LENGTHS["nmos"])
        total = 0.0
        for name, fitted in fits.items():
            worst_n = min(current(fitted["nmos"], path, widths, LENGTHS["nmos"], vdd[name]) for path in N_PATHS)
            total += math.log(worst_n / best_p[name])
        return total

    units = range(limits.n_width_min, 2 * limits.n_height + 1)
    sums = {unit: imbalance(unit) for unit in units}
    crossing = next(unit for unit in units if sums[unit] > 0)
    hand = min((crossing - 1, crossing), key=lambda unit: abs(sums[unit]))
    assert abs(result.units["nmos"] - hand) <= 1, \
        f"the sized N unit of {result.units['nmos']} steps is not the hand solution of {hand} steps"
