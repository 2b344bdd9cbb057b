# ----------------------------------------------------------------------
# test_netlist.py: rendered cell netlists against the records
# ----------------------------------------------------------------------
import json
import re
from dataclasses import dataclass
from fractions import Fraction

import pytest

from hoytrim import ladder, netlist, switches
from hoytrim.kit import Kit
from tests.conftest import CASES, ROOT


def _text(rec):
    return netlist.render_rarray(rec)


def _units(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_rarray_netlist_of_the_design_record():
    rec = ladder.load()
    text = netlist.render_rarray(rec)
    units = _units(text)
    assert len(units) == 2 * sum(ladder.group_counts(rec).values())
    head = re.search(r"^\.subckt rarray (.*)$", text, re.M).group(1).split()
    assert head == ladder.ports()
    model = f"sky130_fd_pr__res_xhigh_po_{rec.w:g}".replace(".", "p")
    assert all(u[4] == model and u[5] == f"l={rec.l}" for u in units)
    assert all(u[3] == "vsub" for u in units)
    assert "do not edit" in text and "provisional" not in text


def test_rarray_netlist_of_parallel_strings_and_a_half_unit():
    rec = ladder.load(CASES / "ladder_n6_p4_k58h.json")
    text = netlist.render_rarray(rec)
    units = _units(text)
    assert len(units) == 2 * (22 + 96 + 96 + 60)
    assert "k = 58.5, p = 4" in text
    # the k chain of side a: two units in parallel from ka, 57 chain nets, then the MSB node
    ka = [u for u in units if u[0].startswith("Xa_k")]
    assert len(ka) == 60
    assert [u[1:3] for u in ka[:2]] == [["ka", "a_k_0"], ["ka", "a_k_0"]]
    assert ka[2][1] == "a_k_0" and ka[-1][2] == "a_n5"
    # four strings of 24 units from inp to vgp
    na = [u for u in units if u[0].startswith("Xa_n")]
    assert sum(u[1] == "inp" for u in na) == 4 and sum(u[2] == "vgp" for u in na) == 4


def test_rarray_netlist_of_a_second_record(tmp_path):
    rec = ladder.load(CASES / "ladder_n16_k158.json")
    units = _units(netlist.render_rarray(rec))
    assert len(units) == 2 * (22 + 16 + 16 + 158)
    assert "k = 158, p = 1" in _text(rec)
    assert sum(u[0].startswith("Xb_n") for u in units) == 16


def test_netlist_command_fails_on_a_missing_record(tmp_path, capsys):
    assert netlist.main(["--record", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "rarray.spice").exists()


# ======================================================================
# Switches, multiplexer and rnet
# ======================================================================
@dataclass
class Device:
    name:   str
    nodes:  list
    model:  str
    params: dict        # w, l and nf as the netlist writes them, exactly


def _devices(text):
    """Every transistor instance of a cell netlist."""
    out = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        out.append(Device(words[0][1:], nodes[:-1], nodes[-1],
                          {k: Fraction(v) if k in ("w", "l") else v for k, v in params.items()}))
    return out


def _exact(x):
    return Fraction(str(x))


def test_switch_row_counts_and_no_m():
    sw = switches.load()
    text = netlist.render_switches(sw)
    devices = _devices(text)

    # 6 drivers of 4 devices, and on each side 6 legs of 2 gates and 2 always-on gates
    assert len(devices) == 6 * 4 + 2 * (6 * 2 + 2) * 2
    assert all(set(d.params) == {"w", "l", "nf"} for d in devices)
    assert " m=" not in text and "mult" not in text
    head = re.search(r"^\.subckt switches (.*)$", text, re.M).group(1).split()
    assert head == netlist.switch_ports()

    # b5 of side a: one instance of 64 unit fingers to the bus on b5_t, one to vcm on b5_c
    units = sw.legs["b5"] * sw.unit.fingers
    bus = next(d for d in devices if d.name == "Na5bus")
    assert bus.nodes == ["la5", "b5_t", "vgp", "vss"] and bus.model == Kit.nfet
    assert bus.params["nf"] == str(units) and bus.params["w"] == units * _exact(sw.unit.w)
    vcm = next(d for d in devices if d.name == "Na5vcm")
    assert vcm.nodes == ["la5", "b5_c", "vcm", "vss"]
    gates = [d for d in devices if re.fullmatch(r"l[ab][0-5ht]", d.nodes[0])]
    assert all(d.params["l"] == _exact(sw.unit.l) for d in gates)


def test_legs_keep_32_to_1_and_drivers_the_record_length():
    sw = switches.load()
    devices = _devices(netlist.render_switches(sw))
    unit = _exact(sw.unit.w)

    # total gate width of each leg, nfet and pfet apart
    # w= is the instance's total width over its nf fingers, as the template writes it.
    total = {}
    for d in devices:
        leg = re.fullmatch(r"l([ab])([0-5])", d.nodes[0])
        if leg:
            side, bit = leg.group(1), int(leg.group(2))
            assert d.params["w"] / int(d.params["nf"]) == unit, d.name
            key = (side, d.model, bit)
            total[key] = total.get(key, 0) + d.params["w"]
    assert len(total) == 2 * 2 * 6
    for side in "ab":
        for model in (Kit.nfet, Kit.pfet):
            b0 = total[(side, model, 0)]
            assert b0 == 2 * sw.legs["b0"] * sw.unit.fingers * unit
            assert total[(side, model, 5)] == 32 * b0
            assert all(total[(side, model, i)] == 2 ** i * b0 for i in range(6))

    # the always-on gates of the half-LSB leg and the termination, one unit each
    for side, bus in (("a", "vgp"), ("b", "vgn")):
        for leg, to in (("h", bus), ("t", "vcm")):
            n = next(d for d in devices if d.name == f"N{side}{leg}")
            p = next(d for d in devices if d.name == f"P{side}{leg}")
            assert (n.nodes, n.model) == ([f"l{side}{leg}", "vdd", to, "vss"], Kit.nfet)
            assert (p.nodes, p.model) == ([f"l{side}{leg}", "vss", to, "vdd"], Kit.pfet)
            assert n.params == p.params == {"w": unit * sw.unit.fingers, "l": _exact(sw.unit.l), "nf": "1"}

    # every driver, b6's in the multiplexer too, at the record's length
    drivers = [d for d in devices + _devices(netlist.render_mux(sw)) if re.fullmatch(r"[NP]b[0-6][ct]", d.name)]
    assert len(drivers) == 7 * 4
    for d in drivers:
        fingers = sw.drivers[d.name[1:3]]
        width = sw.driver.w if d.name[0] == "N" else sw.driver_wp
        assert d.params == {"w": fingers * _exact(width), "l": _exact(sw.driver.l), "nf": str(fingers)}, d.name


def test_legs_of_a_width_off_the_grid_are_refused_or_kept_at_32_to_1(tmp_path):
    data = json.loads((ROOT / "design" / "switches.json").read_text())
    data["unit"]["w_um"] = 5.9031
    path = tmp_path / "switches.json"
    path.write_text(json.dumps(data))
    try:
        sw = switches.load(path)
    except switches.SwitchError:
        return
    widths = {d.nodes[0]: d.params["w"] for d in _devices(netlist.render_switches(sw)) if d.name.startswith("Na")}
    assert widths["la5"] == 32 * widths["la0"]


def test_mux_and_rnet():
    sw = switches.load()
    devices = _devices(netlist.render_mux(sw))
    assert len(devices) == 4 + 4 * 2
    assert all(set(d.params) == {"w", "l", "nf"} for d in devices)
    gates = [d for d in devices if not re.fullmatch(r"[NP]b6[ct]", d.name)]
    for d in gates:
        assert d.params == {"w": sw.mux.fingers * _exact(sw.mux.w), "l": _exact(sw.mux.l),
                            "nf": str(sw.mux.fingers)}, d.name

    # inp to ka closes at b6 = 0: its nfet gate on the complement of b6
    pa = next(d for d in devices if d.name == "Npa")
    assert pa.nodes == ["inp", "b6_c", "ka", "vss"]
    rnet = netlist.render_rnet()
    assert re.search(r"^\.subckt rnet inp inn vgp vgn fbp fbn vcm b0 b1 b2 b3 b4 b5 b6 vdd vss$", rnet, re.M)
    instances = [line.split() for line in rnet.splitlines() if line.startswith("X")]
    assert all("=" not in " ".join(words) for words in instances)
    array = next(words for words in instances if words[0] == "Xarray")
    assert array[-2] == "vss" and array[-1] == "rarray"


def test_netlist_command_fails_on_a_missing_switch_record(tmp_path, capsys):
    assert netlist.main(["--switches", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "switch record not found" in capsys.readouterr().err
    assert not (tmp_path / "switches.spice").exists()


def test_netlist_command_without_the_kit_fails_clearly_or_renders(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code = netlist.main(["--out", str(tmp_path)])
    assert code == 0 or (code == 1 and "PDK_ROOT" in capsys.readouterr().err)
