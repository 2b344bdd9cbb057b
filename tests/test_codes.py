# ----------------------------------------------------------------------
# test_codes.py: the 128-code bench of rnet, its reading and the nodal
# solution beside it
# ----------------------------------------------------------------------
import json
import shutil
import subprocess

import pytest

from hoytrim import ROOT, codes, ladder, netlist, spice, switches
from hoytrim.checks import dnl
from hoytrim.codes import CodesError
from hoytrim.kit import Kit, corners

CORNERS = {c.name: c for c in corners()}
FAULT = ROOT / "tests" / "faults" / "b5_switch_narrow.patch"

# codes of the short runs: the end codes, and the steps of b5's carry on
# both sides of the sign (31 to 32 rising, 96 to 95 in level order)
SHORT = (63, 127, 31, 32, 95, 96)

# the bench lies within 1e-5 of the nodal solution at these codes
# (doc/switches.md, section 3), so a gain is held to 3e-5
GAIN_TOL = 3e-5


# ======================================================================
# Fixtures
# ======================================================================
@pytest.fixture(scope="module")
def rec():
    return ladder.load()


def _cells(folder, sw_path):
    """The four cell netlists of the bench, rendered by `python -m
    hoytrim.netlist` from the design record and the switch record at
    sw_path, as make codes-b5-narrow renders them."""
    assert netlist.main(["--switches", str(sw_path), "--out", str(folder)]) == 0
    return folder


@pytest.fixture(scope="module")
def cells(runs):
    return _cells(runs / "cells", switches.RECORD)


@pytest.fixture(scope="module")
def narrow(runs):
    """The switch record with the planted bug of R1 applied to a copy."""
    copy = runs / "fault"
    (copy / "design").mkdir(parents=True)
    shutil.copy(switches.RECORD, copy / "design" / "switches.json")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=copy, check=True)
    return copy / "design" / "switches.json"


@pytest.fixture(scope="module")
def narrow_cells(runs, narrow):
    return _cells(runs / "fault_cells", narrow)


def _short_runs(runs, cells, tag):
    """Short runs at tt and ss_cold_lv on the cells: gains by corner and code."""
    kit = Kit()

    def one(name):
        return codes.run_codes(CORNERS[name], kit, cells, runs / f"{tag}_{name}", SHORT)[0]

    names = ["tt", "ss_cold_lv"]
    return dict(zip(names, spice.pool_map(one, names)))


@pytest.fixture(scope="module")
def short(runs, cells):
    """The design's short runs."""
    return _short_runs(runs, cells, "short")


@pytest.fixture(scope="module")
def short_narrow(runs, narrow_cells):
    """The short runs with the planted bug of R1."""
    return _short_runs(runs, narrow_cells, "narrow")


def _terms(rec, name):
    return codes.bench_terms(Kit(), rec, CORNERS[name], codes.switch_predictions())


def _carry_dnl(gains):
    """DNL of b5's carry on both sides, in the LSB of the end codes."""
    lsb = (gains[63] - gains[127]) / (dnl.CODES - 1)
    return {"rising": (gains[32] - gains[31]) / lsb - 1, "falling": (gains[95] - gains[96]) / lsb - 1}


# ======================================================================
# The design on the bench
# ======================================================================
@pytest.mark.parametrize("name", ["tt", "ss_cold_lv"])
def test_bench_gains_meet_the_nodal_solution(rec, short, name):
    # the nodal solution with the switch record's R_on and the multiplexer's
    # mean R_on over the input's two ends
    predicted = codes.predicted_gains(rec, _terms(rec, name))
    for code in SHORT:
        assert short[name][code] == pytest.approx(predicted[code], abs=GAIN_TOL), code


@pytest.mark.parametrize("name", ["tt", "ss_cold_lv"])
def test_carry_dnl_of_the_design_sits_near_zero(short, name):
    # the switches scale with their legs' currents, so the carry moves by no
    # more than the bench resolves
    for side, value in _carry_dnl(short[name]).items():
        assert abs(value) < 0.03, side


def test_multiplexer_shift_on_paper(rec, runs, cells, short):
    # At ss_cold_lv, where the multiplexer is worst: 7 fingers of 10 um, R_on
    # 1,835 ohm as the gain sees it (the switch record), k + 1 = 59.5 and
    # R_U = 25,800 ohm (the kit's card at res high, flat over temperature):
    #   0.1 x 1835 / (59.5 x 25800) = 1.195e-4 below gain_high.
    # The bench gives the shift as gain_high with the multiplexer against
    # gain_high with its gates shorted by 0 V sources.
    name = "ss_cold_lv"
    terms = _terms(rec, name)
    paper = 0.1 * terms.r_mux / ((rec.k + 1) * terms.r_u)
    assert paper == pytest.approx(1.195e-4, rel=0.02)

    shorted = runs / "cells_mux_shorted"
    shutil.copytree(cells, shorted)
    (shorted / "mux.spice").write_text(
        "* test only: the multiplexer's gates shorted at b6 = 0, inp to ka and inn to kb\n"
        ".subckt mux inp inn ka kb b6 vdd vss\nVa inp ka 0\nVb inn kb 0\n.ends mux\n")
    ideal = codes.run_codes(CORNERS[name], Kit(), shorted, runs / "mux_shorted", (63,))[0][63]
    shift = ideal - short[name][63]
    assert shift == pytest.approx(paper, rel=0.20)


# ======================================================================
# Finding R1: b5's switch at an eighth of its width
# ======================================================================
def test_fault_patch_says_it_is_a_deliberate_bug():
    assert FAULT.read_text().startswith("Deliberate test bug (fault b5_switch_narrow")


def test_fault_scale_from_the_record(narrow):
    # b5 needs 64 units and has 8: its R_on is 8 times what the ladder needs
    assert codes.leg_scale(narrow) == {"sw5": 8.0}
    assert codes.leg_scale(switches.RECORD) == {}


@pytest.mark.parametrize("name", ["tt", "ss_cold_lv"])
def test_fault_prediction_near_the_issue_estimate(rec, name):
    # The estimate of the issue: |DNL| about 3.4 R_on(b0) / R_U at b5's carry.
    terms = _terms(rec, name)
    got = codes.predict(rec, terms, {"sw5": 8.0})
    assert got.dnl_abs_max == pytest.approx(3.4 * terms.r_on_b0 / terms.r_u, rel=0.10)
    assert got.dnl_abs_max_codes in {(31, 32), (96, 95)}


@pytest.mark.parametrize("name", ["tt", "ss_cold_lv"])
def test_fault_dnl_held_against_the_bench(rec, short_narrow, name):
    predicted = _carry_dnl(codes.predicted_gains(rec, _terms(rec, name), {"sw5": 8.0}))
    simulated = _carry_dnl(short_narrow[name])
    for side in ("rising", "falling"):
        assert simulated[side] == pytest.approx(predicted[side], rel=0.30), side
        # b5's leg is weak, so its carry step falls short
        assert simulated[side] < 0


def test_fault_past_half_an_lsb_at_ss_cold_lv(short_narrow):
    # R_on(b0) / R_U is 0.29 there, so the carry misses by about an LSB
    assert min(_carry_dnl(short_narrow["ss_cold_lv"]).values()) < -dnl.DNL_MAX


# ======================================================================
# Inputs that must fail
# ======================================================================
def test_code_lists_that_fail():
    assert codes.code_list([5, 0, 127]) == (5, 0, 127)
    for bad, match in (([], "at least one"), ([128], "not an integer"), ([-1], "not an integer"),
                       ([True], "not an integer"), ([1.0], "not an integer"), ([3, 3], "twice")):
        with pytest.raises(CodesError, match=match):
            codes.code_list(bad)


def test_corner_lists_that_fail():
    assert [c.name for c in codes.select_corners("ss_cold_lv,tt")] == ["ss_cold_lv", "tt"]
    with pytest.raises(CodesError, match="unknown corner nokit"):
        codes.select_corners("tt,nokit")
    with pytest.raises(CodesError, match="twice"):
        codes.select_corners("tt,tt")
    with pytest.raises(CodesError, match="empty name"):
        codes.select_corners("tt,")


def test_cells_that_fail(tmp_path, cells):
    with pytest.raises(CodesError, match="not found"):
        codes.cell_paths(tmp_path)
    copy = tmp_path / "cells"
    shutil.copytree(cells, copy)
    text = (copy / "rnet.spice").read_text()
    (copy / "rnet.spice").write_text(text.replace(" vdd vss\n", " vss vdd\n", 1))
    with pytest.raises(CodesError, match="the ports of rnet are"):
        codes.cell_paths(copy)
    (copy / "rnet.spice").write_text(text.replace(".subckt rnet", ".subckt rnet2"))
    with pytest.raises(CodesError, match="holds no `.subckt rnet`"):
        codes.cell_paths(copy)


def test_scale_of_a_missing_element_or_a_bad_factor_fails(rec):
    terms = _terms(rec, "tt")
    with pytest.raises(CodesError, match="no element sw9"):
        codes.predicted_gains(rec, terms, {"sw9": 2.0})
    with pytest.raises(CodesError, match="must be positive"):
        codes.predicted_gains(rec, terms, {"sw5": 0.0})


def test_switch_record_without_r_on_fails(tmp_path):
    with pytest.raises(CodesError, match="not found"):
        codes.switch_predictions(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    data = json.loads(switches.RECORD.read_text())
    del data["predicted"]["corners"][0]["r_mux_ohm"]
    bad.write_text(json.dumps(data))
    with pytest.raises(CodesError, match="no R_on by corner"):
        codes.switch_predictions(bad)
    with pytest.raises(CodesError, match="gives no R_on at corner tt"):
        codes.bench_terms(Kit(), ladder.load(), CORNERS["tt"], {})


RAW_DECK = """vectors of a codes run, written as the bench writes them
R1 a 0 1
V1 a 0 1
.control
setplot new
compose codes values {codes}
compose gains values {gains}
compose reach values {reach}
compose bend values {bend}
write codes.raw codes gains reach bend
quit
.endc
.end
"""


def _raw(folder, ran, gains, reach, bend):
    # each value in brackets, or compose reads "63 -1" as 62
    listed = lambda values: " ".join(f"({v})" for v in values)
    deck = RAW_DECK.format(codes=listed(ran), gains=listed(gains), reach=listed(reach),
                           bend=listed(bend))
    return spice.run(folder, deck) / "codes.raw"


def test_raw_file_read_and_its_failures(tmp_path):
    good = _raw(tmp_path / "good", [63, 127], [1.1, 0.9], [0.05, 1.0], [1e-9, 1e-6])
    assert codes.read_gains(good, (63, 127)) == {63: pytest.approx(1.1), 127: pytest.approx(0.9)}
    # the same file read for other codes, or for more codes than it holds
    with pytest.raises(CodesError, match="do not give the code: 127 ran as 63"):
        codes.read_gains(good, (127, 63))
    with pytest.raises(CodesError, match="2 codes, expected 3"):
        codes.read_gains(good, (63, 127, 0))
    # a code without a sweep, a zero just past the sweep's reach, and a
    # middle point just past the bend's tolerance, each in either place
    with pytest.raises(CodesError, match="code 127 is without an operating point"):
        codes.read_gains(_raw(tmp_path / "noop", [63, -1], [1.1, 0], [0.1, -1], [1e-9, -1]),
                         (63, 127))
    # a sweep that failed after the bits were read back
    with pytest.raises(CodesError, match="code 63 is without an operating point"):
        codes.read_gains(_raw(tmp_path / "nosweep", [63, 127], [0, 0.9], [-1, 0.1], [-1, 1e-9]),
                         (63, 127))
    for i, (a, b) in enumerate(((1.01, 0.5), (0.5, 1.01))):
        code = (63, 127)[[a, b].index(1.01)]
        with pytest.raises(CodesError, match=f"step of the sweep from its middle.*code {code} at 1.01"):
            codes.read_gains(_raw(tmp_path / f"reach{i}", [63, 127], [1.1, 0.9], [a, b],
                                  [1e-9, 1e-9]), (63, 127))
    for i, (a, b) in enumerate(((1.01e-6, 1e-9), (1e-9, 1.01e-6))):
        code = (63, 127)[[a, b].index(1.01e-6)]
        with pytest.raises(CodesError, match=f"off the line.*code {code} at 1.01e-06 V"):
            codes.read_gains(_raw(tmp_path / f"bend{i}", [63, 127], [1.1, 0.9], [0.1, 0.1],
                                  [a, b]), (63, 127))
    # a missing and a garbled raw file
    with pytest.raises(CodesError, match="raw file not found"):
        codes.read_gains(tmp_path / "none.raw", (63,))
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(good.read_bytes()[:200])
    with pytest.raises(CodesError):
        codes.read_gains(garbled, (63, 127))


@pytest.mark.parametrize("first, second", [(1e-5, -2e-5), (-2e-5, 1e-5)])
def test_deviation_names_the_larger_in_either_order(first, second):
    predicted = {3: 1.0, 7: 1.1}
    (code, value), rms = codes.deviation({3: 1.0 + first, 7: 1.1 + second}, predicted)
    assert (code, value) == ((7, pytest.approx(-2e-5, abs=1e-12)) if second == -2e-5
                             else (3, pytest.approx(-2e-5, abs=1e-12)))
    # rms of 1e-5 and 2e-5: sqrt(5e-10 / 2) = 1.581e-5
    assert rms == pytest.approx(1.5811e-5, rel=1e-4)
    # a tie, exact in binary, names the lower code
    tie = {3: 0.5 + 2 ** -16, 7: 0.75 - 2 ** -16}
    assert codes.deviation(tie, {3: 0.5, 7: 0.75})[0] == (3, 2 ** -16)


def test_deviation_without_a_nodal_gain_or_of_nothing_fails():
    with pytest.raises(CodesError, match="code 9 is without a nodal gain"):
        codes.deviation({3: 1.0, 9: 1.0}, {3: 1.0})
    with pytest.raises(CodesError, match="without gains"):
        codes.deviation({}, {3: 1.0})


def test_study_from_raw_files_that_are_missing_fails(tmp_path, capsys):
    with pytest.raises(CodesError, match="raw file not found"):
        codes.study([CORNERS["tt"]], out=tmp_path, from_raw=True)
    assert codes.main(["--corners", "tt", "--from-raw", "--out", str(tmp_path)]) == 1
    assert "raw file not found" in capsys.readouterr().err


def test_start_of_each_sweep_on_paper():
    # LSB 0.2 / 127 = 1.5748e-3: code 0 is D = 0 at s = +1, half an LSB
    # above 1; code 64 half an LSB below; 63 and 127 the line's ends
    lsb = 0.2 / 127
    assert codes.start_gain(0) == pytest.approx(1 + lsb / 2, abs=1e-12)
    assert codes.start_gain(64) == pytest.approx(1 - lsb / 2, abs=1e-12)
    assert codes.start_gain(63) == pytest.approx(1.1, abs=1e-12)
    assert codes.start_gain(127) == pytest.approx(0.9, abs=1e-12)


def _resistor_cells(folder, ratio):
    """Cells whose rnet is two plain resistors a side: in to the virtual
    ground through 100 kOhm, and its feedback through ratio x 100 kOhm, so
    that the gain is the ratio at every code."""
    folder.mkdir(parents=True)
    for name in ("rarray", "switches", "mux"):
        (folder / f"{name}.spice").write_text(f"* test only: no {name}\n")
    (folder / "rnet.spice").write_text(
        "* test only: two plain resistors a side\n"
        f".subckt rnet {' '.join(codes.PORTS)}\n"
        f"Ria inp vgp 100k\nRfa fbp vgp {ratio * 100}k\n"
        f"Rib inn vgn 100k\nRfb fbn vgn {ratio * 100}k\n.ends rnet\n")
    return folder


def test_nullor_on_a_network_of_plain_resistors(tmp_path):
    # A linear network: the Newton step from the sweep's middle is exact,
    # so the bench must give R_f / R_i. At code 0 the start is 1.000787, and
    # 1.03 lies 0.029 x 25 mV = 0.73 mV from it, inside the 1 mV step (code
    # 64: 0.999213, 0.77 mV); 1.05 lies 1.23 mV away, past it.
    tt = CORNERS["tt"]
    cells = _resistor_cells(tmp_path / "cells", 1.03)
    gains = codes.run_codes(tt, Kit(), cells, tmp_path / "run", (0, 64))[0]
    assert gains[0] == pytest.approx(1.03, abs=1e-9)
    assert gains[64] == pytest.approx(1.03, abs=1e-9)
    far = _resistor_cells(tmp_path / "far", 1.05)
    with pytest.raises(CodesError, match="code 0 at 1.23"):
        codes.run_codes(tt, Kit(), far, tmp_path / "run_far", (0,))


def test_deck_of_one_corner(cells):
    deck = codes.render(CORNERS["ss_cold_lv"], Kit(), cells, (63, 127))
    assert ".option klu reltol=1e-6 vntol=1e-9\n" in deck and "noopiter" not in deck
    assert deck.count("\ndc vstep -0.001 0.001 0.001\n") == 2
    assert deck.count("\ndestroy all\n") == 2
    assert deck.index("* code 63") < deck.index("* code 127")
    assert "Vnullp vgp vcm 0\n" in deck and "Vnulln vgn vcm 0\n" in deck
    assert "Eoutn outn startn step 0 1\n" in deck and "Eoutp outp startp step 0 1\n" in deck
    assert "Vinp inp vcm 0.025" in deck and "Vinn inn vcm -0.025" in deck
    # code 127 sets every bit to vdd, code 63 all but b6; code 63 starts at
    # 1.1: outputs 0.81 +- 1.1 x 25 mV
    first, last = deck[deck.index("* code 63"):deck.index("* code 127")], deck[deck.index("* code 127"):]
    assert all(f"alter vb{i} = 1.62\n" in last for i in range(7))
    assert "alter vb6 = 0\n" in first
    assert "alter vstartn = 0.7825\n" in first and "alter vstartp = 0.8375\n" in first
    # every corner the same options
    warm = codes.render(CORNERS["tt"], Kit(), cells, (63,))
    assert ".option klu reltol=1e-6 vntol=1e-9\n" in warm and "noopiter" not in warm


# ======================================================================
# Supply current of rnet
# ======================================================================
SUPPLY_LOG = "Circuit: * rnet_supply\nidd_low = {low}\nidd_high = {high}\nngspice-45 done\n"


def test_supply_read_from_its_log(tmp_path):
    path = tmp_path / "deck.log"
    path.write_text(SUPPLY_LOG.format(low="3.7e-09", high="3.8e-09"))
    assert codes.read_supply(path) == (3.7e-09, 3.8e-09)


@pytest.mark.parametrize("text, says", [
    ("Circuit: * rnet_supply\nidd_low = 3.7e-09\n", "printed no idd_high"),
    ("idd_low = 3.7e-09\nidd_high = 3.8e-09\nidd_high = 3.9e-09\n", "printed twice"),
    ("idd_low = 3.7e-09\nidd_high = nan\n", "printed no idd_high"),
    ("", "printed no idd_low, idd_high"),
])
def test_supply_log_garbled_or_short_fails(tmp_path, text, says):
    path = tmp_path / "deck.log"
    path.write_text(text)
    with pytest.raises(CodesError, match=says):
        codes.read_supply(path)


def test_supply_log_missing_fails(tmp_path):
    with pytest.raises(CodesError, match="no ngspice log"):
        codes.read_supply(tmp_path / "deck.log")


def test_supply_table_names_the_largest_in_both_orders():
    chosen = [CORNERS["tt"], CORNERS["ff_hot_hv"]]
    currents = {"tt": (1e-10, 2e-10), "ff_hot_hv": (4e-9, 3e-9)}
    drivers = {"tt": 5e-11, "ff_hot_hv": 3.7e-9}
    assert codes.supply_table(chosen, currents, drivers)[-1] == "largest 0.00400 uA at ff_hot_hv"
    assert codes.supply_table(chosen[::-1], currents, drivers)[-1] == "largest 0.00400 uA at ff_hot_hv"
    currents = {"tt": (5e-9, 2e-10), "ff_hot_hv": (4e-9, 3e-9)}
    assert codes.supply_table(chosen, currents, drivers)[-1] == "largest 0.00500 uA at tt"


def test_supply_against_the_drivers_of_the_switch_record(runs, cells):
    # At ff_hot_hv the bit drivers draw nearly all of rnet's supply, and the
    # switch sizer simulated them apart from rnet, so the two runs must agree;
    # the rest is the switches' junction leakage, a few percent there.
    corner = CORNERS["ff_hot_hv"]
    low, high = codes.run_supply(corner, Kit(), cells, runs / "supply")
    drivers = codes.switch_predictions()[corner.name]["drivers"]
    for current in (low, high):
        assert drivers <= current <= 1.1 * drivers
