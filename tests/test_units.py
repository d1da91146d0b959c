import math

import pytest

from zitrim import kit, units
from zitrim.errors import StepError


# TEXT

@pytest.mark.parametrize("length, text", [
    (0, "0"), (4000, "4"), (-220, "-0.22"), (1005, "1.005"), (-5, "-0.005"), (3780, "3.78"),
    (1750.0, "1.75"), (2.5, "0.0025"),
])
def test_micrometres_have_no_trailing_zeros(length, text):
    assert units.text(length) == text


# DATABASE UNITS

@pytest.mark.parametrize("microns, length", [(0.31, 310), (0.1 + 0.2, 300), (-0.22, -220), (4.17, 4170), (0, 0)])
def test_whole_nanometres_convert_exactly(microns, length):
    assert units.database_units(microns) == length
    assert units.microns(length) == pytest.approx(microns, abs=1e-12)


@pytest.mark.parametrize("microns", [0.3105, 0.3095, -0.0005, 0.000001])
def test_a_length_between_nanometres_fails(microns):
    with pytest.raises(StepError, match="the width of .* um is not a whole number of nm"):
        units.database_units(microns, "the width")


def test_layout_coordinates_follow_their_database_unit():
    assert units.from_layout(622, 0.0005) == 311
    assert units.from_layout(4170, 0.001) == 4170
    with pytest.raises(StepError, match="a coordinate of 0.3105 um"):
        units.from_layout(621, 0.0005)


# GRIDS

@pytest.mark.parametrize("microns, length", [(0.745, 745), (0.75, 750), (-0.005, -5)])
def test_a_length_on_the_grid_passes(microns, length):
    assert units.on_grid(microns, 5) == length


@pytest.mark.parametrize("microns", [0.744, 0.746, -0.001])
def test_a_length_just_off_the_grid_fails(microns):
    with pytest.raises(StepError, match="off the 5 nm grid"):
        units.on_grid(microns, 5)


@pytest.mark.parametrize("value, below, above", [(481, 480, 485), (480, 480, 480), (-3, -5, 0), (484.9, 480, 485)])
def test_floor_and_ceiling_on_a_grid(value, below, above):
    assert units.floor_to(value, 5) == below
    assert units.ceil_to(value, 5) == above


def test_the_kit_grid_is_its_rule():
    assert kit.grid() == round(kit.rule(kit.read_rules(), "grid") * 1000) == 5


# SIZING STEPS

@pytest.mark.parametrize("microns, below, above", [
    (0.95, 95, 95), (0.955, 95, 96), (0.9599, 95, 96), (1.06, 106, 106), (0.15, 15, 15), (0.55, 55, 55),
])
def test_sizing_steps_round_outwards_only_past_a_step(microns, below, above):
    assert units.steps_below(microns) == below
    assert units.steps_above(microns) == above


def test_sizing_steps_print_as_short_microns():
    assert units.SIZING_STEP == 10
    assert [units.step_microns(steps) for steps in (13, 31, 124, 106)] == [0.13, 0.31, 1.24, 1.06]
    assert all(units.step_microns(steps) == steps / 100 for steps in range(500))
    assert math.isclose(units.step_microns(units.steps_below(0.74)), 0.74)
