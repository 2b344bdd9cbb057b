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


# ======================================================================
# Corners with resistor corners, and the resistor's model card
# ======================================================================
UNIT_DECK = """one res_xhigh_po unit
{lines}
.temp {temp}
{seed}
V1 a 0 0.9
Vsub sub 0 0
Vb b 0 0.899
X1 a b sub sky130_fd_pr__res_xhigh_po_2p85 l=30
.control
op
let r = (v(a) - v(b)) / -i(v1)
write unit.raw r
quit
.endc
.end
"""


def _unit(tmp_path, name, lines, temp=27, seed=None):
    from hoytrim import spice
    deck = UNIT_DECK.format(lines="\n".join(lines), temp=temp,
                            seed=f".option seed={seed}" if seed else "")
    plot, = spice.read(spice.run(tmp_path / name, deck) / "unit.raw", ["r"])
    return float(plot["r"][0])


def test_model_card_on_paper():
    card = Kit().xhigh_po_card()
    # body 2000 x (30 - 0.0592) / (2.85 - 0.056) = 21,432.19; heads 2 x 188.2 / (2.794 + 1.41) = 89.53
    assert card.resistance(2.85, 30.0) == pytest.approx(21432.19 + 89.53, abs=0.05)
    # ss_hot_lv: res low, 125 C. tc1 = -1.47e-3 - 5e-7 x 1700 = -2.32e-3: body 18,217.3 x
    # (1 - 0.232 + 0.027) = 14,482.8; heads 2 x 44.77 x 0.875 x (1 - 0.043 - 0.13) = 64.8
    assert card.resistance(2.85, 30.0, "low", 125.0) == pytest.approx(14482.8 + 64.8, abs=0.5)
    # sigma of one unit: 4.64 % / sqrt(85.5) = 0.5018 %
    assert card.sigma(2.85, 30.0) == pytest.approx(0.005018, rel=1e-3)
    with pytest.raises(KitError, match="res corner 'hot'"):
        card.resistance(2.85, 30.0, "hot")
    with pytest.raises(KitError, match="current-crowding"):
        card.resistance(0.35, 30.0)


def test_model_card_held_against_ngspice(tmp_path):
    k = Kit()
    card = k.xhigh_po_card()
    cs = {c.name: c for c in kit.corners()}
    tt = _unit(tmp_path, "tt", [k.lib_line("tt")])
    assert tt == pytest.approx(card.resistance(2.85, 30.0), rel=1e-3)
    # ss_cold_lv: res high; the kit as installed ignores the temperature
    cold = _unit(tmp_path, "ss_cold_lv", k.corner_lines(cs["ss_cold_lv"]), temp=-40)
    assert cold == pytest.approx(card.resistance(2.85, 30.0, "high"), rel=1e-3)
    assert cold / tt == pytest.approx(1.15, rel=0.002)


def test_mismatch_section_of_ss_loads_in_ngspice(tmp_path):
    # review E2: ss has its own mismatch section, ss_mm
    k = Kit()
    cs = {c.name: c for c in kit.corners()}
    lines = k.corner_lines(cs["ss_cold_lv"], mismatch=True)
    assert "section ss_mm" in lines[0]
    assert ".param MC_MM_SWITCH=1" in lines
    assert any(line.endswith("parameters_res_high.spice") for line in lines)
    assert not any(line.endswith("parameters_res_nom.spice") for line in lines)
    nominal = k.xhigh_po_card().resistance(2.85, 30.0, "high")
    draws = [_unit(tmp_path, f"ss_mm_{s}", lines, temp=-40, seed=s) for s in (11, 12)]
    assert draws[0] != draws[1]
    # each within 4 sigma (0.5 % a unit) of the nominal
    assert all(abs(r / nominal - 1) < 4 * 0.005018 for r in draws)


def test_corner_lines_of_tt_read_as_the_library_section(tmp_path):
    k = Kit()
    tt = kit.corners()[0]
    lines = k.corner_lines(tt)
    assert "section tt of sky130.lib.spice with res typical and cap typical" in lines[0]
    assert any(line.endswith("continuous/parameters_res_nom.spice") for line in lines)
    assert k.process_lines("tt") == lines
    assert _unit(tmp_path, "lines", lines) == _unit(tmp_path, "lib", [k.lib_line("tt")])


def test_corner_of_unknown_resistor_corner_fails():
    k = Kit()
    odd = kit.Corner(name="odd", process="ss", vdd=1.62, temp=-40, res="hot", cap="high")
    with pytest.raises(KitError, match="res = 'hot'"):
        k.corner_lines(odd)


def test_model_card_missing_fails(tmp_path):
    folder = tmp_path / "continuous"
    folder.mkdir()
    with pytest.raises(KitError, match="kit file not found"):
        kit.XhighPoCard.read(folder)
    for name in ("nom", "high", "low"):
        (folder / f"parameters_res_{name}.spice").write_text("* nothing here\n")
    with pytest.raises(KitError, match="sheet resistance of res_xhigh_po"):
        kit.XhighPoCard.read(folder)
