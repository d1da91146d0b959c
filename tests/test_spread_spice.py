import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from zitrim import bench, corners, kit, spread
from zitrim.cells import load_cells
from zitrim.errors import StepError
from zitrim.spice import deck_text, run_deck

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parent.parent
INVERTER = ROOT / "tests" / "cases" / "spread" / "inverter.cdl"
COMMAND = "tests/test_spread_spice.py"
WORKERS = 2
BENCH_SAMPLES = 80
STEP_SAMPLES = 40
FACTOR = 1.4
SLOPE_GATES = (0.28, 0.30)
SLOPE_MARK = "slope_point"


@pytest.fixture(scope="module")
def cells():
    return {cell.name: cell for cell in load_cells(ROOT / "cells", ["zt_inv_1"])}


@pytest.fixture(scope="module")
def inverter(cells):
    return spread.file_netlist(cells["zt_inv_1"], INVERTER)


@pytest.fixture(scope="module")
def driver(cells):
    return spread.driver(cells)


def study(netlist, driver, samples, alone=True):
    return spread.monte_carlo(netlist, bench.bench_arcs(netlist.cell), driver, samples, alone)


def edited(found, pattern, replacement):
    """The study with one line of its deck rewritten, refused if the line is not there once."""
    deck, count = re.subn(pattern, replacement, found.deck, flags=re.M)
    assert count == 1, f"'{pattern}' matches {count} lines of the deck, not one"
    return replace(found, deck=deck)


# HAND FIGURE

def mismatch_parameter(name):
    path = kit.spice_models() / "sg13g2_moslv_mismatch.lib"
    found = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", path.read_text(), re.M)
    assert found, f"{path} sets no {name}"
    return float(found.group(1))


def device_size(path, device):
    """Width and length in um of one device line of a CDL netlist."""
    lines = [line.split() for line in path.read_text().splitlines() if line.split()[:1] == [device]]
    assert len(lines) == 1, f"{path} holds {len(lines)} lines of {device}, not one"
    fields = dict(word.split("=", 1) for word in lines[0] if "=" in word)
    assert fields["w"].endswith("u") and fields["l"].endswith("u"), f"{path}: {device} is not sized in um"
    return float(fields["w"][:-1]), float(fields["l"][:-1])


def subthreshold_slope(folder, width, length):
    """n kT/q in V of the nmos from its drain current at two gate voltages, at the spread corner."""
    corner = corners.library()[spread.CORNER]
    netlist = corners.lines(corner) + [
        f"Xfall drain gate 0 0 sg13_lv_nmos w={width:g}u l={length:g}u ng=1",
        f"Vdrain drain 0 {corner.vdd:g}",
        f"Vgate gate 0 {SLOPE_GATES[0]:g}",
    ]
    points = [[f"alter vgate dc = {gate:g}", "op", "let current = -i(vdrain)",
               f'echo "{SLOPE_MARK} {gate:g} $&current"'] for gate in SLOPE_GATES]
    text = run_deck(folder, deck_text(COMMAND, netlist, points))

    currents = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [SLOPE_MARK]:
            currents[float(fields[1])] = float(fields[2])
    low, high = (currents.get(gate, math.nan) for gate in SLOPE_GATES)
    assert 0 < low < high, f"the nmos draws {low!r} A and {high!r} A at Vgs {SLOPE_GATES}"
    return (SLOPE_GATES[1] - SLOPE_GATES[0]) / math.log(high / low)


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    width, length = device_size(INVERTER, "MN0")
    sigma_vt = mismatch_parameter("sg13g2_lv_nmos_delvto_mm") / math.sqrt(width * length)
    slope = subthreshold_slope(tmp_path_factory.mktemp("slope"), width, length)
    return {"sigma_vt": sigma_vt, "slope": slope, "sigma_log": sigma_vt / slope}


# ONE EDGE BY HAND

@pytest.fixture(scope="module")
def spreads(tmp_path_factory, inverter, driver):
    """The inverter alone on the bench, and again with a 1 ns step in place of the driver on its input."""
    on_bench = study(inverter, driver, BENCH_SAMPLES)
    stepped = edited(study(inverter, driver, STEP_SAMPLES), r"^Xdrive_a_y a_y_in .*$", "Vdrive_a_y a_y_in source 0")
    found = spread.run_studies(tmp_path_factory.mktemp("spread"), [on_bench, stepped], WORKERS)
    return [{edge: spread.spread_of(delays[("a_y", edge)]) for edge in spread.EDGES} for delays in found]


def against_hand(measured, hand):
    return (f"fall sigma of ln(delay) {measured.sigma_log:.3f} +- {measured.sigma_log_error:.3f} over "
            f"{measured.samples} samples, by hand {hand['sigma_log']:.3f} (sigma_Vt {hand['sigma_vt'] * 1e3:.2f} mV "
            f"over n kT/q {hand['slope'] * 1e3:.2f} mV), {measured.sigma_log / hand['sigma_log']:.2f} of it")


BENCH_MISS = ("On the bench the fall reads sigma ln(delay) 0.199 +- 0.014 over 80 samples against 0.404 by hand "
              "(14.15 mV over 35.04 mV), 0.49 of it. The held driver's ramp into the input lasts about as long as "
              "the fall, so a shift of Vt moves the crossing less than a step input would: the same cell under a "
              "1 ns step reads 0.390 over 40 samples in the step test below")


@pytest.mark.xfail(strict=True, reason=BENCH_MISS)
def test_fall_spread_on_the_bench_matches_the_hand_figure(spreads, hand):
    measured = spreads[0]["fall"]
    assert hand["sigma_log"] / FACTOR <= measured.sigma_log <= hand["sigma_log"] * FACTOR, \
        against_hand(measured, hand)


def test_fall_spread_under_a_step_input_matches_the_hand_figure(spreads, hand):
    measured = spreads[1]["fall"]
    assert hand["sigma_log"] / FACTOR <= measured.sigma_log <= hand["sigma_log"] * FACTOR, \
        against_hand(measured, hand)


@pytest.mark.parametrize("column", [0, 1], ids=["bench", "step"])
def test_rise_spread_is_well_below_the_fall(spreads, column):
    rise, fall = spreads[column]["rise"].sigma_log, spreads[column]["fall"].sigma_log
    assert rise < fall / 2, f"rise sigma of ln(delay) {rise:.3f}, fall {fall:.3f}"


# FAILED RUNS

def test_an_edge_that_never_crosses_half_fails_the_run(tmp_path, inverter, driver):
    # Stop at 120 ns, after the input crosses half and before the output does. These two samples fall in
    # 64 and 57 ns in the 80-sample bench run above, and the log below shows the target missed.
    short = edited(study(inverter, driver, 2), r"^tran (\S+) \S+", r"tran \1 1.2e-07")
    with pytest.raises(StepError, match="out of interval"):
        spread.run_studies(tmp_path, [short], 1)
    log = next(tmp_path.glob("*/ngspice.log")).read_text()
    assert re.search(r"delay_fall_a_y\s+trig\(TARG\)\s*:\s*out of interval", log)


def test_a_run_short_of_samples_fails(tmp_path, inverter, driver):
    short = edited(study(inverter, driver, 3), r"^repeat 3$", "repeat 2")
    with pytest.raises(StepError, match="holds 2 of the 3 samples"):
        spread.run_studies(tmp_path, [short], 1)


# SEEDS

def test_each_netlist_repeats_its_draws(tmp_path, cells, inverter, driver):
    kit_inverter = spread.kit_netlist(cells["zt_inv_1"])
    studies = [study(inverter, driver, 3), study(inverter, driver, 3),
               study(kit_inverter, driver, 3), study(kit_inverter, driver, 3)]
    ours, ours_again, theirs, theirs_again = spread.run_studies(tmp_path, studies, WORKERS)

    assert ours == ours_again
    assert theirs == theirs_again
    for key in ours:
        assert len(set(ours[key])) == 3 and len(set(theirs[key])) == 3, f"{key}: {ours[key]}, {theirs[key]}"
        assert all(mine != kits for mine, kits in zip(ours[key], theirs[key])), f"{key}: {ours[key]}, {theirs[key]}"


# HELD MISMATCH

def test_held_devices_draw_nothing(tmp_path, inverter, driver):
    held = replace(inverter, lines=tuple(spread.held(inverter.lines)))
    assert all("mm_ok=0" in line for line in held.lines if line.startswith("XM"))
    alone, in_path = spread.run_studies(tmp_path, [study(held, driver, 3, alone=True),
                                                   study(held, driver, 3, alone=False)], WORKERS)

    for key in alone:
        assert len(set(alone[key])) == 1, f"{key} alone: {alone[key]}"
        assert len(set(in_path[key])) == 3, f"{key} in a path: {in_path[key]}"
