import json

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

def test_layout_step_writes_flat_gds(template, tmp_path):
    build = tmp_path / "build"
    (build / "sizing").mkdir(parents=True)
    (build / "sizing" / "zt_inv_1.json").write_text(json.dumps({"devices": SIZING}))
    assert main(["--build", str(build), "layout", "--cells", "zt_inv_1", "--template", str(template)]) == 0
    written = db.Layout()
    written.read(str(build / "gds" / "zt_inv_1.gds"))
    assert [cell.name for cell in written.each_cell()] == ["zt_inv_1"]


def test_layout_step_without_sizing_fails(template, tmp_path):
    assert main(["--build", str(tmp_path), "layout", "--cells", "zt_inv_1", "--template", str(template)]) == 1
    assert not (tmp_path / "gds").exists()
