import io
import math
import shutil
import sys
from pathlib import Path

import pytest

from zitrim import characterise, corners, liberty
from zitrim.cells import load_cell
from zitrim.characterise import Arc, Calibration, Edge, Point
from zitrim.cli import main
from zitrim.errors import StepError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
INVERTER = load_cell(ROOT / "cells" / "zt_inv_1.toml")
NAND2 = load_cell(ROOT / "tests" / "cases" / "sizing" / "nand2.toml")
AOI21 = load_cell(ROOT / "tests" / "cases" / "sizing" / "aoi21.toml")
XOR2 = load_cell(CASES / "xor2.toml")
TT = corners.Corner("tt_0p30V_25C", "tt", 0.30, 25.0)
CALIBRATION = Calibration(capacitance=0.0023, light_slew=16.0, heavy_slew=130.0,
                          light_delay=26.0, heavy_delay=95.0)


# ARCS

def test_the_inverter_has_one_negative_arc():
    assert characterise.arcs(INVERTER) == [Arc("A", "Y", "negative_unate", (((), "negative"),))]


def test_nand2_arcs_hold_the_other_input_high():
    found = characterise.arcs(NAND2)
    assert [(arc.pin, arc.sense, arc.states) for arc in found] == [
        ("A", "negative_unate", (((("B", 1),), "negative"),)),
        ("B", "negative_unate", (((("A", 1),), "negative"),)),
    ]


def test_aoi21_arcs_have_every_side_state_that_lets_them_through():
    states = {arc.pin: [dict(state) for state, _ in arc.states] for arc in characterise.arcs(AOI21)}
    assert states["A1"] == [{"A2": 1, "B1": 0}]
    assert states["B1"] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]


def test_xor_arcs_are_non_unate_with_both_senses():
    for arc in characterise.arcs(XOR2):
        assert arc.sense == "non_unate"
        assert sorted(sense for _, sense in arc.states) == ["negative", "positive"]


def test_input_vectors_cover_every_state():
    assert characterise.input_vectors(NAND2) == [{"A": 0, "B": 0}, {"A": 0, "B": 1},
                                                 {"A": 1, "B": 0}, {"A": 1, "B": 1}]


# SLOWEST SIDE STATE

def edges(rise, fall):
    return {"rise": Edge(rise, 10.0, 1e-4, 0.002), "fall": Edge(fall, 10.0, 1e-4, 0.002)}


@pytest.mark.parametrize("order", [0, 1])
def test_the_slowest_side_state_is_taken_for_each_edge_in_either_order(order):
    results = {"one": edges(50.0, 40.0), "two": edges(45.0, 48.0)}
    if order:
        results = dict(reversed(list(results.items())))
    assert characterise.slowest(results, "rise") == "one"
    assert characterise.slowest(results, "fall") == "two"


def test_equal_side_states_go_to_the_first():
    assert characterise.slowest({"one": edges(50.0, 40.0), "two": edges(50.0, 40.0)}, "rise") == "one"
    assert characterise.slowest({"two": edges(50.0, 40.0), "one": edges(50.0, 40.0)}, "rise") == "two"


def test_no_side_state_fails():
    with pytest.raises(StepError, match="no side state"):
        characterise.slowest({}, "rise")


def test_tables_take_the_slower_state_point_by_point():
    arc = characterise.arcs(AOI21)[2]
    states = [state for state, _ in arc.states]
    points = {}
    for slew in range(7):
        for load in range(7):
            for number, state in enumerate(states):
                # The second state is slowest on rise at even slews, the third on fall everywhere
                rise = 50.0 + (5.0 if number == 1 and slew % 2 == 0 else 0.0) + number * 0.1
                fall = 40.0 + (3.0 if number == 2 else 0.0)
                points[Point(arc, state, slew, load)] = edges(rise, fall)
    tables = characterise.tables_for(AOI21, {**points, **other_arcs(AOI21, arc)})[0][arc]
    assert tables["cell_rise"][0][3] == pytest.approx(55.1)
    assert tables["cell_rise"][1][3] == pytest.approx(50.2)
    assert tables["cell_fall"][4][4] == pytest.approx(43.0)


@pytest.mark.parametrize("order", [0, 1])
def test_the_pin_capacitance_is_the_larger_over_side_states(order):
    arc = characterise.arcs(AOI21)[2]
    states = [state for state, _ in arc.states]
    values = [0.0026, 0.0021, 0.0023]
    if order:
        values.reverse()
    points = other_arcs(AOI21, arc)
    for state, value in zip(states, values):
        for slew in range(7):
            for load in range(7):
                edge = Edge(50.0, 10.0, 1e-4, value)
                points[Point(arc, state, slew, load)] = {"rise": edge, "fall": edge}
    capacitance = characterise.tables_for(AOI21, points)[1]
    assert capacitance[("B1", "rise")] == 0.0026
    assert capacitance[("B1", "fall")] == 0.0026


def test_the_reference_delay_grows_on_a_line_through_both_loads():
    assert CALIBRATION.delay_at(0.0023) == pytest.approx(26.0)
    assert CALIBRATION.delay_at(CALIBRATION.heavy_load) == pytest.approx(95.0)
    assert CALIBRATION.delay_at(0.001) == pytest.approx(26.0)


def other_arcs(cell, skipped):
    points = {}
    for arc in characterise.arcs(cell):
        if arc == skipped:
            continue
        for state, _ in arc.states:
            for slew in range(7):
                for load in range(7):
                    points[Point(arc, state, slew, load)] = edges(30.0, 30.0)
    return points


# INDICES

def test_the_indices_run_from_the_light_slew_to_fanout_8_in_equal_ratios():
    slews, loads = characterise.table_indices(CALIBRATION)
    assert slews[0] == 16.0 and slews[-1] == 130.0
    assert loads[0] == 0.0023
    assert loads[-1] == pytest.approx(8 * 0.0023 + characterise.WIRE)
    ratios = [high / low for low, high in zip(slews, slews[1:])]
    assert max(ratios) / min(ratios) < 1.01


@pytest.mark.parametrize("low, high", [(10.0, 10.0), (10.0, 5.0), (0.0, 5.0), (1.0, 1.001)])
def test_an_index_that_cannot_spread_fails(low, high):
    with pytest.raises(StepError, match="index"):
        characterise.spread(low, high)


CALIBRATION_FIGURES = {
    "light_slew_rise": 1.6e-8, "light_slew_fall": 1.7e-8, "heavy_slew_rise": 1.3e-7,
    "heavy_slew_fall": 1.2e-7, "light_delay_rise": 2.5e-8, "light_delay_fall": 2.6e-8,
    "heavy_delay_rise": 9e-8, "heavy_delay_fall": 9.5e-8, "charge_rise": 6.0e-16, "charge_fall": -7.2e-16,
}


def edges_swapped(figures):
    swapped = dict(figures)
    for name in ("light_slew", "heavy_slew", "light_delay", "heavy_delay"):
        swapped[f"{name}_rise"], swapped[f"{name}_fall"] = figures[f"{name}_fall"], figures[f"{name}_rise"]
    return swapped


@pytest.mark.parametrize("figures", [CALIBRATION_FIGURES, edges_swapped(CALIBRATION_FIGURES)])
def test_the_calibration_takes_the_faster_light_and_the_slower_heavy_edge(figures):
    calibration = characterise.calibration_from(figures, 0.30)
    assert calibration.capacitance == pytest.approx(0.0022)
    assert calibration.light_slew == pytest.approx(16.0)
    assert calibration.heavy_slew == pytest.approx(130.0)
    assert calibration.light_delay == pytest.approx(26.0)
    assert calibration.heavy_delay == pytest.approx(95.0)


def test_the_calibration_refuses_a_charge_or_slew_of_the_wrong_sign():
    figures = dict(CALIBRATION_FIGURES)
    figures["charge_fall"] = 7.2e-16
    with pytest.raises(StepError, match="not both positive"):
        characterise.calibration_from(figures, 0.30)
    figures["charge_fall"], figures["heavy_slew_rise"] = -7.2e-16, -1.0e-9
    with pytest.raises(StepError, match="heavy_slew_rise"):
        characterise.calibration_from(figures, 0.30)


# FIGURES OF A POINT

def point_result():
    """Figures that ngspice would print for the inverter with the input rising, then falling."""
    return {
        "static0": -7.6e-12,
        "delay1": 4.5e-8, "slew1": 3.0e-8, "crossing1": 1.71e-7, "supply1": -2.4e-17,
        "input1": -6.9e-16, "static1": -2.1e-11, "settled1": 1e-5,
        "delay2": 4.4e-8, "slew2": 2.8e-8, "crossing2": 1.756e-6, "supply2": -3.7e-15,
        "input2": 6.8e-16, "static2": -7.6e-12, "settled2": 0.29999,
    }


def figures_of(result):
    point = Point(characterise.arcs(INVERTER)[0], (), 2, 3)
    slews, loads = [10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0], [0.001, 0.002, 0.003, 0.01, 0.02, 0.03, 0.04]
    return characterise.point_figures(result, point, TT, slews, loads, CALIBRATION)


def test_the_output_falls_first_when_the_inverter_input_rises():
    figures = figures_of(point_result())
    assert figures["fall"].delay == pytest.approx(45.0)
    assert figures["rise"].delay == pytest.approx(44.0)
    assert figures["fall"].slew == pytest.approx(30.0)
    assert figures["rise"].slew == pytest.approx(28.0)


def test_energy_and_capacitance_by_hand():
    # Slew 30 ns gives a 50 ns ramp; the reference delay at 10 fF is on the line
    # from 26 ns at 2.3 fF to 95 ns at 23.4 fF, so 26 + 69 * 7.7 / 21.1 = 51.18 ns.
    # The lead is 50 + 51.18 = 101.18 ns and each phase 50 + 30 * 51.18 = 1585.4 ns.
    start, phase = 101.180e-9, 1585.40e-9
    delay = 26.0 + 69.0 * (0.010 - 0.0023) / (8 * 0.0023 + 0.005 - 0.0023)
    assert start == pytest.approx(50e-9 + delay * 1e-9, rel=1e-4)
    assert phase == pytest.approx(50e-9 + 30 * delay * 1e-9, rel=1e-4)
    figures = figures_of(point_result())

    # Output falls: 24 aC from the supply less 7.6 pA to the crossing and 21 pA after it
    leak_fall = 7.6e-12 * (1.71e-7 - start) + 2.1e-11 * (start + phase - 1.71e-7)
    assert figures["fall"].energy == pytest.approx((2.4e-17 - leak_fall) * 0.3 * 1e12, rel=1e-4)
    assert figures["fall"].energy == pytest.approx(-2.507e-6, rel=1e-3)

    # Output rises: 3.7 fC less leakage and the load's 10 fF times 0.09 V squared
    second = start + phase
    leak_rise = 2.1e-11 * (1.756e-6 - second) + 7.6e-12 * (second + phase - 1.756e-6)
    expected = ((3.7e-15 - leak_rise) * 0.3 - 10e-15 * 0.09) * 1e12
    assert figures["rise"].energy == pytest.approx(expected, rel=1e-4)
    assert figures["rise"].energy == pytest.approx(2.061e-4, rel=1e-3)

    # Charge over swing: 0.69 fC and 0.68 fC over 0.3 V
    assert figures["fall"].capacitance == pytest.approx(0.0023)
    assert figures["rise"].capacitance == pytest.approx(0.68e-15 / 0.3 * 1e12)


@pytest.mark.parametrize("name, value, message", [
    ("settled1", 0.0061, "did not settle"),
    ("settled2", 0.2939, "did not settle"),
    ("delay1", -1e-9, "delay of"),
    ("slew2", 0.0, "slew of"),
    ("supply1", math.nan, "supply1 is nan"),
    ("static0", math.inf, "static0 is inf"),
])
def test_a_bad_figure_stops_the_point(name, value, message):
    result = point_result()
    result[name] = value
    with pytest.raises(StepError, match=message):
        figures_of(result)


def test_an_output_just_inside_the_settling_band_passes():
    result = point_result()
    result["settled1"], result["settled2"] = 0.0059, 0.2941
    figures_of(result)


# NETLISTS AND AREA

def test_the_netlist_must_have_the_described_ports():
    assert characterise.read_netlist(CASES / "zt_inv_1.spice", INVERTER)[1].startswith(".subckt zt_inv_1")
    with pytest.raises(StepError, match="has the ports A Y VDD VSS"):
        characterise.read_netlist(CASES / "swapped_ports.spice", INVERTER)
    with pytest.raises(StepError, match="has no subcircuit zt_inv_1"):
        characterise.read_netlist(CASES / "xor2.toml", INVERTER)
    with pytest.raises(StepError, match="run signoff extract first"):
        characterise.read_netlist(CASES / "absent.spice", INVERTER)


def test_the_area_is_read_from_the_lef():
    assert characterise.read_area(ROOT / "lef" / "zt_inv_1.lef", "zt_inv_1") == pytest.approx(5.4432)
    with pytest.raises(StepError, match="zt_inv_1.spice has no MACRO zt_inv_1"):
        characterise.read_area(CASES / "zt_inv_1.spice", "zt_inv_1")


@pytest.mark.parametrize("name, area", [("zt_inv_1", 5.4432), ("zt_wide_1", 10.8864)])
def test_the_area_is_the_size_of_the_named_macro(name, area):
    assert characterise.read_area(CASES / "two_macros.lef", name) == pytest.approx(area)


@pytest.mark.parametrize("change, message", [
    (("MACRO zt_inv_1", "MACRO zt_inv_2"), "two_macros.lef has no MACRO zt_inv_1"),
    (("  SIZE 1.44 BY 3.78 ;", ""), "two_macros.lef gives 0 SIZE lines for zt_inv_1, not one"),
    (("  SIZE 1.44 BY 3.78 ;", "  SIZE 1.44 BY 3.78 ;\n  SIZE 1.44 BY 3.78 ;"), "gives 2 SIZE lines"),
    (("  SIZE 1.44 BY 3.78 ;", "  SIZE 1.4.4 BY 3.78 ;"), "gives the SIZE of zt_inv_1 as 1.4.4 BY 3.78"),
    (("  SIZE 1.44 BY 3.78 ;", "  SIZE 0 BY 3.78 ;"), "gives zt_inv_1 a SIZE of 0 by 3.78"),
])
def test_a_lef_without_one_readable_size_for_the_macro_fails(tmp_path, change, message):
    text = (CASES / "two_macros.lef").read_text()
    broken = text.replace(*change)
    assert broken != text
    (tmp_path / "two_macros.lef").write_text(broken)
    with pytest.raises(StepError, match=message):
        characterise.read_area(tmp_path / "two_macros.lef", "zt_inv_1")


# PROGRESS

def test_progress_is_printed_at_each_tenth_and_at_the_end():
    stream = io.StringIO()
    progress = characterise.Progress(23, stream)
    for _ in range(23):
        progress()
    lines = stream.getvalue().splitlines()
    assert len(lines) == 10
    assert lines[-1].startswith("characterise: 23 of 23 points")


# THE STEP ON A FAILING NGSPICE

@pytest.fixture
def fake_build(tmp_path, fake_ngspice_script):
    fake_ngspice_script(CASES / "fake_ngspice.py")
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    shutil.copy(CASES / "zt_inv_1.spice", build / "extracted" / "zt_inv_1.spice")
    (build / "lef").mkdir()
    shutil.copy(ROOT / "lef" / "zt_inv_1.lef", build / "lef" / "zt_inv_1.lef")
    (build / "lib").mkdir()
    for corner in ("tt_0p30V_25C", "ss_0p30V_25C"):
        (build / "lib" / f"zitrim_{corner}.lib").write_text("/* an earlier run */\n")
    (build / "verilog").mkdir()
    (build / "verilog" / "zt_inv_1.v").write_text("// an earlier run\n")
    return build


@pytest.mark.parametrize("mode, message", [
    ("missing", "points \\[0, 1, .*\\] are missing"),
    ("garbled", "lacks a figure"),
    ("nonconvergence", "Timestep too small"),
])
def test_a_failed_measurement_leaves_no_liberty(fake_build, monkeypatch, capsys, mode, message):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    assert main(["--build", str(fake_build), "characterise", "--jobs", "2"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("zitrim characterise: ")
    assert __import__("re").search(message, error), error
    assert list((fake_build / "lib").iterdir()) == []
    assert list((fake_build / "verilog").iterdir()) == []


@pytest.fixture
def two_cells(tmp_path):
    """A cell folder of zt_inv_1 and a second inverter under another name."""
    folder = tmp_path / "cells"
    folder.mkdir()
    text = (ROOT / "cells" / "zt_inv_1.toml").read_text()
    (folder / "zt_inv_1.toml").write_text(text)
    (folder / "zt_inv_9.toml").write_text(text.replace('name = "zt_inv_1"', 'name = "zt_inv_9"'))
    return folder


def test_a_subset_leaves_the_library_and_models_of_the_whole_alone(fake_build, two_cells, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_NGSPICE", "good")
    assert main(["--build", str(fake_build), "characterise", "--cells", "zt_inv_1",
                 "--cell-folder", str(two_cells)]) == 0, capsys.readouterr().err
    for corner in ("tt_0p30V_25C", "ss_0p30V_25C"):
        assert (fake_build / "lib" / f"zitrim_{corner}.lib").read_text() == "/* an earlier run */\n"
        subset = liberty.read(fake_build / "charac" / "subset" / "lib" / f"zitrim_{corner}.lib")
        assert [cell.name for cell in subset.find("cell")] == ["zt_inv_1"]
    assert (fake_build / "verilog" / "zt_inv_1.v").read_text() == "// an earlier run\n"
    assert "assign Y = ~A;" in (fake_build / "charac" / "subset" / "verilog" / "zt_inv_1.v").read_text()
    assert "1 of 2 drawn cells" in capsys.readouterr().out


def test_a_whole_run_writes_the_library_and_removes_a_dropped_corner(fake_build, two_cells, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_NGSPICE", "good")
    (two_cells / "zt_inv_9.toml").unlink()
    (fake_build / "lib" / "zitrim_ff_0p30V_25C.lib").write_text("/* a corner no longer listed */\n")
    (fake_build / "lib" / "sg13g2_stdcell_tt.lib").write_text("/* not ours */\n")
    assert main(["--build", str(fake_build), "characterise", "--cells", "zt_inv_1",
                 "--cell-folder", str(two_cells)]) == 0, capsys.readouterr().err
    assert sorted(path.name for path in (fake_build / "lib").iterdir()) == [
        "sg13g2_stdcell_tt.lib", "zitrim_ss_0p30V_25C.lib", "zitrim_tt_0p30V_25C.lib"]
    for corner in ("tt_0p30V_25C", "ss_0p30V_25C"):
        library = liberty.read(fake_build / "lib" / f"zitrim_{corner}.lib")
        assert [cell.name for cell in library.find("cell")] == ["zt_inv_1"]
    assert "assign Y = ~A;" in (fake_build / "verilog" / "zt_inv_1.v").read_text()
    assert "zitrim_ff_0p30V_25C.lib, whose corner" in capsys.readouterr().out


def test_a_function_that_the_networks_do_not_make_fails_before_any_run(fake_build, two_cells, capsys):
    path = two_cells / "zt_inv_9.toml"
    path.write_text(path.read_text().replace('function = "!A"', 'function = "A"'))
    assert main(["--build", str(fake_build), "characterise", "--cell-folder", str(two_cells)]) == 1
    assert "zt_inv_9.toml: pin Y function 'A' gives 0 at A=0, where the networks make 1" in capsys.readouterr().err
    assert not (fake_build / "charac").exists()


def test_a_missing_netlist_fails_before_any_run(fake_build, capsys):
    (fake_build / "extracted" / "zt_inv_1.spice").unlink()
    assert main(["--build", str(fake_build), "characterise"]) == 1
    assert "run signoff extract first" in capsys.readouterr().err
    assert not (fake_build / "charac").exists()


# NGSPICE

@pytest.mark.ngspice
def test_the_calibration_of_the_inverter_at_tt(tmp_path):
    netlist = characterise.read_netlist(CASES / "zt_inv_1.spice", INVERTER)
    calibration = characterise.calibrate(INVERTER, TT, netlist, tmp_path)
    assert 0.001 < calibration.capacitance < 0.004
    assert 5.0 < calibration.light_slew < calibration.heavy_slew < 500.0
    assert calibration.light_delay < calibration.heavy_delay
