import math
from pathlib import Path

import pytest

from zitrim import bench, kit, prediction, size, spread
from zitrim.cells import load_cells
from zitrim.errors import StepError
from zitrim.prediction import Fit

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CDL = ROOT / "cdl"
MODELS = ROOT / "models"
TT = prediction.TYPICAL


@pytest.fixture(scope="module")
def described():
    names = ["zt_inv_1", "zt_nand2_1", "zt_clkbuf_2", "zt_dfrbp_1"]
    return {cell.name: cell for cell in load_cells(CELLS, names)}


@pytest.fixture(scope="module")
def fits():
    return size.read_fits(MODELS)


def cdl_lines(name):
    return spread.spice_lines((CDL / f"{name}.cdl").read_text(), f"{name}.cdl")


@pytest.fixture(scope="module")
def kit_nand_lines():
    text = Path(kit.stdcell_cdl()).read_text(errors="replace")
    return spread.spice_lines(spread.subcircuit_text(text, "sg13g2_nand2_1", "the kit's CDL"), "sg13g2_nand2_1")


# FIT

COEFFICIENTS = {"lone": 1.2, "stack": 0.8, "opposing": 0.3}
ROWS = [
    {"lone": 0.0153, "stack": 0.0071, "opposing": 0.1169},
    {"lone": 0.1593, "stack": 0.0042, "opposing": 0.0069},
    {"lone": 0.0210, "stack": 0.0412, "opposing": 0.0350},
    {"lone": 0.0038, "stack": 0.0934, "opposing": 0.0117},
    {"lone": 0.0871, "stack": 0.0233, "opposing": 0.0026},
    {"lone": 0.0402, "stack": 0.0605, "opposing": 0.0821},
    {"lone": 0.0054, "stack": 0.1288, "opposing": 0.0203},
    {"lone": 0.1120, "stack": 0.0011, "opposing": 0.0519},
]

# An inverter has no stack and a nand's series fall no lone device, so real edges carry zero terms
SPARSE_ROWS = [
    {"lone": 0.0153, "stack": 0.0, "opposing": 0.1169},
    {"lone": 0.1593, "stack": 0.0, "opposing": 0.0069},
    {"lone": 0.0210, "stack": 0.0412, "opposing": 0.0350},
    {"lone": 0.0, "stack": 0.0934, "opposing": 0.0117},
    {"lone": 0.0871, "stack": 0.0233, "opposing": 0.0},
    {"lone": 0.0402, "stack": 0.0605, "opposing": 0.0821},
    {"lone": 0.0054, "stack": 0.1288, "opposing": 0.0203},
    {"lone": 0.1120, "stack": 0.0071, "opposing": 0.0519},
]
SPARSE_FAILURE = ("fit tries the lone term by itself first, and its prediction for the row with lone 0, stack "
                  "0.0934 and opposing 0.0117 is zero, so Fit.predict raises 'no positive variance' out of the "
                  "whole fit instead of the subset being passed over")


def exact_sigmas(rows, coefficients=COEFFICIENTS):
    return [math.sqrt(sum(coefficients[name] * row[name] for name in prediction.TERMS)) for row in rows]


@pytest.mark.parametrize("count", [len(ROWS), 6])
def test_the_fit_recovers_known_coefficients(count):
    rows = ROWS[:count]
    found = prediction.fit(rows, exact_sigmas(rows))
    assert found.coefficients == pytest.approx(COEFFICIENTS, abs=1e-6)
    assert found.points == count
    assert found.rms_error < 1e-9
    assert abs(found.worst_error) < 1e-9


@pytest.mark.xfail(strict=True, reason=SPARSE_FAILURE)
def test_the_fit_recovers_known_coefficients_from_edges_with_zero_terms():
    found = prediction.fit(SPARSE_ROWS, exact_sigmas(SPARSE_ROWS))
    assert found.coefficients == pytest.approx(COEFFICIENTS, abs=1e-6)


@pytest.mark.xfail(strict=True, reason="the terms of zt_inv_1 and the kit's sg13g2_nand2_1 hold a zero in every "
                                       "row (stack 0 on the inverter, lone 0 on the nand's fall), so the fit "
                                       "that calibration_points feeds fails in Fit.predict with 'no positive "
                                       "variance'")
def test_the_fit_of_inverter_and_nand_edges_recovers_known_coefficients(described, fits, kit_nand_lines):
    rows = []
    for name, lines, by_gate in (("zt_inv_1", cdl_lines("zt_inv_1"), False),
                                 ("zt_nand2_1", kit_nand_lines, True)):
        cell = described[name]
        widths, lengths = prediction.netlist_sizes(cell, lines, name, by_gate=by_gate)
        rows += [prediction.edge_terms(cell, fits, widths, lengths, arc, edge)
                 for arc in bench.bench_arcs(cell) for edge in spread.EDGES]
    assert len(rows) == 6
    found = prediction.fit(rows, exact_sigmas(rows))
    assert found.coefficients == pytest.approx(COEFFICIENTS, abs=1e-6)


def test_the_fit_drops_a_term_that_no_row_carries():
    rows = [{**row, "stack": 0.0} for row in ROWS]
    found = prediction.fit(rows, exact_sigmas(rows))
    assert found.coefficients == pytest.approx({"lone": 1.2, "stack": 0.0, "opposing": 0.3}, abs=1e-6)


def test_the_fitted_points_are_predicted_back():
    sigmas = exact_sigmas(ROWS)
    found = prediction.fit(ROWS, sigmas)
    assert [found.predict(row) for row in ROWS] == pytest.approx(sigmas, rel=1e-9)


def test_a_fit_of_fewer_than_six_edges_fails():
    rows = ROWS[:5]
    with pytest.raises(StepError, match="needs at least 6 edges, not 5"):
        prediction.fit(rows, exact_sigmas(rows))


@pytest.mark.parametrize("value", [0.0, -0.2, math.nan, math.inf])
def test_a_fit_with_a_spread_that_is_no_spread_fails(value):
    sigmas = exact_sigmas(ROWS)
    sigmas[3] = value
    with pytest.raises(StepError, match="must be a positive number"):
        prediction.fit(ROWS, sigmas)


@pytest.mark.parametrize("rows, sigmas", [
    pytest.param(ROWS, exact_sigmas(ROWS)[:-1], id="fewer-spreads"),
    pytest.param(ROWS[:-1], exact_sigmas(ROWS), id="fewer-rows"),
])
def test_rows_and_spreads_of_unequal_count_fail(rows, sigmas):
    with pytest.raises(StepError, match=f"{len(rows)} edges of terms cannot be fitted to {len(sigmas)} spreads"):
        prediction.fit(rows, sigmas)


def test_a_prediction_of_known_terms():
    fitted = Fit(COEFFICIENTS, 8, 0.0, 0.0)
    assert fitted.predict({"lone": 0.01, "stack": 0.02, "opposing": 0.1}) == pytest.approx(math.sqrt(0.058))


@pytest.mark.parametrize("coefficients, terms", [
    pytest.param(COEFFICIENTS, {"lone": 0.0, "stack": 0.0, "opposing": 0.0}, id="no-terms"),
    pytest.param({"lone": 0.0, "stack": 0.8, "opposing": 0.0}, {"lone": 0.02, "stack": 0.0, "opposing": 0.1},
                 id="terms-outside-the-fit"),
])
def test_a_prediction_of_zero_variance_fails(coefficients, terms):
    with pytest.raises(StepError, match="no positive variance"):
        Fit(coefficients, 8, 0.0, 0.0).predict(terms)


# SIZES OF A NETLIST

@pytest.mark.parametrize("text, steps", [
    ("740.00n", 74), ("1.12u", 112), ("130.00n", 13), ("0.2u", 20), ("1.24U", 124), ("3.8e-07", 38),
])
def test_a_size_reads_in_10_nm_steps(text, steps):
    assert prediction.value_of(text, "w") == steps


@pytest.mark.parametrize("text", ["745n", "0.125u", "0", "-740n", "1e-12"])
def test_a_size_off_the_grid_fails(text):
    with pytest.raises(StepError, match=f"'{text}' is not a whole number of 10 nm steps"):
        prediction.value_of(text, "MN0 w")


@pytest.mark.parametrize("text", ["", "u", "abc", "1.12x", "740.00nm", "1,12u"])
def test_a_garbled_size_fails(text):
    with pytest.raises(StepError, match=f"'{text}' is no size"):
        prediction.value_of(text, "MN0 w")


@pytest.mark.xfail(strict=True, reason="value_of('inf') and value_of('1e400u') reach round(inf) and raise "
                                       "OverflowError instead of a StepError")
@pytest.mark.parametrize("text", ["inf", "1e400u"])
def test_an_infinite_size_fails(text):
    with pytest.raises(StepError):
        prediction.value_of(text, "MN0 w")


def test_our_netlist_is_read_by_device_name(described):
    assert prediction.netlist_sizes(described["zt_inv_1"], cdl_lines("zt_inv_1"), "zt_inv_1.cdl") == \
        ({"MN0": 38, "MP0": 124}, {"nmos": 20, "pmos": 20})


def test_our_nand_keeps_its_own_widths_and_lengths(described):
    assert prediction.netlist_sizes(described["zt_nand2_1"], cdl_lines("zt_nand2_1"), "zt_nand2_1.cdl") == \
        ({"MN0": 69, "MN1": 87, "MP0": 124, "MP1": 124}, {"nmos": 20, "pmos": 30})


def test_the_kit_nand_maps_onto_ours_by_gate(described, kit_nand_lines):
    assert prediction.netlist_sizes(described["zt_nand2_1"], kit_nand_lines, "sg13g2_nand2_1", by_gate=True) == \
        ({"MN0": 74, "MN1": 74, "MP0": 112, "MP1": 112}, {"nmos": 13, "pmos": 13})


def test_a_device_on_another_gate_than_described_fails(described):
    lines = [line.replace("XMN0 Y A ", "XMN0 Y B ") for line in cdl_lines("zt_nand2_1")]
    with pytest.raises(StepError, match="MN0 is a nmos device on B, not a nmos device on A"):
        prediction.netlist_sizes(described["zt_nand2_1"], lines, "zt_nand2_1.cdl")


def test_a_kit_cell_without_a_device_on_a_described_gate_fails(described, kit_nand_lines):
    lines = [line.replace("XMP1 Y B ", "XMP1 Y A ") for line in kit_nand_lines]
    with pytest.raises(StepError, match="no single pmos device on A stands for MP0"):
        prediction.netlist_sizes(described["zt_nand2_1"], lines, "sg13g2_nand2_1", by_gate=True)


def test_two_lengths_for_one_type_fail(described):
    lines = [line.replace("w=0.87u l=0.2u", "w=0.87u l=0.3u") for line in cdl_lines("zt_nand2_1")]
    with pytest.raises(StepError, match="the nmos devices do not share one length"):
        prediction.netlist_sizes(described["zt_nand2_1"], lines, "zt_nand2_1.cdl")


@pytest.mark.parametrize("old, new, message", [
    pytest.param("l=0.2u ", "", "MN0 has no w or l", id="no-length"),
    pytest.param("w=0.38u", "w=0.385u", "'0.385u' is not a whole number", id="width-off-grid"),
])
def test_a_device_with_a_bad_size_fails(described, old, new, message):
    lines = [line.replace(old, new) if line.startswith("XMN0") else line for line in cdl_lines("zt_inv_1")]
    with pytest.raises(StepError, match=message):
        prediction.netlist_sizes(described["zt_inv_1"], lines, "zt_inv_1.cdl")


# EDGE TERMS

@pytest.fixture(scope="module")
def inverter_terms(described, fits):
    """The inverter at its committed sizes, with the terms of each edge."""
    cell = described["zt_inv_1"]
    widths, lengths = prediction.netlist_sizes(cell, cdl_lines("zt_inv_1"), "zt_inv_1.cdl")
    arc = bench.bench_arcs(cell)[0]
    terms = {edge: prediction.edge_terms(cell, fits, widths, lengths, arc, edge) for edge in spread.EDGES}
    return widths, lengths, terms


def device_sigma(fits, kind, width, length):
    return size.device_current(fits[TT][kind], width, length).sigma


def test_the_inverter_fall_is_the_nmos_spread_alone(fits, inverter_terms):
    widths, lengths, terms = inverter_terms
    nmos = device_sigma(fits, "nmos", widths["MN0"], lengths["nmos"])
    pmos = device_sigma(fits, "pmos", widths["MP0"], lengths["pmos"])
    assert abs(nmos - pmos) > 0.1
    assert terms["fall"]["lone"] == pytest.approx(nmos ** 2, rel=1e-12)
    assert terms["fall"]["stack"] == 0.0


def test_the_inverter_rise_is_the_pmos_spread_alone(fits, inverter_terms):
    widths, lengths, terms = inverter_terms
    pmos = device_sigma(fits, "pmos", widths["MP0"], lengths["pmos"])
    assert terms["rise"]["lone"] == pytest.approx(pmos ** 2, rel=1e-12)
    assert terms["rise"]["stack"] == 0.0


def test_the_fall_is_opposed_by_the_pmos_device(fits, inverter_terms):
    widths, lengths, terms = inverter_terms
    typical = fits[TT]

    # Four kit inverters of 0.74 and 1.12 um at 0.13 um load Y, and the kit's P device drives the rising A
    delay = 4 * (0.74 + 1.12) * 0.13 / math.exp(size.device_current(typical["nmos"], 38, 20).mean)
    ramp = (0.38 + 1.24) * 0.2 / math.exp(size.device_current(typical["pmos"], 112, 13).mean)
    fight = device_sigma(fits, "pmos", widths["MP0"], lengths["pmos"])
    assert terms["fall"]["opposing"] == pytest.approx(fight ** 2 * ramp / delay, rel=1e-9)


def test_the_rise_is_opposed_by_the_nmos_device(fits, inverter_terms):
    widths, lengths, terms = inverter_terms
    typical = fits[TT]
    delay = 4 * (0.74 + 1.12) * 0.13 / math.exp(size.device_current(typical["pmos"], 124, 20).mean)
    ramp = (0.38 + 1.24) * 0.2 / math.exp(size.device_current(typical["nmos"], 74, 13).mean)
    fight = device_sigma(fits, "nmos", widths["MN0"], lengths["nmos"])
    assert terms["rise"]["opposing"] == pytest.approx(fight ** 2 * ramp / delay, rel=1e-9)


def test_the_nand_series_edge_counts_as_a_stack(described, fits, kit_nand_lines):
    cell = described["zt_nand2_1"]
    widths, lengths = prediction.netlist_sizes(cell, kit_nand_lines, "sg13g2_nand2_1", by_gate=True)
    arc = bench.bench_arcs(cell)[0]
    fall = prediction.edge_terms(cell, fits, widths, lengths, arc, "fall")
    rise = prediction.edge_terms(cell, fits, widths, lengths, arc, "rise")
    assert fall["lone"] == 0.0 and fall["stack"] > 0
    assert rise["stack"] == 0.0
    assert rise["lone"] == pytest.approx(device_sigma(fits, "pmos", 112, 13) ** 2, rel=1e-12)


# EDGE STAGES

def outputs_of(cell, steps):
    return [cell.stages[step.index].output for step in steps]


@pytest.mark.parametrize("edge", spread.EDGES)
def test_the_clock_buffer_takes_each_edge_through_two_stages(described, edge):
    cell = described["zt_clkbuf_2"]
    steps = prediction.edge_stages(cell, bench.bench_arcs(cell)[0], edge)
    assert outputs_of(cell, steps) == ["an", "X"]
    assert steps[-1].after["X"] == (1 if edge == "rise" else 0)
    assert steps[-1].before["X"] == 1 - steps[-1].after["X"]


@pytest.mark.parametrize("edge, chain", [
    ("rise", ["b", "iq", "iqn", "Q"]),
    ("fall", ["c", "iqn", "Q"]),
])
def test_the_flip_flop_q_takes_each_edge_along_a_chain_from_the_clock(described, edge, chain):
    cell = described["zt_dfrbp_1"]
    arc = next(arc for arc in bench.bench_arcs(cell) if arc.output == "Q")
    steps = prediction.edge_stages(cell, arc, edge)
    assert outputs_of(cell, steps) == chain
    assert (steps[0].before["CLK"], steps[0].after["CLK"]) == (0, 1)
    assert steps[-1].after["Q"] == (1 if edge == "rise" else 0)


def test_an_arc_whose_side_state_blocks_it_never_takes_its_edge(described):
    cell = described["zt_nand2_1"]
    blocked = bench.BenchArc("a_y", "A", "Y", (("B", 0),), "negative")
    with pytest.raises(StepError, match=r"A to Y \(B=0\) never makes Y rise"):
        prediction.edge_stages(cell, blocked, "rise")
