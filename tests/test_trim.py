import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from zitrim import bench, kit, size, template, trim
from zitrim.cells import load_cell
from zitrim.errors import StepError
from zitrim.row import row_of
from zitrim.size import Arc, Candidate, Currents, SizedStage, StageSize
from zitrim.trim import Extreme, Reading, Run, Trim, Trimmed

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
TEMPLATE = CELLS / "template.toml"
MODELS = ROOT / "models"
TT = "tt_0p30V_25C"
SS = trim.SLOW
WINDOW = (0.8, 1.25)

# ln(1.22 / 0.82), the widest range that centring alone can bring inside the band
BAND_SPAN = math.log(trim.BAND[1] / trim.BAND[0])


def described(name):
    return load_cell(CELLS / f"{name}.toml")


def reading(*corners):
    """A Reading from one {arc: ratio} table per corner, tt first, every fall 1 ns."""
    names = (TT, SS)
    return Reading({names[index]: {arc: {"rise": value * 1e-9, "fall": 1e-9} for arc, value in table.items()}
                    for index, table in enumerate(corners)})


def worst_by_hand(found):
    return max(abs(math.log(extreme.value)) for extreme in found.ratios())


# LEAST AND GREATEST

@pytest.mark.parametrize("first, second", [
    ({"a_y": 0.9, "b_y": 1.1}, {"a_y": 1.0, "b_y": 1.05}),
    ({"b_y": 1.1, "a_y": 0.9}, {"b_y": 1.05, "a_y": 1.0}),
    ({"a_y": 1.0, "b_y": 1.05}, {"a_y": 0.9, "b_y": 1.1}),
    ({"b_y": 1.05, "a_y": 1.0}, {"b_y": 1.1, "a_y": 0.9}),
])
def test_a_reading_takes_the_least_and_greatest_over_arcs_and_corners_in_any_order(first, second):
    found = reading(first, second)
    corner = TT if first["a_y"] == 0.9 else SS
    assert found.least() == Extreme(pytest.approx(0.9), "a_y", corner)
    assert found.greatest() == Extreme(pytest.approx(1.1), "b_y", corner)


def test_a_reading_takes_every_side_state_of_an_arc():
    found = reading({"b1_y_0": 1.2, "b1_y_1": 1.15, "b1_y_2": 0.96, "a1_y": 1.0})
    assert found.least().arc == "b1_y_2"
    assert found.greatest().arc == "b1_y_0"


@pytest.mark.parametrize("values, least, greatest", [
    ((0.9, 1.1), 0, 1),
    ((1.1, 0.9), 1, 0),
    ((0.8, 1.0, 1.3), 0, 2),
    ((1.3, 1.0, 0.8), 2, 0),
])
def test_the_pickers_take_the_least_and_greatest_in_both_orders(values, least, greatest):
    extremes = [Extreme(value, f"arc{index}", TT) for index, value in enumerate(values)]
    assert trim.least(extremes) is extremes[least]
    assert trim.greatest(extremes) is extremes[greatest]


def test_the_pickers_take_the_first_listed_among_equals():
    extremes = [Extreme(1.1, "a_y", TT), Extreme(1.1, "b_y", TT), Extreme(1.1, "a_y", SS)]
    assert trim.least(extremes) is extremes[0]
    assert trim.greatest(extremes) is extremes[0]
    assert trim.least(extremes[::-1]) is extremes[2]
    assert trim.greatest(extremes[::-1]) is extremes[2]


def test_a_reading_gives_ties_to_the_first_arc_and_corner():
    found = reading({"b_y": 0.9, "a_y": 0.9}, {"a_y": 0.9, "b_y": 0.9})
    assert (found.least().arc, found.least().corner) == ("b_y", TT)
    assert (found.greatest().arc, found.greatest().corner) == ("b_y", TT)


@pytest.mark.parametrize("picker", [trim.least, trim.greatest])
def test_the_pickers_refuse_an_empty_list(picker):
    with pytest.raises(StepError, match="there is no ratio to pick from"):
        picker([])


@pytest.mark.parametrize("delays", [{}, {TT: {}}, {TT: {}, SS: {}}])
def test_a_reading_without_arcs_fails(delays):
    for method in ("least", "greatest", "inside", "offset", "span", "worst"):
        with pytest.raises(StepError, match="there is no ratio to pick from"):
            getattr(Reading(delays), method)()


@pytest.mark.parametrize("edges", [{"rise": 1e-9}, {"fall": 1e-9}, {"rise": 1e-9, "fall": 0.0},
                                   {"rise": -1e-9, "fall": 1e-9}, {"rise": "1e-9", "fall": 1e-9}, None])
def test_a_reading_with_a_missing_or_garbled_edge_fails(edges):
    with pytest.raises(StepError, match="b_y .* not a positive delay"):
        Reading({TT: {"a_y": {"rise": 1e-9, "fall": 1e-9}, "b_y": edges}}).inside()


# NaN compares false both ways, so min() and max() would pass over it unless it came first.
def test_a_reading_with_a_nan_delay_is_never_inside_the_band():
    found = Reading({TT: {"a_y": {"rise": 1e-9, "fall": 1e-9}, "b_y": {"rise": math.nan, "fall": 1e-9},
                          "c_y": {"rise": 1.1e-9, "fall": 1e-9}}})
    with pytest.raises(StepError, match="not a positive delay"):
        found.inside()


def test_slowest_takes_the_slower_edge_of_any_arc_at_the_corner():
    found = Reading({TT: {"a_y": {"rise": 9e-9, "fall": 1e-9}},
                     SS: {"a_y": {"rise": 2e-9, "fall": 5e-9}, "b_y": {"rise": 4e-9, "fall": 3e-9}}})
    assert found.slowest(SS) == 5e-9
    assert found.slowest(TT) == 9e-9


def test_offset_span_and_worst_by_hand():
    found = reading({"a_y": 0.8, "b_y": 1.1})
    assert found.offset() == pytest.approx((math.log(0.8) + math.log(1.1)) / 2)
    assert found.span() == pytest.approx(math.log(1.1 / 0.8))
    assert found.worst() == pytest.approx(-math.log(0.8))
    assert reading({"a_y": 1.1, "b_y": 1.3}).worst() == pytest.approx(math.log(1.3))
    assert reading({"a_y": 0.7, "b_y": 0.9}).worst() == pytest.approx(-math.log(0.7))


# GUARD BAND

@pytest.mark.parametrize("low, high, inside", [
    (0.82, 1.22, True),
    (0.8201, 1.2199, True),
    (0.8199, 1.0, False),
    (1.0, 1.2201, False),
    (0.8199, 1.2201, False),
    (0.82, 1.0, True),
    (1.0, 1.22, True),
])
def test_the_band_holds_at_both_ends(low, high, inside):
    assert trim.inside(low, high) is inside
    for found in (reading({"a_y": low, "b_y": high}), reading({"b_y": high}, {"a_y": low})):
        assert (found.least().value, found.greatest().value) == (low, high)
        assert found.inside() is inside


def test_a_reading_takes_a_band_of_its_own():
    found = reading({"a_y": 0.79, "b_y": 1.26})
    assert not found.inside()
    assert found.inside((0.78, 1.27))
    assert not found.inside(WINDOW)


# STEPS

# ln ratio = ln c - k x, so the offset is zero at x = ln(c) / k
@pytest.mark.parametrize("c, k", [(1.4, 1.0), (1.4, 1.7), (0.7, 0.6), (0.7, 2.5)])
def test_the_secant_lands_on_the_zero_of_a_power_law(c, k):
    def offset(x):
        return math.log(c) - k * x

    for x0, x1 in ((0.0, 0.3), (0.3, 0.0), (-0.5, 0.8)):
        assert trim.secant((x0, offset(x0)), (x1, offset(x1))) == pytest.approx(math.log(c) / k, abs=1e-12)


@pytest.mark.parametrize("c, k", [(1.4, 1.0), (1.4, 1.7), (0.7, 0.6)])
def test_the_first_step_assumes_one_for_one(c, k):
    # From x = 0.2 the offset is ln c - 0.2 k, and a slope of -1 adds it to x
    x = 0.2
    offset = math.log(c) - k * x
    step = trim.first_step(x, offset)
    assert step == pytest.approx(x + offset)
    if k == 1.0:
        assert step == pytest.approx(math.log(c))
    assert trim.first_step(x, offset, slope=-k) == pytest.approx(math.log(c) / k)


@pytest.mark.parametrize("first, second", [((0.0, 0.2), (0.5, 0.2)), ((0.5, -0.1), (-0.3, -0.1))])
def test_the_secant_refuses_equal_offsets(first, second):
    with pytest.raises(StepError, match="read the same offset"):
        trim.secant(first, second)


# WHOLE TRIM ON A POWER LAW

def power_law(arcs, k, singles=None, skew=0.05):
    """A bench on which ln ratio = ln c - k x plus sign times ln factor for the devices of the arc's pin.

    arcs maps each arc to its pin and c. The ss corner reads every ratio skew higher in ln.
    """
    singles = singles or {}

    def measure(widths):
        delays = {}
        for corner, shift in ((TT, 0.0), (SS, skew)):
            delays[corner] = {}
            for arc, (pin, c) in arcs.items():
                value = math.log(c) + shift - k * widths["scale"]
                for name, sign in singles.get(pin, []):
                    value += sign * math.log(widths.get(name, 1.0))
                delays[corner][arc] = {"rise": math.exp(value) * 1e-7, "fall": 1e-7}
        return Reading(delays)

    return measure


# Rounded like the sizing grid, so a step that repeats a run gives the same widths
def realise(scale, devices):
    return {"scale": round(scale, 6), **{name: round(factor, 6) for name, factor in devices.items()}}


def drive(generator, measure):
    """Runs one trim() to its end and returns its Trim and the widths it asked for."""
    requests = []
    widths = next(generator)
    try:
        while True:
            requests.append(widths)
            widths = generator.send(measure(widths))
    except StopIteration as stop:
        return stop.value, requests


@pytest.mark.parametrize("k", [1.0, 1.5, 0.6])
@pytest.mark.parametrize("low, high", [(1.3, 1.5), (0.6, 0.75)])
def test_the_trim_centres_a_power_law_within_the_centring_runs(k, low, high):
    arcs = {"a_y": ("A", low), "b_y": ("B", high)}
    singles = {"A": [("MP0", -1)], "B": [("MP1", -1)]}
    record, requests = drive(trim.trim("zt_nand2_1", realise, singles, {arc: pin for arc, (pin, _) in arcs.items()}),
                             power_law(arcs, k))
    assert 2 <= len(record.runs) <= trim.CENTRE_RUNS
    assert [run.widths for run in record.runs] == requests
    assert abs(record.runs[-1].reading.offset()) <= trim.CENTRED
    assert all(abs(run.reading.offset()) > trim.CENTRED for run in record.runs[:-1])

    # The centre of ln c and ln c plus the ss skew, over k
    centre = (math.log(low) + math.log(high) + 0.05) / 2 / k
    assert record.runs[-1].scale == pytest.approx(centre, abs=trim.CENTRED / k)
    assert record.runs[-1].reading.inside()
    assert (record.pin, sorted(record.best.devices)) == (None, [])
    assert record.start is record.runs[0]
    assert all(run.devices == {} for run in record.runs)

    worst = [worst_by_hand(run.reading) for run in record.runs]
    assert record.best is record.runs[worst.index(min(worst))]
    assert record.best is record.runs[-1]


def test_the_first_step_of_a_one_for_one_law_lands_at_once():
    arcs = {"a_y": ("A", 1.3), "b_y": ("B", 1.5)}
    record, _ = drive(trim.trim("zt_nand2_1", realise, {}, {"a_y": "A", "b_y": "B"}), power_law(arcs, 1.0))
    assert len(record.runs) == 2
    assert record.runs[1].scale == pytest.approx((math.log(1.3 * 1.5) + 0.05) / 2)


def test_a_centred_start_takes_one_run():
    arcs = {"a_y": ("A", 0.95), "b_y": ("B", math.exp(-0.05) / 0.95)}
    record, _ = drive(trim.trim("zt_nand2_1", realise, {}, {"a_y": "A", "b_y": "B"}), power_law(arcs, 1.0))
    assert len(record.runs) == 1


def test_best_is_the_earliest_among_equal_worst_ratios():
    first = Run(0.0, {}, {"scale": 0.0}, reading({"a_y": 0.9, "b_y": 1.0}))
    second = Run(0.1, {}, {"scale": 0.1}, reading({"a_y": 1.0, "b_y": 0.9}))
    third = Run(0.2, {}, {"scale": 0.2}, reading({"a_y": 1.2}))
    assert Trim("x", [third, first, second]).best is first
    assert Trim("x", [third, second, first]).best is second


def test_a_trim_that_cannot_realise_its_start_fails():
    generator = trim.trim("zt_nand2_1 at L 0.13 um (N) and 0.13 um (P)", lambda scale, devices: None, {}, {})
    with pytest.raises(StepError, match="zt_nand2_1 at L 0.13 um .* could not realise its starting widths"):
        next(generator)


def test_a_trim_stops_when_a_step_repeats_the_widths():
    arcs = {"a_y": ("A", 1.3), "b_y": ("B", 1.5)}

    def coarse(scale, devices):
        return {"scale": round(scale)}

    record, requests = drive(trim.trim("zt_nand2_1", coarse, {}, {"a_y": "A", "b_y": "B"}), power_law(arcs, 1.0))
    assert requests == [{"scale": 0}]
    assert len(record.runs) == 1


# A range of ln 1.1 plus the ss skew on pin A against 1.6 on pin B is wider than the band, and only MP1
# serves B. Its target factor is 1.1 / 1.6 on the ratios of B, so MP1 widens by 1.6 / 1.1.
@pytest.mark.parametrize("k", [1.0, 1.5])
def test_the_trim_moves_the_devices_of_one_pin_and_centres_again(k):
    arcs = {"a_y_0": ("A", 1.0), "a_y_1": ("A", 1.1), "b_y": ("B", 1.6)}
    singles = {"B": [("MP1", -1)]}
    pins = {arc: pin for arc, (pin, _) in arcs.items()}
    record, _ = drive(trim.trim("zt_oai21_1", realise, singles, pins), power_law(arcs, k, singles))
    assert record.start.reading.span() > BAND_SPAN
    assert (record.pin, sorted(record.best.devices)) == ("B", ["MP1"])
    assert len(record.runs) <= trim.CENTRE_RUNS + trim.DEVICE_RUNS + trim.RECENTRE_RUNS

    best = record.best
    assert best is record.runs[-1]
    assert best.devices["MP1"] == pytest.approx(1.6 / 1.1, rel=1e-5)
    assert best.reading.span() == pytest.approx(math.log(1.1) + 0.05, abs=1e-5)
    assert abs(best.reading.offset()) <= trim.CENTRED
    assert best.reading.inside()
    worst = [worst_by_hand(run.reading) for run in record.runs]
    assert worst.index(min(worst)) == len(record.runs) - 1


def test_a_range_too_wide_without_devices_of_one_pin_is_left_centred():
    arcs = {"a_y_0": ("A", 1.0), "a_y_1": ("A", 1.1), "b_y": ("B", 1.6)}
    pins = {arc: pin for arc, (pin, _) in arcs.items()}
    record, _ = drive(trim.trim("zt_oai21_1", realise, {}, pins), power_law(arcs, 1.5))
    assert len(record.runs) == trim.CENTRE_RUNS
    assert (record.pin, sorted(record.best.devices)) == (None, [])
    assert abs(record.best.reading.offset()) <= trim.CENTRED
    assert not record.best.reading.inside()


# ONE ARC'S DEVICES

@pytest.mark.parametrize("own, others, factor", [
    # 1 lies between 0.8 / 0.9 and 1.2 / 1.0
    ((0.9, 1.0), (0.8, 1.2), 1.0),
    # between 0.9 / 1.3 and 1.2 / 1.4, nearest 1 at the top
    ((1.3, 1.4), (0.9, 1.2), 1.2 / 1.4),
    # between 0.9 / 0.6 and 1.2 / 0.7, nearest 1 at the bottom
    ((0.6, 0.7), (0.9, 1.2), 0.9 / 0.6),
    # just fits, both ends meet
    ((1.0, 1.3), (0.9, 1.17), 0.9),
])
def test_arc_scale_leaves_the_range_to_the_other_arcs(own, others, factor):
    assert trim.arc_scale(own, others) == pytest.approx(factor)
    low, high = own[0] * factor, own[1] * factor
    assert others[0] <= low * (1 + 1e-12) and high <= others[1] * (1 + 1e-12)


@pytest.mark.parametrize("own, others", [((0.8, 1.3), (0.95, 1.05)), ((1.2, 1.6), (0.9, 0.95))])
def test_arc_scale_centres_a_wider_arc_on_the_others(own, others):
    # sqrt(0.95 * 1.05 / (0.8 * 1.3)) = 0.97937 and sqrt(0.9 * 0.95 / (1.2 * 1.6)) = 0.66731
    factor = trim.arc_scale(own, others)
    assert factor == pytest.approx(math.sqrt(others[0] * others[1] / (own[0] * own[1])))
    assert math.log(own[0] * factor) + math.log(own[1] * factor) == pytest.approx(
        math.log(others[0]) + math.log(others[1]))


THREE_PINS = {"a_y_0": 0.9, "a_y_1": 1.0, "b_y_0": 1.4, "b_y_1": 1.45, "c_y_0": 1.0, "c_y_1": 1.05}
THREE_PIN_NAMES = {arc: arc[0].upper() for arc in THREE_PINS}


# Moving B leaves ln(1.05 / 0.9) = 0.154, moving A leaves ln(1.45 / 1.0) = 0.372, and C holds no end
@pytest.mark.parametrize("order", [1, -1])
def test_single_arc_move_takes_the_pin_that_narrows_the_range_most(order):
    found = reading(dict(list(THREE_PINS.items())[::order]))
    singles = {"A": [("MP0", -1)], "B": [("MP1", -1), ("MN1", 1)], "C": [("MP2", -1)]}
    singles = dict(list(singles.items())[::order])
    pin, devices, target = trim.single_arc_move(found, singles, THREE_PIN_NAMES)
    assert (pin, devices) == ("B", [("MP1", -1), ("MN1", 1)])
    assert target == pytest.approx(math.log(1.05 / 1.45))


def test_single_arc_move_takes_a_pin_that_narrows_less_where_it_alone_has_devices():
    singles = {"A": [("MN0", 1)], "C": [("MP2", -1)]}
    pin, devices, target = trim.single_arc_move(reading(THREE_PINS), singles, THREE_PIN_NAMES)
    assert (pin, devices) == ("A", [("MN0", 1)])
    # The others span 1.0 to 1.45, so A's 0.9 to 1.0 moves up by the least factor that puts it inside
    assert target == pytest.approx(math.log(1.0 / 0.9))


@pytest.mark.parametrize("table", [
    {"a_y_0": 0.8, "a_y_1": 1.3, "b_y": 1.0},
    {"b_y": 1.0, "a_y_1": 1.3, "a_y_0": 0.8},
])
def test_single_arc_move_finds_none_where_one_pin_holds_both_ends(table):
    singles = {"A": [("MP0", -1)], "B": [("MP1", -1)]}
    assert trim.single_arc_move(reading(table), singles, {"a_y_0": "A", "a_y_1": "A", "b_y": "B"}) is None


def test_single_arc_move_finds_none_without_devices_on_the_narrowing_pin():
    assert trim.single_arc_move(reading(THREE_PINS), {"C": [("MP2", -1)]}, THREE_PIN_NAMES) is None
    assert trim.single_arc_move(reading(THREE_PINS), {"B": []}, THREE_PIN_NAMES) is None
    assert trim.single_arc_move(reading(THREE_PINS), {}, THREE_PIN_NAMES) is None


def test_single_arc_move_finds_none_for_a_cell_of_one_pin():
    found = reading({"a_y": 0.7, "a_y_1": 1.4})
    assert trim.single_arc_move(found, {"A": [("MN0", 1), ("MP0", -1)]}, {"a_y": "A", "a_y_1": "A"}) is None


def test_single_arc_move_fails_on_an_arc_without_a_pin():
    with pytest.raises(KeyError):
        trim.single_arc_move(reading(THREE_PINS), {"B": [("MP1", -1)]}, {"a_y_0": "A"})


# CHOICE

def trimmed(low, high, slowest, fits=True, name="c"):
    """A trimmed candidate whose best run reads low and high at ss, with slowest as its slowest ss edge."""
    fall = slowest / max(low, high, 1.0)
    found = Reading({TT: {"a_y": {"rise": 1e-9, "fall": 1e-9}},
                     SS: {"a_y": {"rise": low * fall, "fall": fall}, "b_y": {"rise": high * fall, "fall": fall}}})
    assert found.slowest(SS) == pytest.approx(slowest)
    record = Trim(name, [Run(0.0, {}, {}, found)])
    return Trimmed(SimpleNamespace(name=name), record, fits, 1920 if fits else 2400)


def chosen_both_ways(first, second):
    forward = trim.choose([first, second])
    assert trim.choose([second, first]) is forward
    return forward


def test_a_candidate_whose_trim_adds_a_column_is_dropped_for_the_next():
    # The first on the shortlist is faster and centred, but its trimmed widths fold one column wider
    widened = trimmed(0.95, 1.05, 1e-6, fits=False, name="first")
    following = trimmed(0.85, 1.2, 3e-6, name="second")
    assert trim.choose([widened, following]) is following
    assert trim.choose([widened, following, trimmed(0.9, 1.1, 2e-6, name="third")]).candidate.name == "third"
    assert trim.choose([dataclasses.replace(widened, fits=True), following]) is not following


def test_inside_the_band_the_least_slowest_ss_delay_wins():
    fast, slow = trimmed(0.83, 1.21, 2e-6, name="fast"), trimmed(0.99, 1.01, 3e-6, name="slow")
    assert chosen_both_ways(fast, slow) is fast
    fast, slow = trimmed(0.99, 1.01, 2e-6, name="fast"), trimmed(0.83, 1.21, 3e-6, name="slow")
    assert chosen_both_ways(fast, slow) is fast


@pytest.mark.parametrize("outside", [(0.8199, 1.0), (1.0, 1.2201)])
def test_the_band_comes_before_a_faster_candidate(outside):
    inside, faster = trimmed(0.82, 1.22, 3e-6, name="inside"), trimmed(*outside, 1e-6, name="faster")
    assert chosen_both_ways(inside, faster) is inside


# Worst ratios of ln 1.3 = 0.262 against -ln 0.75 = 0.288, -ln 0.8 = 0.2231 against ln 1.2501 = 0.2232,
# and ln 1.23 = 0.207 against -ln 0.7 = 0.357
def test_outside_the_band_the_worst_ratio_nearest_one_wins():
    near, far = trimmed(1.0, 1.3, 9e-6, name="near"), trimmed(0.75, 1.0, 1e-6, name="far")
    assert chosen_both_ways(near, far) is near
    near, far = trimmed(0.8, 1.1, 9e-6, name="near"), trimmed(0.9, 1.2501, 1e-6, name="far")
    assert chosen_both_ways(near, far) is near
    near, far = trimmed(0.81, 1.23, 9e-6, name="near"), trimmed(0.7, 1.0, 1e-6, name="far")
    assert chosen_both_ways(near, far) is near


@pytest.mark.parametrize("count", [0, 1, 3])
def test_no_fitting_trimmed_candidate_fails(count):
    unfit = [trimmed(1.0, 1.0, 1e-6, fits=False, name=f"c{index}") for index in range(count)]
    with pytest.raises(StepError, match="no trimmed candidate folds to the kit neighbour's width"):
        trim.choose(unfit)


def test_a_candidate_without_an_ss_reading_fails():
    record = Trim("c", [Run(0.0, {}, {}, reading({"a_y": 1.0}))])
    with pytest.raises(KeyError, match=SS):
        trim.choose([Trimmed(None, record, True, 1920), Trimmed(None, record, True, 1920)])


# MANY CANDIDATES

def stepper(name, count, seen):
    for index in range(count):
        seen.append((yield f"{name}{index}"))
    return f"{name} done"


def test_run_all_asks_in_lockstep_and_hands_each_trim_its_own_reading():
    seen = {"long": [], "short": [], "none": []}
    generators = {key: stepper(key, count, seen[key]) for key, count in (("long", 3), ("short", 1), ("none", 0))}
    calls = []

    def measure(requests):
        calls.append(list(requests))
        return [f"reading of {widths}" for _, widths in requests]

    done = trim.run_all(generators, measure)
    assert calls == [[("long", "long0"), ("short", "short0")], [("long", "long1")], [("long", "long2")]]
    assert seen == {"long": ["reading of long0", "reading of long1", "reading of long2"],
                    "short": ["reading of short0"], "none": []}
    assert done == {"long": "long done", "short": "short done", "none": "none done"}


def test_run_all_hands_readings_back_by_position_in_any_order():
    seen = {"b": [], "a": []}
    generators = {"b": stepper("b", 2, seen["b"]), "a": stepper("a", 2, seen["a"])}
    calls = []

    def measure(requests):
        calls.append([key for key, _ in requests])
        return [widths.upper() for _, widths in requests]

    done = trim.run_all(generators, measure)
    assert calls == [["b", "a"], ["b", "a"]]
    assert seen == {"b": ["B0", "B1"], "a": ["A0", "A1"]}
    assert set(done) == {"a", "b"}


def test_run_all_of_real_trims_keeps_each_on_its_own_bench():
    laws = {"steep": power_law({"a_y": ("A", 1.3), "b_y": ("B", 1.5)}, 1.5),
            "flat": power_law({"a_y": ("A", 0.7), "b_y": ("B", 0.8)}, 1.0)}

    def realise_for(key):
        return lambda scale, devices: {"key": key, **realise(scale, devices)}

    generators = {key: trim.trim(key, realise_for(key), {}, {"a_y": "A", "b_y": "B"}) for key in laws}
    done = trim.run_all(generators, lambda requests: [laws[key](widths) for key, widths in requests])
    assert [len(done[key].runs) for key in ("steep", "flat")] == [3, 2]
    for key, record in done.items():
        assert all(run.widths["key"] == key for run in record.runs)
        assert abs(record.best.reading.offset()) <= trim.CENTRED


@pytest.mark.parametrize("returned", [1, 3])
def test_run_all_fails_when_measure_returns_the_wrong_count(returned):
    seen = {"a": [], "b": []}
    generators = {key: stepper(key, 2, seen[key]) for key in seen}
    with pytest.raises(StepError, match=f"returned {returned} readings for 2 requests"):
        trim.run_all(generators, lambda requests: ["reading"] * returned)


# P TO N SCALE OF A STAGE

UNITS = {"nmos": 20, "pmos": 40}
BOUNDS = {"nmos": (10, 50), "pmos": (20, 60)}


@pytest.mark.parametrize("scale, n, p", [
    (1.0, 20, 40),
    (1.25, 20, 50),
    (1.5, 20, 60),
    # P at its bound of 60, N by 20 * 60 / 64 = 18.75
    (1.6, 19, 60),
    (2.0, 15, 60),
    # N by 20 * 60 / 160 = 7.5 stops at 10
    (4.0, 10, 60),
    (0.8, 25, 40),
    (0.4, 50, 40),
    # N at its bound of 50, P by 40 * 0.36 * 50 / 20 = 36
    (0.36, 50, 36),
    (0.25, 50, 25),
    # P by 40 * 0.1 * 2.5 = 10 stops at 20
    (0.1, 50, 20),
])
def test_trimmed_units_by_hand(scale, n, p):
    assert size.trimmed_units(UNITS, BOUNDS, scale) == {"nmos": n, "pmos": p}


def test_trimmed_units_stay_within_their_bounds_and_move_with_the_scale():
    previous = None
    for step in range(-40, 41):
        scale = math.exp(step / 10)
        found = size.trimmed_units(UNITS, BOUNDS, scale)
        assert BOUNDS["nmos"][0] <= found["nmos"] <= BOUNDS["nmos"][1]
        assert BOUNDS["pmos"][0] <= found["pmos"] <= BOUNDS["pmos"][1]
        ratio = found["pmos"] / found["nmos"]
        if previous is not None:
            assert ratio >= previous
        previous = ratio


def test_trimmed_units_at_a_bound_move_only_the_other_network():
    assert size.trimmed_units({"nmos": 20, "pmos": 60}, BOUNDS, 1.5) == {"nmos": 13, "pmos": 60}
    assert size.trimmed_units({"nmos": 50, "pmos": 40}, BOUNDS, 0.5) == {"nmos": 50, "pmos": 20}


# STAGE SIGNS AND DEVICES OF ONE ARC

def signs_by_output(name):
    found = described(name)
    return {found.stages[index].output: sign for index, sign in size.stage_signs(found).items()}


@pytest.mark.parametrize("name, signs", [
    ("zt_inv_1", {"Y": 1}),
    ("zt_clkbuf_2", {"an": -1, "X": 1}),
    ("zt_mux2_1", {"sn": 1, "xn": -1, "X": 1}),
    ("zt_dfrbp_1", {"a": 0, "b": 0, "c": 0, "dn": 0, "iq": 0, "iqn": 0, "Q": 1, "Q_N": 1}),
])
def test_stage_signs(name, signs):
    assert signs_by_output(name) == signs


@pytest.mark.parametrize("name, singles", [
    ("zt_oai21_1", {"B1": [("MP2", -1)]}),
    ("zt_aoi21_1", {"B1": [("MN2", 1)]}),
    ("zt_nand2_1", {"A": [("MP0", -1)], "B": [("MP1", -1)]}),
    ("zt_nor2_1", {"A": [("MN0", 1)], "B": [("MN1", 1)]}),
    ("zt_clkbuf_2", {"A": [("MN0", -1), ("MP0", 1), ("MN1", 1), ("MP1", -1)]}),
    ("zt_dfrbp_1", {}),
])
def test_single_arc_devices(name, singles):
    found = described(name)
    assert size.single_arc_devices(found, bench.bench_arcs(found)) == singles


def test_single_arc_devices_of_the_arcs_given_only():
    # With B1's arcs left out, both A pins rise through MP0 and MP1 and fall through MN2, and MP2 has no user
    found = described("zt_oai21_1")
    arcs = [arc for arc in bench.bench_arcs(found) if arc.pin != "B1"]
    assert size.single_arc_devices(found, arcs) == {"A1": [("MN0", 1)], "A2": [("MN1", 1)]}


# SHORTLIST

def candidate(n_length, ratio, delay, fits=True, p_length=13):
    """A one-arc candidate whose ratio at both corners and ss delay are made up."""
    stage = SizedStage("Y", 1, StageSize({}, {}, "nmos", {
        TT: Currents(("MN0",), ("MP0",), 1.0, 1.0, 1.0, 1.0),
        SS: Currents(("MN0",), ("MP0",), 1.0, 1.0, 1.0, 1.0)}, True))
    arc = Arc("A", "Y", ("Y",), ("Y",), {TT: ratio, SS: ratio}, {TT: ratio, SS: ratio}, delay)
    return Candidate({"nmos": n_length, "pmos": p_length}, (stage,), {}, (arc,), 1920 if fits else 2400, fits)


def shortlisted_both_ways(candidates):
    forward = size.shortlist(candidates, WINDOW)
    assert size.shortlist(candidates[::-1], WINDOW) == forward
    return forward


def test_the_shortlist_keeps_five_in_the_order_of_the_choice():
    narrowed_slow = candidate(13, 1.0, 900.0)
    narrowed_fast = candidate(20, 1.1, 500.0)
    whole_fast = candidate(30, 1.2, 100.0)
    whole_slow = candidate(40, 0.85, 200.0)
    outside_fast = candidate(50, 1.3, 50.0)
    outside_slow = candidate(13, 0.7, 60.0, p_length=20)
    unfit = candidate(20, 1.0, 10.0, fits=False, p_length=20)
    everyone = [narrowed_slow, narrowed_fast, whole_fast, whole_slow, outside_fast, outside_slow, unfit]
    assert shortlisted_both_ways(everyone) == [narrowed_fast, narrowed_slow, whole_fast, whole_slow, outside_fast]


@pytest.mark.parametrize("inner, outer", [(0.8801, 0.8799), (1.1363, 1.1364)])
def test_the_narrowed_window_comes_first_on_the_shortlist(inner, outer):
    slow_inside, fast_outside = candidate(13, inner, 900.0), candidate(20, outer, 500.0)
    assert shortlisted_both_ways([slow_inside, fast_outside]) == [slow_inside, fast_outside]


def test_the_whole_window_comes_before_the_rest_on_the_shortlist():
    inside, outside = candidate(13, 1.2499, 900.0), candidate(20, 1.2501, 500.0)
    assert shortlisted_both_ways([inside, outside]) == [inside, outside]


def test_the_shortlist_lists_every_fitting_candidate_where_there_are_fewer_than_five():
    first, second, unfit = candidate(13, 1.0, 500.0), candidate(20, 1.0, 900.0), candidate(30, 1.0, 1.0, fits=False)
    assert shortlisted_both_ways([first, second, unfit]) == [first, second]


def test_the_shortlist_leaves_out_the_sixth_fitting_candidate():
    six = [candidate(length, 1.0, 100.0 * (index + 1)) for index, length in enumerate((13, 20, 30, 40, 50))]
    six.append(candidate(13, 1.0, 50.0, p_length=20))
    found = shortlisted_both_ways(six)
    assert len(found) == trim.SHORTLIST == 5
    assert found == [six[5]] + six[:4]


def test_the_shortlist_never_lists_a_candidate_that_does_not_fit():
    unfit, fitting = candidate(13, 1.0, 10.0, fits=False), candidate(20, 1.3, 900.0)
    assert shortlisted_both_ways([unfit, fitting]) == [fitting]


@pytest.mark.parametrize("count", [0, 2])
def test_a_shortlist_without_a_fitting_candidate_fails(count):
    unfit = [candidate(13 + index, 1.0, 100.0, fits=False) for index in range(count)]
    with pytest.raises(StepError, match="no pair of gate lengths fits the kit neighbour's width"):
        size.shortlist(unfit, WINDOW)


# TRIM OF A SIZED CELL

@pytest.fixture(scope="module")
def nand2():
    """zt_nand2_1 sized on the committed models and template, with a fixed external load."""
    template_data = template.load(TEMPLATE)
    limits = size.library_limits(template_data, kit.read_rules())
    row = row_of(template_data)
    fits = size.read_fits(MODELS)
    found = described("zt_nand2_1")
    _, candidates = size.size_cell(found, fits, limits, row, 1920, WINDOW, 2.0)
    by_lengths = {(entry.lengths["nmos"], entry.lengths["pmos"]): entry for entry in candidates}
    return SimpleNamespace(cell=found, fits=fits, limits=limits, row=row, first=by_lengths[(13, 13)],
                           second=by_lengths[(20, 20)])


def test_trim_cells_drops_a_candidate_whose_trimmed_widths_fold_one_column_wider(nand2, monkeypatch, tmp_path):
    first, second = nand2.first, nand2.second
    assert first.fits and second.fits and first.width == second.width == 1920
    assert size.shortlist([second, first], WINDOW) == [first, second]

    # Ratio 1.3 at the sized widths, falling with P over N, and the first candidate the faster
    start = {tuple(entry.lengths.values()): entry.widths for entry in (first, second)}
    fall = {tuple(first.lengths.values()): 1e-7, tuple(second.lengths.values()): 2e-7}

    def strength(widths):
        return (widths["MN0"] + widths["MN1"]) / (widths["MP0"] + widths["MP1"])

    def measured_delays(folder, benches, workers=1):
        found = []
        for entry in benches:
            key = tuple(entry.lengths.values())
            ratio = 1.3 * strength(entry.widths) / strength(start[key]) * (1.05 if entry.corner == SS else 1.0)
            found.append({arc.name: {"rise": ratio * fall[key], "fall": fall[key]}
                          for arc in bench.bench_arcs(entry.cell)})
        return found

    # No device of the library's sizing passes its drive times the fold height, so no real trim adds a
    # column. The fold of the first candidate's trimmed widths is widened by one gate column here instead.
    real_width = size.folded_width

    def folded_width(which, widths, lengths, limits, row):
        width = real_width(which, widths, lengths, limits, row)
        if lengths == first.lengths and widths != first.widths:
            width += row.column(max(lengths.values()))
            width = -(-width // row.site) * row.site
        return width

    monkeypatch.setattr(bench, "measured_delays", measured_delays)
    monkeypatch.setattr(size, "folded_width", folded_width)
    setting = SimpleNamespace(
        fits=nand2.fits, limits=nand2.limits, row=nand2.row,
        size=lambda which: (first, [second, first]),
        window=lambda which: WINDOW,
        goal=lambda which: 1920,
        spread_check=lambda which: (lambda widths, lengths: True),
        benches=lambda which, widths, lengths: [SimpleNamespace(cell=which, corner=corner, widths=widths,
                                                                lengths=lengths) for corner in (TT, SS)])

    result = size.trim_cells([nand2.cell], setting, tmp_path, 1)["zt_nand2_1"]
    dropped, kept = result.trimmed
    assert [entry.candidate for entry in result.trimmed] == [first, second]
    assert dropped.trim.best.widths != first.widths
    assert (dropped.fits, dropped.width) == (False, 2400)
    assert (kept.fits, kept.width) == (True, 1920)
    assert result.kept is kept

    # Both centre inside the band, and the dropped one was the faster
    for entry in result.trimmed:
        assert entry.trim.best.reading.inside()
        assert abs(entry.trim.best.reading.offset()) <= trim.CENTRED
    assert dropped.trim.best.reading.slowest(SS) < kept.trim.best.reading.slowest(SS)
    assert trim.choose([dataclasses.replace(dropped, fits=True), kept]).candidate is first


def test_outside_the_window_the_better_centred_comes_first_on_the_shortlist():
    centred_slow, skewed_fast = candidate(13, 1.26, 900.0), candidate(20, 1.4, 100.0)
    assert shortlisted_both_ways([centred_slow, skewed_fast]) == [centred_slow, skewed_fast]


@pytest.mark.parametrize("ratios", [(1.0, 1.2, 1.3), (1.3, 1.2, 1.0), (1.26, 0.7, 1.4)])
def test_the_choice_is_the_first_on_the_shortlist(ratios):
    everyone = [candidate(13 + 10 * index, ratio, 900.0 - 100 * index) for index, ratio in enumerate(ratios)]
    assert size.choose(everyone, WINDOW) is shortlisted_both_ways(everyone)[0]


# TRIMMED REFERENCE

def test_the_trimmed_reference_drives_and_loads_the_benches_at_its_own_lengths():
    inverter = described(size.REFERENCE_CELL)
    found = size.setting(TEMPLATE, MODELS, ROOT / "signoff" / "zitrim.limits.toml", inverter)
    widths = {"MN0": 38, "MP0": 124}
    lengths = {"nmos": 40, "pmos": 50}
    assert lengths != found.reference_choice.lengths
    trimmed = found.trimmed_reference(widths, lengths)

    reference = trimmed.bench_reference()
    assert (reference.widths, reference.lengths) == (widths, lengths)
    # Four inputs of 0.38 by 0.4 um and 1.24 by 0.5 um of gate
    assert trimmed.external == pytest.approx(4 * (0.38 * 0.4 + 1.24 * 0.5))
    deck = trimmed.benches(described("zt_nand2_1"), {"MN0": 73, "MN1": 93, "MP0": 124, "MP1": 124},
                           {"nmos": 20, "pmos": 20})[0].deck
    assert "XMP0 Y A VDD VDD sg13_lv_pmos w=1.24u l=0.5u" in deck.replace("  ", " ")
