import importlib.util
import math
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "review_run", Path(__file__).resolve().parents[1] / "benches" / "review" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


# SYNTHETIC RESULTS

def flop_output(sweep=None, relaxed="4.7e-07", setup="0 4.84e-07 1.98e-06 6.95e-07 5.1e-07"):
    if sweep is None:
        sweep = ["4.76e-07"] * 7 + ["5.5e-07", "6.2e-07", "7.5e-07", "1.29e-06"] + ["none"] * 5
    lines = ["result state 4.9e-05 4.9e-05", f"result relaxed 2e-6 {relaxed}"]
    for index, value in enumerate(sweep):
        lines.append(f"result sweep {1e-6 - index * 50e-9:.6g} {value}")
    lines.append("result bisect 0 6.25e-07 1 5.8e-07 6.25e-07 0 5.8e-07")
    lines.append(f"result setup {setup}")
    return run.rows("dfrbp_setup_pushout", "\n".join(lines), "")


def slow_output(lower="2.9e-05 0.299", setup="0 8.44e-06 5.09e-06 2.42e-06 7.02e-06"):
    lines = [
        "result state 2.9e-05 0.299",
        "result relaxed 20e-6 4.75e-06 6.41e-06",
        f"result lower -20e-6 {lower}",
        "result bisect 0 0 0 0 0 0 0",
        f"result setup {setup}",
    ]
    return run.rows("dfrbp_setup_ss", "\n".join(lines), "")


def aoi_output(states):
    lines = [f"result state {a1} {a2} {rise} {fall}" for (a1, a2), (rise, fall) in states.items()]
    return run.rows("aoi21_side_states", "\n".join(lines), "")


# NGSPICE OUTPUT

def test_an_error_on_stderr_fails():
    with pytest.raises(run.BenchError, match="reported"):
        run.rows("deck", "result arc A 1e-6 1e-6", "Error: measure  tbad  trig(TARG) : out of interval")


def test_a_failed_measure_on_stdout_fails():
    with pytest.raises(run.BenchError, match="reported"):
        run.rows("deck", "meas tran rise failed!\nresult arc A 1e-6 1e-6", "")


def test_no_result_line_fails():
    with pytest.raises(run.BenchError, match="no result line"):
        run.rows("deck", "No. of Data Rows : 5023", "")


def test_an_incomplete_result_line_fails():
    with pytest.raises(run.BenchError, match="incomplete"):
        run.rows("deck", "result arc", "")


@pytest.mark.parametrize("text", ["1.2.3", "nan", ""])
def test_a_garbled_number_fails(text):
    with pytest.raises(run.BenchError):
        run.number("deck", text)


def test_an_empty_measure_leaves_a_short_line_that_fails():
    found = run.rows("nand2_fo3_ss", "result arc A 2.9e-06 2.4e-06\nresult arc B 2.9e-06", "")
    with pytest.raises(run.BenchError, match="fields"):
        run.nand2_arcs(found)


def test_a_missing_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(run.BenchError, match="not installed under"):
        run.spiceinit()


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    kit = tmp_path / run.KIT / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* start\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run.BenchError, match="ngspice was not found on PATH"):
        run.simulate("aoi21_side_states", tmp_path / "build")


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(run.BenchError, match="deck"):
        run.simulate("missing_deck", tmp_path / "build")


# SIDE-INPUT STATES

def test_a_missing_side_state_fails():
    found = aoi_output({(1, 0): (1.4e-7, 1.2e-7), (0, 1): (1.3e-7, 1.2e-7), (1, 1): (1.1e-7, 1.2e-7)})
    with pytest.raises(run.BenchError, match="state"):
        run.side_states(found)


@pytest.mark.parametrize("low, high", [((1, 0), (0, 0)), ((0, 0), (1, 0))])
def test_the_least_and_greatest_ratio_follow_the_values(low, high):
    states = {(1, 0): (1.0e-7, 1.0e-7), (0, 1): (1.0e-7, 1.0e-7), (0, 0): (1.0e-7, 1.0e-7)}
    states[low] = (0.8e-7, 1.0e-7)
    states[high] = (1.2e-7, 1.0e-7)
    ratios, least, greatest = run.ratio_range(run.side_states(aoi_output(states)))
    assert (least, greatest) == (low, high)
    assert ratios[least] == pytest.approx(0.8)
    assert ratios[greatest] == pytest.approx(1.2)


# PUSHOUT RULE

def test_pushout_just_inside_passes_and_just_past_fails():
    assert run.within(1.0999e-6, 1e-6)
    assert not run.within(1.1001e-6, 1e-6)


def test_the_flop_sweep_reads():
    flop = run.pushout(flop_output())
    assert flop["smallest"] == (pytest.approx(500e-9), pytest.approx(1.29e-6))
    assert flop["rule"] == (pytest.approx(6.95e-7), pytest.approx(5.1e-7))


def test_a_sweep_that_starts_failing_fails():
    sweep = ["6.0e-07"] + ["4.76e-07"] * 6 + ["5.5e-07", "6.2e-07", "7.5e-07", "1.29e-06"] + ["none"] * 5
    with pytest.raises(run.BenchError, match="bracket"):
        run.pushout(flop_output(sweep))


def test_a_sweep_that_captures_again_below_a_miss_fails():
    sweep = ["4.76e-07"] * 7 + ["5.5e-07", "none", "7.5e-07", "1.29e-06"] + ["none"] * 5
    with pytest.raises(run.BenchError, match="passes again"):
        run.pushout(flop_output(sweep))


def test_a_short_sweep_fails():
    with pytest.raises(run.BenchError, match="times"):
        run.pushout(flop_output(["4.76e-07"] * 8 + ["none"] * 7))


def test_an_open_bisection_fails():
    with pytest.raises(run.BenchError, match="converge"):
        run.pushout(flop_output(setup="1 4.84e-07 1.98e-06 6.95e-07 5.19e-07"))


def test_a_rule_end_past_the_limit_fails():
    with pytest.raises(run.BenchError, match="past"):
        run.pushout(flop_output(setup="0 4.84e-07 1.98e-06 6.95e-07 5.171e-07", relaxed="4.70e-07"))
    assert run.pushout(flop_output(setup="0 4.84e-07 1.98e-06 6.95e-07 5.169e-07", relaxed="4.70e-07"))


def test_a_capture_edge_above_the_pushout_setup_fails():
    with pytest.raises(run.BenchError, match="lies above"):
        run.pushout(flop_output(setup="0 7.0e-07 1.98e-06 6.95e-07 5.1e-07"))


def test_a_slow_flop_that_captures_at_the_lower_end_fails():
    with pytest.raises(run.BenchError, match="lower end"):
        run.slow_setup(slow_output(lower="0.299 0.299"))


# WORST AND BUDGET

@pytest.mark.parametrize("first, second, expected", [(8.4e-6, 2.4e-6, "rising D"), (2.4e-6, 8.4e-6, "falling D")])
def test_the_worst_setup_follows_the_values(first, second, expected):
    assert run.worst({"rising D": first, "falling D": second})[0] == expected


def test_the_slow_setup_takes_the_longer_direction():
    slow = run.slow_setup(slow_output(setup="0 2.42e-06 5.09e-06 8.44e-06 7.02e-06"))
    assert run.worst({"rising D": slow["rise"][0], "falling D": slow["fall"][0]}) == ("falling D", pytest.approx(8.44e-6))


def test_a_level_just_past_the_period_does_not_fit():
    gate = 3e-6
    setup = run.PERIOD - 2 * gate
    assert run.max_levels(1.0, 0.0, gate, setup * (1 - 1e-9)) == 2
    assert run.max_levels(1.0, 0.0, gate, setup * (1 + 1e-9)) == 1


def test_a_flip_flop_alone_past_the_period_fits_no_level():
    assert run.max_levels(2.0, 20e-6, 3e-6, 6e-6) == -1


def test_the_review_arithmetic():
    assert run.arrival(4, 1.6, 5e-6, 3e-6, 6e-6) == pytest.approx(33.2e-6)
    assert run.arrival(4, 1.93, 7e-6, 4e-6, 6e-6) == pytest.approx(50.39e-6)
    assert run.arrival(2, 1.93, 7e-6, 4e-6, 6e-6) == pytest.approx(34.95e-6)


def test_the_lognormal_factors():
    early, late = run.lognormal_factors(0.31)
    assert early == pytest.approx(0.403, abs=5e-4)
    assert late == pytest.approx(2.481, abs=5e-4)
    assert early * late == pytest.approx(1.0)


def test_the_hold_margin_changes_sign():
    plan, early, late, planned, split = run.hold_margins(2e-6, 5e-6, 0.31)
    assert planned == pytest.approx(9.65e-6)
    assert split == pytest.approx(-2.14e-6, abs=0.01e-6)
    mean, sigma = run.hold_statistics(2e-6, 5e-6, 0.31)
    assert mean - 3 * sigma < 0 < mean - 2 * sigma
    assert math.isclose(sigma, 0.31 * math.sqrt(33e-12))
