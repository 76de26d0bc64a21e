import pytest

from fixedleak.kits import KitError, get_kit


def test_unknown_kit_is_refused_with_the_known_kits():
    with pytest.raises(KitError, match=r"unknown kit 'nokit'; known kits: sky130"):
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
    with pytest.raises(KitError, match="model file not found"):
        kit.model_line(kit.corner("tt_025C_1v80"))


def test_sky130_record(kit, corner):
    assert kit.supplies(corner) == {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
    assert kit.port_supplies == ["VGND", "VNB", "VPB", "VPWR"]
    assert (kit.minimum_width, kit.minimum_length) == (0.42, 0.15)
    assert kit.model_line(corner).endswith("sky130.lib.spice\" tt")
    assert corner.temperature == 25.0
