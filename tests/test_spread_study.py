import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from zitrim import spread, study, trim
from zitrim.cells import load_cells
from zitrim.errors import StepError

ROOT = Path(__file__).resolve().parent.parent


def figure(netlist, digest, cell="zt_inv_1", column="alone", edge="rise"):
    return spread.Figure(cell, netlist, digest, column, "a_y", edge,
                         spread.Spread(400, 1e-7, 0.12, 0.005, 0.118, 0.004))


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the committed CDL of zt_inv_1 and a made-up extracted netlist, with a record of both."""
    (tmp_path / "cdl").mkdir()
    shutil.copy(ROOT / "cdl" / "zt_inv_1.cdl", tmp_path / "cdl" / "zt_inv_1.cdl")
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / "zt_inv_1.spice").write_text(".subckt zt_inv_1 Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.38u "
                                              "l=0.2u\nX1 Y A VDD VDD sg13_lv_pmos w=1.24u l=0.2u\n.ends\n")
    cells = {cell.name: cell for cell in load_cells(ROOT / "cells", ["zt_inv_1"])}
    kit_netlist = spread.kit_netlist(cells["zt_inv_1"])
    figures = (figure("cdl/zt_inv_1.cdl", spread.file_hash(tmp_path / "cdl" / "zt_inv_1.cdl")),
               figure("build/extracted/zt_inv_1.spice", spread.file_hash(extracted / "zt_inv_1.spice")),
               figure("zitrim size: zt_inv_1 at L 0.2 um (N) and 0.2 um (P)", "0" * 64))
    record = spread.Record({"lone": 1.0, "stack": 1.0, "ramped": 0.3, "opposing": 0.5, "behind": 0.1}, 12, 0.1, 0.2,
                           (figure(kit_netlist.source, kit_netlist.digest),), (), figures)
    path = tmp_path / "spread.toml"
    path.write_text(spread.record_text(record))
    monkeypatch.chdir(tmp_path)
    return cells, path, tmp_path


def test_a_study_of_the_netlists_as_they_are_reads(project):
    cells, path, _ = project
    assert len(study.read_study(cells, path).figures) == 3


@pytest.mark.parametrize("changed", ["cdl/zt_inv_1.cdl", "build/extracted/zt_inv_1.spice"])
def test_a_netlist_changed_after_the_study_fails_the_read(project, changed):
    cells, path, folder = project
    target = folder / changed
    target.write_text(target.read_text().replace(".ends", "Cextra Y VSS 1f\n.ends").replace(".ENDS", "Cextra Y VSS 1f\n.ENDS"))
    with pytest.raises(StepError, match="has changed since its spread was measured"):
        study.read_study(cells, path)


def test_a_netlist_gone_since_the_study_fails_the_read(project):
    cells, path, folder = project
    (folder / "build" / "extracted" / "zt_inv_1.spice").unlink()
    with pytest.raises(StepError, match="missing"):
        study.read_study(cells, path)


def test_a_kit_neighbour_changed_since_the_study_fails_the_read(project, monkeypatch):
    cells, path, _ = project
    real = spread.kit_netlist

    def moved(cell, where=None):
        found = real(cell, where)
        return spread.Netlist(found.cell, found.lines, found.source, "f" * 64)

    monkeypatch.setattr(spread, "kit_netlist", moved)
    with pytest.raises(StepError, match="sg13g2_inv_1 has changed"):
        study.read_study(cells, path)


# CHOICE BY MONTE CARLO

WINDOW = (0.8, 1.25)


class Reading:
    def __init__(self, slowest, low, high):
        self.slow, self.low, self.high = slowest, low, high

    def inside(self, band=trim.BAND):
        return trim.inside(self.low, self.high, band)

    def slowest(self, corner):
        return self.slow

    def worst(self):
        return max(-math.log(self.low), math.log(self.high))


def entry(slowest, low=0.95, high=1.05, fits=True):
    return trim.Trimmed(None, SimpleNamespace(best=SimpleNamespace(reading=Reading(slowest, low, high))), fits, 1920)


def spread_figure(sigma, error=0.004, edge="fall"):
    return spread.Figure("zt_inv_1", "x", "0" * 64, "alone", "a_y", edge, spread.Spread(400, 1e-7, sigma, error, sigma, error))


KIT = [spread_figure(0.20), spread_figure(0.10, edge="rise")]
ABOVE, BELOW = [spread_figure(0.25)], [spread_figure(0.15)]


def chosen(first, second, measured):
    """The choice with the candidates in both orders, which must agree."""
    forward = study.monte_carlo_choice([first, second], measured, KIT, WINDOW)
    backward = study.monte_carlo_choice([second, first], measured, KIT, WINDOW)
    assert forward is backward
    return forward


def test_a_candidate_with_an_edge_above_the_kit_is_passed_over_for_a_slower_one():
    fast, slow = entry(1e-7), entry(2e-7)
    assert chosen(fast, slow, {id(fast): ABOVE, id(slow): BELOW}) is slow


def test_among_candidates_below_the_kit_the_faster_is_kept():
    fast, slow = entry(1e-7), entry(2e-7)
    assert chosen(fast, slow, {id(fast): BELOW, id(slow): [spread_figure(0.12)]}) is fast


def test_a_candidate_inside_the_window_and_below_the_kit_is_kept_over_one_inside_the_band_above_it():
    window, band = entry(2e-7, 0.81, 1.1), entry(1e-7)
    assert chosen(window, band, {id(window): BELOW, id(band): ABOVE}) is window


def test_balance_comes_before_spread():
    balanced, lopsided = entry(2e-7, 0.85, 1.2), entry(1e-7, 0.7, 1.4)
    assert chosen(balanced, lopsided, {id(balanced): ABOVE, id(lopsided): BELOW}) is balanced


def test_outside_the_window_the_one_nearest_it_is_kept():
    near, far = entry(2e-7, 0.78, 1.2), entry(1e-7, 0.6, 1.1)
    assert chosen(near, far, {id(near): ABOVE, id(far): BELOW}) is near


def test_a_candidate_that_monte_carlo_did_not_measure_counts_as_above_the_kit():
    measured, unmeasured = entry(2e-7), entry(1e-7)
    assert chosen(measured, unmeasured, {id(measured): BELOW}) is measured


def test_an_undecided_edge_does_not_pass_a_candidate_over():
    undecided, slow = entry(1e-7), entry(2e-7)
    assert chosen(undecided, slow, {id(undecided): [spread_figure(0.205)], id(slow): BELOW}) is undecided


def test_a_candidate_that_does_not_fit_is_never_kept():
    unfit, fitting = entry(1e-7, fits=False), entry(2e-7, 0.6, 1.6)
    assert chosen(unfit, fitting, {id(unfit): BELOW, id(fitting): ABOVE}) is fitting
    with pytest.raises(StepError, match="no trimmed candidate folds"):
        study.monte_carlo_choice([unfit], {id(unfit): BELOW}, KIT, WINDOW)


# STAGE RECORDS

def stage_record(samples=3, count=3):
    return {"cell": "zt_inv_1", "netlist": "cdl/zt_inv_1.cdl", "hash": "a" * 64, "alone": True, "samples": samples,
            "delays": {"a_y": {"rise": [1e-7, 1.1e-7, 1.2e-7][:count], "fall": [2e-7, 2.1e-7, 1.9e-7][:count]}}}


def test_a_stage_file_reads_back(tmp_path):
    study.write_records(tmp_path, "kit", [stage_record()])
    assert study.read_records(tmp_path, "kit") == [stage_record()]


@pytest.mark.parametrize("text", ["", "[]", "{\"cell\": 1}", "[{\"cell\": \"zt_inv_1\"}]", "[1, 2"])
def test_a_missing_empty_or_garbled_stage_file_fails(tmp_path, text):
    path = study.stage_file(tmp_path, "kit")
    path.parent.mkdir(parents=True)
    if text:
        path.write_text(text)
    with pytest.raises(StepError):
        study.read_records(tmp_path, "kit")


def test_an_edge_with_fewer_samples_than_its_record_says_fails():
    with pytest.raises(StepError, match="holds no 3 samples"):
        study.spreads_of(stage_record(count=2))


def test_a_stage_record_is_refused_when_its_netlist_has_moved(project):
    cells, _, folder = project
    netlist = spread.file_netlist(cells["zt_inv_1"], "cdl/zt_inv_1.cdl")
    record = {**stage_record(), "hash": netlist.digest}
    assert study.checked([record], [netlist], "study") == [(netlist, record)]
    with pytest.raises(StepError, match="has changed since the study stage measured it"):
        study.checked([{**record, "hash": "b" * 64}], [netlist], "study")
    with pytest.raises(StepError, match="holds 2 studies, where 1 are asked for"):
        study.checked([record, record], [netlist], "study")
    with pytest.raises(StepError, match="not among its netlists"):
        study.checked([{**record, "netlist": "cdl/zt_inv_2.cdl"}], [netlist], "study")
