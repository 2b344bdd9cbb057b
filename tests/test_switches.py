# ----------------------------------------------------------------------
# test_switches.py: transmission gates sized by ngspice runs
# ----------------------------------------------------------------------
import copy
import json
import math

import pytest

from hoytrim import spice, switches
from hoytrim.gmid.table import table
from hoytrim.kit import Corner, Kit, KitError, corners
from hoytrim.switches import Gate, Inverter, Probe, Record, SwitchError

from tests.conftest import ROOT

CORNERS = {c.name: c for c in corners()}
TWO     = [CORNERS["tt"], CORNERS["ss_cold_lv"]]     # the typical corner and the weakest gate
HOT     = [CORNERS["tt"], CORNERS["ff_hot_hv"]]      # the typical corner and the leakiest driver
RECORD  = ROOT / "design" / "switches.json"
L       = switches.L_GATE
SWING   = switches.INPUT_SWING
LIMIT   = switches.DRIVER_LEAKAGE
JOBS    = 2
MISSING = object()


def _record():
    """The committed switch record, read when the test runs."""
    return json.loads(RECORD.read_text())


def _worst_r_mux(tmp_path, fingers, cs=TWO):
    """R_mux of a multiplexer gate of that many fingers at its worst corner."""
    found = switches.simulate(cs, [Probe(fingers, switches.MUX_WIDTH, L, s) for s in (SWING, -SWING)],
                              runs=tmp_path, jobs=JOBS)
    return max(switches.r_mux_of(found[c.name][0]) for c in cs)


# ======================================================================
# R_on of the bench against a second run and the tables
# ======================================================================
# The second deck reads the kit through .lib, not through Kit.corner_lines,
# and puts a 1 mV source straight across each gate, so that the source's
# current is the gate's.
SECOND_DECK = """second check of R_on: one unit finger, and b0 as two one-finger gates
.lib {models} tt
.temp {temp}
Vdd vdd 0 {vdd}

* one finger, ends at vcm -/+ 0.5 mV
Vend1 b1 0 {low}
Vx1 a1 b1 1m
XN1 a1 vdd b1 0 {nfet} w={w} l={l}
XP1 a1 0 b1 vdd {pfet} w={w} l={l}

* two one-finger gates side by side
Vend2 b2 0 {low}
Vx2 a2 b2 1m
XN2a a2 vdd b2 0 {nfet} w={w} l={l}
XP2a a2 0 b2 vdd {pfet} w={w} l={l}
XN2b a2 vdd b2 0 {nfet} w={w} l={l}
XP2b a2 0 b2 vdd {pfet} w={w} l={l}

.control
op
let one = -i(vx1)
let two = -i(vx2)
write second.raw one two
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """R_on at tt of one unit finger of the record's width and of b0: the bench, and the second deck."""
    corner, w = CORNERS["tt"], _record()["unit"]["w_um"]
    folder = tmp_path_factory.mktemp("second")
    bench = switches.simulate([corner], [Probe(1, w, L), Probe(2, w, L)], runs=folder / "bench", jobs=1)
    deck = SECOND_DECK.format(models=Kit().models, temp=corner.temp, vdd=corner.vdd,
                              low=corner.vdd / 2 - 0.0005, nfet=Kit.nfet, pfet=Kit.pfet, w=w, l=L)

    # ngspice writes a vector made from a current as i(name)
    plot, = spice.read(spice.run(folder / "deck", deck) / "second.raw", ["i(one)", "i(two)"])
    return {"w": w, "bench": [float(x) for x in bench["tt"][0]],
            "deck": [0.001 / float(plot[f"i({name})"][0]) for name in ("one", "two")]}


def test_unit_r_on_against_a_second_ngspice_run(second):
    bench, deck = second["bench"][0], second["deck"][0]
    assert deck > 0
    assert bench == pytest.approx(deck, rel=0.02)


def test_b0_instance_of_two_fingers_against_two_one_finger_gates(second):
    # w= is the instance's total width over its nf fingers (mode hsa), so b0
    # of nf = 2 must conduct as two one-finger gates, not as four
    bench, deck = second["bench"][1], second["deck"][1]
    assert bench == pytest.approx(deck, rel=0.02)
    assert bench == pytest.approx(second["bench"][0] / 2, rel=0.02)


def _slope_at_zero(device, corner, vgs, vsb):
    """ID/W over VDS at VDS = 0 (S/um), by ID = I0 (1 - exp(-VDS / V1)) through the two smallest VDS."""
    t = table(device, corner.process, corner.temp)
    first, second = t.grid.vds[:2]
    assert second == pytest.approx(2 * first)
    i1 = t.at(L, vgs, first, vsb)["id_w"]
    i2 = t.at(L, vgs, second, vsb)["id_w"]
    e = i2 / i1 - 1
    v1 = -first / math.log(e)
    return i1 / (1 - e) / v1


def test_unit_r_on_by_hand_from_the_tables(second):
    # The tables start at VDS 50 mV, where gds is about half its value at
    # VDS = 0, so the slope at 0 is taken from a fit through 50 and 100 mV.
    corner = CORNERS["tt"]
    half = corner.vdd / 2
    g = sum(_slope_at_zero(d, corner, half, half) for d in ("nfet_01v8", "pfet_01v8"))
    hand = 1 / (second["w"] * g)
    assert second["bench"][0] == pytest.approx(hand, rel=0.25)


@pytest.mark.parametrize("name", ["tt", "ss_cold_lv"])
def test_record_rows_held_against_the_bench(tmp_path, name):
    # the record's unit, b0, b5, multiplexer and drivers, run again as drawn
    data, corner = _record(), CORNERS[name]
    w, mux = data["unit"]["w_um"], data["mux"]["fingers"]
    drivers = data["drivers"]
    probes = [Probe(switches.LEG_UNITS[leg], w, L) for leg in ("half", "b0", "b5")]
    probes += [Probe(mux, switches.MUX_WIDTH, L, s) for s in (SWING, -SWING)]
    bits = sorted(drivers["fingers"])
    inverters = [Inverter(drivers["nfet_w_um"], drivers["pfet_w_um"], drivers["l_um"], level,
                          drivers["fingers"][b]) for b in bits for level in (0.0, corner.vdd)]
    found = switches.simulate([corner], probes, inverters, runs=tmp_path, jobs=1)
    ron, idd = found[name]
    row = {r["corner"]: r for r in data["predicted"]["corners"]}[name]
    assert row["r_unit_ohm"] == pytest.approx(ron[0], rel=2e-6)
    assert row["r_on_b0_ohm"] == pytest.approx(ron[1], rel=2e-6)
    assert row["r_on_b5_ohm"] == pytest.approx(ron[2], rel=2e-6)
    assert row["r_mux_ohm"] == pytest.approx(switches.r_mux_of(ron[3:5]), rel=2e-6)
    static = sum(idd)

    # Held to 1e-4, because currents of a few pA lie near abstol (1e-15 A)
    # and other devices in the same run move them by a few parts in 1e6.
    assert row["driver_static_current_ua"] == pytest.approx(static * 1e6, rel=1e-4)


def test_mux_r_on_rises_with_its_input_near_threshold(tmp_path):
    # at ss_cold_lv the nfet carries the gate: above vcm its VGS falls and
    # its VSB rises, so R_on rises, and the mean of the two ends lies above
    # R_on at vcm
    corner = CORNERS["ss_cold_lv"]
    probes = [Probe(1, switches.MUX_WIDTH, L, s) for s in (SWING, 0.0, -SWING)]
    above, at_vcm, below = switches.simulate([corner], probes, runs=tmp_path, jobs=1)[corner.name][0]
    assert below < at_vcm < above
    assert switches.r_mux_of((above, below)) > at_vcm


def test_worst_corner_of_the_record():
    data = _record()
    rows = data["predicted"]["corners"]
    worst = max(rows, key=lambda r: r["r_on_b0_per_r_u"])
    assert data["predicted"]["worst_corner"] == worst["corner"]
    assert 0.2 <= worst["r_on_b0_per_r_u"] <= 1 / 3
    assert data["predicted"]["worst_r_on_b0_per_r_u"] == pytest.approx(worst["r_on_b0_per_r_u"])
    assert all(r["driver_static_current_ua"] <= LIMIT * 1e6 for r in rows)


# ======================================================================
# Simulation inputs
# ======================================================================
def test_nothing_to_simulate_fails(tmp_path):
    with pytest.raises(SwitchError, match="nothing to simulate"):
        switches.simulate([CORNERS["tt"]], [], runs=tmp_path, jobs=1)


def test_corner_of_an_unknown_process_fails():
    odd = Corner(name="xx", process="xx", vdd=1.8, temp=27.0)
    with pytest.raises(SwitchError, match="unknown process"):
        switches.render(odd, [Probe(1, 5.05, L)])


# ======================================================================
# Unit finger
# ======================================================================
class _Bins:
    """A kit of made-up bin edges."""

    def __init__(self, edges):
        self.edges = edges

    def fet_bins(self):
        return list(self.edges), [0.15]


def test_unit_widths_on_the_grid_and_off_the_kit_bin_edges():
    edges, _ = Kit().fet_bins()
    assert {3.0, 5.0, 7.0} <= set(edges)
    widths = switches.unit_widths()
    grid = [round(1.0 + i * 0.05, 6) for i in range(221)]
    assert widths == [w for w in grid if w not in edges]
    assert widths[0] == 1.05 and widths[-1] == 12.0
    assert 2.95 in widths and 3.0 not in widths and 3.05 in widths


def test_unit_width_on_a_bin_edge_is_refused():
    widths = switches.unit_widths(kit=_Bins([2.0, 2.5]))
    assert 2.0 not in widths and 2.5 not in widths
    assert {1.95, 2.05, 2.45, 2.55} <= set(widths)
    assert len(widths) == 221 - 2


def test_kit_without_its_bins_fails(tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n")
    kit = Kit(pdk_root=tmp_path)
    with pytest.raises(KitError, match="kit file not found"):
        switches.unit_widths(kit=kit)
    (combined / "continuous").mkdir()
    (combined / "continuous" / "models_fet.spice").write_text("* no bins\n")
    with pytest.raises(KitError, match="holds no bins"):
        switches.unit_widths(kit=kit)


def test_pick_unit_just_past_a_third_and_a_fifth():
    third, fifth = 1 / 3, 1 / 5
    assert switches.pick_unit([5.0, 5.05], [third + 1e-12, third - 1e-12]) == (5.05, third - 1e-12)
    assert switches.pick_unit([5.0, 5.05], [third, third - 0.01]) == (5.0, third)
    assert switches.pick_unit([5.0], [fifth]) == (5.0, fifth)
    with pytest.raises(SwitchError, match=r"puts R_on\(b0\) / R_U in"):
        switches.pick_unit([5.0], [third + 1e-12])
    with pytest.raises(SwitchError, match=r"puts R_on\(b0\) / R_U in"):
        switches.pick_unit([5.0], [fifth - 1e-12])


def test_pick_unit_takes_the_narrowest_in_both_orders():
    widths, ratios = [4.9, 4.95, 5.05, 5.1], [0.36, 0.33, 0.32, 0.31]
    assert switches.pick_unit(widths, ratios) == (4.95, 0.33)
    assert switches.pick_unit(widths[::-1], ratios[::-1]) == (4.95, 0.33)


@pytest.mark.parametrize("widths, ratios, says", [
    ([], [], "give one ratio for each width"),
    ([5.0, 5.05], [0.3], "give one ratio for each width"),
    ([5.0, 5.05], [math.nan, 0.3], "not a positive number"),
    pytest.param([5.0, 5.05], [-0.3, 0.3], "not a positive number", id="negative"),
])
def test_pick_unit_refuses_missing_and_garbled_ratios(widths, ratios, says):
    with pytest.raises(SwitchError, match=says):
        switches.pick_unit(widths, ratios)


def test_unit_sizing_takes_the_narrowest_finger_in_range(tmp_path):
    r_u = {c.name: 30e3 for c in TWO}
    w, ratio, worst = switches.size_unit(TWO, r_u, runs=tmp_path / "size", jobs=JOBS)
    assert 0.2 <= ratio <= 1 / 3
    assert worst == "ss_cold_lv"

    # the same ratio by hand, and the finger before it past 1/3
    widths = switches.unit_widths()
    assert widths.index(w) > 0
    narrower = widths[widths.index(w) - 1]
    found = switches.simulate(TWO, [Probe(2, narrower, L), Probe(2, w, L)], runs=tmp_path / "check", jobs=JOBS)
    by_width = [max(found[c.name][0][k] / r_u[c.name] for c in TWO) for k in (0, 1)]
    assert by_width[0] > 1 / 3
    assert by_width[1] == pytest.approx(ratio, rel=1e-6)

    # the worst corner first
    assert switches.size_unit(TWO[::-1], r_u, runs=tmp_path / "reverse", jobs=JOBS) == (w, ratio, worst)


def test_unit_worst_corner_follows_r_u(tmp_path):
    # R_U of 2 kOhm at tt and 60 kOhm at ss_cold_lv make tt the worst corner
    r_u = {"tt": 2e3, "ss_cold_lv": 60e3}
    w, ratio, worst = switches.size_unit(TWO, r_u, runs=tmp_path, jobs=JOBS)
    assert worst == "tt"
    assert 0.2 <= ratio <= 1 / 3


def test_unit_sizing_fails_when_no_finger_is_in_range(tmp_path):
    with pytest.raises(SwitchError, match=r"puts R_on\(b0\) / R_U in"):
        switches.size_unit([CORNERS["tt"]], {"tt": 100.0}, runs=tmp_path, jobs=1)


# ======================================================================
# Multiplexer
# ======================================================================
def test_r_mux_is_the_mean_of_its_two_ends_in_both_orders():
    assert switches.r_mux_of((3000.0, 600.0)) == pytest.approx(1800.0)
    assert switches.r_mux_of((600.0, 3000.0)) == pytest.approx(1800.0)


@pytest.mark.parametrize("pair", [
    pytest.param((1000.0,), id="one_value"),
    pytest.param((-1000.0, 500.0), id="negative"),
    pytest.param((math.nan, 500.0), id="nan"),
])
def test_r_mux_refuses_a_missing_or_garbled_r_on(pair):
    with pytest.raises(SwitchError):
        switches.r_mux_of(pair)


def test_pick_mux_just_past_r_max_takes_one_more_in_both_orders():
    counts, r_mux = [6, 7, 8], [2300.0, 2000.0, 1750.0]
    assert switches.pick_mux(counts, r_mux, 2000.0) == (7, 2000.0)
    assert switches.pick_mux(counts[::-1], r_mux[::-1], 2000.0) == (7, 2000.0)
    assert switches.pick_mux(counts, r_mux, 2000.0 * (1 - 1e-12)) == (8, 1750.0)
    with pytest.raises(SwitchError, match="no multiplexer of 6 to 8 fingers"):
        switches.pick_mux(counts, r_mux, 1750.0 * (1 - 1e-12))


@pytest.mark.parametrize("counts, r_mux", [
    pytest.param([6, 7], [math.nan, 1900.0], id="nan"),
    pytest.param([], [], id="empty"),
    pytest.param([6, 7, 8], [2300.0, 1900.0], id="unequal_length"),
    pytest.param([6, 7], [-5.0, 1900.0], id="negative"),
    pytest.param([6.5, 8], [1900.0, 1700.0],
        id="non_integer"),
])
def test_pick_mux_refuses_missing_and_garbled_inputs(counts, r_mux):
    with pytest.raises(SwitchError):
        switches.pick_mux(counts, r_mux, 2000.0)


def test_mux_just_past_a_finger_takes_one_more(tmp_path):
    count, by_corner = switches.size_mux(TWO, 2000.0, runs=tmp_path / "first", jobs=JOBS)
    worst = max(by_corner.values())
    assert worst <= 2000.0
    assert max(by_corner, key=by_corner.get) == "ss_cold_lv"
    assert switches.size_mux(TWO, worst, runs=tmp_path / "at", jobs=JOBS)[0] == count
    assert switches.size_mux(TWO[::-1], worst, runs=tmp_path / "reverse", jobs=JOBS)[0] == count
    assert switches.size_mux(TWO, worst * (1 - 1e-6), runs=tmp_path / "past", jobs=JOBS)[0] == count + 1
    assert _worst_r_mux(tmp_path / "fewer", count - 1) > 2000.0


@pytest.mark.parametrize("fingers", [
    pytest.param(61, id="61"),
    pytest.param(64, id="64"),
])
def test_mux_at_its_own_r_on_takes_that_many_fingers(tmp_path, fingers):
    worst = _worst_r_mux(tmp_path / "probe", fingers)
    assert switches.size_mux(TWO, worst, runs=tmp_path / "size", jobs=JOBS)[0] == fingers


def test_mux_just_past_64_fingers_fails(tmp_path):
    worst = _worst_r_mux(tmp_path / "probe", switches.MAX_FINGERS)
    with pytest.raises(SwitchError, match="more than 64"):
        switches.size_mux(TWO, worst * (1 - 1e-6), runs=tmp_path / "size", jobs=JOBS)
    with pytest.raises(SwitchError, match="more than 64"):
        switches.size_mux(TWO, 10.0, runs=tmp_path / "far", jobs=JOBS)


# ======================================================================
# Bit drivers
# ======================================================================
def test_driver_fingers_on_paper():
    # b0: 2 sides x 2 gates x 2 units = 8 switch fingers a net, / 8 = 1; b5: 256 / 8 = 32
    # b6: 4 gates x mux fingers / 8, so 6 fingers give 3, and 7 give 3.5, so 4
    one = switches.driver_fingers(1, 6)
    assert one == {"b0": 1, "b1": 2, "b2": 4, "b3": 8, "b4": 16, "b5": 32, "b6": 3}
    assert switches.driver_fingers(1, 7)["b6"] == 4
    assert switches.driver_fingers(1, 9)["b6"] == 5
    assert switches.driver_fingers(2, 6)["b0"] == 2


def test_pick_driver_length_just_past_the_leakage_limit_in_both_orders():
    lengths = (0.15, 0.35, 0.7)
    assert switches.pick_driver_length(lengths, [LIMIT * (1 + 1e-9), LIMIT, 1e-9]) == (0.35, LIMIT)
    assert switches.pick_driver_length(lengths[::-1], [1e-9, LIMIT, LIMIT * (1 + 1e-9)]) == (0.35, LIMIT)
    assert switches.pick_driver_length(lengths, [LIMIT, 1e-9, 1e-10])[0] == 0.15
    with pytest.raises(SwitchError, match="no driver length"):
        switches.pick_driver_length(lengths, [LIMIT * (1 + 1e-9)] * 3)


@pytest.mark.parametrize("lengths, leakage", [
    pytest.param((0.15, 0.35), [math.nan, 1e-9], id="nan"),
    pytest.param((), [], id="empty"),
    pytest.param((0.15, 0.35), [1e-9], id="unequal_length"),
    pytest.param((0.15, 0.35), [-1e-9, 1e-9], id="negative"),
])
def test_pick_driver_length_refuses_missing_and_garbled_currents(lengths, leakage):
    with pytest.raises(SwitchError):
        switches.pick_driver_length(lengths, leakage)


def test_drivers_take_the_shortest_length_under_the_limit(tmp_path):
    fingers = _record()["drivers"]["fingers"]
    l, leakage = switches.size_drivers(HOT, fingers, runs=tmp_path / "size", jobs=JOBS)
    assert max(leakage.values()) <= LIMIT
    assert switches.size_drivers(HOT[::-1], fingers, runs=tmp_path / "reverse", jobs=JOBS) == (l, leakage)

    # every driver's current by hand at the length taken and at the one before it
    k = switches.DRIVER_LENGTHS.index(l)
    lengths = switches.DRIVER_LENGTHS[max(k - 1, 0):k + 1]

    def drawn(x, corner):
        return [Inverter(switches.DRIVER_NFET_W, switches.DRIVER_PFET_W, x, level, n)
                for n in fingers.values() for level in (0.0, corner.vdd)]

    found = {x: switches.simulate(HOT, [], {c.name: drawn(x, c) for c in HOT},
                                  runs=tmp_path / f"check_{x}", jobs=JOBS) for x in lengths}
    static = {c.name: [float(sum(found[x][c.name][1])) for x in lengths] for c in HOT}
    for c in HOT:
        assert leakage[c.name] == pytest.approx(static[c.name][-1], rel=1e-4)
    if k > 0:
        assert max(static[c.name][0] for c in HOT) > LIMIT


# ======================================================================
# Record
# ======================================================================
def test_gate_area_on_paper():
    # 2 fingers of 5.9 um, n and p, at 0.15 um: 2 x 2 x 5.9 x 0.15 = 3.54 um2
    assert Gate(2, 5.9, 0.15).area == pytest.approx(3.54)


def test_legs_of_a_record_on_paper():
    rec = Record(unit=Gate(1, 5.9, L), legs=dict(switches.LEG_UNITS), mux=Gate(7, 10.0, L),
                 driver=Gate(1, 2.0, 0.35), driver_wp=4.0, drivers={})
    assert rec.leg("b0") == Gate(2, 5.9, L)
    assert rec.leg("b5") == Gate(64, 5.9, L)
    assert rec.leg("half") == rec.leg("termination") == Gate(1, 5.9, L)
    assert [rec.leg(f"b{i}").fingers for i in range(6)] == [2 * 2 ** i for i in range(6)]


def test_record_loads():
    data, rec = _record(), switches.load()
    unit, mux, drivers = data["unit"], data["mux"], data["drivers"]
    assert rec.unit == Gate(unit["fingers"], unit["w_um"], unit["l_um"])
    assert rec.mux == Gate(mux["fingers"], mux["w_um"], mux["l_um"])
    assert rec.legs == switches.LEG_UNITS
    assert rec.driver == Gate(1, drivers["nfet_w_um"], drivers["l_um"])
    assert rec.driver_wp == drivers["pfet_w_um"]
    assert rec.drivers == drivers["fingers"]
    assert rec.driver.l in switches.DRIVER_LENGTHS
    assert rec.unit.w in switches.unit_widths()
    assert "hoytrim's ladder solver" in rec.source


def test_missing_and_garbled_record_fail(tmp_path):
    with pytest.raises(SwitchError, match="not found"):
        switches.load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"unit": ')
    with pytest.raises(SwitchError, match="not valid JSON"):
        switches.load(bad)
    bad.write_text("[1, 2]")
    with pytest.raises(SwitchError, match="must hold one JSON object"):
        switches.load(bad)


def _changed(data, keys, value):
    data = copy.deepcopy(data)
    *head, last = keys
    node = data
    for key in head:
        node = node[key]
    if value is MISSING:
        del node[last]
    else:
        node[last] = value
    return data


@pytest.mark.parametrize("keys, value, says", [
    (("unit",), MISSING, "'unit' needs fingers, w_um and l_um"),
    (("unit", "w_um"), MISSING, "'unit' needs fingers, w_um and l_um"),
    (("unit", "fingers"), 0, "whole number >= 1"),
    (("unit", "fingers"), 1.5, "whole number >= 1"),
    (("unit", "fingers"), "1", "whole number >= 1"),
    (("unit", "w_um"), 5.0, "lies on a bin edge"),
    (("unit", "w_um"), 0.3, "outside its widths"),
    (("unit", "l_um"), 0.18, "is not 0.15 um"),
    pytest.param(("unit", "l_um"), math.nan, "is not 0.15 um", id="unit-l_um-nan"),
    (("mux", "w_um"), 7.0, "lies on a bin edge"),
    (("mux", "fingers"), 6.5, "whole number >= 1"),
    (("leg_units", "b5"), MISSING, "'leg_units' must give"),
    (("leg_units", "b0"), 2.5, "not a whole number"),
    (("drivers", "l_um"), MISSING, "'drivers' needs l_um"),
    (("drivers", "l_um"), 0.5, "is not one of"),
    (("drivers", "nfet_w_um"), 3.0, "lies on a bin edge"),
    (("drivers", "fingers", "b6"), MISSING, "'drivers' must give fingers"),
    (("drivers", "fingers", "b3"), 0, "not a whole number"),
    (("drivers", "fingers", "b3"), 2.5, "not a whole number"),
])
def test_bad_record_fails(tmp_path, keys, value, says):
    path = tmp_path / "switches.json"
    path.write_text(json.dumps(_changed(_record(), keys, value)))
    with pytest.raises(SwitchError, match=says):
        switches.load(path)


def test_predicted_rows_of_the_record_and_their_failures(tmp_path):
    rows = switches.predicted()
    assert list(rows) == [c.name for c in corners()]
    with pytest.raises(SwitchError, match="not found"):
        switches.predicted(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"predicted": {}}')
    with pytest.raises(SwitchError, match="no predicted figures by corner"):
        switches.predicted(bad)
    bad.write_text("{not json")
    with pytest.raises(SwitchError, match="no predicted figures by corner"):
        switches.predicted(bad)
