# ----------------------------------------------------------------------
# test_solver.py: ladder solver, Pelgrom sizing and end-gain budget
# ----------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from hoytrim import ladder, solver, switches
from hoytrim.solver import Candidate, CornerFigures, Figures, SolverError

from tests.conftest import ROOT

INPUTS = (ROOT / "design" / "ladder.inputs.toml").read_text()


# R_mux held at 2 kOhm at every corner, the conditions of review E1
@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return solver.Model.load(size_mux=False, runs=tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    return solver.Model.load(runs=tmp_path_factory.mktemp("sized"))


@pytest.fixture(scope="module")
def switched(sized, tmp_path_factory):
    """The design record's candidate and its switches, sized by ngspice runs."""
    fig = sized.evaluate(design_candidate())
    return fig, solver.size_switches(sized, fig, runs=tmp_path_factory.mktemp("switches"))


def inputs_file(tmp_path, old="", new=""):
    path = tmp_path / "inputs.toml"
    text = INPUTS.replace(old, new) if old else INPUTS
    assert old == "" or text != INPUTS, old
    path.write_text(text)
    return path


# ======================================================================
# Figures worked on paper
# ======================================================================
def test_point_of_review_e1_is_refused_near_0_00178(model):
    # n = f = 8, k + 1 = 79.5, p = 4, 2.85 x 30 um, R_mux 2 kOhm, 86 dB
    fig = model.evaluate(Candidate(8, 78.5, 4, 2.85, 30.0))
    assert not fig.passes
    worst, corner, end = fig.worst_budget()
    assert worst == pytest.approx(0.00178, abs=0.00003)
    assert end == "gain_high" and worst > model.budget
    assert any("past 0.0017" in r for r in fig.reasons)
    # nominal: 63.5 x 8 / (64 x 79.5) = 0.0998428, so 1.0998428 is 0.0001572 low
    at = {c.corner: c for c in fig.corners}[corner]
    assert at.terms["gain_high"]["nominal"] == pytest.approx(-0.0001572, abs=1e-7)
    # 3 sigma: 4.64 % / sqrt(85.5) = 0.5018 %; x sqrt((1.1^2 / 128 + 1 / 128) / 2) = 0.0004650
    assert 3 * at.sigma["gain_high"] == pytest.approx(3 * 0.0004650, rel=0.01)
    # loop: 1.0997 / (1 + 10^(86/20)) = 5.51e-5
    assert at.terms["gain_high"]["loop"] == pytest.approx(-5.51e-5, rel=0.01)


def test_multiplexer_term_on_paper(model):
    # ss_hot_lv: R_U = 14,547.6 ohm (model card, test_kit); x = 2000 / (79.5 x 14,547.6) = 0.0017293;
    # trim 0.0998428 shrinks by x / (1 + x): 0.0001724
    fig = model.evaluate(Candidate(8, 78.5, 4, 2.85, 30.0))
    at = {c.corner: c for c in fig.corners}["ss_hot_lv"]
    assert at.r_u == pytest.approx(14547.6, abs=0.5)
    assert at.terms["gain_high"]["mux"] == pytest.approx(-0.0001724, rel=0.002)
    assert at.terms["gain_low"]["mux"] == pytest.approx(+0.0001724, rel=0.002)


def test_pelgrom_area_on_paper(model):
    # n = f = 6, p = 5, 2.85 x 30 um: a chain holds 6 x 25 units, 12,825 um2.
    # n and f chains: 4.64 % x sqrt((1.1^2 + 1) / 2) / sqrt(12,825) = 0.00043069
    # k chain: trim 0.10005 x 58.5 / 59.5 x 0.5018 % x sqrt(58 + 1/8) / 58.5 / sqrt(2) = 0.00004549
    # together: sqrt(0.43069^2 + 0.04549^2) x 1e-3 = 0.00043309
    fig = model.evaluate(Candidate(6, 58.5, 5, 2.85, 30.0))
    tt = fig.corners[0]
    assert tt.corner == "tt"
    assert tt.sigma["gain_high"] == pytest.approx(0.00043309, rel=0.003)
    # and back: the chain area that the n and f part of it needs
    nf = math.sqrt(tt.sigma["gain_high"] ** 2 - 0.00004549 ** 2)
    assert solver.pelgrom_area(nf, 1.1) == pytest.approx(12825, rel=0.01)
    # the body of the candidate: 2 x (150 + 150 + 60 + 22) units of 85.5 um2
    assert fig.area_body == pytest.approx(2 * 382 * 85.5, rel=1e-9)


def test_lsb_sigma_against_a_nodal_monte_carlo():
    # 2,000 draws, seed 5, every unit of both sides drawn: the sensitivities'
    # sigma of the carry step and of gain_high hold within 6 %.
    rec = ladder.Record(n=6, f=6, k=58.5, p=2, w=2.85, l=30.0)
    sigma_u = 0.0464 / math.sqrt(2.85 * 30.0)
    r_u = 21.4e3
    predicted = solver.bench_prediction(rec, r_u, 2e3, None, sigma_u)
    draws, rng = 2000, np.random.default_rng(5)
    gains = {}
    errors = {side: None for side in "ab"}
    for side in "ab":
        els, _ = ladder.code_elements(rec, 63, 1, ladder.Terms(r_u=r_u, r_mux=2e3), lumped=False)
        errors[side] = rng.standard_normal((draws, len(els))) * sigma_u
    for code in solver.CODES:
        els, ohms = ladder.code_elements(rec, *code, ladder.Terms(r_u=r_u, r_mux=2e3), lumped=False)
        side = ladder.Side(els)
        drawn = [e.var > 0 for e in els]
        per_side = []
        for s in "ab":
            values = ohms[None, :] * (1 + errors[s] * np.array(drawn))
            per_side.append(side.solve(values))
        gains[code] = (per_side[0] + per_side[1]) / 2
    top, bottom = gains[(63, 1)], gains[(63, -1)]
    lsb = (top - bottom) / 127
    carry = (gains[(32, 1)] - gains[(31, 1)]) / lsb
    assert np.std(top, ddof=1) == pytest.approx(predicted["gain_high"]["sigma"], rel=0.06)
    assert np.std(carry, ddof=1) == pytest.approx(predicted["carry_up"]["sigma"], rel=0.06)


def test_paper_s_point_misses_the_end_gains(model):
    # n = f = 16, k = 153: 1 + 63.5 x 16 / (64 x 154) = 1.1030844
    fig = model.evaluate(Candidate(16, 153.0, 1, 2.85, 30.0))
    assert ladder.gain(fig.candidate.record(), 63, 1) == pytest.approx(1.1030844, abs=1e-7)
    assert not fig.passes
    assert fig.worst_budget()[0] > 0.003


# ======================================================================
# Judgement and choice
# ======================================================================
def test_budget_just_past_is_refused_and_just_inside_passes(model):
    best = model.least_l(6, 58.5, 4, 2.85)
    assert best is not None and best.passes
    c = best.candidate
    assert round(c.l / solver.GRID, 6) % 1 == 0
    shorter = model.evaluate(Candidate(c.n, c.k, c.p, c.w, round(c.l - solver.GRID, 3)))
    assert not shorter.passes
    inside, past = best.worst_budget()[0], shorter.worst_budget()[0]
    assert inside <= model.budget < past
    assert past - model.budget < 1e-5 and model.budget - inside < 1e-5
    assert any("end-gain budget" in r and "past 0.0017" in r for r in shorter.reasons)


def _figure(area, budget=0.001, name="x"):
    corner = CornerFigures(corner=name, r_u=1.0, budget={"gain_high": budget}, lsb={"carry_up": 0.1})
    return Figures(candidate=Candidate(6, 58.5, 4, 2.85, area), sigma_u=0.005, r_u_tt=1.0,
                   units=100, area_body=area, corners=[corner], reasons=[])


def test_pick_gives_the_smaller_area_in_both_orders(model):
    small = model.least_l(6, 58.5, 4, 2.85)
    large = model.least_l(6, 58.5, 3, 2.85)
    assert small.passes and large.passes and small.area_body < large.area_body
    assert solver.pick([small, large]) is small
    assert solver.pick([large, small]) is small
    assert solver.pick([_figure(2.0), _figure(1.0)]).area_body == 1.0
    assert solver.pick([_figure(1.0), _figure(2.0)]).area_body == 1.0


def test_table_prints_body_and_outline(model):
    fig = model.least_l(6, 58.5, 4, 2.85)
    lines = solver.table([fig], model.budget, 1, box=lambda c: 91306.0)
    assert "body um2" in lines[0] and "box um2" in lines[0]
    assert f"{fig.area_body:9.0f}     91306" in lines[1] and lines[1].endswith("pass")


def test_pick_fails_when_nothing_passes(model):
    refused = model.evaluate(Candidate(8, 78.5, 4, 2.85, 30.0))
    with pytest.raises(SolverError, match="no candidate passes"):
        solver.pick([refused])
    with pytest.raises(SolverError, match="no candidate passes"):
        solver.pick([])


def test_worst_budget_and_lsb_in_both_orders():
    one = CornerFigures(corner="a", r_u=1.0, budget={"gain_high": 0.0012, "gain_low": 0.0011},
                        lsb={"carry_up": 0.10, "zero_step": 0.01})
    two = CornerFigures(corner="b", r_u=1.0, budget={"gain_high": 0.0010, "gain_low": 0.0015},
                        lsb={"carry_up": 0.12, "zero_step": 0.02})
    for order in ([one, two], [two, one]):
        fig = Figures(candidate=None, sigma_u=0.0, r_u_tt=0.0, units=0, area_body=0.0,
                      corners=order, reasons=[])
        assert fig.worst_budget() == (0.0015, "b", "gain_low")
        assert fig.worst_lsb() == (0.12, "b", "carry_up")


def test_k_values_are_even_and_nearest(model):
    # ideal k for n = 6: 63.5 x 6 / (64 x 0.1) - 1 = 58.53
    assert model.ideal_k(6) == pytest.approx(58.53125)
    assert model.k_values(6) == [58.0, 58.5, 60.0]
    assert all(int(k) % 2 == 0 for n in range(4, 17) for k in model.k_values(n))


def test_record_loads_back(model, tmp_path):
    fig = model.least_l(6, 58.5, 4, 2.85)
    path = tmp_path / "ladder.json"
    path.write_text(json.dumps(solver.record(model, fig, box=1.0e5)))
    rec = ladder.load(path)
    c = fig.candidate
    assert (rec.n, rec.f, rec.k, rec.p, rec.w, rec.l) == (c.n, c.n, c.k, c.p, c.w, c.l)
    data = json.loads(path.read_text())
    assert data["predicted"]["budget"]["worst"] <= 0.0017
    assert len(data["predicted"]["corners"]) == 13
    assert "provisional" not in data


# ======================================================================
# Inputs
# ======================================================================
def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(SolverError, match="solver inputs not found"):
        solver.load_inputs(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[targets\nr_mux_ohm = ")
    with pytest.raises(SolverError, match="not valid TOML"):
        solver.load_inputs(bad)


@pytest.mark.parametrize("old, new, says", [
    ("[targets]", "[target]", "lacks the \\[targets\\] table"),
    ("r_mux_ohm        = 2000.0", "", "lacks r_mux_ohm"),
    ("show        = 8", "show = 8\nspeed = 2", "has unknown speed"),
    ("loop_gain_db     = 86.0", 'loop_gain_db = "86"', "must be a number"),
    ("r_on_b0_per_r_u  = 0.3333", "r_on_b0_per_r_u = 1.5", "outside 0.0 to 1.0"),
    ("widths_um   = [1.41, 2.85, 5.73]", "widths_um = [2.8]", "no width 2.8"),
    ("n           = [4, 16]", "n = [16, 4]", "'n' must be \\[first, last\\]"),
    ("p           = [1, 8]", "p = [1.5, 8]", "whole numbers"),
    ("k_choices   = 3", "k_choices = 0", "at least 1"),
])
def test_bad_inputs_fail_clearly(tmp_path, old, new, says):
    with pytest.raises(SolverError, match=says):
        solver.load_inputs(inputs_file(tmp_path, old, new))


def test_targets_past_the_limits_fail(tmp_path):
    with pytest.raises(SolverError, match="leaves no end-gain budget"):
        solver.Model.load(inputs_file(tmp_path, "reserve          = 0.0003", "reserve = 0.002"),
                          runs=tmp_path / "reserve")
    with pytest.raises(SolverError, match="past the specification's limit 0.3"):
        solver.Model.load(inputs_file(tmp_path, "lsb_sigma_lsb    = 0.15", "lsb_sigma_lsb = 0.31"),
                          runs=tmp_path / "lsb")


def test_limits_are_the_specification_s():
    lim = solver.load_limits()
    assert lim.high == (1.098, 1.102) and lim.low == (0.898, 0.902)
    assert lim.lsb_sigma == 0.3
    assert lim.half_width == pytest.approx(0.002)


def test_missing_garbled_and_short_limits_fail(tmp_path):
    with pytest.raises(SolverError, match="limits file not found"):
        solver.load_limits(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[[spec]\nname = ")
    with pytest.raises(SolverError, match="not valid TOML"):
        solver.load_limits(bad)
    short = tmp_path / "short.toml"
    short.write_text('[[spec]]\nname = "gain_high"\nmin = 1.098\nmax = 1.102\n')
    with pytest.raises(SolverError, match="no row 'gain_low'"):
        solver.load_limits(short)
    upside = tmp_path / "upside.toml"
    upside.write_text('[[spec]]\nname = "gain_high"\nmin = 1.102\nmax = 1.098\n')
    with pytest.raises(SolverError, match="min 1.102 >= max 1.098"):
        solver.load_limits(upside)


def test_command_fails_clearly_on_bad_inputs(tmp_path, capsys):
    out = tmp_path / "ladder.json"
    assert solver.main(["--inputs", str(tmp_path / "none.toml"), "--out", str(out)]) == 1
    assert "solver inputs not found" in capsys.readouterr().err
    assert not out.exists()


# ======================================================================
# Multiplexer and switches of the record
# ======================================================================
def test_sized_multiplexer_at_every_corner(sized, tmp_path):
    # at most r_max at its worst corner, ss_cold_lv, and past it with one finger less
    r_max = sized.inputs.r_mux
    worst = max(sized.r_mux, key=sized.r_mux.get)
    assert worst == "ss_cold_lv"
    assert sized.r_mux[worst] <= r_max
    assert sized.r_mux["tt"] < sized.r_mux[worst] / 5
    corner = next(c for c in sized.corners if c.name == worst)
    probes = [switches.Probe(sized.mux_fingers - 1, switches.MUX_WIDTH, switches.L_GATE, s)
              for s in (switches.INPUT_SWING, -switches.INPUT_SWING)]
    ron = switches.simulate([corner], probes, runs=tmp_path, jobs=1)[worst][0]
    assert switches.r_mux_of(ron) > r_max


def test_record_with_its_switches_passes(switched, sized):
    fig, out = switched
    assert fig.passes and out["figures"].passes
    assert 0.2 <= out["ratio"] <= 1 / 3
    assert out["unit_w"] in switches.unit_widths()
    assert out["fingers"] == switches.driver_fingers(1, sized.mux_fingers)
    assert out["driver_l"] in switches.DRIVER_LENGTHS
    assert max(out["leakage"].values()) <= switches.DRIVER_LEAKAGE
    assert [row["corner"] for row in out["table"]] == [c.name for c in sized.corners]
    worst = max(out["table"], key=lambda row: row["r_on_b0_per_r_u"])
    assert worst["corner"] == out["worst"]
    assert worst["r_on_b0_per_r_u"] == pytest.approx(out["ratio"], rel=1e-9)

    # the committed records against the sizer's run
    data = json.loads((ROOT / "design" / "ladder.json").read_text())
    assert data["predicted"]["with_sized_switches"]["worst"] <= 0.0017
    assert data["inputs"]["r_mux_by_corner"]["ss_cold_lv"] == pytest.approx(sized.r_mux["ss_cold_lv"], rel=1e-6)
    committed = json.loads((ROOT / "design" / "switches.json").read_text())
    assert committed["unit"]["w_um"] == out["unit_w"]
    assert committed["mux"]["fingers"] == sized.mux_fingers
    assert committed["drivers"]["l_um"] == out["driver_l"]


def test_switch_record_loads_back(switched, sized, tmp_path):
    _, out = switched
    path = tmp_path / "switches.json"
    path.write_text(json.dumps(solver.switch_record(sized, out), indent=2))
    rec = switches.load(path)
    assert rec.unit == switches.Gate(1, out["unit_w"], switches.L_GATE)
    assert rec.mux == switches.Gate(sized.mux_fingers, switches.MUX_WIDTH, switches.L_GATE)
    assert rec.legs == switches.LEG_UNITS
    assert rec.driver.l == out["driver_l"] and rec.drivers == out["fingers"]
    rows = json.loads(path.read_text())["predicted"]["corners"]
    assert len(rows) == len(sized.corners)
    assert all(row["driver_static_current_ua"] <= switches.DRIVER_LEAKAGE * 1e6 for row in rows)


def test_switches_need_a_sized_multiplexer(model):
    fig = model.evaluate(design_candidate())
    with pytest.raises(SolverError, match="no sized multiplexer"):
        solver.size_switches(model, fig)


def test_model_refuses_a_multiplexer_table_without_every_corner(sized):
    with pytest.raises(SolverError, match="r_mux must name every corner"):
        solver.Model(sized.inputs, sized.limits, sized.corners, sized.card, r_mux={"tt": 1.0})


# ======================================================================
# Budget with the amplifier's loop gains
# ======================================================================
def design_candidate():
    rec = ladder.load()
    return Candidate(rec.n, rec.k, rec.p, rec.w, rec.l)


def test_loop_gain_of_every_corner_at_the_target_gives_the_target_budget(sized):
    cand = design_candidate()
    plain = sized.evaluate(cand)
    sized.loop_db = {c.name: sized.inputs.loop_gain_db for c in sized.corners}
    try:
        same = sized.evaluate(cand)
    finally:
        sized.loop_db = None
    assert same.worst_budget()[0] == pytest.approx(plain.worst_budget()[0], abs=1e-12)


def test_loop_term_on_paper_at_one_corner(sized):
    # gain x L / (1 + L) - gain = -gain / (1 + L): at 100 dB and a gain near 1.1, -1.1e-5
    cand = design_candidate()
    sized.loop_db = {c.name: 100.0 for c in sized.corners}
    try:
        fig = sized.evaluate(cand)
    finally:
        sized.loop_db = None
    tt = next(f for f in fig.corners if f.corner == "tt")
    full = tt.mean["gain_high"] - tt.terms["gain_high"]["loop"]
    assert tt.terms["gain_high"]["loop"] == pytest.approx(-full / (1 + 1e5), rel=1e-9)


def test_higher_loop_gain_at_the_worst_corner_shrinks_its_budget(sized):
    cand = design_candidate()
    worst, corner, _ = sized.evaluate(cand).worst_budget()
    sized.loop_db = {c.name: (100.0 if c.name == corner else sized.inputs.loop_gain_db) for c in sized.corners}
    try:
        better = next(f for f in sized.evaluate(cand).corners if f.corner == corner)
    finally:
        sized.loop_db = None
    assert max(better.budget.values()) < worst


def test_missing_or_garbled_amplifier_record_fails(tmp_path):
    with pytest.raises(SolverError, match="amplifier record"):
        solver.amplifier_loops(tmp_path / "tia.json")
    path = tmp_path / "tia.json"
    path.write_text(json.dumps({"predicted": {"corners": [{"corner": "tt"}]}}))
    with pytest.raises(SolverError, match="amplifier record"):
        solver.amplifier_loops(path)


def test_committed_record_carries_the_budget_with_the_amplifier():
    data = json.loads((ROOT / "design" / "ladder.json").read_text())
    extra = data["predicted"]["with_amplifier"]
    assert extra["worst"] <= data["predicted"]["budget"]["limit"]
    assert {row["corner"] for row in extra["corners"]} == {row["corner"] for row in data["predicted"]["corners"]}
