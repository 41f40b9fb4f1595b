"""The kit locator: a missing or unknown kit is a clear `nokit` error."""
import pytest

from bulty import kit as kitmod


def test_unknown_kit_is_nokit():
    with pytest.raises(kitmod.NoKit, match=r"^nokit: unknown kit 'nokit'"):
        kitmod.load("nokit")


def test_unset_pdk_root_is_nokit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitmod.NoKit, match=r"^nokit: \$PDK_ROOT is not set"):
        kitmod.load()


def test_pdk_root_without_sky130A_is_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitmod.NoKit, match="^nokit: .*sky130A/libs.ref/sky130_fd_sc_hd not found"):
        kitmod.load()


def test_kit_finds_dlxtp_1(kit):
    assert kit.subckt("sky130_fd_sc_hd__dlxtp_1").startswith(".subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q")
    assert "tt_025C_1v80" in kit.corners()
    assert len(kit.corners()) == 18


def test_missing_cell_names_it(kit):
    with pytest.raises(kitmod.MissingCell, match="sky130_fd_sc_hd__nocell_1"):
        kit.subckt("sky130_fd_sc_hd__nocell_1")
