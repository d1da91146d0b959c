import json
import re

import klayout.db as db
import pytest

from zitrim import layout as layout_step
from zitrim.cli import main
from zitrim.errors import StepError
from zitrim.pcells import LIBRARY, library
from zitrim.pcells.inverter import ZtInv

SIZING = {"MN0": {"type": "nmos", "w": 0.9, "l": 0.13, "fingers": 1},
          "MP0": {"type": "pmos", "w": 1.0, "l": 0.13, "fingers": 1}}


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
    layout = layout_step.draw("zt_inv_1", "ZtInv", ZtInv.parameters(SIZING), template)
    top = layout.top_cell()
    assert top.name == "zt_inv_1"
    assert top.child_cells() == 0
    drawn = shapes(layout, "zt_inv_1")
    boundary = drawn[(189, 4)][0].box
    assert (boundary.width(), boundary.height()) == (1440, 3780)
    labels = sorted(shape.text.string for shape in drawn[(8, 25)])
    assert labels == ["A", "VDD", "VSS", "Y"]


def test_width_below_kit_least_fails(template):
    sizing = json.loads(json.dumps(SIZING))
    sizing["MN0"]["w"] = 0.14
    with pytest.raises(StepError, match="below the kit's least"):
        layout_step.draw("zt_inv_1", "ZtInv", ZtInv.parameters(sizing), template)


def test_length_below_kit_least_fails(template):
    sizing = json.loads(json.dumps(SIZING))
    sizing["MP0"]["l"] = 0.12
    with pytest.raises(StepError, match="below the kit's least"):
        layout_step.draw("zt_inv_1", "ZtInv", ZtInv.parameters(sizing), template)


@pytest.mark.parametrize("device, field, value", [("MN0", "w", 0.313), ("MP0", "l", 0.132)])
def test_size_off_the_kit_grid_fails(template, device, field, value):
    sizing = json.loads(json.dumps(SIZING))
    sizing[device][field] = value
    with pytest.raises(StepError, match=f"[np]mos {field}[a-z]* {value} um is off the 5 nm grid"):
        layout_step.draw("zt_inv_1", "ZtInv", ZtInv.parameters(sizing), template)


def test_size_on_the_kit_grid_draws(template):
    sizing = json.loads(json.dumps(SIZING))
    sizing["MN0"]["w"] = 0.315
    assert not layout_step.draw("zt_inv_1", "ZtInv", ZtInv.parameters(sizing), template).top_cell().bbox().empty()


def test_width_past_row_height_fails(template):
    sizing = json.loads(json.dumps(SIZING))
    sizing["MP0"]["w"] = 3.0
    with pytest.raises(StepError, match="needs folding"):
        layout_step.draw("zt_inv_1", "ZtInv", ZtInv.parameters(sizing), template)


def test_inverter_needs_one_device_of_each_type():
    with pytest.raises(StepError, match="second nmos"):
        ZtInv.parameters({"MN0": SIZING["MN0"], "MN1": SIZING["MN0"]})
    with pytest.raises(StepError, match="one nmos and one pmos"):
        ZtInv.parameters({"MN0": SIZING["MN0"]})


# STEP

def sizing_record(build, text=None, **changes):
    record = {"generator": "zitrim size", "cell": "zt_inv_1", "devices": SIZING, **changes}
    path = build / "sizing" / "zt_inv_1.json"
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


def with_device_field(device, field, value=None):
    devices = json.loads(json.dumps(SIZING))
    if value is None:
        del devices[device][field]
    else:
        devices[device][field] = value
    return devices


def test_layout_step_writes_flat_gds(template, tmp_path):
    build = tmp_path / "build"
    sizing_record(build)
    assert main(["--build", str(build), "layout", "--cells", "zt_inv_1", "--template", str(template)]) == 0
    written = db.Layout()
    written.read(str(build / "gds" / "zt_inv_1.gds"))
    assert [cell.name for cell in written.each_cell()] == ["zt_inv_1"]


def test_truncated_sizing_record_fails(template, tmp_path, capsys):
    whole = json.dumps({"generator": "zitrim size", "cell": "zt_inv_1", "devices": SIZING}, indent=1)
    path = sizing_record(tmp_path, text=whole[: len(whole) // 2])
    refused(tmp_path, template, capsys, f"{re.escape(str(path))} is not a whole JSON record")


def test_sizing_record_of_another_cell_fails(template, tmp_path, capsys):
    path = sizing_record(tmp_path, cell="zt_inv_2")
    refused(tmp_path, template, capsys, f"{re.escape(str(path))}: the field cell names 'zt_inv_2', not zt_inv_1")


@pytest.mark.parametrize("generator", ["zitrim fold", None])
def test_sizing_record_from_another_generator_fails(template, tmp_path, capsys, generator):
    path = sizing_record(tmp_path, generator=generator)
    refused(tmp_path, template, capsys, f"{re.escape(str(path))}: the field generator is .*, not 'zitrim size'")


@pytest.mark.parametrize("device", ["MN0", "MP0"])
def test_sizing_record_without_fingers_fails(template, tmp_path, capsys, device):
    path = sizing_record(tmp_path, devices=with_device_field(device, "fingers"))
    refused(tmp_path, template, capsys, f"{re.escape(str(path))}: the field devices.{device}.fingers is missing")


@pytest.mark.parametrize("field, value, message", [
    ("fingers", 0, "devices.MN0.fingers is 0, not a positive whole number"),
    ("fingers", 1.0, "devices.MN0.fingers is 1.0, not a positive whole number"),
    ("w", 0, "devices.MN0.w is 0, not a positive length"),
    ("w", float("nan"), "devices.MN0.w is nan, not a positive length"),
    ("l", "0.13", "devices.MN0.l is '0.13', not a positive length"),
    ("type", "pmos", "devices.MN0.type is 'pmos', while zt_inv_1 makes MN0 a nmos"),
])
def test_sizing_record_with_a_bad_device_field_fails(template, tmp_path, capsys, field, value, message):
    sizing_record(tmp_path, devices=with_device_field("MN0", field, value))
    refused(tmp_path, template, capsys, message)


def test_sizing_record_with_another_device_list_fails(template, tmp_path, capsys):
    sizing_record(tmp_path, devices={"MN0": SIZING["MN0"], "MP9": SIZING["MP0"]})
    refused(tmp_path, template, capsys, "the field devices lists MN0, MP9, while zt_inv_1 has MN0, MP0")


def test_layout_step_without_sizing_fails(template, tmp_path):
    assert main(["--build", str(tmp_path), "layout", "--cells", "zt_inv_1", "--template", str(template)]) == 1
    assert not (tmp_path / "gds").exists()
