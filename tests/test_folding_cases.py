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
SMALL_SETS = [name for name in SETS if not name.startswith(("random_100_", "random_1000_"))]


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


# LEAST OVER THE GRID

def grid_estimates(pairs, limits, row):
    return [fold.estimate(pairs, p_height, n_height, row)
            for p_height in range(limits.p_least, limits.p_largest + 1)
            for n_height in range(limits.n_least, limits.n_largest + 1)]


def grid_least_miss(name, found, estimates):
    """A failure message where the search did not take the least of the grid's estimates, else None."""
    if found.estimate == min(estimates):
        return None
    return (f"reduced search on {name} takes {found.estimate} nm2 at P {found.p_height} and N {found.n_height}, "
            f"but the least over the grid is {min(estimates)} nm2")


@pytest.mark.parametrize("name", SMALL_SETS)
def test_the_reduced_search_takes_the_least_estimate_of_the_grid(name, limits, row):
    pairs, found, _, _, _ = searches(name, limits, row)
    estimates = grid_estimates(pairs, limits, row)
    assert max(estimates) > min(estimates)
    assert grid_least_miss(name, found, estimates) is None, grid_least_miss(name, found, estimates)


def test_a_picker_of_the_greatest_estimate_fails_the_grid_least(limits, row, monkeypatch):
    monkeypatch.setattr(fold, "least", lambda choices: max(choices, key=lambda choice: choice.estimate))
    for name in SMALL_SETS:
        pairs = read(name, row)
        found, _, _ = fold.reduced(pairs, limits, row)
        message = grid_least_miss(name, found, grid_estimates(pairs, limits, row))
        assert message is not None and message.startswith(f"reduced search on {name} takes ")
        # Both searches share the picker, so the area comparison alone lets this through.
        assert comparison(name, found, fold.exhaustive(pairs, limits, row)) is None


# CANDIDATES AGAINST THE COUNT CHANGES

def count_changes(found_widths, least, largest):
    """Both bounds and every grid height between them where some width folds to another count than one step lower.

    This is the set that Theorem 1 reduces to, written without it, so that the check shares no arithmetic with fold.py.
    """
    def count(width, height):
        whole, rest = divmod(width, height)
        return whole + (rest > 0)

    heights = {least, largest}
    for height in range(least + 1, largest + 1):
        if any(count(width, height) != count(width, height - 1) for width in found_widths):
            heights.add(height)
    return heights


def candidate_mismatch(name, kind, limits, row):
    """A failure message where the reduced candidates of one kind differ from the count changes, else None."""
    pairs = read(name, row)
    if kind == "P":
        found_widths, least, largest = widths(pairs, "p"), limits.p_least, limits.p_largest
    else:
        found_widths, least, largest = widths(pairs, "n"), limits.n_least, limits.n_largest
    reduced_set = set(fold.candidate_heights(found_widths, least, largest))
    expected = count_changes(found_widths, least, largest)
    if reduced_set == expected:
        return None
    return (f"reduced candidates differ from the count changes on {name} {kind}: "
            f"missing {sorted(expected - reduced_set, reverse=True)}, "
            f"added {sorted(reduced_set - expected, reverse=True)}")


@pytest.mark.parametrize("kind", ["P", "N"])
@pytest.mark.parametrize("name", SETS)
def test_candidates_match_the_count_changes(name, kind, limits, row):
    message = candidate_mismatch(name, kind, limits, row)
    assert message is None, message


@pytest.mark.parametrize("found_widths, expected", [
    # ceil(150 / k) for k = 2 to 10 gives 75, 50, 38, 30, 25, 22, 19, 17 and 15
    ([150], {124, 75, 50, 38, 30, 25, 22, 19, 17, 15}),
    # ceil(100 / k) gives 100, 50, 34, 25, 20, 17 and 15, and ceil(60 / k) gives 60, 30, 20 and 15
    ([100, 60], {124, 100, 60, 50, 34, 30, 25, 20, 17, 15}),
    # A width at the largest bound, and ceil(124 / k) for k = 2 to 8
    ([124], {124, 62, 42, 31, 25, 21, 18, 16, 15}),
    # A width at the least bound, and one below it, fold to one finger at every height between the bounds
    ([15], {124, 15}),
    ([10], {124, 15}),
    # A transistor without a dual counts no fingers at any height
    ([0, 60], {124, 60, 30, 20, 15}),
])
def test_count_changes_by_hand(found_widths, expected):
    assert count_changes(found_widths, 15, 124) == expected


COMPLETE_CANDIDATES = fold.candidate_heights


def bounds_only(found_widths, least, largest):
    return [largest, least]


def floored(found_widths, least, largest):
    heights = {least, largest}
    for width in found_widths:
        for parts in range(1, width + 1):
            if least <= width // parts <= largest:
                heights.add(width // parts)
    return sorted(heights, reverse=True)


def one_lower_dropped(found_widths, least, largest):
    heights = COMPLETE_CANDIDATES(found_widths, least, largest)
    return heights[:-2] + heights[-1:]


# On near_least every width folds once within the bounds, where floor and ceiling agree, and 1000
# random pairs put a candidate at every height of the grid either way.
@pytest.mark.parametrize("planted, passes_on", [
    (bounds_only, []),
    (floored, ["near_least", "random_1000_seed_301", "random_1000_seed_302"]),
    (one_lower_dropped, []),
])
@pytest.mark.parametrize("kind", ["P", "N"])
def test_a_wrong_candidate_set_fails_the_candidate_check(planted, passes_on, kind, limits, row, monkeypatch):
    monkeypatch.setattr(fold, "candidate_heights", planted)
    messages = {name: candidate_mismatch(name, kind, limits, row) for name in SETS}
    assert [name for name, message in messages.items() if message is None] == passes_on
    for name, message in messages.items():
        assert message is None or message.startswith(
            f"reduced candidates differ from the count changes on {name} {kind}: missing ")


def test_the_candidate_check_names_the_heights_it_misses_and_adds(limits, row, monkeypatch):
    monkeypatch.setattr(fold, "candidate_heights", lambda found_widths, least, largest: [largest, 33, least])
    message = candidate_mismatch("all_equal", "P", limits, row)
    assert message == ("reduced candidates differ from the count changes on all_equal P: "
                       "missing [100, 50, 34, 25, 20, 17], added [33]")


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
