from pathlib import Path

import pytest

from zitrim import corners
from zitrim.errors import StepError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "limits"


def test_the_library_corners_come_from_the_locked_limits():
    table = corners.read(ROOT / "signoff" / "zitrim.limits.toml")
    assert list(table) == ["tt_0p30V_25C", "ss_0p30V_25C"]
    assert [corner.section for corner in table.values()] == ["mos_tt", "mos_ss"]
    assert {corner.vdd for corner in table.values()} == {0.30}
    assert {corner.temperature for corner in table.values()} == {25.0}


def test_a_corner_of_another_kit_section_is_read():
    table = corners.read(CASES / "good.toml")
    assert table["fs_0p30V_25C"].section == "mos_fs"
    assert corners.lines(table["fs_0p30V_25C"])[0] == ".lib cornerMOSlv.lib mos_fs"


def test_the_kit_model_library_has_the_process_sections():
    assert {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"} <= corners.model_sections()


@pytest.mark.parametrize("case, message", [
    ("unknown_process", "corner fs_0p30V_25C has the process 'xs', which is no section of the kit's cornerMOSlv.lib"),
    ("nokit", "names the kit 'nokit', but zitrim models only ihp-sg13g2"),
    ("no_corner", "lists no \\[\\[corner\\]\\]"),
    ("missing_vdd", "corner tt_0p30V_25C has no numeric vdd"),
    ("text_vdd", "corner tt_0p30V_25C has no numeric vdd"),
    ("duplicate_corner", "lists the corner tt_0p30V_25C twice"),
    ("garbled", "not valid TOML"),
    ("absent", "the limits file .* is missing"),
])
def test_a_bad_limits_file_stops_with_a_clear_error(case, message):
    with pytest.raises(StepError, match=message):
        corners.read(CASES / f"{case}.toml")


def test_a_process_missing_from_the_model_library_is_refused():
    with pytest.raises(StepError, match="process 'fs'"):
        corners.read(CASES / "good.toml", sections={"mos_tt", "mos_ss"})


def test_a_model_library_without_sections_is_refused(tmp_path):
    empty = tmp_path / "cornerMOSlv.lib"
    empty.write_text("* no sections\n")
    with pytest.raises(StepError, match="no .LIB section"):
        corners.model_sections(empty)


def test_characterise_stops_on_a_limits_file_of_another_kit(tmp_path, capsys):
    from zitrim.cli import main

    assert main(["--build", str(tmp_path), "characterise", "--limits", str(CASES / "nokit.toml")]) == 1
    assert "names the kit 'nokit'" in capsys.readouterr().err
