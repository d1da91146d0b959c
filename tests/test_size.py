import argparse
import dataclasses
import json
import math
import re
import tomllib
from pathlib import Path

import pytest

from zitrim import cells, kit, size
from zitrim.cells import load_cell
from zitrim.errors import StepError
from zitrim.size import Candidate, Limits
from zitrim.spice import Job, read_points, run_job, run_jobs

from records import BAD_DEVICE_FIELDS, DEVICES, with_device_field

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
INVERTER = ROOT / "cells" / "zt_inv_1.toml"
LIMITS = Limits(n_height=106, p_height=134, n_width_min=15, p_width_min=15,
                length_min=13, length_max=55, lengths=(13, 20, 30, 40, 50))


def table(name):
    rows = tomllib.loads((CASES / "candidates.toml").read_text())[name]
    results = {}
    for row in rows:
        candidate = Candidate(row["n_length"], row["p_length"], row["n_width"], row["p_width"])
        results[candidate] = {
            "tt_0p30V_25C": {"rise": row["tt"][0], "fall": row["tt"][1]},
            "ss_0p30V_25C": {"rise": row["ss"][0], "fall": row["ss"][1]},
        }
    return list(results), results


def swapped(results):
    first, second = list(results)
    return {first: results[second], second: results[first]}


def reversed_order(results):
    return dict(reversed(list(results.items())))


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
    for line in (ROOT / "cells" / "template.toml").read_text().splitlines():
        for key, value in (("n_height_max", n_height), ("p_height_max", p_height)):
            if line.startswith(f"{key} ="):
                line = None if value is None else f"{key} = {value}"
        if line is not None:
            lines.append(line)
    return "\n".join(lines) + "\n"


def test_template_heights_are_read(tmp_path):
    path = write(tmp_path / "template.toml", template_text())
    assert size.read_template(path) == {"n_height_max": 1.06, "p_height_max": 1.34}


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    (template_text(p_height=None), "lacks \\[diffusion\\] p_height_max"),
    (template_text(p_height='"wide"'), "lacks \\[diffusion\\] p_height_max"),
    (template_text(p_height="0"), "p_height_max is not a positive number"),
    ("[rails]\nwidth = 0.44\n", "lacks .*\\[diffusion\\]"),
    ("[diffusion\n", "cannot be read"),
])
def test_faulty_template_fails(tmp_path, text, message):
    path = tmp_path / "template.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StepError, match=message):
        size.read_template(path)


def test_kit_lengths_are_read():
    rules = kit.read_rules()
    assert kit.rule(rules, "nmos_minW") == 0.15
    with pytest.raises(kit.KitError):
        kit.rule({"nmos_minW": "wide"}, "nmos_minW")
    with pytest.raises(kit.KitError):
        kit.rule({}, "nmos_minW")


def test_inverter_limits_from_the_kit_and_template():
    cell = load_cell(INVERTER)
    rules = kit.read_rules()
    lef_text = kit.stdcell_lef().read_text()
    assert size.neighbour_width(lef_text, "sg13g2_inv_1") == 1.44
    assert size.largest_length(rules, 1.44, 1) == pytest.approx(0.55)
    limits = size.cell_limits(cell, {"n_height_max": 1.06, "p_height_max": 1.34}, rules, lef_text)
    assert limits == dataclasses.replace(LIMITS, n_width_min=30, p_width_min=30)


def test_a_narrower_neighbour_drops_the_longest_gate():
    cell = load_cell(INVERTER)
    rules = kit.read_rules()
    narrow = "MACRO sg13g2_inv_1\n  SIZE 1.38 BY 3.78 ;\nEND sg13g2_inv_1\n"
    limits = size.cell_limits(cell, {"n_height_max": 1.06, "p_height_max": 1.34}, rules, narrow)
    assert limits.length_max == 49
    assert limits.lengths == (13, 20, 30, 40)


def test_neighbour_without_a_size_fails():
    with pytest.raises(StepError, match="no SIZE"):
        size.neighbour_width("MACRO sg13g2_inv_1\n  CLASS CORE ;\nEND sg13g2_inv_1\n", "sg13g2_inv_1")


def test_gate_columns_of_the_cases():
    assert size.gate_columns(load_cell(INVERTER)) == 1
    assert size.gate_columns(load_cell(CASES / "nand2.toml")) == 2
    assert size.gate_columns(load_cell(CASES / "buffer2.toml")) == 2
    assert size.gate_columns(load_cell(CASES / "aoi21.toml")) == 3


def test_unknown_neighbour_fails():
    with pytest.raises(StepError, match="no cell nokit_inv_1"):
        size.neighbour_width(kit.stdcell_lef().read_text(), "nokit_inv_1")


# CHOICE

def delays(tt, ss):
    return {"tt_0p30V_25C": dict(zip(("rise", "fall"), tt)), "ss_0p30V_25C": dict(zip(("rise", "fall"), ss))}


def test_score_takes_the_worse_corner_in_both_orders():
    assert size.score(delays((120.0, 100.0), (1050.0, 1000.0))) == pytest.approx(math.log(1.2))
    assert size.score(delays((105.0, 100.0), (1000.0, 1200.0))) == pytest.approx(math.log(1.2))


def test_slow_delay_takes_the_slower_ss_edge_in_both_orders():
    assert size.slow_delay(delays((1.0, 9.0), (700.0, 600.0))) == 700.0
    assert size.slow_delay(delays((9.0, 1.0), (600.0, 700.0))) == 700.0


def test_choice_picks_the_centred_candidate_in_both_orders():
    (a, b), results = table("centred")
    assert size.choose(results, LIMITS) == a
    assert size.choose(reversed_order(results), LIMITS) == a
    assert size.choose(swapped(results), LIMITS) == b
    assert size.choose(reversed_order(swapped(results)), LIMITS) == b


def test_near_equal_scores_go_to_the_smaller_ss_delay():
    (a, b), results = table("tie")
    assert size.choose(results, LIMITS) == a
    assert size.choose(reversed_order(results), LIMITS) == a
    assert size.choose(swapped(results), LIMITS) == b


def test_a_score_just_past_the_tie_loses():
    (a, b), results = table("past_tie")
    assert size.choose(results, LIMITS) == b
    assert size.choose(reversed_order(results), LIMITS) == b
    assert size.choose(swapped(results), LIMITS) == a


@pytest.mark.parametrize("change", [
    {"n_width": 107}, {"p_width": 135}, {"n_width": 14}, {"p_width": 14},
    {"n_length": 56}, {"p_length": 56}, {"n_length": 12},
])
def test_a_candidate_past_a_limit_is_refused(change):
    (a, b), results = table("limits")
    assert size.choose(results, LIMITS) == a
    moved = Candidate(**{**a.__dict__, **change})
    assert not size.fits(moved, LIMITS)
    assert size.choose({moved: results[a], b: results[b]}, LIMITS) == b


def test_no_allowed_candidate_fails():
    (a, _), results = table("limits")
    moved = Candidate(a.n_length, a.p_length, 200, a.p_width)
    with pytest.raises(StepError, match="no simulated candidate"):
        size.choose({moved: results[a]}, LIMITS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("value", [0.0, -1.0, -0.0, math.nan, math.inf, None, "fast", True])
def test_a_bad_delay_stops_the_choice(edge, value):
    (a, b), results = table("limits")
    broken = {corner: dict(delays) for corner, delays in results[a].items()}
    broken["ss_0p30V_25C"][edge] = value
    for order in ({a: broken, b: results[b]}, {b: results[b], a: broken}):
        with pytest.raises(StepError, match=rf"{edge} delay of .* for {re.escape(str(a))} at ss_0p30V_25C"):
            size.choose(order, LIMITS)


def test_the_least_positive_delay_is_a_delay():
    (a, b), results = table("limits")
    quick = {corner: dict(delays) for corner, delays in results[b].items()}
    quick["tt_0p30V_25C"]["fall"] = 1e-12
    assert size.choose({a: results[a], b: quick}, LIMITS) == a


@pytest.mark.parametrize("corner", ["tt_0p30V_25C", "ss_0p30V_25C"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_missing_delay_stops_the_choice(corner, edge):
    (a, b), results = table("limits")
    missing_edge = {name: dict(delays) for name, delays in results[a].items()}
    del missing_edge[corner][edge]
    with pytest.raises(StepError, match=f"no {edge} delay for {re.escape(str(a))} at {corner}"):
        size.choose({a: missing_edge, b: results[b]}, LIMITS)
    missing_corner = {name: delays for name, delays in results[a].items() if name != corner}
    with pytest.raises(StepError, match=f"no delays for {re.escape(str(a))} at {corner}"):
        size.choose({a: missing_corner, b: results[b]}, LIMITS)


def test_candidates_are_named_in_microns():
    assert str(Candidate(13, 20, 74, 112)) == "the candidate with N 0.74/0.13 um and P 1.12/0.2 um"


# SEARCH

def model(factors):
    """Delays from currents proportional to width times a factor per type, length and corner."""
    def simulate(candidates):
        results = {}
        for candidate in candidates:
            results[candidate] = {}
            for corner, (n_factor, p_factor) in factors.items():
                load = candidate.n_width + candidate.p_width
                n_current = candidate.n_width * n_factor(candidate.n_length)
                p_current = candidate.p_width * p_factor(candidate.p_length)
                results[candidate][corner] = {"rise": load / p_current, "fall": load / n_current}
        simulate.calls += 1
        return results
    simulate.calls = 0
    return simulate


def test_search_shrinks_the_nmos_when_the_pmos_is_weak():
    # n needs 0.8 of the p width at tt and 0.4 at ss, so the centre is sqrt(0.32) of 1.34 um
    simulate = model({"tt_0p30V_25C": (lambda length: 1.25, lambda length: 1.0),
                      "ss_0p30V_25C": (lambda length: 2.5, lambda length: 1.0)})
    limits = Limits(106, 134, 15, 15, 13, 55, (13,))
    results = size.search(limits, simulate)
    chosen = size.choose(results, limits)
    assert chosen.p_width == 134
    assert abs(chosen.n_width - 134 * math.sqrt(0.32)) <= 1
    assert all(size.fits(candidate, limits) for candidate in results)
    assert simulate.calls <= 1 + math.ceil(math.log2(106 - 15 + 2))


def test_search_shrinks_the_pmos_when_the_nmos_is_weak():
    simulate = model({"tt_0p30V_25C": (lambda length: 0.5, lambda length: 1.0),
                      "ss_0p30V_25C": (lambda length: 0.8, lambda length: 1.0)})
    limits = Limits(106, 134, 15, 15, 13, 55, (13,))
    chosen = size.choose(size.search(limits, simulate), limits)
    assert chosen.n_width == 106
    assert abs(chosen.p_width - 106 * math.sqrt(0.4)) <= 1


def test_search_prefers_lengths_with_equal_corner_factors():
    # the long n gate has the same tt to ss factor as the p gate, the short one does not
    factors = {
        "tt_0p30V_25C": (lambda length: 1.0 if length == 13 else 3.0, lambda length: 1.0),
        "ss_0p30V_25C": (lambda length: 0.5 if length == 13 else 3.0, lambda length: 1.0),
    }
    limits = Limits(106, 134, 15, 15, 13, 55, (13, 30))
    chosen = size.choose(size.search(limits, model(factors)), limits)
    assert (chosen.n_length, chosen.p_length) == (30, 13)


def test_search_stays_at_the_least_width_when_it_cannot_centre():
    simulate = model({"tt_0p30V_25C": (lambda length: 40.0, lambda length: 1.0),
                      "ss_0p30V_25C": (lambda length: 40.0, lambda length: 1.0)})
    limits = Limits(106, 134, 15, 15, 13, 55, (13,))
    assert size.choose(size.search(limits, simulate), limits).n_width == 15


def negative_ss_fall(simulate, low=55, high=70):
    """The model, with the ss fall delay read negative for nmos widths from low to high."""
    def broken(candidates):
        results = simulate(candidates)
        for candidate, figures in results.items():
            if low <= candidate.n_width <= high:
                figures["ss_0p30V_25C"]["fall"] = -figures["ss_0p30V_25C"]["fall"]
        return results
    return broken


def test_a_negative_delay_stops_the_search():
    simulate = model({"tt_0p30V_25C": (lambda length: 1.25, lambda length: 1.0),
                      "ss_0p30V_25C": (lambda length: 2.5, lambda length: 1.0)})
    limits = Limits(106, 134, 15, 15, 13, 55, (13,))
    with pytest.raises(StepError, match=r"fall delay of -[0-9.]+ ns for the candidate with N 0.6/0.13 um "
                                        r"and P 1.34/0.13 um at ss_0p30V_25C"):
        size.search(limits, negative_ss_fall(simulate))


def test_search_round_count_is_bounded():
    simulate = model({"tt_0p30V_25C": (lambda length: 1.0, lambda length: 1.0),
                      "ss_0p30V_25C": (lambda length: 1.0, lambda length: 1.0)})
    with pytest.raises(StepError, match="did not settle"):
        size.search(Limits(106, 134, 15, 15, 13, 55, (13,)), simulate, rounds=3)


# STEP

def step_arguments(tmp_path, template):
    return argparse.Namespace(build=str(tmp_path / "build"), cells=["zt_inv_1"],
                              cell_folder=str(ROOT / "cells"), template=template, jobs=2)


def test_step_writes_stable_sizing_and_cdl(tmp_path, monkeypatch):
    simulate = model({"tt_0p30V_25C": (lambda length: 1.25, lambda length: 1.0),
                      "ss_0p30V_25C": (lambda length: 2.5, lambda length: 1.0)})
    monkeypatch.setattr(size, "measure", lambda cell, candidates, *rest, **options: simulate(candidates))
    template = write(tmp_path / "template.toml", template_text())
    size.run(step_arguments(tmp_path, str(template)))
    sizing = tmp_path / "build" / "sizing" / "zt_inv_1.json"
    cdl = tmp_path / "build" / "cdl" / "zt_inv_1.cdl"
    first = sizing.read_bytes(), cdl.read_bytes()
    size.run(step_arguments(tmp_path, str(template)))
    assert (sizing.read_bytes(), cdl.read_bytes()) == first

    assert sizing.read_text().splitlines()[0] == '{"generator": "zitrim size",'
    document = json.loads(sizing.read_text())
    assert document["cell"] == "zt_inv_1"
    assert document["method"] == "nominal balance"
    assert document["devices"]["MP0"] == {"type": "pmos", "w": 1.34, "l": 0.13, "fingers": 1}
    assert set(document["ratio"]) == {"tt_0p30V_25C", "ss_0p30V_25C"}
    assert len(document["candidates"]) > 10
    assert all("ratio" in entry for entry in document["candidates"])
    assert cdl.read_text().splitlines()[0] == "* Generated by zitrim size"
    assert size.read_record(sizing, load_cell(INVERTER)) == document


def test_step_stops_on_a_negative_delay_and_writes_no_cdl(tmp_path, monkeypatch):
    simulate = negative_ss_fall(model({"tt_0p30V_25C": (lambda length: 1.25, lambda length: 1.0),
                                       "ss_0p30V_25C": (lambda length: 2.5, lambda length: 1.0)}))
    monkeypatch.setattr(size, "measure", lambda cell, candidates, *rest, **options: simulate(candidates))
    template = write(tmp_path / "template.toml", template_text())
    with pytest.raises(StepError, match="fall delay of .* at ss_0p30V_25C, which is not a positive number"):
        size.run(step_arguments(tmp_path, str(template)))
    assert not (tmp_path / "build" / "cdl").exists()
    assert not (tmp_path / "build" / "sizing" / "zt_inv_1.json").exists()


def test_step_fails_without_a_template(tmp_path):
    with pytest.raises(StepError, match="template .* is missing"):
        size.run(step_arguments(tmp_path, None))


def test_step_refuses_cells_the_bench_cannot_size():
    with pytest.raises(StepError, match="single-stage cells with one input"):
        size.bench_cell(load_cell(CASES / "nand2.toml"))


def test_description_named_unlike_its_file_fails(tmp_path):
    template = write(tmp_path / "template.toml", template_text())
    arguments = step_arguments(tmp_path, str(template))
    arguments.cell_folder, arguments.cells = str(CASES), ["nand2"]
    with pytest.raises(StepError, match="describes case_nand2"):
        size.run(arguments)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(StepError, match="no description for nokit_inv_1"):
        cells.load_cells(ROOT / "cells", ["nokit_inv_1"])


# RECORD

def sizing_record(folder, text=None, **changes):
    record = {"generator": "zitrim size", "cell": "zt_inv_1", "devices": DEVICES, **changes}
    path = folder / "zt_inv_1.json"
    path.write_text(json.dumps(record, indent=1) if text is None else text)
    return path


def record_refused(path, message):
    with pytest.raises(StepError, match=message):
        size.read_record(path, load_cell(INVERTER))


def test_least_sizing_record_is_read(tmp_path):
    assert size.read_record(sizing_record(tmp_path), load_cell(INVERTER))["devices"] == DEVICES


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


# NGSPICE

@pytest.mark.ngspice
def test_kit_inverter_in_our_bench_matches_the_planning_runs(tmp_path):
    cell = load_cell(INVERTER)
    kit_sizes = Candidate(13, 13, 74, 112)
    weak_p = Candidate(13, 13, 74, 30)
    weak_n = Candidate(13, 13, 20, 112)
    results = size.measure(cell, [kit_sizes, weak_p, weak_n], tmp_path, corner_names=("tt_0p30V_25C",))
    typical = results[kit_sizes]["tt_0p30V_25C"]
    assert typical["rise"] == pytest.approx(85.0, rel=0.2)
    assert typical["fall"] == pytest.approx(108.0, rel=0.2)

    # A weaker pull-up must slow the output rising edge most, a weaker pull-down the falling one.
    # The driver is a copy of the cell, so its slower input edge slows the other edge a little too.
    def growth(candidate, edge):
        return results[candidate]["tt_0p30V_25C"][edge] / typical[edge]

    assert growth(weak_p, "rise") > 1.4
    assert growth(weak_p, "rise") > 1.3 * growth(weak_p, "fall")
    assert growth(weak_n, "fall") > 1.4
    assert growth(weak_n, "fall") > 1.3 * growth(weak_n, "rise")
