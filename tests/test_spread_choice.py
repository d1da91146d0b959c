import dataclasses
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from zitrim import bench, kit, size, spread, template, trim
from zitrim.cells import load_cell
from zitrim.cli import main
from zitrim.errors import StepError
from zitrim.row import row_of
from zitrim.trim import Reading, Run, Trim, Trimmed

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
TEMPLATE = CELLS / "template.toml"
MODELS = ROOT / "models"
TT = "tt_0p30V_25C"
SS = trim.SLOW
WINDOW = (0.8, 1.25)
GOAL = 1920
COEFFICIENTS = {"lone": 0.5, "stack": 0.3, "ramped": 0.2, "opposing": 0.1, "behind": 0.05}


def described(name):
    return load_cell(CELLS / f"{name}.toml")


def lengths_key(lengths):
    return (lengths["nmos"], lengths["pmos"])


# SIZED NAND2

@pytest.fixture(scope="module")
def nand2():
    """zt_nand2_1 sized on the committed models and template at a fixed external load."""
    template_data = template.load(TEMPLATE)
    limits = size.library_limits(template_data, kit.read_rules())
    row = row_of(template_data)
    fits = size.read_fits(MODELS)
    cell = described("zt_nand2_1")
    _, candidates = size.size_cell(cell, fits, limits, row, GOAL, WINDOW, 2.0)
    by_lengths = {lengths_key(entry.lengths): entry for entry in candidates}
    first, second, third = by_lengths[(13, 13)], by_lengths[(20, 20)], by_lengths[(30, 30)]
    assert first.fits and second.fits and third.fits
    assert size.shortlist([third, second, first], WINDOW)[:2] == [first, second]
    return SimpleNamespace(cell=cell, fits=fits, limits=limits, row=row, first=first, second=second, third=third)


# FAKE RATIO BENCH

def fake_bench(nand2):
    """measured_delays of a bench that reads ratio 1.3 at Algorithm 1's widths, falling with P over N.

    A fall takes 1e-7 s at L 0.13 um, 2e-7 s at 0.2 um and 3e-7 s at 0.3 um, so the first candidate is
    the faster.
    """
    start = {lengths_key(entry.lengths): entry.widths for entry in (nand2.first, nand2.second, nand2.third)}
    fall = {(13, 13): 1e-7, (20, 20): 2e-7, (30, 30): 3e-7}

    def strength(widths):
        return (widths["MN0"] + widths["MN1"]) / (widths["MP0"] + widths["MP1"])

    def measured_delays(folder, benches, workers=1):
        found = []
        for entry in benches:
            key = lengths_key(entry.lengths)
            ratio = 1.3 * strength(entry.widths) / strength(start[key]) * (1.05 if entry.corner == SS else 1.0)
            found.append({arc.name: {"rise": ratio * fall[key], "fall": fall[key]}
                          for arc in bench.bench_arcs(entry.cell)})
        return found

    return measured_delays


def fake_setting(nand2, candidates, holds):
    """A setting whose sizing gives these candidates and whose spread check is holds."""
    return SimpleNamespace(
        fits=nand2.fits, limits=nand2.limits, row=nand2.row,
        size=lambda cell: (candidates[0], list(candidates)),
        window=lambda cell: WINDOW,
        goal=lambda cell: GOAL,
        spread_check=lambda cell: holds,
        benches=lambda cell, widths, lengths: [SimpleNamespace(cell=cell, corner=corner, widths=widths,
                                                               lengths=lengths) for corner in (TT, SS)])


def spread_rule(nand2, before=(), after=()):
    """A spread check that fails at Algorithm 1's widths of the lengths in before and at any other
    widths of the lengths in after, and logs every call."""
    start = {lengths_key(entry.lengths): entry.widths for entry in (nand2.first, nand2.second, nand2.third)}
    calls = []

    def holds(widths, lengths):
        key = lengths_key(lengths)
        calls.append((key, widths == start[key]))
        if widths == start[key]:
            return key not in before
        return key not in after

    holds.calls = calls
    return holds


def trimmed_cell(nand2, monkeypatch, tmp_path, holds, candidates=None, chooser=None):
    monkeypatch.setattr(bench, "measured_delays", fake_bench(nand2))
    setting = fake_setting(nand2, candidates or [nand2.second, nand2.first], holds)
    return size.trim_cells([nand2.cell], setting, tmp_path, 1, chooser)["zt_nand2_1"]


# SPREAD RISEN BY THE TRIM

@pytest.mark.parametrize("risen, kept", [((13, 13), (20, 20)), ((20, 20), (13, 13))])
def test_a_candidate_whose_trim_raises_its_spread_past_the_filter_gives_way(nand2, monkeypatch, tmp_path,
                                                                           risen, kept):
    holds = spread_rule(nand2, after=(risen,))
    result = trimmed_cell(nand2, monkeypatch, tmp_path, holds)
    assert result.filtered
    assert [entry.candidate for entry in result.trimmed] == [nand2.first, nand2.second]
    by_lengths = {lengths_key(entry.candidate.lengths): entry for entry in result.trimmed}
    assert by_lengths[risen].spread is False
    assert by_lengths[kept].spread is True
    assert result.kept is by_lengths[kept]

    # Both fit and centre in the band, and the first is the faster
    first, second = result.trimmed
    for entry in result.trimmed:
        assert (entry.fits, entry.width) == (True, GOAL)
        assert entry.trim.best.widths != entry.candidate.widths
        assert entry.trim.best.reading.inside()
        assert abs(entry.trim.best.reading.offset()) <= trim.CENTRED
    assert first.trim.best.reading.slowest(SS) < second.trim.best.reading.slowest(SS)

    # Checked at Algorithm 1's widths before the trim and at the trimmed widths after it
    assert sorted(holds.calls) == [((13, 13), False), ((13, 13), True), ((20, 20), False), ((20, 20), True)]


def test_where_every_trimmed_candidate_rises_the_faster_is_kept(nand2, monkeypatch, tmp_path):
    result = trimmed_cell(nand2, monkeypatch, tmp_path, spread_rule(nand2, after=((13, 13), (20, 20))))
    assert result.filtered
    assert [entry.spread for entry in result.trimmed] == [False, False]
    assert result.kept is result.trimmed[0]
    assert result.kept.candidate is nand2.first


def test_without_a_risen_spread_the_faster_is_kept(nand2, monkeypatch, tmp_path):
    result = trimmed_cell(nand2, monkeypatch, tmp_path, spread_rule(nand2))
    assert [entry.spread for entry in result.trimmed] == [True, True]
    assert result.kept.candidate is nand2.first


# FILTER BEFORE THE TRIM

@pytest.mark.parametrize("above, listed", [((13, 13), (20, 20)), ((20, 20), (13, 13))])
def test_a_candidate_predicted_above_the_filter_is_not_shortlisted(nand2, monkeypatch, tmp_path, above, listed):
    result = trimmed_cell(nand2, monkeypatch, tmp_path, spread_rule(nand2, before=(above,)))
    assert result.filtered
    assert [lengths_key(entry.candidate.lengths) for entry in result.trimmed] == [listed]
    assert lengths_key(result.kept.candidate.lengths) == listed
    assert result.kept.spread is True
    assert result.candidates == [nand2.second, nand2.first]


def test_where_no_fitting_candidate_passes_the_shortlist_is_drawn_from_all(nand2, monkeypatch, tmp_path):
    holds = spread_rule(nand2, before=((13, 13), (20, 20)), after=((13, 13), (20, 20)))
    result = trimmed_cell(nand2, monkeypatch, tmp_path, holds)
    assert result.filtered is False
    assert [entry.candidate for entry in result.trimmed] == [nand2.first, nand2.second]
    assert [entry.spread for entry in result.trimmed] == [False, False]
    assert result.kept.candidate is nand2.first


def test_a_candidate_that_passes_but_does_not_fit_leaves_the_cell_unfiltered(nand2, monkeypatch, tmp_path):
    unfit = dataclasses.replace(nand2.third, fits=False, width=2400)
    holds = spread_rule(nand2, before=((13, 13), (20, 20)))
    result = trimmed_cell(nand2, monkeypatch, tmp_path, holds, [nand2.second, unfit, nand2.first])
    assert result.filtered is False
    assert [entry.candidate for entry in result.trimmed] == [nand2.first, nand2.second]


# ELIGIBLE AND CHOSEN

def entry(name, slowest, fits=True, holds=True, low=0.9, high=1.1):
    """A trimmed candidate whose best run reads low and high at ss, its slowest ss edge slowest."""
    fall = slowest / max(low, high, 1.0)
    found = Reading({SS: {"a_y": {"rise": low * fall, "fall": fall}, "b_y": {"rise": high * fall, "fall": fall}}})
    return Trimmed(SimpleNamespace(name=name), Trim(name, [Run(0.0, {}, {}, found)]), fits,
                   GOAL if fits else 2400, holds)


def both_ways(function, first, second):
    forward = function([first, second])
    backward = function([second, first])
    return forward, backward


def test_eligible_keeps_those_whose_spread_holds():
    holding, risen = entry("holding", 3e-6), entry("risen", 1e-6, holds=False)
    forward, backward = both_ways(trim.eligible, holding, risen)
    assert forward == backward == [holding]


def test_eligible_keeps_every_fitting_candidate_where_none_holds():
    fast, slow = entry("fast", 1e-6, holds=False), entry("slow", 3e-6, holds=False)
    assert trim.eligible([fast, slow]) == [fast, slow]
    assert trim.eligible([slow, fast]) == [slow, fast]


def test_a_candidate_that_holds_but_does_not_fit_is_not_eligible():
    unfit, risen = entry("unfit", 1e-6, fits=False), entry("risen", 3e-6, holds=False)
    forward, backward = both_ways(trim.eligible, unfit, risen)
    assert forward == backward == [risen]
    holding = entry("holding", 5e-6)
    assert trim.eligible([unfit, risen, holding]) == [holding]


def test_the_choice_passes_over_a_faster_candidate_whose_spread_rose():
    fast, slow = entry("fast", 1e-6, holds=False), entry("slow", 3e-6)
    assert both_ways(trim.choose, fast, slow) == (slow, slow)
    fast, slow = entry("fast", 1e-6), entry("slow", 3e-6, holds=False)
    assert both_ways(trim.choose, fast, slow) == (fast, fast)


def test_the_choice_takes_the_faster_where_every_spread_rose():
    fast, slow = entry("fast", 1e-6, holds=False), entry("slow", 3e-6, holds=False)
    assert both_ways(trim.choose, fast, slow) == (fast, fast)


def test_a_held_spread_outside_the_band_comes_before_a_risen_one_inside():
    outside, inside = entry("outside", 3e-6, low=0.7, high=1.0), entry("inside", 1e-6, holds=False)
    assert both_ways(trim.choose, outside, inside) == (outside, outside)


def test_the_choice_passes_over_a_candidate_that_holds_but_does_not_fit():
    unfit, risen = entry("unfit", 1e-6, fits=False), entry("risen", 3e-6, holds=False)
    assert both_ways(trim.choose, unfit, risen) == (risen, risen)


@pytest.mark.parametrize("entries", [[], [entry("unfit", 1e-6, fits=False)],
                                     [entry("first", 1e-6, fits=False), entry("second", 2e-6, fits=False,
                                                                              holds=False)]])
@pytest.mark.parametrize("function", [trim.eligible, trim.choose])
def test_no_fitting_trimmed_candidate_fails(entries, function):
    with pytest.raises(StepError, match="no trimmed candidate folds to the kit neighbour's width"):
        function(entries)


# SPREAD HOLDS

LIMITS = {("a_y", "rise"): 0.2, ("a_y", "fall"): 0.15}


def test_the_margin_is_nine_tenths():
    assert spread.MARGIN == 0.9


@pytest.mark.parametrize("factor, holds", [(1.0, True), (1 - 1e-9, True), (1 + 1e-9, False)])
@pytest.mark.parametrize("edge", [("a_y", "rise"), ("a_y", "fall")])
def test_one_edge_at_and_just_past_the_margin(edge, factor, holds):
    predicted = {key: 0.5 * limit for key, limit in LIMITS.items()}
    predicted[edge] = spread.MARGIN * LIMITS[edge] * factor
    assert size.spread_holds(predicted, LIMITS) is holds
    assert size.spread_holds(dict(reversed(predicted.items())), dict(reversed(LIMITS.items()))) is holds


@pytest.mark.parametrize("rise, fall, holds", [
    (0.179, 0.136, False),
    (0.181, 0.134, False),
    (0.179, 0.134, True),
    (0.181, 0.136, False),
])
def test_both_edges_in_both_orders(rise, fall, holds):
    # 0.9 times 0.2 is 0.18 and 0.9 times 0.15 is 0.135
    predicted = {("a_y", "rise"): rise, ("a_y", "fall"): fall}
    assert size.spread_holds(predicted, LIMITS) is holds
    assert size.spread_holds(dict(reversed(predicted.items())), LIMITS) is holds


def test_the_margin_can_be_given():
    predicted = {("a_y", "rise"): 0.19, ("a_y", "fall"): 0.14}
    assert not size.spread_holds(predicted, LIMITS)
    assert size.spread_holds(predicted, LIMITS, margin=1.0)


@pytest.mark.parametrize("missing", [("a_y", "rise"), ("a_y", "fall")])
def test_a_missing_edge_prediction_fails(missing):
    predicted = {key: 0.1 for key in LIMITS if key != missing}
    with pytest.raises(StepError, match=f"no spread is predicted for {missing[0]} {missing[1]}"):
        size.spread_holds(predicted, LIMITS)


def test_no_prediction_at_all_fails():
    with pytest.raises(StepError, match="no spread is predicted for a_y fall, a_y rise"):
        size.spread_holds({}, LIMITS)


def test_a_prediction_that_is_not_a_number_does_not_hold():
    assert not size.spread_holds({("a_y", "rise"): math.nan, ("a_y", "fall"): 0.1}, LIMITS)


def test_no_kit_figure_at_all_fails():
    with pytest.raises(StepError):
        size.spread_holds({("a_y", "rise"): 0.5}, {})


# SPREAD CHECK OF THE SETTING

def spread_value(sigma_log):
    return spread.Spread(400, 1e-8, sigma_log, 0.004, sigma_log, 0.004)


def kit_figure(arc, edge, sigma_log, cell="zt_nand2_1", column="alone"):
    return spread.Figure(cell, "kit.cdl", "0" * 64, column, arc, edge, spread_value(sigma_log))


def record(kit_figures=(), choices=()):
    return spread.Record(dict(COEFFICIENTS), 12, 0.05, 0.11, tuple(kit_figures), tuple(choices), ())


def checking(nand2, found):
    return size.Setting(nand2.fits, nand2.limits, nand2.row, "", Path("unused"), None, None, 0.0, record=found)


@pytest.fixture(scope="module")
def predicted(nand2):
    """The predicted spread of every edge of the first candidate at Algorithm 1's widths."""
    arcs = bench.bench_arcs(nand2.cell)
    fitted = size.spread_fit(record())
    return size.predicted_spreads(nand2.cell, nand2.fits, nand2.first.widths, nand2.first.lengths, fitted, arcs)


def test_the_spread_check_holds_just_inside_the_kit_figures(nand2, predicted):
    assert sorted(predicted) == [("a_y", "fall"), ("a_y", "rise"), ("b_y", "fall"), ("b_y", "rise")]
    figures = [kit_figure(arc, edge, value / spread.MARGIN * (1 + 1e-9)) for (arc, edge), value in predicted.items()]
    holds = checking(nand2, record(figures)).spread_check(nand2.cell)
    assert holds(nand2.first.widths, nand2.first.lengths)


@pytest.mark.parametrize("edge", [("a_y", "rise"), ("a_y", "fall"), ("b_y", "rise"), ("b_y", "fall")])
def test_the_spread_check_fails_just_past_one_kit_figure(nand2, predicted, edge):
    figures = [kit_figure(arc, side, value / spread.MARGIN * (1 - 1e-9 if (arc, side) == edge else 1 + 1e-9))
               for (arc, side), value in predicted.items()]
    for ordered in (figures, figures[::-1]):
        holds = checking(nand2, record(ordered)).spread_check(nand2.cell)
        assert not holds(nand2.first.widths, nand2.first.lengths)


def test_the_spread_check_reads_only_the_kit_figures_alone_of_the_cell(nand2, predicted):
    figures = [kit_figure(arc, edge, 1.0) for arc, edge in predicted if (arc, edge) != ("b_y", "fall")]
    figures += [kit_figure("b_y", "fall", 1.0, column="path"), kit_figure("b_y", "fall", 1.0, cell="zt_nor2_1")]
    with pytest.raises(StepError, match="no kit figure of zt_nand2_1 for b_y fall"):
        checking(nand2, record(figures)).spread_check(nand2.cell)


def test_the_spread_check_without_a_record_fails(nand2):
    with pytest.raises(StepError, match="no spread record to filter its candidates"):
        checking(nand2, None).spread_check(nand2.cell)


# RECORDED CHOICE

def on_shortlist(candidate, fits=True, holds=True):
    found = Reading({SS: {"a_y": {"rise": 1e-9, "fall": 1e-9}}})
    run = Run(0.0, {}, dict(candidate.widths), found)
    return Trimmed(candidate, Trim(candidate.label(), [run]), fits, GOAL if fits else 2400, holds)


def cdl_hash(cell, widths, lengths):
    return spread.netlist_hash(size.candidate_cdl(cell, widths, lengths))


def choice_of(nand2, candidate, widths=None):
    digest = cdl_hash(nand2.cell, widths or candidate.widths, candidate.lengths)
    return spread.Choice("zt_nand2_1", dict(candidate.lengths), digest)


def test_the_recorded_choice_is_kept(nand2):
    first, second = on_shortlist(nand2.first), on_shortlist(nand2.second)
    chooser = size.recorded(record(choices=[choice_of(nand2, nand2.second)]))
    assert chooser(nand2.cell, [first, second]) is second
    assert chooser(nand2.cell, [second, first]) is second
    assert trim.choose([first, second]) is not second


@pytest.mark.parametrize("device", ["MN0", "MP1"])
def test_a_recorded_hash_of_other_sizes_fails(nand2, device):
    wider = {**nand2.second.widths, device: nand2.second.widths[device] + 1}
    stale = choice_of(nand2, nand2.second, widths=wider)
    current = cdl_hash(nand2.cell, nand2.second.widths, nand2.second.lengths)
    assert stale.hash != current
    chooser = size.recorded(record(choices=[stale]))
    message = (f"L 0.2 um \\(N\\) and 0.2 um \\(P\\) has the hash {current[:12]}, not {stale.hash[:12]} as "
               f"recorded, so its spread was measured on other sizes")
    with pytest.raises(StepError, match=message):
        chooser(nand2.cell, [on_shortlist(nand2.first), on_shortlist(nand2.second)])


def test_a_recorded_choice_off_the_shortlist_fails(nand2):
    elsewhere = choice_of(nand2, nand2.third)
    chooser = size.recorded(record(choices=[elsewhere]))
    with pytest.raises(StepError, match="choice at L 0.3 um \\(N\\) and 0.3 um \\(P\\) is not on the trimmed "
                                        "shortlist"):
        chooser(nand2.cell, [on_shortlist(nand2.first), on_shortlist(nand2.second)])


@pytest.mark.parametrize("holds", [True, False])
def test_a_recorded_choice_that_no_longer_fits_fails(nand2, holds):
    chooser = size.recorded(record(choices=[choice_of(nand2, nand2.second)]))
    trimmed = [on_shortlist(nand2.first), on_shortlist(nand2.second, fits=False, holds=holds)]
    for ordered in (trimmed, trimmed[::-1]):
        with pytest.raises(StepError, match="no longer folds to the kit neighbour's width"):
            chooser(nand2.cell, ordered)


def test_a_recorded_choice_whose_spread_rose_while_another_held_is_kept(nand2):
    chooser = size.recorded(record(choices=[choice_of(nand2, nand2.second)]))
    trimmed = [on_shortlist(nand2.first), on_shortlist(nand2.second, holds=False)]
    assert chooser(nand2.cell, trimmed) is trimmed[1]
    assert chooser(nand2.cell, trimmed[::-1]) is trimmed[1]


def test_a_recorded_choice_whose_spread_rose_with_every_other_is_kept(nand2):
    chooser = size.recorded(record(choices=[choice_of(nand2, nand2.second)]))
    trimmed = [on_shortlist(nand2.first, holds=False), on_shortlist(nand2.second, holds=False)]
    assert chooser(nand2.cell, trimmed) is trimmed[1]


@pytest.mark.parametrize("names, count", [((), 0), (("zt_nor2_1",), 0), (("zt_nand2_1", "zt_nand2_1"), 2)])
def test_a_record_without_one_choice_for_the_cell_fails(nand2, names, count):
    choices = [dataclasses.replace(choice_of(nand2, nand2.first), cell=name) for name in names]
    chooser = size.recorded(record(choices=choices))
    with pytest.raises(StepError, match=f"the spread record holds {count} choices for zt_nand2_1, not one"):
        chooser(nand2.cell, [on_shortlist(nand2.first)])


def test_the_recorded_choice_is_hashed_on_its_trimmed_widths(nand2, monkeypatch, tmp_path):
    plain = trimmed_cell(nand2, monkeypatch, tmp_path / "plain", spread_rule(nand2))
    second = plain.trimmed[1]
    assert second.candidate is nand2.second and plain.kept is not second

    # The record names the slower candidate, so the chooser overrules the trim's choice
    trimmed_widths = choice_of(nand2, nand2.second, widths=second.trim.best.widths)
    kept = trimmed_cell(nand2, monkeypatch, tmp_path / "kept", spread_rule(nand2),
                        chooser=size.recorded(record(choices=[trimmed_widths])))
    assert kept.kept.candidate is nand2.second
    assert kept.kept.trim.best.widths == second.trim.best.widths

    untrimmed = choice_of(nand2, nand2.second)
    with pytest.raises(StepError, match="^zt_nand2_1: the CDL of the recorded choice at L 0.2 um .* measured on "
                                        "other sizes"):
        trimmed_cell(nand2, monkeypatch, tmp_path / "stale", spread_rule(nand2),
                     chooser=size.recorded(record(choices=[untrimmed])))


# SIZE STEP WITH A BAD RECORD

def record_file(path):
    figures = [kit_figure("a_y", "rise", 0.2, cell="zt_inv_1"), kit_figure("a_y", "fall", 0.15, cell="zt_inv_1")]
    choices = [spread.Choice("zt_inv_1", {"nmos": 13, "pmos": 20}, "f" * 64)]
    found = record(figures, choices)
    path.write_text(spread.record_text(found))
    return found


def test_the_record_that_the_garbled_ones_start_from_reads_back(tmp_path):
    path = tmp_path / "spread.toml"
    written = record_file(path)
    assert spread.read_record(path) == written


GARBLED = [
    ("missing", None, "the spread record .* is missing; make spread writes it"),
    ("not TOML", lambda text: text.replace("[fit]", "[fit"), "is not valid TOML"),
    ("no fit", lambda text: text.replace("[fit]", "[fitting]"), "has no \\[fit\\]"),
    ("negative coefficient", lambda text: text.replace("lone = 0.5", "lone = -0.5"), "negative coefficient"),
    ("coefficient as text", lambda text: text.replace("stack = 0.3", 'stack = "0.3"'), "has no numeric stack"),
    ("length off the grid", lambda text: text.replace("l_n = 0.13", "l_n = 0.135"), "no positive length"),
    ("choice without a hash", lambda text: text.replace('hash = "ffff', 'digest = "ffff'), "choice 1 has no hash"),
    ("kit edge", lambda text: text.replace('edge = "fall"', 'edge = "both"'), "kit 2 has the edge 'both'"),
    ("kit spread", lambda text: text.replace("sigma_log = 0.2", "sigma_log = 0.0"), "spread that is not positive"),
]


@pytest.mark.parametrize("name, garble, message", GARBLED, ids=[name for name, _, _ in GARBLED])
def test_the_size_step_fails_on_a_missing_or_garbled_record_before_ngspice(
        tmp_path, monkeypatch, capsys, fake_ngspice_script, name, garble, message):
    path = tmp_path / "spread.toml"
    if garble:
        record_file(path)
        text = path.read_text()
        assert garble(text) != text
        path.write_text(garble(text))

    # ngspice leaves a mark and the bench refuses, so that either run shows up
    mark = tmp_path / "ngspice_ran"
    script = tmp_path / "ngspice.py"
    script.write_text(f"import pathlib, sys\npathlib.Path({str(mark)!r}).touch()\nsys.exit(1)\n")
    fake_ngspice_script(script)

    def refused(*args, **kwargs):
        raise AssertionError("the size step ran the bench")

    monkeypatch.setattr(bench, "measured_delays", refused)

    # An earlier run's outputs are removed before the record is read
    build = tmp_path / "build"
    (build / "cdl").mkdir(parents=True)
    (build / "sizing").mkdir()
    (build / "cdl" / "zt_inv_1.cdl").write_text("* earlier run\n")
    (build / "sizing" / "zt_inv_1.json").write_text("{}\n")

    monkeypatch.chdir(ROOT)
    status = main(["--build", str(build), "size", "--cells", "zt_inv_1", "--template", str(TEMPLATE),
                   "--spread", str(path)])
    assert status == 1
    error = capsys.readouterr().err
    assert error.startswith("zitrim size: ")
    assert str(path) in error
    assert re.search(message, error), error
    assert not mark.exists()
    assert not list((build / "cdl").iterdir())
    assert not (build / "sizing" / "zt_inv_1.json").exists()
    assert not (build / "trim").exists()
