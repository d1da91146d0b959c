import math
import re
import shutil
from pathlib import Path

import pytest

from zitrim import corners, fit, models, spice
from zitrim.errors import StepError
from zitrim.models import DeviceModel, Equivalent

from synthetic import dibl_of, mean_of, sigma_of, surface

ROOT = Path(__file__).resolve().parent.parent
TT = corners.Corner("tt_0p30V_25C", "tt", 0.30, 25.0)
COMMITTED = ROOT / "models" / "fit_tt_0p30V_25C.toml"
WIDTHS = fit.SWEEP_WIDTHS
LENGTHS = fit.SWEEP_LENGTHS


def device_model(kappa=0.24, beta=1.03, rho=-0.03, dibl=dibl_of):
    return DeviceModel("nmos", "tt", surface(mean_of), surface(sigma_of), surface(dibl), kappa, beta, rho)


MODEL = device_model()
PMOS = DeviceModel("pmos", "tt", surface(lambda w, l: mean_of(w, l) - 1.5), surface(sigma_of), surface(dibl_of),
                   0.31, 0.97, 0.05)


# SURFACES

@pytest.mark.parametrize("function", [mean_of, sigma_of, dibl_of])
def test_a_surface_gives_its_table_at_the_grid_points(function):
    table = surface(function)
    for length in LENGTHS:
        for width in WIDTHS:
            assert table.at(width, length) == pytest.approx(function(width, length), rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("function, tolerance", [
    (mean_of, {"abs": 3e-3}),
    (sigma_of, {"rel": 5e-3}),
    (dibl_of, {"abs": 2e-4}),
])
def test_a_surface_follows_a_smooth_figure_between_the_grid_points(function, tolerance):
    table = surface(function)
    for low_l, high_l in zip(LENGTHS, LENGTHS[1:]):
        for low_w, high_w in zip(WIDTHS, WIDTHS[1:]):
            width, length = math.sqrt(low_w * high_w), math.sqrt(low_l * high_l)
            assert table.at(width, length) == pytest.approx(function(width, length), **tolerance)


def test_a_surface_has_no_step_at_a_knot():
    table = surface(mean_of)
    for width in WIDTHS[1:-1]:
        below, above = table.at(width * (1 - 1e-7), 0.25), table.at(width * (1 + 1e-7), 0.25)
        assert abs(above - below) < 1e-6


# SINGLE DEVICE

def test_a_width_just_below_the_narrowest_fails():
    with pytest.raises(StepError, match="W = 0.149 um lies outside the fitted widths"):
        MODEL.single(0.149, 0.13)


def test_a_width_just_above_the_widest_extrapolates():
    inside, outside = MODEL.single(2.0, 0.2), MODEL.single(2.02, 0.2)
    assert outside.mean == pytest.approx(inside.mean + math.log(1.01), rel=1e-12)
    assert outside.sigma == pytest.approx(inside.sigma / math.sqrt(1.01), rel=1e-12)


@pytest.mark.parametrize("length", [0.129, 1.01])
def test_a_length_just_outside_the_sweep_fails(length):
    with pytest.raises(StepError, match=f"L = {length:g} um lies outside the fitted lengths"):
        MODEL.single(0.4, length)


# STACK

def test_equation4_width_of_two_equal_devices_by_hand():
    # With lambda 0.15 V^-1 and kappa 0.24 V the lower device weighs exp(0.036) = 1.0366558,
    # so two 0.4 um devices act as 0.4 / 2.0366558 = 0.1964004 um.
    model = device_model(dibl=lambda width, length: 0.15)
    assert models.equation4_width(model, [0.4, 0.4], 0.13) == pytest.approx(0.19640039, rel=1e-7)


def test_upper_to_lower_by_hand():
    model = device_model(dibl=lambda width, length: 0.15)
    assert models.upper_to_lower(model, 0.4, 0.13) == pytest.approx(0.98216103, rel=1e-7)


def test_upper_to_lower_gives_the_most_stack_current():
    total, length = 0.8, 0.13
    ratio = models.upper_to_lower(MODEL, total / 2, length)

    def width_of(value):
        lower = total / (1 + value)
        return models.equation4_width(MODEL, [value * lower, lower], length)

    assert ratio < 1
    assert width_of(ratio) > width_of(ratio * 1.05)
    assert width_of(ratio) > width_of(ratio / 1.05)


def test_series_of_one_device_keeps_its_mean():
    assert models.series(MODEL, [0.4], 0.2).mean == pytest.approx(MODEL.single(0.4, 0.2).mean, rel=1e-12)


def test_series_of_one_device_keeps_its_sigma():
    assert models.series(MODEL, [0.4], 0.2).sigma == pytest.approx(MODEL.single(0.4, 0.2).sigma, rel=1e-12)


def test_a_stack_carries_less_current_than_either_device():
    stack = models.series(MODEL, [0.4, 0.4], 0.13)
    single = MODEL.single(0.4, 0.13)
    assert stack.mean < single.mean - math.log(2)
    assert stack.sigma < single.sigma


@pytest.mark.parametrize("widths", [[0.6, 1.2], [1.2, 0.6], [1.0, 1.0, 1.0]])
def test_the_series_width_carries_the_stack_mean_current(widths):
    width = models.series_width(MODEL, widths, 0.13)
    stack = models.series(MODEL, widths, 0.13)
    assert MODEL.single(width, 0.13).current == pytest.approx(stack.current, rel=1e-9)


def test_the_series_width_depends_on_which_device_is_next_to_the_output():
    assert models.series_width(MODEL, [0.6, 1.2], 0.13) != pytest.approx(
        models.series_width(MODEL, [1.2, 0.6], 0.13), rel=1e-3)


def test_the_series_width_of_one_device_is_its_width():
    assert models.series_width(MODEL, [0.15], 0.13) == 0.15


def test_a_stack_below_the_narrowest_device_has_no_series_width():
    with pytest.raises(StepError, match="less current than the narrowest"):
        models.series_width(MODEL, [0.15, 0.15, 0.15], 0.13)


def test_the_committed_nmos_two_stack_of_half_a_micron_has_no_series_width():
    nmos = models.read(COMMITTED)["nmos"]
    assert models.equation4_width(nmos, [0.5, 0.5], 0.13) > fit.NARROWEST
    with pytest.raises(StepError, match="less current than the narrowest"):
        models.series_width(nmos, [0.5, 0.5], 0.13)


def test_the_committed_pmos_two_stack_of_half_a_micron_has_a_series_width():
    pmos = models.read(COMMITTED)["pmos"]
    assert models.series_width(pmos, [0.5, 0.5], 0.13) == pytest.approx(0.262, abs=0.002)


# PARALLEL

def test_parallel_of_one_device_equals_single():
    single, group = MODEL.single(0.6, 0.15), models.parallel(MODEL, [0.6], 0.15)
    assert group.mean == pytest.approx(single.mean, rel=1e-12)
    assert group.sigma == pytest.approx(single.sigma, rel=1e-12)


def test_two_uncorrelated_devices_carry_twice_the_mean_current():
    model = MODEL.with_parameters(rho=0.0)
    single = model.single(0.4, 0.13)
    group = models.parallel(model, [0.4, 0.4], 0.13)
    assert group.current == pytest.approx(2 * math.exp(single.mean + single.sigma ** 2 / 2), rel=1e-12)
    assert group.sigma < single.sigma


def test_a_parallel_group_without_variance_fails():
    with pytest.raises(StepError, match="no variance"):
        models.parallel(MODEL.with_parameters(rho=-1.0), [0.4, 0.4], 0.13)


def test_the_equivalent_width_of_two_equal_devices():
    group = models.parallel(MODEL, [0.4, 0.4], 0.13)
    width = models.equivalent_width(MODEL, group, 0.13)
    assert 0.4 < width < 1.2
    assert MODEL.single(width, 0.13).current == pytest.approx(group.current, rel=1e-9)


def test_a_network_below_the_narrowest_device_has_no_equivalent_width():
    stack = models.series(MODEL, [0.15] * 5, 0.13)
    with pytest.raises(StepError, match="less current than the narrowest"):
        models.equivalent_width(MODEL, stack, 0.13)


def network(current):
    return Equivalent(math.log(current), 0.0)


def test_a_network_just_above_the_narrowest_device_gets_a_width_near_it():
    narrowest = MODEL.single(0.15, 0.13).current
    assert models.equivalent_width(MODEL, network(narrowest * 1.001), 0.13) == pytest.approx(0.15, rel=2e-3)
    with pytest.raises(StepError, match="less current than the narrowest"):
        models.equivalent_width(MODEL, network(narrowest * 0.999), 0.13)


def test_a_network_just_inside_the_widest_extension_gets_a_width():
    widest = MODEL.single(200.0, 0.13).current
    assert models.equivalent_width(MODEL, network(widest * 0.999), 0.13) == pytest.approx(199.8, rel=1e-3)
    with pytest.raises(StepError, match="more current than the widest"):
        models.equivalent_width(MODEL, network(widest * 1.001), 0.13)


# Like the kit's nmos at L 0.13 um, a 0.15 um device carries more than a 0.3 um one
DIP = DeviceModel("nmos", "tt", surface(lambda w, l: math.log(2e-9) + 2 * math.log(w / 0.3) ** 2),
                  surface(lambda w, l: 0.01), surface(dibl_of), 0.24, 1.0, 0.0)


def test_a_current_that_two_widths_carry_has_no_equivalent_width():
    low, narrowest = DIP.single(0.3, 0.13).current, DIP.single(0.15, 0.13).current
    with pytest.raises(StepError, match="more than one device width"):
        models.equivalent_width(DIP, network((low + narrowest) / 2), 0.13)


def test_a_current_above_the_narrow_device_hump_has_one_width():
    target = DIP.single(0.15, 0.13).current * 1.05
    width = models.equivalent_width(DIP, network(target), 0.13)
    assert width > 0.3
    assert DIP.single(width, 0.13).current == pytest.approx(target, rel=1e-9)


def test_a_current_below_the_narrow_device_dip_has_no_equivalent_width():
    with pytest.raises(StepError, match="less current than the narrowest"):
        models.equivalent_width(DIP, network(DIP.single(0.3, 0.13).current * 0.9), 0.13)


@pytest.mark.parametrize("widths", [[], [0.4, 0.0], [0.4, -0.2], [0.4, math.nan]])
def test_a_network_needs_positive_widths(widths):
    with pytest.raises(StepError, match="network"):
        models.series(MODEL, widths, 0.13)


# FILES

def write_models(folder, text):
    path = folder / "fit_tt.toml"
    path.write_text(text)
    return path


def test_the_model_file_round_trips(tmp_path):
    read = models.read(write_models(tmp_path, model_text()))
    for original in (MODEL, PMOS):
        copy = read[original.device]
        assert (copy.device, copy.corner) == (original.device, "tt")
        assert (copy.kappa, copy.beta, copy.rho) == (original.kappa, original.beta, original.rho)
        for name in ("mean", "sigma", "dibl"):
            before, after = getattr(original, name), getattr(copy, name)
            assert after.widths == before.widths and after.lengths == before.lengths
            for row_before, row_after in zip(before.values, after.values):
                assert row_after == pytest.approx(row_before, rel=1e-5)


def model_text(**changes):
    text = models.toml_text("zitrim fit", "tt", [MODEL, PMOS], 0.13)
    for old, new in changes.items():
        text = text.replace(old, new, 1)
    return text


def test_a_model_file_without_kappa_fails(tmp_path):
    path = write_models(tmp_path, model_text(**{"kappa = 0.24\n": ""}))
    with pytest.raises(StepError, match=r"\[nmos\] lacks kappa"):
        models.read(path)


def test_a_model_file_with_a_word_for_a_number_fails(tmp_path):
    path = write_models(tmp_path, model_text(**{"beta = 1.03": 'beta = "high"'}))
    with pytest.raises(StepError, match="not a number"):
        models.read(path)


@pytest.mark.parametrize("old, new, message", [
    ("kappa = 0.24", "kappa = true", r"\[nmos\] kappa holds True, not a number"),
    ("beta = 1.03", 'beta = "0.95"', r"\[nmos\] beta holds '0.95', not a number"),
    ("rho = -0.03", "rho = false", r"\[nmos\] rho holds False, not a number"),
    ("kappa = 0.24", "kappa = nan", r"\[nmos\] kappa holds nan, not a finite number"),
    ("kappa = 0.24", "kappa = inf", r"\[nmos\] kappa holds inf, not a finite number"),
    ("lengths = [0.13", "lengths = [true", r"\[nmos\] lengths\[0\] holds True, not a number"),
    ("widths = [0.15", 'widths = ["0.15"', r"\[nmos\] widths\[0\] holds '0.15', not a number"),
    ("sigma = [\n  [", "sigma = [\n  [false, ", r"\[nmos\] sigma\[0\]\[0\] holds False, not a number"),
    ("dibl = [\n  [", "dibl = [\n  0.5, [", r"\[nmos\] dibl\[0\] holds 0.5, not a list of numbers"),
    ("split_length = 0.13", 'split_length = "0.13"', r"split_length holds '0.13', not a number"),
    ("split_length = 0.13\n", "", "lacks split_length"),
])
def test_a_model_file_with_something_else_where_a_number_belongs_fails(tmp_path, old, new, message):
    assert old in model_text()
    path = write_models(tmp_path, model_text(**{old: new}))
    with pytest.raises(StepError, match=message):
        models.read(path)


def with_first_figure(name, value):
    """The model text with the first figure of the nmos surface of that name replaced."""
    return re.sub(rf"^({name} = \[\n  \[)[^,]+", rf"\g<1>{value}", model_text(), count=1, flags=re.M)


@pytest.mark.parametrize("name", ["sigma", "dibl"])
@pytest.mark.parametrize("value, message", [
    ("0", "holds 0, which is not positive"),
    ("-0.5", "holds -0.5, which is not positive"),
    ("1e-09", None),
])
def test_a_model_file_with_a_figure_that_is_not_positive_names_file_and_field(tmp_path, name, value, message):
    path = write_models(tmp_path, with_first_figure(name, value))
    if message is None:
        assert getattr(models.read(path)["nmos"], name).values[0][0] == float(value)
    else:
        with pytest.raises(StepError, match=rf"{re.escape(str(path))} \[nmos\] {name}\[0\]\[0\] {message}"):
            models.read(path)


def test_a_model_file_with_a_whole_number_reads_it_as_one(tmp_path):
    path = write_models(tmp_path, model_text(**{"beta = 1.03": "beta = 1"}))
    assert models.read(path)["nmos"].beta == 1.0


def test_a_model_file_with_a_row_too_short_names_its_surface(tmp_path):
    path = write_models(tmp_path, model_text(**{"mean = [\n  [": "mean = [\n  [1, 2],\n  ["}))
    with pytest.raises(StepError, match=r"\[nmos\] mean: a model surface needs one row of values per length"):
        models.read(path)


# CORNER OF A MODEL FILE

def copy_committed(folder, name, corner="tt_0p30V_25C"):
    path = folder / name
    shutil.copyfile(models.path_for(corner, ROOT / "models"), path)
    return path


@pytest.mark.parametrize("asked", [{}, {"corner": "ss_0p30V_25C"}])
def test_a_tt_file_under_the_ss_name_fails(tmp_path, asked):
    path = copy_committed(tmp_path, "fit_ss_0p30V_25C.toml")
    with pytest.raises(StepError, match="holds the models of tt_0p30V_25C, "):
        models.read(path, **asked)


def test_an_ss_file_under_the_tt_name_fails(tmp_path):
    path = copy_committed(tmp_path, "fit_tt_0p30V_25C.toml", "ss_0p30V_25C")
    with pytest.raises(StepError, match="holds the models of ss_0p30V_25C, but its name is that of tt_0p30V_25C"):
        models.read(path)


@pytest.mark.parametrize("asked", [{}, {"corner": "tt_0p30V_25C"}])
def test_a_file_under_its_own_name_reads(tmp_path, asked):
    path = copy_committed(tmp_path, "fit_tt_0p30V_25C.toml")
    assert {model.corner for model in models.read(path, **asked).values()} == {"tt_0p30V_25C"}


def test_a_file_of_another_corner_than_asked_fails(tmp_path):
    path = copy_committed(tmp_path, "fit_tt_0p30V_25C.toml")
    with pytest.raises(StepError, match="holds the models of tt_0p30V_25C, not of ss_0p30V_25C"):
        models.read(path, corner="ss_0p30V_25C")


def test_a_file_under_another_name_is_judged_by_the_corner_asked(tmp_path):
    path = copy_committed(tmp_path, "models.toml")
    assert models.read(path)["nmos"].corner == "tt_0p30V_25C"
    with pytest.raises(StepError, match="not of ss_0p30V_25C"):
        models.read(path, corner="ss_0p30V_25C")


def test_a_model_file_without_pmos_fails(tmp_path):
    path = write_models(tmp_path, models.toml_text("zitrim fit", "tt", [MODEL], 0.13))
    with pytest.raises(StepError, match=r"has no \[pmos\] table"):
        models.read(path)


def test_a_missing_model_file_asks_for_the_fit(tmp_path):
    with pytest.raises(StepError, match="run zitrim fit first"):
        models.read(tmp_path / "fit_tt.toml")


# NGSPICE

CURRENT_MARK = "zitrim_current"


def stack_lines(tag, device, widths, length):
    """Devices from the output (widths[0]) down to the rail at |Vgs| = |Vds| = VDD, the current in VO<tag>."""
    vdd = f"{TT.vdd:g}"
    if device == "nmos":
        lines = [f"VO{tag} out{tag} 0 {vdd}", f"VG{tag} gate{tag} 0 {vdd}", f"VR{tag} rail{tag} 0 0"]
    else:
        lines = [f"VO{tag} out{tag} 0 0", f"VG{tag} gate{tag} 0 0", f"VR{tag} rail{tag} 0 {vdd}"]
    chain = [f"out{tag}"] + [f"mid{tag}_{index}" for index in range(1, len(widths))] + [f"rail{tag}"]
    for index, width in enumerate(widths):
        lines.append(f"XM{tag}_{index} {chain[index]} gate{tag} {chain[index + 1]} rail{tag} "
                     f"sg13_lv_{device} w={width:.6g}u l={length:.6g}u")
    return lines


def nominal_currents(folder, circuits, length):
    """|I| of each (device, widths) circuit in one nominal operating point at tt."""
    lines = ["* Generated by tests/test_models.py: nominal stacks and single devices", *corners.lines(TT)]
    for index, (device, widths) in enumerate(circuits):
        lines += stack_lines(index, device, widths, length)
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "{CURRENT_MARK} {index} $&i(VO{index})" >> currents.txt' for index in range(len(circuits))]
    lines += [".endc", ".end"]
    spice.run_deck(folder, "\n".join(lines) + "\n")

    currents = {}
    for line in (folder / "currents.txt").read_text().splitlines():
        mark, index, value = line.split()
        assert mark == CURRENT_MARK and int(index) not in currents
        currents[int(index)] = abs(float(value))
    assert sorted(currents) == list(range(len(circuits)))
    assert all(math.isfinite(value) and value > 0 for value in currents.values())
    return [currents[index] for index in range(len(circuits))]


TWO_STACKS = (("nmos", 1.6), ("nmos", 2.0), ("pmos", 0.4), ("pmos", 0.5))

# 5% is what the fit acceptance allows a stack's modelled current
TOLERANCE = 0.05


def nominal_errors(folder, method):
    """How far a single device of the method's width is from carrying each two-stack's mean current.

    ngspice gives the nominal current, which is the median exp(mean) of the lognormal current, so a device
    with the stack's mean current has a nominal one lower by exp((s^2 - s_stack^2) / 2).
    """
    fitted = models.read(COMMITTED)
    length = fit.SPLIT_LENGTH
    circuits, expected = [], []
    for device, width in TWO_STACKS:
        model = fitted[device]
        equivalent = method(model, [width, width], length)
        circuits += [(device, (width, width)), (device, (equivalent,))]
        stack, single = models.series(model, [width, width], length), model.single(equivalent, length)
        expected.append(math.exp((stack.sigma ** 2 - single.sigma ** 2) / 2))
    currents = nominal_currents(folder, circuits, length)
    return {case: currents[2 * index + 1] / currents[2 * index] / expected[index] - 1
            for index, case in enumerate(TWO_STACKS)}


@pytest.mark.ngspice
def test_a_single_device_at_the_series_width_carries_the_two_stack_current(tmp_path):
    errors = nominal_errors(tmp_path, models.series_width)
    assert all(abs(error) <= TOLERANCE for error in errors.values()), errors


@pytest.mark.ngspice
def test_a_single_device_at_the_equation4_width_misses_the_two_stack_current(tmp_path):
    errors = nominal_errors(tmp_path, models.equation4_width)
    assert all(abs(error) > TOLERANCE for error in errors.values()), errors
