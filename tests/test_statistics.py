import shutil
from pathlib import Path

import pytest

from zitrim import statistics
from zitrim.errors import StepError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fit"
STATISTICAL = ROOT / "tests" / "cases" / "statistics" / "stat"


@pytest.fixture(scope="module")
def kit():
    """The models of the kit under PDK_ROOT."""
    return statistics.read()


def test_the_kit_is_found_under_pdk_root(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    shutil.copytree(CASES / "complete", models)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    found = statistics.read()
    assert found.folder == models
    assert found.mismatch["pmos"]["dl"] == 3e-9


# THE KIT'S LIBRARY

def test_the_kit_has_the_sections_the_fit_needs(kit):
    for name in ("mos_tt", "mos_tt_mismatch", "mos_tt_stat", "mos_ss", "mos_ss_mismatch"):
        assert name in kit.sections
    assert kit.sections["mos_tt_mismatch"].includes == ["sg13g2_moslv_mismatch.lib",
                                                        "sg13g2_moslv_mod_mismatch.lib"]
    statistics.require(kit, ["tt", "ss"])


@pytest.mark.parametrize("device, values", [
    ("nmos", {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}),
    ("pmos", {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9}),
])
def test_the_kit_gives_four_mismatch_parameters_per_device(kit, device, values):
    assert kit.mismatch[device] == pytest.approx(values)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_only_delvto_and_factuo_scale_with_area_in_the_kit(kit, device):
    assert kit.area_scaled[device] == {"delvto": True, "factuo": True, "dw": False, "dl": False}


def test_the_kit_varies_model_parameters_in_its_statistical_section(kit):
    for device in ("nmos", "pmos"):
        names = [name for name, _ in kit.statistical[device]]
        assert "vfbo" in names
        assert all(sigma > 0 for _, sigma in kit.statistical[device])


# HAND-WRITTEN LIBRARIES

def test_a_complete_small_library_is_read():
    found = statistics.read(CASES / "complete")
    assert sorted(found.sections) == ["mos_ss", "mos_ss_mismatch", "mos_tt", "mos_tt_mismatch"]
    assert found.sections["mos_tt"].parameters == 2
    assert found.mismatch["pmos"]["dl"] == 3e-9
    assert found.area_scaled["nmos"]["factuo"] is True
    assert found.area_scaled["pmos"]["factuo"] is False
    assert found.statistical == {}
    statistics.require(found, ["tt", "ss"])


def test_a_library_without_mismatch_sections_names_the_first_missing():
    found = statistics.read(CASES / "no_mismatch")
    with pytest.raises(StepError, match="has no section mos_tt_mismatch, which the fit needs"):
        statistics.require(found, ["tt", "ss"])


def test_a_process_without_its_nominal_section_is_named():
    found = statistics.read(CASES / "complete")
    with pytest.raises(StepError, match="has no section mos_ff,"):
        statistics.require(found, ["tt", "ff"])


def test_a_mismatch_file_without_a_parameter_names_it():
    found = statistics.read(CASES / "short_mismatch")
    with pytest.raises(StepError, match="gives no sg13g2_lv_pmos_dl_mm$"):
        statistics.require(found, ["tt", "ss"])


def test_a_mismatch_section_without_the_mismatch_file_is_named(tmp_path):
    text = (CASES / "complete" / statistics.LIBRARY).read_text()
    (tmp_path / statistics.LIBRARY).write_text(
        text.replace(".LIB mos_ss_mismatch\n  .param sg13g2_lv_nmos_vfbo = 1.02\n  .param sg13g2_lv_pmos_vfbo = 1.02\n"
                     "  .include sg13g2_moslv_mismatch.lib\n",
                     ".LIB mos_ss_mismatch\n  .param sg13g2_lv_nmos_vfbo = 1.02\n  .param sg13g2_lv_pmos_vfbo = 1.02\n"))
    for name in ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"):
        (tmp_path / name).write_text((CASES / "complete" / name).read_text())
    found = statistics.read(tmp_path)
    with pytest.raises(StepError, match="mos_ss_mismatch does not include sg13g2_moslv_mismatch.lib, as mos_tt_mismatch"):
        statistics.require(found, ["tt", "ss"])


def test_an_unclosed_section_fails():
    with pytest.raises(StepError, match="leaves the section mos_ss open"):
        statistics.read(CASES / "unclosed")


def test_a_section_opened_inside_another_fails(tmp_path):
    (tmp_path / statistics.LIBRARY).write_text(".LIB mos_tt\n.LIB mos_ss\n.ENDL mos_ss\n")
    with pytest.raises(StepError, match="line 2 opens mos_ss inside mos_tt"):
        statistics.read(tmp_path)


def test_a_close_without_an_open_fails(tmp_path):
    (tmp_path / statistics.LIBRARY).write_text("* nothing open\n.ENDL mos_tt\n")
    with pytest.raises(StepError, match="line 2 closes a section that was never opened"):
        statistics.read(tmp_path)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(StepError, match="model library .* is missing"):
        statistics.read(tmp_path)


def test_a_mismatch_value_that_is_not_a_number_fails(tmp_path):
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod_mismatch.lib"):
        (tmp_path / name).write_text((CASES / "complete" / name).read_text())
    text = (CASES / "complete" / "sg13g2_moslv_mismatch.lib").read_text()
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(text.replace("= 0.006", "= six"))
    with pytest.raises(StepError, match="sg13g2_lv_nmos_factuo_mm as 'six', not a number"):
        statistics.read(tmp_path)


# STATISTICAL SECTION

def test_each_statistical_sigma_is_read_even_without_its_comma():
    found = statistics.read(STATISTICAL)
    assert found.statistical == {"nmos": [("vfbo", 0.005), ("ctl", 0.1562)],
                                 "pmos": [("muew", 0.0235), ("dphiblw", 1e-9)]}


@pytest.mark.parametrize("old, new, message", [
    ("0.1562,", "1.5.62,", "line 6 gives the sigma of mc_sg13g2_lv_nmos_ctl as '1.5.62', not a number"),
    ("0.1562,", "nan,", "line 6 gives the sigma of mc_sg13g2_lv_nmos_ctl as 'nan', not a number"),
    ("'gauss(sg13g2_lv_nmos_ctl_norm,      0.1562, num_sigmas)'", "0.1562",
     "line 6 gives no gauss\\(\\) sigma that can be read"),
])
def test_a_statistical_line_that_cannot_be_read_fails_naming_the_file(tmp_path, old, new, message):
    shutil.copy(STATISTICAL / statistics.LIBRARY, tmp_path)
    text = (STATISTICAL / "sg13g2_moslv_stat.lib").read_text()
    assert old in text
    (tmp_path / "sg13g2_moslv_stat.lib").write_text(text.replace(old, new))
    with pytest.raises(StepError, match=f"{tmp_path / 'sg13g2_moslv_stat.lib'} {message}"):
        statistics.read(tmp_path)
