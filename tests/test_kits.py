import dataclasses

import pytest

from conftest import CASES
from fixedleak.kits import Corner, KitError, get_kit

MADE_UP = CASES / "models"


def made_up(kit, monkeypatch, section):
    monkeypatch.setenv("PDK_ROOT", str(MADE_UP))
    return dataclasses.replace(kit, model_file="$PDK_ROOT/made_up.lib.spice"), Corner(section, section, 25.0, 1.8)


def test_unknown_kit_is_refused_with_the_known_kits():
    with pytest.raises(KitError, match=r"unknown kit 'nokit'; known kits: ihp-sg13g2, sky130"):
        get_kit("nokit")


def test_unknown_corner_is_refused(kit):
    with pytest.raises(KitError, match=r"unknown corner 'xx_025C_1v80'.*tt_025C_1v80"):
        kit.corner("xx_025C_1v80")


def test_missing_pdk_root(kit, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.resolve(kit.model_file)


def test_missing_model_file(kit, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="kit file not found"):
        kit.model_lines(kit.corner("tt_025C_1v80"))


def test_sky130_record(kit, corner):
    assert kit.supplies(corner) == {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
    assert kit.port_supplies == ["VGND", "VNB", "VPB", "VPWR"]
    assert (kit.minimum_width, kit.minimum_length) == (0.42, 0.15)
    assert kit.library_line(corner).endswith("sky130.lib.spice\" tt")
    assert corner.temperature == 25.0


def test_the_tt_section_is_written_out_with_absolute_paths(kit, corner):
    lines = kit.model_lines(corner).splitlines()
    assert len(lines) == 18
    assert lines[0] == ".param MC_MM_SWITCH=0"
    includes = [line for line in lines if line.startswith(".include")]
    assert len(includes) == 13
    assert all(line.startswith('.include "/') and line.endswith('.spice"') for line in includes)
    assert any(line.endswith('/continuous/models_fet.spice"') for line in includes)
    assert not any(line.lower().startswith(".lib") for line in lines)


def test_made_up_section_is_written_out(kit, monkeypatch):
    kit, corner = made_up(kit, monkeypatch, "good")
    assert kit.model_lines(corner).splitlines() == [
        ".param made_up_factor=1", f'.include "{MADE_UP / "made_up_models.spice"}"']


@pytest.mark.parametrize("section, message", [
    ("nested", r"made_up.lib.spice, section nested: line 10 holds a further .lib"),
    ("absent", r"made_up.lib.spice, section absent: the file has no such section"),
    ("broken", r"made_up.lib.spice, section broken: line 14 includes .*absent_models.spice, which does not exist"),
    ("spaced", r"made_up.lib.spice, section spaced: line 18 is not a plain .include"),
    ("unended", r"made_up.lib.spice, section unended: the section has no .endl"),
])
def test_section_refused(kit, monkeypatch, section, message):
    kit, corner = made_up(kit, monkeypatch, section)
    with pytest.raises(KitError, match=message):
        kit.model_lines(corner)


def test_ihp_record():
    kit = get_kit("ihp-sg13g2")
    corner = kit.corner("tt_025C_1v20")
    assert kit.supplies(corner) == {"VDD": 1.2, "VSS": 0.0}
    assert kit.port_supplies == ["VDD", "VSS"]
    assert (kit.pmos_bulk, kit.nmos_bulk) == ("VDD", "VSS")
    assert (kit.minimum_width, kit.minimum_length) == (0.15, 0.13)
    assert dict(kit.environment) == {"PDK": "ihp-sg13g2"}
    assert kit.step_cell == "fl_nand2_atop" and get_kit("sky130").step_cell == "fl_o21ai_parfoot"


def test_ihp_model_section_is_written_out_with_an_absolute_include():
    kit = get_kit("ihp-sg13g2")
    lines = kit.model_lines(kit.corner("tt_025C_1v20")).splitlines()
    includes = [line for line in lines if line.lower().startswith(".include")]
    models = kit.resolve(kit.model_file).parent
    assert includes == [f'.include "{models / "sg13g2_moslv_mod.lib"}"']
    assert all(line.startswith(".param") for line in lines if line not in includes)
    assert any(line.startswith(".param sg13g2_lv_pmos_ctl") for line in lines)


def test_a_missing_spiceinit_is_refused_with_its_path(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=rf"kit file not found: {tmp_path}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"):
        get_kit("ihp-sg13g2").run_files()


def test_a_missing_osdi_file_is_refused_with_its_path(monkeypatch, tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(KitError, match=rf"OSDI file not found: {tmp_path}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"):
        get_kit("ihp-sg13g2").run_files()


def test_a_kit_without_an_init_file_copies_none(kit):
    assert kit.run_files() == []


def test_each_kit_gives_its_single_device_fit_grid_and_outside_size(kit):
    ihp = get_kit("ihp-sg13g2").fit_grid
    assert (kit.fit_grid.widths, kit.fit_grid.lengths, kit.fit_grid.outside) == ((0.42, 0.84, 1.68), (0.15, 0.30),
                                                                                   (1.00, 0.20))
    assert (ihp.widths, ihp.lengths, ihp.outside) == ((0.15, 0.30, 0.60), (0.13, 0.26), (1.20, 0.13))
    for grid in (kit.fit_grid, ihp):
        assert grid.outside not in grid.sizes and len(grid.sizes) == 6


def test_each_kit_lists_its_model_variants_with_the_shipped_models_first(kit):
    assert kit.variants == ("shipped", "tunnelling")
    assert get_kit("ihp-sg13g2").variants == ("shipped",)
