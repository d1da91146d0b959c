import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from zitrim import fold, kit
from zitrim import layout as layout_step
from zitrim import template as template_file
from zitrim.cells import load_cell
from zitrim.cli import main
from zitrim.errors import StepError
from zitrim.pcells import LIBRARY, library
from zitrim.pcells.inverter import ZtInv
from zitrim.row import cell_pairs, cell_width, row_of

from records import BAD_DEVICE_FIELDS, DEVICES, with_device_field

INVERTER = Path(__file__).resolve().parent.parent / "cells" / "zt_inv_1.toml"


def shapes(layout, name):
    cell = layout.cell(name)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found[(info.layer, info.datatype)] = list(cell.shapes(index).each())
    return found


# LIBRARY

def test_library_registers_and_draws_inverter(template):
    library()
    assert db.Library.library_by_name(LIBRARY) is not None
    layout = layout_step.draw("zt_inv_1", "ZtInv", ZtInv.parameters(DEVICES), template)
    top = layout.top_cell()
    assert top.name == "zt_inv_1"
    assert top.child_cells() == 0
    drawn = shapes(layout, "zt_inv_1")
    boundary = drawn[(189, 4)][0].box
    assert (boundary.width(), boundary.height()) == (1440, 3780)
    labels = sorted(shape.text.string for shape in drawn[(8, 25)])
    assert labels == ["A", "VDD", "VSS", "Y"]


def test_width_below_kit_least_fails(template):
    devices = json.loads(json.dumps(DEVICES))
    devices["MN0"]["w"] = 0.14
    with pytest.raises(StepError, match="below the kit's least"):
        layout_step.draw("zt_inv_1", "ZtInv", ZtInv.parameters(devices), template)


def test_length_below_kit_least_fails(template):
    devices = json.loads(json.dumps(DEVICES))
    devices["MP0"]["l"] = 0.12
    with pytest.raises(StepError, match="below the kit's least"):
        layout_step.draw("zt_inv_1", "ZtInv", ZtInv.parameters(devices), template)


@pytest.mark.parametrize("device, field, value", [("MN0", "w", 0.313), ("MP0", "l", 0.132)])
def test_size_off_the_kit_grid_fails(template, device, field, value):
    devices = json.loads(json.dumps(DEVICES))
    devices[device][field] = value
    with pytest.raises(StepError, match=f"[np]mos {field}[a-z]* {value} um is off the 5 nm grid"):
        layout_step.draw("zt_inv_1", "ZtInv", ZtInv.parameters(devices), template)


def test_size_on_the_kit_grid_draws(template):
    devices = json.loads(json.dumps(DEVICES))
    devices["MN0"]["w"] = 0.315
    assert not layout_step.draw("zt_inv_1", "ZtInv", ZtInv.parameters(devices), template).top_cell().bbox().empty()


def test_width_past_row_height_fails(template):
    devices = json.loads(json.dumps(DEVICES))
    devices["MP0"]["w"] = 3.0
    with pytest.raises(StepError, match="needs folding"):
        layout_step.draw("zt_inv_1", "ZtInv", ZtInv.parameters(devices), template)


def test_inverter_needs_one_device_of_each_type():
    with pytest.raises(StepError, match="second nmos"):
        ZtInv.parameters({"MN0": DEVICES["MN0"], "MN1": DEVICES["MN0"]})
    with pytest.raises(StepError, match="one nmos and one pmos"):
        ZtInv.parameters({"MN0": DEVICES["MN0"]})


# FOLDED WIDTH

def with_lengths(n_length, p_length):
    devices = json.loads(json.dumps(DEVICES))
    devices["MN0"]["l"], devices["MP0"]["l"] = n_length, p_length
    return devices


# A gate of 0.55 um is the longest that fits three sites on this template, so the cases at 0.55 and 0.56 um
# check that both widths cross the site boundary together and follow the longer of the two gates.
@pytest.mark.parametrize("n_length, p_length, width", [
    (0.13, 0.13, 1440), (0.2, 0.2, 1440), (0.5, 0.5, 1440),
    (0.13, 0.5, 1440), (0.5, 0.13, 1440), (0.2, 0.5, 1440), (0.5, 0.2, 1440),
    (0.55, 0.55, 1440), (0.56, 0.56, 1920), (0.13, 0.56, 1920), (0.56, 0.13, 1920),
])
def test_drawn_width_equals_the_folding_estimate(template, n_length, p_length, width):
    devices = with_lengths(n_length, p_length)
    template_data = template_file.load(template)
    row = row_of(template_data)
    pairs = cell_pairs(load_cell(INVERTER), devices, row)
    assert len(pairs) == 1
    choice, _, _ = fold.reduced(pairs, fold.bounds(template_data, kit.read_rules()), row)
    estimate = cell_width(pairs, choice.p_height, choice.n_height, row)

    layout = layout_step.draw("zt_inv_1", "ZtInv", ZtInv.parameters(devices), template)
    drawn = shapes(layout, "zt_inv_1")[(189, 4)][0].box.width()
    assert (drawn, estimate) == (width, width)


# STEP

def folding_record(build, text=None, devices=None, **changes):
    cells = {"zt_inv_1": {"devices": DEVICES if devices is None else devices}}
    record = {"generator": "zitrim fold", "cells": cells, **changes}
    path = build / "sizing" / "folding.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) if text is None else text)
    return path


def refused(build, template, capsys, message):
    """Runs the layout step, which must end in a step error with the message and draw nothing."""
    capsys.readouterr()
    assert main(["--build", str(build), "layout", "--cells", "zt_inv_1", "--template", str(template)]) == 1
    error = capsys.readouterr().err
    assert re.search(message, error), error
    assert not (build / "gds").exists()


def test_layout_step_draws_the_folding_plan(template, tmp_path):
    build = tmp_path / "build"
    folding_record(build)
    assert main(["--build", str(build), "layout", "--cells", "zt_inv_1", "--template", str(template)]) == 0
    written = db.Layout()
    written.read(str(build / "gds" / "zt_inv_1.gds"))
    assert [cell.name for cell in written.each_cell()] == ["zt_inv_1"]

    top = written.top_cell()
    gates = db.Region(top.begin_shapes_rec(written.find_layer(5, 0))) & \
        db.Region(top.begin_shapes_rec(written.find_layer(1, 0)))
    assert sorted((gate.bbox().width(), gate.bbox().height()) for gate in gates.each()) == [(130, 900), (130, 1000)]


def test_layout_step_without_a_folding_record_fails(template, tmp_path, capsys):
    # A whole sizing record lies beside the missing plan, and the step must not fall back on it.
    sizing = tmp_path / "sizing" / "zt_inv_1.json"
    sizing.parent.mkdir(parents=True)
    sizing.write_text(json.dumps({"generator": "zitrim size", "cell": "zt_inv_1", "devices": DEVICES}))
    path = tmp_path / "sizing" / "folding.json"
    refused(tmp_path, template, capsys, f"there is no folding result {re.escape(str(path))}; run zitrim fold first")


def test_truncated_folding_record_fails(template, tmp_path, capsys):
    whole = json.dumps({"generator": "zitrim fold", "cells": {"zt_inv_1": {"devices": DEVICES}}}, indent=1)
    path = folding_record(tmp_path, text=whole[: len(whole) // 2])
    refused(tmp_path, template, capsys, f"{re.escape(str(path))} is not a whole JSON record")


@pytest.mark.parametrize("generator", ["zitrim size", None])
def test_folding_record_from_another_generator_fails(template, tmp_path, capsys, generator):
    path = folding_record(tmp_path, generator=generator)
    refused(tmp_path, template, capsys, f"{re.escape(str(path))} was not written by zitrim fold")


def test_folding_record_that_is_not_an_object_fails(template, tmp_path, capsys):
    path = folding_record(tmp_path, text='["zitrim fold"]\n')
    refused(tmp_path, template, capsys, f"{re.escape(str(path))} was not written by zitrim fold")


@pytest.mark.parametrize("cells", [{"zt_inv_2": {"devices": DEVICES}}, {"zt_inv_1": ["MN0", "MP0"]}, None])
def test_folding_record_without_the_cell_fails(template, tmp_path, capsys, cells):
    path = folding_record(tmp_path, cells=cells)
    refused(tmp_path, template, capsys, f"{re.escape(str(path))} folds no cell zt_inv_1")


def test_folding_record_without_devices_fails(template, tmp_path, capsys):
    path = folding_record(tmp_path, cells={"zt_inv_1": {}})
    refused(tmp_path, template, capsys,
            f"{re.escape(str(path))}: the field cells.zt_inv_1.devices is missing or not a table")


@pytest.mark.parametrize("device", ["MN0", "MP0"])
def test_folding_record_without_fingers_fails(template, tmp_path, capsys, device):
    path = folding_record(tmp_path, devices=with_device_field(device, "fingers"))
    refused(tmp_path, template, capsys,
            f"{re.escape(str(path))}: the field cells.zt_inv_1.devices.{device}.fingers is missing")


@pytest.mark.parametrize("field, value, message", BAD_DEVICE_FIELDS)
def test_folding_record_with_a_bad_device_field_fails(template, tmp_path, capsys, field, value, message):
    path = folding_record(tmp_path, devices=with_device_field("MN0", field, value))
    refused(tmp_path, template, capsys, f"{re.escape(str(path))}: the field cells.zt_inv_1.{message}")


def test_folding_record_with_another_device_list_fails(template, tmp_path, capsys):
    path = folding_record(tmp_path, devices={"MN0": DEVICES["MN0"], "MP9": DEVICES["MP0"]})
    refused(tmp_path, template, capsys, f"{re.escape(str(path))}: the field cells.zt_inv_1.devices "
                                        "lists MN0, MP9, while zt_inv_1 has MN0, MP0")
