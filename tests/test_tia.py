# ----------------------------------------------------------------------
# test_tia.py: amplifier sizer, its refusals and hand checks
# ----------------------------------------------------------------------
import dataclasses
import json
import math

import pytest

from hoytrim import ladder, spice, tia
from hoytrim.kit import Kit, corners

from conftest import ROOT, CASES


def inputs(**changes):
    """The committed inputs with some values changed: section.key=value."""
    inp = tia.load_inputs()
    parts = {f.name: dict(getattr(inp, f.name)) for f in dataclasses.fields(inp)}
    for key, value in changes.items():
        section, name = key.split("__")
        parts[section][name] = value
    return tia.Inputs(**parts)


@pytest.fixture(scope="module")
def sizer():
    rec = ladder.load()
    data = json.loads((ROOT / "design" / "ladder.json").read_text())
    sw = json.loads((ROOT / "design" / "switches.json").read_text())
    return tia.Sizer(tia.load_inputs(), rec, data, sw)


# ======================================================================
# Inputs
# ======================================================================
def test_missing_inputs_fail(tmp_path):
    with pytest.raises(tia.TiaError, match="not found"):
        tia.load_inputs(tmp_path / "none.toml")


def test_garbled_inputs_fail(tmp_path):
    path = tmp_path / "in.toml"
    path.write_text("[targets\nloop_gain_db = 86")
    with pytest.raises(tia.TiaError, match="not valid TOML"):
        tia.load_inputs(path)


@pytest.mark.parametrize("old, new, message", [
    ("loop_gain_db               = 86.0", "", "lacks loop_gain_db"),
    ("tail_ua        = 6.0", "tail_ua = -6.0", "must be a positive number"),
    ("steered_share  = 0.7", "steered_share = 1.2", "between 0 and 1"),
    ("rz_units     = [1, 2, 3]", "rz_units = 2", "list of numbers"),
])
def test_bad_input_values_fail(tmp_path, old, new, message):
    text = (ROOT / "design" / "tia.inputs.toml").read_text()
    assert old in text
    path = tmp_path / "in.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(tia.TiaError, match=message):
        tia.load_inputs(path)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(tia.TiaError, match="not found"):
        tia.load(tmp_path / "tia.json")
    path = tmp_path / "tia.json"
    path.write_text("{")
    with pytest.raises(tia.TiaError, match="not valid JSON"):
        tia.load(path)
    path.write_text(json.dumps({"ota": {}}))
    with pytest.raises(tia.TiaError, match="lacks cmfb"):
        tia.load(path)


# ======================================================================
# Refusals
# ======================================================================
def test_supply_target_just_below_the_currents_is_refused():
    need = tia.supply_ua(tia.load_inputs())
    with pytest.raises(tia.TiaError, match="past the supply target"):
        tia.check_supply(inputs(targets__supply_ua=need - 0.01))
    assert tia.check_supply(inputs(targets__supply_ua=need + 0.01)) == need


def test_supply_is_the_sum_of_the_branches_by_hand():
    # ibias 1, three bias branches of 1, tail 6, sinks 2 x 2, outputs 2 x 7, CMFB 2 x 2
    assert tia.supply_ua(tia.load_inputs()) == pytest.approx(1 + 3 + 6 + 4 + 14 + 4)


def test_branch_of_half_a_unit_is_refused():
    with pytest.raises(tia.TiaError, match="whole units"):
        tia.devices(inputs(currents__sink_ua=2.25))


def test_steered_share_that_leaves_no_fixed_share_is_refused():
    with pytest.raises(tia.TiaError, match="no fixed or no steered share"):
        tia.devices(inputs(currents__steered_share=0.99))


def test_saturation_target_just_past_the_worst_margin_is_refused(sizer):
    worst = sizer.check_bias()[0]
    sizer.inp.targets["saturation_margin_v"] = worst + 0.001
    try:
        with pytest.raises(tia.TiaError, match="VDS above VDSAT"):
            sizer.check_bias()
        sizer.inp.targets["saturation_margin_v"] = worst - 0.001
        assert sizer.check_bias()[0] == worst
    finally:
        sizer.inp.targets["saturation_margin_v"] = tia.load_inputs().targets["saturation_margin_v"]


def test_loop_gain_target_just_past_the_design_is_refused(sizer):
    rec = tia.load()
    worst = rec["predicted"]["worst"]["loop_gain_db"]
    cc, cfb, rz = rec["caps"]["cc"]["w_um"], rec["caps"]["cfb"]["w_um"], rec["resistors"]["rz"]
    sizer.inp.targets["loop_gain_db"] = worst + 0.1
    try:
        reasons = sizer.evaluate(cc, rz, cfb)[1]
        assert any("DC loop gain" in r for r in reasons)
        sizer.inp.targets["loop_gain_db"] = worst - 0.1
        assert not sizer.evaluate(cc, rz, cfb)[1]
    finally:
        sizer.inp.targets["loop_gain_db"] = tia.load_inputs().targets["loop_gain_db"]


def test_phase_margin_target_past_every_candidate_is_refused(sizer):
    rec = tia.load()
    comp = sizer.inp.compensation
    saved = dict(comp)
    side = rec["caps"]["cc"]["w_um"], rec["caps"]["cfb"]["w_um"]
    comp.update(cc_side_um=[side[0], side[0], 5.0], cfb_side_um=[side[1], side[1], 5.0],
                rz_units=[rec["resistors"]["rz"]])
    try:
        worst = (min(rec["predicted"]["worst"]["pm_dm_deg"], rec["predicted"]["worst"]["pm_cm_deg"])
                 - sizer.inp.targets["phase_margin_allowance_deg"])
        sizer.inp.targets["phase_margin_deg"] = worst + 0.1
        with pytest.raises(tia.TiaError, match="no compensation meets the targets.*phase margin"):
            sizer.size()
        sizer.inp.targets["phase_margin_deg"] = worst - 0.1
        assert sizer.size()[1:4] == (side[0], rec["resistors"]["rz"], side[1])
    finally:
        comp.clear()
        comp.update(saved)
        sizer.inp.targets["phase_margin_deg"] = tia.load_inputs().targets["phase_margin_deg"]


def test_worst_margin_is_the_least_in_both_orders():
    ops = [tia.Op("A", "a", "nfet", 1, 1, 1e-6, 0.5, 0.30, 0, vdsat=0.05),
           tia.Op("B", "b", "nfet", 1, 1, 1e-6, 0.5, 0.20, 0, vdsat=0.05)]
    for order in (ops, ops[::-1]):
        fake = type("M", (), {})()
        fake.ops = {op.name: op for op in order}
        assert tia.CornerModel.margins(fake)[0] == (pytest.approx(0.15), "B")


# ======================================================================
# Hand checks
# ======================================================================
def test_committed_record_is_the_sizer_output(sizer):
    rec = tia.load()
    assert rec["predicted"]["supply_ua"] == pytest.approx(sizer.supply)
    assert rec["ota"]["pair"]["instances"] == sizer.ota["pair"].instances


def hand_loop_gain(sizer, corner="tt", column="kit"):
    """A1 = gm1 / g_x with the cascodes' output conductances and the substrate
    current's conductance (gsub) at x, less the pair's current lost into fp, A2 = gm2 / (g_o + G_load), times the
    network's feedback factor, at the 1.1 code, in dB, from the record's
    figures of every group."""
    rec = tia.load()
    rows = rec["predicted"]["corners" if column == "kit" else "corners_card"]
    p = next(c for c in rows if c["corner"] == corner)["devices"]
    gm = {k: v["gm_us"] * 1e-6 for k, v in p.items()}
    g = {k: (v["gds_ns"] + v["gsub_ns"]) * 1e-9 for k, v in p.items()}
    # the PMOS cascode's output conductance, 1 / (r_fp + r_o + gm r_o r_fp), and its gsub
    g_fp, gds_c = g["MFP"] + g["MSP"] + g["M1P"], p["MPCP"]["gds_ns"] * 1e-9
    g_up = gds_c * g_fp / (g_fp + gds_c + gm["MPCP"]) + p["MPCP"]["gsub_ns"] * 1e-9
    g_down = p["MNCP"]["gds_ns"] * 1e-9 * g["MKP"] / gm["MNCP"] + p["MNCP"]["gsub_ns"] * 1e-9
    # the share of the pair's current that the cascode takes from fp
    share = (gm["MPCP"] + gds_c) / (g_fp + gm["MPCP"] + gds_c)
    a1 = gm["M1P"] * share / (g_up + g_down)
    place = next(c for c in sizer.corners if c.name == corner)
    net = sizer.network(place, tia.MIM_CA * rec["caps"]["cfb"]["w_um"] ** 2, column)
    beta = net.beta([1.0], ladder.TOP, 1)[0].real
    g_load = net.y_out([1.0], ladder.TOP, 1)[0].real
    a2 = gm["MOP"] / (g["MOP"] + g["MLP"] + g_load)
    return 20 * math.log10(a1 * a2 * beta)


@pytest.mark.parametrize("corner, column", [("tt", "kit"), ("ff_hot_hv", "kit"), ("ss_hot_lv", "card")])
def test_dc_loop_gain_by_hand_against_the_record(sizer, corner, column):
    rec = tia.load()
    rows = rec["predicted"]["corners" if column == "kit" else "corners_card"]
    sized = next(c for c in rows if c["corner"] == corner)["dm"]["dc_db"]
    assert hand_loop_gain(sizer, corner, column) == pytest.approx(sized, abs=0.5)


def test_substrate_conductance_counts_at_the_first_stage_node(sizer):
    """At ff_hot_hv the input pair's gsub at fp is in the record, and x
    takes the cascodes' gsub undivided: leaving it out raises A1."""
    model = sizer.models["ff_hot_hv"]
    with_gsub = model.small_signal()["g_x"]
    saved = {k: op.gsub for k, op in model.ops.items()}
    try:
        for op in model.ops.values():
            op.gsub = 0.0
        without = model.small_signal()["g_x"]
    finally:
        for k, op in model.ops.items():
            op.gsub = saved[k]
    assert with_gsub > without
    assert model.ops["M1P"].gsub > 0


def test_record_holds_both_columns_of_r_u():
    rec = tia.load()
    kit = {c["corner"]: c for c in rec["predicted"]["corners"]}
    card = {c["corner"]: c for c in rec["predicted"]["corners_card"]}
    assert len(kit) == len(card) == 13
    assert card["ss_hot_lv"]["r_u_ohm"] < kit["ss_hot_lv"]["r_u_ohm"]
    assert card["ss_cold_lv"]["r_u_ohm"] > kit["ss_cold_lv"]["r_u_ohm"]
    least = min(c["dm"]["dc_db"] for c in [*kit.values(), *card.values()])
    assert rec["predicted"]["worst"]["loop_gain_db"] == pytest.approx(least, abs=1e-3)
    assert least >= rec["inputs"]["targets"]["loop_gain_db"]


def test_feedback_factor_at_the_end_codes_is_near_the_plan():
    """The network's DC feedback factor at the 1.1 code, about 0.23 by the plan."""
    rec = ladder.load()
    terms = ladder.Terms(r_u=22470.0)
    beta = ladder.feedback_factor(rec, ladder.TOP, 1, terms)
    assert 0.2 < beta < 0.26


def test_mim_capacitance_per_area_against_ngspice(runs):
    kit = Kit()
    deck = "\n".join(["* mim capacitance", *kit.process_lines("tt"),
                      "Vin a 0 dc 0 ac 1", "X1 a 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
                      ".control", "ac lin 1 1e6 1e6", "write cap.raw i(vin)", "quit", ".endc", ".end", ""])
    folder = spice.run(runs / "mim", deck)
    i = spice.read(folder / "cap.raw", ["i(vin)"])[0]["i(vin)"][0]
    c = abs(complex(i).imag) / (2 * math.pi * 1e6)
    assert c == pytest.approx(tia.MIM_CA * 400, rel=0.05)


# ======================================================================
# Hand checks against the study bench (tests/cases/tia_study.json with R_U
# as the kit is installed, tests/cases/tia_study_tc.json by the model card;
# make study and make study-tc on the commit each file names)
# ======================================================================
STUDIES = {"kit": "tia_study.json", "card": "tia_study_tc.json"}


@pytest.fixture(scope="module")
def bench():
    return {col: json.loads((CASES / name).read_text())["corners"] for col, name in STUDIES.items()}


def _rows(column):
    return {c["corner"]: c for c in tia.load()["predicted"]["corners" if column == "kit" else "corners_card"]}


@pytest.mark.parametrize("column", list(STUDIES))
def test_least_dc_loop_gain_of_the_study_in_both_columns(bench, column):
    """Every corner of the study ran, and its least DC loop gain over the three
    codes meets the 86 dB target, with R_U as installed and by the model card."""
    target = tia.load_inputs().targets["loop_gain_db"]
    corners = bench[column]
    assert len(corners) == 13 and not [c for c, r in corners.items() if "error" in r]
    least = min(code["dm_dc_db"] for r in corners.values() for code in r.values())
    assert least >= target


def test_dc_loop_gain_by_hand_against_the_bench_at_ff_hot_hv(sizer, bench):
    """gm, gds and gsub of the record, worked by hand, within 3 dB of the study."""
    assert hand_loop_gain(sizer, "ff_hot_hv") == pytest.approx(bench["kit"]["ff_hot_hv"]["high"]["dm_dc_db"],
                                                               abs=3.0)


def test_dc_loop_gain_by_hand_against_the_bench_at_tt(sizer, bench):
    assert hand_loop_gain(sizer, "tt") == pytest.approx(bench["kit"]["tt"]["high"]["dm_dc_db"], abs=3.0)


def test_output_common_mode_error_against_the_bench_at_ss_cold_lv(bench):
    """The sizer's output common mode less vcm against the study's, within 5 mV
    and of the same sign."""
    pred = _rows("kit")["ss_cold_lv"]["cm_error_mv"]
    got = bench["kit"]["ss_cold_lv"]["high"]["cm_error_mv"]
    assert pred * got > 0
    assert got == pytest.approx(pred, abs=5.0)


CORNERS = [c.name for c in corners()]


@pytest.mark.parametrize("column", list(STUDIES))
@pytest.mark.parametrize("corner", CORNERS)
def test_predicted_gm_and_current_against_the_bench(corner, column, bench):
    rec, pred = tia.load(), _rows(column)[corner]["devices"]
    from hoytrim.study import KEY
    for group, row in bench[column][corner]["high"]["devices"].items():
        section, key = KEY[group]
        count = rec[section][key]["instances"]
        assert abs(row["id"]) * count * 1e6 == pytest.approx(pred[group]["id_ua"], rel=0.25), group
        assert row["gm"] * count * 1e6 == pytest.approx(pred[group]["gm_us"], rel=0.25), group


CM_CROSSOVER_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss: the bench's CM crossover lies 25.8 to 26.2 % below the prediction at ss_cold_lv and "
    "ff_cold_hv, past the 25 % (make study and make study-tc, doc/tia.md section 6); the model's CM "
    "path leaves out the PMOS cascode's current gain and the cmc node's other capacitances"))
LOOP_CASES = [pytest.param(corner, column, marks=CM_CROSSOVER_MISS)
              if corner in ("ss_cold_lv", "ff_cold_hv") else (corner, column)
              for column in STUDIES for corner in CORNERS]


@pytest.mark.parametrize("corner, column", LOOP_CASES)
def test_predicted_loops_against_the_bench(corner, column, bench):
    pred, got = _rows(column)[corner], bench[column][corner]["high"]
    for loop in ("dm", "cm"):
        assert got[f"{loop}_crossover_hz"] == pytest.approx(pred[loop]["crossover_hz"], rel=0.25), loop
        assert got[f"{loop}_pm_deg"] == pytest.approx(pred[loop]["pm_deg"], abs=10.0), loop


def test_miller_estimate_of_the_crossover_against_the_bench(sizer, bench):
    """gm1 |beta(f)| / (2 pi f Cc) = 1, with the network's feedback factor, within
    30 % of the bench at tt. It was a listed miss on the design of commit acb80fb
    (2.60 MHz against 2.00 MHz); the re-sized design's Cc of 1.8 pF holds it."""
    rec = tia.load()
    cc = tia.MIM_CA * rec["caps"]["cc"]["w_um"] ** 2
    net = sizer.network(sizer.corners[0], tia.MIM_CA * rec["caps"]["cfb"]["w_um"] ** 2)
    gm1 = sizer.models["tt"].small_signal()["gm1"]
    freqs = [1e5 * 10 ** (i / 200) for i in range(401)]
    beta = abs(net.beta(freqs, ladder.TOP, 1))
    loop = [gm1 * b / (2 * math.pi * f * cc) for f, b in zip(freqs, beta)]
    estimate = next(f for f, t in zip(freqs, loop) if t < 1)
    assert estimate == pytest.approx(bench["kit"]["tt"]["high"]["dm_crossover_hz"], rel=0.30)
