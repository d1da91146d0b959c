import functools
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from zitrim import fold, template
from zitrim.row import Pair, row_of

CASES = Path(__file__).resolve().parent / "cases" / "folding"
GENERATOR = CASES / "generate.py"
GATE_LENGTH = 130

spec = importlib.util.spec_from_file_location("folding_generate", GENERATOR)
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)

SETS = sorted(path.stem for path in CASES.glob("*.txt"))
RANDOM_SETS = [name for name in SETS if name.startswith("random_")]


@pytest.fixture(scope="module")
def limits():
    return generate.limits_of(generate.TEMPLATE)


@pytest.fixture(scope="module")
def row():
    return row_of(template.load(generate.TEMPLATE))


def read(name, row):
    return fold.read_widths(CASES / f"{name}.txt", row, GATE_LENGTH)


def widths(pairs, kind):
    return [getattr(pair, kind) for pair in pairs]


@functools.cache
def searches(name, limits, row):
    """The set's pairs, the reduced search with its candidates, and the exhaustive search."""
    pairs = read(name, row)
    found, p_heights, n_heights = fold.reduced(pairs, limits, row)
    return pairs, found, p_heights, n_heights, fold.exhaustive(pairs, limits, row)


def comparison(name, found, grid):
    """A failure message where the reduced search misses the exhaustive least estimate, else None."""
    if found.estimate == grid.estimate:
        return None
    return (f"reduced search misses on {name}: {found.estimate} nm2 at P {found.p_height} and N {found.n_height} "
            f"against {grid.estimate} nm2 at P {grid.p_height} and N {grid.n_height} over the grid")


def least_without_each(pairs, p_heights, n_heights, row):
    """The least choice over the candidates with each single candidate dropped in turn, P and N apart."""
    rows = {height: fold.search(pairs, [height], n_heights, row) for height in p_heights}
    columns = {height: fold.search(pairs, p_heights, [height], row) for height in n_heights}
    p_dropped = {height: fold.least(choice for other, choice in rows.items() if other != height)
                 for height in p_heights}
    n_dropped = {height: fold.least(choice for other, choice in columns.items() if other != height)
                 for height in n_heights}
    return p_dropped, n_dropped


# REDUCED AGAINST EXHAUSTIVE

@pytest.mark.parametrize("name", SETS)
def test_reduced_equals_exhaustive(name, limits, row):
    _, found, _, _, grid = searches(name, limits, row)
    assert comparison(name, found, grid) is None, comparison(name, found, grid)


@pytest.mark.parametrize("kind", ["P", "N"])
def test_a_dropped_largest_candidate_is_caught(kind, limits, row, monkeypatch):
    largest = limits.p_largest if kind == "P" else limits.n_largest
    complete = fold.candidate_heights

    def planted(found_widths, least, top):
        heights = complete(found_widths, least, top)
        return heights[1:] if top == largest else heights

    monkeypatch.setattr(fold, "candidate_heights", planted)
    pairs = read("drop_largest", row)
    found, _, _ = fold.reduced(pairs, limits, row)
    message = comparison("drop_largest", found, fold.exhaustive(pairs, limits, row))
    assert message is not None and message.startswith("reduced search misses on drop_largest")


def test_equal_estimates_give_no_miss_and_unequal_ones_give_one_in_both_orders():
    lower, higher = fold.Choice(100, 124, 96), fold.Choice(101, 62, 48)
    assert comparison("set", lower, fold.Choice(100, 62, 48)) is None
    for found, grid in ((lower, higher), (higher, lower)):
        message = comparison("set", found, grid)
        assert message.startswith("reduced search misses on set: ")
        for figure in ("100 nm2 at P 124 and N 96", "101 nm2 at P 62 and N 48"):
            assert figure in message


# DROPPED CANDIDATES

def test_drop_largest_rises_without_the_largest_heights(limits, row):
    pairs, found, p_heights, n_heights, _ = searches("drop_largest", limits, row)
    assert p_heights[0] == limits.p_largest and n_heights[0] == limits.n_largest
    without_p = fold.search(pairs, p_heights[1:], n_heights, row)
    without_n = fold.search(pairs, p_heights, n_heights[1:], row)
    assert without_p.estimate > found.estimate
    assert without_n.estimate > found.estimate


@pytest.mark.parametrize("name", SETS)
def test_dropping_a_lower_candidate_keeps_the_least_estimate(name, limits, row):
    pairs, found, p_heights, n_heights, _ = searches(name, limits, row)
    p_dropped, n_dropped = least_without_each(pairs, p_heights, n_heights, row)
    assert set(p_dropped) == set(p_heights) and set(n_dropped) == set(n_heights)
    moved = [f"P {height}: {choice.estimate}" for height, choice in p_dropped.items()
             if height != limits.p_largest and choice.estimate != found.estimate]
    moved += [f"N {height}: {choice.estimate}" for height, choice in n_dropped.items()
              if height != limits.n_largest and choice.estimate != found.estimate]
    assert not moved, f"{name}: least estimate {found.estimate} nm2 moves when dropping " + ", ".join(moved)


def test_dropping_one_candidate_matches_a_search_without_it_in_both_orders(row):
    column = row.column(GATE_LENGTH)
    p_heights, n_heights = [124, 62, 15], [96, 48, 15]
    dropped = {}
    for kind, pair in (("P", Pair(124, 15, column)), ("N", Pair(15, 96, column))):
        p_dropped, n_dropped = least_without_each([pair], p_heights, n_heights, row)
        for height in p_heights:
            rest = [other for other in p_heights if other != height]
            assert p_dropped[height] == fold.search([pair], rest, n_heights, row)
        for height in n_heights:
            rest = [other for other in n_heights if other != height]
            assert n_dropped[height] == fold.search([pair], p_heights, rest, row)
        dropped[kind] = p_dropped, n_dropped

    assert dropped["P"][0][124].estimate > dropped["P"][0][62].estimate
    assert dropped["N"][1][96].estimate > dropped["N"][1][48].estimate


# WHAT EACH SET HOLDS

@pytest.mark.parametrize("name", SETS)
def test_every_set_reads_and_passes_the_width_checks(name, limits, row):
    pairs = read(name, row)
    fold.check_pairs(pairs, limits, name)
    assert {pair.column for pair in pairs} == {row.column(GATE_LENGTH)}
    lines = (CASES / f"{name}.txt").read_text().splitlines()
    assert lines[0] == generate.HEADER
    assert lines[1].startswith("# ") and len(lines[1]) > 2


@pytest.mark.parametrize("name", RANDOM_SETS)
def test_random_sets_span_the_sizing_range(name, limits, row):
    count = int(re.fullmatch(r"random_(\d+)_seed_\d+", name).group(1))
    pairs = read(name, row)
    assert len(pairs) == count
    for kind, least in (("p", limits.p_least), ("n", limits.n_least)):
        present = [width for width in widths(pairs, kind) if width]
        assert least <= min(present) and max(present) <= generate.WIDEST
    if count >= 1000:
        unpaired = sum(1 for pair in pairs if not pair.p or not pair.n)
        assert 0.03 * count <= unpaired <= 0.07 * count


def test_the_random_sets_have_the_seeds_asked_for():
    expected = [f"random_{count}_seed_{seed}" for count, seeds in generate.RANDOM_SETS for seed in seeds]
    assert sorted(expected) == RANDOM_SETS
    assert [len(seeds) for _, seeds in generate.RANDOM_SETS] == [3, 3, 2]


def test_no_dual_holds_unpaired_p_and_n(row, limits):
    pairs = read("no_dual", row)
    assert any(pair.p and not pair.n for pair in pairs)
    assert any(pair.n and not pair.p for pair in pairs)
    assert any(pair.p and pair.n for pair in pairs)
    text = (CASES / "no_dual.txt").read_text().splitlines()
    assert f"{limits.p_largest} -" in text and f"- {limits.n_largest}" in text


def test_candidate_heights_holds_widths_equal_to_candidates(row, limits):
    pairs, _, p_heights, n_heights, _ = searches("candidate_heights", limits, row)
    for kind, largest, heights in (("p", limits.p_largest, p_heights), ("n", limits.n_largest, n_heights)):
        present = set(widths(pairs, kind))
        assert {largest, -(-largest // 2)} <= present
        assert present <= set(heights)


def test_near_least_holds_one_and_two_steps_above_the_least(row, limits):
    pairs = read("near_least", row)
    for kind, least in (("p", limits.p_least), ("n", limits.n_least)):
        assert {least, least + 1, least + 2} <= set(widths(pairs, kind))


def test_near_largest_holds_one_step_either_side_and_twice_the_largest(row, limits):
    pairs = read("near_largest", row)
    for kind, largest in (("p", limits.p_largest), ("n", limits.n_largest)):
        assert {largest - 1, largest + 1, 2 * largest} <= set(widths(pairs, kind))


def test_all_equal_holds_one_width(row):
    pairs = read("all_equal", row)
    assert len(pairs) > 1
    assert set(widths(pairs, "p")) | set(widths(pairs, "n")) == {generate.EQUAL_WIDTH}


def test_review_row9_holds_its_pair_among_others(row):
    pairs = read("review_row9", row)
    assert (25, 111) in [(pair.p, pair.n) for pair in pairs]
    assert len(pairs) > 1


def test_balanced_maxima_folds_each_pair_to_equal_counts_at_the_largest_heights(row, limits):
    pairs = read("balanced_maxima", row)
    multiples = []
    for pair in pairs:
        assert pair.p % limits.p_largest == 0 and pair.n % limits.n_largest == 0
        assert pair.p // limits.p_largest == pair.n // limits.n_largest
        multiples.append(pair.p // limits.p_largest)
    assert 1 in multiples and max(multiples) > 1


# GENERATOR

def run_generator(*arguments):
    return subprocess.run([sys.executable, str(GENERATOR), *map(str, arguments)], cwd=CASES.parents[2],
                          capture_output=True, text=True, timeout=120)


def test_the_generator_writes_the_committed_sets_byte_for_byte(tmp_path):
    result = run_generator(tmp_path)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in tmp_path.glob("*.txt"))
    assert written and written == sorted(f"{name}.txt" for name in SETS)
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


@pytest.mark.parametrize("name", ["missing_template.toml", "garbled_template.toml"])
def test_a_missing_or_garbled_template_fails_and_writes_nothing(tmp_path, name):
    template_path = CASES / name
    assert template_path.exists() == (name == "garbled_template.toml")
    result = run_generator(tmp_path / "sets", "--template", template_path)
    assert result.returncode == 1
    assert str(template_path) in result.stderr
    assert not (tmp_path / "sets").exists()
