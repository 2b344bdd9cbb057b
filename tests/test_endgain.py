# ----------------------------------------------------------------------
# test_endgain.py: end gains under resistor mismatch
# ----------------------------------------------------------------------
import math

import pytest

from hoytrim import ROOT, endgain, ladder, netlist, solver
from hoytrim.kit import Kit

SAMPLES = 40
SEED = 3


# ======================================================================
# Fixtures
# ======================================================================
# One study of 40 samples (seed 3), in the run folder of conftest.py's runs,
# serves the nominal, sigma and seed tests.
@pytest.fixture(scope="module")
def rec():
    return ladder.load()


@pytest.fixture(scope="module")
def array(rec, runs):
    """The array netlist, rendered into the tests' own folder."""
    path = runs / "rarray.spice"
    path.write_text(netlist.render_rarray(rec))
    return path


@pytest.fixture(scope="module")
def mc(array, runs):
    rows, results, either = endgain.study(SAMPLES, SEED, out=runs / "study", array=array)
    return {r.name: r for r in rows}, results, either


# ======================================================================
# Hand calculations
# ======================================================================

# The provisional record, written out here so that these checks stay with
# their hand numbers when design/ladder.json changes.
PROVISIONAL = ladder.Record(n=8, f=8, k=78, p=1, w=2.85, l=30.0)


def test_equation_1_at_the_provisional_record():
    # 8/8 + 63.5 x 8 / (64 x 79) = 1.100475; 8/8 - 63.5 x 8 / (64 x 79) = 0.899525
    assert ladder.gain(PROVISIONAL, endgain.MAGNITUDE, +1) == pytest.approx(1.100475, abs=1e-6)
    assert ladder.gain(PROVISIONAL, endgain.MAGNITUDE, -1) == pytest.approx(0.899525, abs=1e-6)


def test_hand_sigma_at_the_provisional_record():
    # 4.64 % / sqrt(2.85 um x 30 um) = 0.5018 % per unit.
    # 1.1 code: 0.5018 % x sqrt((1.10047^2 / 8 + 1 / 8) / 2) = 0.5018 % x 0.3717 = 0.001865
    # 0.9 code: 0.5018 % x sqrt((0.89953^2 / 8 + 1 / 8) / 2) = 0.5018 % x 0.3363 = 0.001687
    sigma_u = endgain.unit_sigma(Kit(), PROVISIONAL)
    assert sigma_u == pytest.approx(0.005018, rel=1e-3)
    assert endgain.hand_sigma(PROVISIONAL, sigma_u, +1) == pytest.approx(0.001865, rel=2e-3)
    assert endgain.hand_sigma(PROVISIONAL, sigma_u, -1) == pytest.approx(0.001687, rel=2e-3)


def test_summary_counts_and_statistics():
    lim = {"gain_high": endgain.Limit("gain_high", 1.098, 1.102),
           "gain_low": endgain.Limit("gain_low", 0.898, 0.902)}
    results = [{"gain_high": 1.097, "gain_low": 0.900},     # high out
               {"gain_high": 1.100, "gain_low": 0.8975},    # low out
               {"gain_high": 1.1025, "gain_low": 0.9025},   # both out
               {"gain_high": 1.101, "gain_low": 0.899}]     # both in
    nominal = {"gain_high": 1.1, "gain_low": 0.9}
    results = [{**r, **{step: 1.0 for step in endgain.STEPS}} for r in results]
    nominal = {**nominal, **{step: 1.0 for step in endgain.STEPS}}
    predicted = {name: {"mean": 1.0, "sigma": 0.1} for name in endgain.FIGURES + endgain.STEPS}
    rows, either = endgain.summarise(results, nominal, lim, PROVISIONAL, 0.005, predicted)
    high, low = rows[:2]
    assert [r.name for r in rows[2:]] == list(endgain.STEPS)
    assert (high.outside, low.outside, either) == (2, 2, 3)
    assert high.share == 0.5
    # mean of 1.097, 1.100, 1.1025, 1.101 = 4.4005 / 4 = 1.100125
    assert high.mean == pytest.approx(1.100125, abs=1e-9)
    # deviations -3.125, -0.125, 2.375, 0.875 (1e-3): squares sum 16.1875e-6, / 3, sqrt = 2.3229e-3
    assert high.sigma == pytest.approx(2.3229e-3, rel=1e-4)
    # normal spread of 0.001865 about 1.1: 2 x (1 - Phi(0.002 / 0.001865)) = 2 x 0.1418 = 0.284
    high = endgain.Row("gain_high", lim["gain_high"], 1.1, 1.1, 1.1, 0.0, {}, 0.001865, 0, 1)
    assert high.hand_share == pytest.approx(0.284, abs=0.002)


def test_limits_are_the_specification_s():
    lim = endgain.limits()
    assert (lim["gain_high"].low, lim["gain_high"].high) == (1.098, 1.102)
    assert (lim["gain_low"].low, lim["gain_low"].high) == (0.898, 0.902)


def test_missing_garbled_and_short_limits_fail(tmp_path):
    with pytest.raises(endgain.EndgainError, match="not found"):
        endgain.limits(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[[spec]\nname = ")
    with pytest.raises(endgain.EndgainError, match="not valid TOML"):
        endgain.limits(bad)
    short = tmp_path / "short.toml"
    short.write_text('[[spec]]\nname = "gain_high"\nmin = 1.098\nmax = 1.102\n')
    with pytest.raises(endgain.EndgainError, match="no row 'gain_low'"):
        endgain.limits(short)


def test_missing_netlist_fails_clearly(runs):
    with pytest.raises(endgain.EndgainError, match="array netlist not found.*hoytrim.netlist"):
        endgain.study(2, 1, out=runs / "missing", array=runs / "no_such_rarray.spice")


def test_quiet_array_marks_only_k_and_ladder_units(rec, array):
    text = endgain.quiet_array(array.read_text(), rec)
    units = [ln for ln in text.splitlines() if ln.startswith("X")]
    marked = [ln for ln in units if ln.endswith(" mult=" + endgain.QUIET_MULT)]
    plain = [ln for ln in units if ln not in marked]
    counts = ladder.group_counts(rec)
    assert len(marked) == 2 * (counts["k"] + counts["ladder"])
    assert len(plain) == 2 * (counts["n"] + counts["f"])
    assert all(ln.startswith(("Xa_n", "Xa_f", "Xb_n", "Xb_f")) for ln in plain)
    with pytest.raises(endgain.EndgainError, match="found 0"):
        endgain.quiet_array(".subckt rarray\n.ends\n", rec)


def test_run_that_writes_no_raw_file_fails_clearly(runs):
    deck = "no raw file\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(endgain.EndgainError, match="endgain.raw: raw file not found"):
        endgain.run(runs / "no_raw", deck)


def test_run_that_writes_one_figure_fails_clearly(runs):
    deck = ("one figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet g63p = v(a) / v(a)\n"
            f"write {endgain.RAW} g63p\nquit\n.endc\n.end\n")
    with pytest.raises(endgain.EndgainError, match="no vector g63m"):
        endgain.run(runs / "one_figure", deck)


def test_run_that_fails_names_the_code(runs):
    deck = "bad include\n.include no_such_file.spice\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(endgain.EndgainError, match="ngspice ended with code"):
        endgain.run(runs / "bad_include", deck)


# ======================================================================
# Simulations
# ======================================================================

def test_nominal_end_gains_follow_equation_1(mc, rec):
    rows, _, _ = mc
    for name, sign in (("gain_high", +1), ("gain_low", -1)):
        assert rows[name].equation == ladder.gain(rec, endgain.MAGNITUDE, sign)
        assert rows[name].nominal == pytest.approx(rows[name].equation, abs=1e-4)
        assert rows[name].nominal == pytest.approx(rows[name].predicted["mean"], abs=2e-5)
    # b6 = 0 raises the gain
    assert rows["gain_high"].nominal > rec.f / rec.n > rows["gain_low"].nominal
    for step in endgain.STEPS:
        assert rows[step].nominal == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("name", ["gain_high", "gain_low"])
def test_end_gain_sigma_within_30_percent_of_the_prediction(mc, name):
    rows, results, _ = mc
    row = rows[name]
    assert len(results) == SAMPLES
    assert 0.7 * row.predicted["sigma"] <= row.sigma <= 1.3 * row.predicted["sigma"]
    assert row.predicted["sigma"] == pytest.approx(row.hand_sigma, rel=0.02)
    # the mean stays at the nominal within 4 standard errors of 40 samples
    assert abs(row.mean - row.nominal) < 4 * row.predicted["sigma"] / math.sqrt(SAMPLES)


@pytest.mark.parametrize("name", ["carry_up", "carry_down", "zero_step"])
def test_lsb_sigma_within_30_percent_of_the_prediction(mc, name):
    rows, _, _ = mc
    row = rows[name]
    assert 0.7 * row.predicted["sigma"] <= row.sigma <= 1.3 * row.predicted["sigma"]


def test_multiplexer_moves_the_end_gains_as_predicted(rec, array, runs):
    # One nominal run at ss_cold_lv with the multiplexer at 2 kOhm against the
    # solver's nodal solution of the same bench: the shift within 5 %.
    kit = Kit()
    where = endgain.corner_named("ss_cold_lv")
    r_bench = endgain.bench_r_mux(kit, rec, where, 2000.0)
    card = kit.xhigh_po_card()
    assert r_bench == pytest.approx(2000.0 * card.resistance(rec.w, rec.l, "high")
                                    / card.resistance(rec.w, rec.l, "high", -40.0))
    got = endgain.run(runs / "mux", endgain.render(rec, kit, array.resolve(), False,
                                                   corner=where, r_mux=r_bench))
    ideal = endgain.run(runs / "no_mux", endgain.render(rec, kit, array.resolve(), False, corner=where))
    r_kit = card.resistance(rec.w, rec.l, "high")
    predicted = solver.bench_prediction(rec, r_kit, r_bench, endgain.AOL, 0.0)
    base = solver.bench_prediction(rec, r_kit, 0.0, endgain.AOL, 0.0)
    for name in ("gain_high", "gain_low"):
        shift = predicted[name]["mean"] - base[name]["mean"]
        assert abs(shift) > 5e-5
        assert got[name] - ideal[name] == pytest.approx(shift, rel=0.05)


def test_option_seed_repeats_and_separates(mc, rec, array, runs):
    _, results, _ = mc
    kit = Kit()
    again = endgain.run(runs / "same_seed",
                        endgain.render(rec, kit, array.resolve(), True,
                                       seed=endgain.sample_seed(SEED, 1)))
    assert again == results[0]
    assert results[0]["gain_high"] != results[1]["gain_high"]
    assert len({r["gain_high"] for r in results}) == SAMPLES


def test_deck_runs_the_gain_tolerances(rec, array):
    deck = endgain.render(rec, Kit(), array.resolve(), True, seed=endgain.sample_seed(SEED, 1))
    assert "\n.option reltol=1e-6 vntol=1e-9\n" in deck


def test_unknown_corner_fails():
    with pytest.raises(endgain.EndgainError, match="unknown corner 'nokit_hot'"):
        endgain.corner_named("nokit_hot")


# A deck that draws as the kit does: AGAUSS in a subcircuit's .param, one draw
# per instance. It needs no kit, so it runs in a fraction of a second.
DRAWS = """agauss seeding, as the kit draws its mismatch
.subckt unit a b
.param r = {1000 * (1 + 0.01 * agauss(0, 1, 1))}
R1 a b {r}
.ends
%s
V1 a 0 1
X1 a 0 unit
V2 b 0 1
X2 b 0 unit
.control
op
let g63p = -1 / i(v1)
let g63m = -1 / i(v2)
let g31p = 1
let g32p = 1
let g31m = 1
let g32m = 1
let g0p = 1
let g0m = 1
write endgain.raw g63p g63m g31p g32p g31m g32m g0p g0m
quit
.endc
.end
"""


def test_option_seed_fixes_the_draws(runs):
    first, again, other = (endgain.run(runs / f"seed_{name}", DRAWS % f".option seed={seed}")
                           for name, seed in (("a", 7), ("b", 7), ("c", 8)))
    assert first == again
    assert first["gain_high"] != other["gain_high"]
    assert first["gain_high"] != first["gain_low"]       # one draw per instance


def test_rndseed_in_spiceinit_does_not_fix_the_draws(runs):
    # The reason the decks carry `.option seed`: ngspice 45 draws the AGAUSS
    # values of .param lines without regard to rndseed.
    got = [endgain.run(runs / f"rndseed_{i}", DRAWS % "", init=["set rndseed=7"]) for i in (1, 2)]
    assert got[0]["gain_high"] != got[1]["gain_high"]


def test_multiplexer_of_the_record(tmp_path):
    import json
    data = json.loads((ROOT / "design" / "ladder.json").read_text())
    assert endgain.record_r_mux(ROOT / "design" / "ladder.json", "ss_cold_lv") == \
        data["inputs"]["r_mux_by_corner"]["ss_cold_lv"]
    with pytest.raises(endgain.EndgainError, match="no multiplexer R_on at nokit_hot"):
        endgain.record_r_mux(ROOT / "design" / "ladder.json", "nokit_hot")
    with pytest.raises(endgain.EndgainError, match="no multiplexer R_on"):
        endgain.record_r_mux(tmp_path / "none.json", "tt")
