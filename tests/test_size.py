import dataclasses
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zitrim import cells, kit, models, size, template
from zitrim.cells import load_cell, parse_network
from zitrim.cli import main
from zitrim.errors import StepError
from zitrim.models import DeviceModel
from zitrim.record import read_sizing
from zitrim.size import Arc, Candidate, Currents, Limits, SizedStage, StageSize
from zitrim.spice import Job, read_points, run_job, run_jobs

from records import BAD_DEVICE_FIELDS, DEVICES, with_device_field
from synthetic import mean_of, sigma_of, surface

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
WINDOWS = CASES / "windows"
CELLS = ROOT / "cells"
TEMPLATE = CELLS / "template.toml"
MODELS = ROOT / "models"
INVERTER = CELLS / "zt_inv_1.toml"
TT = "tt_0p30V_25C"
SS = "ss_0p30V_25C"
WINDOW = (0.8, 1.25)
LENGTHS = (13, 20, 30, 40, 50)


def flat_model(kappa, dibl=0.1):
    """An nmos with the synthetic current surfaces and one DIBL coefficient at every W and L."""
    return DeviceModel("nmos", TT, surface(mean_of), surface(sigma_of), surface(lambda width, length: dibl),
                       kappa, 1.0, 0.0)


# Upper to lower ratios of exp(-0.1) = 0.9048 and exp(0.1) = 1.1052
NARROW_TOP = flat_model(kappa=2.0)
WIDE_TOP = flat_model(kappa=-2.0)


@pytest.fixture(scope="module")
def fits():
    return size.read_fits(MODELS)


@pytest.fixture(scope="module")
def library():
    return size.library_limits(template.load(TEMPLATE), kit.read_rules())


# RUNNER

def deck_job(tmp_path, name, timeout=120.0):
    return Job(tmp_path / name, (CASES / f"deck_{name}.sp").read_text(), 1, ("delay",), timeout)


def test_runner_reads_a_good_deck(tmp_path):
    points = run_job(deck_job(tmp_path, "good"))
    assert points[0]["delay"] == pytest.approx(math.log(2) * 1e-9, rel=0.01)
    assert (tmp_path / "good" / ".spiceinit").is_file()
    assert (tmp_path / "good" / "ngspice.log").is_file()


def test_runner_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(StepError, match="exited with code|reported a problem"):
        run_job(deck_job(tmp_path, "error"))


def test_runner_fails_on_a_failed_measure(tmp_path):
    with pytest.raises(StepError, match="failed|lacks a figure|problem"):
        run_job(deck_job(tmp_path, "failed_measure"))


def test_runner_fails_past_its_time_out(tmp_path):
    with pytest.raises(StepError, match="time-out"):
        run_job(deck_job(tmp_path, "slow", timeout=0.5))


def test_runner_fails_without_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(StepError, match="ngspice was not found"):
        run_jobs([deck_job(tmp_path, "good")])


def test_runner_spreads_jobs_and_keeps_their_order(tmp_path):
    # The first deck takes the finest time step, so it ends last while its result must come first.
    good = (CASES / "deck_good.sp").read_text()
    loads = (3, 1, 2)
    jobs = []
    for index, load in enumerate(loads):
        deck = good.replace("Cload out 0 1p", f"Cload out 0 {load}p")
        if index == 0:
            deck = deck.replace("tran 10p 10n", "tran 0.5p 10n")
        jobs.append(Job(tmp_path / str(index), deck, 1, ("delay",), 120.0))
    points = run_jobs(jobs, workers=2)
    assert [point[0]["delay"] for point in points] == pytest.approx(
        [math.log(2) * load * 1e-9 for load in loads], rel=0.01)


@pytest.mark.parametrize("text, message", [
    ("zitrim_point 0 rise 1e-9 fall 2e-9\n", None),
    ("", "missing"),
    ("zitrim_point 0 rise 1e-9 fall\n", "lacks a figure"),
    ("zitrim_point 0 rise 1e-9 fall 2e-9\nzitrim_point 0 rise 1e-9 fall 2e-9\n", "twice"),
    ("zitrim_point 0 rise 1e-9 fall 2..9\n", "not a number"),
    ("zitrim_point 0 fall 2e-9 rise 1e-9\n", "lacks a figure"),
    ("zitrim_point 1 rise 1e-9 fall 2e-9\n", "unexpected point"),
    ("zitrim_point x rise 1e-9 fall 2e-9\n", "unexpected point"),
])
def test_point_lines_are_read_strictly(text, message):
    if message is None:
        assert read_points(text, 1, ("rise", "fall")) == [{"rise": 1e-9, "fall": 2e-9}]
    else:
        with pytest.raises(StepError, match=message):
            read_points(text, 1, ("rise", "fall"))


# TEMPLATE AND LIMITS

def write(path, text):
    path.write_text(text)
    return path


def template_text(n_height="1.06", p_height="1.34"):
    """The committed template with its largest heights replaced, or dropped where None."""
    lines = []
    for line in TEMPLATE.read_text().splitlines():
        for key, value in (("n_height_max", n_height), ("p_height_max", p_height)):
            if line.startswith(f"{key} ="):
                line = None if value is None else f"{key} = {value}"
        if line is not None:
            lines.append(line)
    return "\n".join(lines) + "\n"


def limits_of(path):
    return size.library_limits(template.load(path), kit.read_rules())


def test_template_heights_set_the_limits(tmp_path):
    path = write(tmp_path / "template.toml", template_text())
    assert limits_of(path) == Limits(106, 134, 30, 30, LENGTHS)


def test_committed_template_and_kit_give_the_library_limits(library):
    # The least width holds a contact with its Activ enclosure, 0.16 + 2 * 0.07 um
    assert library == Limits(96, 124, 30, 30, LENGTHS)


def test_heights_at_the_least_width_are_allowed(tmp_path):
    path = write(tmp_path / "template.toml", template_text(n_height="0.30", p_height="0.30"))
    limits = limits_of(path)
    assert (limits.n_height, limits.p_height) == (30, 30)


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    (template_text(p_height=None), "lacks \\[diffusion\\] p_height_max"),
    (template_text(p_height='"wide"'), "lacks \\[diffusion\\] p_height_max"),
    (template_text(p_height="0"), "heights are below the kit's least device width"),
    (template_text(p_height="0.29"), "heights are below the kit's least device width"),
    (template_text(n_height="0.29"), "heights are below the kit's least device width"),
    ("[rails]\nwidth = 0.44\n", "lacks .*\\[diffusion\\]"),
    ("[diffusion\n", "cannot be read"),
])
def test_faulty_template_fails(tmp_path, text, message):
    path = tmp_path / "template.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StepError, match=message):
        limits_of(path)


def test_kit_lengths_are_read():
    rules = kit.read_rules()
    assert kit.rule(rules, "nmos_minW") == 0.15
    with pytest.raises(kit.KitError):
        kit.rule({"nmos_minW": "wide"}, "nmos_minW")
    with pytest.raises(kit.KitError):
        kit.rule({}, "nmos_minW")


def test_neighbour_width_of_the_kit_inverter():
    assert kit.neighbour_width(kit.stdcell_lef().read_text(), "sg13g2_inv_1") == 1.44


def test_neighbour_without_a_size_fails():
    with pytest.raises(kit.KitError, match="no SIZE"):
        kit.neighbour_width("MACRO sg13g2_inv_1\n  CLASS CORE ;\nEND sg13g2_inv_1\n", "sg13g2_inv_1")


def test_unknown_neighbour_fails():
    with pytest.raises(kit.KitError, match="no cell nokit_inv_1"):
        kit.neighbour_width(kit.stdcell_lef().read_text(), "nokit_inv_1")


# RATIO WINDOW

def test_window_of_the_locked_limits():
    assert size.ratio_window(ROOT / "signoff" / "zitrim.limits.toml", "zt_inv_1") == (0.8, 1.25)


def test_a_window_just_wider_than_none_is_read():
    assert size.ratio_window(WINDOWS / "narrow.toml", "zt_inv_1") == (0.999, 1.0)


@pytest.mark.parametrize("name, message", [
    ("missing_row", "gives no rise to fall window for zt_inv_1"),
    ("missing_max", "gives no rise to fall window for zt_inv_1"),
    ("min_above_max", "gives zt_inv_1 a rise to fall window of 1.25 to 0.8"),
    ("min_equal_max", "gives zt_inv_1 a rise to fall window of 1.0 to 1.0"),
    ("text_bound", "gives zt_inv_1 a rise to fall window of '0.8' to 1.25"),
    ("garbled", "cannot be read"),
    ("absent", "the limits file .*absent.toml is missing"),
    ("infinite_max", "gives zt_inv_1 a rise to fall window of 0.8 to inf"),
    ("twice_min", "gives the field ratio_zt_inv_1.ratio_min min twice, in spec rows 1 and 3"),
    ("twice_max", "gives the field ratio_zt_inv_1.ratio_max max twice, in spec rows 2 and 3"),
])
def test_a_faulty_window_fails(name, message):
    with pytest.raises(StepError, match=message):
        size.ratio_window(WINDOWS / f"{name}.toml", "zt_inv_1")


# FITTED MODELS

def test_committed_fits_cover_both_corners_and_devices(fits):
    assert sorted(fits) == sorted([SS, TT])
    assert all(sorted(fitted) == ["nmos", "pmos"] for fitted in fits.values())
    assert fits[SS]["nmos"].corner == SS


def test_a_missing_fit_file_says_to_run_the_fit(tmp_path):
    shutil.copy(models.path_for(TT, MODELS), tmp_path)
    with pytest.raises(StepError, match=f"fit_{SS}.toml is missing, so run zitrim fit first"):
        size.read_fits(tmp_path)


def test_a_fit_file_of_another_corner_fails(tmp_path):
    shutil.copy(models.path_for(TT, MODELS), tmp_path)
    shutil.copy(models.path_for(TT, MODELS), models.path_for(SS, tmp_path))
    with pytest.raises(StepError, match=f"holds the models of {TT}, not of {SS}"):
        size.read_fits(tmp_path)


# PATHS

def test_pickers_take_the_least_and_greatest_in_both_orders():
    low, high = (("MN0",), 1e-9), (("MN1",), 2e-9)
    assert size.weakest([low, high]) == low
    assert size.weakest([high, low]) == low
    assert size.strongest([low, high]) == high
    assert size.strongest([high, low]) == high


def test_pickers_take_the_first_listed_among_equals():
    first, second = (("MN0",), 1e-9), (("MN1",), 1e-9)
    assert size.weakest([first, second]) == first
    assert size.strongest([first, second]) == first
    assert size.weakest([second, first]) == second
    assert size.strongest([second, first]) == second


@pytest.mark.parametrize("text, expected", [
    ("MN0:A", [("MN0",)]),
    ("MN0:A & MN1:B", [("MN0", "MN1")]),
    ("MN0:A | MN1:B", [("MN0",), ("MN1",)]),
    ("MN0:A & MN1:B | MN2:C", [("MN0", "MN1"), ("MN2",)]),
    ("MN0:A & (MN1:B | MN2:C) | MN3:D", [("MN0", "MN1"), ("MN0", "MN2"), ("MN3",)]),
    ("(MN1:B | MN2:C) & MN0:A", [("MN1", "MN0"), ("MN2", "MN0")]),
])
def test_paths_run_from_the_output(text, expected):
    assert size.paths(parse_network(text)) == expected


# The stack is weaker than the lone device with the first widths and stronger with the second
STACK_WEAK = {"MN0": 30, "MN1": 30, "MN2": 96}
STACK_STRONG = {"MN0": 96, "MN1": 96, "MN2": 20}


@pytest.mark.parametrize("text", ["MN0:A & MN1:B | MN2:C", "MN2:C | MN0:A & MN1:B"])
@pytest.mark.parametrize("widths, weak, strong", [
    (STACK_WEAK, ("MN0", "MN1"), ("MN2",)),
    (STACK_STRONG, ("MN2",), ("MN0", "MN1")),
])
def test_worst_and_best_paths_in_both_orders(fits, text, widths, weak, strong):
    model = fits[TT]["nmos"]
    network = parse_network(text)
    current = {path: size.path_current(model, path, widths, 13).current for path in (weak, strong)}
    assert current[weak] < current[strong]
    assert size.worst_n_path(model, network, widths, 13) == (weak, current[weak])
    assert size.best_p_path(model, network, widths, 13) == (strong, current[strong])


def test_equal_paths_go_to_the_first_listed(fits):
    model = fits[TT]["pmos"]
    widths = {"MP0": 40, "MP1": 40}
    for text, first in (("MP0:A | MP1:B", "MP0"), ("MP1:B | MP0:A", "MP1")):
        network = parse_network(text)
        assert size.worst_n_path(model, network, widths, 13)[0] == (first,)
        assert size.best_p_path(model, network, widths, 13)[0] == (first,)


# ALGORITHM 1

def test_upper_width_by_hand(fits):
    assert size.upper_width(NARROW_TOP, 50, 13) == 45
    assert size.upper_width(WIDE_TOP, 50, 13) == 55
    # kappa 0.227256 and DIBL 2.3724 at 0.96 by 0.13 um give exp(-0.2696) = 0.7637
    model = fits[TT]["nmos"]
    assert models.upper_to_lower(model, 0.96, 0.13) == pytest.approx(
        math.exp(-model.kappa * model.dibl_at(0.96, 0.13) / 2))
    assert size.upper_width(model, 96, 13) == 73


def test_a_lone_device_takes_the_size():
    assert size.shape(NARROW_TOP, parse_network("MN0:A"), 50, 13) == {"MN0": 50}


def test_a_stack_narrows_the_device_next_to_the_output():
    widths = size.shape(NARROW_TOP, parse_network("MN0:A & MN1:B & MN2:C"), 50, 13)
    assert widths == {"MN0": 45, "MN1": 50, "MN2": 50}


def test_a_parallel_pair_has_equal_widths(fits):
    assert size.shape(fits[TT]["nmos"], parse_network("MN0:A | MN1:B"), 40, 13) == {"MN0": 40, "MN1": 40}


def test_a_stack_beside_a_device_carries_its_current(fits):
    model = fits[TT]["nmos"]
    widths = size.shape(model, parse_network("MN0:A & MN1:B | MN2:C"), 30, 13)
    stack = parse_network("MN0:A & MN1:B")
    target = size.device_current(model, 30, 13).current

    def carried(lower):
        return size.network_current(model, stack, size.shape(model, stack, lower, 13), 13).current

    assert widths["MN2"] == 30
    assert widths["MN0"] == size.upper_width(model, widths["MN1"], 13)
    assert carried(widths["MN1"]) >= target
    assert carried(widths["MN1"] - 1) < target


def test_unit_bounds_of_a_lone_device():
    assert size.unit_bounds(NARROW_TOP, parse_network("MN0:A"), 13, 30, 96) == (30, 96)


# With the device next to the output at 0.9048 of the others, size 50 gives it 45 and size 49 gives 44
@pytest.mark.parametrize("least, largest, bounds", [
    (45, 96, (50, 96)),
    (46, 96, (51, 96)),
    (45, 50, (50, 50)),
    (45, 49, None),
])
def test_unit_bounds_hold_the_narrowest_device_to_the_least_width(least, largest, bounds):
    assert size.unit_bounds(NARROW_TOP, parse_network("MN0:A & MN1:B"), 13, least, largest) == bounds


# With the device next to the output at 1.1052 of the others, size 87 gives it 96 and size 88 gives 97
@pytest.mark.parametrize("least, largest, bounds", [
    (30, 96, (30, 87)),
    (30, 95, (30, 86)),
    (30, 33, (30, 30)),
    (30, 32, None),
])
def test_unit_bounds_hold_the_widest_device_to_the_cap(least, largest, bounds):
    assert size.unit_bounds(WIDE_TOP, parse_network("MN0:A & MN1:B"), 13, least, largest) == bounds


@pytest.mark.parametrize("largest", [96, 94, 93])
def test_unit_bounds_of_a_stack_beside_a_device(fits, largest):
    model = fits[TT]["nmos"]
    network = parse_network("MN0:A & MN1:B | MN2:C")
    low, high = size.unit_bounds(model, network, 13, 30, largest)
    assert low == 30
    assert max(size.shape(model, network, high, 13).values()) <= largest
    assert max(size.shape(model, network, high + 1, 13).values()) > largest


@pytest.mark.xfail(strict=True, reason="unit_bounds stops at size 18 for two stacks side by side, where the "
                                       "device next to the output of each stack would fall below the fitted "
                                       "widths, although the widths at size 17 need not lie below the least width")
def test_unit_bounds_of_two_stacks_start_where_the_narrowest_reaches_the_least_width(fits):
    model = fits[TT]["nmos"]
    network = parse_network("MN1:A1 & MN2:S | MN3:A0 & MN4:sn")
    low, _ = size.unit_bounds(model, network, 13, 30, 96)
    assert min(size.shape(model, network, low - 1, 13).values()) < 30


# EQUATION 3

def test_swing_factor_of_a_lone_device_by_hand():
    # x = 0.1 * 0.30 V / 2 = 0.015
    factor = size.swing_factor(NARROW_TOP, ("MN0",), {"MN0": 50}, 13, 0.30)
    assert factor == pytest.approx((1 - math.exp(-0.015)) / 0.015)
    assert factor == pytest.approx(0.992537, abs=1e-6)


def test_a_stack_keeps_its_current_over_the_swing():
    assert size.swing_factor(NARROW_TOP, ("MN0", "MN1"), {"MN0": 45, "MN1": 50}, 13, 0.30) == 1.0


@pytest.mark.parametrize("dibl", [0.0, -0.1])
def test_a_lone_device_without_a_positive_dibl_fails(dibl):
    with pytest.raises(StepError, match=f"the nmos model of {TT} gives a DIBL coefficient of {dibl:g} at W 0.5 um"):
        size.swing_factor(flat_model(kappa=2.0, dibl=dibl), ("MN0",), {"MN0": 50}, 13, 0.30)


def test_a_lone_device_with_a_small_positive_dibl_keeps_almost_all_its_current():
    factor = size.swing_factor(flat_model(kappa=2.0, dibl=1e-6), ("MN0",), {"MN0": 50}, 13, 0.30)
    assert factor == pytest.approx(1 - 0.25 * 0.3e-6, rel=1e-12)


# Constant DIBL coefficients of 2.0 (nmos) and 1.0 (pmos), so that the swing factors differ by kind
HAND_FITS = {TT: {
    "nmos": DeviceModel("nmos", TT, surface(mean_of), surface(sigma_of), surface(lambda width, length: 2.0),
                        0.2, 1.0, 0.0),
    "pmos": DeviceModel("pmos", TT, surface(lambda width, length: mean_of(width, length) - 0.5), surface(sigma_of),
                        surface(lambda width, length: 1.0), 0.2, 1.0, 0.0),
}}


def swing_by_hand(dibl):
    drop = dibl * 0.30 / 2
    return (1 - math.exp(-drop)) / drop


def lone_by_hand(kind, width):
    """Mean and nominal current of a lone device of HAND_FITS over the swing, from the surface formulas."""
    mean = mean_of(width, 0.13) - (0.5 if kind == "pmos" else 0.0)
    sigma = sigma_of(width, 0.13)
    swing = swing_by_hand(2.0 if kind == "nmos" else 1.0)
    return math.exp(mean + sigma ** 2 / 2) * swing, math.exp(mean) * swing


@pytest.mark.parametrize("pull_down, pull_up, lone", [
    ("MN0:A | MN1:B", "MP0:A & MP1:B", "nmos"),
    ("MN0:A & MN1:B", "MP0:A | MP1:B", "pmos"),
])
def test_balance_of_a_lone_path_against_a_stack_by_hand(pull_down, pull_up, lone):
    stage = cells.Stage("complementary", "Y", parse_network(pull_down), parse_network(pull_up))
    widths = {"MN0": 50, "MN1": 80, "MP0": 80, "MP1": 50}
    lengths = {"nmos": 13, "pmos": 13}
    entry = size.stage_currents(HAND_FITS, stage, widths, lengths)[TT]

    # The weaker N device and the stronger P device are the lone paths
    lone_path, lone_width = (("MN0",), 0.5) if lone == "nmos" else (("MP0",), 0.8)
    stacked = "pmos" if lone == "nmos" else "nmos"
    stack = models.series(HAND_FITS[TT][stacked], [0.5, 0.8] if stacked == "nmos" else [0.8, 0.5], 0.13)
    mean, nominal = lone_by_hand(lone, lone_width)
    if lone == "nmos":
        assert entry.n_path == lone_path
        assert (entry.n_mean, entry.n_nominal) == pytest.approx((mean, nominal), rel=1e-9)
        assert (entry.p_mean, entry.p_nominal) == pytest.approx((stack.current, math.exp(stack.mean)), rel=1e-12)
        ratio, nominal_ratio = mean / stack.current, nominal / math.exp(stack.mean)
    else:
        assert entry.p_path == lone_path
        assert (entry.p_mean, entry.p_nominal) == pytest.approx((mean, nominal), rel=1e-9)
        assert (entry.n_mean, entry.n_nominal) == pytest.approx((stack.current, math.exp(stack.mean)), rel=1e-12)
        ratio, nominal_ratio = stack.current / mean, math.exp(stack.mean) / nominal
    assert entry.ratio == pytest.approx(ratio, rel=1e-9)
    assert entry.nominal_ratio == pytest.approx(nominal_ratio, rel=1e-9)
    assert size.balance({TT: entry}) == pytest.approx(math.log(ratio), rel=1e-9)


def test_nominal_ratio_of_the_inverter_by_hand():
    # exp(mean_N) (1 - e^-0.3) / 0.3 over exp(mean_P) (1 - e^-0.15) / 0.15, at 0.5 um N and 0.8 um P
    stage = cells.Stage("complementary", "Y", parse_network("MN0:A"), parse_network("MP0:A"))
    entry = size.stage_currents(HAND_FITS, stage, {"MN0": 50, "MP0": 80}, {"nmos": 13, "pmos": 13})[TT]
    hand = math.exp(mean_of(0.5, 0.13) - mean_of(0.8, 0.13) + 0.5) * (0.8639393 / 0.9286135)
    assert entry.nominal_ratio == pytest.approx(hand, rel=1e-6)


def currents(n_mean, p_mean, n_nominal=None, p_nominal=None):
    return Currents(("MN0",), ("MP0",), n_mean, p_mean,
                    n_mean if n_nominal is None else n_nominal, p_mean if p_nominal is None else p_nominal)


def test_balance_sums_the_log_ratio_over_the_corners():
    assert size.balance({TT: currents(2.0, 1.0), SS: currents(1.0, 4.0)}) == pytest.approx(math.log(0.5))
    assert size.balance({TT: currents(1.0, 4.0), SS: currents(2.0, 1.0)}) == pytest.approx(math.log(0.5))
    assert size.balance({TT: currents(3.0, 1.0), SS: currents(1.0, 3.0)}) == pytest.approx(0.0, abs=1e-15)


def stage_of(name, index=0):
    return load_cell(CELLS / f"{name}.toml").stages[index]


def balance_at(fits, stage, lengths, units):
    widths = {}
    for kind, network in (("nmos", stage.pull_down), ("pmos", stage.pull_up)):
        widths.update(size.shape(fits[TT][kind], network, units[kind], lengths[kind]))
    return size.balance(size.stage_currents(fits, stage, widths, lengths))


@pytest.mark.parametrize("name, limited", [("zt_inv_1", "nmos"), ("zt_nand2_1", "nmos"), ("zt_nor2_1", "pmos")])
def test_size_stage_centres_the_corners_within_one_step(fits, library, name, limited):
    stage = stage_of(name)
    lengths = {"nmos": 13, "pmos": 13}
    found = size.size_stage(fits, stage, lengths, library, 1)
    free = "pmos" if limited == "nmos" else "nmos"
    networks = {"nmos": stage.pull_down, "pmos": stage.pull_up}
    largest = {kind: size.unit_bounds(fits[TT][kind], networks[kind], 13, library.least(kind),
                                      library.height(kind))[1] for kind in size.KINDS}

    # The weaker network at its largest
    assert found.limited == limited
    assert found.units[limited] == largest[limited]
    weaker_n = balance_at(fits, stage, lengths, largest) < 0
    assert weaker_n == (limited == "nmos")

    # The sign change next to the chosen size
    assert found.centred

    def signed(units):
        value = balance_at(fits, stage, lengths, {limited: largest[limited], free: units})
        return value if free == "nmos" else -value

    chosen = found.units[free]
    other = chosen - 1 if signed(chosen) > 0 else chosen + 1
    assert (signed(chosen) > 0) != (signed(other) > 0)
    assert abs(signed(chosen)) <= abs(signed(other))
    assert size.balance(found.currents) == pytest.approx(balance_at(fits, stage, lengths, found.units))


def test_size_stage_stays_at_the_least_size_when_that_is_too_strong(fits, library):
    # With a 0.20 um N gate against a 0.13 um P gate the least N is still the stronger network
    stage = stage_of("zt_inv_1")
    lengths = {"nmos": 20, "pmos": 13}
    found = size.size_stage(fits, stage, lengths, library, 1)
    assert found.limited == "pmos"
    assert found.units == {"pmos": library.p_height, "nmos": library.n_width_min}
    assert not found.centred
    assert balance_at(fits, stage, lengths, found.units) > 0


# CHAINS

def test_an_inverter_has_one_chain():
    assert size.chains(load_cell(INVERTER)) == [("A", "Y", (0,))]


def test_a_buffer_has_a_chain_of_two_stages():
    assert size.chains(load_cell(CASES / "buffer2.toml")) == [("A", "X", (0, 1))]


def test_flipflop_chains_are_finite_and_simple():
    cell = load_cell(CELLS / "zt_dfrbp_1.toml")
    found = size.chains(cell)
    assert len(found) == len(set(found))
    for pin, output, chain in found:
        assert len(set(chain)) == len(chain)
        assert any(device.gate == pin for device in cell.devices if device.stage == chain[0])
        for earlier, later in zip(chain, chain[1:]):
            assert any(device.gate == cell.stages[earlier].output
                       for device in cell.devices if device.stage == later)
        assert cell.stages[chain[-1]].output == output
        assert output in cell.outputs
    assert {(pin, output) for pin, output, _ in found} == {
        (pin, output) for pin in cell.inputs for output in cell.outputs}
    assert ("CLK", "Q", (2, 5, 6)) in found


def test_the_flipflop_output_rises_and_falls_along_chains_of_either_parity():
    cell = load_cell(CELLS / "zt_dfrbp_1.toml")
    outputs = [stage.output for stage in cell.stages]
    found = {output: (tuple(outputs[index] for index in rising), tuple(outputs[index] for index in lowering))
             for pin, output, rising, lowering in size.edge_chains(cell)}
    assert {pin for pin, *_ in size.edge_chains(cell)} == {"CLK"}
    assert found == {"Q": (("b", "iq", "iqn", "Q"), ("c", "iqn", "Q")),
                     "Q_N": (("c", "iqn", "iq", "Q_N"), ("b", "iq", "Q_N"))}


def test_a_combinational_arc_rises_and_falls_along_one_chain():
    cell = load_cell(CASES / "buffer2.toml")
    assert size.edge_chains(cell) == [("A", "X", (0, 1), (0, 1))]


def test_a_clock_of_more_than_one_pin_fails():
    cell = load_cell(CELLS / "zt_dfrbp_1.toml")
    clocked = dataclasses.replace(cell, flipflop=dataclasses.replace(cell.flipflop, clocked_on="CLK & D"))
    with pytest.raises(StepError, match="reads a clock of one input pin"):
        size.edge_chains(clocked)


def test_an_output_that_never_moves_fails(monkeypatch):
    cell = load_cell(CELLS / "zt_dfrbp_1.toml")
    monkeypatch.setattr(size, "unit_steps", lambda cell, values, state: ({**state, **values}, {}))
    with pytest.raises(StepError, match="Q does not both rise and fall after the edges of CLK"):
        size.edge_chains(cell)


def test_unit_steps_name_the_stage_that_sets_each_one_off():
    cell = load_cell(CASES / "buffer2.toml")
    levels, causes = size.unit_steps(cell, {"A": 1}, {"A": 0, "n1": 1, "X": 0})
    assert levels == {"A": 1, "n1": 0, "X": 1}
    assert causes == {0: None, 1: 0}


def test_unit_steps_that_never_settle_fail():
    ring = load_cell(ROOT / "tests" / "cases" / "cells" / "ring.toml")
    state = {stage.output: 0 for stage in ring.stages}
    with pytest.raises(StepError, match="does not settle in 16 unit steps"):
        size.unit_steps(ring, {pin: 0 for pin in ring.inputs}, state)


def test_a_description_with_no_chain_fails():
    with pytest.raises(StepError, match="no_chain: no chain of stages leads from an input to an output"):
        size.chains(load_cell(CASES / "no_chain.toml"))


def sized_stage(output, n_mean, p_mean, n_nominal, p_nominal):
    entry = Currents(("MN0",), ("MP0",), n_mean, p_mean, n_nominal, p_nominal)
    return SizedStage(output, 1, StageSize({}, {}, "nmos", {TT: entry}, True))


def test_chain_delays_of_two_stages_by_hand():
    sized = [sized_stage("n1", 1.0, 0.5, 2.0, 4.0), sized_stage("X", 3.0, 2.0, 5.0, 8.0)]
    loads = {"n1": 2.0, "X": 6.0}
    # rise of X = fall of n1 + rise of X = 2 / 1 + 6 / 2, fall of X = 2 / 0.5 + 6 / 3
    assert size.chain_delays((0, 1), sized, loads, TT) == pytest.approx((5.0, 6.0))
    # nominal, 2 / 2 + 6 / 8 and 2 / 4 + 6 / 5
    assert size.chain_delays((0, 1), sized, loads, TT, nominal=True) == pytest.approx((1.75, 1.7))
    # the last stage alone
    assert size.chain_delays((1,), sized, loads, TT) == pytest.approx((3.0, 2.0))


# PICKERS OVER ARCS

def arc_of(pin, tt, ss, delay=1.0):
    return Arc(pin, "Y", ("Y",), ("Y",), {TT: tt, SS: ss}, {TT: tt, SS: ss}, delay)


def two_arcs(first, second):
    return Candidate({"nmos": 13, "pmos": 13}, (), {}, (first, second), 144, True)


# |ln 1.3| = 0.262, |ln 0.75| = 0.288, |ln 1.2| = 0.182, |ln 0.9| = 0.105
@pytest.mark.parametrize("worse, better", [
    ((1.3, 1.0), (1.2, 1.0)),
    ((0.75, 1.0), (1.2, 1.0)),
    ((1.0, 1.3), (1.2, 0.9)),
    ((1.0, 0.75), (1.3, 1.0)),
])
def test_the_worst_arc_lies_furthest_from_one_in_both_orders(worse, better):
    first, second = arc_of("A", *worse), arc_of("B", *better)
    assert size.worst_arc([first, second]) is first
    assert size.worst_arc([second, first]) is first
    expected = max(abs(math.log(value)) for value in worse)
    assert two_arcs(first, second).score == pytest.approx(expected)
    assert two_arcs(second, first).score == pytest.approx(expected)


def test_the_slow_delay_of_a_candidate_is_its_slowest_arc_in_both_orders():
    fast, slow = arc_of("A", 1.0, 1.0, delay=500.0), arc_of("B", 1.0, 1.0, delay=900.0)
    assert two_arcs(fast, slow).slow_delay == 900.0
    assert two_arcs(slow, fast).slow_delay == 900.0


@pytest.mark.parametrize("n_ss, p_ss, rise, fall", [(1.0, 4.0, 0.5, 2.0), (4.0, 1.0, 2.0, 0.5)])
def test_an_arc_takes_the_slower_of_its_ss_rise_and_fall(n_ss, p_ss, rise, fall):
    # A load of 2 um2 on Y; the tt currents give slower edges, which the ss delay must not take
    cell = load_cell(INVERTER)
    entries = {TT: Currents(("MN0",), ("MP0",), 0.1, 0.1, 0.1, 0.1),
               SS: Currents(("MN0",), ("MP0",), n_ss, p_ss, n_ss, p_ss)}
    sized = [SizedStage("Y", 1, StageSize({}, {}, "nmos", entries, True))]
    (arc,) = size.arcs_of(cell, sized, {"MN0": 30, "MP0": 124}, {"nmos": 20, "pmos": 13}, 2.0)
    assert arc.ratio[SS] == pytest.approx(rise / fall)
    assert arc.slow_delay == pytest.approx(max(rise, fall))


# Furthest from 1 at tt is 1.3 against 0.8, and at ss 0.9 against 1.1
@pytest.mark.parametrize("field", ["ratio", "nominal_ratio"])
def test_the_cell_ratio_is_the_one_furthest_from_one_at_each_corner_in_both_orders(field):
    first, second = arc_of("A", 1.3, 1.1), arc_of("B", 0.8, 0.9)
    assert size.cell_ratio([first, second], field) == {TT: 1.3, SS: 0.9}
    assert size.cell_ratio([second, first], field) == {TT: 1.3, SS: 0.9}


# CHOICE

def candidate(n_length, ratio, delay, fits=True, stage_ratio=1.0, nominal=None, ss_ratio=1.0, ss_stage_ratio=1.0):
    """A one-arc candidate whose ratios at both corners and ss delay are made up."""
    stage = SizedStage("Y", 1, StageSize({}, {}, "nmos", {
        TT: Currents(("MN0",), ("MP0",), stage_ratio, 1.0, stage_ratio, 1.0),
        SS: Currents(("MN0",), ("MP0",), ss_stage_ratio, 1.0, ss_stage_ratio, 1.0)}, True))
    arc = Arc("A", "Y", ("Y",), ("Y",), {TT: ratio, SS: ss_ratio},
              {TT: ratio if nominal is None else nominal, SS: ss_ratio}, delay)
    return Candidate({"nmos": n_length, "pmos": 13}, (stage,), {}, (arc,), 144, fits)


@pytest.mark.parametrize("ratio, margin, inside", [
    (0.8801, size.PREDICTION_TOLERANCE, True),
    (0.8799, size.PREDICTION_TOLERANCE, False),
    (1.1363, size.PREDICTION_TOLERANCE, True),
    (1.1364, size.PREDICTION_TOLERANCE, False),
    (0.8, 1.0, True),
    (0.7999, 1.0, False),
    (1.25, 1.0, True),
    (1.2501, 1.0, False),
])
def test_inside_the_window_at_its_ends(ratio, margin, inside):
    assert candidate(13, ratio, 1.0).inside(WINDOW, margin) is inside


@pytest.mark.parametrize("changes", [{"stage_ratio": 1.26}, {"stage_ratio": 0.79}, {"nominal": 1.26}])
def test_a_stage_or_nominal_ratio_outside_puts_the_candidate_outside(changes):
    assert candidate(13, 1.0, 1.0).inside(WINDOW)
    assert not candidate(13, 1.0, 1.0, **changes).inside(WINDOW)


@pytest.mark.parametrize("changes", [
    {"ss_ratio": 1.26}, {"ss_ratio": 0.79}, {"ratio": 1.26}, {"ratio": 0.79},
    {"ss_stage_ratio": 1.26}, {"ss_stage_ratio": 0.79}, {"stage_ratio": 1.26}, {"stage_ratio": 0.79},
])
def test_an_arc_or_stage_outside_at_one_corner_puts_the_candidate_outside(changes):
    assert candidate(13, 1.0, 1.0).inside(WINDOW)
    assert not candidate(13, **{"ratio": 1.0, "delay": 1.0, **changes}).inside(WINDOW)


@pytest.mark.parametrize("outside", [{"ss_ratio": 0.592}, {"ss_stage_ratio": 0.592}])
def test_a_faster_candidate_outside_at_ss_alone_is_not_chosen(outside):
    slow_inside, fast_outside = candidate(13, 1.0, 900.0), candidate(20, 1.0, 500.0, **outside)
    assert chosen_both_ways(slow_inside, fast_outside) is slow_inside


def chosen_both_ways(first, second):
    forward = size.choose([first, second], WINDOW)
    assert size.choose([second, first], WINDOW) is forward
    return forward


def test_inside_the_narrowed_window_the_least_ss_delay_wins():
    a, b = candidate(13, 1.0, 900.0), candidate(20, 1.1, 500.0)
    assert chosen_both_ways(a, b) is b
    a, b = candidate(13, 1.0, 500.0), candidate(20, 1.1, 900.0)
    assert chosen_both_ways(a, b) is a


@pytest.mark.parametrize("inner, outer", [(0.8801, 0.8799), (1.1363, 1.1364)])
def test_the_narrowed_window_comes_before_a_faster_candidate(inner, outer):
    slow_inside, fast_outside = candidate(13, inner, 900.0), candidate(20, outer, 500.0)
    assert chosen_both_ways(slow_inside, fast_outside) is slow_inside


def test_inside_the_whole_window_only_the_least_ss_delay_wins():
    a, b = candidate(13, 0.8799, 900.0), candidate(20, 1.1364, 500.0)
    assert chosen_both_ways(a, b) is b
    a, b = candidate(13, 0.8799, 500.0), candidate(20, 1.1364, 900.0)
    assert chosen_both_ways(a, b) is a


def test_the_whole_window_comes_before_a_faster_candidate():
    inside, outside = candidate(13, 1.2499, 900.0), candidate(20, 1.2501, 500.0)
    assert chosen_both_ways(inside, outside) is inside


def test_outside_the_window_the_best_score_wins():
    # |ln 1.3| = 0.262 against |ln 0.7| = 0.357
    a, b = candidate(13, 1.3, 900.0), candidate(20, 0.7, 500.0)
    assert chosen_both_ways(a, b) is a
    a, b = candidate(13, 0.7, 500.0), candidate(20, 1.3, 900.0)
    assert chosen_both_ways(a, b) is b


@pytest.mark.parametrize("best, other", [
    ((1.0, 100.0), (1.0, 900.0)),
    ((1.0, 100.0), (0.85, 900.0)),
    ((1.0, 100.0), (1.3, 900.0)),
])
def test_a_candidate_that_does_not_fit_is_never_chosen(best, other):
    unfit, fitting = candidate(13, *best, fits=False), candidate(20, *other)
    assert chosen_both_ways(unfit, fitting) is fitting


@pytest.mark.parametrize("count", [0, 2])
def test_no_fitting_candidate_fails(count):
    unfit = [candidate(13 + index, 1.0, 100.0, fits=False) for index in range(count)]
    with pytest.raises(StepError, match="no pair of gate lengths fits the kit neighbour's width"):
        size.choose(unfit, WINDOW)


# STEP

# The row geometry and the sizing record sit below both steps, and neither step imports the other
@pytest.mark.parametrize("module, other", [("zitrim.size", "zitrim.fold"), ("zitrim.fold", "zitrim.size"),
                                           ("zitrim.row", "zitrim.size"), ("zitrim.row", "zitrim.fold"),
                                           ("zitrim.record", "zitrim.size"), ("zitrim.record", "zitrim.fold")])
def test_sizing_and_folding_import_one_way(module, other):
    probe = f"import sys, {module}; print({other!r} in sys.modules)"
    run = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "False", f"importing {module} loads {other}"



def size_step(build, *options):
    return main(["--build", str(build), "size", "--template", str(TEMPLATE), *[str(item) for item in options]])


@pytest.mark.parametrize("cell, message", [
    ("bad_toml", "the cell description .*bad_toml.toml cannot be read, as it is not valid TOML"),
    ("gateless_device", "stage 1 pull_down 'MN0:A & MN1' is garbled: 'MN1' is not a device written as NAME:GATE"),
])
def test_step_refuses_a_faulty_description(tmp_path, capsys, cell, message):
    build = tmp_path / "build"
    assert size_step(build, "--cell-folder", CASES, "--cells", cell) == 1
    assert re.search(f"^zitrim size: .*{message}", capsys.readouterr().err, re.M)
    assert not (build / "cdl").exists()
    assert not (build / "sizing").exists()


def test_step_without_fits_says_to_run_the_fit(tmp_path, capsys):
    build, empty = tmp_path / "build", tmp_path / "models"
    empty.mkdir()
    assert size_step(build, "--cell-folder", CELLS, "--models", empty, "--cells", "zt_inv_1") == 1
    assert f"the fitted model file {empty / f'fit_{TT}.toml'} is missing, so run zitrim fit first" \
        in capsys.readouterr().err
    assert not (build / "cdl").exists()


def test_step_with_a_negative_nmos_dibl_names_file_and_field(tmp_path, capsys):
    folder = tmp_path / "models"
    shutil.copytree(MODELS, folder)
    path = models.path_for(TT, folder)
    text = path.read_text()
    start = text.index("dibl = [", text.index("[nmos]"))
    end = text.index("\n]\n", start)
    path.write_text(text[:start] + re.sub(r"(?<=[\[ ])(\d)", r"-\1", text[start:end]) + text[end:])
    assert "[-1.29198, -1.56438" in path.read_text()
    build = tmp_path / "build"
    assert size_step(build, "--cell-folder", CELLS, "--models", folder, "--cells", "zt_inv_1") == 1
    assert f"zitrim size: {path} [nmos] dibl[0][0] holds -1.29198, which is not positive" in capsys.readouterr().err
    assert not (build / "cdl").exists()


def test_step_without_a_template_fails(tmp_path, capsys):
    build = tmp_path / "build"
    assert main(["--build", str(build), "size", "--cell-folder", str(CELLS), "--cells", "zt_inv_1"]) == 1
    assert re.search(r"the template .*template.toml is missing; run zitrim template", capsys.readouterr().err)
    assert not (build / "cdl").exists()


def test_description_named_unlike_its_file_fails(tmp_path, capsys):
    assert size_step(tmp_path / "build", "--cell-folder", CASES, "--cells", "nand2") == 1
    assert "describes case_nand2" in capsys.readouterr().err


def test_unknown_cell_fails():
    with pytest.raises(StepError, match="no description for nokit_inv_1"):
        cells.load_cells(CELLS, ["nokit_inv_1"])


def test_step_writes_stable_sizing_and_cdl(tmp_path, capsys):
    build = tmp_path / "build"
    names = ("zt_inv_1", "zt_nand2_1")
    outputs = [build / "sizing" / f"{name}.json" for name in names] + [build / "cdl" / f"{name}.cdl"
                                                                      for name in names]
    assert size_step(build, "--cell-folder", CELLS, "--cells", *names) == 0
    first = [path.read_bytes() for path in outputs]
    assert size_step(build, "--cell-folder", CELLS, "--cells", *names) == 0
    assert [path.read_bytes() for path in outputs] == first
    assert not (build / "doc").exists()

    for name in names:
        sizing = build / "sizing" / f"{name}.json"
        assert sizing.read_text().splitlines()[0] == '{"generator": "zitrim size",'
        document = json.loads(sizing.read_text())
        assert document["cell"] == name
        assert document["method"] == size.METHOD
        assert document["window"] == [0.8, 1.25]
        assert read_sizing(sizing, load_cell(CELLS / f"{name}.toml")) == document
        assert (build / "cdl" / f"{name}.cdl").read_text().splitlines()[0] == "* Generated by zitrim size"
    assert capsys.readouterr().err == ""


# REPORT

def span(least, greatest, least_arc="A to Y", greatest_arc="A to Y"):
    return {"least": {"ratio": least, "arc": least_arc}, "greatest": {"ratio": greatest, "arc": greatest_arc}}


def report_document(cell, in_window=True, inside_margin=True, centred=True, inside_band=True, measured_in_window=True):
    return {
        "cell": cell,
        "lengths": {"nmos": 0.2, "pmos": 0.13},
        "devices": {"MN0": {"type": "nmos", "w": 0.3, "l": 0.2, "fingers": 1},
                    "MP0": {"type": "pmos", "w": 1.23, "l": 0.13, "fingers": 1}},
        "algorithm1_um": {"MN0": 0.3, "MP0": 1.24},
        "stages": [{"output": "Y", "devices": ["MN0", "MP0"], "drive": 1, "centred": centred}],
        "arcs": [{"input": "A", "output": "Y", "rise_stages": ["Y"], "fall_stages": ["Y"]}],
        "ratio": {TT: 1.0357, SS: 1.0569},
        "nominal_ratio": {TT: 0.9459, SS: 0.945},
        "measured_before": {TT: span(0.9904, 0.9904), SS: span(0.9896, 0.9896)},
        "measured": {TT: span(0.9931, 0.9931), SS: span(0.9928, 0.9928)},
        "inside_band": inside_band,
        "measured_in_window": measured_in_window,
        "trim": {"scale": -0.0101, "devices": {}, "runs": 3, "pin": None, "moved": []},
        "shortlist": [{"l_n": 0.2, "l_p": 0.13, "before": [0.9896, 0.9904], "after": [0.9928, 0.9931], "runs": 3,
                       "moved": [], "slowest_ss_ns": 483.8, "width": 1.44, "fits": True, "spread": True,
                       "inside_band": True, "kept": True}],
        "spread": {"filtered": True, "holds": True,
                   "edges": [{"arc": "A to Y", "edge": "rise", "predicted": 0.081, "kit": 0.12, "monte_carlo": 0.085,
                              "error": 0.006, "samples": 100},
                             {"arc": "A to Y", "edge": "fall", "predicted": 0.2, "kit": 0.25, "monte_carlo": None,
                              "error": None, "samples": None}],
                   "fit": {"coefficients": {"lone": 0.3, "stack": 0.4, "opposing": 0.1}, "points": 40,
                           "rms_error": 0.11, "worst_error": -0.25}},
        "area_um2": 5.4432,
        "neighbour": "sg13g2_inv_1",
        "neighbour_area_um2": 5.4432,
        "in_window": in_window,
        "inside_margin": in_window and inside_margin,
    }


def section_rows(text, title):
    lines = text.splitlines()
    start = lines.index(f"## {title}")
    section = lines[start + 1:]
    following = next((index for index, line in enumerate(section) if line.startswith("## ")), len(section))
    return [line for line in section[:following] if line.startswith("| zt_")]


def results_rows(text):
    return section_rows(text, "Results")


def test_report_has_a_row_per_cell():
    text = size.report_text([report_document("zt_inv_1"), report_document("zt_inv_2")])
    first = text.splitlines()[0]
    assert first.startswith("<!-- Generated by zitrim size") and first.endswith("-->")
    assert results_rows(text) == [f"| {name} | 0.2 / 0.13 | 0.946 | 0.945 | 0.990 to 0.990 | 0.990 to 0.990 | "
                                  "0.993 to 0.993 | 0.993 to 0.993 | 3 | 5.44 | 5.44 |" for name in ("zt_inv_1", "zt_inv_2")]
    assert "After the trim 2 of 2 cells lie inside the guard band and 2 inside the specification's window" in text
    assert "Before the trim every predicted ratio lies inside the specification's window at both corners." in text
    assert "These cells" not in text and "In these cells" not in text


def test_report_gives_the_ends_of_the_range_and_both_sizes():
    document = report_document("zt_nand2_1")
    document["measured"][SS] = span(0.8902, 0.9748, "B to Y (A=1)", "A to Y (B=1)")
    text = size.report_text([document])
    assert f"| zt_nand2_1 | {SS} | 0.890 | B to Y (A=1) | 0.975 | A to Y (B=1) |" in section_rows(text, "Ends of the range")
    assert section_rows(text, "Devices") == ["| zt_nand2_1 | Y | 1 | MN0 0.3 | MN0 0.3 | MP0 1.24 | MP0 1.23 |"]
    assert section_rows(text, "Shortlist") == ["| zt_nand2_1 | 0.2 / 0.13 | 0.990 to 0.990 | 0.993 to 0.993 | 3 | none | "
                                               "483.8 | 1.44 | yes | yes | yes | yes |"]


@pytest.mark.parametrize("flags", [(True, False), (False, True)])
def test_report_names_the_cells_outside_the_band_and_the_window(flags):
    names = ("zt_inv_1", "zt_inv_2")
    text = size.report_text([report_document(name, inside_band=flag, measured_in_window=flag)
                             for name, flag in zip(names, flags)])
    outside = names[flags.index(False)]
    assert "After the trim 1 of 2 cells lie inside the guard band and 1 inside the specification's window" in text
    assert re.search(rf"^These cells have no shortlisted candidate inside the band: {outside}\.$", text, re.M)
    assert re.search(rf"^These cells miss the window on the CDL: {outside}\.$", text, re.M)


@pytest.mark.parametrize("flags", [(True, False), (False, True)])
def test_report_names_the_cells_predicted_outside_the_window(flags):
    names = ("zt_inv_1", "zt_inv_2")
    text = size.report_text([report_document(name, flag) for name, flag in zip(names, flags)])
    outside = names[flags.index(False)]
    assert re.search(rf"^Before the trim these cells have a predicted ratio outside the specification's window.*: "
                     rf"{outside}\.$", text, re.M)
    assert "every predicted ratio lies inside" not in text


def test_report_names_the_cells_near_the_window_edge_and_the_uncentred_stages():
    text = size.report_text([report_document("zt_inv_1", inside_margin=False),
                             report_document("zt_inv_2", centred=False)])
    assert re.search(r"^These cells have a predicted ratio inside the window but within .*: zt_inv_1\.$", text, re.M)
    assert re.search(r"^In these cells Algorithm 1 leaves a stage at the least width .*: zt_inv_2 \(Y\)\.$", text, re.M)
    assert not re.search(r"outside the specification's window.*: zt_", text)


def test_report_says_what_the_trim_reached_on_a_flip_flop():
    document = report_document("zt_dfrbp_1", inside_band=False, measured_in_window=False)
    document["arcs"] = [{"input": "CLK", "output": "Q", "rise_stages": ["c", "iqn", "Q"], "fall_stages": ["b", "Q"]}]
    document["measured"] = {TT: span(1.2621, 1.3541), SS: span(1.1352, 1.2838)}
    text = size.report_text([document], {"zt_dfrbp_1": {"Y"}})
    assert re.search(r"^In zt_dfrbp_1 Q rises through 3 stages and falls through 2\. .* output stages\. They end at "
                     r"MN0 0\.3 um, MP0 1\.23 um, and the range over both corners reaches 1\.135 to 1\.354\.$", text, re.M)


# RECORD

def sizing_record(folder, text=None, **changes):
    record = {"generator": "zitrim size", "cell": "zt_inv_1", "devices": DEVICES, **changes}
    path = folder / "zt_inv_1.json"
    path.write_text(json.dumps(record, indent=1) if text is None else text)
    return path


def record_refused(path, message):
    with pytest.raises(StepError, match=message):
        read_sizing(path, load_cell(INVERTER))


def test_least_sizing_record_is_read(tmp_path):
    assert read_sizing(sizing_record(tmp_path), load_cell(INVERTER))["devices"] == DEVICES


def test_missing_sizing_record_fails(tmp_path):
    path = tmp_path / "zt_inv_1.json"
    record_refused(path, f"there is no sizing result {re.escape(str(path))}; run zitrim size first")


def test_truncated_sizing_record_fails(tmp_path):
    whole = json.dumps({"generator": "zitrim size", "cell": "zt_inv_1", "devices": DEVICES}, indent=1)
    path = sizing_record(tmp_path, text=whole[: len(whole) // 2])
    record_refused(path, f"{re.escape(str(path))} is not a whole JSON record")


def test_sizing_record_that_is_not_an_object_fails(tmp_path):
    path = sizing_record(tmp_path, text='["zitrim size"]\n')
    record_refused(path, f"{re.escape(str(path))} holds no JSON object")


def test_sizing_record_of_another_cell_fails(tmp_path):
    path = sizing_record(tmp_path, cell="zt_inv_2")
    record_refused(path, f"{re.escape(str(path))}: the field cell names 'zt_inv_2', not zt_inv_1")


@pytest.mark.parametrize("generator", ["zitrim fold", None])
def test_sizing_record_from_another_generator_fails(tmp_path, generator):
    path = sizing_record(tmp_path, generator=generator)
    record_refused(path, f"{re.escape(str(path))}: the field generator is .*, not 'zitrim size'")


@pytest.mark.parametrize("devices", [None, ["MN0", "MP0"]])
def test_sizing_record_without_a_device_table_fails(tmp_path, devices):
    path = sizing_record(tmp_path, devices=devices)
    record_refused(path, f"{re.escape(str(path))}: the field devices is missing or not a table")


def test_sizing_record_with_a_device_that_is_not_a_table_fails(tmp_path):
    path = sizing_record(tmp_path, devices={"MN0": 0.9, "MP0": DEVICES["MP0"]})
    record_refused(path, f"{re.escape(str(path))}: the field devices.MN0 is not a table")


@pytest.mark.parametrize("device", ["MN0", "MP0"])
def test_sizing_record_without_fingers_fails(tmp_path, device):
    path = sizing_record(tmp_path, devices=with_device_field(device, "fingers"))
    record_refused(path, f"{re.escape(str(path))}: the field devices.{device}.fingers is missing")


@pytest.mark.parametrize("field, value, message", BAD_DEVICE_FIELDS)
def test_sizing_record_with_a_bad_device_field_fails(tmp_path, field, value, message):
    path = sizing_record(tmp_path, devices=with_device_field("MN0", field, value))
    record_refused(path, f"{re.escape(str(path))}: the field {message}")


def test_sizing_record_with_another_device_list_fails(tmp_path):
    path = sizing_record(tmp_path, devices={"MN0": DEVICES["MN0"], "MP9": DEVICES["MP0"]})
    record_refused(path, f"{re.escape(str(path))}: the field devices lists MN0, MP9, while zt_inv_1 has MN0, MP0")


def test_report_gives_the_predicted_spread_of_every_edge_beside_its_monte_carlo():
    rows = section_rows(size.report_text([report_document("zt_inv_1")]), "Spread")
    assert rows == ["| zt_inv_1 | A to Y | rise | 0.081 | 0.085 ± 0.006 (100) | -4.7% | 0.120 |",
                    "| zt_inv_1 | A to Y | fall | 0.200 | not run |  | 0.250 |"]


def test_report_lists_a_cell_with_no_candidate_below_the_filter():
    document = report_document("zt_xor2_1")
    document["spread"] = dict(document["spread"], filtered=False)
    text = size.report_text([report_document("zt_inv_1"), document])
    assert "which are listed misses: zt_xor2_1." in text
