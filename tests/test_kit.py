# ----------------------------------------------------------------------
# test_kit.py: kit paths, devices and corners
# ----------------------------------------------------------------------
import pytest

from hoytrim import kit
from hoytrim.kit import Kit, KitError


def test_wrong_kit_name_fails_clearly():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_pdk_root_without_the_kit_fails(tmp_path):
    with pytest.raises(KitError, match="not found"):
        Kit(pdk_root=str(tmp_path))


def test_model_library_is_the_combined_one():
    k = Kit()
    assert k.models.name == "sky130.lib.spice"
    assert k.models.parent.name == "combined"
    assert k.lib_line("ss").endswith("sky130.lib.spice ss")
    assert k.lib_line("tt", mismatch=True).endswith(" tt_mm")


def test_mismatch_sections_of_every_process():
    k = Kit()
    assert [k.model_section(p, mismatch=True) for p in ("tt", "ss", "ff")] == ["tt_mm", "ss_mm", "ff_mm"]


def test_unknown_process_fails():
    k = Kit()
    with pytest.raises(KitError, match="unknown process 'sf'"):
        k.model_section("sf")
    with pytest.raises(KitError, match="unknown process 'sf'"):
        k.model_section("sf", mismatch=True)


def test_library_without_the_section_fails(tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    (tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n")
    k = Kit(pdk_root=str(tmp_path))
    assert k.model_section("tt") == "tt"
    with pytest.raises(KitError, match="has no section ss_mm"):
        k.model_section("ss", mismatch=True)


def test_xhigh_po_widths():
    assert Kit.xhigh_po(2.85) == "sky130_fd_pr__res_xhigh_po_2p85"
    assert Kit.xhigh_po(0.35) == "sky130_fd_pr__res_xhigh_po_0p35"
    with pytest.raises(KitError, match="no width 2.86"):
        Kit.xhigh_po(2.86)


def test_corners_come_from_the_limits_file():
    cs = kit.corners()
    assert len(cs) == 13
    assert cs[0].name == "tt" and cs[0].vdd == 1.8 and cs[0].temp == 27
    assert {c.process for c in cs} == {"tt", "ss", "ff"}
    ss = {c.name: c for c in cs}["ss_cold_lv"]
    assert (ss.vdd, ss.temp, ss.res, ss.cap) == (1.62, -40, "high", "high")


def test_corners_missing_garbled_and_wrong_files_fail(tmp_path):
    with pytest.raises(KitError, match="not found"):
        kit.corners(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[[corner]\nname = ")
    with pytest.raises(KitError, match="not valid TOML"):
        kit.corners(bad)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(KitError, match="no \\[\\[corner\\]\\]"):
        kit.corners(empty)
    short = tmp_path / "short.toml"
    short.write_text('[[corner]]\nname = "x"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(KitError, match="lacks 'vdd'"):
        kit.corners(short)
    odd = tmp_path / "odd.toml"
    odd.write_text('[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(KitError, match="unknown process"):
        kit.corners(odd)
