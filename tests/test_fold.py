import json
import re
import shutil
from pathlib import Path

import pytest

from zitrim import fold, kit, template
from zitrim.cells import load_cell
from zitrim.cli import main
from zitrim.errors import StepError
from zitrim.row import Pair, Row, cell_pairs, row_of

ROOT = Path(__file__).parent.parent
ROW = Row(height=3780, site=480, gate_clearance=380, overhead=510)
LIMITS = fold.Bounds(p_least=15, p_largest=124, n_least=15, n_largest=96)
SHORT = ROW.column(130)


def pairs_of(*widths, column=SHORT):
    return [Pair(p, n, column) for p, n in widths]


# BOUNDS FROM THE TEMPLATE

def test_bounds_of_the_committed_template():
    data = template.load(ROOT / "cells" / "template.toml")
    assert fold.bounds(data, kit.read_rules()) == LIMITS
    assert row_of(data) == ROW


def test_a_template_without_columns_fails(tmp_path):
    text = (ROOT / "cells" / "template.toml").read_text()
    cut = tmp_path / "template.toml"
    cut.write_text(re.sub(r"\n\[columns\]\n.*", "\n", text, flags=re.S))
    with pytest.raises(StepError, match=r"lacks \[columns\]$"):
        template.load(cut)
    cut.write_text(text.replace("overhead = ", "over_head = "))
    with pytest.raises(StepError, match=r"lacks \[columns\] overhead$"):
        template.load(cut)


def test_largest_height_below_the_least_width_fails():
    data = template.load(ROOT / "cells" / "template.toml")
    data["diffusion"]["n_height_max"] = 0.14
    with pytest.raises(StepError, match="below the kit's least device width"):
        fold.bounds(data, kit.read_rules())


# LEAST ESTIMATE

def test_picker_takes_the_least_estimate_in_both_orders():
    low, high = fold.Choice(100, 50, 40), fold.Choice(101, 124, 96)
    assert fold.least([low, high]) == low
    assert fold.least([high, low]) == low


def test_picker_gives_a_tie_to_the_larger_p_height_in_both_orders():
    short, tall = fold.Choice(100, 62, 96), fold.Choice(100, 124, 40)
    assert fold.least([short, tall]) == tall
    assert fold.least([tall, short]) == tall


def test_picker_gives_a_tie_of_p_heights_to_the_larger_n_height():
    short, tall = fold.Choice(100, 124, 48), fold.Choice(100, 124, 96)
    assert fold.least([short, tall]) == tall
    assert fold.least([tall, short]) == tall


def test_picker_without_choices_fails():
    with pytest.raises(StepError, match="no fold height"):
        fold.least([])


# AREA ESTIMATE

def test_estimate_of_three_pairs_by_hand():
    pairs = pairs_of((150, 50), (60, 120), (0, 40))
    # At P 1.24 and N 0.96 um the pairs take 2, 2 and 1 columns of 0.51 um. With the overhead of
    # 0.51 um the width is 3.06 um, and times the 3.78 um row that is 11.5668 um2.
    assert fold.estimate(pairs, 124, 96, ROW) == 3780 * 3060
    # At P 0.62 um the first pair takes 3 columns, so the width grows by one column.
    assert fold.estimate(pairs, 62, 96, ROW) == 3780 * 3570
    choice, p_heights, n_heights = fold.reduced(pairs, LIMITS, ROW)
    assert (choice.estimate, choice.p_height, choice.n_height) == (3780 * 3060, 124, 96)
    assert choice.um2 == pytest.approx(11.5668)


def test_a_longer_gate_widens_its_columns():
    pairs = [Pair(150, 50, ROW.column(500)), Pair(60, 40, SHORT)]
    assert fold.estimate(pairs, 124, 96, ROW) == 3780 * (2 * 880 + 510 + 510)


def test_overhead_counts_once_for_each_cell():
    pairs = pairs_of((60, 40))
    assert fold.estimate(pairs, 124, 96, ROW, overheads=3) - fold.estimate(pairs, 124, 96, ROW) == 3780 * 1020


# CANDIDATES

def test_candidates_of_one_width_follow_theorem_1():
    assert fold.candidate_heights([150], 15, 124) == [124, 75, 50, 38, 30, 25, 22, 19, 17, 15]


def test_candidates_hold_both_bounds_without_a_width_there():
    heights = fold.candidate_heights([100], 15, 124)
    assert heights[0] == 124 and heights[-1] == 15
    assert 100 in heights and 50 in heights and 34 in heights


def test_missing_transistors_add_no_candidate():
    assert fold.candidate_heights([0, 0], 15, 96) == [96, 15]


def test_reduced_and_exhaustive_agree_on_a_small_set():
    pairs = pairs_of((25, 111), (248, 30), (0, 97), (125, 0))
    choice, _, _ = fold.reduced(pairs, LIMITS, ROW)
    assert choice == fold.exhaustive(pairs, LIMITS, ROW)


# FINGERS

def test_a_width_at_the_largest_height_takes_one_finger():
    assert fold.fingers(124, 124, 15) == (1, 1240)


def test_a_width_just_past_the_largest_height_takes_two_fingers():
    assert fold.fingers(125, 124, 15) == (2, 625)


def test_a_width_that_does_not_divide_is_rounded_up_to_the_5_nm_grid():
    count, finger = fold.fingers(250, 124, 15)
    assert (count, finger) == (3, 835)
    assert count * finger == 2505


def test_fingers_stay_within_their_fold_height():
    for width in range(30, 400):
        for height in (30, 33, 96, 124):
            count, finger = fold.fingers(width, height, 15)
            assert finger <= height * 10 and finger % 5 == 0
            assert width * 10 <= count * finger < width * 10 + 5 * count


@pytest.mark.parametrize("width", [0, -10])
def test_a_width_that_is_not_positive_cannot_be_folded(width):
    with pytest.raises(StepError, match="cannot be folded"):
        fold.fingers(width, 124, 15)


def test_fingers_just_below_the_least_width_fail():
    with pytest.raises(StepError, match="makes fingers of 0.145 um, below the kit's least of 0.15 um"):
        fold.fingers(29, 15, 15)
    assert fold.fingers(30, 15, 15) == (2, 150)


# WIDTH SETS

def write_set(tmp_path, text):
    path = tmp_path / "set.txt"
    path.write_text(text)
    return path


def test_a_width_set_is_read_with_missing_duals(tmp_path):
    path = write_set(tmp_path, "# p n\n25 111\n- 40\n130 -  # no N\n\n")
    assert [(pair.p, pair.n) for pair in fold.read_widths(path, ROW, 130)] == [(25, 111), (0, 40), (130, 0)]


@pytest.mark.parametrize("text, message", [
    ("25 0\n", "line 1 gives a width of 0, which is not positive"),
    ("25 111\n-5 40\n", "line 2 gives a width of -5, which is not positive"),
    ("25 111 40\n", "line 1 is not a pair of widths"),
    ("0.25 1.11\n", "line 1 is not a pair of widths"),
    ("25\n", "line 1 is not a pair of widths"),
    ("p n\n", "line 1 is not a pair of widths"),
    ("- -\n", "line 1 has neither a P nor an N transistor"),
    ("# nothing\n", "holds no transistor pair"),
])
def test_a_garbled_width_set_fails(tmp_path, text, message):
    with pytest.raises(StepError, match=message):
        fold.read_widths(write_set(tmp_path, text), ROW, 130)


def test_a_missing_width_set_fails(tmp_path):
    with pytest.raises(StepError, match="is missing"):
        fold.read_widths(tmp_path / "none.txt", ROW, 130)


@pytest.mark.parametrize("widths, message", [
    ([(14, 40)], "P width of 0.14 um, below the kit's least of 0.15 um"),
    ([(40, 14)], "N width of 0.14 um, below the kit's least of 0.15 um"),
    ([(0, 0)], "neither a P nor an N transistor"),
    ([(-20, 40)], "negative P width"),
    ([(40, 1.5)], "not a whole number of 10 nm steps"),
    ([], "holds no transistor pair"),
])
def test_pairs_past_a_limit_are_refused(widths, message):
    with pytest.raises(StepError, match=message):
        fold.check_pairs(pairs_of(*widths), LIMITS)


def test_pairs_at_the_least_width_pass():
    fold.check_pairs(pairs_of((15, 15), (0, 15), (15, 0)), LIMITS)


# CELLS

def cell_file(tmp_path, name, pull_down, pull_up):
    text = (ROOT / "tests" / "cases" / "sizing" / "nand2.toml").read_text()
    for old, replaced in (('name = "case_nand2"', f'name = "{name}"'),
                          ('pull_down = "MN0:A & MN1:B"', f'pull_down = "{pull_down}"'),
                          ('pull_up = "MP0:A | MP1:B"', f'pull_up = "{pull_up}"')):
        assert old in text
        text = text.replace(old, replaced)
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return load_cell(path)


def device(kind, width, length=0.13):
    return {"type": kind, "w": width, "l": length, "fingers": 1}


def test_pairs_of_a_cell_follow_their_inputs(tmp_path):
    cell = cell_file(tmp_path, "zt_nand2_1", "MN0:A & MN1:B", "MP0:A | MP1:B")
    devices = {"MN0": device("nmos", 0.5), "MN1": device("nmos", 0.6, 0.2),
               "MP0": device("pmos", 0.7), "MP1": device("pmos", 0.8)}
    pairs = cell_pairs(cell, devices, ROW)
    assert [(pair.p_device, pair.n_device, pair.p, pair.n, pair.column) for pair in pairs] == [
        ("MP0", "MN0", 70, 50, 510), ("MP1", "MN1", 80, 60, 580)]


def test_a_transistor_without_a_dual_is_paired_with_zero(tmp_path):
    cell = cell_file(tmp_path, "zt_nand2_1", "MN0:A & MN1:B & MN2:B", "MP0:A | MP1:B")
    devices = {"MN0": device("nmos", 0.5), "MN1": device("nmos", 0.6), "MN2": device("nmos", 0.4),
               "MP0": device("pmos", 0.7), "MP1": device("pmos", 0.8)}
    pairs = cell_pairs(cell, devices, ROW)
    assert [(pair.p_device, pair.n_device, pair.p, pair.n) for pair in pairs] == [
        ("MP0", "MN0", 70, 50), ("MP1", "MN1", 80, 60), ("", "MN2", 0, 40)]


def test_a_width_off_the_10_nm_grid_fails(tmp_path):
    cell = cell_file(tmp_path, "zt_nand2_1", "MN0:A & MN1:B", "MP0:A | MP1:B")
    devices = {"MN0": device("nmos", 0.505), "MN1": device("nmos", 0.6),
               "MP0": device("pmos", 0.7), "MP1": device("pmos", 0.8)}
    with pytest.raises(StepError, match="MN0 width 0.505 um is off the 10 nm grid"):
        cell_pairs(cell, devices, ROW)


def library_of(tmp_path, p_width):
    cell = cell_file(tmp_path, "zt_nand2_1", "MN0:A & MN1:B", "MP0:A | MP1:B")
    devices = {"MN0": device("nmos", 0.5), "MN1": device("nmos", 0.5),
               "MP0": device("pmos", p_width), "MP1": device("pmos", 0.5)}
    return [cell], {cell.name: {"devices": devices}}


def test_a_cell_as_wide_as_its_neighbour_passes(tmp_path):
    cells, records = library_of(tmp_path, 2.48)
    # Three columns of 0.51 um and the 0.51 um overhead make 2.04 um, or five sites.
    folded = fold.fold_library(cells, records, LIMITS, ROW, {"zt_nand2_1": 2400})
    entry = folded.cells["zt_nand2_1"]
    assert (entry["width"], entry["sites"]) == (2.4, 5)
    assert entry["devices"]["MP0"]["fingers"] == 2


def test_a_cell_one_site_wider_than_its_neighbour_fails(tmp_path):
    cells, records = library_of(tmp_path, 2.49)
    with pytest.raises(StepError, match="zt_nand2_1 folds to 2.88 um, wider than sg13g2_nand2_1 at 2.4 um"):
        fold.fold_library(cells, records, LIMITS, ROW, {"zt_nand2_1": 2400})


def test_the_library_plan_rounds_an_odd_fold(tmp_path):
    cells, records = library_of(tmp_path, 2.5)
    folded = fold.fold_library(cells, records, LIMITS, ROW, {"zt_nand2_1": 2880})
    entry = folded.cells["zt_nand2_1"]["devices"]["MP0"]
    assert (entry["fingers"], entry["finger_w"], entry["w"], entry["sized_w"]) == (3, 0.835, 2.505, 2.5)
    assert (folded.choice.p_height, folded.choice.n_height) == (124, 96)


# REPORT

def hand_fold():
    # The inverter takes one column and the nand2 three, since MP0 and MN0 share two. Four columns and two
    # overheads of 0.51 um make 3.06 um, and times the 3.78 um row that is 11.5668 um2.
    cells = {
        "zt_inv_1": {"width": 1.44, "neighbour": "sg13g2_inv_1", "neighbour_width": 1.44,
                     "devices": {"MN0": {"fingers": 1}, "MP0": {"fingers": 1}}},
        "zt_nand2_2": {"width": 2.4, "neighbour": "sg13g2_nand2_2", "neighbour_width": 2.88,
                       "devices": {"MN0": {"fingers": 2}, "MN1": {"fingers": 1},
                                   "MP0": {"fingers": 2}, "MP1": {"fingers": 1}}},
    }
    return fold.Folded(fold.Choice(3780 * 3060, 124, 96), [124, 62, 15], [96, 15], cells)


def test_report_of_a_hand_fold():
    lines = fold.report_text(hand_fold(), LIMITS, ROW).splitlines()
    assert lines[0] == "<!-- Generated by zitrim fold (make library) from zitrim/fold.py -->"
    assert ("The library folds at P 1.24 um and N 0.96 um, chosen from 3 P and 2 N candidates, "
            "for an estimate of 11.5668 um2 over 2 cells.") in lines
    assert "| P | 0.15 | 1.24 | 3 | 1.24 | 1.24, 0.62, 0.15 |" in lines
    assert "| N | 0.15 | 0.96 | 2 | 0.96 | 0.96, 0.15 |" in lines
    cells = [line for line in lines if line.startswith("| zt_")]
    assert cells == ["| zt_inv_1 | 1.44 | sg13g2_inv_1 | 1.44 | MN0 1, MP0 1 |",
                     "| zt_nand2_2 | 2.40 | sg13g2_nand2_2 | 2.88 | MN0 2, MN1 1, MP0 2, MP1 1 |"]


def test_report_lists_fingers_in_device_number_order():
    devices = {"MP0": {"fingers": 1}, "MN10": {"fingers": 2}, "MN2": {"fingers": 3}}
    assert fold.fingers_text(devices) == "MN2 3, MN10 2, MP0 1"


def test_report_gives_the_row_of_the_template():
    text = fold.report_text(hand_fold(), LIMITS, Row(height=2520, site=480, gate_clearance=400, overhead=620))
    assert "Our row is fixed at 2.52 um" in text
    assert "horizontal overhead of 0.62 um" in text and "gate clearance of 0.4 um" in text


# STEP

INVERTER = {"MN0": device("nmos", 0.31, 0.2), "MP0": device("pmos", 1.24)}


def sizing_record(build, devices=INVERTER):
    path = build / "sizing" / "zt_inv_1.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generator": "zitrim size", "cell": "zt_inv_1", "devices": devices}))


def step(build, *options):
    folder = build / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "cells" / "zt_inv_1.toml", folder)
    return main(["--build", str(build), "fold", "--template", str(ROOT / "cells" / "template.toml"),
                 "--cell-folder", str(folder), *options])


def test_step_writes_the_plan_the_report_and_the_folded_cdl(tmp_path):
    sizing_record(tmp_path)
    assert step(tmp_path) == 0
    report = (tmp_path / "doc" / "folding.md").read_text().splitlines()
    assert report[0] == "<!-- Generated by zitrim fold (make library) from zitrim/fold.py -->"
    assert [line for line in report if line.startswith("| zt_")] == [
        "| zt_inv_1 | 1.44 | sg13g2_inv_1 | 1.44 | MN0 1, MP0 1 |"]
    plan = json.loads((tmp_path / "sizing" / "folding.json").read_text())
    assert plan["generator"] == "zitrim fold" and plan["heights"] == {"p": 1.24, "n": 0.96}
    assert "larger P height" in plan["tie_break"]
    cdl = (tmp_path / "cdl" / "zt_inv_1.cdl").read_text()
    assert cdl.splitlines()[0] == "* Generated by zitrim fold"
    assert "MN0 Y A VSS VSS sg13_lv_nmos w=0.31u l=0.2u ng=1" in cdl


def test_step_fails_on_a_cell_wider_than_its_neighbour(tmp_path, capsys):
    sizing_record(tmp_path, {"MN0": device("nmos", 0.31, 0.2), "MP0": device("pmos", 1.25)})
    assert step(tmp_path) == 1
    assert "zt_inv_1 folds to 1.92 um, wider than sg13g2_inv_1 at 1.44 um" in capsys.readouterr().err
    assert not (tmp_path / "sizing" / "folding.json").exists()


@pytest.mark.parametrize("failure, message", [
    ("wider", "wider than sg13g2_inv_1"),
    ("unsized", "there is no sizing result"),
])
def test_a_failing_step_leaves_no_plan_or_report_of_an_earlier_run(tmp_path, capsys, failure, message):
    sizing_record(tmp_path)
    assert step(tmp_path) == 0
    outputs = [tmp_path / "sizing" / "folding.json", tmp_path / "doc" / "folding.md"]
    assert all(path.is_file() for path in outputs)
    if failure == "wider":
        sizing_record(tmp_path, {"MN0": device("nmos", 0.31, 0.2), "MP0": device("pmos", 1.25)})
    else:
        (tmp_path / "sizing" / "zt_inv_1.json").unlink()
    assert step(tmp_path) == 1
    assert message in capsys.readouterr().err
    assert not any(path.exists() for path in outputs)


def test_step_fails_without_a_template(tmp_path, capsys):
    sizing_record(tmp_path)
    assert main(["--build", str(tmp_path), "fold"]) == 1
    assert "missing; run zitrim template" in capsys.readouterr().err


def test_step_fails_without_a_sizing_result(tmp_path, capsys):
    assert step(tmp_path) == 1
    assert "there is no sizing result" in capsys.readouterr().err


def test_plan_of_another_generator_is_refused(tmp_path):
    sizing_record(tmp_path)
    assert step(tmp_path) == 0
    path = tmp_path / "sizing" / "folding.json"
    cell = load_cell(ROOT / "cells" / "zt_inv_1.toml")
    assert fold.read_plan(path, cell)["MP0"]["w"] == 1.24
    path.write_text(path.read_text().replace('"zitrim fold"', '"zitrim size"', 1))
    with pytest.raises(StepError, match="was not written by zitrim fold"):
        fold.read_plan(path, cell)


def test_a_balanced_set_at_the_row_maxima_folds_at_the_largest_heights():
    pairs = fold.read_widths(ROOT / "tests" / "cases" / "folding" / "balanced_maxima.txt", ROW, 130)
    choice, _, _ = fold.reduced(pairs, LIMITS, ROW)
    assert (choice.p_height, choice.n_height) == (LIMITS.p_largest, LIMITS.n_largest)
    # One, two and three fingers a side make six columns.
    assert choice.estimate == 3780 * (6 * 510 + 510)
