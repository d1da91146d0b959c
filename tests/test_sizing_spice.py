import math
from pathlib import Path

import pytest

from zitrim import bench, corners, size
from zitrim.cells import load_cell, transistors
from zitrim.errors import StepError

import ratio_bench

pytestmark = pytest.mark.ngspice

CASES = Path(__file__).resolve().parent / "cases" / "sizing_spice"
TYPICAL = size.TYPICAL_CORNER
SLOW = size.SLOW_CORNER
CORNERS = (TYPICAL, SLOW)
TOLERANCE = 0.10
STACK_SIZE = 60
STACK_LENGTH = 13


def within(predicted, measured, tolerance=TOLERANCE):
    """Whether a predicted ratio lies within tolerance of the measured one, relative to the measured."""
    return abs(predicted - measured) <= tolerance * measured


cell = ratio_bench.cell


def measure(tmp_path, setup, subject, widths, lengths, corner):
    made = bench.ratio_bench(subject, widths, lengths, corner, setup.bench_reference(), setup.phase(corner))
    return bench.ratios_of(bench.measured_delays(tmp_path, [made])[0])


def misses(predicted, measured):
    """Arcs whose predicted ratio lies outside tolerance of the measured one; every arc is printed."""
    found = []
    for arc, value in measured.items():
        print(f"{arc}: measured {value:.4f}, predicted {predicted[arc]:.4f} ({predicted[arc] / value - 1:+.1%})")
        if not within(predicted[arc], value):
            found.append(arc)
    return found


# STACK RATIO

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_sized_stack_carries_more_than_the_swapped_one(tmp_path, kind):
    corner = corners.library()[TYPICAL]
    model = size.read_fits(ratio_bench.MODELS)[TYPICAL][kind]
    stack = load_cell(CASES / f"stack_{kind}.toml")
    network = stack.stages[0].pull_down if kind == "nmos" else stack.stages[0].pull_up
    others = stack.stages[0].pull_up if kind == "nmos" else stack.stages[0].pull_down
    # Each case cell lists the device next to the output first
    upper, lower = (device.name for device in transistors(network))

    sized = size.shape(model, network, STACK_SIZE, STACK_LENGTH)
    swapped = {upper: sized[lower], lower: sized[upper]}
    off = {device.name: STACK_SIZE for device in transistors(others)}
    currents = ratio_bench.stack_currents(tmp_path, [
        ("sized", ratio_bench.stack_deck(stack, {**sized, **off}, STACK_LENGTH, kind, corner)),
        ("swapped", ratio_bench.stack_deck(stack, {**swapped, **off}, STACK_LENGTH, kind, corner)),
    ])
    print(f"{kind} {sized}: sized {currents[0]:.4g} A, swapped {currents[1]:.4g} A")
    assert sized[upper] != sized[lower]
    assert currents[0] > currents[1], \
        f"the sized {kind} stack carries {currents[0]:.4g} A, less than the swapped one at {currents[1]:.4g} A"


@pytest.mark.parametrize("current", [0.0, -1e-9, math.nan, math.inf])
def test_a_stack_that_carries_no_current_fails(current):
    with pytest.raises(StepError, match="no conducting current"):
        ratio_bench.conducting("sized", current)


# PREDICTED AGAINST NGSPICE

def arc_predictions(arcs, corner):
    return {f"{arc.pin}_{arc.output}".lower(): arc.nominal_ratio[corner] for arc in arcs}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", ["zt_nand2_1", "zt_nor2_1"])
def test_sized_gate_reads_its_predicted_nominal_ratio(tmp_path, setup, chosen, name, corner):
    choice = chosen(name)
    measured = measure(tmp_path, setup, cell(name), choice.widths, choice.lengths, corner)
    assert set(measured) == {"a_y", "b_y"}
    assert not misses(arc_predictions(choice.arcs, corner), measured)


HALVED_MISS = ("zt_nor2_1 with its N widths halved reads 0.3766 (A) and 0.3850 (B) at ss against a "
               "predicted 0.3451, 8.4% and 10.4% low")
HALVED = [pytest.param(name, halved, corner, id=f"{name}-{halved}-{corner}",
                       marks=[pytest.mark.xfail(strict=True, reason=HALVED_MISS)]
                       if (name, halved, corner) == ("zt_nor2_1", "nmos", SLOW) else [])
          for name in ("zt_nand2_1", "zt_nor2_1") for halved in ("nmos", "pmos") for corner in CORNERS]


@pytest.mark.parametrize("name, halved, corner", HALVED)
def test_gate_with_halved_widths_reads_its_predicted_ratio(tmp_path, setup, chosen, name, halved, corner):
    subject = cell(name)
    choice = chosen(name)
    widths = {device.name: choice.widths[device.name] // 2 if device.type == halved else choice.widths[device.name]
              for device in subject.devices}
    predicted = size.stage_currents(setup.fits, subject.stages[0], widths, choice.lengths)[corner].nominal_ratio
    measured = measure(tmp_path, setup, subject, widths, choice.lengths, corner)

    # A ratio this far from 1 tells a swapped edge apart
    assert all(abs(math.log(value)) > math.log(1.5) for value in measured.values())
    assert not misses({arc: predicted for arc in measured}, measured)


@pytest.mark.parametrize("corner", CORNERS)
def test_clock_buffer_reads_its_predicted_whole_arc_ratio(tmp_path, setup, chosen, corner):
    subject = cell("zt_clkbuf_2")
    choice = chosen(subject.name)
    arcs = size.arcs_of(subject, choice.stages, choice.widths, choice.lengths, setup.external)
    measured = measure(tmp_path, setup, subject, choice.widths, choice.lengths, corner)
    assert set(measured) == {"a_x"}
    assert not misses(arc_predictions(arcs, corner), measured)


def pin_predictions(arcs, corner):
    """Per input pin, the predicted nominal ratio of its chain furthest from 1."""
    found = {}
    for arc in arcs:
        value = arc.nominal_ratio[corner]
        if arc.pin not in found or abs(math.log(value)) > abs(math.log(found[arc.pin])):
            found[arc.pin] = value
    return found


OTHER_CELLS = ["zt_inv_2", "zt_nand3_1", "zt_aoi21_1", "zt_oai21_1", "zt_mux2_1", "zt_xor2_1"]
# The prediction takes one chain of each network with the devices beside it off, while a side state
# can leave a parallel device on or switch the device at the far end of a stack. Each arc listed
# missed by more than 10%, as measured against predicted.
OTHER_MISSES = {
    ("zt_nand3_1", SLOW): "a_y reads 1.039 against 0.863",
    ("zt_aoi21_1", TYPICAL): "a1_y 1.095, a2_y 1.136, b1_y_0 0.702 and b1_y_2 1.024 against 0.908",
    ("zt_aoi21_1", SLOW): "a1_y 1.259, a2_y 1.301, b1_y_0 0.640 and b1_y_2 0.935 against 0.823",
    ("zt_oai21_1", TYPICAL): "b1_y_0 1.142 and b1_y_2 1.473 against 1.021",
    ("zt_oai21_1", SLOW): "b1_y_0 1.242 and b1_y_2 1.576 against 1.064",
    ("zt_mux2_1", TYPICAL): "a0_x_0 1.345, a0_x_1 1.182, a1_x_0 1.290 and a1_x_1 1.130 against 0.978",
    ("zt_mux2_1", SLOW): "a0_x_0 1.271, a0_x_1 1.117 and a1_x_0 1.230 against 0.998",
    ("zt_xor2_1", TYPICAL): "a_x_1 1.149 and b_x_1 1.117 against 0.908",
    ("zt_xor2_1", SLOW): "a_x_1 1.309, b_x_0 0.929 and b_x_1 1.275 against 0.823",
}


@pytest.mark.parametrize("name, corner", [
    pytest.param(name, corner, id=f"{name}-{corner}",
                 marks=[pytest.mark.xfail(strict=True, reason=OTHER_MISSES[(name, corner)])]
                 if (name, corner) in OTHER_MISSES else [])
    for name in OTHER_CELLS for corner in CORNERS])
def test_every_side_state_of_the_other_cells_reads_the_predicted_ratio(tmp_path, setup, chosen, name, corner):
    subject = cell(name)
    choice = chosen(name)
    arcs = size.arcs_of(subject, choice.stages, choice.widths, choice.lengths, setup.external)
    by_pin = pin_predictions(arcs, corner)
    measured = measure(tmp_path, setup, subject, choice.widths, choice.lengths, corner)
    names = {arc.name: arc.pin for arc in bench.bench_arcs(subject)}
    assert set(measured) == set(names)
    assert not misses({arc: by_pin[names[arc]] for arc in measured}, measured)


# TOLERANCE

@pytest.mark.parametrize("predicted, measured, inside", [
    (1.0999, 1.0, True),
    (1.1001, 1.0, False),
    (0.9001, 1.0, True),
    (0.8999, 1.0, False),
    (1.0, 1.0999, True),
    (1.0, 0.9090, False),
])
def test_tolerance_is_ten_percent_of_the_measured_ratio(predicted, measured, inside):
    assert within(predicted, measured) is inside
