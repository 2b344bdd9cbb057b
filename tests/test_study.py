# ----------------------------------------------------------------------
# test_study.py: amplifier study deck and its readers
# ----------------------------------------------------------------------
import json

import pytest

from hoytrim import study, tia
from hoytrim.kit import Kit, corners

from conftest import ROOT


def test_hf_figures_by_hand():
    # 1.1 - 0.00176j against 1.1: |G| is 1.4e-6 above, the complex error 0.00176
    lsb = 0.2 / 127
    reading, error = study.hf_figures(complex(1.1, -0.00176), 1.1, lsb)
    assert reading == pytest.approx((abs(complex(1.1, -0.00176)) - 1.1) / lsb, rel=1e-9)
    assert error == pytest.approx(0.00176 / lsb, rel=1e-9)


def test_hf_reading_is_a_size_in_both_senses():
    lsb = 0.2 / 127
    low, _ = study.hf_figures(complex(1.1 - 0.5 * lsb, 0), 1.1, lsb)
    high, _ = study.hf_figures(complex(1.1 + 0.5 * lsb, 0), 1.1, lsb)
    assert low == pytest.approx(0.5) and high == pytest.approx(0.5)


def test_lsb_of_a_part_whose_ends_swap_fails():
    with pytest.raises(study.StudyError, match="not above"):
        study.lsb_of({"high": {"dc_gain": 0.9}, "low": {"dc_gain": 1.1}})
    assert study.lsb_of({"high": {"dc_gain": 1.1}, "low": {"dc_gain": 0.9}}) == pytest.approx(0.2 / 127)


def test_missing_log_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no ngspice log"):
        study.read_values(tmp_path)


def test_missing_value_fails(tmp_path):
    (tmp_path / "deck.log").write_text("high_idd = 2.7e-05\nhigh_dc_re = nan\n")
    values = study.read_values(tmp_path)
    assert values == {"high_idd": 2.7e-05}
    with pytest.raises(study.StudyError, match="printed no high_hf_re"):
        study.figures(tmp_path, values, "high")


def test_deck_sets_the_codes_and_guesses():
    amp = tia.load()
    tt = next(c for c in corners() if c.name == "tt")
    text = study.deck(tt, amp, [ROOT / "netlists" / "ota.spice"], Kit())
    assert "alter vb5 dc = 1.8" in text and "alter vb6 dc = 0" in text
    assert text.count("\nop\n") == len(study.CODES)
    assert ".nodeset v(outp)=0.9" in text
    assert "vprobep outp oap dc 0 ac 0" in text
    body = study.deck(tt, amp, [], Kit(), control=False, guesses=False, codes=())
    assert ".control" not in body and ".nodeset" not in body


def test_every_printed_group_is_in_the_record():
    amp = tia.load()
    for group, (section, key) in study.KEY.items():
        assert key in amp[section], group
    assert set(study.KEY) == set(study.GROUPS)


def _inner_nodes(text):
    """Nodes of a cell netlist that are not its ports, vdd or vss."""
    ports, nodes = set(), set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = set(words[2:])
            continue
        if words[0].startswith("X"):
            for word in words[1:]:
                if "sky130" in word or "=" in word:
                    break
                nodes.add(word)
    return nodes - ports - {"vdd", "vss"}, ports - {"vdd", "vss", "vcm"}


@pytest.mark.parametrize("column", ["corners", "corners_card"])
def test_nodeset_holds_every_amplifier_node(column):
    """Every node of the rendered ota and cmfb and every port net has the sizer's
    voltage at every corner, in both columns of R_U."""
    from hoytrim import ladder, netlist
    amp, rec = tia.load(), ladder.load()
    need = set()
    for cell, text in (("ota", netlist.render_ota(amp, rec)), ("cmfb", netlist.render_cmfb(amp, rec))):
        inner, ports = _inner_nodes(text)
        need |= {f"{cell}.{n}" for n in inner} | ports
    assert len(need) > 40
    for row in amp["predicted"][column]:
        assert need <= set(row["nodes_v"]), (row["corner"], sorted(need - set(row["nodes_v"])))


def test_inner_nodes_of_a_cell_by_hand():
    text = ".subckt c a b vdd vss\nX1 a n1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1\nXR1 n1 b vss sky130_fd_pr__res_xhigh_po_2p85 l=3\n.ends c\n"
    assert _inner_nodes(text) == ({"n1"}, {"a", "b"})


# ======================================================================
# State proof and predictions of the study
# ======================================================================
def _tt():
    return next(c for c in corners() if c.name == "tt")


def _printed(amp, code="high", **changes):
    nodes = study.amplifier_nodes(amp, _tt())
    values = {study.node_name(code, n): v for n, v in nodes.items()}
    values[f"{code}_idd"] = amp["predicted"]["supply_ua"] * 1e-6
    values.update(changes)
    return values


def test_study_proves_every_code_and_names_the_node():
    amp = tia.load()
    study.prove(_printed(amp), amp, _tt(), False, "high")
    bad = _printed(amp, **{"high_v_xota_fp": 1.8 + 0.051})
    with pytest.raises(study.StudyError, match="refused: tt: code high: .*node xota.fp"):
        study.prove(bad, amp, _tt(), False, "high")
    low = _printed(amp, **{"high_idd": amp["predicted"]["supply_ua"] * 1e-6 * 2.1})
    with pytest.raises(study.StudyError, match="times the sizer's"):
        study.prove(low, amp, _tt(), False, "high")
    gone = _printed(amp)
    del gone["high_idd"]
    with pytest.raises(study.StudyError, match="printed no high_idd"):
        study.prove(gone, amp, _tt(), False, "high")


def test_deck_prints_and_guesses_every_amplifier_node_in_both_columns():
    amp = tia.load()
    for tc in (False, True):
        text = study.deck(_tt(), amp, [], Kit(), tc=tc)
        nodes = study.amplifier_nodes(amp, _tt(), tc)
        assert "v(xota.pc_1)=" in text and "v(oap)=" in text
        for n in nodes:
            assert f"let {study.node_name('high', n)} = v({n})" in text
    assert ".option klu reltol=1e-6 vntol=1e-9" in text


class _Fig:
    def __init__(self, crossover, pm):
        self.crossover_hz, self.phase_margin_deg, self.dc_gain_db = crossover, pm, 100.0


def _one_corner(amp, dm=(1e6, 70.0), cm=(1e6, 90.0), scale=1.0):
    """A bench at tt equal to the record's prediction but for the loops and a
    scale on every group's current and gm."""
    pred = {c["corner"]: c for c in amp["predicted"]["corners"]}["tt"]
    devices = {}
    for group in study.GROUPS:
        count = amp[study.KEY[group][0]][study.KEY[group][1]]["instances"]
        p = pred["devices"][group]
        devices[group] = {"id": p["id_ua"] * 1e-6 / count * scale, "gm": p["gm_us"] * 1e-6 / count * scale}
    return {"tt": {"codes": {"high": {"devices": devices, "dm": _Fig(*dm), "cm": _Fig(*cm)}}}}


def _amp_with_loops(dm=(1e6, 70.0), cm=(1e6, 90.0)):
    amp = tia.load()
    row = next(c for c in amp["predicted"]["corners"] if c["corner"] == "tt")
    row["dm"].update(crossover_hz=dm[0], pm_deg=dm[1])
    row["cm"].update(crossover_hz=cm[0], pm_deg=cm[1])
    return amp


@pytest.mark.parametrize("bench_loop, miss", [
    ({"dm": (1.249e6, 70.0)}, None), ({"dm": (1.251e6, 70.0)}, "DM crossover +25.1 %"),
    ({"cm": (0.751e6, 90.0)}, None), ({"cm": (0.749e6, 90.0)}, "CM crossover -25.1 %"),
    ({"dm": (1e6, 79.9)}, None), ({"dm": (1e6, 80.1)}, "DM phase margin +10.1 deg"),
    ({"cm": (1e6, 80.1)}, None), ({"cm": (1e6, 79.9)}, "CM phase margin -10.1 deg"),
])
def test_prediction_misses_just_past_each_limit(bench_loop, miss):
    amp = _amp_with_loops()
    misses, _ = study.prediction_misses([_tt()], _one_corner(amp, **bench_loop), amp)
    assert misses == ([] if miss is None else [f"tt: {miss}"])


@pytest.mark.parametrize("scale, miss", [(1.249, False), (1.251, True), (0.751, False), (0.749, True)])
def test_prediction_misses_of_current_and_gm(scale, miss):
    amp = _amp_with_loops()
    misses, largest = study.prediction_misses([_tt()], _one_corner(amp, scale=scale), amp)
    assert bool(misses) == miss
    assert largest["id"][0] == pytest.approx(abs(scale - 1), rel=1e-3)


def test_largest_deviation_in_both_orders():
    amp = _amp_with_loops()
    for first, second in ((1.1e6, 1.2e6), (1.2e6, 1.1e6)):
        bench = _one_corner(amp, dm=(first, 70.0), cm=(second, 90.0))
        _, largest = study.prediction_misses([_tt()], bench, amp)
        assert largest["dm_crossover"][0] == pytest.approx(first / 1e6 - 1)
        assert largest["cm_crossover"][0] == pytest.approx(second / 1e6 - 1)


def test_predictions_of_a_record_without_the_card_column_fail():
    amp = tia.load()
    del amp["predicted"]["corners_card"]
    with pytest.raises(study.StudyError, match="no predicted corners_card"):
        study.prediction_misses([_tt()], {}, amp, tc=True)
