import re
from dataclasses import replace
from pathlib import Path

import pytest

from zitrim import characterise, corners, liberty, verilog
from zitrim.cells import load_cell
from zitrim.errors import StepError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
REFERENCE_CORNER = "tt_0p30V_25C"
CORNER = corners.Corner(REFERENCE_CORNER, "tt", 0.30, 25.0)
INVERTER = load_cell(ROOT / "cells" / "zt_inv_1.toml")
AND2 = load_cell(CASES / "and2.toml")
AND_XOR = load_cell(CASES / "and_xor.toml")

MODEL = """\
module zt_inv_1 (Y, A);
  specify
    (A => Y) = (61.0063, 62.6577);
  endspecify
endmodule
"""


@pytest.mark.parametrize("function, expected", [
    ("!A", "~A"),
    ("!(A & B)", "~(A & B)"),
    ("!((A1 & A2) | B1)", "~((A1 & A2) | B1)"),
    ("A ^ B", "A ^ B"),
    ("A & B ^ C", "A & (B ^ C)"),
    ("A ^ B & C", "(A ^ B) & C"),
    ("A B", "A & B"),
    ("A' B + C", "(~A & B) | C"),
    ("(A + B) * !C", "(A | B) & ~C"),
])
def test_liberty_functions_become_verilog_expressions(function, expected):
    assert verilog.expression(function, ["A", "B", "C", "A1", "A2", "B1"]) == expected


@pytest.mark.parametrize("function, message", [
    ("A&(B", "'A&\\(B' has a '\\(' that is not closed"),
    ("A & B)", "'A & B\\)' has '\\)' after a complete expression"),
    ("A &", "'A &' ends where an input belongs"),
    ("!C", "'!C' has 'C', which is no operator or input"),
    ("A ~ B", "'A ~ B' has '~', which is no operator or input"),
    ("", "'' is empty"),
])
def test_an_unbalanced_or_unknown_function_fails_naming_it(function, message):
    with pytest.raises(StepError, match=f"the Liberty function {message}"):
        verilog.expression(function, ["A", "B"])


# TRUTH TABLES

def test_xor_binds_tighter_than_and_in_the_written_model():
    assert verilog.checked_expression(AND_XOR, "Y") == "A & (B ^ C)"


def test_the_liberty_text_read_as_verilog_differs_where_the_issue_says():
    with pytest.raises(StepError, match="giving 1 against 0 at A=0 B=0 C=1, 1 against 0 at A=0 B=1 C=1$"):
        verilog.compare(AND_XOR, "Y", "A&B^C")


def test_two_inputs_side_by_side_are_an_and():
    assert verilog.checked_expression(AND2, "Y") == "A & B"
    with pytest.raises(StepError, match="has 'AB', which is no operator or input"):
        verilog.compare(AND2, "Y", "AB")


def test_a_function_that_the_networks_do_not_make_fails():
    buffer = replace(INVERTER, pins={**INVERTER.pins, "Y": replace(INVERTER.pins["Y"], function="A")})
    with pytest.raises(StepError, match="zt_inv_1 pin Y: the Verilog 'A' of the function 'A' differs"):
        verilog.checked_expression(buffer, "Y")


def test_a_garbled_function_names_the_cell_and_pin():
    garbled = replace(AND2, pins={**AND2.pins, "Y": replace(AND2.pins["Y"], function="A&(B")})
    with pytest.raises(StepError, match="and2 pin Y: the Liberty function 'A&\\(B'"):
        verilog.checked_expression(garbled, "Y")


# MODELS FROM A LIBRARY

def library(cell, size=7, skipped=()):
    """A parsed library of the cell whose tables are size by size, without the arcs of the skipped inputs."""
    slews = [10.0 * (step + 1) for step in range(size)]
    loads = [0.001 * (step + 1) for step in range(size)]
    grid = [[row + column / 10 for column in range(size)] for row in range(size)]
    tables = {arc: {kind: grid for kind in liberty.TIMING_TABLES + liberty.POWER_TABLES}
              for arc in characterise.arcs(cell) if arc.pin not in skipped}
    capacitance = {(pin, edge): 0.0023 for pin in cell.inputs for edge in ("rise", "fall")}
    leakage = [(vector, 1.0) for vector in characterise.input_vectors(cell)]
    result = characterise.CellResult(cell, 5.0, tables, capacitance, leakage)
    return liberty.parse(liberty.library_text(CORNER, slews, loads, [result], "test"), "case.lib")


def test_a_model_takes_the_reference_point_of_each_arc():
    text = verilog.model_text(AND2, library(AND2), CORNER.name, "test")
    assert "  assign Y = A & B;" in text
    assert verilog.specify_delays(text) == {("A", "Y"): (3.3, 3.3), ("B", "Y"): (3.3, 3.3)}
    assert "at an input slew of 40 ns and a load of 0.004 pF" in text


@pytest.mark.parametrize("size", [2, 3])
def test_a_table_without_the_reference_point_fails_naming_the_library(size):
    with pytest.raises(StepError, match=f"case.lib: the tables of and2 from A to Y are {size} by {size}"):
        verilog.model_text(AND2, library(AND2, size), CORNER.name, "test")


def test_a_four_by_four_table_has_the_reference_point():
    text = verilog.model_text(AND2, library(AND2, 4), CORNER.name, "test")
    assert verilog.specify_delays(text)[("A", "Y")] == (3.3, 3.3)


def test_an_input_without_a_timing_group_fails_naming_the_library():
    with pytest.raises(StepError, match="case.lib has no timing group of and2 from B to Y"):
        verilog.model_text(AND2, library(AND2, skipped=("B",)), CORNER.name, "test")


def test_a_model_is_written_whole(tmp_path):
    verilog.write(tmp_path / "zt_inv_1.v", "// a model\n")
    assert [path.name for path in tmp_path.iterdir()] == ["zt_inv_1.v"]
    assert (tmp_path / "zt_inv_1.v").read_text() == "// a model\n"


def test_specify_delays_are_read_as_rise_and_fall():
    assert verilog.specify_delays(MODEL) == {("A", "Y"): (61.0063, 62.6577)}


@pytest.mark.parametrize("text, message", [
    ("module x; endmodule\n", "no specify block"),
    ("  specify\n  endspecify\n", "has no path"),
    ("  specify\n    (A => Y) = (61.0, );\n  endspecify\n", "cannot be read"),
    ("  specify\n    (A => Y) = (6l.0, 62.0);\n  endspecify\n", "not a number"),
    ("  specify\n    (A => Y) = (1, 2);\n    (A => Y) = (1, 2);\n  endspecify\n", "given twice"),
])
def test_a_garbled_specify_block_fails(text, message):
    with pytest.raises(StepError, match=message):
        verilog.specify_delays(text)


# COMMITTED VIEWS

def committed_cells():
    return sorted(path.stem for path in (ROOT / "verilog").glob("*.v"))


def test_every_characterised_cell_has_a_model():
    assert "zt_inv_1" in committed_cells()


@pytest.mark.parametrize("name", committed_cells())
def test_each_specify_delay_is_the_table_entry_at_the_stated_point(name):
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    library = liberty.read(ROOT / "lib" / f"zitrim_{REFERENCE_CORNER}.lib")
    delays = verilog.specify_delays(text)
    cell = load_cell(ROOT / "cells" / f"{name}.toml")
    assert {output for _, output in delays} == set(cell.outputs)
    stated = re.search(rf"Delays of the {REFERENCE_CORNER} tables at an input slew of (\S+) ns "
                       r"and a load of (\S+) pF", text)
    assert stated, "the model does not state its reference point"
    for (pin, output), (rise, fall) in delays.items():
        rise_table = liberty.arc_table(library, name, output, pin, "cell_rise")
        fall_table = liberty.arc_table(library, name, output, pin, "cell_fall")
        row, column = verilog.REFERENCE_ROW, verilog.REFERENCE_COLUMN
        assert rise == rise_table.at(row, column)
        assert fall == fall_table.at(row, column)
        assert float(stated.group(1)) == rise_table.index_1[row]
        assert float(stated.group(2)) == rise_table.index_2[column]


def test_the_model_names_its_generator_in_its_first_line():
    for name in committed_cells():
        assert (ROOT / "verilog" / f"{name}.v").read_text().splitlines()[0] == \
            "// Generated by zitrim characterise"


@pytest.mark.parametrize("name", committed_cells())
def test_each_assign_line_is_the_checked_function(name):
    cell = load_cell(ROOT / "cells" / f"{name}.toml")
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    for output in cell.outputs:
        assert f"  assign {output} = {verilog.checked_expression(cell, output)};" in text.splitlines()
