# ----------------------------------------------------------------------
# test_switches.py: transmission gates sized from the gm/ID tables
# ----------------------------------------------------------------------
import json

import pytest

from hoytrim import spice, switches
from hoytrim.kit import Kit, corners
from hoytrim.switches import Gate, SwitchError

from tests.conftest import ROOT

CORNERS = {c.name: c for c in corners()}
RECORD = json.loads((ROOT / "design" / "switches.json").read_text())

GATE_DECK = """one transmission gate, {count} nfet and pfet instances of 5 um
{lines}
.temp {temp}
Vdd vdd 0 {vdd}
Va a 0 {half}
Vb b 0 {low}
{devices}
.control
op
let r = 0.0005 / -i(va)
write gate.raw r
quit
.endc
.end
"""


def _simulated(tmp_path, corner, count, l, offset=0.0):
    """R_on of the gate by an ngspice op, 0.5 mV across it, its ends at vcm + offset."""
    devices = "\n".join(
        f"XN{i} a vdd b 0 {Kit.nfet} w=5 l={l}\nXP{i} a 0 b vdd {Kit.pfet} w=5 l={l}" for i in range(count))
    end = corner.vdd / 2 + offset
    deck = GATE_DECK.format(count=count, lines="\n".join(Kit().corner_lines(corner)), temp=corner.temp,
                            vdd=corner.vdd, half=end, low=end - 0.0005, devices=devices)
    folder = tmp_path / f"{corner.name}_{offset * 1000:+.0f}mV"
    plot, = spice.read(spice.run(folder, deck) / "gate.raw", ["r"])
    return float(plot["r"][0])


# ======================================================================
# R_on against ngspice
# ======================================================================
@pytest.mark.parametrize("name", ["tt", "ss_cold_lv"])
def test_unit_r_on_held_against_ngspice(tmp_path, name):
    # the record's unit, at tt and at the corner where R_on(b0) / R_U is largest
    unit = RECORD["unit"]
    corner = CORNERS[name]
    predicted = switches.r_on(corner, unit["instances"], unit["l_um"])
    simulated = _simulated(tmp_path, corner, unit["instances"], unit["l_um"])
    assert predicted == pytest.approx(simulated, rel=0.25)
    row = {r["corner"]: r for r in RECORD["predicted"]["corners"]}[name]
    assert row["r_unit_ohm"] == pytest.approx(predicted, rel=1e-6)


@pytest.mark.parametrize("name", ["tt", "ss_cold_lv"])
def test_mux_r_on_held_against_ngspice(tmp_path, name):
    # the record's multiplexer gate with its ends 25 mV above and below vcm,
    # where the dc bench's inputs put it, and the mean that the gain sees
    mux = RECORD["mux"]
    corner = CORNERS[name]
    swing = switches.INPUT_SWING
    for offset in (swing, -swing):
        predicted = switches.r_on(corner, mux["instances"], mux["l_um"], offset)
        simulated = _simulated(tmp_path, corner, mux["instances"], mux["l_um"], offset)
        assert predicted == pytest.approx(simulated, rel=0.25), offset
    row = {r["corner"]: r for r in RECORD["predicted"]["corners"]}[name]
    mean = 0.5 * sum(switches.r_on(corner, mux["instances"], mux["l_um"], o) for o in (swing, -swing))
    assert row["r_mux_ohm"] == pytest.approx(mean, rel=1e-6)


def test_mux_r_on_rises_with_its_input_near_threshold():
    # at ss_cold_lv the nfet carries the gate: above vcm its VGS falls and
    # its VSB rises, so R_on rises, and the mean of the two ends lies above
    # R_on at vcm (a factor near 1.36 by the tables)
    corner = CORNERS["ss_cold_lv"]
    at_vcm = switches.r_on(corner, 1, 0.15)
    above, below = (switches.r_on(corner, 1, 0.15, o) for o in (0.025, -0.025))
    assert below < at_vcm < above
    assert 1.2 < switches.r_mux(corner, 1, 0.15) / at_vcm < 1.5


def test_worst_corner_of_the_unit_is_ss_cold_lv():
    rows = RECORD["predicted"]["corners"]
    worst = max(rows, key=lambda r: r["r_on_b0_per_r_u"])
    assert worst["corner"] == "ss_cold_lv"
    assert 0.2 <= worst["r_on_b0_per_r_u"] <= 1 / 3
    assert RECORD["predicted"]["worst_r_on_b0_per_r_u"] == pytest.approx(worst["r_on_b0_per_r_u"])


# ======================================================================
# Sizing
# ======================================================================
def test_mux_just_past_an_instance_takes_one_more():
    cs = list(CORNERS.values())
    one = max(switches.r_mux(c, 1, 0.15) for c in cs)
    # 18 instances give one / 18 at the worst corner
    assert switches.size_mux(cs, one / 18).instances == 18
    assert switches.size_mux(cs, one / 18 * (1 - 1e-6)).instances == 19
    assert switches.size_mux(cs, one / 17.5).instances == 18


def test_mux_of_too_many_instances_fails():
    with pytest.raises(SwitchError, match="more than 64"):
        switches.size_mux(list(CORNERS.values()), 10.0)


def test_unit_sizing_range_and_its_failure():
    cs = list(CORNERS.values())
    r_u = {c.name: 30e3 for c in cs}
    gate, ratio = switches.size_unit(cs, r_u)
    assert 0.2 <= ratio <= 1 / 3
    # the same ratio by hand: R_on of the gate over two, at its worst corner, over R_U
    assert ratio == pytest.approx(max(switches.r_on(c, gate.instances, gate.l) for c in cs) / 2 / 30e3)
    with pytest.raises(SwitchError, match="puts R_on\\(b0\\) / R_U in"):
        switches.size_unit(cs, r_u, low=0.30, high=0.301)


def test_gate_area_on_paper():
    # 2 instances of 5 um, n and p, at 0.15 um: 2 x 2 x 5 x 0.15 = 3 um2
    assert Gate(2, 0.15).area == pytest.approx(3.0)


def test_driver_instances_on_paper():
    # b5: 2 sides x 64 units x 2 gates x 2 instances = 512 gates, / 16 = 32
    # b6 at 18 instances: 4 x 18 = 72 gates, / 16 = 4.5, so 5
    got = switches.driver_instances({"unit": {"instances": 2}, "leg_units": switches.LEG_UNITS,
                                     "mux": {"instances": 18}})
    assert got["b5"] == 32 and got["b0"] == 1 and got["b6"] == 5


# ======================================================================
# Record
# ======================================================================
def test_record_loads():
    rec = switches.load()
    assert rec.unit == Gate(RECORD["unit"]["instances"], RECORD["unit"]["l_um"])
    assert rec.legs == switches.LEG_UNITS
    assert "hoytrim's ladder solver" in rec.source


def test_missing_and_garbled_record_fail(tmp_path):
    with pytest.raises(SwitchError, match="not found"):
        switches.load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"unit": ')
    with pytest.raises(SwitchError, match="not valid JSON"):
        switches.load(bad)


@pytest.mark.parametrize("change, says", [
    ({"unit": None}, "'unit' needs instances"),
    ({"unit": {"instances": 0, "w_um": 5.0, "l_um": 0.15}}, "whole number >= 1"),
    ({"mux": {"instances": 18, "w_um": 1.0, "l_um": 0.15}}, "not the tables' 5.0 um"),
    ({"mux": {"instances": 18, "w_um": 5.0, "l_um": 0.16}}, "not one of"),
    ({"leg_units": {"b0": 2}}, "'leg_units' must give"),
    ({"drivers": {"b0": 1}}, "'drivers' must give"),
])
def test_bad_record_fails(tmp_path, change, says):
    data = dict(RECORD)
    data.update(change)
    path = tmp_path / "switches.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SwitchError, match=says):
        switches.load(path)
