import argparse
import re
from pathlib import Path

import klayout.db as db
import pytest

from zitrim import kit, template
from zitrim.errors import StepError

CASES = Path(__file__).parent / "cases" / "template"


def arguments(tmp_path, **options):
    values = {"build": str(tmp_path / "build"), "gds": None, "layers": None, "output": None}
    values.update({key: str(value) for key, value in options.items()})
    return argparse.Namespace(**values)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("template")
    template.run(arguments(folder))
    return folder / "build" / "template.toml"


@pytest.fixture(scope="module")
def kit_rules():
    return dict(kit.read_rules())


# LEF OF THE KIT

def lef_rail(macro, pin):
    text = kit.stdcell_lef().read_text()
    body = re.search(rf"^MACRO {macro}\n(.*?)^END {macro}\n", text, re.S | re.M).group(1)
    width = float(re.search(r"SIZE ([\d.]+) BY", body).group(1))
    port = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", body, re.S).group(1)
    rects = [tuple(map(float, found)) for found in
             re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", port)]
    rails = [rect for rect in rects if rect[0] == 0 and rect[2] == width]
    assert len(rails) == 1, f"{macro} {pin} has {len(rails)} full-width rectangles"
    return rails[0]


def test_rails_match_the_kit_lef(written):
    rail = template.load(written)["rail"]
    vss = lef_rail("sg13g2_inv_1", "VSS")
    vdd = lef_rail("sg13g2_inv_1", "VDD")
    assert rail["width"] == pytest.approx(vss[3] - vss[1], abs=1e-9)
    assert rail["width"] == pytest.approx(vdd[3] - vdd[1], abs=1e-9)
    assert rail["vss_centre"] == pytest.approx((vss[1] + vss[3]) / 2, abs=1e-9)
    assert rail["vdd_centre"] == pytest.approx((vdd[1] + vdd[3]) / 2, abs=1e-9)


def test_nwell_bottom_matches_inv_1_alone(written):
    alone = template.build(cells=["sg13g2_inv_1"]).values["nwell"]["bottom"]
    assert template.load(written)["nwell"]["bottom"] == pytest.approx(alone / 1000, abs=1e-9)


# WRITTEN FILE

def test_written_template_reads_back_and_rebuilds_identically(written, tmp_path):
    text = written.read_text()
    assert text.splitlines()[0] == template.HEADER
    data = template.load(written)
    assert data["cells"] == template.REFERENCE_CELLS
    assert data["row"]["height"] == pytest.approx(3.78)
    diffusion = data["diffusion"]
    assert diffusion["n_top"] < diffusion["gate_contact_centre"] < diffusion["p_bottom"]
    again = tmp_path / "again.toml"
    template.run(arguments(tmp_path, output=again))
    assert again.read_bytes() == written.read_bytes()


@pytest.mark.parametrize("key, value", [("vss_centre", 2.5), ("vdd_centre", 3781)])
def test_render_refuses_a_value_off_the_grid(key, value):
    built = template.build()
    built.values["rail"][key] = value
    with pytest.raises(StepError, match=rf"\[rail\] {key} = .* um is off the kit's 5 nm grid"):
        template.render(built)


# FAILURES LEAVE NO TEMPLATE

def stale(tmp_path):
    output = tmp_path / "build" / "template.toml"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("# stale\n")
    return output


def test_missing_gds_fails_and_leaves_no_template(tmp_path):
    output = stale(tmp_path)
    with pytest.raises(StepError, match="GDS .* is missing"):
        template.run(arguments(tmp_path, gds=tmp_path / "absent.gds"))
    assert not output.exists()


def test_garbled_gds_fails_and_leaves_no_template(tmp_path):
    output = stale(tmp_path)
    with pytest.raises(StepError, match="cannot be read"):
        template.run(arguments(tmp_path, gds=CASES / "garbled_stream.bin"))
    assert not output.exists()
    assert list(output.parent.iterdir()) == []


def test_layer_properties_without_a_needed_layer_fail(tmp_path):
    output = stale(tmp_path)
    with pytest.raises(kit.KitError, match="prBoundary.boundary"):
        template.run(arguments(tmp_path, layers=CASES / "no_boundary.lyp"))
    assert not output.exists()


def test_missing_layer_properties_fail(tmp_path):
    output = stale(tmp_path)
    with pytest.raises(StepError, match="layer properties .* missing"):
        template.run(arguments(tmp_path, layers=tmp_path / "absent.lyp"))
    assert not output.exists()


# DISAGREEING REFERENCE CELLS

def copy_reference_cells(path, edit=None):
    source = db.Layout()
    source.read(str(kit.stdcell_gds()))
    target = db.Layout()
    target.dbu = source.dbu
    for name in template.REFERENCE_CELLS:
        target.create_cell(name).copy_tree(source.cell(name))
    if edit:
        edit(target)
    target.write(str(path))
    return path


def move_nwell(layout, name, bottom=0, left=0, right=0, top=0):
    number = template.read_layer_numbers()["NWell"]
    shapes = layout.cell(name).shapes(layout.find_layer(*number))
    boxes = [shape for shape in shapes.each() if shape.is_box()]
    assert len(boxes) == 1
    box = boxes[0].box
    boxes[0].box = db.Box(box.left + left, box.bottom + bottom, box.right + right, box.top + top)


@pytest.mark.parametrize("step", [1, 3, 4, -2])
def test_nwell_top_off_the_grid_names_cell_layer_and_edge(tmp_path, step):
    assert kit.read_rules()["grid"] == 0.005
    gds = copy_reference_cells(tmp_path / "off.gds", lambda layout: move_nwell(layout, "sg13g2_nand2_1", top=step))
    output = stale(tmp_path)
    with pytest.raises(StepError, match=rf"sg13g2_nand2_1's NWell top at {(4170 + step) / 1000} um "
                                        "is off the 5 nm grid"):
        template.run(arguments(tmp_path, gds=gds))
    assert not output.exists()


def test_nwell_top_one_grid_step_higher_everywhere_is_written(tmp_path):
    def higher(layout):
        for name in template.REFERENCE_CELLS:
            move_nwell(layout, name, top=5)

    gds = copy_reference_cells(tmp_path / "higher.gds", higher)
    output = tmp_path / "higher.toml"
    template.run(arguments(tmp_path, gds=gds, output=output))
    assert "\ntop = 4.175\n" in output.read_text()


def test_unchanged_copy_of_the_reference_cells_builds(tmp_path, written):
    gds = copy_reference_cells(tmp_path / "copy.gds")
    output = tmp_path / "copy.toml"
    template.run(arguments(tmp_path, gds=gds, output=output))
    assert output.read_text() == written.read_text()


def test_disagreeing_nwell_bottom_names_both_values(tmp_path):
    gds = copy_reference_cells(tmp_path / "moved.gds",
                               lambda layout: move_nwell(layout, "sg13g2_nand2_1", bottom=50))
    output = stale(tmp_path)
    with pytest.raises(StepError) as failure:
        template.run(arguments(tmp_path, gds=gds))
    message = str(failure.value)
    assert "[nwell] bottom" in message
    assert "1.75 um in sg13g2_inv_1" in message
    assert "1.8 um in sg13g2_nand2_1" in message
    assert not output.exists()


def test_disagreeing_nwell_overhang_names_both_values(tmp_path):
    gds = copy_reference_cells(tmp_path / "wide.gds",
                               lambda layout: move_nwell(layout, "sg13g2_xor2_1", left=-5, right=5))
    with pytest.raises(StepError, match=r"\[nwell\] overhang: 0.24 um in .*; 0.245 um in sg13g2_xor2_1"):
        template.build(gds=gds)


def test_nwell_short_of_its_overhang_on_the_right_fails(tmp_path):
    gds = copy_reference_cells(tmp_path / "short.gds",
                               lambda layout: move_nwell(layout, "sg13g2_inv_1", right=-5))
    with pytest.raises(StepError, match="sg13g2_inv_1's NWell reaches 0.235 um past its right edge"):
        template.build(gds=gds)


@pytest.mark.parametrize("values", [(1750, 1800), (1800, 1750)])
def test_agree_reports_each_value_in_either_order(values):
    surveys = {}
    for name, bottom in zip(("first", "second"), values):
        edges = {section: {key: 0 for key in keys} for section, keys in template.EDGES.items()}
        edges["nwell"]["bottom"] = bottom
        surveys[name] = template.Survey(edges, [], [])
    with pytest.raises(StepError) as failure:
        template.agree(surveys)
    message = str(failure.value)
    assert f"{values[0] / 1000} um in first" in message
    assert f"{values[1] / 1000} um in second" in message


def test_survey_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(StepError, match="no cell sg13g2_nokit_1"):
        template.build(cells=["sg13g2_inv_1", "sg13g2_nokit_1"])


# LIMITS FROM THE RULES

def test_reference_diffusion_past_the_computed_limit_fails(kit_rules):
    rules = dict(kit_rules, NW_d=kit_rules["NW_d"] + 0.005)
    with pytest.raises(StepError, match="sg13g2_a21oi_1"):
        template.build(rules=rules)


def test_rule_moves_its_limit(kit_rules):
    plain = template.build().values["diffusion"]
    # Act_b widened until it binds on both taps, 10 nm past pSD_j and pSD_i
    wider = template.build(rules=dict(kit_rules, Act_b=kit_rules["Act_b"] + 0.13))
    assert wider.values["diffusion"]["n_bottom"] == plain["n_bottom"] + 10
    assert wider.values["diffusion"]["p_top"] == plain["p_top"] - 10
    assert (wider.notes["n_bottom"], wider.notes["p_top"]) == ("Act_b", "Act_b")


def test_missing_rule_fails(kit_rules):
    rules = {name: value for name, value in kit_rules.items() if name != "pSD_j"}
    with pytest.raises(kit.KitError, match="pSD_j"):
        template.build(rules=rules)


# PICKERS

PICKERS = [template.largest_n_height, template.largest_p_height]


@pytest.mark.parametrize("picker", PICKERS)
@pytest.mark.parametrize("floors, rule", [
    ({"Act_b": 360, "pSD_j": 480}, "pSD_j"),
    ({"pSD_j": 480, "Act_b": 360}, "pSD_j"),
    ({"Act_b": 480, "pSD_j": 360}, "Act_b"),
    ({"pSD_j": 360, "Act_b": 480}, "Act_b"),
])
def test_picker_takes_the_highest_floor(picker, floors, rule):
    picked = picker(floors, {"NW_d": 1440})
    assert (picked.bottom, picked.bottom_rules, picked.height) == (480, (rule,), 960)


@pytest.mark.parametrize("picker", PICKERS)
@pytest.mark.parametrize("ceilings, rule", [
    ({"NW_d": 1440, "pSD_j": 1460}, "NW_d"),
    ({"pSD_j": 1460, "NW_d": 1440}, "NW_d"),
    ({"NW_d": 1460, "pSD_j": 1440}, "pSD_j"),
    ({"pSD_j": 1440, "NW_d": 1460}, "pSD_j"),
])
def test_picker_takes_the_lowest_ceiling(picker, ceilings, rule):
    picked = picker({"pSD_j": 480}, ceilings)
    assert (picked.top, picked.top_rules, picked.height) == (1440, (rule,), 960)


@pytest.mark.parametrize("picker", PICKERS)
def test_picker_accepts_a_reference_diffusion_of_the_full_height(picker):
    picked = picker({"Act_b": 480}, {"NW_d": 1440}, [("full", 480, 1440)])
    assert picked.height == 960


@pytest.mark.parametrize("picker", PICKERS)
def test_picker_fails_on_a_reference_diffusion_just_past_the_height(picker):
    # A reference diffusion one grid step taller than the room fails the step.
    with pytest.raises(StepError, match="0.965 um high, past the largest"):
        picker({"Act_b": 480}, {"NW_d": 1440}, [("tall", 480, 1445)])


@pytest.mark.parametrize("picker", PICKERS)
@pytest.mark.parametrize("span", [(475, 1200), (700, 1445)])
def test_picker_fails_on_a_reference_diffusion_outside_the_limits(picker, span):
    with pytest.raises(StepError, match="outside the"):
        picker({"Act_b": 480}, {"NW_d": 1440}, [("shifted", *span)])


@pytest.mark.parametrize("picker", PICKERS)
def test_picker_rounds_limits_inwards_to_the_grid(picker):
    picked = picker({"Act_b": 481}, {"NW_d": 1444}, grid=5)
    assert (picked.bottom, picked.top) == (485, 1440)


@pytest.mark.parametrize("picker", PICKERS)
def test_picker_fails_below_the_least_width(picker):
    assert picker({"Act_b": 480}, {"NW_d": 630}, least=150).height == 150
    with pytest.raises(StepError, match="less than 0.15 um"):
        picker({"Act_b": 480}, {"NW_d": 625}, least=150)


@pytest.mark.parametrize("picker", PICKERS)
def test_picker_without_limits_fails(picker):
    with pytest.raises(StepError, match="no limit"):
        picker({}, {"NW_d": 1440})


# GATE CONTACT ROW

def gate_rules(kit_rules, **changes):
    return dict(template.rule_lengths(kit_rules), **changes)


# With the kit's rules the Metal1 clearance of 0.21 um (M1_b, two M1_c1, less Cnt_c) binds.
# M1_c raised past M1_c1 takes its place, and Cnt_e raised to 0.3 um makes the poly clearance bind.
ROOMS = [({}, 210), ({"M1_c": 60}, 230), ({"Cnt_e": 300}, 300)]

@pytest.mark.parametrize("changes, clearance", ROOMS)
def test_gate_contact_row_fits_exactly(kit_rules, changes, clearance):
    rules = gate_rules(kit_rules, **changes)
    room = 2 * clearance + rules["Cnt_a"]
    assert template.gate_contact_centre(1440, 1440 + room, rules) == 1440 + room // 2


@pytest.mark.parametrize("changes, clearance", ROOMS)
def test_gate_contact_row_one_step_short_fails(kit_rules, changes, clearance):
    rules = gate_rules(kit_rules, **changes)
    room = 2 * clearance + rules["Cnt_a"]
    with pytest.raises(StepError, match="gate contact row needs"):
        template.gate_contact_centre(1440, 1440 + room - 5, rules)


def test_gate_contact_row_is_centred_on_the_grid(kit_rules):
    rules = gate_rules(kit_rules)
    assert template.gate_contact_centre(1440, 2060, rules) == 1750
    assert template.gate_contact_centre(1440, 2070, rules) == 1755


# SITE

@pytest.mark.parametrize("rows", [
    [[240, 720, 1680], [1200]],
    [[240, 1200, 1680], [720]],
    [[1200], [240, 720, 1680]],
])
def test_site_is_the_least_contact_pitch(rows):
    assert template.site_width(rows, 1920) == 480


def test_contact_off_a_site_centre_fails():
    with pytest.raises(StepError, match="off the centres"):
        template.site_width([[240, 720, 1205]], 1440)


def test_width_off_the_sites_fails():
    with pytest.raises(StepError, match="whole number"):
        template.site_width([[240, 720]], 1445)


def test_taps_with_single_contacts_fail():
    with pytest.raises(StepError, match="no pitch"):
        template.site_width([[240], [720]], 1440)


# LOADING

def test_load_of_a_missing_template_fails(tmp_path):
    with pytest.raises(StepError, match="missing; run zitrim template"):
        template.load(tmp_path / "template.toml")


def test_load_of_a_template_without_a_key_fails(written, tmp_path):
    text = written.read_text()
    cut = tmp_path / "cut.toml"
    cut.write_text(re.sub(r"^n_top = .*\n", "", text, flags=re.M))
    with pytest.raises(StepError, match=r"lacks \[diffusion\] n_top"):
        template.load(cut)


def test_load_of_a_garbled_template_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[row\nheight = \n")
    with pytest.raises(StepError, match="cannot be read"):
        template.load(garbled)


# GATE COLUMNS

def test_columns_of_the_written_template(written):
    columns = template.load(written)["columns"]
    assert (columns["gate_clearance"], columns["overhead"]) == (pytest.approx(0.38), pytest.approx(0.51))


# Act_b is split between two abutting cells, so 5 nm more of it rounds up to 10 nm of overhead.
@pytest.mark.parametrize("rule, clearance, overhead", [
    ("Cnt_a", 5, 5), ("Cnt_f", 10, 0), ("Cnt_c", 0, 10), ("Act_b", 0, 10),
])
def test_each_rule_moves_its_column_width(kit_rules, rule, clearance, overhead):
    lengths = template.rule_lengths(kit_rules)
    before = template.column_widths(lengths)
    lengths[rule] += 5
    after = template.column_widths(lengths)
    assert after["gate_clearance"] - before["gate_clearance"] == clearance
    assert after["overhead"] - before["overhead"] == overhead
