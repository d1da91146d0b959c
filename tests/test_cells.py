from pathlib import Path

import pytest

from zitrim.cells import cdl_text, load_cell, parse_network, spice_text, write_cdl
from zitrim.cli import parser
from zitrim.errors import StepError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
KIT_INVERTER = {"MN0": (0.74, 0.13), "MP0": (1.12, 0.13)}


def nets(cell):
    return {device.name: (device.type, device.drain, device.gate, device.source, device.bulk)
            for device in cell.devices}


# EXPANSION

def test_nand2_expands_to_a_stack_and_a_parallel_pair():
    cell = load_cell(CASES / "nand2.toml")
    assert nets(cell) == {
        "MN0": ("nmos", "Y", "A", "n_MN0_MN1", "VSS"),
        "MN1": ("nmos", "n_MN0_MN1", "B", "VSS", "VSS"),
        "MP0": ("pmos", "Y", "A", "VDD", "VDD"),
        "MP1": ("pmos", "Y", "B", "VDD", "VDD"),
    }
    assert cell.inputs == ["A", "B"]
    assert cell.outputs == ["Y"]


def test_two_stage_buffer_feeds_its_internal_net():
    cell = load_cell(CASES / "buffer2.toml")
    assert len(cell.stages) == 2
    assert nets(cell) == {
        "MN0": ("nmos", "n1", "A", "VSS", "VSS"),
        "MP0": ("pmos", "n1", "A", "VDD", "VDD"),
        "MN1": ("nmos", "X", "n1", "VSS", "VSS"),
        "MP1": ("pmos", "X", "n1", "VDD", "VDD"),
    }
    assert [device.stage for device in cell.devices] == [0, 0, 1, 1]


def test_aoi21_series_inside_parallel_and_parallel_inside_series():
    cell = load_cell(CASES / "aoi21.toml")
    assert nets(cell) == {
        "MN0": ("nmos", "Y", "A1", "n_MN0_MN1", "VSS"),
        "MN1": ("nmos", "n_MN0_MN1", "A2", "VSS", "VSS"),
        "MN2": ("nmos", "Y", "B1", "VSS", "VSS"),
        "MP0": ("pmos", "Y", "A1", "n_MP0_MP2", "VDD"),
        "MP1": ("pmos", "Y", "A2", "n_MP0_MP2", "VDD"),
        "MP2": ("pmos", "n_MP0_MP2", "B1", "VDD", "VDD"),
    }


def test_project_inverter_loads():
    cell = load_cell(ROOT / "cells" / "zt_inv_1.toml")
    assert cell.neighbour == "sg13g2_inv_1"
    assert nets(cell) == {
        "MN0": ("nmos", "Y", "A", "VSS", "VSS"),
        "MP0": ("pmos", "Y", "A", "VDD", "VDD"),
    }


def test_logic_of_the_descriptions():
    nand2 = load_cell(CASES / "nand2.toml")
    for a in (0, 1):
        for b in (0, 1):
            assert nand2.evaluate({"A": a, "B": b})["Y"] == 1 - (a & b)
    buffer2 = load_cell(CASES / "buffer2.toml")
    assert [buffer2.evaluate({"A": a})["X"] for a in (0, 1)] == [0, 1]
    aoi21 = load_cell(CASES / "aoi21.toml")
    assert aoi21.evaluate({"A1": 1, "A2": 1, "B1": 0})["Y"] == 0
    assert aoi21.evaluate({"A1": 1, "A2": 0, "B1": 0})["Y"] == 1


def test_and_binds_tighter_than_or():
    assert parse_network("MN0:A & MN1:B | MN2:C") == parse_network("(MN0:A & MN1:B) | MN2:C")
    assert parse_network("MN0:A & MN1:B | MN2:C") != parse_network("MN0:A & (MN1:B | MN2:C)")


# FAULTY DESCRIPTIONS

@pytest.mark.parametrize("case, message", [
    ("bad_expression", "is garbled"),
    ("missing_key", "has no key 'pull_up'"),
    ("missing_neighbour", "has no key 'neighbour'"),
    ("bad_direction", "unknown direction 'sideways'"),
    ("duplicate_device", "MN0 is used twice"),
    ("bad_device_name", "XN0 must begin with M"),
    ("bad_gate", "gate C, which is neither an input nor a stage output"),
    ("supply_gate", "gate VSS, which is neither an input nor a stage output"),
    ("transmission", "'transmission', which is not supported yet"),
    ("bad_toml", "not valid TOML"),
])
def test_faulty_description_fails(case, message):
    with pytest.raises(StepError, match=message):
        load_cell(CASES / f"{case}.toml")


def test_missing_description_fails():
    with pytest.raises(StepError, match="is missing"):
        load_cell(CASES / "no_such_cell.toml")


@pytest.mark.parametrize("text", ["", "MN0:A &", "MN0:A MN1:B", "(MN0:A | MN1:B", "MN0:A) & MN1:B", "MN0 & MN1:B", "|"])
def test_garbled_networks_fail(text):
    with pytest.raises(ValueError):
        parse_network(text)


# NETLISTS

def test_inverter_cdl_matches_the_kit_format():
    cell = load_cell(ROOT / "cells" / "zt_inv_1.toml")
    assert cdl_text(cell, KIT_INVERTER) == (CASES / "zt_inv_1.cdl").read_text()


def test_written_cdl_is_the_same_text(tmp_path):
    cell = load_cell(ROOT / "cells" / "zt_inv_1.toml")
    write_cdl(cell, KIT_INVERTER, tmp_path / "cdl" / "zt_inv_1.cdl")
    assert (tmp_path / "cdl" / "zt_inv_1.cdl").read_bytes() == (CASES / "zt_inv_1.cdl").read_bytes()


def test_ports_follow_the_description():
    cell = load_cell(CASES / "buffer2.toml")
    sizes = {name: (0.5, 0.13) for name in ("MN0", "MP0", "MN1", "MP1")}
    lines = cdl_text(cell, sizes).splitlines()
    assert lines[1] == ".SUBCKT case_buffer2 A X VSS VDD"
    assert lines[2] == "*.PININFO A:I X:O VSS:B VDD:B"


def test_sizes_print_on_the_5nm_grid_without_float_noise():
    cell = load_cell(ROOT / "cells" / "zt_inv_1.toml")
    text = cdl_text(cell, {"MN0": (0.1 + 0.2, 0.745, 2), "MP0": (1.0, 0.13)})
    assert "MN0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.745u ng=2" in text
    assert "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1" in text


@pytest.mark.parametrize("sizes, message", [
    ({"MN0": (0.7451, 0.13), "MP0": (1.12, 0.13)}, "5 nm grid"),
    ({"MN0": (0.0, 0.13), "MP0": (1.12, 0.13)}, "5 nm grid"),
    ({"MN0": (0.74, 0.13)}, "no size is given"),
    ({"MN0": (0.74, 0.13), "MP0": (1.12, 0.13), "MX9": (1.0, 0.13)}, "does not have"),
    ({"MN0": (0.74, 0.13, 0), "MP0": (1.12, 0.13)}, "finger count"),
    ({"MN0": ("0.74", 0.13), "MP0": (1.12, 0.13)}, "must be numbers"),
])
def test_bad_sizes_fail(sizes, message):
    cell = load_cell(ROOT / "cells" / "zt_inv_1.toml")
    with pytest.raises(StepError, match=message):
        cdl_text(cell, sizes)


def test_spice_form_uses_subcircuit_instances_without_multipliers():
    cell = load_cell(ROOT / "cells" / "zt_inv_1.toml")
    lines = spice_text(cell, KIT_INVERTER).splitlines()
    assert lines[0] == "* Generated by zitrim size"
    assert "XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1" in lines
    assert "XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1" in lines
    assert all(" m=" not in line for line in lines)


# STEP OPTIONS

@pytest.mark.parametrize("step", ["size", "layout", "lef"])
def test_every_step_reads_descriptions_from_the_same_option(step):
    arguments = parser().parse_args([step, "--cell-folder", "elsewhere"])
    assert arguments.cell_folder == "elsewhere"
    assert parser().parse_args([step]).cell_folder == "cells"
