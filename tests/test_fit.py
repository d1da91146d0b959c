import ast
import io
import math
import random
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from zitrim import cli, corners, fit, fitreport, models, sampling, spice, statistics
from zitrim.errors import StepError
from zitrim.models import DeviceModel
from zitrim.sampling import Moments

from synthetic import dibl_of, mean_of, sigma_of, surface

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fit"
TT = corners.Corner("tt_0p30V_25C", "tt", 0.30, 25.0)
KAPPA, BETA, RHO = 0.24, 1.03, -0.03


TRUE = DeviceModel("nmos", "tt", surface(mean_of), surface(sigma_of), surface(dibl_of), KAPPA, BETA, RHO)
BARE = TRUE.with_parameters(kappa=0.0, beta=1.0, rho=0.0)


def figures(mean, sigma, raw_scale=1.0):
    """Seed-free moments, with raw sample figures that differ from them by raw_scale."""
    return Moments(mean, sigma, mean + 0.01 * (raw_scale - 1), sigma * raw_scale, 0.9999, 600, 0.98)


def splits(kind):
    return [circuit for circuit in fit.fit_circuits("nmos") if circuit.kind == kind]


# RECOVERY OF KNOWN PARAMETERS

def test_kappa_is_recovered_from_the_stack_means():
    stacks = [(c.widths, c.length, models.series(TRUE, c.widths, c.length).mean) for c in splits("series")]
    assert fit.fit_kappa(BARE, stacks) == pytest.approx(KAPPA, rel=0.01)


def test_beta_is_recovered_from_the_stack_spreads():
    stacks = [(c.widths, c.length, models.series(TRUE, c.widths, c.length).sigma) for c in splits("series")]
    assert fit.fit_beta(BARE.with_parameters(kappa=KAPPA), stacks) == pytest.approx(BETA, rel=0.01)


def test_rho_is_recovered_from_the_parallel_spreads():
    groups = [(c.widths, c.length, models.parallel(TRUE, c.widths, c.length).sigma) for c in splits("parallel")]
    assert max(len(widths) for widths, _, _ in groups) == 6
    assert fit.fit_rho(BARE, groups) == pytest.approx(RHO, rel=0.01)


def test_the_device_fit_recovers_the_model_from_seed_free_figures():
    # The raw sample figures lie 5% high, as in a seed block whose threshold draws spread 5% too wide
    grid = [(w, l) for w in fit.SWEEP_WIDTHS for l in fit.SWEEP_LENGTHS]
    sweep = {(w, l): figures(mean_of(w, l), sigma_of(w, l), 1.05) for w, l in grid}
    dibl = {(w, l): dibl_of(w, l) for w, l in grid}
    fitting = {}
    for circuit in fit.fit_circuits("nmos"):
        predicted = fit.predict(TRUE, circuit)
        fitting[circuit] = figures(predicted.mean, predicted.sigma, 1.05)
    fitted = fit.fit_device("nmos", "tt", sweep, dibl, fitting)
    assert fitted.kappa == pytest.approx(KAPPA, rel=0.01)
    assert fitted.beta == pytest.approx(BETA, rel=0.01)
    assert fitted.rho == pytest.approx(RHO, rel=0.01)
    assert fitted.single(0.6, 0.25).sigma == pytest.approx(TRUE.single(0.6, 0.25).sigma, rel=1e-9)
    assert fitted.single(0.5, 0.5).mean == pytest.approx(mean_of(0.5, 0.5), abs=1e-12)
    assert fitted.dibl_at(0.6, 0.25) == pytest.approx(TRUE.dibl_at(0.6, 0.25), rel=1e-9)


# ACCEPTANCE RULE

@pytest.mark.parametrize("error", [0.049, -0.049, 0.05, -0.05, fit.relative_error(1.05, 1.0)])
def test_an_error_within_five_percent_passes(error):
    assert fit.passes(error, 0.0)
    assert fit.passes(0.0, error)


@pytest.mark.parametrize("error", [0.051, -0.051])
def test_an_error_beyond_five_percent_fails(error):
    assert not fit.passes(error, 0.0)
    assert not fit.passes(0.0, error)


@pytest.mark.parametrize("passed, total, good", [(8, 10, True), (7, 10, False), (4, 5, True), (3, 5, False),
                                                 (7, 8, True), (6, 8, False)])
def test_enough_needs_four_fifths(passed, total, good):
    assert fit.enough(passed, total) is good


def test_no_scored_point_fails():
    with pytest.raises(StepError, match="no acceptance point was scored"):
        fit.enough(0, 0)


def test_the_tally_leaves_out_the_references():
    points = ([{"reference": True, "pass": False}, {"reference": True, "pass": True}]
              + [{"reference": False, "pass": True}] * 4 + [{"reference": False, "pass": False}])
    assert fit.tally(points) == (4, 5, True)


def test_a_tally_of_references_only_fails():
    with pytest.raises(StepError, match="no acceptance point"):
        fit.tally([{"reference": True, "pass": True}])


# SCORE

PAIR = fit.split("nmos", "parallel", 2, 1.2)
SINGLE = fit.split("nmos", "parallel", 1, 1.2)
REFERENCE_SAMPLES = [0.0, 0.1, 0.2]


def test_score_by_hand():
    point = fit.score(TRUE, PAIR, SINGLE, [1.0, 1.4, 1.2], REFERENCE_SAMPLES)

    # Differences 1.0, 1.3, 1.0 have mean 1.1 and deviation sqrt(0.03); the sigmas are 0.2 and 0.1 and
    # their correlation 0.02 / sqrt(0.08 * 0.02) = 0.5.
    assert point["current"] == pytest.approx(math.exp(1.1))
    assert point["current_se"] == pytest.approx(0.1)
    assert point["spread"] == pytest.approx(2.0)
    assert point["rho"] == pytest.approx(0.5)
    assert point["spread_se"] == pytest.approx(math.sqrt(0.75 / 2))

    group, single = models.parallel(TRUE, [0.6, 0.6], 0.13), TRUE.single(1.2, 0.13)
    assert point["predicted_current"] == pytest.approx(math.exp(group.mean - single.mean))
    assert point["predicted_spread"] == pytest.approx(group.sigma / single.sigma)
    assert point["current_error"] == pytest.approx(point["predicted_current"] / math.exp(1.1) - 1)
    assert point["spread_error"] == pytest.approx(point["predicted_spread"] / 2.0 - 1)
    assert (point["kind"], point["split"], point["count"], point["reference"]) == ("parallel", "2 x 0.6 um", 2, False)
    assert point["pass"] is False


@pytest.mark.parametrize("scale, error", [(0.5, 1.0), (2.0, -0.5)])
def test_a_spread_predicted_above_the_measured_one_is_a_positive_error(scale, error):
    predicted = fit.predict(TRUE, PAIR).sigma / fit.predict(TRUE, SINGLE).sigma
    measured = [value * predicted * scale for value in REFERENCE_SAMPLES]
    point = fit.score(TRUE, PAIR, SINGLE, measured, REFERENCE_SAMPLES)
    assert point["spread"] == pytest.approx(predicted * scale)
    assert point["spread_error"] == pytest.approx(error)


def test_the_reference_scores_one_on_both_figures():
    point = fit.score(TRUE, SINGLE, SINGLE, REFERENCE_SAMPLES, REFERENCE_SAMPLES)
    assert point["reference"] is True
    assert (point["current"], point["spread"], point["rho"]) == (1.0, 1.0, 1.0)
    assert (point["current_error"], point["spread_error"], point["current_se"], point["spread_se"]) == (0, 0, 0, 0)
    assert point["pass"] is True


@pytest.mark.parametrize("measured, reference", [([1.0, 1.4, 1.2], [0.0, 0.1]), ([1.0, 1.4], [0.0, 0.1])])
def test_score_needs_three_paired_samples(measured, reference):
    with pytest.raises(StepError, match="same number of samples, at least three"):
        fit.score(TRUE, PAIR, SINGLE, measured, reference)


# GOLDEN SECTION

@pytest.mark.parametrize("least", [0.3, 1.7, 0.01, 1.99])
def test_minimise_finds_the_least_anywhere_in_the_interval(least):
    assert fit.minimise(lambda x: (x - least) ** 2, 0.0, 2.0) == pytest.approx(least, abs=1e-7)


def test_minimise_finds_the_least_of_a_skewed_function():
    assert fit.minimise(lambda x: math.exp(x) - 2 * x, -1.0, 3.0) == pytest.approx(math.log(2), abs=1e-7)


@pytest.mark.parametrize("slope, bound", [(1.0, -0.5), (-1.0, 0.9)])
def test_minimise_finds_the_least_at_a_bound(slope, bound):
    assert fit.minimise(lambda x: slope * x, -0.5, 0.9) == pytest.approx(bound, abs=1e-7)


def test_minimise_with_the_bounds_swapped_fails():
    with pytest.raises(StepError, match="lower bound below its upper"):
        fit.minimise(lambda x: (x - 0.3) ** 2, 2.0, 0.0)


# SPLITS AND NETLISTS

def test_a_split_below_the_narrowest_width_fails():
    with pytest.raises(StepError, match="parallel split of 6 devices at 0.8 um needs W = 0.1333 um, "
                                        "below the kit's 0.15 um"):
        fit.split("nmos", "parallel", 6, 0.8)


def test_the_fit_splits_stay_at_or_above_the_narrowest_width():
    circuits = fit.fit_circuits("pmos")
    assert len(circuits) == 35
    assert min(circuit.widths[0] for circuit in circuits) == pytest.approx(0.16)
    assert [c.kind for c in circuits].count("single") == 2


def test_the_fit_has_stack_splits_at_longer_gates():
    circuits = fit.fit_circuits("nmos")
    for length in (0.13, 0.2, 0.5):
        stacks = [c for c in circuits if c.kind == "series" and c.length == length]
        assert sorted((len(c.widths), round(sum(c.widths), 9)) for c in stacks) == sorted(
            (count, total) for count in (2, 3, 4, 5) for total in (0.8, 1.6))
    assert {c.length for c in circuits if c.kind != "series"} == {0.13}
    assert fit.split("nmos", "series", 5, 0.8, 0.5) in circuits


def test_the_acceptance_references_are_the_two_stack_and_the_single_device():
    circuits = fit.acceptance_circuits("nmos")
    assert circuits[0] == fit.Circuit("nmos", "series", (0.5, 0.5), 0.13)
    assert circuits[len(fit.SERIES_COUNTS)] == fit.Circuit("nmos", "single", (1.2,), 0.13)


def test_an_nmos_stack_netlist():
    lines = fit.Circuit("nmos", "series", (0.5, 0.3, 0.2), 0.13).lines(0.3)
    assert lines == [
        "VO out 0 0.3", "VG gate 0 0.3", "VR rail 0 0",
        "XM_0 out gate mid_1 rail sg13_lv_nmos w=0.5u l=0.13u",
        "XM_1 mid_1 gate mid_2 rail sg13_lv_nmos w=0.3u l=0.13u",
        "XM_2 mid_2 gate rail rail sg13_lv_nmos w=0.2u l=0.13u",
    ]


def test_a_pmos_stack_netlist():
    lines = fit.Circuit("pmos", "series", (0.5, 0.3), 0.13).lines(0.3)
    assert lines == [
        "VO out 0 0", "VG gate 0 0", "VR rail 0 0.3",
        "XM_0 out gate mid_1 rail sg13_lv_pmos w=0.5u l=0.13u",
        "XM_1 mid_1 gate rail rail sg13_lv_pmos w=0.3u l=0.13u",
    ]


def test_a_nominal_netlist_takes_its_tag_and_drain():
    assert fit.Circuit("pmos", "parallel", (0.4, 0.4), 0.2).lines(0.3, "n3", 0.15) == [
        "VOn3 outn3 0 0.15", "VGn3 gaten3 0 0", "VRn3 railn3 0 0.3",
        "XMn3_0 outn3 gaten3 railn3 railn3 sg13_lv_pmos w=0.4u l=0.2u",
        "XMn3_1 outn3 gaten3 railn3 railn3 sg13_lv_pmos w=0.4u l=0.2u",
    ]


def test_the_mismatch_deck_draws_from_the_first_seed_of_its_base():
    lines = fit.mismatch_deck(PAIR, TT, 7, 2).splitlines()
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in lines
    assert lines.index("set seed = 20000") < lines.index("repeat 7") < lines.index("setseed $seed")
    assert ('echo "zitrim_sample $seed $&i(VO) '
            '$&@n.xm_0.nsg13_lv_nmos[delvto] $&@n.xm_0.nsg13_lv_nmos[factuo] '
            '$&@n.xm_0.nsg13_lv_nmos[w] $&@n.xm_0.nsg13_lv_nmos[l] '
            '$&@n.xm_1.nsg13_lv_nmos[delvto] $&@n.xm_1.nsg13_lv_nmos[factuo] '
            '$&@n.xm_1.nsg13_lv_nmos[w] $&@n.xm_1.nsg13_lv_nmos[l]" >> figures.txt') in lines


def test_a_pmos_deck_prints_the_draws_of_its_pmos_devices():
    deck = fit.mismatch_deck(fit.split("pmos", "series", 3, 0.8), TT, 7, 2)
    assert deck.count("nsg13_lv_pmos[") == 12
    assert "$&@n.xm_2.nsg13_lv_pmos[l]" in deck
    assert "nmos" not in deck


# READING SAMPLES

STACK = fit.split("nmos", "series", 2, 0.8)
CURRENTS = ["-1.0e-09", "-1.1e-09", "-1.2e-09", "-1.3e-09"]
DRAWS = "0.0191606 1.02146 3.98665E-07 1.28873E-07 0.00783735 0.99 4.0e-07 1.31e-07"


def sample_text(currents=CURRENTS, seeds=None, draws=DRAWS):
    seeds = seeds or range(10000, 10000 + len(currents))
    return "".join(f"zitrim_sample {seed} {current} {draws}\n" for seed, current in zip(seeds, currents))


def test_good_samples_are_read_in_seed_order():
    text = "".join(reversed(sample_text().splitlines(keepends=True)))
    read = fit.read_samples("", text, STACK, 4, 1, "here")
    assert read.logs == pytest.approx([math.log(1.0e-9), math.log(1.1e-9), math.log(1.2e-9), math.log(1.3e-9)])
    assert read.draws[2] == pytest.approx([0.0191606, 1.02146, 3.98665e-7, 1.28873e-7, 0.00783735, 0.99, 4e-7,
                                           1.31e-7])


@pytest.mark.parametrize("text, message", [
    (sample_text(CURRENTS[:3]), "here: 1 of 4 samples are missing"),
    (sample_text(CURRENTS[:2] + ["-1.2e-09A", "-1.3e-09"]), "here seed 10002: '-1.2e-09A' is not a current"),
    (sample_text() + "zitrim_sample 10004\n", "garbled sample line 'zitrim_sample 10004'"),
    (sample_text() + f"zitrim_sample 10003 -1e-09 {DRAWS} 0.3\n", "garbled sample line"),
    (sample_text() + f"zitrim_sample 1e4 -1e-09 {DRAWS}\n", "garbled sample line"),
    (sample_text(seeds=[10000, 10001, 10001, 10003]), "unexpected sample line 'zitrim_sample 10001 -1.2e-09"),
    (sample_text(seeds=[10000, 10001, 10002, 10004]), "unexpected sample line 'zitrim_sample 10004"),
    (sample_text(draws=DRAWS.rsplit(" ", 1)[0]), "garbled sample line"),
    (sample_text(CURRENTS[:1]) + sample_text(CURRENTS[1:], range(10001, 10004), DRAWS.rsplit(" ", 1)[0]),
     "garbled sample line 'zitrim_sample 10001"),
    (sample_text(draws=DRAWS.replace("1.02146", "1.O2146")), "seed 10000: the drawn factuo '1.O2146' is not"),
    (sample_text(draws=DRAWS.replace("0.0191606", "nan")), "seed 10000: the drawn delvto nan is out of range"),
    (sample_text(draws=DRAWS.replace("4.0e-07", "-4.0e-07")), "the drawn w -4.0e-07 is out of range"),
    (sample_text(draws=DRAWS.replace("1.31e-07", "0")), "the drawn l 0 is out of range"),
    (sample_text(CURRENTS[:3] + ["1.3e-09"]), "seed 10003: the current 1.3e-09 A is zero or flows the wrong way"),
    (sample_text(CURRENTS[:3] + ["0"]), "seed 10003: the current 0 A is zero or flows the wrong way"),
    (sample_text(CURRENTS[:3] + ["nan"]), "seed 10003: the current nan A is zero"),
])
def test_bad_samples_fail(text, message):
    with pytest.raises(StepError, match=message.replace("(", r"\(")):
        fit.read_samples("", text, STACK, 4, 1, "here")


def test_a_pmos_current_must_be_positive():
    pmos = fit.split("pmos", "series", 2, 0.8)
    assert len(fit.read_samples("", sample_text([c[1:] for c in CURRENTS]), pmos, 4, 1, "here").logs) == 4
    with pytest.raises(StepError, match="flows the wrong way"):
        fit.read_samples("", sample_text(), pmos, 4, 1, "here")


@pytest.mark.parametrize("line", [
    "doAnalyses: iteration limit reached",
    "op simulation(s) aborted",
])
def test_a_run_with_a_non_convergence_line_fails(line):
    log = f"Circuit: * stack\n{line}\nNote: Simulation executed from .control section\n"
    with pytest.raises(StepError, match=f"a sample did not converge in here: {re.escape(line)}"):
        fit.check_run(log, "here")
    with pytest.raises(StepError, match="did not converge"):
        fit.read_samples(log, sample_text(), STACK, 4, 1, "here")


def test_gmin_notes_of_a_converged_run_pass():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert len(fit.read_samples(log, sample_text(), STACK, 4, 1, "here").logs) == 4


def test_a_sample_rescued_by_source_stepping_is_kept():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert len(fit.read_samples(log, sample_text(), STACK, 4, 1, "here").logs) == 4


# READING NOMINAL CURRENTS

ENTRIES = [(STACK, None), (fit.split("pmos", "series", 2, 0.8), 0.15)]


def test_nominal_currents_are_read_by_index():
    text = "zitrim_nominal 1 3e-09\nzitrim_nominal 0 -2e-09\n"
    assert fit.read_nominal("", text, ENTRIES, "here") == pytest.approx([2e-9, 3e-9])


@pytest.mark.parametrize("text, message", [
    ("zitrim_nominal 0 -2e-09\n", "here: 1 of 2 nominal currents are missing"),
    ("zitrim_nominal 0 -2e-09\nzitrim_nominal 2 3e-09\n", "here: garbled line 'zitrim_nominal 2 3e-09'"),
    ("zitrim_nominal 0 -2e-09\nzitrim_nominal 1 -3e-09\n", "here circuit 1: the current -3e-09 A is zero"),
])
def test_bad_nominal_currents_fail(text, message):
    with pytest.raises(StepError, match=message):
        fit.read_nominal("", text, ENTRIES, "here")


def test_a_nominal_run_that_did_not_converge_fails():
    with pytest.raises(StepError, match="did not converge"):
        fit.read_nominal("doAnalyses: iteration limit reached\n", "zitrim_nominal 0 -2e-09\n", ENTRIES, "here")


def test_a_stray_line_among_the_figures_fails():
    with pytest.raises(StepError, match="garbled sample line 'Note: Starting dynamic gmin stepping'"):
        fit.read_samples("", sample_text() + "Note: Starting dynamic gmin stepping\n", STACK, 4, 1, "here")
    with pytest.raises(StepError, match="garbled line 'zitrim_sample 1 -2e-09'"):
        fit.read_nominal("", "zitrim_nominal 0 -2e-09\nzitrim_sample 1 -2e-09\n", ENTRIES, "here")


def test_a_nominal_current_given_twice_fails():
    text = "zitrim_nominal 0 -2e-09\nzitrim_nominal 1 3e-09\nzitrim_nominal 0 -5e-09\n"
    with pytest.raises(StepError, match="circuit 0 is reported twice"):
        fit.read_nominal("", text, ENTRIES, "here")


# RUNS ON A FAKE NGSPICE

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch, fake_ngspice_script):
    fake_ngspice_script(CASES / "fake_ngspice.py")
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    return tmp_path / "runs"


def fake_currents(count):
    return [math.log(1e-9 * (1 + index / 100)) for index in range(count)]


def test_good_runs_give_their_samples_and_currents(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "good")
    runs = [fit.mismatch_run(fake_ngspice / "stack", STACK, TT, 5, 1, "stack"),
            fit.mismatch_run(fake_ngspice / "pair", fit.split("pmos", "parallel", 2, 0.8), TT, 6, 3, "pair"),
            fit.nominal_run(fake_ngspice / "nominal", ENTRIES, TT, "nominal")]
    results = fit.execute(runs, 2, quiet=True)
    assert results["stack"].logs == pytest.approx(fake_currents(5))
    assert results["pair"].logs == pytest.approx(fake_currents(6))
    assert [len(draws) for draws in results["pair"].draws] == [8] * 6
    assert results["stack"].draws[0][:4] == pytest.approx([-0.01, 0.996, 5.008e-7, 1.316e-7])
    assert results["nominal"] == pytest.approx([2e-9, 2.2e-9])


def test_figures_of_an_earlier_run_are_not_read(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "good")
    (fake_ngspice / "stack").mkdir(parents=True)
    (fake_ngspice / "stack" / fit.FIGURES).write_text(sample_text())
    results = fit.execute([fit.mismatch_run(fake_ngspice / "stack", STACK, TT, 4, 1, "stack")], 1, quiet=True)
    assert results["stack"].logs == pytest.approx(fake_currents(4))


@pytest.mark.parametrize("mode, message", [
    ("missing", "1 of 5 samples are missing from the ngspice output"),
    ("garbled", "garbled sample line 'zitrim_sample 10001 -1.010000E-09 .* 0.3'"),
    ("draw-missing", "garbled sample line 'zitrim_sample 10001 -1.010000E-09 "),
    ("draw-garbled", "seed 10001: the drawn factuo '1.0O' is not a number"),
    ("iteration", "a sample did not converge in .*: doAnalyses: iteration limit reached"),
    ("aborted", "ngspice reported a problem in .*: op simulation\\(s\\) aborted"),
    ("silent", "ngspice wrote no figures.txt"),
])
def test_a_bad_run_fails(fake_ngspice, monkeypatch, mode, message):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    runs = [fit.mismatch_run(fake_ngspice / "stack", STACK, TT, 5, 1, "stack")]
    with pytest.raises(StepError, match=message):
        fit.execute(runs, 1, quiet=True)


def test_progress_is_shown_per_tenth_of_the_runs(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "good")
    stream = io.StringIO()
    runs = [fit.mismatch_run(fake_ngspice / str(index), STACK, TT, 3, 1, index) for index in range(2)]
    fit.execute(runs, 1, stream=stream)
    assert [line.split(",")[0] for line in stream.getvalue().splitlines()] == ["fit: 1/2 runs", "fit: 2/2 runs"]


def test_no_job_fails():
    with pytest.raises(StepError, match="at least 1"):
        fit.execute([], 0)


# RUNS ON NGSPICE

@pytest.mark.ngspice
def test_a_seed_base_repeats_its_draws(tmp_path):
    runs = [fit.mismatch_run(tmp_path / name, STACK, TT, 3, base, name) for name, base in
            (("first", 1), ("again", 1), ("other", 2))]
    results = fit.execute(runs, 3, quiet=True)
    assert results["first"] == results["again"]
    assert len(set(results["first"].logs)) == 3
    assert not set(results["first"].logs) & set(results["other"].logs)
    assert all(-25 < value < -15 for value in results["first"].logs)
    assert not set(results["first"].draws) & set(results["other"].draws)


@pytest.mark.ngspice
def test_a_seed_base_of_100_is_refused():
    # ngspice counts the seeds itself and prints a million as 1E+06
    assert fit.first_seed(99) == 990000
    with pytest.raises(StepError, match="seed base 100 lies outside 1 to 99"):
        fit.mismatch_deck(STACK, TT, 3, 100)


# SEED-FREE MOMENTS

def test_a_regression_recovers_a_linear_law_by_hand():
    rows = [(0.0, 0.0), (1.0, 0.0), (0.0, 1.0), (1.0, 1.0), (2.0, -1.0)]
    values = [1 + 2 * a - 0.5 * b for a, b in rows]
    fitted = sampling.regress(values, rows)
    assert fitted.intercept == pytest.approx(1.0)
    assert fitted.slopes == pytest.approx((2.0, -0.5))
    assert fitted.residual_variance == pytest.approx(0.0, abs=1e-20)
    assert fitted.r_squared == pytest.approx(1.0)


def test_a_regression_gives_the_residual_variance_with_its_degrees_of_freedom():
    # Residuals +0.1, -0.1, -0.1, +0.1 of a line through four points leave 0.04 over 4 - 2 degrees
    rows = [(0.0,), (1.0,), (2.0,), (3.0,)]
    values = [0.1, 0.9, 1.9, 3.1]
    fitted = sampling.regress(values, rows)
    assert fitted.slopes[0] == pytest.approx(1.0)
    assert fitted.intercept == pytest.approx(0.0)
    assert fitted.residual_variance == pytest.approx(0.04 / 2)


def block(count, spread, offset, seed=5):
    """count standard draws rescaled to the given sample mean and deviation."""
    generator = random.Random(seed)
    draws = [generator.gauss(0, 1) for _ in range(count)]
    centre, scale = sampling.mean(draws), sampling.deviation(draws)
    return [offset + spread * (value - centre) / scale for value in draws]


@pytest.mark.parametrize("spread, offset", [(1.049, 0.03), (0.95, -0.04)])
def test_seed_free_moments_do_not_follow_the_block(spread, offset):
    # ln(I) = -18 - 0.42 z1 + 0.02 z2 + e with e of sigma 0.005, so sigma 0.42051 whatever the block
    threshold, mobility = block(1200, spread, offset, 5), block(1200, 1.0, 0.0, 6)
    noise = random.Random(7)
    values = [-18 - 0.42 * a + 0.02 * b + noise.gauss(0, 0.005) for a, b in zip(threshold, mobility)]
    found = sampling.moments(values, list(zip(threshold, mobility)))
    assert found.raw_sigma == pytest.approx(0.42 * spread, rel=0.01)
    assert found.sigma == pytest.approx(math.sqrt(0.42 ** 2 + 0.02 ** 2 + 0.005 ** 2), rel=0.001)
    assert found.mean == pytest.approx(-18, abs=0.001)
    assert found.raw_mean == pytest.approx(-18 - 0.42 * offset, abs=0.002)
    assert found.r_squared > 0.999


def test_hermite_terms_by_hand():
    terms = sampling.hermite_terms((2.0, 0.5, -1.0, 3.0), (0, 2))
    assert terms == pytest.approx((2.0, 0.5, -1.0, 3.0, 3 / math.sqrt(2), 0.0, -2.0))


@pytest.mark.parametrize("spread", [1.049, 0.95])
def test_seed_free_moments_of_a_curved_law_do_not_follow_the_block(spread):
    # ln(I) = -20 - 0.4 z1 - 0.3 z2 + 0.1 He2(z1) + 0.05 z1 z2, so mean -20 and sigma sqrt(0.2625)
    first, second = block(2000, spread, 0.02, 21), block(2000, 1.0, 0.0, 22)
    rows = [sampling.hermite_terms((a, b), (0, 1)) for a, b in zip(first, second)]
    values = [-20 - 0.4 * a - 0.3 * b + 0.1 * (a * a - 1) / math.sqrt(2) + 0.05 * a * b
              for a, b in zip(first, second)]
    found = sampling.moments(values, rows)
    assert found.mean == pytest.approx(-20, abs=1e-9)
    assert found.sigma == pytest.approx(math.sqrt(0.4 ** 2 + 0.3 ** 2 + 0.1 ** 2 + 0.05 ** 2), rel=1e-9)
    assert found.r_squared == pytest.approx(1.0)
    assert abs(found.raw_sigma / found.sigma - 1) > 0.02
    assert math.isnan(found.first_order_r_squared)
    assert sampling.moments(values, rows, 2).first_order_r_squared < 0.99


def test_a_regression_with_too_few_samples_fails():
    rows = [(0.1, 0.2, 0.3, 0.4)] * 6
    with pytest.raises(StepError, match="on 4 regressors needs at least 7 samples, not 6"):
        sampling.regress([1.0] * 6, rows)


def test_a_regression_on_dependent_draws_fails():
    rows = [(value, 2 * value) for value in (0.1, -0.3, 0.5, 0.2, -0.1, 0.9)]
    with pytest.raises(StepError, match="linearly dependent"):
        sampling.regress([0.1, 0.5, 0.3, 0.2, 0.0, 0.7], rows)


def kit_statistics(scaled=None):
    return SimpleNamespace(
        mismatch={"nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}},
        area_scaled={"nmos": scaled or {"delvto": True, "factuo": True, "dw": False, "dl": False}})


def test_draw_scales_by_hand():
    area = math.sqrt(0.5 * 0.13)
    scales = fit.draw_scales(fit.Circuit("nmos", "single", (0.5,), 0.13), kit_statistics())
    assert [value for pair in scales for value in pair] == pytest.approx(
        [0.0, 0.0039 / area, 1.0, 0.005 / area, 5e-7, 4e-9, 1.3e-7, 2e-9])


def test_the_kit_statistics_give_the_area_scaled_sigmas():
    found = statistics.read()
    scales = fit.draw_scales(fit.split("pmos", "series", 2, 0.5, 0.2), found)
    area = math.sqrt(0.25 * 0.2)
    assert [value for pair in scales[:4] for value in pair] == pytest.approx(
        [0.0, 0.0022 / area, 1.0, 0.0033 / area, 2.5e-7, 4e-9, 2e-7, 2e-9])
    assert scales[4:] == scales[:4]


def test_a_draw_without_area_scaling_fails():
    with pytest.raises(StepError, match="no sigma or no area scaling of sg13g2_lv_nmos_dl_mm"):
        fit.draw_scales(fit.Circuit("nmos", "single", (0.5,), 0.13),
                        kit_statistics({"delvto": True, "factuo": True, "dw": False}))


def drawn_samples(threshold_spread, count=200):
    """Samples of nmos 0.5/0.13 whose standardised threshold draws have the given sample deviation."""
    circuit = fit.Circuit("nmos", "single", (0.5,), 0.13)
    scales = fit.draw_scales(circuit, kit_statistics())
    columns = [block(count, threshold_spread, 0.0, 11)] + [block(count, 1.0, 0.0, seed) for seed in (12, 13, 14)]
    draws = tuple(tuple(nominal + sigma * z for z, (nominal, sigma) in zip(row, scales)) for row in zip(*columns))
    logs = tuple(-18.1 - 0.42 * row[0] + 0.02 * row[1] + 0.01 * row[3] for row in zip(*columns))
    return circuit, fit.Samples(logs, draws)


@pytest.mark.parametrize("spread", [0.76, 1.32])
def test_draws_inside_the_band_give_the_seed_free_sigma(spread):
    circuit, samples = drawn_samples(spread)
    found = fit.seed_free(circuit, samples, kit_statistics())
    assert found.sigma == pytest.approx(math.sqrt(0.42 ** 2 + 0.02 ** 2 + 0.01 ** 2), rel=1e-6)
    assert found.raw_sigma == pytest.approx(math.sqrt((0.42 * spread) ** 2 + 0.02 ** 2 + 0.01 ** 2), rel=0.02)
    assert fit.threshold_deviation(circuit, samples, kit_statistics()) == pytest.approx(spread)


@pytest.mark.parametrize("spread", [0.74, 1.34])
def test_draws_outside_the_band_fail(spread):
    circuit, samples = drawn_samples(spread)
    with pytest.raises(StepError, match="standardised delvto of device 0 has a sample deviation of"):
        fit.seed_free(circuit, samples, kit_statistics())


def test_the_band_is_not_applied_below_its_sample_count():
    circuit, samples = drawn_samples(2.0, fit.BAND_SAMPLES - 1)
    expected = math.sqrt(0.42 ** 2 + 0.02 ** 2 + 0.01 ** 2)
    assert fit.seed_free(circuit, samples, kit_statistics()).sigma == pytest.approx(expected, rel=1e-6)


def hand_sigma(folder):
    """sigma of ln(I) of nmos 0.5/0.13 um at tt from nominal sensitivities and the mismatch file.

    The threshold slope is d ln(I) / dVgs between VDD and VDD - 5 mV, since delvto shifts the flat-band
    voltage that Vgs works against. dW and dL take central differences of 10 nm, and factuo's sensitivity
    is 1, since sub-threshold current is proportional to the mobility.
    """
    width, length = 0.5, 0.13
    cases = [(0.300, width, length), (0.295, width, length), (0.3, width + 0.01, length),
             (0.3, width - 0.01, length), (0.3, width, length + 0.005), (0.3, width, length - 0.005)]
    lines = ["* hand calculation of one sweep point", *corners.lines(TT)]
    for index, (gate, w, l) in enumerate(cases):
        lines += [f"VO{index} out{index} 0 0.3", f"VG{index} gate{index} 0 {gate}",
                  f"XM{index} out{index} gate{index} 0 0 sg13_lv_nmos w={w}u l={l}u"]
    lines += [".control", "op", *[f'echo "hand {index} $&i(VO{index})"' for index in range(len(cases))],
              ".endc", ".end"]
    text = spice.run_deck(folder, "\n".join(lines) + "\n")
    logs = {int(line.split()[1]): math.log(-float(line.split()[2])) for line in text.splitlines()
            if line.startswith("hand ")}
    assert sorted(logs) == list(range(len(cases)))
    slope = (logs[0] - logs[1]) / 0.005
    per_width = (logs[2] - logs[3]) / 0.02
    per_length = (logs[4] - logs[5]) / 0.01
    kit = statistics.read().mismatch["nmos"]
    area = math.sqrt(width * length)
    terms = {"delvto": slope * kit["delvto"] / area, "factuo": kit["factuo"] / area,
             "dw": per_width * kit["dw"] * 1e6, "dl": per_length * kit["dl"] * 1e6}
    return math.sqrt(sum(term ** 2 for term in terms.values())), terms


@pytest.mark.ngspice
def test_the_absolute_sigma_of_one_point_matches_a_hand_calculation(tmp_path):
    hand, terms = hand_sigma(tmp_path / "hand")
    assert terms["delvto"] > 0.9 * hand

    # Seeds 10000 to 11199, whose threshold draws spread about 5% wide, so the raw deviation lies high
    circuit = fit.Circuit("nmos", "single", (0.5,), 0.13)
    run = fit.mismatch_run(tmp_path / "sweep", circuit, TT, 1200, 1, "sweep")
    found = fit.seed_free(circuit, fit.execute([run], 1, quiet=True)["sweep"], statistics.read())
    assert found.raw_sigma > 1.03 * hand
    assert found.sigma == pytest.approx(hand, rel=0.02)

    committed = models.read(ROOT / "models" / "fit_tt_0p30V_25C.toml")["nmos"]
    assert committed.single(0.5, 0.13).sigma == pytest.approx(hand, rel=0.02)


# THE REPORT TAKES FINISHED FIGURES

def imported_modules(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            names |= {f"{node.module or ''}.{alias.name}".strip(".") for alias in node.names}
            names.add(node.module or "")
    return names


def test_the_report_imports_nothing_from_the_fit():
    names = imported_modules(ROOT / "zitrim" / "fitreport.py")
    assert not {name for name in names if name == "fit" or name.endswith(".fit") or name.startswith("fit.")}
    assert "fitreport" in {name.rsplit(".", 1)[-1] for name in imported_modules(ROOT / "zitrim" / "fit.py")}


def test_the_seed_rerun_runs_in_the_fit_step():
    assert callable(fit.seeds)
    assert not hasattr(fitreport, "seeds")
    source = (ROOT / "zitrim" / "fitreport.py").read_text()
    for name in ("execute", "plan(", "mismatch_run", "acceptance(", "models.read("):
        assert name not in source


def synthetic_figures(corner_list):
    fitted, scores, tallies, checks, moments, residuals, threshold = {}, {}, {}, {}, {}, {}, {}
    for corner in corner_list:
        for device in models.DEVICES:
            pair = (corner.name, device)
            model = TRUE if device == "nmos" else DeviceModel("pmos", "tt", TRUE.mean, TRUE.sigma, TRUE.dibl,
                                                              KAPPA, BETA, RHO)
            fitted[pair] = model
            stages = {"sweep": {}, "fit": {}, "acceptance": {}}
            for circuit in fit.sweep_circuits(device):
                single = model.single(circuit.widths[0], circuit.length)
                stages["sweep"][circuit] = figures(single.mean, single.sigma, 1.05)
            for name, circuits in (("fit", fit.fit_circuits(device)), ("acceptance", fit.acceptance_circuits(device))):
                for circuit in circuits:
                    predicted = fit.predict(model, circuit)
                    stages[name][circuit] = figures(predicted.mean, predicted.sigma, 1.05)
            moments[pair] = stages
            residuals[pair] = fit.stack_residuals(model, stages["fit"])
            generator = random.Random(3)
            logs = {circuit: [generator.gauss(0, 0.4) for _ in range(20)] for circuit in stages["acceptance"]}
            scores[pair] = fit.acceptance(model, logs, stages["acceptance"])
            tallies[pair] = fit.tally(scores[pair])
            checks[pair] = fit.ratio_verdicts(model, fit.FIT_TOTALS, [3e-9, 2e-9, 1e-9, 6e-9, 5e-9, 4e-9])
            threshold[pair] = 1.049
    return fitreport.Figures(fitted=fitted, scores=scores, tallies=tallies, checks=checks, moments=moments,
                             residuals=residuals, threshold_deviation=threshold)


def test_the_report_is_written_from_finished_figures(tmp_path):
    found = statistics.read()
    fitreport.write(tmp_path, fit.setup(), [TT], found, synthetic_figures([TT]))
    text = (tmp_path / "doc" / "fit.md").read_text()
    assert text.splitlines()[0] == "<!-- Generated by zitrim fit (make fit) from zitrim/fitreport.py -->"
    for heading in ("## Run", "## Seed-free moments", "## Current model", "## Stack and parallel models",
                    "## Acceptance replay", "### Absolute spread of the replay splits", "## Limits"):
        assert heading in text
    assert "| nmos | tt_0p30V_25C | 1.049 | 1.050 to 1.050 | 0.99990 | 0.98000 | 0.99990 |" in text
    assert "| nmos | tt_0p30V_25C | 0.5 | 8 | +0.0% | +0.0% |" in text
    assert "Equation 4's figure, 1 / sum of a_i / W_i" in text
    assert all((tmp_path / "doc" / "fit" / name).is_file() for name in ("current.png", "stack.png", "parallel.png"))


# REPORT TEXT

def seed_point(spread, passed=True, reference=False, sigma=0.4, seed_free=0.38):
    return {"kind": "parallel", "split": "2 x 0.6 um", "reference": reference, "pass": passed, "spread": spread,
            "sigma": sigma, "seed_free_sigma": seed_free, "predicted_sigma": 0.381}


def seed_scores(bases, spreads):
    scores = {}
    for device in models.DEVICES:
        for base, spread in zip(bases, spreads):
            scores[(TT.name, device, base)] = [seed_point(1.0, reference=True), seed_point(spread, spread < 1.2),
                                               seed_point(2.0)]
    return scores


def seed_tallies(scores):
    return {key: fit.tally(points) for key, points in scores.items()}


def seed_draws(bases):
    return {(TT.name, device, base): 1.0 + base / 100 for device in models.DEVICES for base in bases}


def seeds_text(bases, scores):
    return fitreport.seeds_text(fit.setup(), [TT], bases, scores, seed_tallies(scores), seed_draws(bases))


def test_the_seed_report_gives_the_relative_deviation_of_each_spread():
    # Spreads 1.0, 1.0 and 1.3 have mean 1.1 and deviation sqrt(0.03) = 0.1732, so 15.75% of the mean,
    # and the furthest lies 0.2 / 1.1 = 18.18% away.
    text, worst = seeds_text([1, 2, 3], seed_scores([1, 2, 3], [1.0, 1.0, 1.3]))
    assert worst == pytest.approx(math.sqrt(0.03) / 1.1)
    assert "| parallel 2 x 0.6 um | 1.0000 | 1.0000 | 1.3000 | 15.75% | 18.18% | pass | pass | miss |" in text
    assert "| parallel 2 x 0.6 um | 2.0000 | 2.0000 | 2.0000 | 0.00% | 0.00% | pass | pass | pass |" in text
    assert "Scored points that pass: 2 of 2 with base 1, 2 of 2 with base 2, 1 of 2 with base 3." in text
    assert text.count("\n## ") == 2


def test_the_seed_report_gives_the_raw_and_seed_free_sigma_of_every_split_per_base():
    scores = seed_scores([1, 2, 3], [1.0, 1.0, 1.0])
    for device in models.DEVICES:
        for base, raw, free in ((1, 0.44, 0.42), (2, 0.40, 0.42), (3, 0.42, 0.42)):
            scores[(TT.name, device, base)][0] = seed_point(1.0, reference=True, sigma=raw, seed_free=free)
    text, _ = seeds_text([1, 2, 3], scores)
    # Raw sigmas 0.44, 0.40 and 0.42 have deviation 0.02, 4.76% of their mean
    assert ("| parallel 2 x 0.6 um | 0.4400 | 0.4000 | 0.4200 | 4.76% | 0.4200 | 0.4200 | 0.4200 | 0.00% "
            "| 0.3810 |") in text
    assert "| nmos | tt_0p30V_25C | 1.010 | 1.020 | 1.030 |" in text


@pytest.mark.parametrize("first, second", [((1.0, 1.0, 1.3), (2.0, 2.0, 2.0)), ((2.0, 2.0, 2.0), (1.0, 1.0, 1.3))])
def test_the_seed_report_finds_the_widest_spread_in_either_row(first, second):
    scores = {}
    for device in models.DEVICES:
        for index, base in enumerate((1, 2, 3)):
            scores[(TT.name, device, base)] = [seed_point(1.0, reference=True), seed_point(first[index]),
                                               seed_point(second[index])]
    _, worst = seeds_text([1, 2, 3], scores)
    assert worst == pytest.approx(math.sqrt(0.03) / 1.1)


def error_point(current, spread, reference=False):
    return {"kind": "series", "split": "3 x 0.333 um", "reference": reference,
            "current_error": current, "spread_error": spread}


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_error_is_found_in_either_order(order):
    points = [error_point(0.01, -0.04), error_point(-0.03, 0.02), error_point(0.2, 0.3, reference=True)]
    scores = {(TT.name, "nmos"): points[:2][::order] + points[2:], (TT.name, "pmos"): [error_point(0.0, 0.0)]}
    assert fitreport.largest_error(scores, "current_error")[2]["current_error"] == -0.03
    assert fitreport.largest_error(scores, "spread_error")[2]["spread_error"] == -0.04
    assert fitreport.largest_error(scores, "spread_error")[:2] == (TT.name, "nmos")


def test_a_largest_error_needs_a_scored_point():
    with pytest.raises(StepError, match="no scored point"):
        fitreport.largest_error({(TT.name, "nmos"): [error_point(0.1, 0.1, reference=True)]}, "current_error")


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_stack_residual_is_found_in_either_order(order):
    rows = [{"length": 0.13, "current_error": 0.072, "sigma_error": 0.011},
            {"length": 0.5, "current_error": -0.013, "sigma_error": -0.039}]
    residuals = {(TT.name, "pmos"): rows[::order], (TT.name, "nmos"): [{"length": 0.2, "current_error": 0.0,
                                                                       "sigma_error": 0.0}]}
    assert fitreport.largest_residual(residuals, "current_error")[2]["length"] == 0.13
    assert fitreport.largest_residual(residuals, "sigma_error")[2]["sigma_error"] == -0.039
    with pytest.raises(StepError, match="no stack fit split"):
        fitreport.largest_residual({(TT.name, "nmos"): []}, "sigma_error")


def test_the_seed_report_title_counts_the_bases():
    text, _ = seeds_text([4, 5], seed_scores([4, 5], [1.0, 1.1]))
    assert "three" not in text.splitlines()[2]
    assert text.splitlines()[2] == "# Acceptance replay with 2 seed bases"


def summary_point(passed=True, reference=False):
    return {"kind": "series", "split": "3 x 0.333 um", "reference": reference, "pass": passed,
            "current": 1.0, "predicted_current": 1.06, "current_error": 0.06, "current_se": 0.004,
            "spread": 0.8, "predicted_spread": 0.784, "spread_error": -0.02, "spread_se": 0.012}


def test_the_summary_prints_the_pass_fraction_and_each_miss(capsys):
    reference = summary_point(passed=False, reference=True)
    scores = {(TT.name, "nmos"): [reference] + [summary_point()] * 7 + [summary_point(False)],
              (TT.name, "pmos"): [reference] + [summary_point()] * 6 + [summary_point(False)] * 2}
    tallies = {key: fit.tally(points) for key, points in scores.items()}
    fitreport.summary([TT], scores, tallies)
    assert len(fit.shortfalls(tallies, {})) == 1
    lines = capsys.readouterr().out.splitlines()
    point = ("series 3 x 0.333 um: current 1.0600 against 1.0000 +- 0.40% (+6.0%), "
             "spread 0.7840 against 0.8000 +- 1.20% (-2.0%)")
    assert lines == (
        [f"fit: pass nmos tt_0p30V_25C {point}"] * 7
        + [f"fit: miss nmos tt_0p30V_25C {point}", "fit: nmos tt_0p30V_25C pass fraction 7/8 = 88%"]
        + [f"fit: pass pmos tt_0p30V_25C {point}"] * 6
        + [f"fit: miss pmos tt_0p30V_25C {point}"] * 2
        + ["fit: pmos tt_0p30V_25C pass fraction 6/8 = 75% (short of the pass share)"])


# A FIT THAT FALLS SHORT STOPS THE STEP

def ratio_rows(fitted, equal, swapped, total=0.8):
    model = TRUE
    return fit.ratio_verdicts(model, (total,), [fitted, equal, swapped])


@pytest.mark.parametrize("equal, swapped, beaten", [
    (3e-9, 2e-9, ["equal"]),
    (2e-9, 3e-9, ["swapped"]),
    (3e-9, 4e-9, ["equal", "swapped"]),
    (4e-9, 3e-9, ["equal", "swapped"]),
])
def test_a_fitted_ratio_below_equal_widths_or_the_swapped_ratio_stops_the_step(equal, swapped, beaten):
    rows = ratio_rows(2.5e-9, equal, swapped)
    assert rows[0]["best"] is False
    problems = fit.shortfalls({}, {(TT.name, "nmos"): rows})
    assert len(problems) == 1
    assert problems[0].startswith("nmos at tt_0p30V_25C, 0.8 um two-stack: the fitted upper to lower ratio ")
    assert "carries 2.5 nA, less than " in problems[0]
    for label in ("equal", "swapped"):
        assert (f"the {label} one" in problems[0]) is (label in beaten)


@pytest.mark.parametrize("equal, swapped", [(2e-9, 1e-9), (1e-9, 2e-9), (2.5e-9, 1e-9), (1e-9, 2.5e-9)])
def test_a_fitted_ratio_that_carries_the_most_current_passes(equal, swapped):
    rows = ratio_rows(2.5e-9, equal, swapped)
    assert rows[0]["best"] is True
    assert fit.shortfalls({}, {(TT.name, "nmos"): rows}) == []


def test_the_ratio_rows_keep_the_order_of_the_totals():
    rows = fit.ratio_verdicts(TRUE, (0.8, 1.6), [1e-9, 2e-9, 3e-9, 6e-9, 5e-9, 4e-9])
    assert [(row["total"], row["best"]) for row in rows] == [(0.8, False), (1.6, True)]
    assert rows[1]["ratio"] == pytest.approx(models.upper_to_lower(TRUE, 0.8, 0.13))
    with pytest.raises(StepError, match="5 ratio currents for 2 totals"):
        fit.ratio_verdicts(TRUE, (0.8, 1.6), [1e-9] * 5)


def test_the_ratio_stacks_come_in_the_order_of_the_verdicts():
    entries = fit.ratio_entries(TRUE, (0.8,))
    ratio = models.upper_to_lower(TRUE, 0.4, 0.13)
    fitted, equal, swapped = (circuit.widths for circuit, _ in entries)
    assert fitted[0] / fitted[1] == pytest.approx(ratio)
    assert equal == pytest.approx((0.4, 0.4))
    assert swapped == pytest.approx(fitted[::-1])
    assert all(sum(circuit.widths) == pytest.approx(0.8) for circuit, _ in entries)


@pytest.mark.parametrize("passed, stops", [(7, False), (6, True)])
def test_a_shortfall_of_the_pass_share_stops_the_step(passed, stops):
    tallies = {(TT.name, "pmos"): (passed, 8, fit.enough(passed, 8)), (TT.name, "nmos"): (8, 8, True)}
    problems = fit.shortfalls(tallies, {})
    assert problems == ([f"pmos at tt_0p30V_25C passes {passed} of 8 acceptance points, short of 4 in 5"]
                        if stops else [])


def fake_samples(circuit, count, model, scale=1.0):
    """Samples of a circuit whose ln(I) has the model's mean and scale times its sigma, the same shape in
    every circuit so that normalised figures match the model exactly at scale 1, with random draws."""
    scales = fit.draw_scales(circuit, statistics.read())
    generator = random.Random(circuit.name)
    predicted = fit.predict(model, circuit)
    logs = tuple(predicted.mean + predicted.sigma * scale * value for value in block(count, 1.0, 0.0, 31))
    draws = tuple(tuple(nominal + sigma * generator.gauss(0, 1) for nominal, sigma in scales) for _ in range(count))
    return fit.Samples(logs, draws)


def test_a_fit_that_falls_short_exits_non_zero(tmp_path, monkeypatch, capsys):
    # Every acceptance split but the references spreads three times the model, and the fitted stack
    # ratio carries the least current.
    count = 60
    monkeypatch.setattr(fit, "SWEEP_SAMPLES", count)
    monkeypatch.setattr(fit, "FIT_SAMPLES", count)
    monkeypatch.setattr(fit, "ACCEPTANCE_SAMPLES", count)
    references = {circuit for device in models.DEVICES
                  for circuit in (fit.acceptance_circuits(device)[0], fit.acceptance_circuits(device)[4])}

    def execute(runs, workers, stream=None, quiet=False):
        results = {}
        for run in runs:
            corner = corners.library()[run.key[0]]
            model = TRUE if run.key[1] == "nmos" else TRUE.with_parameters()
            model = DeviceModel(run.key[1], corner.name, model.mean, model.sigma, model.dibl, KAPPA, BETA, RHO)
            stage = run.key[2]
            if stage == "dibl":
                results[run.key] = [1.2e-9 if index % 2 == 0 else 1e-9
                                    for index in range(len(fit.dibl_entries(run.key[1], corner)))]
            elif stage == "ratio":
                results[run.key] = [1e-9, 2e-9, 3e-9] * len(fit.FIT_TOTALS)
            else:
                circuit = run.key[3]
                scale = 3.0 if stage == "acceptance" and circuit not in references else 1.0
                results[run.key] = fake_samples(circuit, count, model, scale)
        return results

    monkeypatch.setattr(fit, "execute", execute)
    code = cli.main(["--build", str(tmp_path), "fit", "--jobs", "1"])
    assert code == 1
    error = capsys.readouterr().err
    assert error.startswith("zitrim fit: the fit falls short")
    for corner in ("tt_0p30V_25C", "ss_0p30V_25C"):
        for device in models.DEVICES:
            assert f"{device} at {corner} passes 0 of 8 acceptance points" in error
            for total in fit.FIT_TOTALS:
                assert f"{device} at {corner}, {total:g} um two-stack: the fitted upper to lower ratio" in error
    assert (tmp_path / "doc" / "fit.md").is_file()
    assert "| nmos | tt_0p30V_25C | 0.8 | 1.000 | 2.000 | 3.000 | no |" in (tmp_path / "doc" / "fit.md").read_text()


def test_a_seed_rerun_that_falls_short_exits_non_zero(tmp_path, monkeypatch, capsys):
    count = 60
    monkeypatch.setattr(fit, "ACCEPTANCE_SAMPLES", count)
    monkeypatch.chdir(ROOT)

    def execute(runs, workers, stream=None, quiet=False):
        results = {}
        for run in runs:
            corner, device, _, circuit, base = run.key
            model = models.read(models.path_for(corner))[device]
            scale = 1.0 if circuit in fit.acceptance_circuits(device)[:1] + fit.acceptance_circuits(device)[4:5] \
                else (3.0 if base == 2 else 1.0)
            results[run.key] = fake_samples(circuit, count, model, scale)
        return results

    monkeypatch.setattr(fit, "execute", execute)
    code = cli.main(["--build", str(tmp_path), "fit", "--seeds", "1", "2", "--jobs", "1"])
    assert code == 1
    error = capsys.readouterr().err
    assert error.startswith("zitrim fit: the seed rerun falls short")
    assert "nmos with seed base 2 at tt_0p30V_25C passes 0 of 8 acceptance points" in error
    assert "seed base 1" not in error
    assert (tmp_path / "doc" / "fit_seeds.md").is_file()


# HAND CHECKS OF THE CURRENT AND PARALLEL MODELS

@pytest.mark.ngspice
def test_one_device_and_two_side_by_side_match_two_separate_runs(tmp_path):
    fitted = models.read(ROOT / "models" / "fit_tt_0p30V_25C.toml")["nmos"]
    device = fit.Circuit("nmos", "single", (0.6,), fit.SPLIT_LENGTH)
    runs = [fit.mismatch_run(tmp_path / f"base{base}", device, TT, 400, base, base) for base in (7, 8)]
    results = fit.execute(runs, 2, quiet=True)
    separate = sum(sampling.mean([math.exp(value) for value in results[base].logs]) for base in (7, 8))
    modelled = models.parallel(fitted, (0.6, 0.6), fit.SPLIT_LENGTH).current
    assert modelled == pytest.approx(separate, rel=0.05)

    # W = 0.6 um lies between two swept widths
    single = fitted.single(0.6, fit.SPLIT_LENGTH)
    for base in (7, 8):
        assert single.mean == pytest.approx(sampling.mean(results[base].logs), abs=0.05)
        assert single.sigma == pytest.approx(sampling.deviation(results[base].logs), rel=0.12)
