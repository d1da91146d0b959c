import math

from .errors import StepError

# Our layouts have a database unit of 1 nm, so every length in the layout code is a whole number of nm.
UNITS_PER_MICRON = 1000
DATABASE_UNIT = 1 / UNITS_PER_MICRON

# Sizing and folding count widths and lengths in whole steps of 10 nm, so that their ceilings are exact.
SIZING_STEP = 10

TOLERANCE = 1e-6


# MICRONS AND DATABASE UNITS

def database_units(microns_value, what="a length"):
    """A length in um as whole database units, failing where it is not a whole number of them."""
    exact = microns_value * UNITS_PER_MICRON
    whole = round(exact)
    if abs(exact - whole) > TOLERANCE:
        raise StepError(f"{what} of {microns_value!r} um is not a whole number of nm")
    return whole


def microns(units):
    return units / UNITS_PER_MICRON


def from_layout(value, dbu, what="a coordinate"):
    """A coordinate of a layout whose database unit is dbu um, in database units of ours."""
    return database_units(value * dbu, what)


def text(units):
    """Microns without trailing zeros, as LEF and our messages print them."""
    if units != int(units):
        return repr(microns(units))
    sign = "-" if units < 0 else ""
    whole, fraction = divmod(abs(int(units)), UNITS_PER_MICRON)
    if fraction == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}." + f"{fraction:03d}".rstrip("0")


# GRIDS

def floor_to(value, grid):
    return math.floor(value / grid) * grid


def ceil_to(value, grid):
    return math.ceil(value / grid) * grid


def on_grid(microns_value, grid, what="a length"):
    """A length in um as database units, failing where it is off a grid of that many units."""
    steps = microns_value * UNITS_PER_MICRON / grid
    if abs(steps - round(steps)) > TOLERANCE:
        exact = microns_value * UNITS_PER_MICRON
        shown = text(round(exact)) if abs(exact - round(exact)) <= TOLERANCE else repr(microns_value)
        raise StepError(f"{what} {shown} um is off the {grid} nm grid")
    return round(steps) * grid


# SIZING STEPS

def steps_below(microns_value):
    return math.floor(microns_value * UNITS_PER_MICRON / SIZING_STEP + TOLERANCE)


def steps_above(microns_value):
    return math.ceil(microns_value * UNITS_PER_MICRON / SIZING_STEP - TOLERANCE)


def step_microns(steps):
    return steps * SIZING_STEP / UNITS_PER_MICRON
