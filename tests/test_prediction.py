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

COEFFICIENTS = {"lone": 1.2, "stack": 0.8, "ramped": 0.4, "opposing": 0.3, "behind": 0.1}
ROWS = [
    {"lone": 0.0153, "stack": 0.0071, "ramped": 0.0301, "opposing": 0.1169, "behind": 0.0020},
    {"lone": 0.1593, "stack": 0.0042, "ramped": 0.0015, "opposing": 0.0069, "behind": 0.0311},
    {"lone": 0.0210, "stack": 0.0412, "ramped": 0.0222, "opposing": 0.0350, "behind": 0.0007},
    {"lone": 0.0038, "stack": 0.0934, "ramped": 0.0049, "opposing": 0.0117, "behind": 0.0150},
    {"lone": 0.0871, "stack": 0.0233, "ramped": 0.0410, "opposing": 0.0026, "behind": 0.0042},
    {"lone": 0.0402, "stack": 0.0605, "ramped": 0.0087, "opposing": 0.0821, "behind": 0.0260},
    {"lone": 0.0054, "stack": 0.1288, "ramped": 0.0133, "opposing": 0.0203, "behind": 0.0098},
    {"lone": 0.1120, "stack": 0.0011, "ramped": 0.0271, "opposing": 0.0519, "behind": 0.0001},
    {"lone": 0.0301, "stack": 0.0520, "ramped": 0.0002, "opposing": 0.0044, "behind": 0.0185},
    {"lone": 0.0665, "stack": 0.0180, "ramped": 0.0358, "opposing": 0.0612, "behind": 0.0033},
]

# An inverter has no stack, a nand's series fall no lone device and a single stage nothing behind it,
# so real edges carry zero terms
SPARSE_ROWS = [
    {"lone": 0.0153, "stack": 0.0, "ramped": 0.0301, "opposing": 0.1169, "behind": 0.0},
    {"lone": 0.1593, "stack": 0.0, "ramped": 0.0015, "opposing": 0.0069, "behind": 0.0},
    {"lone": 0.0210, "stack": 0.0412, "ramped": 0.0222, "opposing": 0.0350, "behind": 0.0007},
    {"lone": 0.0, "stack": 0.0934, "ramped": 0.0049, "opposing": 0.0117, "behind": 0.0150},
    {"lone": 0.0871, "stack": 0.0233, "ramped": 0.0410, "opposing": 0.0, "behind": 0.0},
    {"lone": 0.0402, "stack": 0.0605, "ramped": 0.0087, "opposing": 0.0821, "behind": 0.0260},
    {"lone": 0.0054, "stack": 0.1288, "ramped": 0.0133, "opposing": 0.0203, "behind": 0.0},
    {"lone": 0.1120, "stack": 0.0071, "ramped": 0.0271, "opposing": 0.0519, "behind": 0.0},
    {"lone": 0.0, "stack": 0.0520, "ramped": 0.0002, "opposing": 0.0044, "behind": 0.0185},
    {"lone": 0.0665, "stack": 0.0, "ramped": 0.0358, "opposing": 0.0612, "behind": 0.0033},
]


def exact_sigmas(rows, coefficients=COEFFICIENTS):
    return [math.sqrt(sum(coefficients[name] * row[name] for name in prediction.TERMS)) for row in rows]


@pytest.mark.parametrize("count", [len(ROWS), 8])
def test_the_fit_recovers_known_coefficients(count):
    rows = ROWS[:count]
    found = prediction.fit(rows, exact_sigmas(rows))
    assert found.coefficients == pytest.approx(COEFFICIENTS, abs=1e-6)
    assert found.points == count
    assert found.rms_error < 1e-9
    assert abs(found.worst_error) < 1e-9


def test_the_fit_recovers_known_coefficients_from_edges_with_zero_terms():
    found = prediction.fit(SPARSE_ROWS, exact_sigmas(SPARSE_ROWS))
    assert found.coefficients == pytest.approx(COEFFICIENTS, abs=1e-6)


def test_the_fit_of_inverter_gate_and_buffer_edges_recovers_known_coefficients(described, fits):
    rows = []
    text = Path(kit.stdcell_cdl()).read_text(errors="replace")
    for name, neighbour in (("zt_inv_1", "sg13g2_inv_1"), ("zt_nand2_1", "sg13g2_nand2_1"),
                            ("zt_clkbuf_2", None)):
        cell = described[name]
        if neighbour:
            lines = spread.spice_lines(spread.subcircuit_text(text, neighbour, "the kit's CDL"), neighbour)
            widths, lengths = prediction.netlist_sizes(cell, lines, neighbour, by_gate=True)
        else:
            widths, lengths = prediction.netlist_sizes(cell, cdl_lines(name), name)
        rows += [prediction.edge_terms(cell, fits, widths, lengths, arc, edge)
                 for arc in bench.bench_arcs(cell) for edge in spread.EDGES]
    rows.append(prediction.edge_terms(described["zt_inv_1"], fits, {"MN0": 38, "MP0": 124},
                                      {"nmos": 20, "pmos": 20}, bench.bench_arcs(described["zt_inv_1"])[0], "fall"))
    rows.append(prediction.edge_terms(described["zt_inv_1"], fits, {"MN0": 50, "MP0": 100},
                                      {"nmos": 50, "pmos": 30}, bench.bench_arcs(described["zt_inv_1"])[0], "rise"))
    assert len(rows) == 10
    found = prediction.fit(rows, exact_sigmas(rows))
    assert found.coefficients == pytest.approx(COEFFICIENTS, abs=1e-6)


def test_the_fit_drops_a_term_that_no_row_carries():
    rows = [{**row, "stack": 0.0} for row in ROWS]
    found = prediction.fit(rows, exact_sigmas(rows))
    assert found.coefficients == pytest.approx({**COEFFICIENTS, "stack": 0.0}, abs=1e-6)


def test_the_fitted_points_are_predicted_back():
    sigmas = exact_sigmas(ROWS)
    found = prediction.fit(ROWS, sigmas)
    assert [found.predict(row) for row in ROWS] == pytest.approx(sigmas, rel=1e-9)


def test_a_fit_of_fewer_than_eight_edges_fails():
    rows = ROWS[:7]
    with pytest.raises(StepError, match="needs at least 8 edges, not 7"):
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
    terms = {"lone": 0.01, "stack": 0.02, "ramped": 0.05, "opposing": 0.1, "behind": 0.2}
    assert fitted.predict(terms) == pytest.approx(math.sqrt(0.012 + 0.016 + 0.02 + 0.03 + 0.02))


NO_TERMS = dict.fromkeys(prediction.TERMS, 0.0)


@pytest.mark.parametrize("coefficients, terms", [
    pytest.param(COEFFICIENTS, NO_TERMS, id="no-terms"),
    pytest.param({**NO_TERMS, "stack": 0.8}, {**NO_TERMS, "lone": 0.02, "opposing": 0.1}, id="terms-outside-the-fit"),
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


@pytest.mark.parametrize("multiplier", ["m=1", "m=1.0"])
def test_a_multiplier_of_one_is_read(described, multiplier):
    lines = [line + f" {multiplier}" if line.startswith("XMN0") else line for line in cdl_lines("zt_inv_1")]
    assert prediction.netlist_sizes(described["zt_inv_1"], lines, "zt_inv_1.cdl")[0]["MN0"] == 38


@pytest.mark.parametrize("old, new, message", [
    pytest.param("l=0.2u ", "", "MN0 has no w or l", id="no-length"),
    pytest.param("ng=1", "ng=1 m=2", "MN0 has m=2", id="multiplier"),
    pytest.param("w=0.38u", "w=0.385u", "'0.385u' is not a whole number", id="width-off-grid"),
])
def test_a_device_with_a_bad_size_fails(described, old, new, message):
    lines = [line.replace(old, new) if line.startswith("XMN0") else line for line in cdl_lines("zt_inv_1")]
    with pytest.raises(StepError, match=message):
        prediction.netlist_sizes(described["zt_inv_1"], lines, "zt_inv_1.cdl")


# EDGE TERMS

INVERTER = Path(__file__).resolve().parent / "cases" / "spread" / "inverter.cdl"


@pytest.fixture(scope="module")
def inverter_parts(described, fits):
    """The fixed inverter of the spread cases, with the stage of each edge."""
    cell = described["zt_inv_1"]
    lines = spread.spice_lines(INVERTER.read_text(), INVERTER.name)
    widths, lengths = prediction.netlist_sizes(cell, lines, INVERTER.name)
    arc = bench.bench_arcs(cell)[0]
    parts = {edge: prediction.stage_parts(cell, fits, widths, lengths, arc, edge) for edge in spread.EDGES}
    return widths, lengths, parts


def device_sigma(fits, kind, width, length):
    return size.device_current(fits[TT][kind], width, length).sigma


def test_the_inverter_sizes_are_those_of_the_case(inverter_parts):
    widths, lengths, _ = inverter_parts
    assert (widths, lengths) == ({"MN0": 38, "MP0": 124}, {"nmos": 20, "pmos": 20})


def test_the_inverter_fall_switches_through_the_nmos_device_alone(fits, inverter_parts):
    _, _, parts = inverter_parts
    nmos, pmos = device_sigma(fits, "nmos", 38, 20), device_sigma(fits, "pmos", 124, 20)
    assert abs(nmos - pmos) > 0.1
    (fall,) = parts["fall"]
    assert fall.lone and fall.own == pytest.approx(nmos, rel=1e-12)
    assert fall.fight == pytest.approx(pmos, rel=1e-12)


def test_the_inverter_rise_switches_through_the_pmos_device_alone(fits, inverter_parts):
    _, _, parts = inverter_parts
    (rise,) = parts["rise"]
    assert rise.lone and rise.own == pytest.approx(device_sigma(fits, "pmos", 124, 20), rel=1e-12)
    assert rise.fight == pytest.approx(device_sigma(fits, "nmos", 38, 20), rel=1e-12)


@pytest.mark.parametrize("edge, switching, driving", [("fall", "nmos", "pmos"), ("rise", "pmos", "nmos")])
def test_the_delay_and_ramp_of_an_inverter_edge_by_hand(fits, inverter_parts, edge, switching, driving):
    _, _, parts = inverter_parts
    typical = fits[TT]
    width = {"nmos": 38, "pmos": 124}[switching]

    # Four kit inverters of 0.74 and 1.12 um at 0.13 um load Y, and the kit's opposite device drives A
    delay = 4 * (0.74 + 1.12) * 0.13 / math.exp(size.device_current(typical[switching], width, 20).mean)
    ramp = (0.38 + 1.24) * 0.2 / math.exp(size.device_current(typical[driving], {"nmos": 74, "pmos": 112}[driving],
                                                                   13).mean)
    (part,) = parts[edge]
    assert part.delay == pytest.approx(delay, rel=1e-9)
    assert part.ramp == pytest.approx(ramp, rel=1e-9)


def test_the_terms_of_one_stage_by_hand():
    part = prediction.StagePart(delay=2.0, own=0.3, lone=True, fight=0.2, ramp=1.0)
    terms = prediction.terms_of([part])
    assert terms["lone"] == pytest.approx(0.09 / 1.5 ** 2)
    assert terms["stack"] == 0.0
    assert terms["ramped"] == pytest.approx(0.09 * (0.5 / 1.5) ** 2)
    assert terms["opposing"] == pytest.approx(0.04 * 0.5 / 1.5 ** 2)
    assert terms["behind"] == 0.0


def test_the_terms_of_two_stages_weigh_each_by_its_share_of_the_edge():
    first = prediction.StagePart(delay=1.0, own=0.2, lone=False, fight=0.0, ramp=0.5)
    second = prediction.StagePart(delay=3.0, own=0.4, lone=True, fight=0.1, ramp=1.0)
    terms = prediction.terms_of([first, second])

    # Each stage counts its delay and half its ramp, 1.25 and 3.5 of 4.75
    shares = (1.25 / 4.75) ** 2, (3.5 / 4.75) ** 2
    assert terms["stack"] == pytest.approx(shares[0] * 0.04 / 1.5 ** 2)
    assert terms["lone"] == pytest.approx(shares[1] * 0.16 / (4 / 3) ** 2)
    assert terms["ramped"] == pytest.approx(shares[0] * 0.04 * (0.5 / 1.5) ** 2 + shares[1] * 0.16 * (1 / 4) ** 2)
    assert terms["opposing"] == pytest.approx(shares[1] * 0.01 * (1 / 3) / (4 / 3) ** 2)
    assert terms["behind"] == pytest.approx(shares[1] * 0.04)


def test_the_nand_series_edge_counts_as_a_stack(described, fits, kit_nand_lines):
    cell = described["zt_nand2_1"]
    widths, lengths = prediction.netlist_sizes(cell, kit_nand_lines, "sg13g2_nand2_1", by_gate=True)
    arc = bench.bench_arcs(cell)[0]
    (fall,) = prediction.stage_parts(cell, fits, widths, lengths, arc, "fall")
    (rise,) = prediction.stage_parts(cell, fits, widths, lengths, arc, "rise")
    assert not fall.lone and rise.lone
    assert rise.own == pytest.approx(device_sigma(fits, "pmos", 112, 13), rel=1e-12)
    terms = prediction.edge_terms(cell, fits, widths, lengths, arc, "fall")
    assert terms["lone"] == 0.0 and terms["stack"] > 0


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
