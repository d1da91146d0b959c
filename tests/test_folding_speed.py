import importlib.util
from pathlib import Path

import pytest

from zitrim.errors import StepError
from zitrim.row import Row

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("speed", ROOT / "benches" / "folding" / "speed.py")
speed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(speed)


def small_cases(tmp_path):
    folder = tmp_path / "cases"
    folder.mkdir()
    for size in speed.SIZES:
        (folder / f"random_{size}_1.txt").write_text("".join(f"{25 + index % 200} {111 - index % 90}\n"
                                                             for index in range(size)))
    return folder


def run(tmp_path, cases=None):
    output = tmp_path / "folding_speed.md"
    code = speed.main(["--cases", str(cases or small_cases(tmp_path)), "--output", str(output)])
    return code, output


def test_the_report_names_bounds_ratio_and_run(tmp_path, monkeypatch):
    monkeypatch.setattr(speed, "REPEATS", {10: 2, 100: 1, 1000: 1})
    code, output = run(tmp_path)
    assert code == 0
    text = output.read_text()
    assert text.splitlines()[0] == speed.HEADER
    assert "with the bounds of the committed template (P 0.15 to 1.24 um, N 0.15 to 0.96 um)" in text
    assert "The library folds" not in text
    assert "At 1000 pairs the exhaustive search took" in text
    assert "Run: `make fold-speed` at commit" in text
    rows = [line for line in text.splitlines() if line.startswith("| random_")]
    assert len(rows) == 3 and all(line.endswith("| yes |") for line in rows)


def test_the_grid_counts_every_height_pair_of_the_bounds(tmp_path):
    limits = speed.fold.Bounds(15, 124, 15, 96)
    row = Row(3780, 480, 380, 510)
    path = tmp_path / "random_10_1.txt"
    path.write_text("124 96\n")
    measured = speed.measure(path, limits, row, 1)
    assert measured["grid_heights"] == 110 * 82
    # ceil(124 / k) gives 124, 62, 42, 31, 25, 21, 18 and 16, and ceil(96 / k) gives 96, 48, 32, 24, 20 and 16,
    # each with the least height of 15 added.
    assert measured["reduced_heights"] == 9 * 7
    assert measured["same"]


def test_a_garbled_width_set_fails_and_writes_no_note(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(speed, "REPEATS", {10: 1, 100: 1, 1000: 1})
    cases = small_cases(tmp_path)
    (cases / "random_100_1.txt").write_text("25 111\n0.25 1.11\n")
    code, output = run(tmp_path, cases)
    assert code == 1 and not output.exists()
    assert "random_100_1.txt line 2 is not a pair of widths" in capsys.readouterr().err


def test_a_missing_size_of_set_fails(tmp_path):
    with pytest.raises(StepError, match="has no random set of 1000 pairs"):
        speed.sets_of(tmp_path, 1000)


def thousand_pair_row(name, reduced_ms, exhaustive_ms):
    return {"set": name, "pairs": 1000, "reduced_heights": 4000, "grid_heights": 9020,
            "reduced_ms": reduced_ms, "exhaustive_ms": exhaustive_ms, "same": True}


def test_the_ratio_range_at_1000_pairs_runs_from_least_to_greatest_in_both_orders():
    label = {"commit": "abc1234", "date": "2026-12-22", "python": "3.11", "processor": "cpu"}
    limits = speed.fold.Bounds(15, 124, 15, 96)
    fast, slow = thousand_pair_row("a", 1.0, 9.0), thousand_pair_row("b", 1.0, 10.0)
    for rows in ([fast, slow], [slow, fast]):
        text = speed.render(rows, label, limits)
        assert "the exhaustive search took 9.00 to 10.00 times as long" in text
