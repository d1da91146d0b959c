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

class Reading:
    def __init__(self, slowest, inside=True, worst=1.0):
        self.slow, self.within, self.far = slowest, inside, worst

    def inside(self):
        return self.within

    def slowest(self, corner):
        return self.slow

    def worst(self):
        return self.far


def entry(slowest, inside=True):
    return trim.Trimmed(None, SimpleNamespace(best=SimpleNamespace(reading=Reading(slowest, inside))), True, 1920)


def spread_figure(sigma, error=0.004, edge="fall"):
    return spread.Figure("zt_inv_1", "x", "0" * 64, "alone", "a_y", edge, spread.Spread(400, 1e-7, sigma, error, sigma, error))


KIT = [spread_figure(0.20), spread_figure(0.10, edge="rise")]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_candidate_with_an_edge_above_the_kit_is_passed_over_for_a_slower_one(order):
    fast, slow = entry(1e-7), entry(2e-7)
    measured = {id(fast): [spread_figure(0.25), spread_figure(0.05, edge="rise")],
                id(slow): [spread_figure(0.15), spread_figure(0.05, edge="rise")]}
    trimmed = [[fast, slow][index] for index in order]
    assert study.monte_carlo_choice(trimmed, measured, KIT) is slow


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_among_candidates_below_the_kit_the_faster_is_kept(order):
    fast, slow = entry(1e-7), entry(2e-7)
    measured = {id(fast): [spread_figure(0.15)], id(slow): [spread_figure(0.12)]}
    trimmed = [[fast, slow][index] for index in order]
    assert study.monte_carlo_choice(trimmed, measured, KIT) is fast


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_where_every_candidate_is_above_the_kit_the_least_above_is_kept(order):
    first, second = entry(1e-7), entry(2e-7)
    measured = {id(first): [spread_figure(0.30)], id(second): [spread_figure(0.26)]}
    trimmed = [[first, second][index] for index in order]
    assert study.monte_carlo_choice(trimmed, measured, KIT) is second


def test_an_undecided_edge_does_not_pass_a_candidate_over():
    only = entry(1e-7)
    assert study.monte_carlo_choice([only], {id(only): [spread_figure(0.205)]}, KIT) is only
